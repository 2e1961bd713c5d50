# ----------------------------------------------------------------------
# route.tcl   layout reading and grid routing for the blocks
# ----------------------------------------------------------------------

# Lengths are integers in Magic's internal unit of the kit, 0.005 um
# (magscale 1 2), so every comparison is exact.

namespace eval route {
    variable unit 0.005

    # Metal level that each layer of a .mag file occupies. A contact
    # stands for both metals it joins.
    variable levels {
        metal1        {metal1}
        viali         {metal1}
        mcon          {metal1}
        via1          {metal1 metal2}
        m2contact     {metal1 metal2}
        metal2        {metal2}
        via2          {metal2 metal3}
        m3contact     {metal2 metal3}
        metal3        {metal3}
        via3          {metal3 metal4}
        m4contact     {metal3 metal4}
        metal4        {metal4}
        mimcapcontact {metal4 mimcap}
        mimcap        {mimcap}
        via4          {metal4 metal5}
        m5contact     {metal4 metal5}
        metal5        {metal5}
    }

    # Flattened cells already read, by folder and name
    variable cells [dict create]

    # Grid: pitch, half the wire width, spacing (and the spacing to metal
    # wider than 3 um), the two routing layers and the cost of a step
    # along and across each layer's direction and of a via. Wires are as
    # wide as a via3 with metal3 beyond it on both sides (via3.5).
    variable pitch    156
    variable half     38
    variable space    60
    variable wide     600
    variable space_wide 80
    variable layers   {metal3 metal4}
    variable along    {metal3 v metal4 h}
    variable step     1
    variable turn     3
    variable via      4
}

proc route::fail {message} {
    return -code error -errorcode {PLECTA ROUTE} $message
}

proc route::units {um} {
    variable unit
    return [expr {int(round($um / $unit))}]
}

proc route::um {units} {
    variable unit
    return [format %.3f [expr {$units * $unit}]]
}

# ---------------------------------------------------------------- reading

# Rects of one .mag file by layer, its uses ({cell transform instance}),
# labels and properties, in internal units. Magic leaves out the scale line of a cell drawn on the
# whole lambda (0.01 um), so such a file counts double.
proc route::read_mag {path} {
    if {![file readable $path]} {
        fail "can't read layout $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    set number {-?[0-9]+}
    set layers [dict create]
    set uses {}
    set labels {}
    set properties [dict create]
    set section ""
    set use {}
    set scale 2
    set ended 0
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {$line eq "" || $line eq "magic"} { continue }
        if {[regexp {^<< ([a-z0-9_]+) >>$} $line -> section]} {
            if {$section eq "end"} { set ended 1 }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech {
                if {[lindex $words 1] ne "sky130A"} {
                    fail "$path is drawn for [lindex $words 1], not sky130A"
                }
            }
            magscale {
                if {$line ne "magscale 1 2"} {
                    fail "$path:$index: scale '$line' is not the kit's magscale 1 2"
                }
                if {[dict size $layers] > 0 || [llength $uses] > 0} {
                    fail "$path:$index: magscale after the first shape"
                }
                set scale 1
            }
            timestamp - port - string {
                if {[lindex $words 0] eq "string" && $section eq "properties"} {
                    regexp {^string\s+(\S+)\s+(.*)$} $line -> key value
                    dict set properties $key $value
                }
            }
            rect {
                if {![regexp "^rect ($number) ($number) ($number) ($number)\$" $line -> x1 y1 x2 y2]} {
                    fail "$path:$index: garbled rect '$line'"
                }
                if {$section ne "checkpaint"} {
                    dict lappend layers $section [lmap value [list $x1 $y1 $x2 $y2] {
                        expr {$value * $scale}
                    }]
                }
            }
            use {
                if {[llength $words] < 3} {
                    fail "$path:$index: garbled use '$line'"
                }
                set use [list [lindex $words 1]]
                set instance [lindex $words 2]
            }
            transform {
                if {![regexp "^transform ($number) ($number) ($number) ($number) ($number) ($number)\$" \
                        $line -> a b c d e f] || [llength $use] != 1} {
                    fail "$path:$index: garbled transform '$line'"
                }
                lappend use [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]] $instance
                lappend uses $use
                set use {}
            }
            box {}
            flabel - rlabel {
                if {![regexp "^\\S+ (\\S+) ($number) ($number) ($number) ($number) " $line -> layer x1 y1 x2 y2]} {
                    fail "$path:$index: garbled label '$line'"
                }
                lappend labels [list [lindex $words end] $layer [lmap value [list $x1 $y1 $x2 $y2] {
                    expr {$value * $scale}
                }]]
            }
            default {
                fail "$path:$index: unparsed line '$line'"
            }
        }
    }
    if {!$ended} {
        fail "$path has no << end >>; the file is cut short"
    }
    return [dict create layers $layers uses $uses labels $labels properties $properties]
}

