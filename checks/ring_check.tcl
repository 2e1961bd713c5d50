#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# ring_check.tcl   closed tap rings and complete dummy rings
# ----------------------------------------------------------------------
#
# Usage: tclsh checks/ring_check.tcl LAYOUT.mag ...
#
# The declarations in plecta_rings and plecta_dummy_sites are held
# against the drawing, so a tap shape off every declared ring or a kit
# array whose dummy sites do not match its lattice fails as well.

namespace eval ring_check {
    # lambda, um; "magscale 1 2" halves it
    variable lambda 0.01

    # Paint layers of a ring, by tap type, as Magic writes them. A contact
    # area stands for both layers it joins, so it counts for each.
    variable layers {
        psd {tap {psubdiff psubdiffcont} contact psubdiffcont}
        nsd {tap {nsubdiff nsubdiffcont} contact nsubdiffcont}
    }

    # Smallest gap in a contact strip that fails, um. A gap of one pitch
    # (0.17 um cut and 0.17 um space) leaves out a cut.
    variable contact_pitch 0.34

    # Drawing grid and contact cut, um
    variable grid 0.005
    variable cut  0.17

    # Wells of a deep n-well ring, um. The inside overlap is the one that
    # Magic's sky130A.tech checks with nwell.5a (its nwell_missing rule).
    variable nwell_width   0.84
    variable nwell_outside 0.40
    variable nwell_inside  1.03
    variable dnwell_width  3.00

    # n-well round an n-tap ring without a deep n-well (diff/tap.10), um
    variable ntap_enclosure 0.18
}

# ---------------------------------------------------------------- reading

# Parses a .mag file. Returns a dict with keys tech, scale (um per unit),
# paint (layer -> list of rects in um), uses (list of {cell box-in-um})
# and properties (key -> value).
proc ring_check::read_layout {path} {
    variable lambda
    if {![file exists $path]} {
        error "can't read $path: no such file"
    }
    if {[catch {open $path} handle]} {
        error "can't read $path: $handle"
    }
    set text [read $handle]
    close $handle

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout (first line '[lindex $lines 0]')"
    }
    # Magic leaves out "magscale 1 1", so lambda is the default unit.
    set layout [dict create tech "" scale $lambda paint {} uses {} labels {} properties {}]
    set section ""
    set paint [dict create]
    set use ""
    set ended 0
    set number {[-+]?[0-9]+}
    set number_line 0
    foreach line $lines {
        incr number_line
        set line [string trim $line]
        if {$line eq "" || $line eq "magic"} { continue }
        if {$ended} {
            error "$path:$number_line: text after << end >>"
        }
        if {[regexp {^<< ([a-z0-9_]+) >>$} $line -> name]} {
            set section $name
            if {$name eq "end"} { set ended 1 }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            tech {
                dict set layout tech [lindex $words 1]
            }
            magscale {
                if {[dict size $paint] > 0 || [llength [dict get $layout uses]] > 0} {
                    error "$path:$number_line: magscale after the first shape"
                }
                if {![regexp "^magscale ($number) ($number)\$" $line -> a b] || $a <= 0 || $b <= 0} {
                    error "$path:$number_line: garbled magscale '$line'"
                }
                dict set layout scale [expr {$lambda * double($a) / double($b)}]
            }
            timestamp {}
            rect {
                if {![regexp "^rect ($number) ($number) ($number) ($number)\$" $line -> x1 y1 x2 y2]} {
                    error "$path:$number_line: garbled rect '$line'"
                }
                if {$section eq ""} {
                    error "$path:$number_line: rect outside a layer section"
                }
                set s [dict get $layout scale]
                dict lappend paint $section \
                    [list [expr {$x1 * $s}] [expr {$y1 * $s}] [expr {$x2 * $s}] [expr {$y2 * $s}]]
            }
            use {
                if {[llength $words] < 2} {
                    error "$path:$number_line: garbled use '$line'"
                }
                set use [dict create cell [lindex $words 1] transform {} box {}]
            }
            transform {
                if {$use eq "" || ![regexp "^transform ($number) ($number) ($number) ($number) ($number) ($number)\$" \
                        $line -> a b c d e f]} {
                    error "$path:$number_line: garbled transform '$line'"
                }
                dict set use transform [list $a $b $c $d $e $f]
            }
            box {
                if {$use eq "" || ![regexp "^box ($number) ($number) ($number) ($number)\$" $line -> x1 y1 x2 y2]} {
                    error "$path:$number_line: garbled box '$line'"
                }
                if {[dict get $use transform] eq ""} {
                    error "$path:$number_line: box before transform"
                }
                lassign [dict get $use transform] a b c d e f
                set s [dict get $layout scale]
                set xs {}
                set ys {}
                foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
                    lappend xs [expr {($a * $x + $b * $y + $c) * $s}]
                    lappend ys [expr {($d * $x + $e * $y + $f) * $s}]
                }
                dict lappend layout uses [list [dict get $use cell] \
                    [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                          [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
                set use ""
            }
            flabel - rlabel {
                if {[llength $words] < 8 ||
                        ![regexp "^\\S+ \\S+ ($number) ($number) ($number) ($number) " $line -> x1 y1 x2 y2]} {
                    error "$path:$number_line: garbled label '$line'"
                }
                set s [dict get $layout scale]
                dict lappend layout labels [list [lindex $words end] [lindex $words 1] \
                    [list [expr {$x1 * $s}] [expr {$y1 * $s}] [expr {$x2 * $s}] [expr {$y2 * $s}]]]
            }
            array - port {}
            string {
                if {$section ne "properties" || [llength $words] < 3} {
                    error "$path:$number_line: garbled property '$line'"
                }
                regexp {^string\s+(\S+)\s+(.*)$} $line -> key value
                dict set layout properties $key $value
            }
            default {
                error "$path:$number_line: unparsed line '$line'"
            }
        }
    }
    dict set layout paint $paint
    if {!$ended} {
        error "$path has no << end >>; the file is cut short"
    }
    if {[dict get $layout tech] ne "sky130A"} {
        error "$path is drawn in technology '[dict get $layout tech]', not sky130A"
    }
    return $layout
}

# ---------------------------------------------------------------- geometry

# A loop round the inner box at distance d outside it, as four segments
# {x1 y1 x2 y2}, counter-clockwise from the lower left corner.
proc ring_check::loop {x1 y1 x2 y2 d} {
    set left   [expr {$x1 - $d}]
    set right  [expr {$x2 + $d}]
    set bottom [expr {$y1 - $d}]
    set top    [expr {$y2 + $d}]
    return [list \
        [list $left $bottom $right $bottom] \
        [list $right $bottom $right $top] \
        [list $right $top $left $top] \
        [list $left $top $left $bottom]]
}

# Covered stretches of one segment by a list of rects, as {from to}
# distances along the segment.
proc ring_check::cover {segment rects} {
    lassign $segment ax ay bx by
    set length [expr {hypot($bx - $ax, $by - $ay)}]
    set stretches {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$ay == $by} {
            if {$ay < $y1 || $ay > $y2} { continue }
            set from [expr {$ax < $bx ? $x1 - $ax : $ax - $x2}]
            set to   [expr {$ax < $bx ? $x2 - $ax : $ax - $x1}]
        } else {
            if {$ax < $x1 || $ax > $x2} { continue }
            set from [expr {$ay < $by ? $y1 - $ay : $ay - $y2}]
            set to   [expr {$ay < $by ? $y2 - $ay : $ay - $y1}]
        }
        set from [expr {max(0.0, $from)}]
        set to   [expr {min($length, $to)}]
        if {$to > $from} { lappend stretches [list $from $to] }
    }
    return $stretches
}

