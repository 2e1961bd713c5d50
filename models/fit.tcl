#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# fit.tcl   behavioural model parameters from the extracted block
# ----------------------------------------------------------------------
#
# Usage: tclsh models/fit.tcl ?-runs DIR? ?OUTPUT?
#
# Runs benches fit_track, fit_pedestal and fit_hold of
# signoff/plecta_th.toml with signoff sim at the three CI corners, or
# reads the runs already in DIR, and writes the parameter sets that
# models/plecta_th.va includes (default models/plecta_th_params.va).

namespace eval fit {
    variable corners {tt ss_cold_low ff_hot_high}
    variable benches {fit_track fit_pedestal fit_hold}
    variable vcm     0.9
    variable levels  7

    # load of the fitting benches on each output, F
    variable load 50e-15
}

# ---------------------------------------------------------------- reading

# Values of each name, in the order printed, from "name = number" lines
# of a run log. A name with no value, or a value that is no number, is
# an error.
proc fit::figures {path names} {
    if {![file readable $path]} { error "can't read $path" }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach name $names {
        set values {}
        foreach {- value} [regexp -all -inline -line "^$name = (\\S+)\$" $text] {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: $name = $value is not a number"
            }
            lappend values [expr {double($value)}]
        }
        if {![llength $values]} { error "$path: no figure $name" }
        dict set result $name $values
    }
    return $result
}

# The figures of one name, exactly count of them.
proc fit::series {figures name count path} {
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        error "$path: $name printed [llength $values] times, not $count"
    }
    return $values
}

# ---------------------------------------------------------------- fitting

# Least-squares polynomial of the given order through the points, as
# coefficients from the constant term up.
proc fit::polynomial {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $size} {
        error "[llength $xs] points can't set a polynomial of order $order"
    }

    # normal equations
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j <= $size} {incr j} { lappend row 0.0 }
        lappend matrix $row
    }
    foreach x $xs y $ys {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $x ** ($i + $j)}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $y * $x ** $i}]
        }
    }

    # elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the points don't set a polynomial of order $order"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $row
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} { continue }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

proc fit::evaluate {coefficients x} {
    set value 0.0
    set power 1.0
    foreach coefficient $coefficients {
        set value [expr {$value + $coefficient * $power}]
        set power [expr {$power * $x}]
    }
    return $value
}

# Largest difference between the points and the polynomial.
proc fit::residual {coefficients xs ys} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [evaluate $coefficients $x]))}]
    }
    return $worst
}

# ---------------------------------------------------------------- one corner

# The parameters of one corner from its three run logs.
proc fit::corner {track pedestal hold} {
    variable vcm
    variable levels
    variable load

    # on-resistance and capacitance in track
    set figures [figures $track {level_v ron_p_ohm ron_n_ohm cap_p_f cap_n_f}]
    set inputs {}
    set resistances {}
    set capacitances {}
    foreach level [series $figures level_v $levels $track] \
            ron_p [series $figures ron_p_ohm $levels $track] \
            ron_n [series $figures ron_n_ohm $levels $track] \
            cap_p [series $figures cap_p_f $levels $track] \
            cap_n [series $figures cap_n_f $levels $track] {
        lappend inputs [expr {$level - $vcm}] [expr {$level - $vcm}]
        lappend resistances $ron_p $ron_n
        lappend capacitances $cap_p $cap_n
    }
    set ron [polynomial $inputs $resistances 3]

    # feedthrough and supply
    set figures [figures $hold {feedthrough_ratio charge_per_period_c}]
    set ratio [series $figures feedthrough_ratio 1 $hold]
    set qsup [series $figures charge_per_period_c 1 $hold]

    # The model's output sees chold and |cft| with the inputs at ac
    # ground, and in hold the differential ratio is cft/(chold + |cft| +
    # load), cft coming from the other side's input when it is negative.
    set measured [expr {[tcl::mathop::+ {*}$capacitances] / [llength $capacitances]}]
    set cft [expr {$ratio * ($measured + $load)}]
    set chold [expr {$measured - abs($cft)}]

    # pedestal against the sampled input
    set figures [figures $pedestal {sampled_p_v sampled_n_v pedestal_p_v pedestal_n_v}]
    set sampled {}
    set steps {}
    foreach sampled_p [series $figures sampled_p_v $levels $pedestal] \
            sampled_n [series $figures sampled_n_v $levels $pedestal] \
            step_p [series $figures pedestal_p_v $levels $pedestal] \
            step_n [series $figures pedestal_n_v $levels $pedestal] {
        lappend sampled [expr {$sampled_p - $vcm}] [expr {$sampled_n - $vcm}]
        lappend steps $step_p $step_n
    }

    # The model puts (chold + |cft|) times the pedestal on its output,
    # which the bench's load shares.
    set scale [expr {($measured + $load) / $measured}]
    set ped [lmap coefficient [polynomial $sampled $steps 2] { expr {$coefficient * $scale} }]

    return [dict create ron $ron ped $ped chold $chold cft $cft qsup $qsup \
        ron_residual [residual $ron $inputs $resistances] \
        ped_residual [residual [lmap c $ped { expr {$c / $scale} }] $sampled $steps]]
}

# ---------------------------------------------------------------- output

proc fit::text {sets} {
    variable corners
    set text "// plecta_th_params.va   generated by models/fit.tcl\n"
    set index 0
    foreach corner $corners {
        set set [dict get $sets $corner]
        append text "\n// $corner\n"
        set lines {}
        foreach name {ron0 ron1 ron2 ron3} value [dict get $set ron] { lappend lines $name $value }
        foreach name {ped0 ped1 ped2} value [dict get $set ped] { lappend lines $name $value }
        foreach name {chold cft qsup} { lappend lines $name [dict get $set $name] }
        foreach {name value} $lines {
            append text [format "parameter real %-9s = %.6g;\n" ${name}_c$index $value]
        }
        incr index
    }
    return $text
}

proc fit::main {arguments} {
    variable corners
    variable benches
    set runs ""
    if {[lindex $arguments 0] eq "-runs"} {
        set runs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1} { error "usage: tclsh models/fit.tcl ?-runs DIR? ?OUTPUT?" }
    set output [expr {[llength $arguments] ? [lindex $arguments 0] : "models/plecta_th_params.va"}]
    if {$runs eq ""} {
        set runs build/signoff/plecta_th.sim.[join $benches +]/spec
        exec signoff sim signoff/plecta_th.toml {*}$benches --corner [join $corners ,] >@ stdout 2>@ stderr
    }
    set sets [dict create]
    foreach corner $corners {
        lassign [lmap bench $benches { file join $runs $bench $corner run.log }] track pedestal hold
        set set [corner $track $pedestal $hold]
        dict set sets $corner $set
        puts [format "fit %s: Ron %s ohm (within %.2f ohm), pedestal %s V (within %.3f mV),\
            chold %.4g F, cft %.3g F, qsup %.4g C" $corner \
            [join [lmap c [dict get $set ron] { format %.4g $c }] /] [dict get $set ron_residual] \
            [join [lmap c [dict get $set ped] { format %.4g $c }] /] \
            [expr {1e3 * [dict get $set ped_residual]}] \
            [dict get $set chold] [dict get $set cft] [dict get $set qsup]]
    }
    set handle [open $output w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [text $sets]
    close $handle
    puts "fit: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} message]} {
        puts stderr "fit: $message"
        exit 1
    }
}
