# ----------------------------------------------------------------------
# fit.test   the model's parameter fit on stand-in runs
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build test fit]
file delete -force $scratch
file mkdir $scratch
source [file join $root models fit.tcl]

# ---------------------------------------------------------------- stand-in runs

# Logs of the three fitting benches from known curves: Ron and the
# pedestal as polynomials of the input less 0.9 V, 2.2 pF in track, a
# feedthrough ratio of -5e-4 and 1.5 pC a period.
proc ron_curve {x} { expr {60 + 5 * $x - 2 * $x * $x + 0.5 * $x * $x * $x} }
proc ped_curve {x} { expr {-0.010 + 0.001 * $x - 0.002 * $x * $x} }

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc standin {folder {edit {}}} {
    set track ""
    set pedestal ""
    foreach level {0.6 0.7 0.8 0.9 1.0 1.1 1.2} {
        set x [expr {$level - 0.9}]
        append track "level_v = $level\nron_p_ohm = [ron_curve $x]\ncap_p_f = 2.2e-12\n"
        append track "ron_n_ohm = [ron_curve $x]\ncap_n_f = 2.2e-12\n"
        append pedestal "level_v = $level\nsampled_p_v = $level\nsampled_n_v = $level\n"
        append pedestal "pedestal_p_v = [ped_curve $x]\npedestal_n_v = [ped_curve $x]\n"
    }
    set hold "feedthrough_ratio = -0.0005\ncharge_per_period_c = 1.5e-12\n"
    foreach {name text} [list track $track pedestal $pedestal hold $hold] {
        write_text [file join $folder $name.log] [string map $edit $text]
    }
    return [lmap name {track pedestal hold} { file join $folder $name.log }]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------- polynomial

test polynomial_cubic {a cubic through seven points is found again} -body {
    set xs {-0.3 -0.2 -0.1 0 0.1 0.2 0.3}
    set ys [lmap x $xs { ron_curve $x }]
    lmap c [fit::polynomial $xs $ys 3] { format %.6f $c }
} -result {60.000000 5.000000 -2.000000 0.500000}

test polynomial_least_squares {a line through three points off it is the least-squares line} -body {
    lmap c [fit::polynomial {0 1 2} {0 2 1} 1] { format %.4f $c }
} -result {0.5000 0.5000}

test polynomial_too_few {two points don't set a quadratic} -body {
    fit::polynomial {0 1} {1 2} 2
} -returnCodes error -result {2 points can't set a polynomial of order 2}

# ---------------------------------------------------------------- one corner

set set [fit::corner {*}[standin [file join $scratch good]]]

test corner_ron {the on-resistance polynomial of the stand-in} -body {
    lmap c [dict get $set ron] { format %.4f $c }
} -result {60.0000 5.0000 -2.0000 0.5000}

test corner_capacitances {cft from the ratio with the 50 fF load, chold the rest of 2.2 pF, by hand} -body {
    set cft [expr {-5e-4 * (2.2e-12 + 50e-15)}]
    list [near [dict get $set cft] $cft 1e-9] [near [dict get $set chold] [expr {2.2e-12 + $cft}] 1e-9]
} -result {1 1}

test corner_pedestal {the pedestal scaled by (C + 50 fF)/C, by hand} -body {
    set scale [expr {(2.2e-12 + 50e-15) / 2.2e-12}]
    lassign [dict get $set ped] p0 p1 p2
    list [near $p0 [expr {-0.010 * $scale}] 1e-6] [near $p1 [expr {0.001 * $scale}] 1e-6] \
        [near $p2 [expr {-0.002 * $scale}] 1e-6]
} -result {1 1 1}

test corner_supply {the charge a period as printed} -body {
    dict get $set qsup
} -result 1.5e-12

# ---------------------------------------------------------------- refusals

test missing_figure {a log without the feedthrough ratio fails} -body {
    fit::corner {*}[standin [file join $scratch missing] {feedthrough_ratio charge}]
} -returnCodes error -match glob -result {*no figure feedthrough_ratio}

test garbled_figure {a garbled capacitance fails} -body {
    fit::corner {*}[standin [file join $scratch garbled] {cap_n_f\ =\ 2.2e-12 {cap_n_f = 2.2e-1x}}]
} -returnCodes error -match glob -result {*cap_n_f = 2.2e-1x is not a number}

test level_missing {a level left out of the track log fails} -body {
    fit::corner {*}[standin [file join $scratch short] {{level_v = 1.2} {}}]
} -returnCodes error -match glob -result {*level_v printed 6 times, not 7}

test missing_log {a corner without its runs fails and writes nothing} -body {
    set out [file join $scratch none.va]
    set code [catch {exec tclsh [file join $root models fit.tcl] -runs [file join $scratch nowhere] $out 2>@1} text]
    list $code [file exists $out] [string match "fit: can't read *" $text]
} -result {1 0 1}

test output_first_line {the written file says what generated it} -body {
    lindex [split [fit::text [dict create tt $set ss_cold_low $set ff_hot_high $set]] \n] 0
} -result {// plecta_th_params.va   generated by models/fit.tcl}

cleanupTests