# Uncovered stretches of a closed centre line. Returns a list of
# {gap x y middle_x middle_y}: the gap in um, the point where it starts
# and its middle point.
proc ring_check::gaps {segments rects} {
    set covered {}
    set offset 0.0
    set starts {}
    foreach segment $segments {
        lassign $segment ax ay bx by
        set length [expr {hypot($bx - $ax, $by - $ay)}]
        foreach stretch [cover $segment $rects] {
            lassign $stretch from to
            lappend covered [list [expr {$offset + $from}] [expr {$offset + $to}]]
        }
        lappend starts [list $offset $segment $length]
        set offset [expr {$offset + $length}]
    }
    set perimeter $offset
    if {[llength $covered] == 0} {
        set middle [expr {$perimeter / 2.0}]
        return [list [list $perimeter {*}[point $starts 0.0] {*}[point $starts $middle]]]
    }

    # merge, then walk the gaps round the loop
    set covered [lsort -real -index 0 $covered]
    set merged {}
    foreach stretch $covered {
        lassign $stretch from to
        if {[llength $merged] > 0 && $from <= [lindex $merged end 1] + 1e-9} {
            lset merged end 1 [expr {max([lindex $merged end 1], $to)}]
        } else {
            lappend merged [list $from $to]
        }
    }
    set result {}
    set count [llength $merged]
    for {set i 0} {$i < $count} {incr i} {
        set end [lindex $merged $i 1]
        set next [lindex $merged [expr {($i + 1) % $count}] 0]
        set gap [expr {$i + 1 < $count ? $next - $end : $perimeter - $end + $next}]
        if {$gap <= 1e-9} { continue }
        set start  [expr {fmod($end, $perimeter)}]
        set middle [expr {fmod($end + $gap / 2.0, $perimeter)}]
        lappend result [list $gap {*}[point $starts $start] {*}[point $starts $middle]]
    }
    return $result
}

# The point at distance s along the loop.
proc ring_check::point {starts s} {
    foreach start $starts {
        lassign $start offset segment length
        if {$s <= $offset + $length + 1e-9} {
            lassign $segment ax ay bx by
            set t [expr {$length > 0 ? ($s - $offset) / $length : 0}]
            return [list [expr {$ax + $t * ($bx - $ax)}] [expr {$ay + $t * ($by - $ay)}]]
        }
    }
    lassign [lindex $starts 0 1] ax ay
    return [list $ax $ay]
}

