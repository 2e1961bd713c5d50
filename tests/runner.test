# ----------------------------------------------------------------------
# runner.test   tests/all.tcl counting suites, failures and misses
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases runner]

# Runs the suites of one case folder. Returns the exit status and the
# last line, which CI reads.
proc run {folder} {
    set status 0
    if {[catch {exec tclsh [file join $::root tests all.tcl] -suites $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test passing {a passing suite counts its cases} -body {
    run [file join $cases passing]
} -result {0 {2 passed, 0 failed}}

test load_error {a suite that fails to load counts as failed} -body {
    run [file join $cases load_error]
} -result {1 {0 passed, 1 failed}}

test no_summary {a suite that prints no summary counts as failed} -body {
    run [file join $cases no_summary]
} -result {1 {0 passed, 1 failed}}

test listed_miss {a listed miss is counted as a miss and does not fail} -body {
    set folder [file join $cases listed_miss]
    catch {exec tclsh [file join $::root tests all.tcl] -suites $folder 2>@1} output
    list [run $folder] [regexp {sums.test\s+1 passed, 0 failed, 1 listed misses} $output] \
        [regexp {sums.test five: two and two is four} $output]
} -result {{0 {1 passed, 0 failed}} 1 1}

test unlisted_failure {the same failure without its line in misses fails} -body {
    run [file join $cases unlisted_failure]
} -result {1 {1 passed, 1 failed}}

test folder_missing {a missing tests folder fails} -body {
    run [file join $cases absent]
} -result {1 {0 passed, 1 failed}}

test folder_empty {a folder without a suite fails} -body {
    run [file join $cases empty]
} -result {1 {0 passed, 1 failed}}

test usage {an unknown option is refused} -body {
    set status 0
    if {[catch {exec tclsh [file join $::root tests all.tcl] -bogus 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lindex [split $output \n] 0]
} -result {2 {usage: tclsh tests/all.tcl ?-suites FOLDER?}}

cleanupTests
