# ----------------------------------------------------------------------
# cases.tcl   small Magic layouts for the ring check's tests
# ----------------------------------------------------------------------

# Writes a .mag file in sky130A units (0.005 um) holding one p-tap ring
# round the box 0 0 10 5 um, 0.41 um wide, drawn the way prims/lib.tcl
# draws it, and optionally dummy MiM units.
#
#   gaps    list of {layers from to}: the bottom side of each layer is cut
#           between x = from and x = to (um)
#   units   list of {x y} lower left corners (um) of 5 x 5 um MiM units
#   sites   list of {x y} dummy site centres (um) to declare
#   rings   the plecta_rings property; default the one ring drawn
#   extra   lines added before << end >>

namespace eval cases {
    variable unit 0.005
}

proc cases::n {value} {
    variable unit
    return [expr {round($value / $unit)}]
}

# The ring's rects by layer, in um.
proc cases::ring_rects {} {
    set x1 0.0; set y1 0.0; set x2 10.0; set y2 5.0; set w 0.41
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

# Cuts x from..to out of every rect of a list that lies below y = 0.
proc cases::cut {rects from to} {
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y2 > 0.0 || $to <= $x1 || $from >= $x2} {
            lappend out $rect
            continue
        }
        if {$from > $x1} { lappend out [list $x1 $y1 $from $y2] }
        if {$to < $x2}   { lappend out [list $to $y1 $x2 $y2] }
    }
    return $out
}

proc cases::write {path args} {
    array set option {gaps {} units {} sites {} rings default extra {}}
    array set option $args
    set paint [ring_rects]
    foreach gap $option(gaps) {
        lassign $gap layers from to
        foreach layer $layers {
            dict set paint $layer [cut [dict get $paint $layer] $from $to]
        }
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
    puts -nonewline $handle $text
    close $handle
    return $path
}