# Loops from distance d1 to d2 outside the inner box, half a grid step
# inside each end and one grid step apart.
proc ring_check::loops {x1 y1 x2 y2 d1 d2} {
    variable grid
    set result {}
    for {set d [expr {$d1 + $grid / 2.0}]} {$d < $d2} {set d [expr {$d + $grid}]} {
        lappend result [loop $x1 $y1 $x2 $y2 $d]
    }
    return $result
}

# A value in um as a whole number of grid steps.
proc ring_check::steps {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc ring_check::um {value} {
    return [format %.3f $value]
}

# Rect a less rect b, as up to four rects.
proc ring_check::subtract {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} {
        return [list $a]
    }
    set out {}
    if {$by1 > $ay1} { lappend out [list $ax1 $ay1 $ax2 $by1] }
    if {$by2 < $ay2} { lappend out [list $ax1 $by2 $ax2 $ay2] }
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$bx1 > $ax1} { lappend out [list $ax1 $y1 $bx1 $y2] }
    if {$bx2 < $ax2} { lappend out [list $bx2 $y1 $ax2 $y2] }
    return $out
}

proc ring_check::difference {rects cutters} {
    foreach cutter $cutters {
        set next {}
        foreach rect $rects {
            lappend next {*}[subtract $rect $cutter]
        }
        set rects $next
        if {[llength $rects] == 0} { break }
    }
    return $rects
}

# The band of a ring, outer box less inner box, as four rects: bottom
# and top across the corners, left and right between them.
proc ring_check::band {x1 y1 x2 y2 width} {
    set left   [expr {$x1 - $width}]
    set right  [expr {$x2 + $width}]
    set bottom [expr {$y1 - $width}]
    set top    [expr {$y2 + $width}]
    return [list \
        [list $left $bottom $right $y1] \
        [list $left $y2 $right $top] \
        [list $left $y1 $x1 $y2] \
        [list $x2 $y1 $right $y2]]
}

proc ring_check::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Pieces of a ring's band that a layer leaves bare and that reach from
# the inner edge to the outer edge, each a list of rects in grid steps.
# Bare rects that meet only at a corner belong to one piece, because
# paint that meets only at a corner does not connect.
proc ring_check::cuts {x1 y1 x2 y2 width rects} {
    lassign [lmap value [list $x1 $y1 $x2 $y2 $width] { steps $value }] x1 y1 x2 y2 width
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    set cutters {}
    foreach rect $rects {
        set rect [lmap value $rect { steps $value }]
        if {[touch $rect $outer]} { lappend cutters $rect }
    }
    set bare [difference [band $x1 $y1 $x2 $y2 $width] $cutters]

    # group the bare rects
    set count [llength $bare]
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![touch [lindex $bare $i] [lindex $bare $j]]} { continue }
            set a $i
            while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
            set b $j
            while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
            if {$a != $b} { lset parent $b $a }
        }
    }
    set pieces [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
        dict lappend pieces $root [lindex $bare $i]
    }

    lassign $outer ox1 oy1 ox2 oy2
    set result {}
    foreach piece [dict values $pieces] {
        set inner 0
        set outside 0
        foreach rect $piece {
            lassign $rect rx1 ry1 rx2 ry2
            if {[touch $rect [list $x1 $y1 $x2 $y2]]} { set inner 1 }
            if {$rx1 <= $ox1 || $ry1 <= $oy1 || $rx2 >= $ox2 || $ry2 >= $oy2} { set outside 1 }
        }
        if {$inner && $outside} { lappend result $piece }
    }
    return $result
}

proc ring_check::within {x y piece} {
    variable grid
    set x [expr {$x / $grid}]
    set y [expr {$y / $grid}]
    foreach rect $piece {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
            return 1
        }
    }
    return 0
}

# ---------------------------------------------------------------- rings

