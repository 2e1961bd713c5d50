#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# doc.tcl   writes doc/sizing.rst from the sizing code
# ----------------------------------------------------------------------
#
# Usage: tclsh sizing/doc.tcl OUT ?RUNDIR?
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
    set ca [plecta::sizing::mim_parameter sw_cap_mim_ca]
    set dw [f %.3g [expr {[plecta::sizing::mim_parameter sw_cap_mim_dw] * 1e6}]]
    set matching [plecta::sizing::global_parameter sw_mm_cmim]
    set rows [list \
        [list "kT/C minimum, 12kT\u00b72^(2B)/VFS\u00b2, B = 14, 1 V, 300 K" "16, 17" "13 pF" \
            "[f %.2f [expr {$ktc * 1e12}]] pF"] \
        [list "settling ratio Ts/\u03c4, B = 14" "29, 30" "19.4 (2B\u00b7ln2)" \
            "[f %.2f $ratio] (2(B+1)\u00b7ln2); [f %.2f $ratio_l] (2B\u00b7ln2)"] \
        [list "R limit, 13 pF, 100 MHz, half-period track" "30" "40 \u03a9" \
            "[f %.1f $r] \u03a9; [f %.1f $r_l] \u03a9 with 2B\u00b7ln2"] \
        [list "slow-clock feedthrough, 10/0.18 on 1 pF, Vin = 0" "66, 67" "0.4 mV" \
            "[f %.4f [expr {$slow * 1e3}]] mV"] \
        [list "its gain error Cov/Cs" "67" "0.1 %" "[f %.2f [expr {$gain * 100}]] %"] \
        [list "fast-clock injection, channel term" "69, 70" "14.6 mV" \
            "[f %.2f [expr {[dict get $fast channel_v] * 1e3}]] mV"] \
        [list "fast-clock injection, overlap term" "69, 70" "1.8 mV" \
            "[f %.2f [expr {[dict get $fast overlap_v] * 1e3}]] mV"] \
        [list "fast-clock injection, total (a comparison, not a pass mark)" "70" "16.4 mV" \
            "[f %.2f [expr {[dict get $fast total_v] * 1e3}]] mV"] \
        [list "MiM unit side for 1 pF, ca\u00b7(w+$dw)\u00b7(l+$dw)" "(kit model)" "22.2 um" "$side1 um"] \
        [list "MiM unit side for 100 fF" "(kit model)" "6.9 um" "$side01 um"]]
    append text [table {Relation "Slides" "Slide value" "Recomputed"} $rows]

    append text [heading "2.1 Why the figures differ" -]
    append text "Settling. The lecture asks the output to settle to one LSB and writes Ts/\u03c4 \u2265 2B\u00b7ln2.\n"
    append text "Settling to half an LSB, the usual requirement that keeps the sampling error below the\n"
    append text "quantisation step, needs one more factor of two, 2(B+1)\u00b7ln2. With a half-period track\n"
    append text "the R limit is 1/(fs\u00b7ratio\u00b7C): [f %.1f $r] \u03a9 against the slide's [f %.1f $r_l] \u03a9, which the slide\n"
    append text "rounds to 40 \u03a9.\n\n"
    append text "Fast-clock injection. The slide's channel term, 14.6 mV, is W\u00b7L\u00b7Cox\u00b7VH/(2Cs) with VH = 1.8 V,\n"
    append text "but the channel holds W\u00b7L\u00b7Cox\u00b7(VH \u2212 Vin \u2212 Vth) when the gate falls; with Vin = 0 and\n"
    append text "Vth = 0.4 V that is 1.4 V, which gives [f %.2f [expr {[dict get $fast channel_v] * 1e3}]] mV. The overlap term is the same in both.\n"
    append text "The recomputed total is reported beside the slide's and is not a pass mark.\n\n"
    append text "Slow-clock feedthrough. Cov/(Cov + Cs)\u00b7(Vin + Vth \u2212 VL) with Cov = 10 um \u00d7 0.1 fF/um.\n\n"
    append text "MiM side. The kit's model gives C = ca\u00b7(w + dw)\u00b7(l + dw) with ca and dw read from the\n"
    append text "capacitor parameter files under PDK_ROOT. At the nominal corner ca = $ca F/um\u00b2 and\n"
    append text "dw = $dw um. The side is rounded to the 0.01 um grid. The kit's matching constant for the\n"
    append text "MiM, also read from the kit, is $matching, so one unit's capacitance has a relative sigma of\n"
    append text "$matching/sqrt((w + dw)\u00b7(l + dw)) with the sides in um.\n\n"

    append text [heading "2.2 The minimum capacitance table" -]
    append text "The lecture's table (slide 17) is recomputed below at 300 K and at 290 K. The slide's\n"
    append text "figures match 290 K. The 13 pF that slide 17 gives for B = 14 at 1 V, and that the example\n"
    append text "of slide 30 uses, is also the 300 K figure rounded. The copy of the slides reads 2.4 pF for\n"
    append text "B = 12 at 0.5 V, where the relation gives 3.2 pF at 290 K, so the copy's figure is not\n"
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

    append text [heading "2.3 Plausible arguments" -]
    append text "Every physical argument of the package must lie in a range that is plausible for this\n"
    append text "kit, and a value outside it is refused with the argument's name and unit, so that a value\n"
    append text "given in the wrong unit (an oxide capacitance in fF/um\u00b2, say) cannot pass. The ranges are\n"
    append text "listed below.\n\n"
    set rows {}
    dict for {name range} $::plecta::sizing::ranges {
        lassign $range least greatest unit
        lappend rows [list "-$name" $least $greatest $unit]
    }
    append text [table {Argument Least Greatest Unit} $rows]
    return $text
}

# ---------------------------------------------------------------- devices

