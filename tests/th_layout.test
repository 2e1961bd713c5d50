# ----------------------------------------------------------------------
# th_layout.test   plecta_th layout against its schematic and floorplan
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build test th_layout]
file delete -force $scratch
file mkdir $scratch

source [file join $root blocks route.tcl]
source [file join $root blocks th schematic.tcl]
source [file join $root checks pins.tcl]

set sizes  [file join $root blocks th sizes.tcl]
set built  [file join $root build mag plecta_th.mag]
set layout [route::read_mag $built]
set instances [plecta::schematic::instances [plecta::schematic::read_cells $sizes] $sizes]

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Uses of the block by instance name: {cell transform}.
proc uses {} {
    set result [dict create]
    foreach use [dict get $::layout uses] {
        lassign $use cell matrix name
        dict set result $name [list $cell $matrix]
    }
    return $result
}

# Top-cell rects on one metal level, contacts counted on both metals
# they join.
proc paint {level} {
    set rects {}
    dict for {layer list} [dict get $::layout layers] {
        if {[dict exists $route::levels $layer] && $level in [dict get $route::levels $layer]} {
            lappend rects {*}$list
        }
    }
    return $rects
}

# Rects clipped to the band y1..y2, in a canonical order.
proc clipped {rects y1 y2} {
    set out {}
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        set b1 [expr {max($b1, $y1)}]
        set b2 [expr {min($b2, $y2)}]
        if {$b1 >= $b2} { continue }
        lappend out [list $a1 $b1 $a2 $b2]
    }
    return [lsort $out]
}

proc flipped {rects} {
    return [lsort [lmap rect $rects {
        lassign $rect a1 b1 a2 b2
        list [expr {-$a2}] $b1 [expr {-$a1}] $b2
    }]]
}

# The union of rects as slabs {y1 y2 {x1 x2 ...}}, one for each run of
# y over which the covered x intervals stay the same, so two drawings
# of one shape compare equal however Magic cut them into rects.
proc canonical {rects} {
    set ys {}
    foreach rect $rects { lappend ys [lindex $rect 1] [lindex $rect 3] }
    set ys [lsort -integer -unique $ys]
    set slabs {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set y1 [lindex $ys $k]
        set y2 [lindex $ys $k+1]
        set spans {}
        foreach rect $rects {
            lassign $rect a1 b1 a2 b2
            if {$b1 <= $y1 && $b2 >= $y2} { lappend spans [list $a1 $a2] }
        }
        set merged {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span a1 a2
            if {[llength $merged] && $a1 <= [lindex $merged end]} {
                lset merged end [expr {max([lindex $merged end], $a2)}]
            } else {
                lappend merged $a1 $a2
            }
        }
        if {[llength $slabs] && [lindex $slabs end 2] eq $merged && [lindex $slabs end 1] == $y1} {
            lset slabs end 1 $y2
        } elseif {[llength $merged]} {
            lappend slabs [list $y1 $y2 $merged]
        }
    }
    return $slabs
}

# Area of the union of rects on each side of the axis.
proc sides {rects} {
    set left 0
    set right 0
    foreach slab [canonical $rects] {
        lassign $slab y1 y2 spans
        foreach {a1 a2} $spans {
            incr left  [expr {max(0, min($a2, 0) - $a1) * ($y2 - $y1)}]
            incr right [expr {max(0, $a2 - max($a1, 0)) * ($y2 - $y1)}]
        }
    }
    return [list $left $right]
}

# Box of the uses of one instance, placed.
proc use_box {name} {
    lassign [dict get [uses] $name] cell matrix
    return [route::transform [route::bbox [file join $::root build mag] $cell] $matrix]
}

proc run_layout {sizes out} {
    set code [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root blocks th layout.tcl] $sizes $out </dev/null 2>@1
    } output]
    return [list $code [lsearch -inline -glob [split $output \n] {layout.tcl: *}]]
}

# ---------------------------------------------------------------- instances