# A ring declaration as {tap x1 y1 x2 y2 width ?dnwell?}, or an error
# message. An n-tap ring that isolates a p-well carries the word dnwell.
proc ring_check::declaration {ring} {
    variable layers
    if {[llength $ring] != 6 && [llength $ring] != 7} {
        error "garbled declaration '$ring'"
    }
    lassign $ring tap x1 y1 x2 y2 width well
    if {![dict exists $layers $tap]} {
        error "unknown tap '$tap'"
    }
    if {[llength $ring] == 7 && ($tap ne "nsd" || $well ne "dnwell")} {
        error "garbled declaration '$ring'"
    }
    foreach value [list $x1 $y1 $x2 $y2 $width] {
        if {![string is double -strict $value]} {
            error "garbled declaration '$ring'"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1 || $width <= 0} {
        error "empty box in '$ring'"
    }
    return $ring
}

# Checks one ring. Returns a list of problems, one a layer, worst gap
# first within each layer.
proc ring_check::ring {cell index ring layout} {
    variable layers
    variable contact_pitch
    if {[catch {declaration $ring} message]} {
        return [list "ring open: $cell ring $index: $message"]
    }
    lassign $ring tap x1 y1 x2 y2 width
    set names [dict get $layers $tap]
    set paint [dict get $layout paint]

    # Loops half a grid step apart across the whole ring for the tap, li
    # and metal1, and across the contact strip down its middle for the
    # contacts, so a piece missing anywhere leaves one loop uncovered.
    variable grid
    variable cut
    set margin [expr {round(($width - $cut) / 2.0 / $grid) * $grid}]
    set across [loops $x1 $y1 $x2 $y2 0.0 $width]
    set strip [loops $x1 $y1 $x2 $y2 $margin [expr {$margin + $cut}]]
    set problems {}
    set contact [dict get $names contact]
    foreach {role layer allowed lines} [list \
            tap [dict get $names tap] 0 $across \
            li [list locali $contact viali] 0 $across \
            metal1 {metal1 viali via1} 0 $across \
            contact $contact $contact_pitch $strip \
            mcon viali $contact_pitch $strip] {
        set rects {}
        foreach name $layer {
            if {[dict exists $paint $name]} { lappend rects {*}[dict get $paint $name] }
        }
        set found {}
        foreach segments $lines {
            lappend found {*}[gaps $segments $rects]
        }
        if {[llength $found] == 0} { continue }
        set found [lsort -real -decreasing -index 0 $found]
        set verdict "ring open"
        if {$allowed > 0} {
            if {[lindex $found 0 0] < $allowed - 1e-9} { continue }
        } else {
            # A bare piece that every loop crosses opens the layer. One that
            # some loop passes by only narrows it, and the widest gap is
            # shown; for an open layer the widest gap within a cut is shown.
            set pieces [cuts $x1 $y1 $x2 $y2 $width $rects]
            if {[llength $pieces] == 0} {
                set verdict "ring narrowed"
            } else {
                foreach gap $found {
                    lassign $gap - - - middle_x middle_y
                    set hit 0
                    foreach piece $pieces {
                        if {[within $middle_x $middle_y $piece]} { set hit 1 }
                    }
                    if {$hit} {
                        set found [list $gap]
                        break
                    }
                }
            }
        }
        lassign [lindex $found 0] gap x y
        lappend problems "$verdict: $cell ring $index ($tap round [um $x1] [um $y1] [um $x2] [um $y2]):\
            $role ([join $layer +]) gap of [um $gap] um at ([um $x] [um $y])"
    }
    if {$tap eq "nsd"} {
        set name "$cell ring $index ($tap round [um $x1] [um $y1] [um $x2] [um $y2])"
        if {[llength $ring] == 7} {
            lappend problems {*}[deep_wells $name $ring $paint]
        } else {
            lappend problems {*}[nwell_under $name $ring $paint]
        }
    }
    return $problems
}

# ---------------------------------------------------------------- wells

# Rects of a layer in grid steps, those touching a box only when one is
# given.
proc ring_check::layer_steps {paint layer {box {}}} {
    set rects {}
    if {![dict exists $paint $layer]} { return $rects }
    foreach rect [dict get $paint $layer] {
        set rect [lmap value $rect { steps $value }]
        if {$box eq "" || [touch $rect $box]} { lappend rects $rect }
    }
    return $rects
}

# The rect of greatest area in a list, the first of equals.
proc ring_check::largest {rects} {
    set best {}
    set best_area -1
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$area > $best_area} {
            set best $rect
            set best_area $area
        }
    }
    return $best
}

proc ring_check::centre {rect} {
    variable grid
    lassign $rect x1 y1 x2 y2
    return "([um [expr {($x1 + $x2) / 2.0 * $grid}]] [um [expr {($y1 + $y2) / 2.0 * $grid}]])"
}

# A ring's outer box in grid steps
proc ring_check::outer_steps {ring} {
    lassign $ring - x1 y1 x2 y2 width
    return [lmap value [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
        [expr {$x2 + $width}] [expr {$y2 + $width}]] { steps $value }]
}

# An n-tap ring without a deep n-well sits in an n-well that covers the
# ring and all it holds, and reaches diff/tap.10 past the ring.
proc ring_check::nwell_under {name ring paint} {
    variable ntap_enclosure
    lassign $ring - x1 y1 x2 y2 width
    set outer [outer_steps $ring]
    set margin [steps $ntap_enclosure]
    lassign $outer ox1 oy1 ox2 oy2
    set around [list [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] \
        [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]]
    set wells [layer_steps $paint nwell $around]
    set bare [difference [list $outer] $wells]
    if {[llength $bare]} {
        return [list "ring open: $name: nwell missing under the ring at [centre [largest $bare]]"]
    }
    set bare [difference [list $around] $wells]
    if {[llength $bare]} {
        return [list "ring narrowed: $name: nwell short of [um $ntap_enclosure] um past the ring\
            at [centre [largest $bare]] (diff/tap.10)"]
    }
    return {}
}

# The covered stretch of the line through point along axis (x or y)
# that holds position, as {from to} in grid steps, or {} if it is bare.
proc ring_check::span {rects axis point position} {
    set intervals {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$axis eq "x"} {
            if {$point < $y1 || $point > $y2} { continue }
            lappend intervals [list $x1 $x2]
        } else {
            if {$point < $x1 || $point > $x2} { continue }
            lappend intervals [list $y1 $y2]
        }
    }
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval from to
        if {[llength $merged] && $from <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $to)}]
        } else {
            lappend merged [list $from $to]
        }
    }
    foreach interval $merged {
        lassign $interval from to
        if {$position >= $from && $position <= $to} { return $interval }
    }
    return {}
}

