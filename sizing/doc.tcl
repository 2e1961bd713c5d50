#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# doc.tcl   writes doc/sizing.rst from the sizing code
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/doc.tcl OUT
#
# Recomputes the lecture's relations with sizing/sampling.tcl, prints
# them beside the slide values, and prints the block sizes and budgets
# that sizing/th_sizes.tcl and sizing/cfe_sizes.tcl compute from the
# device figures in sizing/devices.tcl.

set here [file dirname [file normalize [info script]]]
source [file join $here th_sizes.tcl]
source [file join $here cfe_sizes.tcl]

# ---------------------------------------------------------------- formatting

proc heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

# A grid table from a header row and data rows.
proc table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule "+"
    set head_rule "+"
    foreach width $widths {
        append rule "[string repeat - [expr {$width + 2}]]+"
        append head_rule "[string repeat = [expr {$width + 2}]]+"
    }
    set lines [list $rule]
    set line "|"
    foreach cell $header width $widths { append line " [format %-${width}s $cell] |" }
    lappend lines $line $head_rule
    foreach row $rows {
        set line "|"
        foreach cell $row width $widths { append line " [format %-${width}s $cell] |" }
        lappend lines $line $rule
    }
    return "[join $lines \n]\n\n"
}

proc f {format value} {
    return [format $format $value]
}

# ---------------------------------------------------------------- lecture

