# ----------------------------------------------------------------------
# layout.tcl   plecta_th layout from the library's cells
# ----------------------------------------------------------------------

namespace eval plecta::layout {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable cell plecta_th

    # Lengths below are in um; the router works in 0.005 um units.

    # ------------------------------------------------------------ floorplan

    # The array is centred on the block's axis (x = 0) with its lower
    # edge at array_y. Side p lies left of the axis and side n is its
    # mirror image.
    variable array_y      16.2
    variable array_gap    1.2
    variable switch_gap   1.2
    variable mim_gap      0.85
    variable trunk_width  0.8
    variable edge_margin  0.3
    variable top_margin   0.3

    # Switch column from the top down, next to the array. Cells of one
    # type abut, so their tap rings merge; a change of type leaves
    # well_gap between an n-tap well and a p-tap ring.
    variable switches {M25 M9 M10 M8 M5 M7 M6 M4 M3 M14 M13 M12 M2 M1}
    variable well_gap 0.6

    # MiM column from the top down, outside the switch column.
    variable mims {C3 C4 C2 C1 C6 C5}

    # Clock generator from left to right, below the array and above the
    # input lines, which it must not cover.
    variable clock_cells {M20 M19 M23 M17 M15 M16 M18 M22 M21 M24}
    variable clock_y 3.8

    # Hold connection: the pair's drain track is reached at this distance
    # from the pair's inner edge, and the extended buses end there.
    variable hold_inset 4.4
    variable hold_width 1.18
    variable port_x     10.0
    variable port_width 1.18

    # Input lines: two vertical trunks a side outside the MiM column and
    # two horizontal lines along the bottom edge.
    variable input_rows {1.0 2.6}

    # Routing order. Side nets are routed on side p and mirrored.
    variable side_nets {
        gate boot_top boot_bot m8_gate m8_pull discharge_upper discharge_lower pump_a pump_b
    }
    variable clock_nets {clkd pump_clk_b pump_clk_mid clk}
    variable shared_nets {clkb pump_clk vdd vss}

    # Port order of the subcircuit
    variable ports {vinp vinn voutp voutn clk vdd vss}

    # orders of the routing jobs tried before the layout fails
    variable attempts 12
}

proc plecta::layout::fail {message} {
    return -code error -errorcode {PLECTA LAYOUT} $message
}

source [file join $plecta::layout::root blocks route.tcl]
source [file join $plecta::layout::root blocks th schematic.tcl]

# ---------------------------------------------------------------- units

proc plecta::layout::u {um} { return [route::units $um] }

proc plecta::layout::box_um {rect} {
    return [lmap value $rect { route::um $value }]
}

# Paints a rect given in router units.
proc plecta::layout::paint {layer rect} {
    variable painted
    lassign $rect x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} { fail "empty $layer rect [box_um $rect]" }
    lappend painted [list $layer $rect]
    box {*}[lmap value $rect { format %di $value }]
    magic::paint $layer
}

# ---------------------------------------------------------------- cells

# Bounding box, flattened metals, labels and ring declarations of a
# library cell, in its own units.
proc plecta::layout::cell_data {name} {
    variable cache
    variable root
    if {[info exists cache($name)]} { return $cache($name) }
    set folder [file join $root build mag]
    if {![file readable [file join $folder $name.mag]]} {
        fail "library cell $name has no layout in build/mag (make th draws it)"
    }
    set layout [route::read_mag [file join $folder $name.mag]]
    set data [dict create \
        box    [route::bbox $folder $name] \
        flat   [route::flat $folder $name] \
        labels [dict get $layout labels] \
        rings  {}]
    set properties [dict get $layout properties]
    if {[dict exists $properties plecta_rings]} {
        dict set data rings [dict get $properties plecta_rings]
    }
    set cache($name) $data
    return $data
}