# A deep n-well ring: the deep n-well under the whole ring, at least
# dnwell.2 wide, and an n-well loop over its edge, closed all round, at
# least nwell.1 wide and overlapping the edge by nwell.5a outside and
# inside. The narrowest overlap and width are reported.
proc ring_check::deep_wells {name ring paint} {
    variable nwell_width
    variable nwell_outside
    variable nwell_inside
    variable dnwell_width
    variable grid
    lassign $ring - x1 y1 x2 y2 width
    set outer [outer_steps $ring]

    # deep n-well, every rect joined to one under the ring
    set deep [layer_steps $paint dnwell $outer]
    if {![llength $deep]} {
        return [list "ring open: $name: no dnwell under the ring"]
    }
    set others [lmap rect [layer_steps $paint dnwell] {
        if {$rect in $deep} { continue }
        set rect
    }]
    set grown 1
    while {$grown} {
        set grown 0
        set rest {}
        foreach rect $others {
            set joined 0
            foreach member $deep {
                if {[touch $rect $member]} { set joined 1; break }
            }
            if {$joined} {
                lappend deep $rect
                set grown 1
            } else {
                lappend rest $rect
            }
        }
        set others $rest
    }
    set bare [difference [list $outer] $deep]
    if {[llength $bare]} {
        return [list "ring open: $name: dnwell missing under the ring at [centre [largest $bare]]"]
    }
    set dx1 [tcl::mathfunc::min {*}[lmap rect $deep { lindex $rect 0 }]]
    set dy1 [tcl::mathfunc::min {*}[lmap rect $deep { lindex $rect 1 }]]
    set dx2 [tcl::mathfunc::max {*}[lmap rect $deep { lindex $rect 2 }]]
    set dy2 [tcl::mathfunc::max {*}[lmap rect $deep { lindex $rect 3 }]]
    set problems {}
    set narrow [expr {min($dx2 - $dx1, $dy2 - $dy1)}]
    if {$narrow < [steps $dnwell_width]} {
        lappend problems "ring narrowed: $name: dnwell [um [expr {$narrow * $grid}]] um wide,\
            below [um $dnwell_width] um (dnwell.2)"
    }

    # n-well loop: the band from nwell.5a inside the deep n-well's edge
    # to nwell.5a outside it must be covered
    set inside  [steps $nwell_inside]
    set outside [steps $nwell_outside]
    set wells [layer_steps $paint nwell]

    # A notch in the deep n-well's edge moves the edge inwards there, so
    # the n-well must cover the notch and nwell.5a inside it as well.
    set box [list $dx1 $dy1 $dx2 $dy2]
    foreach notch [difference [list $box] $deep] {
        lassign $notch nx1 ny1 nx2 ny2
        set around [list [expr {max($dx1, $nx1 - $inside)}] [expr {max($dy1, $ny1 - $inside)}] \
            [expr {min($dx2, $nx2 + $inside)}] [expr {min($dy2, $ny2 + $inside)}]]
        set bare [difference [list $around] $wells]
        if {[llength $bare]} {
            lappend problems "ring narrowed: $name: nwell overlaps the dnwell edge by less than\
                [um $nwell_inside] um inside at [centre [largest $bare]], where the dnwell is notched (nwell.5a)"
            break
        }
    }
    set across  [expr {$inside + $outside}]
    set ix1 [expr {$dx1 + $inside}]
    set iy1 [expr {$dy1 + $inside}]
    set ix2 [expr {$dx2 - $inside}]
    set iy2 [expr {$dy2 - $inside}]
    set pieces [cuts [expr {$ix1 * $grid}] [expr {$iy1 * $grid}] [expr {$ix2 * $grid}] \
        [expr {$iy2 * $grid}] [expr {$across * $grid}] [lmap rect $wells { lmap value $rect { expr {$value * $grid} } }]]
    if {[llength $pieces]} {
        set piece [lindex $pieces 0]
        return [list {*}$problems "ring open: $name: nwell loop cut across at [centre [lindex $piece 0]]"]
    }

    # each bare rect of a side, by its depth from the band's outer edge
    set worst [dict create]
    foreach side [band $ix1 $iy1 $ix2 $iy2 $across] edge {bottom top left right} {
        foreach rect [difference [list $side] $wells] {
            lassign $rect rx1 ry1 rx2 ry2
            switch $edge {
                bottom { set from [expr {$ry1 - ($dy1 - $outside)}]; set to [expr {$ry2 - ($dy1 - $outside)}] }
                top    { set from [expr {($dy2 + $outside) - $ry2}]; set to [expr {($dy2 + $outside) - $ry1}] }
                left   { set from [expr {$rx1 - ($dx1 - $outside)}]; set to [expr {$rx2 - ($dx1 - $outside)}] }
                right  { set from [expr {($dx2 + $outside) - $rx2}]; set to [expr {($dx2 + $outside) - $rx1}] }
            }
            set where [centre $rect]
            if {$from <= 0} {
                set overlap [expr {$outside - $to}]
                if {![dict exists $worst outside] || $overlap < [lindex [dict get $worst outside] 0]} {
                    dict set worst outside [list $overlap $where]
                }
            }
            if {$to >= $across} {
                set overlap [expr {$from - $outside}]
                if {![dict exists $worst inside] || $overlap < [lindex [dict get $worst inside] 0]} {
                    dict set worst inside [list $overlap $where]
                }
            }

            # the n-well's width across the middle of the bare rect, the
            # narrower of the pieces left beside it
            if {$edge in {bottom top}} {
                set axis y
                set point [expr {($rx1 + $rx2) / 2.0}]
                set ends [list $ry1 $ry2]
            } else {
                set axis x
                set point [expr {($ry1 + $ry2) / 2.0}]
                set ends [list $rx1 $rx2]
            }
            set kept $across
            foreach end $ends {
                set stretch [span $wells $axis $point $end]
                if {[llength $stretch]} {
                    set kept [expr {min($kept, [lindex $stretch 1] - [lindex $stretch 0])}]
                }
            }
            if {![dict exists $worst width] || $kept < [lindex [dict get $worst width] 0]} {
                dict set worst width [list $kept $where]
            }
        }
    }
    foreach {key limit text} [list \
            outside $nwell_outside "nwell overlaps the dnwell edge by %s um outside at %s, below %s um (nwell.5a)" \
            inside $nwell_inside "nwell overlaps the dnwell edge by %s um inside at %s, below %s um (nwell.5a)" \
            width $nwell_width "nwell loop %s um wide at %s, below %s um (nwell.1)"] {
        if {![dict exists $worst $key]} { continue }
        lassign [dict get $worst $key] value where
        if {$value >= [steps $limit]} { continue }
        lappend problems "ring narrowed: $name: [format $text [um [expr {$value * $grid}]] $where [um $limit]]"
    }
    return $problems
}