# Bounding box of a cell's paint and subcells, as Magic gives it.
proc route::bbox {folder cell} {
    variable boxes
    set key [list $folder $cell]
    if {[info exists boxes($key)]} { return $boxes($key) }
    set layout [read_mag [file join $folder $cell.mag]]
    set rects {}
    dict for {layer list} [dict get $layout layers] {
        lappend rects {*}$list
    }
    foreach use [dict get $layout uses] {
        lassign $use child matrix
        lappend rects [transform [bbox $folder $child] $matrix]
    }
    if {[llength $rects] == 0} { fail "cell $cell is empty" }
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $box a1 b1 a2 b2
        lassign $rect x1 y1 x2 y2
        set box [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                      [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
    }
    set boxes($key) $box
    return $box
}

# Applies a Magic transform {a b c d e f} to a rect.
proc route::transform {rect matrix} {
    lassign $matrix a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
    set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Every rect of a cell and its subcells, by metal level (see levels),
# in the cell's own units. Subcells are read from the same folder.
proc route::flat {folder cell} {
    variable cells
    variable levels
    set key [list $folder $cell]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }

    set layout [read_mag [file join $folder $cell.mag]]
    set flat [dict create]
    dict for {layer rects} [dict get $layout layers] {
        if {![dict exists $levels $layer]} { continue }
        foreach level [dict get $levels $layer] {
            dict lappend flat $level {*}$rects
        }
    }
    foreach use [dict get $layout uses] {
        lassign $use child matrix
        dict for {level rects} [flat $folder $child] {
            foreach rect $rects {
                dict lappend flat $level [transform $rect $matrix]
            }
        }
    }
    dict set cells $key $flat
    return $flat
}

# ---------------------------------------------------------------- placement

# A placed cell: its lower left corner at (x, y), mirrored left to right
# when flip is 1. Box is the cell's bounding box in its own units.
proc route::placement {box x y flip} {
    lassign $box x1 y1 x2 y2
    if {$flip} {
        return [list -1 0 [expr {$x + $x2}] 0 1 [expr {$y - $y1}]]
    }
    return [list 1 0 [expr {$x - $x1}] 0 1 [expr {$y - $y1}]]
}

# ---------------------------------------------------------------- grid

# The grid covers the box (x1 y1 x2 y2) with nodes at whole multiples
# of the pitch. Every node starts free on both layers.
proc route::grid {x1 y1 x2 y2} {
    variable pitch
    variable state
    variable owner
    variable touches
    variable sides
    array unset owner
    array unset touches
    array unset sides
    set state [dict create \
        imin [expr {int(ceil(double($x1) / $pitch))}] \
        imax [expr {int(floor(double($x2) / $pitch))}] \
        jmin [expr {int(ceil(double($y1) / $pitch))}] \
        jmax [expr {int(floor(double($y2) / $pitch))}] \
        shapes {} novia {} paint {}]
}

# The occupancy of the grid, to try the routing again from it.
proc route::save {} {
    variable state
    variable owner
    variable touches
    variable sides
    return [list $state [array get owner] [array get touches] [array get sides]]
}

proc route::restore {saved} {
    variable state
    variable owner
    variable touches
    variable sides
    lassign $saved state owners marks axes
    array unset owner
    array unset touches
    array unset sides
    array set owner $owners
    array set touches $marks
    array set sides $axes
}

proc route::inside {i j} {
    variable state
    return [expr {$i >= [dict get $state imin] && $i <= [dict get $state imax]
               && $j >= [dict get $state jmin] && $j <= [dict get $state jmax]}]
}

# Owner of a node on a layer: "" free, "#" barred to every net, or the
# one net whose shape it touches.
proc route::owner {layer i j} {
    variable owner
    if {[info exists owner($layer,$i,$j)]} { return $owner($layer,$i,$j) }
    return ""
}

# Registers a shape that the router must respect. Net "" bars it to
# every net. A rect that is a piece of metal wider than 3 um is kept
# 0.4 um from, as one that is itself that wide. A node whose pad
# overlaps the shape along 0.3 um or more belongs to its net. A
# node that comes nearer than the spacing without touching is barred to
# other nets and marked "~net": Magic's rules do not know nets, so the
# shape's own net may enter it only from a node that touches the shape,
# in a step straight away from it, which keeps the metal in one piece
# with no notch.
proc route::shape {layer rect net {wide_piece 0}} {
    variable state
    variable owner
    variable touches
    variable sides
    variable pitch
    variable half
    variable space
    variable wide
    variable space_wide
    variable layers
    if {$layer ni $layers} { return }
    dict lappend state shapes [list $layer $rect $net $wide_piece]
    lassign $rect x1 y1 x2 y2
    set gap [expr {$wide_piece || min($x2 - $x1, $y2 - $y1) > $wide ? $space_wide : $space}]
    set reach [expr {$half + $gap}]
    set i1 [expr {max([dict get $state imin], int(ceil(double($x1 - $reach) / $pitch)))}]
    set i2 [expr {min([dict get $state imax], int(floor(double($x2 + $reach) / $pitch)))}]
    set j1 [expr {max([dict get $state jmin], int(ceil(double($y1 - $reach) / $pitch)))}]
    set j2 [expr {min([dict get $state jmax], int(floor(double($y2 + $reach) / $pitch)))}]
    for {set i $i1} {$i <= $i2} {incr i} {
        set x [expr {$i * $pitch}]
        set ox [expr {min($x + $half, $x2) - max($x - $half, $x1)}]
        for {set j $j1} {$j <= $j2} {incr j} {
            set y [expr {$j * $pitch}]
            set oy [expr {min($y + $half, $y2) - max($y - $half, $y1)}]
            set key $layer,$i,$j
            set now [expr {[info exists owner($key)] ? $owner($key) : ""}]
            # A pad joins a shape only along an edge of at least the
            # least width; a corner or a sliver of overlap would leave a
            # neck narrower than that. Such a node is marked "?net" until
            # another rect of the net meets it fully, and is never used.
            set touching [expr {$ox >= 0 && $oy >= 0 && max($ox, $oy) >= $space}]
            if {!$touching && max(-$ox, -$oy) >= $gap} { continue }
            if {!$touching && $ox >= 0 && $oy >= 0 && $net ne ""} {
                if {$now in [list "" ~$net]} {
                    set owner($key) ?$net
                } elseif {$now ni [list $net ?$net]} {
                    set owner($key) #
                }
                continue
            }
            if {$net eq "" || $now eq "#"} {
                set owner($key) #
            } elseif {$touching} {
                if {$now in [list "" $net ~$net ?$net]} {
                    set owner($key) $net
                    set touches($key) $net
                } else {
                    set owner($key) #
                }
            } elseif {$now in [list "" ~$net]} {
                # Side on which the shape lies: across x when it spans the
                # pad's whole height, across y when it spans its whole
                # width, else at a corner, which no step may leave.
                set owner($key) ~$net
                set full [expr {2 * $half}]
                set axis [expr {$oy >= $full ? "x" : ($ox >= $full ? "y" : "corner")}]
                if {![info exists sides($key)] || $sides($key) eq $axis} {
                    set sides($key) $axis
                } else {
                    set sides($key) corner
                }
            } elseif {$now ni [list $net ?$net]} {
                set owner($key) #
            }
        }
    }
}

# A region where no wire may lie but on the metal that the given net
# already has there: a node whose pad overlaps it is barred unless it
# touches a shape of that net registered before.
proc route::keepout {layer rect net} {
    variable state
    variable owner
    variable pitch
    variable half
    variable layers
    if {$layer ni $layers} { return }
    lassign $rect x1 y1 x2 y2
    set i1 [expr {max([dict get $state imin], int(ceil(double($x1 - $half) / $pitch)))}]
    set i2 [expr {min([dict get $state imax], int(floor(double($x2 + $half) / $pitch)))}]
    set j1 [expr {max([dict get $state jmin], int(ceil(double($y1 - $half) / $pitch)))}]
    set j2 [expr {min([dict get $state jmax], int(floor(double($y2 + $half) / $pitch)))}]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            set key $layer,$i,$j
            if {![info exists owner($key)] || $owner($key) ne $net} {
                set owner($key) #
            }
        }
    }
}

