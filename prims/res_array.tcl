# ----------------------------------------------------------------------
# res_array.tcl   common-centroid res_xhigh_po array with dummies
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

namespace eval plecta::rxh {
    variable widths       {0.35 0.69 1.41 2.85 5.73}
    variable grid         0.01
    variable spacing      0.48
    variable ring_margin  1.00
    variable ring_width   0.41
    variable stub_width   0.26
    variable track_width  0.50
    variable track_space  0.28
    variable track_offset 0.30
    variable clearance    0.30
    variable port_length  0.50
}

# ---------------------------------------------------------------- helpers

# Size of a generated segment and the metal1 of its two heads.
proc plecta::rxh::measure {cell} {
    load $cell
    select top cell
    lassign [magic::box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    set middle [expr {$height / 2.0}]
    set bottom [plecta::layer_box $cell metal1 [list 0 0 $width $middle]]
    set top    [plecta::layer_box $cell metal1 [list 0 $middle $width $height]]
    return [dict create width $width height $height bottom $bottom top $top]
}

# Group index of every active site along the row. The first half deals
# the groups in snake order (0 1 .. g-1, g-1 .. 0) and the second half
# mirrors it, so every group's centroid is the row centre when segments
# is even. With odd segments the last segment of each group goes to the
# middle in plain order.
proc plecta::rxh::pattern {groups segments} {
    set half {}
    for {set round 0} {$round < $segments / 2} {incr round} {
        for {set index 0} {$index < $groups} {incr index} {
            lappend half [expr {$round % 2 == 0 ? $index : $groups - 1 - $index}]
        }
    }
    set middle {}
    if {$segments % 2 == 1} {
        for {set index 0} {$index < $groups} {incr index} { lappend middle $index }
    }
    return [concat $half $middle [lreverse $half]]
}

# ---------------------------------------------------------------- generator

plecta::main {
    set values [plecta::parameters [list \
        width    $plecta::rxh::widths ""  {}   {}  \
        length   real                 ""  1    50  \
        segments int                  ""  1    16  \
        groups   int                  ""  2    8   \
        dummies  int                  1   1    2   \
    ]]
    dict with values {}

    set steps [expr {$length / $plecta::rxh::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        plecta::fail "length = $length um is not on the 0.01 um grid"
    }

    set cell  [format "plecta_res_xhpo_w%s_l%s_s%d_g%d_d%d" [plecta::token $width] \
        [plecta::token $length] $segments $groups $dummies]
    set model sky130_fd_pr__res_xhigh_po_[plecta::token $width]
    set names [lrange {a b c d e f g h} 0 [expr {$groups - 1}]]

    foreach name {spacing ring_margin ring_width stub_width track_width \
                  track_space track_offset clearance port_length} {
        set $name [set plecta::rxh::$name]
    }
    set half [expr {$stub_width / 2.0}]

    # ------------------------------------------------------------ segments

    load $cell
    set order [plecta::rxh::pattern $groups $segments]
    set row   [concat [lrepeat $dummies -1] $order [lrepeat $dummies -1]]
    set options [list w [plecta::number $width] l [plecta::number $length] \
        nx 1 m 1 guard 0]

    plecta::device $model xr0 0 0 {*}$options
    set child [lindex [cellname list children $cell] 0]
    set shape [plecta::rxh::measure $child]
    load $cell
    set pitch [expr {[dict get $shape width] + $spacing}]
    lassign [dict get $shape bottom] - bottom_y1 - bottom_y2
    lassign [dict get $shape top]    - top_y1    - top_y2
    set head_x1 [lindex [dict get $shape bottom] 0]
    set head_x2 [lindex [dict get $shape bottom] 2]

    set sites {}
    set index 0
    foreach owner $row {
        set x [expr {$index * $pitch}]
        if {$index > 0} {
            plecta::device $model xr$index $x 0 {*}$options
        }
        lappend sites [list $owner $x [expr {$x + ($head_x1 + $head_x2) / 2.0}]]
        incr index
    }
    set row_x1 0.0
    set row_x2 [expr {[lindex $sites end 1] + [dict get $shape width]}]

    # ------------------------------------------------------------ tracks

    # Group k takes track k above the row and track g-1-k below it, so
    # every group's stubs add up to the same length.
    set above {}
    set below {}
    for {set track 0} {$track < $groups} {incr track} {
        set step [expr {$track_offset + $track * ($track_width + $track_space)}]
        lappend above [list [expr {$top_y2 + $step}] [expr {$top_y2 + $step + $track_width}]]
        lappend below [list [expr {$bottom_y1 - $step - $track_width}] [expr {$bottom_y1 - $step}]]
    }
    set tracks [dict create]
    for {set group 0} {$group < $groups} {incr group} {
        dict set tracks $group top    [lindex $above $group]
        dict set tracks $group bottom [lindex $below [expr {$groups - 1 - $group}]]
    }

    # ------------------------------------------------------------ series wiring

    # Each group runs left to right. Its first segment's bottom head is
    # the first port and the links alternate top and bottom. The metal2
    # of one group covers the row from edge to edge exactly once, so all
    # groups carry the same track length and the same number of vias.
    set members [dict create]
    foreach site $sites {
        lassign $site owner - centre
        if {$owner >= 0} { dict lappend members $owner $centre }
    }
    set ends [dict create]
    for {set group 0} {$group < $groups} {incr group} {
        set centres [dict get $members $group]
        set side    bottom
        set from    $row_x1
        foreach centre $centres {
            foreach face {bottom top} {
                lassign [dict get $tracks $group $face] y1 y2
                if {$face eq "bottom"} {
                    plecta::paint metal1 [expr {$centre - $half}] $y1 \
                        [expr {$centre + $half}] [expr {$bottom_y1 + 0.05}]
                } else {
                    plecta::paint metal1 [expr {$centre - $half}] [expr {$top_y2 - 0.05}] \
                        [expr {$centre + $half}] $y2
                }
                plecta::paint via1 [expr {$centre - $half}] [expr {$y1 + 0.03}] \
                    [expr {$centre + $half}] [expr {$y2 - 0.03}]
            }

            # link from the previous head on this side
            lassign [dict get $tracks $group $side] y1 y2
            plecta::paint metal2 [expr {min($from, $centre - $half)}] $y1 \
                [expr {$centre + $half}] $y2
            set side [expr {$side eq "bottom" ? "top" : "bottom"}]
            set from [expr {$centre - $half}]
        }
        lassign [dict get $tracks $group $side] y1 y2
        plecta::paint metal2 $from $y1 $row_x2 $y2
        dict set ends $group [list [dict get $tracks $group bottom] [dict get $tracks $group $side]]
    }

    # ------------------------------------------------------------ ring

    set ring_x1 [expr {$row_x1 - $ring_margin}]
    set ring_x2 [expr {$row_x2 + $ring_margin}]
    set ring_y1 [expr {[lindex $below end 0] - $clearance}]
    set ring_y2 [expr {[lindex $above end 1] + $clearance}]
    plecta::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

    # ------------------------------------------------------------ dummies

    # Both heads of every dummy are strapped on metal1 to the ring side
    # next to it. A second dummy shares the strap of the outer one.
    set dummy_sites {}
    foreach site $sites {
        lassign $site owner x
        if {$owner >= 0} { continue }
        lappend dummy_sites [list [expr {$x + [dict get $shape width] / 2.0}] \
            [expr {[dict get $shape height] / 2.0}]]
    }
    plecta::dummy_sites $dummy_sites
    set inner_left  [lindex $sites [expr {$dummies - 1}] 1]
    set inner_right [lindex $sites end-[expr {$dummies - 1}] 1]
    foreach {y1 y2} [list $bottom_y1 $bottom_y2 $top_y1 $top_y2] {
        plecta::paint metal1 [expr {$ring_x1 - 0.05}] $y1 [expr {$inner_left + $head_x2}] $y2
        plecta::paint metal1 [expr {$inner_right + $head_x1}] $y1 [expr {$ring_x2 + 0.05}] $y2
    }

    # ------------------------------------------------------------ ports

    set ports {}
    set number 1
    foreach name $names group [lsort -integer [dict keys $ends]] {
        lassign [dict get $ends $group] first last
        plecta::port ${name}1 metal2 $row_x1 [lindex $first 0] \
            [expr {$row_x1 + $port_length}] [lindex $first 1] $number inout
        plecta::port ${name}2 metal2 [expr {$row_x2 - $port_length}] [lindex $last 0] \
            $row_x2 [lindex $last 1] [expr {$number + 1}] inout
        lappend ports [list ${name}1 inout] [list ${name}2 inout]
        incr number 2
    }
    plecta::port sub metal1 [expr {$ring_x1 + 0.05}] $bottom_y1 \
        [expr {$row_x1 + $head_x1 - 0.05}] $bottom_y2 $number inout
    lappend ports {sub inout}

    # ------------------------------------------------------------ netlist

    set lines {}
    foreach name $names group [lsort -integer [dict keys $ends]] {
        set upper [string toupper $name]
        set from  ${name}1
        for {set index 1} {$index <= $segments} {incr index} {
            set to [expr {$index == $segments ? "${name}2" : "${name}_$index"}]
            lappend lines [format "XR%s%d %s %s sub %s L=%s mult=1" \
                $upper $index $from $to $model [plecta::number $length]]
            set from $to
        }
    }

    plecta::write_views $cell $ports $lines [format \
        "res_xhigh_po array, %d groups of %d x %s/%s, common centroid, dummies %d" \
        $groups $segments [plecta::number $width] [plecta::number $length] $dummies]
}