# Tap shapes of the top cell that lie off the bands of the declared
# rings of their own tap type.
proc ring_check::taps {cell rings layout} {
    variable layers
    set paint [dict get $layout paint]
    set problems {}
    dict for {tap names} $layers {
        set bands {}
        foreach ring $rings {
            if {[catch {declaration $ring}] || [lindex $ring 0] ne $tap} { continue }
            lassign $ring - x1 y1 x2 y2 width
            lappend bands {*}[band {*}[lmap value [list $x1 $y1 $x2 $y2 $width] { steps $value }]]
        }
        foreach name [dict get $names tap] {
            if {![dict exists $paint $name]} { continue }
            foreach rect [dict get $paint $name] {
                set shape [lmap value $rect { steps $value }]
                if {[llength [difference [list $shape] $bands]] == 0} { continue }
                lappend problems "ring undeclared: $cell: $tap tap at\
                    ([join [lmap value $rect { um $value }]]) lies on no declared ring"
            }
        }
    }
    return $problems
}

# The declared ring that a port's label sits on: the index of the first
# ring whose band holds the whole label box, with its tap type, or {0 {}}
# when the label is on no ring or is missing.
proc ring_check::port_ring {layout port} {
    set properties [dict get $layout properties]
    set rings [expr {[dict exists $properties plecta_rings] ? [dict get $properties plecta_rings] : {}}]
    foreach label [dict get $layout labels] {
        lassign $label text layer box
        if {$text ne $port} { continue }
        lassign $box bx1 by1 bx2 by2
        set index 0
        foreach ring $rings {
            incr index
            lassign $ring tap x1 y1 x2 y2 width
            set inside_outer [expr {$bx1 >= $x1 - $width - 1e-9 && $bx2 <= $x2 + $width + 1e-9 &&
                                    $by1 >= $y1 - $width - 1e-9 && $by2 <= $y2 + $width + 1e-9}]
            set clear_of_inner [expr {$bx2 <= $x1 + 1e-9 || $bx1 >= $x2 - 1e-9 ||
                                      $by2 <= $y1 + 1e-9 || $by1 >= $y2 - 1e-9}]
            if {$inside_outer && $clear_of_inner} {
                return [list $index $tap]
            }
        }
    }
    return {0 {}}
}

# ---------------------------------------------------------------- dummy rings

# Kit device uses of the top cell, each {device box}.
proc ring_check::units {layout} {
    set units {}
    foreach use [dict get $layout uses] {
        lassign $use name box
        if {[string match sky130_fd_pr__* $name]} { lappend units [list $name $box] }
    }
    return $units
}

# Checks that every declared dummy site holds a kit device. Returns
# {problems owners}, owners holding for each filled site {site unit},
# the index of the unit nearest the site among those that cover it.
proc ring_check::sites {cell sites layout} {
    set problems {}
    set owners {}
    set units [units $layout]
    foreach site $sites {
        if {[llength $site] != 2 || ![string is double -strict [lindex $site 0]] ||
                ![string is double -strict [lindex $site 1]]} {
            lappend problems "dummy ring incomplete: $cell: garbled site '$site'"
            continue
        }
        lassign $site x y
        set owner -1
        set nearest 0.0
        set index 0
        foreach unit $units {
            lassign [lindex $unit 1] x1 y1 x2 y2
            set distance [expr {hypot($x - ($x1 + $x2) / 2.0, $y - ($y1 + $y2) / 2.0)}]
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2 && ($owner < 0 || $distance < $nearest)} {
                set owner $index
                set nearest $distance
            }
            incr index
        }
        if {$owner < 0} {
            lappend problems "dummy ring incomplete: $cell: no device at the dummy site ([um $x] [um $y])"
        } else {
            lappend owners [list $site $owner]
        }
    }
    return [list $problems $owners]
}