# True when a new shape of the net keeps its spacing to every shape
# registered for another net. Routed wires are not shapes; a shape is
# placed before routing starts.
proc route::clear {layer rect net} {
    variable state
    variable space
    variable wide
    variable space_wide
    lassign $rect x1 y1 x2 y2
    foreach shape [dict get $state shapes] {
        lassign $shape other box owner wide_piece
        if {$other ne $layer || ($owner eq $net && $net ne "")} { continue }
        lassign $box a1 b1 a2 b2
        set need [expr {$wide_piece || min($a2 - $a1, $b2 - $b1) > $wide ? $space_wide : $space}]
        if {max($a1 - $x2, $x1 - $a2, $b1 - $y2, $y1 - $b2) < $need} { return 0 }
    }
    return 1
}

# A node where no via may be placed: a pin whose metal3 is only its pad.
proc route::novia {i j} {
    variable state
    dict set state novia $i,$j 1
}

# ---------------------------------------------------------------- search

# True when the net may use the node. A node marked "~net" is usable
# only in a step on its layer from a node that touches one of the net's
# shapes (from is that node's key).
proc route::usable {layer i j net mirror {from ""}} {
    variable touches
    variable sides
    if {![inside $i $j]} { return 0 }
    if {$mirror ne "" && $i > 0} { return 0 }
    set here [owner $layer $i $j]
    if {$here eq "~$net"} {
        if {$from eq "" || ![info exists touches($from)] || $touches($from) ne $net} {
            return 0
        }
        lassign [split $from ,] from_layer from_i from_j
        set axis [expr {$from_i != $i ? "x" : "y"}]
        if {$from_layer ne $layer || $sides($layer,$i,$j) ne $axis} {
            return 0
        }
    } elseif {$here ne "" && $here ne $net} {
        return 0
    }
    if {$mirror ne ""} {
        set there [owner $layer [expr {-$i}] $j]
        if {$there ni [list "" $mirror ~$mirror]} { return 0 }
        if {$i == 0 && $mirror ne $net} { return 0 }
    }
    return 1
}

