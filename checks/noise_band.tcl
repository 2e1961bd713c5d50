#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# noise_band.tcl   sampled noise against the hold node's kT/C
# ----------------------------------------------------------------------
#
# Usage: tclsh checks/noise_band.tcl RUNS LOW HIGH FOLDER ...
#
# Reads the noise bench's run.log in RUNS/FOLDER for every folder named.
# Each side prints noise_uv and then ktc_uv; the check pairs them in
# order. It exits 1 if a ratio noise_uv/ktc_uv lies outside LOW to HIGH,
# and 2 if a log, a figure or a pair is missing or garbled.

proc fail {message} {
    puts stderr "noise_band: $message"
    exit 2
}

proc number {text} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        return ""
    }
    return [expr {double($text)}]
}

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh checks/noise_band.tcl RUNS LOW HIGH FOLDER ..."
    exit 2
}
set folders [lassign $argv runs low high]
foreach name {low high} {
    set value [number [set $name]]
    if {$value eq "" || $value <= 0} { fail "$name end '[set $name]' is not a positive number" }
    set $name $value
}
if {$low >= $high} { fail "band $low to $high is empty" }

# ---------------------------------------------------------------- pairs

set least ""
set most ""
set line ""
foreach folder $folders {
    set path [file join $runs $folder run.log]
    if {![file readable $path]} { fail "no run log $path" }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    set figures [regexp -all -inline -line {^(noise_uv|ktc_uv)\s*=\s*(\S*)\s*$} $text]
    if {[llength $figures] == 0} { fail "$path prints no noise_uv" }
    set pairs {}
    set noise ""
    foreach {- name text} $figures {
        set value [number $text]
        if {$value eq "" || $value <= 0} { fail "$path: $name '$text' is not a positive number" }
        if {$name eq "noise_uv"} {
            if {$noise ne ""} { fail "$path: noise_uv $noise has no ktc_uv after it" }
            set noise $value
        } else {
            if {$noise eq ""} { fail "$path: ktc_uv $value has no noise_uv before it" }
            lappend pairs [list $noise $value]
            set noise ""
        }
    }
    if {$noise ne ""} { fail "$path: noise_uv $noise has no ktc_uv after it" }

    set side 0
    foreach pair $pairs {
        lassign $pair noise ktc
        set ratio [expr {$noise / $ktc}]
        set place "$folder side [incr side]"
        append line [format " %s %.3f" $place $ratio]
        if {$least eq "" || $ratio < [lindex $least 0]} { set least [list $ratio $place] }
        if {$most eq "" || $ratio > [lindex $most 0]} { set most [list $ratio $place] }
    }
}

# ---------------------------------------------------------------- verdict

set met [expr {[lindex $least 0] >= $low && [lindex $most 0] <= $high}]
puts [format "noise_uv/ktc_uv:%s; least %.3f at %s, greatest %.3f at %s, %s against %s to %s" \
    $line [lindex $least 0] [lindex $least 1] [lindex $most 0] [lindex $most 1] \
    [expr {$met ? "met" : "missed"}] $low $high]
exit [expr {$met ? 0 : 1}]