# Places an instance with its bounding box's lower left corner at (x, y)
# in router units, mirrored left to right when flip is 1.
proc plecta::layout::place {instance x y flip} {
    variable placed
    set name [dict get $instance name]
    set cell [dict get $instance cell]
    set data [cell_data $cell]
    set matrix [route::placement [dict get $data box] $x $y $flip]

    select clear
    box [format %di $x] [format %di $y] [format %di $x] [format %di $y]
    getcell $cell
    identify $name
    select cell $name
    if {$flip} { sideways }
    lassign [magic::box values] x1 y1
    move [format %di [expr {$x - $x1}]] [format %di [expr {$y - $y1}]]
    select clear

    dict set instance matrix $matrix
    dict set instance x $x
    dict set instance y $y
    dict set instance flip $flip
    lassign [dict get $data box] bx1 by1 bx2 by2
    dict set instance box [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
    dict set placed $name $instance
    return $instance
}

# Placed rects of one metal level of an instance.
proc plecta::layout::rects {instance level} {
    set flat [dict get [cell_data [dict get $instance cell]] flat]
    if {![dict exists $flat $level]} { return {} }
    set matrix [dict get $instance matrix]
    return [lmap rect [dict get $flat $level] { route::transform $rect $matrix }]
}

# Placed box of a port label.
proc plecta::layout::label_box {instance port} {
    foreach label [dict get [cell_data [dict get $instance cell]] labels] {
        lassign $label text layer box
        if {$text eq $port} {
            return [list $layer [route::transform $box [dict get $instance matrix]]]
        }
    }
    fail "[dict get $instance cell] has no port $port"
}

# Width and height of a cell in router units.
proc plecta::layout::size {cell} {
    lassign [dict get [cell_data $cell] box] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# True when a rect is wholly covered by the union of rects.
proc plecta::layout::covered {rect rects} {
    lassign $rect x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    set near {}
    foreach other $rects {
        lassign $other a1 b1 a2 b2
        if {$a2 <= $x1 || $a1 >= $x2 || $b2 <= $y1 || $b1 >= $y2} { continue }
        lappend near $other
        foreach a [list $a1 $a2] { if {$a > $x1 && $a < $x2} { lappend xs $a } }
        foreach b [list $b1 $b2] { if {$b > $y1 && $b < $y2} { lappend ys $b } }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set hit 0
            foreach other $near {
                lassign $other a1 b1 a2 b2
                if {$cx > $a1 && $cx < $a2 && $cy > $b1 && $cy < $b2} { set hit 1; break }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}

# Rects of the piece of metal that holds the point (x, y): every rect
# joined to it through rects that overlap or share an edge.
proc plecta::layout::connected {rects x y} {
    set piece {}
    set queue {}
    set rest {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2 && [llength $queue] == 0} {
            lappend queue $rect
        } else {
            lappend rest $rect
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue rect]
        lappend piece $rect
        lassign $rect x1 y1 x2 y2
        set left {}
        foreach other $rest {
            lassign $other a1 b1 a2 b2
            set ox [expr {min($x2, $a2) - max($x1, $a1)}]
            set oy [expr {min($y2, $b2) - max($y1, $b1)}]
            if {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)} {
                lappend queue $other
            } else {
                lappend left $other
            }
        }
        set rest $left
    }
    return $piece
}

# True when a rect keeps the spacing to every rect of the list.
proc plecta::layout::apart {rect rects space} {
    lassign $rect x1 y1 x2 y2
    foreach other $rects {
        lassign $other a1 b1 a2 b2
        if {max($a1 - $x2, $x1 - $a2, $b1 - $y2, $y1 - $b2) < $space} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------- pins

# Pin access from a point (x, y) on a cell's metal: the vias up to
# metal3 there and a metal3 jog along the grid column to a usable row,
# the nearest or the one above or below. A drain track is left upwards
# and a source track downwards, so the jogs of the two never meet. Level is metal1 or metal2. With a mirror net the image at
# -x must be free for it too. Returns {node shapes jog}, or "" when no
# row can be reached.
proc plecta::layout::jog {net mirror x y level {prefer near}} {
    set pitch $route::pitch
    set half  $route::half
    set i [expr {$x / $pitch}]
    set rows [list [expr {int(floor(double($y) / $pitch))}] [expr {int(ceil(double($y) / $pitch))}]]
    if {($prefer eq "near" && abs([lindex $rows 0] * $pitch - $y) > abs([lindex $rows 1] * $pitch - $y))
            || $prefer eq "up"} {
        set rows [lreverse $rows]
    }
    if {[lindex $rows 0] == [lindex $rows 1]} { set rows [lrange $rows 0 0] }
    foreach j $rows {
        set row [expr {$j * $pitch}]
        # The jog is drawn at least 0.71 um long, the kit's least metal3
        # area at this width, so a via3 may sit on the pin's node.
        set ext [expr {max(0, 142 - abs($y - $row) - 2 * $half)}]
        if {$row >= $y} {
            set jog [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$row + $half + $ext}]]
        } else {
            set jog [list [expr {$x - $half}] [expr {$row - $half - $ext}] [expr {$x + $half}] [expr {$y + $half}]]
        }
        if {![route::clear metal3 $jog $net]} { continue }
        set owner [route::owner metal3 $i $j]
        if {$owner ne "" && $owner ne $net} { continue }
        if {$mirror ne ""} {
            if {![route::clear metal3 [flip_rect $jog] $mirror]} { continue }
            set owner [route::owner metal3 [expr {-$i}] $j]
            if {$owner ne "" && $owner ne $mirror} { continue }
        }
        set shapes {}
        if {$level eq "metal1"} {
            lappend shapes [list via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]]
        }
        lappend shapes [list via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]]
        if {$level eq "metal1"} {
            lappend shapes [list metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]]
        }
        lappend shapes [list metal3 {*}$jog]
        return [list metal3,$i,$j $shapes $jog]
    }
    return ""
}

proc plecta::layout::flip_rect {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# Net of the mirror image of a net: a side net changes its side, the
# inputs change places, and a shared net stays.
proc plecta::layout::mirror_net {net} {
    if {[regexp {^(.*)_p$} $net -> stem]} { return ${stem}_n }
    if {[regexp {^(.*)_n$} $net -> stem]} { return ${stem}_p }
    return [dict get {vinp vinn vinn vinp} $net] 
}

# Registers and paints a pin access, and its mirror image for the mirror
# net; returns the node.
proc plecta::layout::take_access {net mirror access} {
    lassign $access node shapes jog
    lassign [split $node ,] layer i j
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        paint $layer [list $x1 $y1 $x2 $y2]
        if {$mirror ne ""} { paint $layer [flip_rect [list $x1 $y1 $x2 $y2]] }
    }
    route::shape metal3 $jog $net
    if {$mirror ne ""} {
        route::shape metal3 [flip_rect $jog] $mirror
    }
    return $node
}

