# ----------------------------------------------------------------------
# rc_noise.test   noise at the port and across the hold capacitor
# ----------------------------------------------------------------------
#
# study/rc_noise/held_noise.tcl on the stand-in of tests/cases/rc_noise,
# against hand figures, and its refusals.

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set script  [file join $root study rc_noise held_noise.tcl]
set cases   [file join $root tests cases rc_noise]
set scratch [file join $root build test rc_noise]
file delete -force $scratch
file mkdir $scratch
source $script

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit status and output of the script on a run folder, without the
# line that exec adds when the script exits non-zero.
proc run_script {run name} {
    set status 0
    if {[catch {exec tclsh $::script $run [file join $::scratch $name] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A run folder like the stand-in's, with its cells edited by a map.
proc edited_run {name map} {
    set folder [file join $::scratch $name.in]
    write_text [file join $folder run.sp] [slurp [file join $::cases run.sp]]
    write_text [file join $folder cells.spice] \
        [string map $map [slurp [file join $::cases cells.spice]]]
    return $folder
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "" }
    return $value
}

proc within {value expected fraction} {
    expr {$value ne "" && abs($value - $expected) <= $fraction * $expected}
}

# Hand figures at 125 C: kT/C of the two 1 pF units together, kT/C of
# the 50 fF load over the whole band, and to 100 GHz kT/C of the units
# with 4kTRf of the 2.5 ohm (5 ohm in parallel with 5 ohm) between the
# port and the units, whose pole with the load lies at 1.3 THz.
set kt [expr {1.380649e-23 * 398.15}]
set hand_held [expr {1e6 * sqrt($kt / 2e-12)}]
set hand_load [expr {1e6 * sqrt($kt / 50e-15)}]
set hand_port [expr {1e6 * sqrt($kt / 2.05e-12 + 4 * $kt * 2.5 * 1e11)}]

# ---------------------------------------------------------------- stand-in

set standin [run_script $cases standin]

test standin_runs {the stand-in gives every figure} -body {
    lassign $standin status output
    list $status [figure $output units] [expr {[figure $output held_uv_100g] ne ""}]
} -result {0 2 1}

test held_hand {the mean of the two units to 100 THz is kT/C of 2 pF within 1 %} -body {
    within [figure [lindex $standin 1] held_uv_100t] $hand_held 0.01
} -result 1

test held_band {to 100 GHz the units lose under 2 %} -body {
    within [figure [lindex $standin 1] held_uv_100g] $hand_held 0.02
} -result 1

test port_whole_band {the port to 100 THz is kT/C of its 50 fF load within 1 %} -body {
    within [figure [lindex $standin 1] port_uv_100t] $hand_load 0.01
} -result 1

test port_hundred_gigahertz {the port to 100 GHz is kT/C and 4kTRf within 3 %} -body {
    within [figure [lindex $standin 1] port_uv_100g] $hand_port 0.03
} -result 1

test load_by_hand {the printed kT/C of the load is the hand figure within 0.1 %} -body {
    within [figure [lindex $standin 1] load_ktc_uv] $hand_load 0.001
} -result 1

# ---------------------------------------------------------------- units and nodes

test units_rc_pieces {the units on voutp are found by its rc pieces} -body {
    held::units [slurp [file join $cases cells.spice]] voutp
} -result {{voutp__a vss} {voutp__c vss}}

test units_port {the units on voutn are found by the port itself} -body {
    held::units [slurp [file join $cases cells.spice]] voutn
} -result {{voutn vss} {voutn vss}}

test node_port {a port of plecta_th is the net that xdut connects to it} -body {
    set deck [slurp [file join $cases run.sp]]
    set ports [held::ports [slurp [file join $cases cells.spice]]]
    list [held::node $deck $ports voutp] [held::node $deck $ports voutp__a]
} -result {voutp xdut.voutp__a}

test load_value {the load is read with its suffix} -body {
    held::load [slurp [file join $cases run.sp]] voutp
} -result 5e-14

# ---------------------------------------------------------------- refusals

test missing_run {a run folder that isn't there fails} -body {
    lindex [run_script [file join $scratch nothing] missing] 0
} -result 1

test garbled_unit {a MiM line with one node fails} -body {
    set run [edited_run garbled {{X2 voutp__c vss sky130} {X2 voutp__c sky130}}]
    run_script $run garbled
} -match glob -result {1 {held_noise: MiM line with 1 nodes: X2 voutp__c sky130*}}

test no_unit {a netlist with no unit on voutp fails} -body {
    set run [edited_run no_unit {{X1 voutp__a} {X1 other} {X2 voutp__c} {X2 other}}]
    run_script $run no_unit
} -result {1 {held_noise: no MiM unit between voutp and vss in plecta_th}}

test no_subcircuit {a netlist without plecta_th fails} -body {
    set run [edited_run no_subcircuit {{.subckt plecta_th} {.subckt other_th}}]
    run_script $run no_subcircuit
} -result {1 {held_noise: no subcircuit plecta_th}}

test no_control {a deck without a control block fails} -body {
    held::deck "* deck\n.end\n" {{voutp vss}} {voutp vss}
} -returnCodes error -result {the deck has no control block}

test no_load {a deck without a load on voutp fails} -body {
    held::load "* deck\nclp voutn 0 50f\n" voutp
} -returnCodes error -result {no load capacitor on voutp in the deck}

test missing_figure {a log without a figure fails} -body {
    held::parse "kelvin = 398.15\nport_uv_100g = 88.8\n" {kelvin port_uv_100g held_uv_100g}
} -returnCodes error -result {ngspice printed no figure held_uv_100g}

test garbled_figure {a log with a garbled figure fails} -body {
    held::parse "kelvin = 398.15\nport_uv_100g = 8.8.8\n" {kelvin port_uv_100g}
} -returnCodes error -result {ngspice printed no figure port_uv_100g}

test failed_simulation {a cell that ngspice can't read leaves no figure and fails} -body {
    set run [edited_run unknown_model {{rsw vinp voutp__a 100} {qsw vinp voutp__a nomodel}}]
    lindex [run_script $run unknown_model] 0
} -result 1

cleanupTests