proc lecture_section {} {
    set text [heading "2. The lecture's relations recomputed" =]
    append text "Each relation is a procedure of sizing/sampling.tcl (package plecta::sizing). The\n"
    append text "slide values are those of the lecture \"EE247 Lecture 16: Data Converters, ADC Design\n"
    append text "(Sampling)\"; k is taken as 1.380649e-23 J/K.\n\n"
    set ktc [plecta::sizing::ktc_capacitance -bits 14 -full_scale_v 1]
    set ratio [plecta::sizing::settling_ratio -bits 14]
    set ratio_l [plecta::sizing::settling_ratio -bits 14 -form lecture]
    set r [plecta::sizing::settling_resistance -bits 14 -capacitance_f 13e-12 -rate_hz 100e6]
    set r_l [plecta::sizing::settling_resistance -bits 14 -capacitance_f 13e-12 -rate_hz 100e6 -form lecture]
    set slow [plecta::sizing::slow_feedthrough -overlap_f 1e-15 -capacitance_f 1e-12 \
        -input_v 0 -threshold_v 0.4 -low_v 0]
    set gain [plecta::sizing::slow_gain_error -overlap_f 1e-15 -capacitance_f 1e-12]
    set fast [plecta::sizing::fast_injection -width_um 10 -length_um 0.18 -oxide_f_um2 9e-15 \
        -overlap_f 1e-15 -capacitance_f 1e-12 -input_v 0 -threshold_v 0.4 -high_v 1.8 -low_v 0]
    set side1 [plecta::sizing::mim_side -capacitance_f 1e-12]
    set side01 [plecta::sizing::mim_side -capacitance_f 100e-15]
    set rows [list \
        [list "kT/C minimum, 12kT·2^(2B)/VFS², B = 14, 1 V, 300 K" "16, 17" "13 pF" \
            "[f %.2f [expr {$ktc * 1e12}]] pF"] \
        [list "settling ratio Ts/τ, B = 14" "29, 30" "19.4 (2B·ln2)" \
            "[f %.2f $ratio] (2(B+1)·ln2); [f %.2f $ratio_l] (2B·ln2)"] \
        [list "R limit, 13 pF, 100 MHz, half-period track" "30" "40 Ω" \
            "[f %.1f $r] Ω; [f %.1f $r_l] Ω with 2B·ln2"] \
        [list "slow-clock feedthrough, 10/0.18 on 1 pF, Vin = 0" "66, 67" "0.4 mV" \
            "[f %.4f [expr {$slow * 1e3}]] mV"] \
        [list "its gain error Cov/Cs" "67" "0.1 %" "[f %.2f [expr {$gain * 100}]] %"] \
        [list "fast-clock injection, channel term" "69, 70" "14.6 mV" \
            "[f %.2f [expr {[dict get $fast channel_v] * 1e3}]] mV"] \
        [list "fast-clock injection, overlap term" "69, 70" "1.8 mV" \
            "[f %.2f [expr {[dict get $fast overlap_v] * 1e3}]] mV"] \
        [list "fast-clock injection, total (a comparison, not a pass mark)" "70" "16.4 mV" \
            "[f %.2f [expr {[dict get $fast total_v] * 1e3}]] mV"] \
        [list "MiM unit side for 1 pF, ca·(w+0.15)·(l+0.15)" "(kit model)" "22.2 um" "$side1 um"] \
        [list "MiM unit side for 100 fF" "(kit model)" "6.9 um" "$side01 um"]]
    append text [table {Relation "Slides" "Slide value" "Recomputed"} $rows]

    append text [heading "2.1 Why the figures differ" -]
    append text "Settling. The lecture asks the output to settle to one LSB and writes Ts/τ ≥ 2B·ln2.\n"
    append text "Settling to half an LSB, the usual requirement that keeps the sampling error below the\n"
    append text "quantisation step, needs one more factor of two, 2(B+1)·ln2. With a half-period track\n"
    append text "the R limit is 1/(fs·ratio·C): [f %.1f $r] Ω against the slide's [f %.1f $r_l] Ω, which the slide\n"
    append text "rounds to 40 Ω.\n\n"
    append text "Fast-clock injection. The slide's channel term, 14.6 mV, is W·L·Cox·VH/(2Cs) with VH = 1.8 V,\n"
    append text "but the channel holds W·L·Cox·(VH − Vin − Vth) when the gate falls; with Vin = 0 and\n"
    append text "Vth = 0.4 V that is 1.4 V, which gives [f %.2f [expr {[dict get $fast channel_v] * 1e3}]] mV. The overlap term is the same in both.\n"
    append text "The recomputed total is reported beside the slide's and is not a pass mark.\n\n"
    append text "Slow-clock feedthrough. Cov/(Cov + Cs)·(Vin + Vth − VL) with Cov = 10 um × 0.1 fF/um.\n\n"
    append text "MiM side. The kit's model gives C = ca·(w + dw)·(l + dw) with ca and dw read from the\n"
    append text "capacitor parameter files under PDK_ROOT (ca = [plecta::sizing::mim_parameter sw_cap_mim_ca] F/um², dw = 0.15 um at the nominal\n"
    append text "corner); the side is rounded to the 0.01 um grid.\n\n"

    append text [heading "2.2 The minimum capacitance table" -]
    append text "The lecture's table (slide 17) recomputed at 300 K and at 290 K. The slide's figures match\n"
    append text "290 K; the 13 pF of slide 16 is the 300 K figure rounded. The copy of the slides reads 2.4 pF\n"
    append text "for B = 12 at 0.5 V, where the relation gives 3.2 pF at 290 K; the copy's figure is not\n"
    append text "reproduced.\n\n"
    set slide {1 {12 0.8 14 13 16 206 20 52,800} 0.5 {12 2.4 14 52 16 824 20 211,200}}
    set rows {}
    foreach v {1 0.5} {
        foreach b {12 14 16 20} {
            set c300 [plecta::sizing::ktc_capacitance -bits $b -full_scale_v $v -temperature_k 300]
            set c290 [plecta::sizing::ktc_capacitance -bits $b -full_scale_v $v -temperature_k 290]
            lappend rows [list $b "$v V" "[dict get $slide $v $b] pF" \
                "[f %.4g [expr {$c290 * 1e12}]] pF" "[f %.4g [expr {$c300 * 1e12}]] pF"]
        }
    }
    append text [table {B VFS "Slide 17" "290 K" "300 K"} $rows]
    return $text
}