# A pin on a metal2 track of a switch cell or the pair: a via2 on the
# track at a grid column near the port label. Where the track does not
# reach the column, metal2 carries it along its own height, clear of the
# cell's other metal2.
proc plecta::layout::track_pin {instance port net mirror} {
    lassign [label_box $instance $port] layer box
    if {$layer ne "metal2"} { fail "[dict get $instance name].$port is on $layer, not metal2" }
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set all [rects $instance metal2]
    set metal2 [connected $all $cx $cy]
    set pitch $route::pitch
    set prefer [dict get {d up s down g near s1 down s2 down g1 near g2 near} $port]
    set near [expr {int(round(double($cx) / $pitch))}]
    foreach step {0 1 -1 2 -2 3 -3} {
        set i [expr {$near + $step}]
        set x [expr {$i * $pitch}]
        set via [list [expr {$x - 37}] [expr {$cy - 28}] [expr {$x + 37}] [expr {$cy + 28}]]
        set extension {}
        if {![covered $via $metal2]} {
            set extension [list [expr {min($cx, $x - 37)}] [expr {$cy - 28}] \
                                [expr {max($cx, $x + 37)}] [expr {$cy + 28}]]
            set others [lmap rect $all {
                if {$rect in $metal2} { continue }
                set rect
            }]
            if {![apart $extension $others 28]} { continue }
        }
        set access [jog $net $mirror $x $cy metal2 $prefer]
        if {$access eq ""} { continue }
        if {[llength $extension]} {
            lset access 1 [linsert [lindex $access 1] 0 [list metal2 {*}$extension]]
        }
        return [take_access $net $mirror $access]
    }
    fail "[dict get $instance name].$port ($net): no grid column reaches its track near ([route::um $cx], [route::um $cy])"
}

# A pin on a tap ring's metal1: via1 and via2 stacked on the ring's
# lower or upper band, at a grid column inside the ring.
proc plecta::layout::ring_pin {instance tap net mirror} {
    set rings [dict get [cell_data [dict get $instance cell]] rings]
    set ring [lsearch -inline -index 0 $rings $tap]
    if {$ring eq ""} { fail "[dict get $instance name] has no $tap ring" }
    lassign $ring tap rx1 ry1 rx2 ry2 width
    set matrix [dict get $instance matrix]
    set inner [route::transform [lmap value [list $rx1 $ry1 $rx2 $ry2] { route::units $value }] $matrix]
    lassign $inner x1 y1 x2 y2
    set w [route::units $width]
    set metal1 [rects $instance metal1]
    set metal2 [rects $instance metal2]
    set pitch $route::pitch
    foreach y [list [expr {$y1 - $w / 2}] [expr {$y2 + $w / 2}]] {
        set i1 [expr {int(ceil(double($x1 + 60) / $pitch))}]
        set i2 [expr {int(floor(double($x2 - 60) / $pitch))}]
        for {set i $i1} {$i <= $i2} {incr i} {
            set x [expr {$i * $pitch}]
            set via [list [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]]
            if {![covered $via $metal1]} { continue }
            set pad [list [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]]
            if {![apart $pad $metal2 28]} { continue }
            set access [jog $net $mirror $x $y metal1]
            if {$access eq ""} { continue }
            return [take_access $net $mirror $access]
        }
    }
    fail "[dict get $instance name]: no grid column reaches its $tap ring for $net"
}

# Metal of a MiM cell as router shapes: the metal3 sheet and the metal4
# strip beside the plate belong to the bottom plate, the rest of metal4
# to the top plate. Returns the nodes that touch each plate.
proc plecta::layout::mim_pins {instance top bottom} {
    set sheet [rects $instance metal3]
    lassign [dict get $instance box] bx1 by1 bx2 by2
    set right_x [tcl::mathfunc::max {*}[lmap rect $sheet { lindex $rect 2 }]]
    set left_x  [tcl::mathfunc::min {*}[lmap rect $sheet { lindex $rect 0 }]]
    # the strip lies at the sheet's far edge from the tab
    # The sheet and the plate are wider than 3 um, so every rect of
    # them is kept 0.4 um from (met3.3d, met4.3d).
    set flip [dict get $instance flip]
    foreach rect $sheet { route::shape metal3 $rect $bottom 1 }
    set top_rects {}
    set bottom_rects {}
    foreach rect [rects $instance metal4] {
        lassign $rect x1 y1 x2 y2
        set strip [expr {$flip ? $x2 <= $left_x + 120 : $x1 >= $right_x - 120}]
        if {$strip} {
            route::shape metal4 $rect $bottom
            lappend bottom_rects $rect
        } else {
            route::shape metal4 $rect $top 1
            lappend top_rects $rect
        }
    }
    # metal3 of other nets keeps 1.34 um from the MiM (capm.11)
    foreach rect [rects $instance mimcap] {
        lassign $rect x1 y1 x2 y2
        route::shape metal4 [list [expr {$x1 - 60}] [expr {$y1 - 60}] [expr {$x2 + 60}] [expr {$y2 + 60}]] ""
        route::keepout metal3 [list [expr {$x1 - 268}] [expr {$y1 - 268}] [expr {$x2 + 268}] [expr {$y2 + 268}]] $bottom
    }
    return [list $top_rects [concat $sheet $bottom_rects]]
}

# Nodes that a net owns by touching any of the rects.
proc plecta::layout::touched {net layers rects} {
    set keys {}
    foreach rect $rects {
        foreach layer $layers {
            lappend keys {*}[route::touching $layer $rect $net]
        }
    }
    return [lsort -unique $keys]
}

# ---------------------------------------------------------------- floorplan