# Cheapest path from any node of the start set to any node of the goal
# set, each a dict of "layer,i,j" keys. Returns the nodes in order, or
# {} when the goal can't be reached.
proc route::search {start goal net mirror} {
    variable state
    variable along
    variable step
    variable turn
    variable via

    # goal box for the estimate
    set gi1 1e9; set gi2 -1e9; set gj1 1e9; set gj2 -1e9
    foreach key [dict keys $goal] {
        lassign [split $key ,] layer i j
        set gi1 [expr {min($gi1, $i)}]; set gi2 [expr {max($gi2, $i)}]
        set gj1 [expr {min($gj1, $j)}]; set gj2 [expr {max($gj2, $j)}]
    }
    set novia [dict get $state novia]

    array set cost {}
    array set from {}
    array set queue {}
    set lowest 1e9
    foreach key [dict keys $start] {
        set cost($key) 0
        set from($key) ""
        lassign [split $key ,] layer i j
        set f [expr {max($gi1 - $i, $i - $gi2, 0) + max($gj1 - $j, $j - $gj2, 0)}]
        lappend queue($f) $key
        set lowest [expr {min($lowest, $f)}]
    }

    set found ""
    set top [expr {$lowest + 100000}]
    for {set f $lowest} {$f < $top && $found eq ""} {incr f} {
      # a step towards the goal keeps f, so the bucket can refill
      while {[info exists queue($f)] && $found eq ""} {
        set bucket $queue($f)
        unset queue($f)
        foreach key $bucket {
            lassign [split $key ,] layer i j
            set g $cost($key)
            set h [expr {max($gi1 - $i, $i - $gi2, 0) + max($gj1 - $j, $j - $gj2, 0)}]
            if {$g + $h != $f} { continue }
            if {[dict exists $goal $key]} {
                set found $key
                break
            }

            # neighbours: four steps on the layer and the via
            set moves {}
            set direction [dict get $along $layer]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set weight [expr {($di != 0) == ($direction eq "h") ? $step : $turn}]
                lappend moves $layer [expr {$i + $di}] [expr {$j + $dj}] $weight
            }
            if {![dict exists $novia $i,$j]} {
                set other [expr {$layer eq "metal3" ? "metal4" : "metal3"}]
                lappend moves $other $i $j $via
            }
            foreach {next_layer ni nj weight} $moves {
                set next $next_layer,$ni,$nj
                set g2 [expr {$g + $weight}]
                if {[info exists cost($next)] && $cost($next) <= $g2} { continue }
                if {![usable $next_layer $ni $nj $net $mirror $key]} { continue }
                if {$next_layer ne $layer && ![usable $layer $i $j $net $mirror]} { continue }
                set cost($next) $g2
                set from($next) $key
                set h2 [expr {max($gi1 - $ni, $ni - $gi2, 0) + max($gj1 - $nj, $nj - $gj2, 0)}]
                lappend queue([expr {$g2 + $h2}]) $next
            }
        }
      }
      if {[array size queue] == 0} { break }
    }
    if {$found eq ""} { return {} }
    set path {}
    for {set key $found} {$key ne ""} {set key $from($key)} {
        set path [linsert $path 0 $key]
    }
    return $path
}

