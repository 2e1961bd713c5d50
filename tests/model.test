# ----------------------------------------------------------------------
# model.test   the Verilog-A model of plecta_th against hand figures
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set model   [file join $root models plecta_th.va]
set values  [file join $root models plecta_th_params.va]
set cases   [file join $root tests cases model]
set scratch [file join $root build test model]
set osdi    [file join $scratch plecta_th.osdi]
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

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Every corner's parameters as a dictionary of name to value. The file
# holds one declaration a line besides comments and blank lines.
proc read_params {path} {
    if {![file exists $path]} { error "no parameter file $path" }
    set params [dict create]
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} { continue }
        if {![regexp {^parameter\s+real\s+(\w+)\s*=\s*(\S+)\s*;$} $line -> name value]
                || ![string is double -strict $value]} {
            error "garbled line '$line'"
        }
        if {[dict exists $params $name]} { error "$name is declared twice" }
        dict set params $name $value
    }
    foreach corner {0 1 2} {
        foreach quantity {ron0 ron1 ron2 ron3 ped0 ped1 ped2 chold cft qsup} {
            if {![dict exists $params ${quantity}_c$corner]} {
                error "no parameter ${quantity}_c$corner"
            }
        }
    }
    return $params
}

# Runs a deck of tests/cases/model on the given library in its own run
# folder and returns the figures it prints. A figure that ngspice did
# not print is an error, with ngspice's first error line.
proc simulate {deck library folder names} {
    set load "pre_osdi plecta_th.osdi"
    set text [slurp [file join $::cases $deck.sp]]
    if {[string first $load $text] < 0} { error "$deck.sp has no line '$load'" }
    set run [file join $::scratch $folder]
    write_text [file join $run run.sp] [string map [list $load "pre_osdi $library"] $text]

    set here [pwd]
    cd $run
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    set log [slurp [file join $run run.log]]

    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            set reason ""
            regexp -line {^.*Error.*$} $log reason
            error "ngspice printed no figure $name in $folder/run.log: $reason"
        }
    }
    return $figures
}

# One figure of a deck run on the compiled model. Each deck runs once.
array set runs {}
set deck_figures {
    noise    {noise_uv}
    pedestal {pedestal_p_mv pedestal_n_mv pedestal_high_mv pedestal_low_mv}
    ron      {ron_mid_ohm ron_high_ohm ron_ff_mid_ohm ron_ff_high_ohm
              ron_tt2_mid_ohm ron_tt2_high_ohm ron_clamp_mid_ohm ron_clamp_high_ohm}
    supply   {supply_ua}
}

proc figure {deck name} {
    if {![info exists ::runs($deck)]} {
        set status [catch {simulate $deck $::osdi $deck [dict get $::deck_figures $deck]} result]
        set ::runs($deck) [list $status $result]
    }
    lassign $::runs($deck) status result
    if {$status} { error $result }
    return [dict get $result $name]
}

# ok, or both figures when they differ by more than the fraction
proc agree {measured hand fraction} {
    if {abs($measured - $hand) <= $fraction * abs($hand)} { return ok }
    return "measured $measured, hand $hand"
}

proc param {name} {
    if {![dict exists $::params $name]} { error "no parameter $name" }
    dict get $::params $name
}

# On-resistance at an input voltage, as the model computes it
proc ron_hand {ron0 ron1 ron2 ron3 volts} {
    set x [expr {$volts - 0.9}]
    expr {max($ron0 + $ron1 * $x + $ron2 * $x**2 + $ron3 * $x**3, 0.1 * $ron0)}
}

proc ron_corner {corner volts} {
    ron_hand [param ron0_c$corner] [param ron1_c$corner] [param ron2_c$corner] \
        [param ron3_c$corner] $volts
}

proc pedestal_hand {volts} {
    set x [expr {$volts - 0.9}]
    expr {1000.0 * ([param ped0_c0] + [param ped1_c0] * $x + [param ped2_c0] * $x**2)}
}

# ---------------------------------------------------------------- build

# A parameter file that can't be read leaves no hand figure, so every
# test against one fails as well as params_file.
if {[catch {read_params $values} params]} { set params [dict create] }

set compiled [catch {exec openvaf -o $osdi $model 2>@1} compile_log]

test compile {openvaf compiles the model} -body {
    if {$compiled || ![file exists $osdi]} { return $compile_log }
    return ok
} -result ok

test params_file {the parameter file declares every corner's ten values} -body {
    dict size [read_params $values]
} -result 30