proc plecta::layout::instance {name} {
    variable instances
    foreach instance $instances {
        if {[dict get $instance name] eq $name} { return $instance }
    }
    fail "the topology has no instance $name"
}

# Lower left x of a switch cell whose port patch falls on a grid column
# at or left of the target x of its right edge.
proc plecta::layout::switch_x {instance right} {
    set cell [dict get $instance cell]
    lassign [dict get [cell_data $cell] box] bx1 by1 bx2 by2
    set probe [dict replace $instance matrix [route::placement [dict get [cell_data $cell] box] 0 0 0]]
    lassign [label_box $probe d] layer box
    set offset [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
    set x [expr {$right - ($bx2 - $bx1)}]
    set pitch $route::pitch
    set column [expr {int(floor(double($x + $offset) / $pitch))}]
    return [expr {$column * $pitch - $offset}]
}

proc plecta::layout::is_pfet {instance} {
    return [string match plecta_psw_* [dict get $instance cell]]
}

# The array's two buses, the bands of metal5 that run more than 20 um
# along it: {left right {y1 y2} {y1 y2}}, the lower bus first.
proc plecta::layout::buses {array} {
    set bands {}
    set xs {}
    foreach rect [rects $array metal5] {
        lassign $rect x1 y1 x2 y2
        if {$x2 - $x1 > [u 20]} {
            lappend bands [list $y1 $y2]
            lappend xs $x1 $x2
        }
    }
    set merged {}
    foreach band [lsort -integer -index 0 $bands] {
        lassign $band y1 y2
        if {[llength $merged] && $y1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $y2)}]
        } else {
            lappend merged $band
        }
    }
    if {[llength $merged] != 2} {
        fail "[dict get $array cell] has [llength $merged] metal5 buses, not two"
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] {*}$merged]
}

proc plecta::layout::floorplan {} {
    variable instances
    variable array_y
    variable array_gap
    variable switch_gap
    variable mim_gap
    variable switches
    variable mims
    variable well_gap
    variable clock_cells
    variable clock_y
    variable trunk_width
    variable edge_margin
    variable top_margin
    variable geometry

    # array
    set array [instance xcs]
    lassign [size [dict get $array cell]] aw ah
    set ax [expr {-$aw / 2}]
    set ay [u $array_y]
    set array [place $array $ax $ay 0]

    # pair of M11 and its dummy, its drain tracks just below the buses
    set pair [instance xm11_p]
    lassign [size [dict get $pair cell]] pw ph
    lassign [buses $array] bus_left bus_right low high
    set bus_low  [lindex $low 0]
    set bus_high [lindex $high 1]
    set probe [dict replace $pair matrix [route::placement [dict get [cell_data [dict get $pair cell]] box] 0 0 0]]
    lassign [label_box $probe d1] layer d_box
    set d_centre [expr {([lindex $d_box 1] + [lindex $d_box 3]) / 2}]
    set pitch $route::pitch
    set row [expr {int(floor(double($bus_low - [u 0.9]) / $pitch))}]
    set pair_y [expr {$row * $pitch - $d_centre}]
    set pair_right [expr {$ax - [u 1.0]}]
    set pair_x [expr {$pair_right - $pw}]
    set pair_column [expr {int(floor(double($pair_x) / $pitch))}]
    set pair_x [expr {$pair_column * $pitch}]
    set pair_right [expr {$pair_x + $pw}]
    set pair_p [place $pair $pair_x $pair_y 0]
    set pair_n [place [instance xm11_n] [expr {-$pair_right}] $pair_y 1]

    # switch column, top cell just below the pair
    set right [expr {$ax - [u $array_gap]}]
    set top [expr {$pair_y - [u 1.0]}]
    set previous ""
    set switch_left 0
    foreach device $switches {
        set instance [instance x[string tolower $device]_p]
        lassign [size [dict get $instance cell]] w h
        if {$previous ne "" && [is_pfet $previous] != [is_pfet $instance]} {
            set top [expr {$top - [u $well_gap]}]
        }
        set x [switch_x $instance $right]
        set y [expr {$top - $h}]
        set placed_p [place $instance $x $y 0]
        place [instance x[string tolower $device]_n] [expr {-($x + $w)}] $y 1
        set top $y
        set previous $instance
        set switch_left [expr {min($switch_left, $x)}]
    }
    set switch_bottom $top

    # MiM column, outside the switch column
    set mim_right [expr {$switch_left - [u $switch_gap]}]
    set top [expr {$pair_y - [u 1.0]}]
    set mim_left 0
    foreach device $mims {
        set instance [instance x[string tolower $device]_p]
        lassign [size [dict get $instance cell]] w h
        set x [expr {$mim_right - $w}]
        set y [expr {$top - $h}]
        place $instance $x $y 0
        place [instance x[string tolower $device]_n] [expr {-($x + $w)}] $y 1
        set top [expr {$y - [u $mim_gap]}]
        set mim_left [expr {min($mim_left, $x)}]
    }
    set mim_bottom [expr {$top + [u $mim_gap]}]

    # clock generator row below the array, centred
    set total 0
    set previous ""
    foreach device $clock_cells {
        set instance [instance x[string tolower $device]]
        lassign [size [dict get $instance cell]] w h
        if {$previous ne "" && [is_pfet $previous] != [is_pfet $instance]} {
            incr total [u $well_gap]
        }
        incr total $w
        set previous $instance
    }
    set x [expr {-$total / 2}]
    set clock_left $x
    set clock_right [expr {$x + $total}]
    set previous ""
    set clock_top 0
    foreach device $clock_cells {
        set instance [instance x[string tolower $device]]
        lassign [size [dict get $instance cell]] w h
        if {$previous ne "" && [is_pfet $previous] != [is_pfet $instance]} {
            incr x [u $well_gap]
        }
        place $instance $x [u $clock_y] 0
        incr x $w
        set previous $instance
        set clock_top [expr {max($clock_top, [u $clock_y] + $h)}]
    }

    # trunks of the inputs outside the MiM column
    set trunk_inner [expr {$mim_left - [u 1.4]}]
    set trunk_outer [expr {$trunk_inner - [u $trunk_width] - [u 0.4]}]
    set left [expr {$trunk_outer - [u $trunk_width] / 2 - [u $edge_margin]}]
    set top  [expr {[lindex [dict get $pair_p box] 3] + [u $top_margin]}]

    set geometry [dict create \
        array $array pair_p $pair_p pair_n $pair_n \
        bus_left $bus_left low $low high $high \
        trunk_inner $trunk_inner trunk_outer $trunk_outer \
        left $left right [expr {-$left}] bottom 0 top $top \
        clock_top $clock_top clock_left $clock_left clock_right $clock_right]
}

