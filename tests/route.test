# ----------------------------------------------------------------------
# route.test   layout reading and the grid router of the blocks
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build test route]
file delete -force $scratch
file mkdir $scratch

source [file join $root blocks route.tcl]

proc write_mag {name text} {
    set path [file join $::scratch $name.mag]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc fails {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# A fresh grid of 21 x 21 nodes round the origin.
proc fresh {} {
    route::grid -1560 -1560 1560 1560
}

proc node {layer i j} { return $layer,$i,$j }

# ---------------------------------------------------------------- reading

test read_scaled {rects, uses and labels of a magscale 1 2 file are read in internal units} -body {
    set path [write_mag scaled "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< metal2 >>\nrect 0 0 10 4\n<< labels >>\nrlabel metal2 0 0 10 4 0 d\nport 1 nsew\nuse child  x1\ntimestamp 1\ntransform -1 0 100 0 1 20\nbox 0 0 10 10\n<< end >>\n"]
    set layout [route::read_mag $path]
    list [dict get $layout layers] [dict get $layout uses] [dict get $layout labels]
} -result {{metal2 {{0 0 10 4}}} {{child {-1 0 100 0 1 20} x1}} {{d metal2 {0 0 10 4}}}}

test read_lambda {a file without magscale is on the 0.01 um lambda and counts double} -body {
    set path [write_mag lambda "magic\ntech sky130A\ntimestamp 1\n<< metal1 >>\nrect -3 0 5 2\nuse child  x1\ntimestamp 1\ntransform 1 0 7 0 1 -1\nbox 0 0 1 1\n<< end >>\n"]
    set layout [route::read_mag $path]
    list [dict get $layout layers] [dict get $layout uses]
} -result {{metal1 {{-6 0 10 4}}} {{child {1 0 14 0 1 -2} x1}}}

test read_garbled {a garbled rect fails with its line} -body {
    fails { route::read_mag [write_mag garbled "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 x 2\n<< end >>\n"] }
} -match glob -result {*garbled.mag:4: garbled rect 'rect 0 0 x 2'}

test read_cut_short {a file without its end line fails} -body {
    fails { route::read_mag [write_mag short "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 1 2\n"] }
} -match glob -result {*short.mag has no << end >>; the file is cut short}

test read_missing {a missing file fails} -body {
    fails { route::read_mag [file join $scratch none.mag] }
} -match glob -result {can't read layout *none.mag}

test read_other_kit {a file of another kit fails} -body {
    fails { route::read_mag [write_mag other "magic\ntech nokit\n<< end >>\n"] }
} -match glob -result {*other.mag is drawn for nokit, not sky130A}

test read_unparsed {an unknown keyword fails} -body {
    fails { route::read_mag [write_mag unknown "magic\ntech sky130A\nfoo 1 2\n<< end >>\n"] }
} -match glob -result {*unknown.mag:3: unparsed line 'foo 1 2'}

test flat_child {a child's rects reach the parent through the use's transform, contacts on both metals} -body {
    write_mag leaf "magic\ntech sky130A\nmagscale 1 2\n<< via2 >>\nrect 0 0 56 56\n<< end >>\n"
    set path [write_mag parent "magic\ntech sky130A\nmagscale 1 2\nuse leaf  x1\ntimestamp 1\ntransform -1 0 200 0 1 10\nbox 0 0 56 56\n<< end >>\n"]
    set flat [route::flat $scratch parent]
    list [dict get $flat metal2] [dict get $flat metal3] [route::bbox $scratch parent]
} -result {{{144 10 200 66}} {{144 10 200 66}} {144 10 200 66}}

test placement_flip {a mirrored placement keeps the lower left corner of the box} -body {
    set matrix [route::placement {-10 -20 30 40} 100 200 1]
    list [route::transform {-10 -20 30 40} $matrix] [route::transform {-10 -20 0 0} $matrix]
} -result {{100 200 140 260} {130 200 140 220}}

# ---------------------------------------------------------------- shapes

test shape_touch_and_band {a node whose pad overlaps a shape is its net's; one nearer than the spacing is marked} -setup fresh -body {
    # node 1's pad starts at 118, 48 from the shape
    route::shape metal3 {-40 -40 70 40} a
    list [route::owner metal3 0 0] [route::owner metal3 1 0] [route::owner metal3 2 0]
} -result {a ~a {}}

test shape_band_spacing {a pad 0.30 um from a shape is free, 0.295 um from it is marked} -setup fresh -body {
    # node 1 lies at 156; its pad starts at 118, so a shape ending at 58
    # leaves 60 (0.30 um) and one ending at 59 leaves 59
    route::shape metal3 {-100 300 58 400} a
    route::shape metal4 {-100 300 59 400} a
    list [route::owner metal3 1 2] [route::owner metal4 1 2]
} -result {{} ~a}

test shape_corner {a pad that meets a shape along less than 0.3 um is marked until a rect meets it fully} -setup fresh -body {
    # node 1's pad spans 118..194 in x and -38..38 in y: the first rect
    # meets it along 12 by 38 and the second along 76 by 12 (metal3), the
    # third along 52 by 8 (metal4)
    route::shape metal3 {-20 -100 130 0} a
    set before [route::owner metal3 1 0]
    route::shape metal3 {-20 -100 300 -26} a
    route::shape metal4 {100 -300 170 -30} a
    route::shape metal4 {-40 -40 40 40} b
    list $before [route::owner metal3 1 0] [route::owner metal4 1 0] [route::usable metal4 1 0 a ""]
} -result {?a a ?a 0}

test shape_blocked {a shape of no net bars the nodes it touches and those near it} -setup fresh -body {
    route::shape metal4 {-20 -20 70 20} ""
    list [route::owner metal4 0 0] [route::owner metal4 1 0] [route::owner metal3 0 0]
} -result {{#} # {}}

test shape_two_nets {a node that touches one net and comes near another is barred, in either order} -setup fresh -body {
    route::shape metal3 {-40 -40 40 40} a
    route::shape metal3 {60 -40 100 40} b
    route::shape metal4 {60 -40 100 40} b
    route::shape metal4 {-40 -40 40 40} a
    list [route::owner metal3 0 0] [route::owner metal3 1 0] [route::owner metal4 0 0] [route::owner metal4 1 0]
} -result {{#} ~b # ~b}

test shape_wide {metal wider than 3 um keeps 0.4 um, narrower metal 0.3 um} -setup fresh -body {
    # node 5 at 780, pad from 742: a shape ending at 670 leaves 72 (0.36 um)
    route::shape metal3 {-800 -800 670 800} w
    route::shape metal4 {-800 -100 670 100} w
    list [route::owner metal3 5 0] [route::owner metal4 5 0]
} -result {~w {}}

test keepout {a keepout bars every node but those already touching its net} -setup fresh -body {
    route::shape metal3 {-40 -40 40 40} a
    route::keepout metal3 {-400 -400 400 400} a
    list [route::owner metal3 0 0] [route::owner metal3 1 0] [route::owner metal3 2 2]
} -result {a # #}

test clear_spacing {a new shape keeps 0.3 um from narrow metal of another net and 0.4 um from wide metal} -setup fresh -body {
    route::shape metal3 {0 0 100 100} a
    route::shape metal3 {0 1000 1000 2000} b
    list [route::clear metal3 {160 0 200 100} c] [route::clear metal3 {159 0 200 100} c] \
         [route::clear metal3 {159 0 200 100} a] \
         [route::clear metal3 {200 -200 300 920} c] [route::clear metal3 {200 -200 300 921} c]
} -result {1 0 1 1 0}

# ---------------------------------------------------------------- routing

test route_straight {two pins on one row are joined along metal4 with a via at each end} -setup fresh -body {
    set paths [route::net a [list [list [node metal3 -3 0]] [list [node metal3 3 0]]]]
    set path [lindex $paths 0]
    list [llength $paths] [lindex $path 0] [lindex $path end] [lsort -unique [lmap key $path { lindex [split $key ,] 0 }]]
} -result {1 metal3,3,0 metal3,-3,0 {metal3 metal4}}

test route_detour {a barred column on both layers makes the path go round it} -setup fresh -body {
    route::shape metal3 {-20 -800 20 800} ""
    route::shape metal4 {-20 -800 20 800} ""
    set path [lindex [route::net a [list [list [node metal3 -3 0]] [list [node metal3 3 0]]]] 0]
    set rows [lmap key $path { lindex [split $key ,] 2 }]
    expr {[tcl::mathfunc::max {*}$rows] >= 6 || [tcl::mathfunc::min {*}$rows] <= -6}
} -result 1

test route_walled {a pin inside a closed wall has no path, which fails} -setup fresh -body {
    foreach layer {metal3 metal4} {
        route::shape $layer {-400 -400 400 -360} ""
        route::shape $layer {-400 360 400 400} ""
        route::shape $layer {-400 -400 -360 400} ""
        route::shape $layer {360 -400 400 400} ""
    }
    fails { route::net a [list [list [node metal3 0 0]] [list [node metal3 8 0]]] }
} -match glob -result {net a: no path from metal3 (*) to the rest of the net}

test route_pin_taken {a pin on a node of another net fails} -setup fresh -body {
    route::shape metal3 {-40 -40 40 40} b
    fails { route::net a [list [list [node metal3 0 0]] [list [node metal3 4 0]]] }
} -result {net a: pin node metal3 (0.000, 0.000) is taken by 'b'}

test route_taken_after {a routed node is the net's, so a second net goes round it} -setup fresh -body {
    set first [lindex [route::net a [list [list [node metal3 -3 0]] [list [node metal3 3 0]]]] 0]
    set second [lindex [route::net b [list [list [node metal3 0 -3]] [list [node metal3 0 3]]]] 0]
    set shared 0
    foreach key $second { if {$key in $first} { incr shared } }
    list $shared [route::owner metal4 0 0]
} -result {0 a}

test route_band_from_touch {a marked node is entered only from a node that touches the shape, straight away from it} -setup fresh -body {
    # the shape ends 0.24 um short of the pads of node 1 (across x) and
    # node (0,1) (across y), node 0 touches it, and node (1,1) sits off
    # its corner; on metal4 the shape leaves 8 of node 1's pad height
    # beside it, so the step along it is refused
    route::shape metal3 {-40 -40 70 70} a
    route::shape metal4 {-40 -30 70 70} a
    list [route::usable metal3 1 0 a "" metal3,0,0] [route::usable metal3 1 0 a "" metal3,1,1] \
         [route::usable metal3 1 0 b "" metal3,0,0] [route::owner metal3 0 1] \
         [route::usable metal3 0 1 a "" metal3,0,0] [route::usable metal3 1 1 a "" metal3,0,1] \
         [route::usable metal3 1 1 a "" metal3,1,0] [route::usable metal3 0 1 a "" metal3,1,1] \
         [route::usable metal4 1 0 a "" metal4,0,0]
} -result {1 0 0 ~a 1 0 0 0 0}

test route_no_via_at_pin {no via sits on a node marked as a pin's} -setup fresh -body {
    route::novia 0 0
    set path [lindex [route::net a [list [list [node metal3 0 0]] [list [node metal3 6 0]]]] 0]
    lrange $path end-1 end
} -result {metal3,1,0 metal3,0,0}

test route_merge {node sets that share a node count as one pin} -body {
    lsort [lmap pin [route::merge {{a b} {c} {b d}}] { lsort $pin }]
} -result {{a b d} c}

test route_mirror_left {a mirrored net stays left of the axis and its image takes the other side} -setup fresh -body {
    set path [lindex [route::net a_p [list [list [node metal3 -6 -2]] [list [node metal3 -2 3]]] a_n] 0]
    set columns [lmap key $path { lindex [split $key ,] 1 }]
    list [expr {[tcl::mathfunc::max {*}$columns] <= 0}] [route::owner metal3 2 3] [route::owner metal3 -2 3]
} -result {1 a_n a_p}

test route_mirror_taken {a node whose image belongs to a third net is refused to a mirrored net} -setup fresh -body {
    route::shape metal3 {292 -20 332 20} c
    route::usable metal3 -2 0 a_p a_n
} -result 0

test route_axis {only a net that is its own image may use the axis} -setup fresh -body {
    list [route::usable metal3 0 0 a_p a_n] [route::usable metal3 0 0 clkb clkb]
} -result {0 1}

# ---------------------------------------------------------------- shapes of a path

test path_shapes {a path becomes wires 0.38 um wide and a via3 with both pads at its change of layer} -setup fresh -body {
    route::shapes {metal3,0,0 metal3,0,1 metal4,0,1 metal4,2,1}
} -result {{metal3 -38 -38 38 38} {metal3 -38 -38 38 194} {metal3 -38 118 38 194} {metal4 -38 118 38 194} {via3 -32 124 32 188} {metal4 -38 118 350 194}}

test path_shapes_flip {the mirrored shapes of a path lie at -x} -setup fresh -body {
    lindex [route::shapes {metal4,-1,0 metal4,-2,0} 1] 1
} -result {metal4 118 -38 350 38}

cleanupTests
