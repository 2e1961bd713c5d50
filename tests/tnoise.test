# ----------------------------------------------------------------------
# tnoise.test   the tnoise check, and the bench on a stand-in
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set check   [file join $root checks tnoise.tcl]
set scratch [file join $root build test tnoise]
file delete -force $scratch
file mkdir $scratch

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Writes a run log as the bench prints it. Each figure is a list of
# values, printed in order; an empty list leaves the figure out.
proc runlog {name sampled tracked} {
    set path [file join $::scratch $name.log]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle "value               =  8.883828e-01"
    foreach value $tracked { puts $handle "noise_uv = $value" }
    foreach value $sampled { puts $handle "tnoise_uv = $value" }
    close $handle
    return $path
}

# Exit status and first line of the check
proc check {path} {
    set status 0
    if {[catch {exec tclsh $::check $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

# ---------------------------------------------------------------- band

test band_low_inside {a ratio of 0.86 is met} -body {
    check [runlog low_inside 43 50]
} -result {0 {tnoise: tnoise_uv 43.00 uV, noise_uv 50.00 uV, ratio 0.860, met against 0.85 to 1.15}}

test band_low_outside {a ratio of 0.84 is missed} -body {
    check [runlog low_outside 42 50]
} -result {1 {tnoise: tnoise_uv 42.00 uV, noise_uv 50.00 uV, ratio 0.840, missed against 0.85 to 1.15}}

test band_high_inside {a ratio of 1.14 is met} -body {
    check [runlog high_inside 57 50]
} -result {0 {tnoise: tnoise_uv 57.00 uV, noise_uv 50.00 uV, ratio 1.140, met against 0.85 to 1.15}}

test band_high_outside {a ratio of 1.16 is missed} -body {
    check [runlog high_outside 58 50]
} -result {1 {tnoise: tnoise_uv 58.00 uV, noise_uv 50.00 uV, ratio 1.160, missed against 0.85 to 1.15}}

test last_figure {the last of several printed figures is judged} -body {
    check [runlog last {20 48} {30 50}]
} -match glob -result {0 {*ratio 0.960, met*}}

# ---------------------------------------------------------------- faulty logs

test log_missing {a missing run log fails} -body {
    check [file join $scratch absent.log]
} -match glob -result {2 {tnoise: no run log */absent.log}}

test figure_missing {a run log without either figure fails} -body {
    list [check [runlog no_sampled {} 50]] [check [runlog no_tracked 48 {}]]
} -match glob -result {{2 {tnoise: */no_sampled.log prints no tnoise_uv}} {2 {tnoise: */no_tracked.log prints no noise_uv}}}

test figure_garbled {a figure that is not a positive number fails} -body {
    set codes {}
    foreach value {nan inf -inf 4.8.1 48uV 0 -48} {
        lassign [check [runlog garbled [list $value] 50]] code message
        lappend codes $code [string match "*tnoise_uv '$value' is not a positive number" $message]
    }
    set codes
} -result {2 1 2 1 2 1 2 1 2 1 2 1 2 1}

# ---------------------------------------------------------------- bench on a stand-in

# Runs the bench on the stand-in as signoff would: the title line gives
# way to a header with the seed, vdd and the stand-in.
proc run_standin {} {
    set folder [file join $::scratch standin]
    file mkdir $folder
    set lines [split [slurp [file join $::root benches tnoise.sp]] \n]
    set text "* tnoise on a stand-in\n.option seed=1\n.param vdd=1.8\n"
    append text ".include [file join $::root tests cases tnoise_standin.spice]\n"
    append text [join [lrange $lines 1 end] \n]
    set handle [open [file join $folder run.sp] w]
    fconfigure $handle -encoding utf-8
    puts $handle $text
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    set log [file join $folder run.log]
    if {[regexp -line {^.*(Error|error:|too small).*$} [slurp $log] line]} {
        return -code error "ngspice: $line"
    }
    return $log
}

# An ideal switch samples kT/C, with C the 2 pF hold capacitor and the
# 50 fF load: 44.96 uV at 27 C. The 100 GHz top of the .noise sweep
# leaves out 0.2 % of it.
test standin_hand {the bench reads kT/C in track and carries it into the samples} -body {
    set log [run_standin]
    regexp -line {^noise_uv = (\S+)$} [slurp $log] -> tracked
    list [expr {abs($tracked / 44.96 - 1.0) <= 0.01}] [lindex [check $log] 0]
} -result {1 0}

cleanupTests