# ---------------------------------------------------------------- hand wiring

proc plecta::layout::rect_at {x y w h} {
    return [list [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
}

# Drawn wiring that the router keeps clear of: the extended buses and
# the drops from each pair's drain track, the output ports, the input
# trunks and the supply and clock ports along the lower edge.
proc plecta::layout::hand_wiring {} {
    variable geometry
    variable hold_inset
    variable hold_width
    variable port_x
    variable port_width
    variable input_rows
    variable trunk_width
    variable shapes_of
    variable components
    set pitch $route::pitch

    dict with geometry {}
    set array_box [dict get $array box]
    lassign $array_box ax1 ay1 ax2 ay2
    set hw [u $hold_width]

    # Buses: voutp's runs left to its pair and voutn's is its mirror,
    # each past the risers' via4 by 0.2 um (met5.3).
    set reach [expr {[lindex [dict get $pair_p box] 2] - [u $hold_inset]}]
    set buses [dict create \
        voutp [list [expr {$reach - $hw / 2 - 40}] [lindex $low 0] [expr {-$bus_left}] [lindex $low 1]] \
        voutn [list $bus_left [lindex $high 0] [expr {-$reach + $hw / 2 + 40}] [lindex $high 1]]]
    dict for {net rect} $buses { paint metal5 $rect }

    # risers from the two drain tracks (M11's and its dummy's) up
    # through both buses, so each crosses the other bus once
    lassign [label_box $pair_p d1] layer d_box
    set d_y [expr {([lindex $d_box 1] + [lindex $d_box 3]) / 2}]
    foreach net {voutp voutn} sign {1 -1} bus {low high} {
        set x [expr {$sign * $reach}]
        set drop [list [expr {$x - $hw / 2}] [expr {$d_y - $pitch - [u 0.25]}] \
                       [expr {$x + $hw / 2}] [lindex $high 1]]
        paint metal4 $drop
        set pad [list [expr {$x - $hw / 2}] [expr {$d_y - $pitch - [u 0.25]}] \
                      [expr {$x + $hw / 2}] [expr {$d_y + [u 0.25]}]]
        paint metal3 $pad
        route::shape metal3 $pad $net
        foreach y [list $d_y [expr {$d_y - $pitch}]] {
            paint via2 [rect_at $x $y 56 56]
            paint via3 [rect_at $x $y 64 64]
        }
        set bus_y [expr {([lindex [set $bus] 0] + [lindex [set $bus] 1]) / 2}]
        paint via4 [rect_at $x $bus_y $hw $hw]
        route::shape metal4 $drop $net
        dict lappend shapes_of $net [list metal4 $drop]
    }

    # output ports up to the top edge, each crossing the other bus once
    set pw [u $port_width]
    foreach net {voutp voutn} sign {-1 1} bus {low high} {
        set x [expr {$sign * [u $port_x]}]
        set strip [list [expr {$x - $pw / 2}] [lindex $low 0] [expr {$x + $pw / 2}] $top]
        paint metal4 $strip
        set bus_y [expr {([lindex [set $bus] 0] + [lindex [set $bus] 1]) / 2}]
        paint via4 [rect_at $x $bus_y $pw $pw]
        route::shape metal4 $strip $net
        dict set shapes_of port_$net [list metal4 [list [expr {$x - $pw / 2}] [expr {$top - $pw}] [expr {$x + $pw / 2}] $top]]
    }

    # input trunks: each input runs up its own side inside and up the
    # other side outside, joined by a line along the lower edge
    set tw [u $trunk_width]
    set pair_box [dict get $pair_p box]
    set trunk_top [expr {[lindex $pair_box 1] + [u 2.5]}]
    foreach net {vinp vinn} sign {1 -1} row $input_rows {
        set inner [expr {$sign * $trunk_inner}]
        set outer [expr {-$sign * $trunk_outer}]
        set y [u $row]
        set main  [list [expr {$inner - $tw / 2}] $bottom [expr {$inner + $tw / 2}] $trunk_top]
        set other [list [expr {$outer - $tw / 2}] [expr {$y - $tw / 2}] [expr {$outer + $tw / 2}] $trunk_top]
        set line  [list [expr {min($inner, $outer) - $tw / 2}] [expr {$y - $tw / 2}] \
                        [expr {max($inner, $outer) + $tw / 2}] [expr {$y + $tw / 2}]]
        paint metal3 $main
        paint metal3 $other
        paint metal4 $line
        foreach x [list $inner $outer] {
            paint via3 [rect_at $x $y [expr {$tw - 40}] [expr {$tw - 40}]]
        }
        route::shape metal3 $main $net
        route::shape metal3 $other $net
        route::shape metal4 $line $net

        # No other wire runs along an input line on metal4 within 1 um of
        # it; a clock net there couples into one input and not the other.
        route::keepout metal4 [list [lindex $line 0] [expr {[lindex $line 1] - [u 1.0]}] \
            [lindex $line 2] [expr {[lindex $line 3] + [u 1.0]}]] $net
        dict lappend components $net [list metal3 $main] [list metal3 $other]
        dict set shapes_of port_$net [list metal3 [list [lindex $main 0] $bottom [lindex $main 2] [expr {$bottom + $tw}]]]
    }

    # Clock and supply ports on metal3 stubs from the lower edge, beside
    # the clock generator: vss and clk by its nfets on the left, vdd by
    # its pfets on the right.
    set clock_left  [dict get $geometry clock_left]
    set clock_right [dict get $geometry clock_right]
    foreach net {vss clk vdd} x [list [expr {$clock_left - [u 3.2]}] [expr {$clock_left - [u 1.6]}] \
            [expr {$clock_right + [u 1.6]}]] {
        set cx [expr {int(round($x / double($pitch))) * $pitch}]
        set row [expr {int(ceil(double([u [lindex $input_rows end]] + $tw + [u 0.6]) / $pitch))}]
        set stub [list [expr {$cx - $route::half}] $bottom [expr {$cx + $route::half}] \
            [expr {$row * $pitch + $route::half}]]
        paint metal3 $stub
        route::shape metal3 $stub $net
        dict lappend components $net [list metal3 $stub]
        dict set shapes_of port_$net [list metal3 [list [lindex $stub 0] $bottom [lindex $stub 2] [expr {$bottom + 68}]]]
    }
}

# ---------------------------------------------------------------- pins of nets

# Every pin of side p and of the shared cells as {net nodes}, each node
# set already joined. Side n's pins are the mirror images of side p's:
# their accesses are drawn here and its routes come from side p's.
proc plecta::layout::pins {} {
    variable placed
    variable components
    set pins {}
    set clusters [dict create]
    set plates [dict create]

    dict for {name instance} $placed {
        set side [dict get $instance side]
        set kind [dict get $instance kind]
        set connections [dict get $instance connections]
        if {$kind eq "mim"} {
            set top [dict get $connections top1]
            set bottom [dict get $connections bot]
            lassign [mim_pins $instance $top $bottom] top_rects bottom_rects
            if {$side ne "n"} {
                dict set plates $name [list $top $top_rects $bottom $bottom_rects]
            }
            continue
        }
        if {$kind eq "array"} {
            foreach rect [rects $instance metal4] { route::shape metal4 $rect "" }
            lassign [dict get $instance box] x1 y1 x2 y2
            set sheet [rects $instance metal3]
            foreach rect $sheet { route::shape metal3 $rect vss 1 }
            foreach rect [rects $instance mimcap] {
                lassign $rect x1 y1 x2 y2
                route::keepout metal3 [list [expr {$x1 - 268}] [expr {$y1 - 268}] [expr {$x2 + 268}] [expr {$y2 + 268}]] vss
            }
            # no route may cross the sheet itself
            route::shape metal3 [list [expr {$x1 + 400}] [expr {$y1 + 400}] \
                [expr {$x2 - 400}] [expr {$y2 - 2000}]] ""
            dict set plates $name [list vss $sheet]
            continue
        }
        if {$side eq "n"} { continue }
        set mirror [expr {$side eq "p"}]
        switch -- $kind {
            nfet - pfet {
                foreach port {d s g} {
                    set net [dict get $connections $port]
                    lappend pins [list $net [kind_of $side] [track_pin $instance $port $net [image $mirror $net]]]
                }
                dict lappend clusters [list $kind [dict get $connections b] $side] $instance
            }
            pair {
                foreach port {s1 s2 g1 g2} {
                    set net [dict get $connections $port]
                    lappend pins [list $net [kind_of $side] [track_pin $instance $port $net [image $mirror $net]]]
                }
                foreach port {n p} tap {nsd psd} {
                    set net [dict get $connections $port]
                    lappend pins [list $net [kind_of $side] [ring_pin $instance $tap $net [image $mirror $net]]]
                }
            }
        }
    }

    # One body pin for each group of abutting nfet cells, whose p-tap
    # rings merge. A pfet cell's n-tap ring stands 0.18 um inside its
    # well, so abutting pfets share the well but not the ring, and each
    # ring gets its own pin.
    dict for {key members} $clusters {
        lassign $key kind net side
        set tap [expr {$kind eq "nfet" ? "psd" : "nsd"}]
        set groups [expr {$kind eq "nfet" ? [abutting $members] : [lmap member $members { list $member }]}]
        foreach group $groups {
            set mirror [image [expr {$side eq "p"}] $net]
            lappend pins [list $net [kind_of $side] [ring_pin [lindex $group 0] $tap $net $mirror]]
        }
    }

    # plates, once every shape is known
    dict for {name entry} $plates {
        if {[llength $entry] == 2} {
            lassign $entry net rects
            lappend pins [list $net sheet [touched $net metal3 $rects]]
            continue
        }
        lassign $entry top top_rects bottom bottom_rects
        lappend pins [list $top side [touched $top metal4 $top_rects]]
        lappend pins [list $bottom side [touched $bottom {metal3 metal4} $bottom_rects]]
    }

    # drawn lines: an input trunk left of the axis is side p's
    dict for {net list} $components {
        foreach component $list {
            lassign $component layer rect
            set nodes [touched $net $layer [list $rect]]
            set kind [expr {$net in {vinp vinn} ? "side" : "shared"}]
            if {$kind eq "side" && [llength [left_of_axis $nodes]] < [llength $nodes]} { continue }
            lappend pins [list $net $kind $nodes]
        }
    }
    return $pins
}

proc plecta::layout::kind_of {side} {
    return [expr {$side eq "p" ? "side" : "shared"}]
}

# Mirror net of a side p net, or "" for a shared cell's net.
proc plecta::layout::image {mirror net} {
    return [expr {$mirror ? [mirror_net_or_same $net] : ""}]
}

proc plecta::layout::mirror_net_or_same {net} {
    if {[regexp {_[pn]$} $net] || $net in {vinp vinn}} { return [mirror_net $net] }
    return $net
}

# Groups of cells whose boxes touch, in placement order.
proc plecta::layout::abutting {members} {
    set groups {}
    foreach instance $members {
        lassign [dict get $instance box] x1 y1 x2 y2
        set joined {}
        set rest {}
        foreach group $groups {
            set touch 0
            foreach other $group {
                lassign [dict get $other box] a1 b1 a2 b2
                if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2
                        && (min($a2, $x2) - max($a1, $x1) > 0 || min($b2, $y2) - max($b1, $y1) > 0)} {
                    set touch 1
                    break
                }
            }
            if {$touch} { lappend joined {*}$group } else { lappend rest $group }
        }
        set groups [concat $rest [list [concat $joined [list $instance]]]]
    }
    return $groups
}

# ---------------------------------------------------------------- routing

# Node sets of a net on one side of the axis: x <= 0 for side p's
# routing, any x for the shared routing.
proc plecta::layout::left_of_axis {nodes} {
    return [lmap key $nodes {
        lassign [split $key ,] layer i j
        if {$i > 0} { continue }
        set key
    }]
}

proc plecta::layout::route_all {pins} {
    variable side_nets
    variable clock_nets
    variable shared_nets
    variable routes
    variable geometry
    variable attempts
    set pitch $route::pitch

    # pins by net and kind: side (side p, mirrored), shared, or the
    # array's sheet, whose left part side p's routing may reach
    set by_net [dict create]
    foreach pin $pins {
        lassign $pin net kind nodes
        dict lappend by_net $net,$kind $nodes
    }

    # A terminal a side for each net that the clock generator drives or
    # feeds, left of the generator below the array. The side routes are
    # mirrored onto both terminals, and the generator is wired to the two
    # afterwards, so the asymmetric generator never constrains a
    # mirrored route.
    set row [expr {int(ceil(double([dict get $geometry clock_top] + [u 0.6]) / $pitch))}]
    set column [expr {int(floor(double([dict get $geometry clock_left] - [u 1.5]) / $pitch))}]
    set terminals [dict create]
    foreach net {clkb pump_clk vdd} {
        set node metal3,$column,$row
        route::take $node $net $net
        route::novia $column $row
        route::novia [expr {-$column}] $row
        dict set terminals $net [list $node]
        incr column -2
    }

    # side p, mirrored onto side n, then the shared cells; a job that
    # finds no path is moved to the front and the whole routing starts
    # again from the registered shapes
    set jobs {}
    foreach stem $side_nets { lappend jobs [list ${stem}_p ${stem}_n] }
    lappend jobs {vinp vinn} {vinn vinp}
    foreach net $shared_nets { lappend jobs [list $net $net] }
    foreach net [concat $clock_nets $shared_nets] { lappend jobs [list $net ""] }

    set saved [route::save]
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        route::restore $saved
        set routes [dict create]
        set failed ""
        foreach job $jobs {
            lassign $job net mirror
            if {[catch {route_job $by_net $terminals $net $mirror} message options]} {
                if {[dict get $options -errorcode] ne {PLECTA ROUTE}} {
                    return -options $options $message
                }
                set failed $job
                set reason $message
                break
            }
        }
        if {$failed eq ""} { break }
        set index [lsearch -exact $jobs $failed]
        set jobs [linsert [lreplace $jobs $index $index] 0 $failed]
    }
    if {$failed ne ""} {
        fail "routing failed after $attempts orders of the nets: $reason"
    }

    # paint every path
    dict for {net list} $routes {
        foreach entry $list {
            foreach shape [route::shapes [lindex $entry 0]] { paint [lindex $shape 0] [lrange $shape 1 end] }
        }
    }
    return [expr {$attempt}]
}

