#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# cfe_sizes.tcl   sizes and budgets of the charge front end, plecta_cfe
# ----------------------------------------------------------------------
#
# Takes the charge front end's specification (architecture section 6
# and its limits), the MiM relation of sizing/sampling.tcl and the
# kit's device figures (sizing/devices.tcl) and writes the reference
# array and switch sizes with first-order budgets to a Tcl file.
#
# Usage: tclsh sizing/cfe_sizes.tcl OUT
#
# The estimates choose sizes; the block's benches sign it off.

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require plecta::sizing
namespace import plecta::sizing::*
source [file join $here devices.tcl]

namespace eval plecta::cfe {
    variable root [file dirname $here]

    variable spec {
        unit_f            100e-15
        bits              5
        sensor_units      16
        vdd_v             1.8
        excite_hz         1e6
        nonoverlap_s      2e-9
        settle_after_s    20e-9
        settle_error      0.001
        settle_load_f     3e-12
        balance_lsb       0.5
        supply_a          20e-6
        area_um2          10000
    }

    variable choice {
        length_um         0.15
        ron_margin        1.5
        width_step_um     0.01
        minimum_width_um  0.42
        site_gap_um       4.15
        ring              1
        switch_area_factor 2
        bottom_plate_share 0.05
    }
}

proc plecta::cfe::figure {corner key} {
    variable ::plecta::sizing::devices
    return [dict get $devices $corner $key]
}

proc plecta::cfe::corners {} {
    return {tt ss_cold_low ff_hot_high}
}

# Smallest width on the step grid, at least the minimum, whose
# on-resistance times the margin is at most the limit at every corner.
proc plecta::cfe::width_for {key limit_ohm} {
    variable choice
    set step [dict get $choice width_step_um]
    set width [dict get $choice minimum_width_um]
    foreach corner [corners] {
        set need [expr {[dict get $choice ron_margin] * [figure $corner $key] / $limit_ohm}]
        set width [expr {max($width, ceil($need / $step - 1e-9) * $step)}]
    }
    return [format %.2f $width]
}

proc plecta::cfe::worst_ron {key width} {
    set worst 0.0
    foreach corner [corners] {
        set worst [expr {max($worst, [figure $corner $key] / $width)}]
    }
    return $worst
}

# Sizes the block for the specification and the plan's choices, each
# key of overrides replacing one of either. Returns a dict.
proc plecta::cfe::size {{overrides {}}} {
    variable spec
    variable choice
    set saved [list $spec $choice]
    try {
        lassign [plecta::sizing::overridden cfe_sizes $spec $choice $overrides] spec choice
        return [compute]
    } finally {
        lassign $saved spec choice
    }
}