# ---------------------------------------------------------------- devices

proc device_section {} {
    variable ::plecta::sizing::devices
    set text [heading "3. Device figures" =]
    append text "sizing/device_figures.tcl simulates the kit's transistors in ngspice with the model set\n"
    append text "that sign-off uses (libs.tech/combined), one thread a run, and writes sizing/devices.tcl.\n"
    append text "On-resistance is taken with 5 mV across the channel; capacitances per um of width.\n\n"
    set rows {}
    foreach corner {tt ss ff} {
        set entry [dict get $devices $corner]
        set m11 [dict get $entry ron_m11_w 0.9 1.0]
        lappend rows [list "$corner, [dict get $entry vdd] V, [dict get $entry temp] °C" \
            [f %.1f [expr {$m11 / 10}]] \
            [f %.3f [dict get $entry vth_m11 0.9]] \
            [f %.3f [expr {[dict get $entry cgg_on_per_um 0.9] * 1e15}]] \
            [f %.3f [expr {[dict get $entry cgd_off_per_um] * 1e15}]] \
            [f %.3f [expr {[dict get $entry cdb_off_per_um] * 1e15}]] \
            [f %.0f [dict get $entry ron_nlow_w]] [f %.0f [dict get $entry ron_p15_w]] \
            [f %.0f [dict get $entry ron_p50_w]]]
    }
    append text [table {Corner "M11 Ron, Ω" "Vth, V" "Cgg on, fF/um" "Cgd off, fF/um" "Cdb off, fF/um" \
        "nfet Ron·W, Ω·um" "pfet 0.15 Ron·W" "pfet 0.5 Ron·W"} $rows]
    append text "M11 is 10/0.15 with its source at 0.9 V, VGS = vdd and its body at vss. The nfet and pfet\n"
    append text "Ron·W figures are for a device pulling its node to vss or vdd with full gate drive. The\n"
    append text "model gives M11 no drain-source capacitance when off (below 1e-19 F at 10 um), so the\n"
    append text "hold-mode coupling is the layout's.\n\n"
    set mismatch [dict get $devices mismatch]
    append text "Mismatch: [dict get $mismatch pairs] pairs of 10/0.15 (two 5 um fingers a device) at the tt\n"
    append text "mismatch corner, seed [dict get $mismatch seed]: pair difference mean [f %.3f [dict get $mismatch pair_error_mean_pct]] %,\n"
    append text "sigma [f %.3f [dict get $mismatch pair_error_sigma_pct]] %, so 3 sigma [f %.2f [expr {3 * [dict get $mismatch pair_error_sigma_pct]}]] %; one device's\n"
    append text "sigma [f %.3f [dict get $mismatch device_sigma_pct]] %.\n\n"
    return $text
}

# ---------------------------------------------------------------- track-and-hold