proc device_section {} {
    variable ::plecta::sizing::devices
    set text [heading "3. Device figures" =]
    append text "sizing/device_figures.tcl simulates the kit's transistors in ngspice with the model set\n"
    append text "that sign-off uses (libs.tech/combined), one thread a run, and writes sizing/devices.tcl.\n"
    append text "On-resistance is taken with 5 mV across the channel; capacitances per um of width.\n"
    append text "The first three corners are those of the limits. The last two, slow nfets at 125 \u00b0C and\n"
    append text "1.62 V, give M11 its highest on-resistance and are simulated for the sizing only.\n\n"
    set rows {}
    foreach corner $plecta::th::corner_names {
        set entry [dict get $devices $corner]
        set m11 [dict get $entry ron_m11_w 0.9 1.0]
        lappend rows [list "$corner, [dict get $entry vdd] V, [dict get $entry temp] \u00b0C" \
            [f %.1f [expr {$m11 / 10}]] \
            [f %.3f [dict get $entry vth_m11 0.9]] \
            [f %.3f [expr {[dict get $entry cgg_on_per_um 0.9] * 1e15}]] \
            [f %.3f [expr {[dict get $entry cgd_off_per_um] * 1e15}]] \
            [f %.3f [expr {[dict get $entry cdb_off_per_um] * 1e15}]] \
            [f %.0f [dict get $entry ron_nlow_w]] [f %.0f [dict get $entry ron_p15_w]] \
            [f %.0f [dict get $entry ron_p50_w]]]
    }
    append text [table {Corner "M11 Ron, \u03a9" "Vth, V" "Cgg on, fF/um" "Cgd off, fF/um" "Cdb off, fF/um" \
        "nfet Ron\u00b7W, \u03a9\u00b7um" "pfet 0.15 Ron\u00b7W" "pfet 0.5 Ron\u00b7W"} $rows]
    set cds 0.0
    foreach corner $plecta::th::corner_names {
        set cds [expr {max($cds, abs([dict get $devices $corner cds_off_per_um]) * 10)}]
    }
    append text "M11 is 10/0.15 with its source at 0.9 V, VGS = vdd and its body at vss. The nfet and pfet\n"
    append text "Ron\u00b7W figures are for a device pulling its node to vss or vdd with full gate drive. The\n"
    append text "model gives M11 almost no drain-source capacitance when off (at most [f %.1g $cds] F at 10 um),\n"
    append text "so the hold-mode coupling is the gate path of 4.4 and the layout's.\n\n"
    append text "The clock inverters (4.7) are sized from each device's edge resistance, the mean of VDS/ID\n"
    append text "at VDS = vdd and vdd/2 with full gate drive (nfet 1/0.15, pfet 2/0.15 with its body on its\n"
    append text "source). It is listed below with M11's on-resistance at 1.2 V in and VGS = 0.85\u00b7vdd, near\n"
    append text "its bootstrapped drive at the top of the swing, and with the threshold of the pfet 2/0.15,\n"
    append text "on, with its body on its source, which sets the charge M5 and M14 take from the gate (4.2).\n\n"
    set rows {}
    foreach corner $plecta::th::corner_names {
        set entry [dict get $devices $corner]
        lappend rows [list $corner [f %.0f [dict get $entry redge_n_w]] [f %.0f [dict get $entry redge_p_w]] \
            [f %.1f [expr {[dict get $entry ron_m11_w 1.2 0.85] / 10}]] [f %.3f [dict get $entry vth_p15]]]
    }
    append text [table {Corner "nfet edge R\u00b7W, \u03a9\u00b7um" "pfet edge R\u00b7W, \u03a9\u00b7um" "M11 Ron at 1.2 V in, \u03a9" \
        "pfet Vth magnitude, V"} $rows]

    set mismatch [dict get $devices mismatch]
    append text "Mismatch: [dict get $mismatch pairs] pairs of 10/0.15 (two 5 um fingers a device) at the tt\n"
    append text "mismatch corner, seed [dict get $mismatch seed]: pair difference mean [f %.3f [dict get $mismatch pair_error_mean_pct]] %,\n"
    append text "sigma [f %.3f [dict get $mismatch pair_error_sigma_pct]] %, so 3 sigma [f %.2f [expr {3 * [dict get $mismatch pair_error_sigma_pct]}]] %. One device's sigma is\n"
    append text "[f %.3f [dict get $mismatch device_sigma_pct]] %. The hold step (4.4) takes the pair figure.\n\n"
    return $text
}

# ---------------------------------------------------------------- track-and-hold