proc plecta::cfe::compute {} {
    variable spec
    variable choice
    set out [dict create]
    set vdd [dict get $spec vdd_v]

    # Reference array: binary groups of 100 fF units.
    set unit [dict get $spec unit_f]
    set bits [dict get $spec bits]
    set side [mim_side -capacitance_f $unit]
    set units [expr {(1 << $bits) - 1}]
    set groups {}
    for {set bit 0} {$bit < $bits} {incr bit} { lappend groups [expr {1 << $bit}] }
    set unit_nom [mim_capacitance -width_um $side -length_um $side]
    dict set out array [dict create unit_side_um $side unit_f $unit_nom units $units \
        groups [llength $groups] sensor_units [dict get $spec sensor_units] \
        lsb_c [expr {$unit_nom * $vdd}]]

    # Excitation: the drive plate settles to the error within the window
    # after the non-overlap, with the limits' 3 pF load.
    set window [expr {[dict get $spec settle_after_s] - [dict get $spec nonoverlap_s]}]
    set load [dict get $spec settle_load_f]
    set error_v [expr {[dict get $spec settle_error] * $vdd}]
    set limit [switch_resistance -step_v $vdd -error_v $error_v -time_s $window \
        -capacitance_f $load -source_ohm 0]
    set wn [width_for ron_nlow_w $limit]
    set wp [width_for ron_p15_w $limit]
    set rn [worst_ron ron_nlow_w $wn]
    set rp [worst_ron ron_p15_w $wp]
    set tau [expr {max($rn, $rp) * $load}]
    # The signed-off pfet pair 6/0.5 against the same limit.
    set r_signed [worst_ron ron_p50_w 6]
    dict set out excitation [dict create window_s $window load_f $load ron_limit_ohm $limit \
        nfet_w_um $wn pfet_w_um $wp l_um [dict get $choice length_um] \
        nfet_ron_ohm $rn pfet_ron_ohm $rp tau_s $tau \
        error_pct [expr {100.0 * exp(-$window / $tau)}] limit_pct [expr {100.0 * [dict get $spec settle_error]}] \
        pfet_6_0p5_ron_ohm $r_signed]

    # Reference switches: each group's pair settles its own group in the
    # same window. The unit's pair is sized for one unit and the others
    # scale with their weight, so every group has the same time constant.
    set unit_limit [switch_resistance -step_v $vdd -error_v $error_v -time_s $window \
        -capacitance_f [expr {$unit_nom * (1.0 + [dict get $choice bottom_plate_share])}] -source_ohm 0]
    set unit_n [width_for ron_nlow_w $unit_limit]
    set unit_p [width_for ron_p15_w $unit_limit]
    set widths {}
    foreach weight $groups {
        lappend widths [format %.2f [expr {$unit_n * $weight}]] [format %.2f [expr {$unit_p * $weight}]]
    }
    set group_tau 0.0
    set i 0
    foreach weight $groups {
        set wn_g [lindex $widths $i]
        set wp_g [lindex $widths [expr {$i + 1}]]
        set r [expr {max([worst_ron ron_nlow_w $wn_g], [worst_ron ron_p15_w $wp_g])}]
        set group_tau [expr {max($group_tau, $r * $weight * $unit_nom * \
            (1.0 + [dict get $choice bottom_plate_share]))}]
        incr i 2
    }
    set residue [expr {exp(-$window / $group_tau) * [lindex $groups end]}]
    if {$residue > [dict get $spec balance_lsb]} {
        error "cfe_sizes: the largest group's settling residue [format %.3g $residue] LSB is above\
            the [dict get $spec balance_lsb] LSB balance limit"
    }
    dict set out reference [dict create ron_limit_unit_ohm $unit_limit \
        unit_nfet_w_um $unit_n unit_pfet_w_um $unit_p widths_um $widths \
        tau_s $group_tau residue_lsb $residue balance_limit_lsb [dict get $spec balance_lsb]]

    # Supply at 1 MHz, code 16: the drive plate (sensor and 3 pF), the
    # 16-unit group and the switch gates, charged once a period.
    set sensor [expr {[dict get $spec sensor_units] * $unit_nom}]
    set gates [expr {[figure tt cgg_nlow_per_um] * ($wn + [lindex $widths 8]) + \
        [figure tt cgg_p15_per_um] * ($wp + [lindex $widths 9])}]
    set charge [expr {($sensor + $load + 16 * $unit_nom + $gates) * $vdd}]
    set current [expr {$charge * [dict get $spec excite_hz]}]
    dict set out supply [dict create charge_c $charge estimate_a $current \
        limit_a [dict get $spec supply_a] \
        margin_pct [expr {100.0 * (1.0 - $current / [dict get $spec supply_a])}]]

    # Area: the array in a square core of sites with its dummy ring at the
    # generator's pitch, and the switches, doubled for rings and wiring.
    set core [expr {int(ceil(sqrt($units)))}]
    set sites [expr {$core + 2 * [dict get $choice ring]}]
    set pitch [expr {$side + [dict get $choice site_gap_um]}]
    set array [expr {($sites * $pitch) ** 2}]
    set switches 0.0
    foreach width [concat [list $wn $wp] $widths] {
        set switches [expr {$switches + ($width + 2.5) * ([dict get $choice length_um] + 5.0)}]
    }
    set switches [expr {[dict get $choice switch_area_factor] * $switches}]
    set area [expr {$array + $switches}]
    dict set out area [dict create core_sites $core sites $sites array_um2 $array \
        switches_um2 $switches estimate_um2 $area limit_um2 [dict get $spec area_um2] \
        margin_pct [expr {100.0 * (1.0 - $area / [dict get $spec area_um2])}]]
    return $out
}

proc plecta::cfe::write {path result} {
    set text "# sizes.tcl   generated by sizing/cfe_sizes.tcl (make sizing); do not edit\n"
    append text "# Sizes of plecta_cfe and first-order estimates of its budgets; SI units\n"
    append text "# unless a key names its own (um, pct, lsb). The block's benches sign it off.\n"
    append text "# reference widths_um: nfet and pfet width of each group, weight 1 first.\n\n"
    append text "namespace eval plecta::cfe {\n"
    dict for {section entries} $result {
        append text "    variable $section {\n"
        dict for {key value} $entries {
            if {[llength $value] > 1} {
                append text "        $key [list $value]\n"
            } elseif {[string is double -strict $value]} {
                append text "        $key [format %.4g $value]\n"
            } else {
                append text "        $key [list $value]\n"
            }
        }
        append text "    }\n"
    }
    append text "}\n"
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/cfe_sizes.tcl OUT"
        exit 1
    }
    if {[catch {plecta::cfe::write [lindex $argv 0] [plecta::cfe::size]} message]} {
        puts stderr "cfe_sizes: $message"
        exit 1
    }
    puts "cfe_sizes: wrote [lindex $argv 0]"
}
