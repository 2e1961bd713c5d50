#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# ring_check.tcl   closed tap rings and complete dummy rings
# ----------------------------------------------------------------------
#
# Usage: tclsh checks/ring_check.tcl LAYOUT.mag ...
#
# Each layout is a Magic .mag file whose top cell declares what it holds
# in two properties written by prims/lib.tcl: plecta_rings, a list of
# {tap x1 y1 x2 y2 width} (the inner box of a tap ring and its width,
# um), and plecta_dummy_sites, a list of {x y} centres of sites that must
# hold a dummy unit. A ring passes when tap, li and metal1 cover its
# whole width all round and the contact and mcon strips, 0.17 um wide
# down its middle, leave no gap of a contact pitch or more; a dummy site
# passes when a kit device (a MiM unit, a resistor segment) covers its
# centre. A layout that declares nothing, can't be read, or holds a
# line the parser does not know fails too.

namespace eval ring_check {
    # lambda, um; "magscale 1 2" halves it
    variable lambda 0.01

    # Paint layers of a ring, by tap type, as Magic writes them. A contact
    # area stands for both layers it joins, so it counts for each.
    variable layers {
        psd {tap {psubdiff psubdiffcont} contact psubdiffcont}
        nsd {tap {nsubdiff nsubdiffcont} contact nsubdiffcont}
    }

    # Largest gap a contact strip may have along the ring, um. A gap of
    # one pitch (0.17 um cut and 0.17 um space) leaves out a cut.
    variable contact_pitch 0.34

    # Drawing grid and contact cut, um
    variable grid 0.005
    variable cut  0.17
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

# Widest uncovered stretch of a closed centre line. Returns {gap x y}:
# the gap in um and the point where it starts, or {0 {} {}} when the
# layer covers the whole loop.
proc ring_check::widest_gap {segments rects} {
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
        return [list $perimeter {*}[point $starts 0.0]]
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
    set widest 0.0
    set at {}
    set count [llength $merged]
    for {set i 0} {$i < $count} {incr i} {
        set end [lindex $merged $i 1]
        set next [lindex $merged [expr {($i + 1) % $count}] 0]
        set gap [expr {$i + 1 < $count ? $next - $end : $perimeter - $end + $next}]
        if {$gap > $widest + 1e-9} {
            set widest $gap
            set at [expr {$end >= $perimeter ? $end - $perimeter : $end}]
        }
    }
    if {$widest <= 1e-9} {
        return {0 {} {}}
    }
    return [list $widest {*}[point $starts $at]]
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

proc ring_check::um {value} {
    return [format %.3f $value]
}

# ---------------------------------------------------------------- checks

# Checks one ring. Returns a list of problems, one a layer, worst gap
# first within each layer.
proc ring_check::ring {cell index ring layout} {
    variable layers
    variable contact_pitch
    if {[llength $ring] != 6} {
        return [list "ring open: $cell ring $index: garbled declaration '$ring'"]
    }
    lassign $ring tap x1 y1 x2 y2 width
    if {![dict exists $layers $tap]} {
        return [list "ring open: $cell ring $index: unknown tap '$tap'"]
    }
    foreach value [list $x1 $y1 $x2 $y2 $width] {
        if {![string is double -strict $value]} {
            return [list "ring open: $cell ring $index: garbled declaration '$ring'"]
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1 || $width <= 0} {
        return [list "ring open: $cell ring $index: empty box in '$ring'"]
    }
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
        set gap 0.0
        set x {}
        set y {}
        foreach segments $lines {
            lassign [widest_gap $segments $rects] line_gap line_x line_y
            if {$line_gap > $gap + 1e-9} {
                lassign [list $line_gap $line_x $line_y] gap x y
            }
        }
        if {($allowed == 0 && $gap > 1e-9) || ($allowed > 0 && $gap >= $allowed - 1e-9)} {
            lappend problems "ring open: $cell ring $index ($tap round [um $x1] [um $y1] [um $x2] [um $y2]):\
                $role ([join $layer +]) gap of [um $gap] um at ([um $x] [um $y])"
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

# Checks every declared dummy site of a layout.
proc ring_check::sites {cell sites layout} {
    set problems {}
    set units {}
    foreach use [dict get $layout uses] {
        lassign $use name box
        if {[string match sky130_fd_pr__* $name]} { lappend units $box }
    }
    foreach site $sites {
        if {[llength $site] != 2 || ![string is double -strict [lindex $site 0]] ||
                ![string is double -strict [lindex $site 1]]} {
            lappend problems "dummy ring incomplete: $cell: garbled site '$site'"
            continue
        }
        lassign $site x y
        set found 0
        foreach box $units {
            lassign $box x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend problems "dummy ring incomplete: $cell: no device at the dummy site ([um $x] [um $y])"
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
        return [list [list "ring check: $cell declares no ring and no dummy site"] 0 0]
    }
    set problems {}
    set index 0
    foreach ring $rings {
        incr index
        lappend problems {*}[ring $cell $index $ring $layout]
    }
    lappend problems {*}[sites $cell $sites $layout]
    return [list $problems [llength $rings] [llength $sites]]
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