proc th_section {result} {
    set text [heading "4. Track-and-hold, plecta_th" =]
    append text "sizing/th_sizes.tcl writes blocks/th/sizes.tcl. Each budget below is a first-order\n"
    append text "estimate used to choose sizes. The block's benches, not these figures, sign it off.\n"
    append text "plecta::th::size takes a dict of values that replace the specification's or the plan's\n"
    append text "choices, and tests/sizing.test uses it to drive every refusal of the sizing just past its\n"
    append text "limit. The committed sizes come from the unchanged specification.\n\n"
    append text [heading "4.1 Sizes" -]
    append text "The sizes of one side and of the shared clock generator are listed below.\n\n"
    set rows {}
    foreach row [dict get $result devices] {
        lassign $row name type w l role
        lappend rows [list $name $type $w $l $role]
    }
    append text [table {Device Type "W, um" "L, um" Role} $rows]
    set sizes [dict get $result sizes]
    set cs [dict get $result cs]
    set settling [dict get $result settling]
    set boot [dict get $result bootstrap]
    append text "C3 = [f %.2f [expr {[dict get $sizes c3_f] * 1e12}]] pF, C4 = [f %.2f [expr {[dict get $sizes c4_f] * 1e12}]] pF, C1 = C2 = [f %.2f [expr {[dict get $sizes c1_f] * 1e12}]] pF, C5 = C6 = [f %.0f [expr {[dict get $sizes c5_f] * 1e15}]] fF\n"
    append text "and Cs is [dict get $cs units] units of 1 pF a side\n"
    append text "([f %.3f [expr {[dict get $cs nominal_f] * 1e12}]] pF drawn, [f %.3f [expr {[dict get $cs low_f] * 1e12}]] pF at cap low, [f %.3f [expr {[dict get $cs high_f] * 1e12}]] pF at cap high). The MiM rows give\n"
    append text "each capacitor's drawn side.\n\n"
    append text "Each size is chosen as follows.\n\n"
    append text "- M11, L = 0.15 um. The THD estimate (4.5) is far inside the limit at every width scanned,\n"
    append text "  so the width comes from settling. The worst on-resistance over the swing and the corners\n"
    append text "  is to keep the tracking time constant within a tenth of the settling budget, that is\n"
    append text "  Ron \u2264 [f %.0f [dict get $settling ron_target_ohm]] \u03a9. This leaves the rest of the budget for the gate rise and for the fall\n"
    append text "  of VGS while a step's current flows (slide 51 of the lecture). The width is the least\n"
    append text "  whole number of 5 um fingers of the switch pair that does it. The worst Ron is taken over\n"
    append text "  all five corners of section 3 and comes from [dict get $settling ron_worst_corner] (4.6).\n"
    append text "- C3. C3/(C3 + Cx) \u2265 0.9 at every corner, where Cx is the gate capacitance of M11, M9 and\n"
    append text "  M10 plus the junctions of M8 and M25 and the wiring on the gate node, this last part\n"
    append text "  doubled for layout. C3 is sized in steps of 50 fF.\n"
    append text "- C4. The first-order fall of C3's bottom at track start is at most [dict get $plecta::th::choice bottom_dip_v] V (4.8).\n"
    append text "- C1, C2, C5, C6. The pump ratio C1/(C1 + C5 + Cload) stays between\n"
    append text "  [dict get $plecta::th::choice doubler_k_minimum] and [dict get $plecta::th::choice doubler_k_maximum] at every corner, and M3 still charges C3's top to vdd in hold (4.9).\n"
    append text "- M15, M16 and M23, M24. The clkb and pump clock inverters are sized for their edges at\n"
    append text "  every corner (4.7).\n"
    append text "- M1 to M10, M12 to M14, M17 to M22 and M25. Their widths are choices of\n"
    append text "  sizing/th_sizes.tcl (m1_w_um to m25_w_um), one line each. The time constants of M8 and M9\n"
    append text "  (gate rise), M25, M13 and M12 (gate fall) and M3 and M4 (C3's recharge in hold) are\n"
    append text "  checked in 4.3, and those of M17 to M22 are given in 4.7.\n\n"

    append text [heading "4.2 Clock and bootstrapped gate drive" -]
    set clock [dict get $result clock]
    append text "The input settles while M11's gate is fully up, which is the track time less the gate's\n"
    append text "rise and one clock edge at each end. C3 recharges in the low time between the edges. Both\n"
    append text "follow from the specification's rate, track time and edge time as listed below.\n\n"
    append text [table {Quantity "Value, ns"} [list \
        [list "clock period" [f %.0f [expr {[dict get $clock period_s] * 1e9}]]] \
        [list "track (clk high)" [f %.0f [expr {[dict get $clock track_s] * 1e9}]]] \
        [list "clock edge" [f %.0f [expr {[dict get $clock edge_s] * 1e9}]]] \
        [list "settling window (track less two edges and the 3 ns gate rise)" [f %.0f [expr {[dict get $clock window_s] * 1e9}]]] \
        [list "hold (period less track and two edges)" [f %.0f [expr {[dict get $clock hold_s] * 1e9}]]]]]
    append text "In hold C3 is charged to vdd and the gate node is discharged to vss. In track C3 is\n"
    append text "placed across gate and source, and its charge is shared with the gate node. Charge\n"
    append text "conservation on the gate node gives\n\n"
    append text "    VGS = (C3\u00b7vdd \u2212 (Coff + Cgnd)\u00b7Vin + Cch\u00b7Vth(Vin) \u2212 Qp) / (C3 + Cx)\n\n"
    append text "where Cch is the channel part of the gate capacitance of M11, M9 and M10 (it forms only\n"
    append text "above threshold), Coff is their off-state gate capacitance, whose far side is at the input\n"
    append text "or at vss in both phases, and Cgnd is the junction and wiring capacitance to vss. The pfets\n"
    append text "M5 and M14 have their gates on the node. They are on in hold and give up their inversion\n"
    append text "charge as the gate passes vdd \u2212 Vtp, with Vtp the magnitude of their threshold, after which\n"
    append text "they carry almost none. They enter as that charge, Qp = Cgg\u00b7(vdd \u2212 Vtp) with their on-state\n"
    append text "Cgg, and not as part of Cx. The\n"
    append text "lecture's vdd\u00b7C3/(C3 + Cx) (slide 53) is the case Vin = 0 without threshold or pfets.\n"
    append text "At tt VGS is [f %.3f [dict get $boot vgs_tt_low_v]] V, [f %.3f [dict get $boot vgs_tt_mid_v]] V and [f %.3f [dict get $boot vgs_tt_high_v]] V at 0.6 V, 0.9 V and 1.2 V in, and the least over the swing and\n"
    append text "the corners is [f %.3f [dict get $boot vgs_least_v]] V. tests/sizing.test compares the expression with a transient\n"
    append text "run of the charge sharing at tt that contains M11, M9, M10, M5 and M14. Every on-resistance,\n"
    append text "the pedestal and the supply below take VGS from it. The rise, the fall and the dip of 4.8\n"
    append text "take the pfet gates as capacitance at their on-state figure instead.\n\n"

    append text [heading "4.3 Budgets" -]
    append text "The estimate of each budget is listed below against its limit.\n\n"
    set noise [dict get $result noise]
    set thd [dict get $result thd]
    set hold [dict get $result hold_step]
    set feed [dict get $result feedthrough]
    set supply [dict get $result supply]
    set area [dict get $result area]
    set gate [dict get $result gate]
    set clkb [dict get $result clkb]
    set pump [dict get $result pump_clk]
    set window_ns [f %.0f [expr {[dict get $settling window_s] * 1e9}]]
    set hold_ns [f %.0f [expr {[dict get $clock hold_s] * 1e9}]]
    set rows [list \
        [list settling "0.3 mV in the track" \
            "\u03c4 = [f %.2f [expr {[dict get $settling tau_s] * 1e9}]] ns against [f %.2f [expr {[dict get $settling tau_budget_s] * 1e9}]] ns (ln(1200/0.3) = [f %.2f [dict get $settling time_constants]] \u03c4 in $window_ns ns). Ron [f %.0f [dict get $settling ron_worst_ohm]] \u03a9 against [f %.0f [dict get $settling ron_max_ohm]] \u03a9 with 50 \u03a9 source and [f %.3f [expr {[dict get $settling load_f] * 1e12}]] pF (cap high, 50 fF load)" \
            "[f %.1f [dict get $settling constants_available]] \u03c4 available"] \
        [list "gate rise" "3 ns (plan)" \
            "\u03c4 = [f %.0f [expr {[dict get $gate rise_tau_s] * 1e12}]] ps through M8 and M9, M9 also charging C4, against [f %.0f [expr {[dict get $gate rise_limit_s] * 1e12}]] ps (1 % in 3 ns)" \
            "[f %.0f [expr {100 * (1 - [dict get $gate rise_tau_s] / [dict get $gate rise_limit_s])}]] %"] \
        [list "C3 recharge" "in the hold" \
            "\u03c4 = [f %.2f [expr {[dict get $gate recharge_tau_s] * 1e9}]] ns through M3 and M4, M4 also discharging C4, against [f %.2f [expr {[dict get $gate recharge_limit_s] * 1e9}]] ns (0.1 % in $hold_ns ns)" \
            "[f %.0f [expr {100 * (1 - [dict get $gate recharge_tau_s] / [dict get $gate recharge_limit_s])}]] %"] \
        [list "clkb edge" "0.25 ns (choice)" \
            "\u03c4 = [f %.0f [expr {[dict get $clkb tau_s] * 1e12}]] ps into [f %.0f [expr {[dict get $clkb load_f] * 1e15}]] fF through M15 [dict get $clkb nfet_w_um] um and M16 [dict get $clkb pfet_w_um] um (4.7)" \
            "[f %.0f [expr {100 * (1 - [dict get $clkb tau_s] / [dict get $clkb tau_limit_s])}]] %"] \
        [list "pump clock edge" "0.25 ns (choice)" \
            "\u03c4 = [f %.0f [expr {[dict get $pump tau_s] * 1e12}]] ps into [f %.0f [expr {[dict get $pump load_f] * 1e15}]] fF through M23 [dict get $pump nfet_w_um] um and M24 [dict get $pump pfet_w_um] um (4.7)" \
            "[f %.0f [expr {100 * (1 - [dict get $pump tau_s] / [dict get $pump tau_limit_s])}]] %"] \
        [list noise "60 uV at 125 \u00b0C" \
            "kT/C [f %.1f [expr {[dict get $noise ktc_v] * 1e6}]] uV at the cap-low corner ([f %.3f [expr {[dict get $cs low_f] * 1e12}]] pF), so all other noise \u2264 [f %.1f [expr {[dict get $noise other_v] * 1e6}]] uV rms" \
            "[f %.1f [dict get $noise margin_pct]] %"] \
        [list "hold step" "1.5 mV, 3 sigma" \
            "[f %.3f [expr {[dict get $hold estimate_v] * 1e3}]] mV, 3 sigma of the difference of the sides' pedestals ([f %.2f [expr {[dict get $hold pedestal_v] * 1e3}]] mV at tt). Sigma is [f %.2f [dict get $hold sigma_pct]] % of the pedestal against the plan's [f %.0f [dict get $hold plan_sigma_pct]] % (4.4)" \
            "[f %.0f [dict get $hold margin_pct]] %"] \
        [list THD "\u221264 dBc" \
            "[f %.1f [dict get $thd estimate_dbc]] dBc (tracking lag [f %.1f [dict get $thd lag_dbc]], injection [f %.1f [dict get $thd injection_dbc]], turn-off delay [f %.1f [dict get $thd delay_dbc]]) with C3/(C3 + Cx) \u2265 [f %.3f [dict get $boot k_least]]" \
            "[f %.1f [dict get $thd margin_db]] dB"] \
        [list feedthrough "\u221255 dB" \
            "[f %.2g [dict get $feed estimate_f]] F ([f %.0f [dict get $feed estimate_db]] dB) from input to hold node after the dummy, against [f %.2f [expr {[dict get $feed allowed_f] * 1e15}]] fF at cap low (4.4). Wiring is not estimated" \
            "[f %.0f [dict get $feed margin_db]] dB"] \
        [list supply "40 uA at tt" \
            "[f %.2f [expr {[dict get $supply estimate_a] * 1e6}]] uA from vdd at 10 MHz: per side C3's recharge from VGS at mid-scale to vdd, both pump nodes' loads with C5 and C6 at 2\u00b7vdd and the gates of M1, M2, M5, M8 and M10 ([f %.0f [expr {[dict get $supply side_charge_c] * 1e15}]] fC a cycle), the clkb net ([f %.0f [expr {[dict get $supply clkb_charge_c] * 1e15}]] fC) and clkd, the NAND's output and the pump clock ([f %.0f [expr {[dict get $supply clock_charge_c] * 1e15}]] fC). C4 is charged to the input through M9, so its [f %.0f [expr {[dict get $supply input_charge_c] * 1e15}]] fC a cycle ([f %.2f [expr {[dict get $supply input_a] * 1e6}]] uA at mid-scale) is drawn from each input, not from vdd. Crowbar current is not estimated" \
            "[f %.0f [dict get $supply margin_pct]] %"] \
        [list area "20,000 um\u00b2" \
            "[f %.0f [dict get $area estimate_um2]] um\u00b2, the library cells' own [f %.0f [dict get $area cells_um2]] um\u00b2 with the routing allowance and the array's clearance (4.10). An estimate, no layout yet" \
            "[f %.0f [dict get $area margin_pct]] %"]]
    append text [table {Figure Limit Estimate Margin} $rows]

    append text [heading "4.4 Hold step and feedthrough" -]
    append text "Each side's pedestal is half of M11's channel charge and the overlap charge of the gate's\n"
    append text "whole fall from vin + VGS to vss, over Cs. This is the fast-clock case of slide 69, because\n"
    append text "the bootstrapped gate falls in about 0.3 ns, no slower than the tracking time constant. It\n"
    append text "leaves out the input's dip through the source resistance at the sampling edge (slide 71\n"
    append text "names source impedance among the causes), which the hold-step bench includes.\n\n"
    append text "The pedestal of each side cancels in the differential output up to the mismatch of the\n"
    append text "sides. The terms below are independent and add as root sum of squares. The switch term\n"
    append text "takes the measured Ron spread of a pair of M11's size (section 3), scaled by gate area, as\n"
    append text "the spread of the injected charge. The Cs and C3 terms take the kit's MiM matching. C3\n"
    append text "sets each side's VGS and so its channel charge. The kit's transistor models carry no\n"
    append text "gate-oxide mismatch (the term is commented out), so the device part of Cx is not varied,\n"
    append text "and the wiring part of Cx is not estimated.\n\n"
    set rows [list \
        [list "M11 pair, Ron spread" "[f %.3f [expr {[dict get $hold switch_pair_sigma] * 100}]] % of the pedestal" [f %.2f [expr {[dict get $hold switch_v] * 1e6}]]] \
        [list "Cs, [dict get $cs units] units a side" "[f %.4f [expr {[dict get $hold cs_pair_sigma] * 100}]] % of the pedestal" [f %.2f [expr {[dict get $hold cs_v] * 1e6}]]] \
        [list "C3, through VGS" "[f %.4f [expr {[dict get $hold c3_pair_sigma] * 100}]] % of C3" [f %.2f [expr {[dict get $hold booster_v] * 1e6}]]] \
        [list "total" "" [f %.2f [expr {[dict get $hold sigma_v] * 1e6}]]]]
    append text [table {"Hold-step term" "Sigma of the difference" "Sigma, uV"} $rows]
    append text "The allowance for feedthrough is Cs at cap low times 10^(\u221255/20). The dummy cancels M11's\n"
    append text "drain-source capacitance to the extent the two devices match. Their widths are equal, and\n"
    append text "the kit gives no matching figure for Cds, so the whole Cds of the larger device is taken\n"
    append text "as the mismatch. M11's gate is held at vss in hold only through M12 and M13, so the input\n"
    append text "also reaches the hold node through both overlaps, about \u03c9\u00b7R\u00b7Cov\u00b2 at the input frequency.\n"
    append text "The dummy's gate sits on vss and has no such path. The terms are listed below at their\n"
    append text "worst corner.\n\n"
    set rows [list \
        [list "Cds difference of M11 and M11D from their widths" [f %.2g [dict get $feed cds_difference_f]]] \
        [list "Cds mismatch, bounded by one device's Cds" [f %.2g [dict get $feed cds_bound_f]]] \
        [list "M11's gate path through M12 and M13" [f %.2g [dict get $feed gate_path_f]]] \
        [list "total" [f %.2g [dict get $feed estimate_f]]] \
        [list "allowance" [f %.3g [dict get $feed allowed_f]]]]
    append text [table {"Feedthrough path" "Coupling, F"} $rows]
    append text "The estimate leaves out the wiring between input and hold nodes, the dummies' crossing\n"
    append text "wires, the isolated p-well's path through its taps and the substrate. These are left to\n"
    append text "the layout and its feedthrough bench.\n\n"

    append text [heading "4.5 The THD estimate and the M11 scan" -]
    append text "The estimate takes the held value's error on each side at 64 phases of the full-scale\n"
    append text "4.53 MHz sine. The error is the tracking lag (Ron(v) + 50 \u03a9)\u00b7(Cs + 50 fF)\u00b7dv/dt with Ron at\n"
    append text "the bootstrapped VGS, the pedestal of 4.4, and the\n"
    append text "turn-off delay of a gate falling exponentially through M12 and M13 times dv/dt. The\n"
    append text "differential output's harmonics 2 to 9 give the THD. It leaves out the fall of VGS during\n"
    append text "a step (slide 51), the clock edge's own shape and mismatch between the sides, so it is a\n"
    append text "guide and not a prediction.\n\n"
    append text "The plan's schematic feasibility run gave \u221291 to \u221298 dBc over its corners, against\n"
    append text "[f %.1f [dict get $thd estimate_dbc]] dBc here. A first-order estimate is more optimistic because it keeps only\n"
    append text "the smooth, memoryless error of each sample, while the simulated switch adds the fall of\n"
    append text "VGS under a step's current, the nonlinear junction capacitance of M11 and its dummy on the\n"
    append text "input and hold nodes, and the charge that the falling gate leaves in a signal-dependent\n"
    append text "split between source and drain.\n\n"
    append text "The scan below gives each width's C3, worst Ron and THD estimate.\n\n"
    set rows {}
    foreach row [dict get $result m11_scan] {
        lassign $row w c3 ron estimate corner
        lappend rows [list $w [f %.2f [expr {$c3 * 1e12}]] [f %.0f $ron] [f %.1f $estimate] $corner]
    }
    append text [table {"M11 W, um" "C3, pF" "worst Ron, \u03a9" "THD estimate, dBc" "Ron corner"} $rows]

    append text [heading "4.6 Corners that bound each figure" -]
    append text "Every worst case of the sizing is taken over the five corners of section 3. The corner\n"
    append text "that bounds each figure is listed below, with the figure there.\n\n"
    set bounding [list \
        [list "M11 worst Ron over the swing (M11's width)" [dict get $settling ron_worst_corner] \
            "[f %.1f [dict get $settling ron_worst_ohm]] \u03a9"] \
        [list "THD estimate" [dict get $thd estimate_corner] "[f %.1f [dict get $thd estimate_dbc]] dBc"] \
        [list "C3/(C3 + Cx) (C3)" [dict get $boot k_least_corner] [f %.4f [dict get $boot k_least]]] \
        [list "least bootstrapped VGS" [dict get $boot vgs_least_corner] "[f %.3f [dict get $boot vgs_least_v]] V"] \
        [list "C3's bottom dip at track start (C4)" [dict get $result bottom_plate dip_corner] \
            "[f %.3f [dict get $result bottom_plate dip_v]] V"] \
        [list "largest doubler load" [dict get $result doubler load_corner] \
            "[f %.1f [expr {[dict get $result doubler load_f] * 1e15}]] fF"] \
        [list "least pump ratio (C1)" [dict get $result doubler kd_least_corner] \
            [f %.3f [dict get $result doubler kd_least]]] \
        [list "highest pump ratio (C5, C6)" [dict get $result doubler kd_most_corner] \
            [f %.3f [dict get $result doubler kd_most]]] \
        [list "M3's headroom in hold" [dict get $result doubler m3_corner] \
            "[f %.3f [dict get $result doubler m3_headroom_v]] V"] \
        [list "clkb time constant (M15, M16)" [dict get $clkb tau_corner] \
            "[f %.0f [expr {[dict get $clkb tau_s] * 1e12}]] ps"] \
        [list "pump clock time constant (M23, M24)" [dict get $result pump_clk tau_corner] \
            "[f %.0f [expr {[dict get $result pump_clk tau_s] * 1e12}]] ps"] \
        [list "clkd and NAND time constants" \
            "[dict get $result clock_generator clkd_corner], [dict get $result clock_generator nand_corner]" \
            "[f %.0f [expr {[dict get $result clock_generator clkd_tau_s] * 1e12}]] ps, [f %.0f [expr {[dict get $result clock_generator nand_tau_s] * 1e12}]] ps"] \
        [list "gate rise" [dict get $gate rise_corner] "[f %.0f [expr {[dict get $gate rise_tau_s] * 1e12}]] ps"] \
        [list "gate fall" [dict get $gate fall_corner] "[f %.0f [expr {[dict get $gate fall_tau_s] * 1e12}]] ps"] \
        [list "C3 recharge" [dict get $gate recharge_corner] \
            "[f %.2f [expr {[dict get $gate recharge_tau_s] * 1e9}]] ns"] \
        [list "feedthrough through M11's gate" [dict get $feed gate_path_corner] \
            "[f %.2g [dict get $feed gate_path_f]] F"] \
        [list "hold step, supply" tt "taken at tt only"] \
        [list "noise" "cap low, 125 \u00b0C" "[f %.1f [expr {[dict get $noise ktc_v] * 1e6}]] uV kT/C"] \
        [list "settling limit on Ron" "cap high" "[f %.0f [dict get $settling ron_max_ohm]] \u03a9"]]
    append text [table {Figure Corner Value} $bounding]
    set saved $plecta::th::corner_names
    try {
        set plecta::th::corner_names [lrange $saved 0 2]
        set limits_only [plecta::th::size]
    } finally {
        set plecta::th::corner_names $saved
    }
    set ten [lsearch -index 0 -inline [dict get $result m11_scan] 10]
    set ten_limits [lsearch -index 0 -inline [dict get $limits_only m11_scan] 10]
    append text "The hot slow corners set most of the worst cases. At M11's former 10 um the worst Ron is\n"
    append text "[f %.0f [lindex $ten 2]] \u03a9 at [lindex $ten 4], against [f %.0f [lindex $ten_limits 2]] \u03a9 over the three corners of the limits and the\n"
    append text "[f %.1f [dict get $settling ron_target_ohm]] \u03a9 target. Sized over the three corners alone, M11 would stay at\n"
    append text "[dict get $limits_only sizes m11_w] um with C3 = [f %.2f [expr {[dict get $limits_only sizes c3_f] * 1e12}]] pF. Over all five it is [dict get $sizes m11_w] um with\n"
    append text "C3 = [f %.2f [expr {[dict get $sizes c3_f] * 1e12}]] pF.\n\n"

    append text [heading "4.7 Clock generator" -]
    set choice $plecta::th::choice
    set pump [dict get $result pump_clk]
    set generator [dict get $result clock_generator]
    append text "The block makes its own clocks from clk in one clock generator of library switch cells,\n"
    append text "powered from vdd and shared by both sides. The inverter M15, M16 makes clkb, which drives\n"
    append text "the gates of M4 and M12 and the bottom plate of C2 on each side. The inverter M17, M18 makes\n"
    append text "clkd from clkb. The NAND M19 to M22 of clk and clkd, followed by the inverter M23, M24, makes\n"
    append text "the pump clock, which drives the bottom plate of C1 and the gate of M6 on each side. The pump\n"
    append text "clock rises only after clkb has fallen and falls before clkb rises, so the doubler's two\n"
    append text "pump nodes are never high together.\n\n"
    append text "The inverters M15, M16 and M23, M24 are sized alike. The nfet is the least width on a\n"
    append text "[dict get $choice inverter_step_um] um step, at least [dict get $choice inverter_min_um] um, for which the slower edge's time constant is at most\n"
    append text "[f %.2f [expr {[dict get $choice clkb_tau_s] * 1e9}]] ns at every corner, and the pfet is [dict get $choice inverter_ratio] times as wide. The time constant is the\n"
    append text "device's edge resistance (section 3) over its width, times the load on the net. The loads at\n"
    append text "the bounding corners, [dict get $clkb tau_corner] for clkb and [dict get $pump tau_corner] for the pump clock, are listed below.\n\n"
    set full [expr {[dict get $clkb load_f] - [dict get $clkb c2_series_f] + 2.0 * [dict get $sizes c2_f]}]
    set full_tau [expr {[dict get $clkb tau_s] * $full / [dict get $clkb load_f]}]
    append text [table {"Load, both sides" "clkb, fF" "pump clock, fF"} [list \
        [list "gates of M4 and M12, or of M6" [f %.1f [expr {[dict get $clkb gates_f] * 1e15}]] \
            [f %.1f [expr {[dict get $pump gates_f] * 1e15}]]] \
        [list "gates of M17 and M18" [f %.1f [expr {[dict get $clkb inverter_f] * 1e15}]] "-"] \
        [list "C2 or C1 in series with its top node" [f %.1f [expr {[dict get $clkb c2_series_f] * 1e15}]] \
            [f %.1f [expr {[dict get $pump c1_series_f] * 1e15}]]] \
        [list "bottom plate, [f %.0f [expr {100 * [dict get $choice bottom_plate_share]}]] % of C2 or C1" [f %.1f [expr {[dict get $clkb c2_bottom_f] * 1e15}]] \
            [f %.1f [expr {[dict get $pump c1_bottom_f] * 1e15}]]] \
        [list "drain junctions of the inverter, doubled" [f %.1f [expr {[dict get $clkb junction_f] * 1e15}]] \
            [f %.1f [expr {[dict get $pump junction_f] * 1e15}]]] \
        [list "wiring, [f %.0f [expr {[dict get $choice clkb_wiring_f] * 1e15}]] fF doubled" [f %.1f [expr {[dict get $clkb wiring_f] * 1e15}]] \
            [f %.1f [expr {[dict get $pump wiring_f] * 1e15}]]] \
        [list "total" [f %.1f [expr {[dict get $clkb load_f] * 1e15}]] [f %.1f [expr {[dict get $pump load_f] * 1e15}]]]]]
    append text "The top of C1 or C2 floats while its clock moves, because the device that charges it from\n"
    append text "vdd (M1 for C1's top, M2 for C2's top) is off then, so the capacitor is counted in series\n"
    append text "with its top node. The top node holds C5 or C6 and the\n"
    append text "doubler's load (M3's gate, M1's and M2's junctions and wiring, doubled). The MiM's top plate\n"
    append text "lies over its own bottom plate, and its parasitic is left to the wiring figure. Should M2\n"
    append text "still conduct during the clkb edge, that inverter would see the whole of C2 ([f %.0f [expr {$full * 1e15}]] fF in\n"
    append text "all) and its time constant would be [f %.0f [expr {$full_tau * 1e12}]] ps. The pfet's junction is taken at the nfet's\n"
    append text "figure. The inverter's own gates load clk, not clkb.\n\n"
    append text "M17 to M22 keep the widths of the choices. Their time constants are computed the same way\n"
    append text "and listed below at their worst corners. The NAND's output falls through M19 and M20 in\n"
    append text "series and rises through one pfet. The sizing does not estimate the non-overlap of the pump\n"
    append text "clock and clkb, which depends on the switching thresholds during the 1 ns edges of clk and\n"
    append text "is left to the benches.\n\n"
    append text [table {Net Load "Load, fF" "\u03c4, ps" Corner} [list \
        [list clkd "gates of M19 and M22, junctions of M17 and M18, [f %.0f [expr {[dict get $choice local_wiring_f] * 1e15}]] fF wiring, doubled" \
            [f %.1f [expr {[dict get $generator clkd_load_f] * 1e15}]] [f %.0f [expr {[dict get $generator clkd_tau_s] * 1e12}]] \
            [dict get $generator clkd_corner]] \
        [list "NAND output" "gates of M23 and M24, junctions of M19, M21 and M22, wiring, doubled" \
            [f %.1f [expr {[dict get $generator nand_load_f] * 1e15}]] [f %.0f [expr {[dict get $generator nand_tau_s] * 1e12}]] \
            [dict get $generator nand_corner]]]]

    append text [heading "4.8 Bootstrap bottom plate, C4" -]
    set bottom [dict get $result bottom_plate]
    append text "C4 ties C3's bottom to vss. At track start M8 joins C3's top to the gate node, which is at\n"
    append text "0 V, while M4 has let go of the bottom plate and M9 is not yet on. The gate node takes its\n"
    append text "charge from C3, and the capacitor falls as a whole. To first order the bottom plate falls by\n\n"
    append text "    \u0394V = vdd\u00b7Cg/(Cg + C4 + Cbot)\n\n"
    append text "where Cg is the gate node's load with M11, M9 and M10 at their on-state gate capacitance,\n"
    append text "the pfet gates of M5 and M14 and the junctions of M8 and M25 with wiring, and Cbot is C3's\n"
    append text "bottom plate and the junctions of M4, M9 and M10, not doubled so that C4 comes out larger.\n"
    append text "C4 is the least value on a [f %.0f [expr {[dict get $choice c1_step_f] * 1e15}]] fF step, at least [f %.1f [expr {2 * [dict get $choice c1_step_f] * 1e12}]] pF, for which \u0394V \u2264 [dict get $bottom dip_limit_v] V at every corner.\n"
    append text "The bound is set at [dict get $bottom dip_corner]. The terms there are listed below.\n\n"
    append text [table {Quantity Value} [list \
        [list "Cg" "[f %.1f [expr {[dict get $bottom gate_f] * 1e15}]] fF"] \
        [list "Cbot" "[f %.1f [expr {[dict get $bottom bottom_f] * 1e15}]] fF"] \
        [list "vdd" "[dict get $bottom vdd_v] V"] \
        [list "C4" "[f %.2f [expr {[dict get $bottom c4_f] * 1e12}]] pF"] \
        [list "\u0394V" "[f %.3f [dict get $bottom dip_v]] V"] \
        [list "limit" "[dict get $bottom dip_limit_v] V"]]]
    append text "The figure overstates the dip, because M9 turns on as the gate rises and pulls the bottom\n"
    append text "plate back to the input. It bounds the forward bias of the n+ junctions on C3's bottom,\n"
    append text "which the benches measure. In track C4 is charged to the input through M9, and in hold M4\n"
    append text "discharges it, so C4 adds to the gate rise through M9 and to C3's recharge through M4 (4.3)\n"
    append text "and draws its charge from the input.\n\n"

    append text [heading "4.9 Pump-node capacitors, C5 and C6" -]
    set doubler [dict get $result doubler]
    append text "C5 and C6 tie the doubler's pump nodes (C1's and C2's tops) to vss and set the pump ratio\n\n"
    append text "    kd = C1/(C1 + C5 + Cload)\n\n"
    append text "with C1 = C2 and C5 = C6. Two figures bound it. On the first clock edges after power-up\n"
    append text "the pump nodes start from vdd or vdd \u2212 Vt, and M1 and M2 see about (2\u00b7kd \u2212 Vt/vdd)\u00b7vdd, so kd\n"
    append text "must be at most [dict get $doubler kd_maximum]. This is taken with Cload at the devices alone (M3's gate and M1's and\n"
    append text "M2's junctions, as in the schematic), where kd is highest. In hold M3's gate rises to\n"
    append text "(1 + kd)\u00b7vdd, and M3 must still charge C3's top to vdd with its body at vss, so kd must be\n"
    append text "at least [dict get $doubler kd_minimum] with Cload doubled and with wiring, where kd is least, and kd\u00b7vdd must\n"
    append text "cover M3's threshold at source vdd at every corner. That threshold is M11's device threshold\n"
    append text "of section 3, extended beyond 1.2 V along its last segment, which overstates the body effect.\n\n"
    append text "C1 is the least value on a [f %.0f [expr {[dict get $choice c1_step_f] * 1e15}]] fF step, at least [f %.1f [expr {2 * [dict get $choice c1_step_f] * 1e12}]] pF, for which a C5 on a [f %.0f [expr {[dict get $choice c5_step_f] * 1e15}]] fF step\n"
    append text "keeps kd in the window at every corner. C5 is the least such value and at least the kit's\n"
    append text "smallest MiM ([dict get $choice mim_side_least_um] um side) rounded up to the step. The sizing stops if no C1 up to the kit's\n"
    append text "largest MiM ([dict get $choice mim_side_most_um] um side) meets the window, or if M3 falls short. The figures are listed\n"
    append text "below.\n\n"
    append text [table {Figure Value Corner} [list \
        [list "C1 = C2" "[f %.2f [expr {[dict get $doubler c1_f] * 1e12}]] pF" ""] \
        [list "C5 = C6" "[f %.0f [expr {[dict get $doubler c5_f] * 1e15}]] fF" ""] \
        [list "Cload, devices alone (least)" "[f %.1f [expr {[dict get $doubler devices_f] * 1e15}]] fF" [dict get $doubler devices_corner]] \
        [list "Cload, doubled with wiring (largest)" "[f %.1f [expr {[dict get $doubler load_f] * 1e15}]] fF" [dict get $doubler load_corner]] \
        [list "highest kd, limit [dict get $doubler kd_maximum]" [f %.3f [dict get $doubler kd_most]] [dict get $doubler kd_most_corner]] \
        [list "least kd, limit [dict get $doubler kd_minimum]" [f %.3f [dict get $doubler kd_least]] [dict get $doubler kd_least_corner]] \
        [list "M3's threshold at source vdd" "[f %.3f [dict get $doubler m3_threshold_v]] V" [dict get $doubler m3_corner]] \
        [list "M3's headroom, kd\u00b7vdd \u2212 Vt" "[f %.3f [dict get $doubler m3_headroom_v]] V" [dict get $doubler m3_corner]]]]

    append text [heading "4.10 Cells and area" -]
    set area [dict get $result area]
    append text "Every instance of the block is a library cell, listed in the cells section of\n"
    append text "blocks/th/sizes.tcl with its generator call, so the schematic and layout scripts and the\n"
    append text "Makefile can draw the same cells. Every transistor other than M11 is one switch cell with\n"
    append text "devices=1. It has one finger up to 5 um and one more for each further 5 um or part of it\n"
    append text "(more if the finger would fall off the 0.005 um grid). M11 and its off dummy M11D are one\n"
    append text "two-device switch cell inside a deep n-well ring on each side. Its finger count is even, one\n"
    append text "pair for each 10 um or part of it, so both devices share a centroid. C1 to C6 are single MiM\n"
    append text "cells without a dummy ring, and the sampling units of both sides share one 2x2 array. The\n"
    append text "clock generator's cells are placed once.\n"
    append text "Each cell is drawn by its generator when the sizing runs, and its size is read from the\n"
    append text "SIZE of its LEF. The cells are listed below.\n\n"
    set rows {}
    foreach row [dict get $result cells] {
        lassign $row devices count cell width height
        if {$count == 0} { continue }
        lappend rows [list [join $devices ", "] $cell $count "$width \u00d7 $height" \
            [f %.0f [expr {$count * $width * $height}]]]
    }
    append text [table {Devices Cell Count "W \u00d7 H, um" "Total, um\u00b2"} $rows]
    append text "The columns and the clock generator get a routing allowance of [f %.0f [expr {100 * [dict get $plecta::th::choice routing_allowance]}]] % of their cells' area for\n"
    append text "wiring channels and the spacing between rings. Wells on different nets must stay 1.27 um\n"
    append text "apart, and other n-wells 4.5 um from the deep n-well. The array gets a [dict get $plecta::th::choice array_clearance_um] um band on its left\n"
    append text "and right edges only, because the hold nodes leave it on met3 and met4 over the top. The\n"
    append text "sum is listed below.\n\n"
    append text [table {Part "Area, um\u00b2"} [list \
        [list "sampling array" [f %.0f [dict get $area array_um2]]] \
        [list "cells of one column" [f %.0f [dict get $area column_um2]]] \
        [list "clock generator" [f %.0f [dict get $area clock_um2]]] \
        [list "all cells" [f %.0f [dict get $area cells_um2]]] \
        [list "routing allowance" [f %.0f [dict get $area routing_um2]]] \
        [list "clearance beside the array" [f %.0f [dict get $area clearance_um2]]] \
        [list "estimate" [f %.0f [dict get $area estimate_um2]]] \
        [list "limit" [f %.0f [dict get $area limit_um2]]]]]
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
    append text "the 2 ns non-overlap) into 3 pF, so Ron \u2264 [f %.0f [dict get $exc ron_limit_ohm]] \u03a9; with a margin of 1.5 on Ron at every corner\n"
    append text "the nfet is [dict get $exc nfet_w_um]/[dict get $exc l_um] ([f %.0f [dict get $exc nfet_ron_ohm]] \u03a9 worst) and the pfet [dict get $exc pfet_w_um]/[dict get $exc l_um] ([f %.0f [dict get $exc pfet_ron_ohm]] \u03a9 worst),\n"
    append text "\u03c4 = [f %.2f [expr {[dict get $exc tau_s] * 1e9}]] ns and an error of [f %.4f [dict get $exc error_pct]] % at 18 ns. The pfet pair signed off in the\n"
    append text "primitive library at the plan's excitation size, 6/0.5, has [f %.0f [dict get $exc pfet_6_0p5_ron_ohm]] \u03a9 at the worst corner,\n"
    append text "above the limit: the plan's size would not settle, and the pending list keeps the item\n"
    append text "until the charge front end is built with the sized switch.\n\n"
    set rows {}
    set weight 1
    foreach {wn wp} [dict get $ref widths_um] {
        lappend rows [list $weight $wn $wp]
        set weight [expr {$weight * 2}]
    }
    append text "Reference switches. The unit's pair is sized for one unit with its bottom plate's 5 %,\n"
    append text "which allows Ron \u2264 [f %.0f [dict get $ref ron_limit_unit_ohm]] \u03a9. With the margin of 1.5 on Ron at every corner, and\n"
    append text "at least the 0.42 um minimum width, the unit's pair is [dict get $ref unit_nfet_w_um] um (nfet) and [dict get $ref unit_pfet_w_um] um (pfet).\n"
    append text "Every other group's pair is the unit's times its weight, so every group has one time\n"
    append text "constant,\n"
    append text "[f %.2f [expr {[dict get $ref tau_s] * 1e9}]] ns. The 16-unit group's settling residue at 18 ns is [f %.2g [dict get $ref residue_lsb]] LSB against the\n"
    append text "[dict get $ref balance_limit_lsb] LSB charge-balance row, and the sizing stops if the residue is above it. The widths\n"
    append text "of each group are listed below.\n\n"
    append text [table {"Group weight" "nfet W, um" "pfet W, um"} $rows]
    append text "The estimates of the charge front end's budgets are listed below.\n\n"
    set rows [list \
        [list supply "20 uA at tt" "[f %.1f [expr {[dict get $supply estimate_a] * 1e6}]] uA: sensor, 3 pF, the 16-unit group and the switch gates charged once a period at 1 MHz" "[f %.0f [dict get $supply margin_pct]] %"] \
        [list area "10,000 um\u00b2 (stretch)" "[f %.0f [dict get $area estimate_um2]] um\u00b2: [dict get $area sites]\u00d7[dict get $area sites] sites ([dict get $area core_sites]\u00d7[dict get $area core_sites] core and a dummy ring) [f %.0f [dict get $area array_um2]] um\u00b2 and switches [f %.0f [dict get $area switches_um2]] um\u00b2 (an estimate)" "[f %.0f [dict get $area margin_pct]] %"]]
    append text [table {Figure Limit Estimate Margin} $rows]
    return $text
}

