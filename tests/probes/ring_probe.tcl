#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# ring_probe.tcl   random ring deletions against the ring check
# ----------------------------------------------------------------------
#
# Usage: tclsh tests/probes/ring_probe.tcl OUTDIR LAYOUT.mag ...
#
# A score, not a gate. For every declared ring of every layout and every
# seed from 1 to 20, a copy of the layout has one random piece of the
# ring erased on every layer: a random side, place and length along it
# (0.005 to 1 um), across the whole width for odd seeds and across a
# random span of it for even ones. The ring check then runs on the copy.
# A piece across the whole width cuts the ring and must be reported
# open. One across part of it is reported open when it also cuts the
# contact strip, and narrowed otherwise.
#
# A second copy for each seed has a piece erased on one random layer
# that the ring is drawn on, its wells included: on a tap, contact, li,
# mcon or metal1 layer a piece drawn as above, on a well a piece of one
# of its rects that touch the ring, 0.005 to 1 um along the rect and
# across the whole of it for odd seeds or a random span for even ones.
# Such a piece must be reported, except a gap of less than one contact
# pitch in a contact or mcon strip, which the check allows, and a piece
# that erased nothing.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. checks ring_check.tcl]

# Copies a .mag with every rect of the top cell, or of one layer, cut
# by the box (um), at the layout's own database unit. Returns 1 when a
# rect was cut.
proc erase {source target box scale {layer ""}} {
    set handle [open $source]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set cut [lmap value $box { expr {round($value / $scale)} }]
    set out {}
    set section ""
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> section
        if {($layer eq "" || $section eq $layer) &&
                [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            foreach rect [ring_check::subtract [list $x1 $y1 $x2 $y2] $cut] {
                lappend out "rect [join $rect]"
            }
        } else {
            lappend out $line
        }
    }
    set handle [open $target w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [join $out \n]
    close $handle
    return [expr {[join $out \n] ne $text}]
}

# Layers that a ring is drawn on, its wells included.
proc ring_layers {ring} {
    lassign $ring tap - - - - - well
    if {$tap eq "psd"} {
        return {psubdiff psubdiffcont locali viali metal1}
    }
    set layers {nsubdiff nsubdiffcont locali viali metal1 nwell}
    if {$well eq "dnwell"} { lappend layers dnwell }
    return $layers
}

# The erased box of one seed on a well: a piece of one of the layer's
# rects that touch the ring's outer box.
proc well_piece {ring rects seed} {
    lassign $ring tap x1 y1 x2 y2 width
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set touching [lmap rect $rects {
        if {![ring_check::touch $rect $outer]} { continue }
        set rect
    }]
    if {![llength $touching]} { return {} }
    lassign [lindex $touching [expr {int(rand() * [llength $touching])}]] rx1 ry1 rx2 ry2
    set length [expr {max(0.005, round(rand() * 200) * 0.005)}]
    set along [expr {rand()}]
    set a [expr {rand()}]
    set b [expr {rand()}]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$seed % 2 == 1} {
        set a 0.0
        set b 1.0
    }
    if {$rx2 - $rx1 >= $ry2 - $ry1} {
        set x [expr {$rx1 + $along * ($rx2 - $rx1)}]
        set box [list $x [expr {$ry1 + $a * ($ry2 - $ry1)}] [expr {$x + $length}] [expr {$ry1 + $b * ($ry2 - $ry1)}]]
    } else {
        set y [expr {$ry1 + $along * ($ry2 - $ry1)}]
        set box [list [expr {$rx1 + $a * ($rx2 - $rx1)}] $y [expr {$rx1 + $b * ($rx2 - $rx1)}] [expr {$y + $length}]]
    }
    return [lmap value $box { expr {round($value / 0.005) * 0.005} }]
}

# The ring check's verdict on ring index of a copy
proc verdict {copy cell index} {
    lassign [ring_check::layout $copy] problems
    if {[llength [lsearch -all -glob $problems "ring open: $cell ring $index *"]] > 0} {
        return open
    }
    if {[llength [lsearch -all -glob $problems "ring narrowed: $cell ring $index *"]] > 0} {
        return narrowed
    }
    return survived
}

