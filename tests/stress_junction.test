# ----------------------------------------------------------------------
# stress_junction.test   stand-in for the junction goal
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set check   [file join $root checks stress_junction.tcl]
set scratch [file join $root build test stress_junction]
file delete -force $scratch
file mkdir $scratch

# Writes one run log a corner, each printing junction_v with its value;
# a value of {} writes the log without the figure.
proc runs {name values} {
    set folder [file join $::scratch $name]
    foreach {corner value} $values {
        file mkdir [file join $folder $corner]
        set handle [open [file join $folder $corner run.log] w]
        fconfigure $handle -encoding utf-8
        puts $handle "clk held low: stress 1.03, junction $value"
        puts $handle "stress_ratio = 1.03"
        if {$value ne ""} { puts $handle "junction_v = $value" }
        close $handle
    }
    return $folder
}

proc check {folder args} {
    set code [catch {exec tclsh $::check $folder 0.3 {*}$args} output]
    return [list $code [lindex [split $output \n] end]]
}

set corners {tt ss_cold_low ff_hot_high}

test limit_met {a worst of 0.3 V meets the 0.3 V limit} -body {
    check [runs met {tt 0.1 ss_cold_low 0.3 ff_hot_high 0.2}] {*}$corners
} -result {0 {junction_v: tt 0.100 ss_cold_low 0.300 ff_hot_high 0.200; worst 0.300 V at ss_cold_low, met against at most 0.3 V}}

test limit_past {a worst just past 0.3 V fails} -body {
    lindex [check [runs past {tt 0.1 ss_cold_low 0.3001 ff_hot_high 0.2}] {*}$corners] 0
} -result 1

test worst_first {the worst is found when it comes first} -body {
    lindex [check [runs first {tt 0.25 ss_cold_low 0.05 ff_hot_high 0.1}] {*}$corners] 1
} -match glob -result {*worst 0.250 V at tt,*}

test worst_last {the worst is found when it comes last} -body {
    lindex [check [runs last {tt 0.05 ss_cold_low 0.1 ff_hot_high 0.25}] {*}$corners] 1
} -match glob -result {*worst 0.250 V at ff_hot_high,*}

test corner_missing {a corner without a run log fails} -body {
    check [runs missing {tt 0.1 ss_cold_low 0.1}] {*}$corners
} -match glob -result {1 {stress_junction: no run log */ff_hot_high/run.log}}

test figure_missing {a run log without junction_v fails} -body {
    check [runs absent {tt 0.1 ss_cold_low {} ff_hot_high 0.1}] {*}$corners
} -match glob -result {1 {stress_junction: */ss_cold_low/run.log prints no junction_v}}

test figure_garbled {a junction_v that is not a number fails} -body {
    check [runs garbled {tt 0.1 ss_cold_low nan ff_hot_high 0.1}] {*}$corners
} -match glob -result {1 {stress_junction: *junction_v 'nan' is not a number}}

cleanupTests
