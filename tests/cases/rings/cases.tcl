# ----------------------------------------------------------------------
# cases.tcl   small Magic layouts for the ring check's tests
# ----------------------------------------------------------------------

# Writes a .mag file in sky130A units (0.005 um) holding one p-tap ring
# round the box 0 0 10 5 um, 0.41 um wide, drawn the way prims/lib.tcl
# draws it, and optionally dummy MiM units.
#
#   gaps    list of {layers from to ?depth1 depth2?}: the bottom side of
#           each layer is cut between x = from and x = to (um), across
#           the whole ring or from depth1 to depth2 below its inner edge
#   units   list of {x y} lower left corners (um) of 5 x 5 um MiM units
#   sites   list of {x y} dummy site centres (um) to declare
#   rings   the plecta_rings property; default the one ring drawn
#   paint   list of {layer x1 y1 x2 y2} (um) added to the drawing
#   extra   lines added before << end >>
#
# cases::edit copies a built layout with pieces taken out of it. Rects
# are cut with ring_check::subtract, so checks/ring_check.tcl is sourced
# first.

namespace eval cases {
    variable unit 0.005
}

proc cases::n {value} {
    variable unit
    return [expr {round($value / $unit)}]
}

# The ring's rects by layer, in um, round the box 0 0 x2 y2.
proc cases::ring_rects {{x2 10.0} {y2 5.0}} {
    set x1 0.0; set y1 0.0; set w 0.41
    set left [expr {$x1 - $w}]; set right [expr {$x2 + $w}]
    set bottom [expr {$y1 - $w}]; set top [expr {$y2 + $w}]
    set sides [list [list $left $bottom $right $y1] [list $left $y2 $right $top] \
        [list $left $y1 $x1 $y2] [list $x2 $y1 $right $y2]]
    set m 0.12
    set strips [list \
        [list [expr {$left + $m}] [expr {$bottom + $m}] [expr {$right - $m}] [expr {$y1 - $m}]] \
        [list [expr {$left + $m}] [expr {$y2 + $m}] [expr {$right - $m}] [expr {$top - $m}]] \
        [list [expr {$left + $m}] [expr {$y1 - $m + 0.2}] [expr {$x1 - $m}] [expr {$y2 + $m - 0.2}]] \
        [list [expr {$x2 + $m}] [expr {$y1 - $m + 0.2}] [expr {$right - $m}] [expr {$y2 + $m - 0.2}]]]
    return [dict create psubdiff $sides locali $sides metal1 $sides psubdiffcont $strips viali $strips]
}

# Cuts x from..to out of every rect of a list that lies below y = 0,
# between depth1 and depth2 below it.
proc cases::cut {rects from to {depth1 0.0} {depth2 1.0}} {
    set out {}
    foreach rect $rects {
        if {[lindex $rect 3] > 0.0} {
            lappend out $rect
            continue
        }
        lappend out {*}[ring_check::subtract $rect [list $from [expr {-$depth2}] $to [expr {-$depth1}]]]
    }
    return $out
}