# ---------------------------------------------------------------- document

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh sizing/doc.tcl OUT ?RUNDIR?"
    exit 1
}
if {[llength $argv] == 2} {
    set plecta::th::cell_folder [file normalize [lindex $argv 1]]
}
if {[catch {
    set th [plecta::th::size]
    set cfe [plecta::cfe::size]
    set text ".. doc/sizing.rst is generated by sizing/doc.tcl (make sizing); do not edit.\n\n"
    append text "======================\nPlecta sizing\n======================\n\n"
    append text [heading "1. How this page is made" =]
    append text "``make sizing`` runs sizing/device_figures.tcl (ngspice, the kit's transistors at the three\n"
    append text "corners of the track-and-hold's limits, at two hot slow corners and one mismatch run), then\n"
    append text "sizing/th_sizes.tcl and sizing/cfe_sizes.tcl, which write blocks/th/sizes.tcl and\n"
    append text "blocks/cfe/sizes.tcl, and then sizing/doc.tcl, which writes this page. All of them use the\n"
    append text "package plecta::sizing of sizing/sampling.tcl. The track-and-hold's sizing draws each of\n"
    append text "the block's library cells with its generator in Magic, under build/cells, to take its\n"
    append text "area. tests/sizing.test regenerates the committed files and compares. The charge front\n"
    append text "end is sized over the three corners of its limits only.\n\n"
    append text [lecture_section]
    append text [device_section]
    append text [th_section $th]
    append text [cfe_section $cfe]
    set handle [open [lindex $argv 0] w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
} message]} {
    puts stderr "doc: $message"
    exit 1
}
puts "doc: wrote [lindex $argv 0]"