# The erased box of one seed: a piece of one side of the ring.
proc piece {ring seed} {
    lassign $ring tap x1 y1 x2 y2 width
    expr {srand($seed)}
    set side [expr {int(rand() * 4)}]
    set along [expr {rand()}]
    set length [expr {max(0.005, round(rand() * 200) * 0.005)}]
    set a [expr {round(rand() * $width / 0.005) * 0.005}]
    set b [expr {round(rand() * $width / 0.005) * 0.005}]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$seed % 2 == 1} {
        set a 0.0
        set b $width
    }
    if {$b - $a < 0.005} { set b [expr {min($width, $a + 0.005)}] }
    if {$b - $a < 0.005} { set a [expr {$b - 0.005}] }
    set full [expr {$a <= 1e-9 && $b >= $width - 1e-9}]
    switch -- $side {
        0 {
            set x [expr {$x1 + $along * ($x2 - $x1)}]
            set box [list $x [expr {$y1 - $b}] [expr {$x + $length}] [expr {$y1 - $a}]]
        }
        1 {
            set y [expr {$y1 + $along * ($y2 - $y1)}]
            set box [list [expr {$x2 + $a}] $y [expr {$x2 + $b}] [expr {$y + $length}]]
        }
        2 {
            set x [expr {$x1 + $along * ($x2 - $x1)}]
            set box [list $x [expr {$y2 + $a}] [expr {$x + $length}] [expr {$y2 + $b}]]
        }
        3 {
            set y [expr {$y1 + $along * ($y2 - $y1)}]
            set box [list [expr {$x1 - $b}] $y [expr {$x1 - $a}] [expr {$y + $length}]]
        }
    }
    return [list $box $full $length]
}

lassign $argv outdir
set paths [lrange $argv 1 end]
if {$outdir eq "" || [llength $paths] == 0} {
    puts stderr "usage: tclsh tests/probes/ring_probe.tcl OUTDIR LAYOUT.mag ..."
    exit 1
}
file mkdir $outdir
set tally [dict create full {0 0 0} partial {0 0 0}]
set layer_tally [dict create tried 0 open 0 narrowed 0 allowed 0 untouched 0 survived 0]
set survivors {}
foreach path $paths {
    set cell [file rootname [file tail $path]]
    set layout [ring_check::read_layout $path]
    set properties [dict get $layout properties]
    if {![dict exists $properties plecta_rings]} { continue }
    set index 0
    foreach ring [dict get $properties plecta_rings] {
        incr index
        for {set seed 1} {$seed <= 20} {incr seed} {
            lassign [piece $ring $seed] box full
            set copy [file join $outdir ${cell}.mag]
            erase $path $copy $box [dict get $layout scale]
            set verdict [verdict $copy $cell $index]
            set kind [expr {$full ? "full" : "partial"}]
            lassign [dict get $tally $kind] tried open narrowed
            incr tried
            if {$verdict eq "open"} { incr open }
            if {$verdict eq "narrowed"} { incr narrowed }
            dict set tally $kind [list $tried $open $narrowed]
            set box_text [join [lmap value $box { format %.3f $value }]]
            puts [format "%-36s ring %d seed %2d %-7s erase %-36s %s" $cell $index $seed $kind \
                $box_text $verdict]
            if {$verdict eq "survived" || ($full && $verdict ne "open")} {
                lappend survivors "$cell ring $index seed $seed ($kind, $box_text, $verdict)"
            }
            file delete $copy

            # one layer alone
            expr {srand(1000 + $seed)}
            set layers [ring_layers $ring]
            set layer [lindex $layers [expr {int(rand() * [llength $layers])}]]
            set paint [dict get $layout paint]
            set length 0
            if {$layer in {nwell dnwell}} {
                set rects [expr {[dict exists $paint $layer] ? [dict get $paint $layer] : {}}]
                set box [well_piece $ring $rects $seed]
            } else {
                lassign [piece $ring [expr {1000 + $seed}]] box - length
            }
            dict incr layer_tally tried
            set cut 0
            if {[llength $box]} {
                set cut [erase $path $copy $box [dict get $layout scale] $layer]
            }
            if {!$cut} {
                set verdict untouched
            } else {
                set verdict [verdict $copy $cell $index]
                if {$verdict eq "survived" && $layer in {psubdiffcont nsubdiffcont viali} &&
                        $length < $ring_check::contact_pitch - 1e-9} {
                    set verdict allowed
                }
            }
            dict incr layer_tally $verdict
            set box_text [join [lmap value $box { format %.3f $value }]]
            puts [format "%-36s ring %d seed %2d %-12s erase %-36s %s" $cell $index $seed $layer \
                $box_text $verdict]
            if {$verdict eq "survived"} {
                lappend survivors "$cell ring $index seed $seed ($layer, $box_text, $verdict)"
            }
            file delete $copy
        }
    }
}
lassign [dict get $tally full] full_tried full_open full_narrowed
lassign [dict get $tally partial] partial_tried partial_open partial_narrowed
puts "ring probe: full-width pieces reported open $full_open of $full_tried;\
    part-width pieces reported open $partial_open and narrowed $partial_narrowed of $partial_tried"
dict with layer_tally {
    puts "ring probe: one-layer pieces reported open $open and narrowed $narrowed of $tried;\
        $allowed contact gaps below one pitch, $untouched erased nothing, $survived survived"
}
foreach survivor $survivors { puts "survivor: $survivor" }