proc cases::write {path args} {
    array set option {gaps {} units {} sites {} rings default paint {} extra {}}
    array set option $args
    set paint [ring_rects]
    foreach gap $option(gaps) {
        lassign $gap layers from to
        foreach layer $layers {
            dict set paint $layer [cut [dict get $paint $layer] $from $to {*}[lrange $gap 3 4]]
        }
    }
    foreach shape $option(paint) {
        dict lappend paint [lindex $shape 0] [lrange $shape 1 4]
    }
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n"
    dict for {layer rects} $paint {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect [join [lmap value $rect { n $value }]]\n"
        }
    }
    set index 0
    foreach corner $option(units) {
        lassign $corner x y
        append text "use sky130_fd_pr__cap_mim_m3_1_CASE  xc_$index\ntimestamp 1\n"
        append text "transform 1 0 [n [expr {$x + 2.5}]] 0 1 [n [expr {$y + 2.5}]]\n"
        append text "box [n -2.5] [n -2.5] [n 2.5] [n 2.5]\n"
        incr index
    }
    append text "<< labels >>\nflabel metal1 0 -60 40 -20 0 FreeSans 160 0 0 0 sub\nport 1 nsew\n"
    append text "<< properties >>\n"
    if {$option(rings) eq "default"} {
        append text "string plecta_rings {psd 0.000 0.000 10.000 5.000 0.410}\n"
    } elseif {$option(rings) ne ""} {
        append text "string plecta_rings $option(rings)\n"
    }
    if {[llength $option(sites)] > 0} {
        append text "string plecta_dummy_sites [lmap site $option(sites) { list {*}$site }]\n"
    }
    append text $option(extra)
    append text "<< end >>\n"
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Writes a .mag file holding one n-tap ring round the box 0 0 x2 y2 um,
# 0.41 um wide, over the edge of a deep n-well, drawn as
# prims/dnw_ring.tcl draws it: the deep n-well 0.11 um past the ring's
# outer edge and the n-well loop from 1.03 um inside that edge to 0.4 um
# outside it. The ring is declared with dnwell.
#
#   paint   list of {layer x1 y1 x2 y2} (um) added to the drawing
#   erase   list of {layer x1 y1 x2 y2} (um) cut out of one layer
proc cases::deep {path x2 y2 args} {
    array set option {paint {} erase {}}
    array set option $args
    set rects [ring_rects $x2 $y2]
    set paint [dict create]
    dict for {layer list} $rects {
        set layer [string map {psubdiffcont nsubdiffcont psubdiff nsubdiff} $layer]
        dict set paint $layer $list
    }
    set edge 0.52
    set deep [list -$edge -$edge [expr {$x2 + $edge}] [expr {$y2 + $edge}]]
    set out [expr {-$edge - 0.4}]
    set in  [expr {-$edge + 1.03}]
    set right_out [expr {$x2 - $out}]
    set right_in  [expr {$x2 - $in}]
    set top_out   [expr {$y2 - $out}]
    set top_in    [expr {$y2 - $in}]
    dict set paint dnwell [list $deep]
    dict set paint nwell [list \
        [list $out $out $right_out $in] \
        [list $out $top_in $right_out $top_out] \
        [list $out $in $in $top_in] \
        [list $right_in $in $right_out $top_in]]
    foreach shape $option(paint) {
        dict lappend paint [lindex $shape 0] [lrange $shape 1 4]
    }
    foreach shape $option(erase) {
        set layer [lindex $shape 0]
        dict set paint $layer [concat {*}[lmap rect [dict get $paint $layer] {
            ring_check::subtract $rect [lrange $shape 1 4]
        }]]
    }
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n"
    dict for {layer list} $paint {
        append text "<< $layer >>\n"
        foreach rect $list {
            append text "rect [join [lmap value $rect { n $value }]]\n"
        }
    }
    append text "<< properties >>\n"
    append text "string plecta_rings {nsd 0.000 0.000 [format %.3f $x2] [format %.3f $y2] 0.410 dnwell}\n"
    append text "<< end >>\n"
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Copies a built layout to path with pieces taken out of its top cell:
#
#   erase        list of boxes {x1 y1 x2 y2} (um) cut out of every layer
#   layer_erase  list of {layer x1 y1 x2 y2} (um) cut out of one layer
#   uses         use names deleted
#   drop         properties deleted
#   property     list of {name value} properties set
proc cases::edit {source path args} {
    array set option {erase {} layer_erase {} uses {} drop {} property {}}
    array set option $args
    set handle [open $source]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set scale 0.01
    set out {}
    set skip 0
    set section ""
    foreach line [split [string trimright $text \n] \n] {
        regexp {^<< (\S+) >>$} $line -> section
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        }
        if {$skip} {
            if {[string match "box *" $line]} { set skip 0 }
            continue
        }
        if {[regexp {^use \S+\s+(\S+)} $line -> name] && $name in $option(uses)} {
            set skip 1
            continue
        }
        if {[regexp {^string (\S+) } $line -> name] &&
                ($name in $option(drop) || [lsearch -index 0 $option(property) $name] >= 0)} {
            continue
        }
        if {$line eq "<< end >>"} {
            foreach property $option(property) {
                lappend out "string [lindex $property 0] [lindex $property 1]"
            }
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set rects [list [list $x1 $y1 $x2 $y2]]
            set boxes $option(erase)
            foreach shape $option(layer_erase) {
                if {[lindex $shape 0] eq $section} { lappend boxes [lrange $shape 1 4] }
            }
            foreach box $boxes {
                set box [lmap value $box { expr {round($value / $scale)} }]
                set rects [concat {*}[lmap rect $rects { ring_check::subtract $rect $box }]]
            }
            foreach rect $rects { lappend out "rect [join $rect]" }
            continue
        }
        lappend out $line
    }
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle [join $out \n]
    close $handle
    return $path
}