# One routing job. With a mirror net the side p pins are joined and the
# image is kept for side n; without one, the shared cells' pins join
# what the side routes of the net already hold.
proc plecta::layout::route_job {by_net terminals net mirror} {
    variable routes
    if {$mirror ne ""} {
        set sets [pins_of $by_net $net side]
        if {$net eq "vss"} {
            foreach nodes [pins_of $by_net $net sheet] { lappend sets [left_of_axis $nodes] }
        }
        if {[dict exists $terminals $net]} { lappend sets [dict get $terminals $net] }

        # A node of a plate or a line whose image belongs to another net
        # can't be used; a pad's single node always has its image.
        set sets [lmap nodes $sets {
            set kept [lmap key $nodes {
                lassign [split $key ,] layer i j
                if {[route::owner $layer [expr {-$i}] $j] ni [list "" $mirror]} { continue }
                set key
            }]
            if {[llength $kept] == 0} {
                fail "net $net: no node of the pin at [route::node_text [lindex $nodes 0]] has a free image"
            }
            set kept
        }]
        if {[llength $sets] < 2} { return }
        set paths [route::net $net $sets $mirror]
        foreach path $paths {
            dict lappend routes $net [list $path left]
            dict lappend routes $mirror [list [mirror_path $path] right]
        }
        return
    }

    # the two sides' trees are apart until these paths join them
    set sets [concat [pins_of $by_net $net shared] [pins_of $by_net $net sheet]]
    foreach side {left right} {
        set nodes {}
        if {[dict exists $terminals $net]} {
            lassign [split [lindex [dict get $terminals $net] 0] ,] layer i j
            lappend nodes $layer,[expr {$side eq "left" ? $i : -$i}],$j
        }
        if {[dict exists $routes $net]} {
            foreach entry [dict get $routes $net] {
                lassign $entry path tag
                if {$tag eq $side} { lappend nodes {*}$path }
            }
        }
        if {[llength $nodes]} { lappend sets [lsort -unique $nodes] }
    }
    if {[llength $sets] < 2} { return }
    foreach path [route::net $net $sets] {
        dict lappend routes $net [list $path shared]
    }
}