# ---------------------------------------------------------------- nets

# Routes one net. Pins is a list of node sets, each a list of "layer,i,j"
# keys that are already joined (a pad, or every node touching a plate).
# Mirror names the net that takes the mirror image (x to -x) of every
# node, or is "" when the net is routed alone. Returns the paths.
proc route::net {net pins {mirror ""}} {
    variable owner
    if {[llength $pins] == 0} { fail "net $net has no pin" }
    foreach pin $pins {
        if {[llength $pin] == 0} { fail "net $net has a pin with no node on the grid" }
        foreach key $pin {
            lassign [split $key ,] layer i j
            if {![usable $layer $i $j $net $mirror]} {
                fail "net $net: pin node [node_text $key] is taken by '[owner $layer $i $j]'"
            }
        }
    }

    set pins [merge $pins]
    set tree [dict create]
    foreach key [lindex $pins 0] { dict set tree $key 1 }
    set left [lrange $pins 1 end]
    set paths {}
    while {[llength $left]} {
        # nearest pin to the tree first
        set best -1
        set best_distance 1e9
        set index 0
        set tree_keys [dict keys $tree]
        foreach pin $left {
            set distance [distance $pin $tree_keys]
            if {$distance < $best_distance} {
                set best $index
                set best_distance $distance
            }
            incr index
        }
        set pin [lindex $left $best]
        set left [lreplace $left $best $best]

        set start [dict create]
        foreach key $pin { dict set start $key 1 }
        set path [search $start $tree $net $mirror]
        if {[llength $path] == 0} {
            fail "net $net: no path from [node_text [lindex $pin 0]] to the rest of the net"
        }
        lappend paths $path
        foreach key [concat $pin $path] {
            dict set tree $key 1
        }
        foreach key $path { take $key $net $mirror }
    }
    foreach pin $pins {
        foreach key $pin { take $key $net $mirror }
    }
    return $paths
}