test instances_placed {every instance of the schematic is placed once, with the cell the sizes give} -body {
    set placed [uses]
    set report {}
    foreach instance $instances {
        set name [dict get $instance name]
        if {![dict exists $placed $name]} {
            lappend report "$name missing"
        } elseif {[lindex [dict get $placed $name] 0] ne [dict get $instance cell]} {
            lappend report "$name is [lindex [dict get $placed $name] 0]"
        }
        dict unset placed $name
    }
    list $report [dict keys $placed]
} -result {{} {}}

test library_cells_only {the block places library cells only, no kit device of its own} -body {
    lsort -unique [lmap use [dict get $layout uses] {
        if {[string match plecta_* [lindex $use 0]]} { continue }
        lindex $use 0
    }]
} -result {}

test sides_mirrored {every cell of side n is the mirror image of its side p twin about x = 0} -body {
    set placed [uses]
    set report {}
    foreach instance $instances {
        if {[dict get $instance side] ne "p"} { continue }
        set name [dict get $instance name]
        set twin [regsub {_p$} $name _n]
        lassign [dict get $placed $name] cell matrix
        lassign [dict get $placed $twin] twin_cell twin_matrix
        lassign $matrix a b c d e f
        if {$twin_matrix ne [list [expr {-$a}] $b [expr {-$c}] $d $e $f]} {
            lappend report $twin
        }
    }
    set report
} -result {}

test array_centred {the sampling array is centred on the axis} -body {
    lassign [use_box xcs] x1 y1 x2 y2
    expr {$x1 + $x2}
} -result 0

test pairs_beside_array {M11's pairs lie at the top of the columns, outside the array, mirrored} -body {
    lassign [use_box xcs] ax1 ay1 ax2 ay2
    lassign [use_box xm11_p] px1 py1 px2 py2
    lassign [use_box xm11_n] nx1 ny1 nx2 ny2
    list [expr {$px2 < $ax1}] [expr {$nx1 > $ax2}] [expr {$px1 == -$nx2 && $py1 == $ny1}] [expr {$py2 > $ay2 - 2000}]
} -result {1 1 1 1}

# ---------------------------------------------------------------- wiring

# From 2 um above the array's lower edge to the pairs every wire of side
# p has its image on side n. The clock generator's own wiring below may
# reach the array's sheet at its edge, and the hold wiring above is held
# apart below.
test wiring_mirrored {the wiring between the clock generator and the pairs is mirror-symmetric} -body {
    lassign [use_box xcs] ax1 ay1 ax2 ay2
    lassign [use_box xm11_p] px1 py1 px2 py2
    set report {}
    foreach layer {metal2 metal3 metal4} {
        set rects [clipped [paint $layer] [expr {$ay1 + 400}] $py1]
        if {[canonical $rects] ne [canonical [flipped $rects]]} { lappend report $layer }
    }
    list [expr {[llength [paint metal3]] > 100}] $report
} -result {1 {}}

test canonical_cut {two cuttings of one shape compare equal, and a shape with a piece moved does not} -body {
    set whole [canonical {{0 0 10 4} {0 4 4 8}}]
    set cut   [canonical {{0 0 4 8} {4 0 10 4}}]
    set moved [canonical {{0 0 4 8} {5 0 10 4}}]
    list [expr {$whole eq $cut}] [expr {$whole eq $moved}]
} -result {1 0}

test hold_wiring_equal {the hold wiring of the two sides has the same metal4 and metal5 area on each side of the axis} -body {
    lassign [use_box xm11_p] px1 py1 px2 py2
    lassign [use_box xcs] ax1 ay1 ax2 ay2
    set report {}
    foreach layer {metal4 metal5} {
        lassign [sides [clipped [paint $layer] [expr {$ay2 - 2000}] 1000000]] left right
        lappend report $layer [expr {$left == $right && $left > 0}]
    }
    set report
} -result {metal4 1 metal5 1}

# ---------------------------------------------------------------- ports and labels