test params_missing {a missing parameter file is refused} -body {
    read_params [file join $scratch absent.va]
} -returnCodes error -match glob -result {no parameter file */absent.va}

# A file of its own, so that the case holds whatever the project's file
# contains.
test params_garbled {a garbled value or a missing declaration is refused} -body {
    set text ""
    foreach corner {0 1 2} {
        foreach quantity {ron0 ron1 ron2 ron3 ped0 ped1 ped2 chold cft qsup} {
            append text [format "parameter real %-8s = 1.0;\n" ${quantity}_c$corner]
        }
    }
    set whole [write_text [file join $scratch whole.va] $text]
    set garbled [write_text [file join $scratch garbled.va] \
        [string map {{ron0_c1  = 1.0;} {ron0_c1  = 1.0.0;}} $text]]
    set short [write_text [file join $scratch short.va] \
        [string map {{parameter real qsup_c2  = 1.0;} {}} $text]]
    list [dict size [read_params $whole]] \
        [catch {read_params $garbled} message] $message \
        [catch {read_params $short} message] $message
} -result {30 1 {garbled line 'parameter real ron0_c1  = 1.0.0;'} 1 {no parameter qsup_c2}}

# ---------------------------------------------------------------- noise

# kT/C at 125 C of the hold capacitor and the 50 fF load. The switch's
# pole lies near 0.9 GHz, so the 100 GHz top of the sweep leaves out
# 0.3 % of it.
test noise_hand {track-mode noise is kT/C of chold and the load within 1 %} -body {
    set hand [expr {1e6 * sqrt(1.380649e-23 * 398.15 / ([param chold_c0] + 50e-15))}]
    agree [figure noise noise_uv] $hand 0.01
} -result ok

# ---------------------------------------------------------------- pedestal

test pedestal_hand {held minus tracked at mid-scale is ped0 within 2 %} -body {
    set hand [expr {1000.0 * [param ped0_c0]}]
    list [agree [figure pedestal pedestal_p_mv] $hand 0.02] \
        [agree [figure pedestal pedestal_n_mv] $hand 0.02]
} -result {ok ok}

test pedestal_polynomial {at 1.2 V and 0.6 V the pedestal follows its polynomial within 1 %} -body {
    list [agree [figure pedestal pedestal_high_mv] [pedestal_hand 1.2] 0.01] \
        [agree [figure pedestal pedestal_low_mv] [pedestal_hand 0.6] 0.01]
} -result {ok ok}

# ---------------------------------------------------------------- on-resistance

test ron_hand {the on-resistance at 0.9 V and 1.2 V is the polynomial within 1 %} -body {
    list [agree [figure ron ron_mid_ohm] [param ron0_c0] 0.01] \
        [agree [figure ron ron_high_ohm] [ron_corner 0 1.2] 0.01]
} -result {ok ok}

test ron_clamp {a polynomial below a tenth of ron0 is held there} -body {
    list [agree [figure ron ron_clamp_mid_ohm] [param ron0_c0] 0.01] \
        [agree [figure ron ron_clamp_high_ohm] [expr {0.1 * [param ron0_c0]}] 0.01]
} -result {ok ok}

# ---------------------------------------------------------------- corners

# The deck sets ron0_c2 to 60 ohm and ron3_c2 to 100 ohm/V^3 on two
# models, of which only one selects corner 2.
test corner_override {an override of corner 2 shows in corner 2 only} -body {
    set ff [list 60.0 [param ron1_c2] [param ron2_c2] 100.0]
    list [agree [figure ron ron_ff_mid_ohm] 60.0 0.01] \
        [agree [figure ron ron_ff_high_ohm] [ron_hand {*}$ff 1.2] 0.01] \
        [agree [figure ron ron_tt2_mid_ohm] [ron_corner 0 0.9] 0.01] \
        [agree [figure ron ron_tt2_high_ohm] [ron_corner 0 1.2] 0.01]
} -result {ok ok ok ok}

# ---------------------------------------------------------------- supply

test supply_hand {the supply draws qsup each 100 ns period within 2 %} -body {
    agree [figure supply supply_ua] [expr {1e6 * [param qsup_c0] * 10e6}] 0.02
} -result ok

# ---------------------------------------------------------------- missing library

test missing_osdi {a library that isn't there leaves no figure and fails} -body {
    simulate ron [file join $scratch absent plecta_th.osdi] missing_osdi [dict get $deck_figures ron]
} -returnCodes error -match glob -result {ngspice printed no figure ron_mid_ohm in missing_osdi/run.log: Error opening osdi lib*}

cleanupTests