# Node sets that share a node are one pin.
proc route::merge {pins} {
    set groups {}
    foreach pin $pins {
        set keys [dict create]
        foreach key $pin { dict set keys $key 1 }
        set rest {}
        foreach group $groups {
            set shared 0
            foreach key [dict keys $group] {
                if {[dict exists $keys $key]} { set shared 1; break }
            }
            if {$shared} {
                set keys [dict merge $keys $group]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $keys]]
    }
    return [lmap group $groups { dict keys $group }]
}

proc route::take {key net mirror} {
    variable owner
    variable touches
    lassign [split $key ,] layer i j
    set owner($key) $net
    if {$mirror ne ""} {
        set owner($layer,[expr {-$i}],$j) $mirror
    }
}

# Steps between the boxes of a pin and the tree, to pick the next pin.
proc route::distance {pin tree} {
    lassign [extent $pin] a1 b1 a2 b2
    lassign [extent $tree] c1 d1 c2 d2
    return [expr {max($c1 - $a2, $a1 - $c2, 0) + max($d1 - $b2, $b1 - $d2, 0)}]
}

# Box {i1 j1 i2 j2} of a list of node keys.
proc route::extent {keys} {
    set i1 1e9; set i2 -1e9; set j1 1e9; set j2 -1e9
    foreach key $keys {
        lassign [split $key ,] layer i j
        if {$i < $i1} { set i1 $i }
        if {$i > $i2} { set i2 $i }
        if {$j < $j1} { set j1 $j }
        if {$j > $j2} { set j2 $j }
    }
    return [list $i1 $j1 $i2 $j2]
}

proc route::node_text {key} {
    variable pitch
    lassign [split $key ,] layer i j
    return "$layer ([um [expr {$i * $pitch}]], [um [expr {$j * $pitch}]])"
}

# Shapes of a path: a wire for each run on one layer and a via3 with its
# pads at each change of layer. Each shape is {layer x1 y1 x2 y2}.
proc route::shapes {path {flip 0}} {
    variable pitch
    variable half
    set result {}
    set sign [expr {$flip ? -1 : 1}]
    set previous ""
    foreach key $path {
        lassign [split $key ,] layer i j
        set x [expr {$sign * $i * $pitch}]
        set y [expr {$j * $pitch}]
        if {$previous ne ""} {
            lassign $previous player px py
            if {$player eq $layer} {
                lappend result [list $layer [expr {min($x, $px) - $half}] [expr {min($y, $py) - $half}] \
                    [expr {max($x, $px) + $half}] [expr {max($y, $py) + $half}]]
            } else {
                foreach metal {metal3 metal4} {
                    lappend result [list $metal [expr {$x - $half}] [expr {$y - $half}] \
                        [expr {$x + $half}] [expr {$y + $half}]]
                }
                lappend result [list via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]]
            }
        } else {
            lappend result [list $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]
        }
        set previous [list $layer $x $y]
    }
    return $result
}

# Nodes of the grid on a layer that a shape's net owns by touching it.
proc route::touching {layer rect net} {
    variable pitch
    variable half
    variable state
    lassign $rect x1 y1 x2 y2
    set keys {}
    set i1 [expr {max([dict get $state imin], int(ceil(double($x1 - $half) / $pitch)))}]
    set i2 [expr {min([dict get $state imax], int(floor(double($x2 + $half) / $pitch)))}]
    set j1 [expr {max([dict get $state jmin], int(ceil(double($y1 - $half) / $pitch)))}]
    set j2 [expr {min([dict get $state jmax], int(floor(double($y2 + $half) / $pitch)))}]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            if {[owner $layer $i $j] eq $net} { lappend keys $layer,$i,$j }
        }
    }
    return $keys
}