test ports {the seven ports are labelled on metal in the top cell, in the subcircuit's order} -body {
    set text [read_text $built]
    set found {}
    foreach {line next} [lrange [split $text \n] 0 end] {}
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines] - 1} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^[fr]label (metal\d) .* (\S+)$} $line -> layer name]
                && [regexp {^port (\d+) \S+ \S+ (\S+)} [lindex $lines $index+1] -> number direction]} {
            lappend found [list $number $name $direction]
        }
    }
    lsort -integer -index 0 $found
} -result {{1 vinp input} {2 vinn input} {3 voutp output} {4 voutn output} {5 clk input} {6 vdd bidirectional} {7 vss bidirectional}}

test port_edges {inputs, clock and supplies enter at the lower edge, the outputs leave at the upper edge} -body {
    set box [route::bbox [file join $root build mag] plecta_th]
    lassign $box bx1 by1 bx2 by2
    set report {}
    foreach label [dict get $layout labels] {
        lassign $label name layer rect
        lassign $rect x1 y1 x2 y2
        switch -- $name {
            vinp - vinn - clk - vdd - vss { if {$y1 != $by1} { lappend report $name } }
            voutp - voutn { if {$y2 != $by2} { lappend report $name } }
        }
    }
    set report
} -result {}

test probed_nets {every inner net that a bench probes by name is labelled in the top cell} -body {
    set names {}
    foreach path [glob [file join $root benches *.sp]] {
        foreach {match name} [regexp -all -inline {xdut\.([a-z0-9_]+)} [read_text $path]] {
            lappend names $name
        }
    }
    set labels [lmap label [dict get $layout labels] { lindex $label 0 }]
    set missing {}
    foreach name [lsort -unique $names] {
        if {$name ni $labels} { lappend missing $name }
    }
    list [llength [lsort -unique $names]] $missing
} -match glob -result {2* {}}

test view_pins {the LEF, the symbol and the subcircuit name the same pins} -body {
    pins::compare plecta_th [file join $root blocks th plecta_th.sym] \
        [file join $root build th plecta_th.spice] [file join $root build th plecta_th.lef]
} -result {}

test generated_lines {the LEF names its generator on its first line} -body {
    lindex [split [read_text [file join $root build th plecta_th.lef]] \n] 0
} -result {# plecta_th.lef   generated by blocks/th/layout.tcl}

# ---------------------------------------------------------------- refusals

test sizes_missing {a sizes file that is not there fails} -body {
    run_layout [file join $scratch none.tcl] [file join $scratch out_none]
} -match glob -result {1 {layout.tcl: error: *none.tcl*}}

test sizes_garbled {a sizes file that does not load fails} -body {
    set path [file join $scratch garbled.tcl]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle "namespace eval plecta::th \{ variable cells \{"
    close $handle
    run_layout $path [file join $scratch out_garbled]
} -match glob -result {1 {layout.tcl: error: sizes file *garbled.tcl does not load*}}

test cell_not_drawn {a cell that the sizes name and nobody drew fails} -body {
    set path [file join $scratch undrawn.tcl]
    set text [read_text $sizes]
    set text [string map {plecta_nsw_w0p5_l0p15_f1_d1_none plecta_nsw_w0p42_l0p15_f1_d1_none} $text]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    run_layout $path [file join $scratch out_undrawn]
} -result {1 {layout.tcl: error: library cell plecta_nsw_w0p42_l0p15_f1_d1_none has no layout in build/mag (make th draws it)}}

test output_folder {the layout goes to the folder given, and the block in build stays as it was} -body {
    set before [file mtime [file join $root build gds plecta_th.gds]]
    set out [file join $scratch out_copy]
    lassign [run_layout $sizes $out] code line
    list $code [file exists [file join $out gds plecta_th.gds]] \
        [expr {[file mtime [file join $root build gds plecta_th.gds]] == $before}]
} -result {0 1 1}

cleanupTests
