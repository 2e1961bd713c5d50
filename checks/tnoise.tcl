#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# tnoise.tcl   transient sampled noise against the .noise figure
# ----------------------------------------------------------------------
#
# Usage: tclsh checks/tnoise.tcl RUN_LOG
#
# Takes the last tnoise_uv and noise_uv that the tnoise bench printed.
# Exits 1 when their ratio lies outside the band, and 2 when the log or
# a figure is missing or garbled.

set tolerance 0.15

proc fail {message} {
    puts stderr "tnoise: $message"
    exit 2
}

# Positive finite number, else ""
proc number {text} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        return ""
    }
    set value [expr {double($text)}]
    if {$value <= 0.0} { return "" }
    return $value
}

proc figure {text name path} {
    set found [regexp -all -inline -line "^${name}\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $found] == 0} { fail "$path prints no $name" }
    set printed [lindex $found end]
    set value [number $printed]
    if {$value eq ""} { fail "$path: $name '$printed' is not a positive number" }
    return $value
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh checks/tnoise.tcl RUN_LOG"
    exit 2
}
set path [lindex $argv 0]
if {![file isfile $path] || ![file readable $path]} { fail "no run log $path" }
set handle [open $path]
fconfigure $handle -encoding utf-8
set text [read $handle]
close $handle

set sampled [figure $text tnoise_uv $path]
set tracked [figure $text noise_uv $path]

set ratio [expr {$sampled / $tracked}]
set verdict [expr {abs($ratio - 1.0) <= $tolerance ? "met" : "missed"}]
puts [format "tnoise: tnoise_uv %.2f uV, noise_uv %.2f uV, ratio %.3f, %s against %.2f to %.2f" \
    $sampled $tracked $ratio $verdict [expr {1.0 - $tolerance}] [expr {1.0 + $tolerance}]]
exit [expr {$verdict eq "met" ? 0 : 1}]