# Depth of a lattice point, 1 on the edge. A side of one point has no
# edge across it, so a row counts along its length only.
proc ring_check::depth {i j columns rows} {
    set depth {}
    if {$columns > 1} { lappend depth [expr {min($i, $columns - 1 - $i)}] }
    if {$rows > 1}    { lappend depth [expr {min($j, $rows - 1 - $j)}] }
    return [expr {[tcl::mathfunc::min {*}$depth] + 1}]
}

# Checks every kit array of a layout against its declared dummy sites:
# a two-dimensional array must fill its lattice, and the sites must be
# exactly the units within some depth r of the lattice edge, r >= 1 (the
# first r and last r units of a row). The depth that differs from the
# declared sites in the fewest units is used to report them.
proc ring_check::arrays {cell units owners} {
    variable grid
    set problems {}
    set groups [dict create]
    set index 0
    foreach unit $units {
        dict lappend groups [lindex $unit 0] $index
        incr index
    }
    dict for {device members} $groups {
        set count [llength $members]
        if {$count < 2} { continue }

        # lattice from the rounded centres
        set xs {}
        set ys {}
        set places [dict create]
        foreach member $members {
            lassign [lindex $units $member 1] x1 y1 x2 y2
            set x [steps [expr {($x1 + $x2) / 2.0}]]
            set y [steps [expr {($y1 + $y2) / 2.0}]]
            lappend xs $x
            lappend ys $y
            dict set places $member [list $x $y]
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set columns [llength $xs]
        set rows [llength $ys]
        set filled [dict create]
        set points [dict create]
        dict for {member place} $places {
            lassign $place x y
            dict set points $member [list [lsearch -exact -integer $xs $x] [lsearch -exact -integer $ys $y]]
        }
        set filled [dict create]
        dict for {member point} $points {
            dict set filled $point $member
        }
        set declared [dict create]
        foreach owner $owners {
            lassign $owner site member
            if {[dict exists $points $member]} {
                dict set declared [dict get $points $member] $site
            }
        }
        if {[dict size $declared] == 0} {
            lappend problems "dummy ring incomplete: $cell: array of $count $device units\
                declares no dummy site"
            continue
        }

        # holes
        if {$columns > 1 && $rows > 1} {
            for {set j 0} {$j < $rows} {incr j} {
                for {set i 0} {$i < $columns} {incr i} {
                    if {[dict exists $filled [list $i $j]]} { continue }
                    set x [expr {[lindex $xs $i] * $grid}]
                    set y [expr {[lindex $ys $j] * $grid}]
                    lappend problems "dummy ring incomplete: $cell: the $columns x $rows array of $device\
                        has no unit at ([um $x] [um $y])"
                }
            }
        }

        # gaps in a row, whose lattice is the units themselves: a gap of
        # k pitches leaves k - 1 units out, and the library draws every
        # row symmetric about its centre
        if {($columns == 1) != ($rows == 1) && $count >= 3} {
            set along [expr {$columns > 1 ? $xs : $ys}]
            set gaps {}
            for {set i 1} {$i < [llength $along]} {incr i} {
                lappend gaps [expr {[lindex $along $i] - [lindex $along [expr {$i - 1}]]}]
            }
            set pitch [tcl::mathfunc::min {*}$gaps]
            set holes 0
            set i 0
            foreach gap $gaps {
                set k [expr {round(double($gap) / $pitch)}]
                if {$k >= 2 && abs($gap - $k * $pitch) <= 1} {
                    for {set m 1} {$m < $k} {incr m} {
                        set position [expr {([lindex $along $i] + $m * $pitch) * $grid}]
                        if {$columns > 1} {
                            set x $position
                            set y [expr {[lindex $ys 0] * $grid}]
                        } else {
                            set x [expr {[lindex $xs 0] * $grid}]
                            set y $position
                        }
                        lappend problems "dummy ring incomplete: $cell: the row of $device has no unit\
                            at ([um $x] [um $y])"
                        incr holes
                    }
                }
                incr i
            }
            if {$holes == 0 && [lreverse $gaps] ne $gaps} {
                set mirrored 1
                foreach a $gaps b [lreverse $gaps] {
                    if {abs($a - $b) > 1} { set mirrored 0 }
                }
                if {!$mirrored} {
                    lappend problems "dummy ring incomplete: $cell: the row of $device is not symmetric\
                        about its centre (gaps [join [lmap gap $gaps { um [expr {$gap * $grid}] }]] um)"
                }
            }
        }

        # the depth nearest the declared sites
        set deepest 1
        dict for {point member} $filled {
            set deepest [expr {max($deepest, [depth {*}$point $columns $rows])}]
        }
        set best {}
        for {set r 1} {$r <= $deepest} {incr r} {
            set missing {}
            set extra {}
            dict for {point member} $filled {
                set inside [expr {[depth {*}$point $columns $rows] <= $r}]
                if {$inside && ![dict exists $declared $point]} { lappend missing $point }
                if {!$inside && [dict exists $declared $point]} { lappend extra $point }
            }
            set misfit [expr {[llength $missing] + [llength $extra]}]
            if {$best eq "" || $misfit < [lindex $best 0]} {
                set best [list $misfit $r [lsort $missing] [lsort $extra]]
            }
        }
        lassign $best misfit r missing extra
        foreach point $missing {
            lassign [dict get $places [dict get $filled $point]] x y
            set x [expr {$x * $grid}]
            set y [expr {$y * $grid}]
            lappend problems "dummy ring incomplete: $cell: $device unit at ([um $x] [um $y]) lies in\
                the dummy band of depth $r but is not declared a dummy site"
        }
        foreach point $extra {
            lassign [dict get $declared $point] x y
            lappend problems "dummy ring incomplete: $cell: dummy site ([um $x] [um $y]) lies off the\
                dummy band of depth $r of the $device array"
        }
    }
    return $problems
}

# Checks one layout file. Returns {problems rings sites}.
proc ring_check::layout {path} {
    set cell [file rootname [file tail $path]]
    if {[catch {read_layout $path} layout]} {
        return [list [list "ring check: $layout"] 0 0]
    }
    set properties [dict get $layout properties]
    set rings [expr {[dict exists $properties plecta_rings] ? [dict get $properties plecta_rings] : {}}]
    set sites [expr {[dict exists $properties plecta_dummy_sites] ? [dict get $properties plecta_dummy_sites] : {}}]
    if {[catch {llength $rings}] || [catch {llength $sites}]} {
        return [list [list "ring check: $cell: garbled ring or site property"] 0 0]
    }
    if {[llength $rings] == 0 && [llength $sites] == 0} {
        set cells [lsort -unique [lmap use [dict get $layout uses] {
            set name [lindex $use 0]
            if {![string match plecta_* $name]} { continue }
            set name
        }]]
        if {[llength $cells] == 0} {
            return [list [list "ring check: $cell declares no ring and no dummy site"] 0 0]
        }
        return [block $path $cell $cells $layout]
    }
    set problems {}
    set index 0
    foreach ring $rings {
        incr index
        lappend problems {*}[ring $cell $index $ring $layout]
    }
    lappend problems {*}[taps $cell $rings $layout]
    lassign [sites $cell $sites $layout] site_problems owners
    lappend problems {*}$site_problems
    lappend problems {*}[arrays $cell [units $layout] $owners]
    return [list $problems [llength $rings] [llength $sites]]
}

# A block declares no ring of its own: each library cell that it
# places, at any depth, is checked once as drawn, from the block's
# folder, and the block's own paint holds no tap. A placed cell that declares nothing passes
# only when it holds no transistor (a single MiM cell).
proc ring_check::block {path cell cells layout} {
    set folder [file dirname $path]
    set problems [taps $cell {} $layout]
    set rings 0
    set sites 0
    set queue $cells
    set seen $cells
    while {[llength $queue]} {
        set queue [lassign $queue child]
        set child_path [file join $folder $child.mag]
        if {[catch {read_layout $child_path} child_layout]} {
            lappend problems "ring check: $cell places $child: $child_layout"
            continue
        }
        # cells placed inside a placed cell, a ring's content for one
        foreach use [dict get $child_layout uses] {
            set name [lindex $use 0]
            if {[string match plecta_* $name] && $name ni $seen} {
                lappend seen $name
                lappend queue $name
            }
        }
        set properties [dict get $child_layout properties]
        if {![dict exists $properties plecta_rings] && ![dict exists $properties plecta_dummy_sites]} {
            set devices [lmap use [dict get $child_layout uses] {
                if {![string match sky130_fd_pr__?fet_* [lindex $use 0]]} { continue }
                lindex $use 0
            }]
            if {[llength $devices]} {
                lappend problems "ring missing: $cell places $child, which holds\
                    [lindex $devices 0] but declares no ring"
            }
            continue
        }
        lassign [layout $child_path] child_problems child_rings child_sites
        foreach problem $child_problems { lappend problems "$cell: $problem" }
        incr rings $child_rings
        incr sites $child_sites
    }
    return [list $problems $rings $sites]
}

# ---------------------------------------------------------------- main

proc ring_check::main {paths} {
    if {[llength $paths] == 0} {
        puts "ring check: no layout given"
        return 1
    }
    set failed 0
    set rings 0
    set sites 0
    foreach path $paths {
        lassign [layout $path] problems ring_count site_count
        foreach problem $problems { puts $problem }
        if {[llength $problems] > 0} { incr failed }
        incr rings $ring_count
        incr sites $site_count
    }
    if {$failed > 0} {
        puts "ring check: $failed of [llength $paths] layouts fail"
        return 1
    }
    puts "ring check: $rings rings closed and $sites dummy sites filled in [llength $paths] layouts"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ring_check::main $argv]
}
