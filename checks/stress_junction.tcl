#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# stress_junction.tcl   junction forward bias from the stress runs
# ----------------------------------------------------------------------
#
# Usage: tclsh checks/stress_junction.tcl RUNS LIMIT CORNER ...
#
# Stands in for the junction goal of plecta_th.toml while the block has
# no layout: signoff then gives goals no bench figure. Reads the last
# "junction_v = X" of RUNS/CORNER/run.log for every corner named and
# fails if one is missing, garbled or above LIMIT volts.

proc fail {message} {
    puts stderr "stress_junction: $message"
    exit 1
}

proc number {text} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        return ""
    }
    return [expr {double($text)}]
}

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh checks/stress_junction.tcl RUNS LIMIT CORNER ..."
    exit 1
}
set corners [lassign $argv runs limit]
set limit [number $limit]
if {$limit eq ""} { fail "limit '[lindex $argv 1]' is not a number" }

set worst ""
set worst_corner ""
set line ""
foreach corner $corners {
    set path [file join $runs $corner run.log]
    if {![file readable $path]} { fail "no run log $path" }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    set found [regexp -all -inline -line {^junction_v\s*=\s*(\S*)\s*$} $text]
    if {[llength $found] == 0} { fail "$path prints no junction_v" }
    set value [number [lindex $found end]]
    if {$value eq ""} { fail "$path: junction_v '[lindex $found end]' is not a number" }

    append line [format " %s %.3f" $corner $value]
    if {$worst eq "" || $value > $worst} {
        set worst $value
        set worst_corner $corner
    }
}

set verdict [expr {$worst <= $limit ? "met" : "missed"}]
puts [format "junction_v:%s; worst %.3f V at %s, %s against at most %s V" \
    $line $worst $worst_corner $verdict $limit]
exit [expr {$verdict eq "met" ? 0 : 1}]
