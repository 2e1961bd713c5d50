# ----------------------------------------------------------------------
# all.tcl   runs the test suites and the CI sign-off runs
# ----------------------------------------------------------------------

# Usage: tclsh tests/all.tcl ?-suites FOLDER?
#
# With -suites only the suites of FOLDER run, against FOLDER/misses, and
# the sign-off runs and own checks are left out.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set suites tests
set suites_only 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "-suites"} {
    set suites [lindex $argv 1]
    set suites_only 1
} elseif {[llength $argv] != 0} {
    puts "usage: tclsh tests/all.tcl ?-suites FOLDER?"
    exit 2
}

# Configurations that CI signs off. One is added with the first bench
# that can run under it.
set configurations {
    signoff/plecta_prims.toml
    signoff/plecta_th.toml
}

set passed 0
set failed 0
set missed {}

# ---------------------------------------------------------------- listed misses

# Each line: suite test-name reason. A listed test that fails is shown
# and not counted as a failure; one that passes is reported so the line
# can be removed.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} { return $misses }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> suite name reason]} {
            puts "tests/misses: unreadable line '$line'"
            incr ::failed
            continue
        }
        dict set misses $suite $name $reason
    }
    close $handle
    return $misses
}

set misses [read_misses [file join $suites misses]]

# ---------------------------------------------------------------- tcltest suites

set logs [file join build log [expr {$suites_only ? "suites_[file tail $suites]" : "."}]]
file mkdir $logs
set found [lsort [glob -nocomplain -directory $suites *.test]]
if {![file isdirectory $suites]} {
    puts "no test folder $suites"
    incr failed
} elseif {[llength $found] == 0} {
    puts "no test suite in $suites"
    incr failed
}
foreach suite $found {
    set name [file tail $suite]
    set log [file join $logs $name.log]
    catch {exec tclsh $suite >& $log}
    set handle [open $log]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total good skipped bad]} {
        puts "$name: no tcltest summary (see $log)"
        puts [join [lrange [split $text \n] end-15 end] \n]
        incr failed
        continue
    }
    set failures [regexp -all -inline {==== (\S+) FAILED} $text]
    set counted 0
    foreach {- test} $failures {
        if {[dict exists $misses $name $test]} {
            lappend missed "$name $test: [dict get $misses $name $test]"
        } else {
            puts "$name: $test FAILED"
            incr counted
        }
    }
    if {[dict exists $misses $name]} {
        foreach test [dict keys [dict get $misses $name]] {
            if {[lsearch -exact $failures $test] < 0} {
                puts "$name: $test is listed as a miss but passed; remove it from tests/misses"
            }
        }
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped"
        incr failed $skipped
    }
    incr passed $good
    incr failed $counted
    puts [format "%-24s %3d passed, %d failed, %d listed misses" $name $good $counted \
        [expr {$bad - $counted}]]
}

if {$suites_only} {
    if {[llength $missed] > 0} {
        puts "\nlisted test misses:"
        foreach line $missed { puts "  $line" }
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# ---------------------------------------------------------------- sign-off

foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    set log build/log/signoff_$name.log
    puts "signoff run $configuration"
    catch {exec signoff run $configuration >& $log}
    set handle [open $log]
    fconfigure $handle -encoding utf-8
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts [join $lines \n]
    set verdict [lindex $lines end]
    if {[regexp {^SIGNOFF (PASS|OPEN) } $verdict]} {
        incr passed
    } else {
        incr failed
    }
}

# ---------------------------------------------------------------- stand-ins

# signoff gives a goal only the figures that a row reads, so the junction
# goal is read from the stress runs here (signoff/pending, plecta_th:goals).
set runs build/signoff/plecta_th/spec/stress
puts "stand-in for plecta_th's junction goal"
if {[catch {exec tclsh checks/stress_junction.tcl $runs 0.3 tt ss_cold_low ff_hot_high 2>@1} output]} {
    puts $output
    incr failed
} else {
    puts $output
    incr passed
}

# ---------------------------------------------------------------- own checks

# Checks of the project's own on the sign-off runs' figures, each under
# its key. A check that misses while its key stands in signoff/pending
# is open, not failed; one that is met while its key still stands there
# fails, so that the row is removed. A check that can't run fails.
proc pending_keys {path} {
    set keys {}
    if {![file exists $path]} { return $keys }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend keys [lindex [split $line] 0]
    }
    close $handle
    return $keys
}

set pending [pending_keys signoff/pending]
set noise_runs {tt_temp_125 ss_cold_low_temp_125 ff_hot_high_temp_125}
set own_checks [list \
    plecta:noise_band [list tclsh checks/noise_band.tcl build/signoff/plecta_th/spec/noise \
        0.97 1.15 {*}$noise_runs] \
]
foreach corner {tt ss_cold_low ff_hot_high} {
    lappend own_checks plecta:tnoise \
        [list tclsh checks/tnoise.tcl build/signoff/plecta_th.sim.tnoise/spec/tnoise/$corner/run.log]
}
lappend own_checks plecta:model_agreement [list tclsh checks/model_agreement.tcl]

# signoff run leaves out a bench that no row uses, so the transient
# noise bench is simulated on its own at the three CI corners. It runs
# on the schematic: it holds two ways of simulating the same noise
# against each other, and on the extracted netlist its 200 samples a
# corner would take about 25 minutes of CI's two cores.
puts "signoff sim signoff/plecta_th.toml tnoise --schematic"
if {[catch {exec signoff sim signoff/plecta_th.toml tnoise --schematic >& build/log/signoff_sim_tnoise.log}]} {
    puts "signoff sim of tnoise failed (see build/log/signoff_sim_tnoise.log)"
    incr failed
}

# Each check exits 1 on a miss and otherwise non-zero when it can't run.
foreach {key command} $own_checks {
    puts "own check $key"
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status -1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set status [lindex $code 2] }
    }
    puts [join [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"] \n]
    set listed [expr {$key in $pending}]
    if {$status == 0 && !$listed} {
        incr passed
    } elseif {$status == 0} {
        puts "$key is met but still stands in signoff/pending; remove the row"
        incr failed
    } elseif {$status == 1 && $listed} {
        puts "$key is open (signoff/pending)"
    } else {
        incr failed
    }
}

# ---------------------------------------------------------------- planted model fault

# A copy of the model with the pedestal's sign swapped must miss the
# pedestal figure of the agreement check.
puts "planted fault model_pedestal_sign"
set copy [file normalize build/fault/model_pedestal_sign]
file delete -force $copy
file mkdir $copy
file copy models $copy
set status -1
if {[catch {exec patch -d $copy -p1 -s < tests/faults/model_pedestal_sign.patch 2>@1} output]} {
    puts "the patch does not apply: $output"
} else {
    if {[catch {exec tclsh checks/model_agreement.tcl -va [file join $copy models plecta_th.va] \
            -figures pedestal -out [file join $copy run] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set status [lindex $code 2] }
    } else {
        set status 0
    }
    puts [join [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"] \n]
}
if {$status == 1 && [regexp -line {^pedestal.*missed} $output]} {
    puts "model_pedestal_sign caught by the pedestal figure"
    incr passed
} else {
    puts "model_pedestal_sign not caught"
    incr failed
}

# ---------------------------------------------------------------- open items

puts "\nsignoff/pending:"
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    fconfigure $handle -encoding utf-8
    puts [string trimright [read $handle]]
    close $handle
}
if {[llength $missed] > 0} {
    puts "\nlisted test misses:"
    foreach line $missed { puts "  $line" }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
