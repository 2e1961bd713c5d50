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

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. checks ring_check.tcl]

# Copies a .mag with every rect of the top cell cut by the box (um),
# at the layout's own database unit.
proc erase {source target box scale} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set cut [lmap value $box { expr {round($value / $scale)} }]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            foreach rect [ring_check::subtract [list $x1 $y1 $x2 $y2] $cut] {
                lappend out "rect [join $rect]"
            }
        } else {
            lappend out $line
        }
    }
    set handle [open $target w]
    puts -nonewline $handle [join $out \n]
    close $handle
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
    return [list $box $full]
}

lassign $argv outdir
set paths [lrange $argv 1 end]
if {$outdir eq "" || [llength $paths] == 0} {
    puts stderr "usage: tclsh tests/probes/ring_probe.tcl OUTDIR LAYOUT.mag ..."
    exit 1
}
file mkdir $outdir
set tally [dict create full {0 0 0} partial {0 0 0}]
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
            lassign [ring_check::layout $copy] problems
            set verdict survived
            if {[llength [lsearch -all -glob $problems "ring open: $cell ring $index *"]] > 0} {
                set verdict open
            } elseif {[llength [lsearch -all -glob $problems "ring narrowed: $cell ring $index *"]] > 0} {
                set verdict narrowed
            }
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
        }
    }
}
lassign [dict get $tally full] full_tried full_open full_narrowed
lassign [dict get $tally partial] partial_tried partial_open partial_narrowed
puts "ring probe: full-width pieces reported open $full_open of $full_tried;\
    part-width pieces reported open $partial_open and narrowed $partial_narrowed of $partial_tried"
foreach survivor $survivors { puts "survivor: $survivor" }