proc th_section {result} {
    set text [heading "4. Track-and-hold, plecta_th" =]
    append text "sizing/th_sizes.tcl writes blocks/th/sizes.tcl. Each budget below is a first-order\n"
    append text "estimate used to choose sizes; the block's benches, not these figures, sign it off.\n\n"
    append text [heading "4.1 Sizes" -]
    set rows {}
    foreach row [dict get $result devices] {
        lassign $row name type w l role
        lappend rows [list $name $type $w $l $role]
    }
    append text [table {Device Type "W, um" "L, um" Role} $rows]
    set sizes [dict get $result sizes]
    append text "C3 = [f %.2f [expr {[dict get $sizes c3_f] * 1e12}]] pF, C1 = C2 = [f %.2f [expr {[dict get $sizes c1_f] * 1e12}]] pF, Cs = two 1 pF units a side\n"
    append text "(the MiM rows give each capacitor's drawn side).\n\n"
    append text "How each size is chosen:\n\n"
    set settling [dict get $result settling]
    append text "- M11, L = 0.15 um. The THD estimate (4.3) is far inside the limit at every width scanned,\n"
    append text "  so the width comes from settling: the worst on-resistance over the swing and the corners\n"
    append text "  is to keep the tracking time constant within a tenth of the settling budget, that is\n"
    append text "  Ron ≤ [f %.0f [dict get $settling ron_target_ohm]] Ω, leaving the rest of the budget for the gate rise and the fall of VGS while a\n"
    append text "  step's current flows (slide 51). The narrowest width that does it is rounded up to whole\n"
    append text "  5 um fingers of the switch pair.\n"
    append text "- C3: VGS = vdd·C3/(C3 + Cx) (slide 53) with C3/(C3 + Cx) ≥ 0.9 at every corner, where Cx is\n"
    append text "  M11's and M9's gate capacitance plus the junctions and wiring on the gate node, this last\n"
    append text "  part doubled for layout; in steps of 50 fF.\n"
    append text "- C1, C2: the doubler lifts M3's gate to vdd·(1 + C1/(C1 + Cload)) with the ratio at least\n"
    append text "  0.8, Cload (M3's gate, M1's and M2's junctions, wiring) doubled; at least 0.1 pF.\n"
    append text "- M8, M9 (gate rise), M12, M13 (gate fall) and M3, M4 (C3's recharge in hold) keep the\n"
    append text "  plan's 1 to 2 um; their time constants are checked in 4.2.\n\n"
    append text [heading "4.2 Budgets" -]
    set noise [dict get $result noise]
    set thd [dict get $result thd]
    set hold [dict get $result hold_step]
    set feed [dict get $result feedthrough]
    set supply [dict get $result supply]
    set area [dict get $result area]
    set gate [dict get $result gate]
    set boot [dict get $result bootstrap]
    set rows [list \
        [list settling "0.3 mV in the track" \
            "τ = [f %.2f [expr {[dict get $settling tau_s] * 1e9}]] ns against [f %.2f [expr {[dict get $settling tau_budget_s] * 1e9}]] ns (ln(1200/0.3) = [f %.2f [dict get $settling time_constants]] τ in 40 ns); Ron [f %.0f [dict get $settling ron_worst_ohm]] Ω against [f %.0f [dict get $settling ron_max_ohm]] Ω with 50 Ω source and [f %.3f [expr {[dict get $settling load_f] * 1e12}]] pF (cap high, 50 fF load)" \
            "[f %.1f [dict get $settling constants_available]] τ available"] \
        [list "gate rise" "3 ns (plan)" \
            "τ = [f %.0f [expr {[dict get $gate rise_tau_s] * 1e12}]] ps through M8 and M9 against [f %.0f [expr {[dict get $gate rise_limit_s] * 1e12}]] ps (1 % in 3 ns)" \
            "[f %.0f [expr {100 * (1 - [dict get $gate rise_tau_s] / [dict get $gate rise_limit_s])}]] %"] \
        [list "C3 recharge" "in the hold" \
            "τ = [f %.2f [expr {[dict get $gate recharge_tau_s] * 1e9}]] ns through M3 and M4 against [f %.2f [expr {[dict get $gate recharge_limit_s] * 1e9}]] ns (0.1 % in 53 ns)" \
            "[f %.0f [expr {100 * (1 - [dict get $gate recharge_tau_s] / [dict get $gate recharge_limit_s])}]] %"] \
        [list noise "60 uV at 125 °C" \
            "kT/C [f %.1f [expr {[dict get $noise ktc_v] * 1e6}]] uV at the cap-low corner ([f %.3f [expr {[dict get [dict get $result cs] low_f] * 1e12}]] pF), so all other noise ≤ [f %.1f [expr {[dict get $noise other_v] * 1e6}]] uV rms" \
            "[f %.1f [dict get $noise margin_pct]] %"] \
        [list "hold step" "1.5 mV, 3 sigma" \
            "pedestal [f %.2f [expr {[dict get $hold pedestal_v] * 1e3}]] mV a side at tt; 3·√2·[f %.2f [expr {[dict get $hold device_sigma] * 100}]] % of it = [f %.3f [expr {[dict get $hold estimate_v] * 1e3}]] mV" \
            "[f %.0f [dict get $hold margin_pct]] %"] \
        [list THD "−64 dBc" \
            "[f %.1f [dict get $thd estimate_dbc]] dBc (tracking lag [f %.1f [dict get $thd lag_dbc]], injection [f %.1f [dict get $thd injection_dbc]], turn-off delay [f %.1f [dict get $thd delay_dbc]]); C3/(C3 + Cx) ≥ [f %.3f [dict get $boot k_least]]" \
            "[f %.1f [dict get $thd margin_db]] dB"] \
        [list feedthrough "−55 dB" \
            "≤ [f %.2f [expr {[dict get $feed allowed_f] * 1e15}]] fF from input to hold node after cancellation; the model's M11 gives [f %.1g [dict get $feed device_cds_f]] F, so the allowance is the layout's" \
            "layout"] \
        [list supply "40 uA at tt" \
            "[f %.2f [expr {[dict get $supply estimate_a] * 1e6}]] uA (C3's loss to the gate node, the doubler's load at 2·vdd, C1 and C2 bottom plates, clocked gates; two sides at 10 MHz)" \
            "[f %.0f [dict get $supply margin_pct]] %"] \
        [list area "20,000 um²" \
            "[f %.0f [dict get $area estimate_um2]] um²: the signed-off array [f %.0f [dict get $area array_um2]] um² and two columns of [f %.0f [dict get $area column_um2]] um² (an estimate; no layout yet)" \
            "[f %.0f [dict get $area margin_pct]] %"]]
    append text [table {Figure Limit Estimate Margin} $rows]
    append text [heading "4.3 The THD estimate and the M11 scan" -]
    append text "The estimate takes the held value's error on each side at 64 phases of the full-scale\n"
    append text "4.53 MHz sine: the tracking lag (Ron(v) + 50 Ω)·(Cs + 50 fF)·dv/dt with Ron at the\n"
    append text "bootstrapped VGS, half the channel charge and the overlap step onto Cs, and the turn-off\n"
    append text "delay of a gate falling exponentially through M12 and M13 times dv/dt. The differential\n"
    append text "output's harmonics 2 to 9 give the THD. It leaves out the fall of VGS during a step\n"
    append text "(slide 51), the clock edge's own shape and mismatch between the sides, so it is a guide and\n"
    append text "not a prediction. The estimate moves in steps with C3's 50 fF steps, because the share of\n"
    append text "Cx that goes to ground sets how VGS falls with the input.\n\n"
    set rows {}
    foreach row [dict get $result m11_scan] {
        lassign $row w c3 ron thd
        lappend rows [list $w [f %.2f [expr {$c3 * 1e12}]] [f %.0f $ron] [f %.1f $thd]]
    }
    append text [table {"M11 W, um" "C3, pF" "worst Ron, Ω" "THD estimate, dBc"} $rows]
    return $text
}

