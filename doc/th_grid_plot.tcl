#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# th_grid_plot.tcl   THD and hold step over the grid, as SVG
# ----------------------------------------------------------------------
#
# Usage: tclsh doc/th_grid_plot.tcl VALUES OUT
#
# VALUES is spec/values.csv of a run of plecta_th_pvt.toml and OUT the
# SVG to write (doc/plecta_th_grid.svg). No plotting package is installed
# on the machine, so the SVG is written directly. Exits 2 and writes
# nothing on any input it can't use.

source [file join [file dirname [info script]] th_grid.tcl]

namespace eval plot {
    variable corners {tt ss ff sf fs ss_rc_low ss_rc_high ff_rc_low ff_rc_high}
    variable temps   {-40 27 125}
    variable vdds    {1.62 1.8 1.98}

    # panel geometry, px
    variable width   760
    variable height  260
    variable left    70
    variable right   20
    variable top     30
    variable bottom  50
}

# Point of a where text: corner, temp and vdd, all three named.
proc plot::point {where} {
    if {![regexp {^(\S+) temp=(\S+) vdd=([0-9.]+)} $where -> corner temp vdd]} {
        error "'$where' names no grid point"
    }
    return [list $corner [grid::number $temp "'$where'"] [grid::number $vdd "'$where'"]]
}

# Index of a grid point along the x axis: corner, then temp, then vdd.
proc plot::index {corner temp vdd} {
    variable corners
    variable temps
    variable vdds
    set c [lsearch -exact $corners $corner]
    set t [lsearch -exact $temps [format %g $temp]]
    set v [lsearch -exact $vdds [format %g $vdd]]
    if {$c < 0 || $t < 0 || $v < 0} { error "$corner $temp $vdd is off the grid" }
    return [expr {$c * 9 + $t * 3 + $v}]
}

proc plot::panel {y0 title low high ticks limits points bars xcount} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    set w [expr {$width - $left - $right}]
    set h [expr {$height - $top - $bottom}]
    set sx [expr {double($w) / $xcount}]
    set y_of [list apply {{value low high y0 top h} {
        expr {$y0 + $top + $h * ($high - $value) / ($high - $low)}
    }}]
    set out {}
    lappend out "<text x='$left' y='[expr {$y0 + 18}]' font-size='13'>$title</text>"
    lappend out "<rect x='$left' y='[expr {$y0 + $top}]' width='$w' height='$h' fill='none' stroke='black'/>"
    foreach tick $ticks {
        set y [{*}$y_of $tick $low $high $y0 $top $h]
        lappend out "<line x1='$left' y1='$y' x2='[expr {$left + $w}]' y2='$y' stroke='#ddd'/>"
        lappend out "<text x='[expr {$left - 6}]' y='[expr {$y + 4}]' font-size='11' text-anchor='end'>$tick</text>"
    }
    foreach {value colour} $limits {
        set y [{*}$y_of $value $low $high $y0 $top $h]
        lappend out "<line x1='$left' y1='$y' x2='[expr {$left + $w}]' y2='$y' stroke='$colour' stroke-dasharray='6,4'/>"
    }
    foreach {index value} $points {
        set x [expr {$left + ($index + 0.5) * $sx}]
        set y [{*}$y_of $value $low $high $y0 $top $h]
        lappend out "<circle cx='[format %.1f $x]' cy='[format %.1f $y]' r='2.5' fill='#1f5fa8'/>"
    }
    foreach {index least most} $bars {
        set x [expr {$left + ($index + 0.5) * $sx}]
        set y1 [{*}$y_of $most $low $high $y0 $top $h]
        set y2 [{*}$y_of $least $low $high $y0 $top $h]
        lappend out "<line x1='[format %.1f $x]' y1='[format %.1f $y1]' x2='[format %.1f $x]' y2='[format %.1f $y2]' stroke='#1f5fa8' stroke-width='4'/>"
    }
    return $out
}

proc plot::svg {values_path} {
    variable corners
    variable width
    variable height
    variable left
    variable right
    variable bottom
    variable top
    set values [grid::read_values $values_path]

    # THD at every point, hold-step band at the tt points
    set thd {}
    set bands [dict create]
    foreach entry $values {
        set row [dict get $entry row]
        if {$row eq "thd"} {
            lassign [point [dict get $entry where]] corner temp vdd
            lappend thd [index $corner $temp $vdd] [dict get $entry value]
        } elseif {$row eq "hold_step"} {
            lassign [point [dict get $entry where]] corner temp vdd
            if {$corner ne "tt"} { error "a hold-step value at $corner" }
            dict lappend bands [expr {[lsearch -exact {-40 27 125} [format %g $temp]] * 3 + \
                [lsearch -exact {1.62 1.8 1.98} [format %g $vdd]]}] [dict get $entry value]
        }
    }
    if {[llength $thd] != 2 * 81} { error "$values_path holds [expr {[llength $thd] / 2}] THD values, not 81" }
    if {[dict size $bands] != 9} { error "$values_path holds hold-step values at [dict size $bands] tt points, not 9" }
    set bars {}
    dict for {index pair} $bands {
        if {[llength $pair] != 2} { error "hold-step point $index has [llength $pair] values, not 2" }
        lappend bars $index [tcl::mathfunc::min {*}$pair] [tcl::mathfunc::max {*}$pair]
    }

    set out [list "<svg xmlns='http://www.w3.org/2000/svg' width='$width' height='[expr {2 * $height}]' font-family='sans-serif'>" \
        "<!-- generated by doc/th_grid_plot.tcl from $values_path; do not edit -->" \
        "<rect width='100%' height='100%' fill='white'/>"]
    lappend out {*}[panel 0 "THD (dBc) at the 81 grid points; limit −64, stretch −70 (dashed)" \
        -120 -60 {-120 -110 -100 -90 -80 -70 -60} {-64 red -70 orange} $thd {} 81]

    # corner names under the THD panel
    set w [expr {$width - $left - $right}]
    foreach corner $corners {
        set c [lsearch -exact $corners $corner]
        set x [expr {$left + ($c * 9 + 4.5) * $w / 81.0}]
        lappend out "<text x='[format %.1f $x]' y='[expr {$height - $bottom + 16}]' font-size='10' text-anchor='middle'>$corner</text>"
    }
    lappend out "<text x='$left' y='[expr {$height - 12}]' font-size='10'>each corner: −40, 27, 125 °C, each at 1.62, 1.8, 1.98 V</text>"

    lappend out {*}[panel $height "hold step (mV), mean ± 3σ of 40 samples at the nine tt points; limits ±1.5 (dashed)" \
        -2 2 {-2 -1 0 1 2} {1.5 red -1.5 red} {} $bars 9]
    foreach temp {-40 27 125} t {0 1 2} {
        set x [expr {$left + ($t * 3 + 1.5) * $w / 9.0}]
        lappend out "<text x='[format %.1f $x]' y='[expr {2 * $height - $bottom + 16}]' font-size='10' text-anchor='middle'>$temp °C (1.62, 1.8, 1.98 V)</text>"
    }
    lappend out "</svg>"
    return "[join $out \n]\n"
}

proc plot::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh doc/th_grid_plot.tcl VALUES OUT"
        return 2
    }
    lassign $arguments values_path out
    if {[catch {svg $values_path} text]} {
        puts stderr "th_grid_plot: $text"
        return 2
    }
    set handle [open $out w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    puts "th_grid_plot: wrote $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [plot::main $argv]
}