proc plecta::layout::pins_of {by_net net kind} {
    if {![dict exists $by_net $net,$kind]} { return {} }
    return [dict get $by_net $net,$kind]
}

proc plecta::layout::mirror_path {path} {
    return [lmap key $path {
        lassign [split $key ,] layer i j
        set key $layer,[expr {-$i}],$j
    }]
}

# ---------------------------------------------------------------- labels

# A label on a routed node of every net, so the extracted netlist keeps
# the schematic's names, and the ports on their drawn shapes.
proc plecta::layout::labels {} {
    variable routes
    variable shapes_of
    variable ports
    set pitch $route::pitch
    set half  $route::half
    dict for {net entries} $routes {
        if {$net in $ports} { continue }
        set key [lindex [lsort [concat {*}[lmap entry $entries { lindex $entry 0 }]]] 0]
        lassign [split $key ,] layer i j
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        box [format %di [expr {$x - $half}]] [format %di [expr {$y - $half}]] \
            [format %di [expr {$x + $half}]] [format %di [expr {$y + $half}]]
        magic::label $net c $layer
    }
    set index 1
    foreach net $ports {
        if {![dict exists $shapes_of port_$net]} { fail "port $net has no drawn shape" }
        lassign [dict get $shapes_of port_$net] layer rect
        box {*}[lmap value $rect { format %di $value }]
        magic::label $net c $layer
        magic::port $net make $index
        magic::port $net class [expr {[string match vin* $net] || $net eq "clk" ? "input"
            : ([string match vout* $net] ? "output" : "inout")}]
        incr index
    }
}