# ---------------------------------------------------------------- charge front end

proc cfe_section {result} {
    set text [heading "5. Charge front end, plecta_cfe" =]
    append text "sizing/cfe_sizes.tcl writes blocks/cfe/sizes.tcl.\n\n"
    set array [dict get $result array]
    set exc [dict get $result excitation]
    set ref [dict get $result reference]
    set supply [dict get $result supply]
    set area [dict get $result area]
    append text "Reference array: [dict get $array units] units of [f %.1f [expr {[dict get $array unit_f] * 1e15}]] fF (side [dict get $array unit_side_um] um) in [dict get $array groups] binary groups;\n"
    append text "the sensor of the benches is [dict get $array sensor_units] units. One LSB is [f %.0f [expr {[dict get $array lsb_c] * 1e15}]] fC at 1.8 V.\n\n"
    append text "Excitation switches: the drive plate is to settle to 0.1 % of vdd within 18 ns (20 ns less\n"
    append text "the 2 ns non-overlap) into 3 pF, so Ron ≤ [f %.0f [dict get $exc ron_limit_ohm]] Ω; with a margin of 1.5 on Ron at every corner\n"
    append text "the nfet is [dict get $exc nfet_w_um]/[dict get $exc l_um] ([f %.0f [dict get $exc nfet_ron_ohm]] Ω worst) and the pfet [dict get $exc pfet_w_um]/[dict get $exc l_um] ([f %.0f [dict get $exc pfet_ron_ohm]] Ω worst),\n"
    append text "τ = [f %.2f [expr {[dict get $exc tau_s] * 1e9}]] ns and an error of [f %.4f [dict get $exc error_pct]] % at 18 ns. The pfet pair signed off in the\n"
    append text "primitive library at the plan's excitation size, 6/0.5, has [f %.0f [dict get $exc pfet_6_0p5_ron_ohm]] Ω at the worst corner,\n"
    append text "above the limit: the plan's size would not settle, and the pending list keeps the item\n"
    append text "until the charge front end is built with the sized switch.\n\n"
    set rows {}
    set weight 1
    foreach {wn wp} [dict get $ref widths_um] {
        lappend rows [list $weight $wn $wp]
        set weight [expr {$weight * 2}]
    }
    append text "Reference switches: each group's pair is scaled with its weight from the unit's, so every\n"
    append text "group has one time constant, [f %.2f [expr {[dict get $ref tau_s] * 1e9}]] ns with the bottom plate's 5 %; the 16-unit group's\n"
    append text "settling residue at 18 ns is [f %.2g [dict get $ref residue_lsb]] LSB against the 0.5 LSB charge-balance row.\n\n"
    append text [table {"Group weight" "nfet W, um" "pfet W, um"} $rows]
    set rows [list \
        [list supply "20 uA at tt" "[f %.1f [expr {[dict get $supply estimate_a] * 1e6}]] uA: sensor, 3 pF, the 16-unit group and the switch gates charged once a period at 1 MHz" "[f %.0f [dict get $supply margin_pct]] %"] \
        [list area "10,000 um² (stretch)" "[f %.0f [dict get $area estimate_um2]] um²: [dict get $area sites]×[dict get $area sites] sites ([dict get $area core_sites]×[dict get $area core_sites] core and a dummy ring) [f %.0f [dict get $area array_um2]] um² and switches [f %.0f [dict get $area switches_um2]] um² (an estimate)" "[f %.0f [dict get $area margin_pct]] %"]]
    append text [table {Figure Limit Estimate Margin} $rows]
    return $text
}

