# ----------------------------------------------------------------------
# noise_band.test   sampled noise against the hold node's kT/C
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set check   [file join $root checks noise_band.tcl]
set scratch [file join $root build test noise_band]
file delete -force $scratch
file mkdir $scratch

# Writes one run log a folder. Each entry is a list of name value pairs
# printed in order, as the noise bench prints its two sides.
proc runs {name folders} {
    set top [file join $::scratch $name]
    foreach {folder figures} $folders {
        file mkdir [file join $top $folder]
        set handle [open [file join $top $folder run.log] w]
        fconfigure $handle -encoding utf-8
        puts $handle "hold_cap_pf = 2.1"
        foreach {figure value} $figures { puts $handle "$figure = $value" }
        close $handle
    }
    return $top
}

# Both sides of one folder at the given ratios, on a 50 uV kT/C.
proc sides {p n} {
    return [list noise_uv [expr {50.0 * $p}] ktc_uv 50.0 noise_uv [expr {50.0 * $n}] ktc_uv 50.0]
}

# Returns the exit status and the last line printed.
proc status {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

proc check {top args} {
    return [status [list tclsh $::check $top 0.97 1.15 {*}$args]]
}

# ---------------------------------------------------------------- band ends

test low_inside {a ratio of 0.971 is inside the band} -body {
    lindex [check [runs low_in [list tt [sides 0.971 1.0]]] tt] 0
} -result 0

test low_outside {a ratio of 0.969 is below the band} -body {
    lindex [check [runs low_out [list tt [sides 0.969 1.0]]] tt] 0
} -result 1

test high_inside {a ratio of 1.149 is inside the band} -body {
    lindex [check [runs high_in [list tt [sides 1.0 1.149]]] tt] 0
} -result 0

test high_outside {a ratio of 1.151 is above the band} -body {
    lindex [check [runs high_out [list tt [sides 1.0 1.151]]] tt] 0
} -result 1

# ---------------------------------------------------------------- least and greatest

test least_first {the least ratio is found on the first side and folder} -body {
    lindex [check [runs least_first [list a [sides 0.98 1.0] b [sides 1.0 1.01]]] a b] 1
} -match glob -result {*least 0.980 at a side 1, greatest 1.010 at b side 2, met*}

test least_last {the least ratio is found on the last side and folder} -body {
    lindex [check [runs least_last [list a [sides 1.01 1.0] b [sides 1.0 0.98]]] a b] 1
} -match glob -result {*least 0.980 at b side 2, greatest 1.010 at a side 1, met*}

test greatest_pairs {each noise_uv is divided by its own side's ktc_uv} -body {
    set figures {noise_uv 50 ktc_uv 50 noise_uv 57 ktc_uv 50}
    lindex [check [runs pairs [list tt $figures]] tt] 1
} -match glob -result {*greatest 1.140 at tt side 2, met*}

# ---------------------------------------------------------------- inputs

test folder_missing {a folder without a run log fails} -body {
    check [runs missing [list tt [sides 1.0 1.0]]] tt ff_hot_high_temp_125
} -match glob -result {2 {noise_band: no run log */ff_hot_high_temp_125/run.log}}

test figure_missing {a run log without noise_uv fails} -body {
    check [runs absent [list tt {hold_cap_pf 2.1}]] tt
} -match glob -result {2 {noise_band: */tt/run.log prints no noise_uv}}

test ktc_missing {a noise_uv without its ktc_uv fails} -body {
    check [runs unpaired [list tt {noise_uv 50 ktc_uv 50 noise_uv 50}]] tt
} -match glob -result {2 {noise_band: *noise_uv 50.0 has no ktc_uv after it}}

test figure_garbled {a figure that is not a number fails} -body {
    check [runs garbled [list tt {noise_uv nan ktc_uv 50}]] tt
} -match glob -result {2 {noise_band: *noise_uv 'nan' is not a positive number}}

test figure_zero {a ktc_uv of zero fails} -body {
    check [runs zero [list tt {noise_uv 50 ktc_uv 0}]] tt
} -match glob -result {2 {noise_band: *ktc_uv '0' is not a positive number}}

test band_garbled {a band end that is not a number fails} -body {
    status [list tclsh $::check [runs band [list tt [sides 1.0 1.0]]] low 1.15 tt]
} -result {2 {noise_band: low end 'low' is not a positive number}}

cleanupTests