# ---------------------------------------------------------------- views

# The LEF goes to build/th with the block's other views, apart from the
# library's LEF folder, whose files views/lef holds one for one.
proc plecta::layout::write {build} {
    variable cell
    foreach folder {mag gds th} { file mkdir [file join $build $folder] }
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    select top cell
    gds write [file join $build gds $cell.gds]
    set lef [file join $build th $cell.lef]
    lef write $lef
    set handle [open $lef]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set handle [open $lef w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle "# $cell.lef   generated by blocks/th/layout.tcl\n$text"
    close $handle
}

# ---------------------------------------------------------------- main

proc plecta::layout::main {sizes build} {
    variable root
    variable cell
    variable instances
    variable placed [dict create]
    variable painted {}
    variable shapes_of [dict create]
    variable components [dict create]
    variable routes [dict create]
    variable geometry

    set instances [plecta::schematic::instances [plecta::schematic::read_cells $sizes] $sizes]
    # The cell is made before the library's folder joins the search
    # path, so an earlier layout there is never read back in.
    load $cell
    if {[llength [cellname list children $cell]] > 0} {
        fail "a layout of $cell was read in instead of a new cell"
    }
    addpath [file join $root build mag]
    drc off
    floorplan
    dict with geometry {
        route::grid $left $bottom $right $top
    }
    hand_wiring
    set attempt [route_all [pins]]
    puts "layout.tcl: routed on attempt $attempt of $plecta::layout::attempts"
    labels
    write $build
}

if {[catch {
    set arguments [lrange $::argv [expr {[lsearch -glob $::argv *layout.tcl] + 1}] end]
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        plecta::layout::fail "usage: magic ... blocks/th/layout.tcl SIZES ?BUILD?"
    }
    lassign $arguments sizes build
    if {$build eq ""} { set build [file join $plecta::layout::root build] }
    plecta::layout::main $sizes [file normalize $build]
} message options]} {
    if {[lindex [dict get $options -errorcode] 0] ne "PLECTA"} {
        append message "\n[dict get $options -errorinfo]"
    }
    puts stderr "layout.tcl: error: $message"
    exit 1
}
exit 0