# ---------------------------------------------------------------- document

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/doc.tcl OUT"
    exit 1
}
if {[catch {
    set th [plecta::th::size]
    set cfe [plecta::cfe::size]
    set text ".. doc/sizing.rst is generated by sizing/doc.tcl (make sizing); do not edit.\n\n"
    append text "======================\nPlecta sizing\n======================\n\n"
    append text [heading "1. How this page is made" =]
    append text "``make sizing`` runs sizing/device_figures.tcl (ngspice, the kit's transistors at the three\n"
    append text "corners of the track-and-hold's limits and one mismatch run), then sizing/th_sizes.tcl and\n"
    append text "sizing/cfe_sizes.tcl, which write blocks/th/sizes.tcl and blocks/cfe/sizes.tcl, and then\n"
    append text "sizing/doc.tcl, which writes this page. All of them use the package plecta::sizing of\n"
    append text "sizing/sampling.tcl. tests/sizing.test regenerates the committed files and compares.\n\n"
    append text [lecture_section]
    append text [device_section]
    append text [th_section $th]
    append text [cfe_section $cfe]
    set handle [open [lindex $argv 0] w]
    puts -nonewline $handle $text
    close $handle
} message]} {
    puts stderr "doc: $message"
    exit 1
}
puts "doc: wrote [lindex $argv 0]"
