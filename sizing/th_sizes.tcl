#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# th_sizes.tcl   sizes and budgets of the track-and-hold, plecta_th
# ----------------------------------------------------------------------
#
# Takes the track-and-hold's specification, the lecture's relations
# (sizing/sampling.tcl) and the kit's device figures (sizing/devices.tcl,
# made by sizing/device_figures.tcl) and writes the block's sizes and
# recomputed budgets to a Tcl file that the schematic and layout scripts
# read.
#
# Usage: tclsh sizing/th_sizes.tcl OUT
#
# Every budget here is a first-order estimate for choosing sizes. The
# figures that sign the block off are its benches' (architecture section
# 8.2); the estimate of each is printed beside its limit with its margin.

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require plecta::sizing
namespace import plecta::sizing::*
source [file join $here devices.tcl]

namespace eval plecta::th {
    variable root [file dirname $here]

    # The specification (architecture sections 5 and 9).
    variable spec {
        thd_dbc          -64
        noise_v          60e-6
        noise_temp_k     398.15
        track_s          45e-9
        edge_s           1e-9
        full_scale_vpp   1.2
        common_mode_v    0.9
        sampling_f       2e-12
        rate_hz          10e6
        input_hz         4.53125e6
        vdd_v            1.8
        source_ohm       50
        load_f           50e-15
        settle_v         0.3e-3
        hold_step_v      1.5e-3
        feedthrough_db   -55
        supply_a         40e-6
        area_um2         20000
    }

    # Choices of the plan that the sizing keeps (architecture 5.2 and 9).
    # The plan budgets the hold step as 3 sigma of a tenth of the pedestal.
    variable choice {
        m11_length_um      0.15
        unit_f             1e-12
        gate_rise_s        3e-9
        k_minimum          0.9
        cpar_layout_factor 2
        wiring_gate_f      10e-15
        c3_step_f          50e-15
        c1_step_f          50e-15
        doubler_k_minimum  0.8
        gate_settle_error  0.01
        recharge_error     0.001
        tau_share          0.1
        finger_um          5
        logic_width_um     1
        hold_step_share    0.1
    }

    # Widths M11 may take: whole um, the switch pair's fingers being
    # drawn at up to 5 um each.
    variable m11_widths {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 18 20 24 28 32}

    variable capacitance_cache {}
}

# ---------------------------------------------------------------- device figures

# Linear interpolation in a list of x y pairs, refusing points outside.
proc plecta::th::interpolate {pairs x what} {
    set keys [lsort -real [dict keys $pairs]]
    set low [lindex $keys 0]
    set high [lindex $keys end]
    if {$x < $low - 1e-9 || $x > $high + 1e-9} {
        error "th_sizes: $what $x is outside the simulated range $low to $high"
    }
    for {set i 0} {$i < [llength $keys] - 1} {incr i} {
        set x0 [lindex $keys $i]
        set x1 [lindex $keys [expr {$i + 1}]]
        if {$x <= $x1 + 1e-12 || $i == [llength $keys] - 2} {
            set y0 [dict get $pairs $x0]
            set y1 [dict get $pairs $x1]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

proc plecta::th::figure {corner key} {
    variable ::plecta::sizing::devices
    return [dict get $devices $corner $key]
}

# M11's on-resistance times width at a source voltage and a gate drive
# VGS, bilinear in the simulated grid (ohm um).
proc plecta::th::ron_width {corner vs vgs} {
    set vdd [figure $corner vdd]
    set table [figure $corner ron_m11_w]
    set fraction [expr {$vgs / $vdd}]
    set by_source {}
    dict for {source row} $table {
        dict set by_source $source [interpolate $row $fraction "gate drive VGS/vdd"]
    }
    return [interpolate $by_source $vs "source voltage"]
}

proc plecta::th::vth {corner vs} {
    return [interpolate [figure $corner vth_m11] $vs "source voltage"]
}

proc plecta::th::cgg_on {corner vs} {
    return [interpolate [figure $corner cgg_on_per_um] $vs "source voltage"]
}

# ---------------------------------------------------------------- sampling capacitor

# Whole MiM units a side for the specified Cs.
proc plecta::th::sampling_units {} {
    variable spec
    variable choice
    set ratio [expr {[dict get $spec sampling_f] / [dict get $choice unit_f]}]
    set units [expr {round($ratio)}]
    if {$units < 1 || abs($ratio - $units) > 1e-6 * $ratio} {
        error "th_sizes: Cs [dict get $spec sampling_f] F is not a whole number of\
            [dict get $choice unit_f] F units"
    }
    return $units
}

# Drawn Cs of one side at a MiM corner (nom, low, high). Every budget
# takes Cs from here. The value is cached because the THD scan asks for
# it thousands of times and each reading opens the kit's files.
proc plecta::th::sampling_capacitance {corner} {
    variable choice
    variable capacitance_cache
    set unit [dict get $choice unit_f]
    set units [sampling_units]
    set key [list $corner $unit $units]
    if {![dict exists $capacitance_cache $key]} {
        set side [mim_side -capacitance_f $unit]
        dict set capacitance_cache $key \
            [expr {$units * [mim_capacitance -width_um $side -length_um $side -corner $corner]}]
    }
    return [dict get $capacitance_cache $key]
}

# ---------------------------------------------------------------- bootstrap

# Capacitance on the boosted gate node for an M11 of width w, split by
# what its far side does between hold and track:
#   channel  M11's and M9's channel charge, which forms above threshold
#   off      their off-state gate capacitance whose far side sits at the
#            input in hold and track, or at vss, so it acts as to ground
#   source   M9's overlap on C3's bottom, at vss in hold, at the input in track
#   ground   junctions of M8 and M13 and the wiring, times the layout factor
# The sum is Cx of the lecture's C3/(C3 + Cx). Farads.
proc plecta::th::gate_parasitics {corner w sizes} {
    variable choice
    set m9 [dict get $sizes m9_w]
    set off_per_um [figure $corner cgg_off_per_um]
    set overlap_per_um [figure $corner cgd_off_per_um]
    set channel [expr {([cgg_on $corner 0.9] - $off_per_um) * ($w + $m9)}]
    set off [expr {$off_per_um * $w + ($off_per_um - $overlap_per_um) * $m9}]
    set source [expr {$overlap_per_um * $m9}]
    set junction [expr {[figure $corner cdb_off_per_um] * \
        ([dict get $sizes m8_w] + [dict get $sizes m13_w])}]
    set ground [expr {[dict get $choice cpar_layout_factor] * \
        ($junction + [dict get $choice wiring_gate_f])}]
    return [dict create channel $channel off $off source $source ground $ground]
}

proc plecta::th::parasitic_total {parasitics} {
    return [tcl::mathop::+ {*}[dict values $parasitics]]
}

# Bootstrapped VGS at a source voltage vs. In hold C3 holds vdd and the
# gate node is at vss. In track the charge is shared, so
#   VGS = (C3·vdd − (Coff + Cground)·vs + Cchannel·Vth(vs)) / (C3 + Cx)
# which is vdd·C3/(C3 + Cx) of the lecture "EE247 Lecture 16: Data
# Converters, ADC Design (Sampling)", slide 53, at vs = 0 with no
# threshold. M11's drain is taken at the input in hold as well, as it is
# for a slow input.
proc plecta::th::vgs {corner vs c3 parasitics} {
    set vdd [figure $corner vdd]
    set total [expr {$c3 + [parasitic_total $parasitics]}]
    set to_ground [expr {[dict get $parasitics off] + [dict get $parasitics ground]}]
    return [expr {($c3 * $vdd - $to_ground * $vs + \
        [dict get $parasitics channel] * [vth $corner $vs]) / $total}]
}

# ---------------------------------------------------------------- error of one sample

# Error of the held value on one side at source voltage v with input
# slope dv (V/s): the tracking lag (Ron + Rs)·C·dv/dt, the channel charge
# (half to Cs) and the gate overlap step, and the turn-off delay of an
# exponentially falling gate times the slope. Volts.
proc plecta::th::sample_error {corner v dv w c3 parasitics fall_tau {parts {lag injection delay}}} {
    variable spec
    set cs [sampling_capacitance nom]
    set load [expr {$cs + [dict get $spec load_f]}]
    set gate [vgs $corner $v $c3 $parasitics]
    set threshold [vth $corner $v]
    set ron [expr {[ron_width $corner $v $gate] / $w}]
    set lag [expr {($ron + [dict get $spec source_ohm]) * $load * $dv}]
    set channel [expr {([cgg_on $corner $v] - [figure $corner cgg_off_per_um]) * $w * \
        ($gate - $threshold)}]
    set overlap [expr {[figure $corner cgd_off_per_um] * $w}]
    set injection [expr {(0.5 * $channel + $overlap * ($v + $threshold)) / $cs}]
    set delay [expr {$fall_tau * log(($v + $gate) / ($v + $threshold))}]
    set error 0.0
    if {"lag" in $parts}       { set error [expr {$error - $lag}] }
    if {"injection" in $parts} { set error [expr {$error - $injection}] }
    if {"delay" in $parts}     { set error [expr {$error - $delay * $dv}] }
    return $error
}

# THD of the differential held output for a full-scale sine, from the
# sample error over one period (64 phases, harmonics 2 to 9). dBc.
proc plecta::th::thd_estimate {corner w c3 parasitics fall_tau {parts {lag injection delay}}} {
    variable spec
    set amplitude [expr {[dict get $spec full_scale_vpp] / 4.0}]
    set omega [expr {2.0 * acos(-1) * [dict get $spec input_hz]}]
    set cm [dict get $spec common_mode_v]
    set points 64
    set samples {}
    for {set i 0} {$i < $points} {incr i} {
        set phase [expr {2.0 * acos(-1) * $i / $points}]
        set vp [expr {$cm + $amplitude * sin($phase)}]
        set vn [expr {$cm - $amplitude * sin($phase)}]
        set slope [expr {$amplitude * $omega * cos($phase)}]
        set ep [sample_error $corner $vp $slope $w $c3 $parasitics $fall_tau $parts]
        set en [sample_error $corner $vn [expr {-$slope}] $w $c3 $parasitics $fall_tau $parts]
        lappend samples [expr {$vp + $ep - $vn - $en}]
    }
    set power 0.0
    for {set k 1} {$k <= 9} {incr k} {
        set re 0.0
        set im 0.0
        set i 0
        foreach value $samples {
            set phase [expr {2.0 * acos(-1) * $k * $i / $points}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im + $value * sin($phase)}]
            incr i
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$k == 1} {
            set fundamental $magnitude
        } else {
            set power [expr {$power + $magnitude ** 2}]
        }
    }
    if {$power <= 0} {
        return -300.0
    }
    return [expr {20.0 * log10(sqrt($power) / $fundamental)}]
}

# ---------------------------------------------------------------- sizing

proc plecta::th::corners {} {
    return {tt ss ff}
}

proc plecta::th::worst {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Sizes the block for the specification and the plan's choices, each
# key of overrides replacing one of either. Returns a dict.
proc plecta::th::size {{overrides {}}} {
    variable spec
    variable choice
    set saved [list $spec $choice]
    try {
        lassign [plecta::sizing::overridden th_sizes $spec $choice $overrides] spec choice
        return [compute]
    } finally {
        lassign $saved spec choice
    }
}

# Worst on-resistance of M11 over the swing and the corners, and the
# worst-corner THD estimate, with C3 sized for the width.
proc plecta::th::m11_figures {w sizes} {
    set c3 [bootstrap_capacitor $w $sizes]
    set ron 0.0
    set thds {}
    foreach corner [corners] {
        set parasitics [gate_parasitics $corner $w $sizes]
        foreach vs {0.6 0.75 0.9 1.05 1.2} {
            set ron [expr {max($ron, [ron_width $corner $vs [vgs $corner $vs $c3 $parasitics]] / $w)}]
        }
        set fall [fall_tau $corner $sizes $parasitics]
        lappend thds [thd_estimate $corner $w $c3 $parasitics $fall]
    }
    return [list $c3 $ron [worst $thds]]
}

proc plecta::th::compute {} {
    variable spec
    variable choice
    variable m11_widths
    set vdd [dict get $spec vdd_v]
    set cm [dict get $spec common_mode_v]
    set out [dict create]

    # Clock: the input settles while the gate is fully up, that is the
    # track time less the gate's rise and one clock edge at each end. C3
    # recharges in the low time between the edges.
    set period [expr {1.0 / [dict get $spec rate_hz]}]
    set track [dict get $spec track_s]
    set edge [dict get $spec edge_s]
    set window [expr {$track - 2.0 * $edge - [dict get $choice gate_rise_s]}]
    set hold [expr {$period - $track - 2.0 * $edge}]
    if {$window <= 0} {
        error "th_sizes: a track time of $track s leaves no time to settle after the gate's rise"
    }
    if {$hold <= 0} {
        error "th_sizes: a track time of $track s leaves no hold time in a $period s period"
    }
    dict set out clock [dict create period_s $period track_s $track edge_s $edge \
        window_s $window hold_s $hold]

    # Sampling capacitor: whole MiM units per side.
    set unit [dict get $choice unit_f]
    set side [mim_side -capacitance_f $unit]
    set units [sampling_units]
    set cs_low  [sampling_capacitance low]
    set cs_nom  [sampling_capacitance nom]
    set cs_high [sampling_capacitance high]
    dict set out cs [dict create unit_side_um $side units $units \
        low_f $cs_low nominal_f $cs_nom high_f $cs_high]

    # Noise: kT/C at the hot, cap-low corner leaves the rest of the limit.
    set temp [dict get $spec noise_temp_k]
    set ktc [ktc_noise -capacitance_f $cs_low -temperature_k $temp]
    set limit [dict get $spec noise_v]
    if {$ktc >= $limit} {
        error "th_sizes: kT/C noise [format %.1f [expr {$ktc * 1e6}]] uV alone is above the limit"
    }
    set minimum [expr {$::plecta::sizing::boltzmann * $temp / $limit ** 2}]
    dict set out noise [dict create ktc_v $ktc limit_v $limit \
        other_v [expr {sqrt($limit ** 2 - $ktc ** 2)}] minimum_cs_f $minimum \
        margin_pct [expr {100.0 * ($limit - $ktc) / $limit}]]

    # Settling: the whole step within the error in the window, at the
    # cap-high corner with the bench's load.
    set step [dict get $spec full_scale_vpp]
    set error_v [dict get $spec settle_v]
    set load [expr {$cs_high + [dict get $spec load_f]}]
    set ron_max [switch_resistance -step_v $step -error_v $error_v -time_s $window \
        -capacitance_f $load -source_ohm [dict get $spec source_ohm]]
    set constants [expr {log($step / $error_v)}]

    # Other switches at the plan's widths, checked below.
    set sizes [dict create m8_w 2 m9_w 2 m13_w 1 m12_w 1 m3_w 1 m4_w 1]

    # M11: the THD estimate is far inside the limit at every width (see
    # the scan), so the width comes from settling. The tracking time
    # constant is held within a tenth of the settling budget, which
    # leaves the rest for the gate rise and for the fall of VGS while a
    # step's current flows (lecture "EE247 Lecture 16: Data Converters,
    # ADC Design (Sampling)", slide 51), which the estimate leaves out.
    # The width is the least whole number of the switch pair's fingers
    # that does it.
    set tau_budget [expr {$window / $constants}]
    set ron_target [expr {[dict get $choice tau_share] * $tau_budget / $load - \
        [dict get $spec source_ohm]}]
    set rows {}
    foreach w $m11_widths {
        lappend rows [list $w {*}[m11_figures $w $sizes]]
    }
    dict set out m11_scan $rows
    set finger [dict get $choice finger_um]
    set widest [lindex $m11_widths end]
    set w ""
    for {set fingers 1} {$fingers * $finger <= $widest} {incr fingers} {
        lassign [m11_figures [expr {$fingers * $finger}] $sizes] c3 ron thd
        if {$ron <= $ron_target} {
            set w [expr {$fingers * $finger}]
            break
        }
    }
    if {$w eq ""} {
        error "th_sizes: no M11 width up to $widest um reaches [format %.0f $ron_target] ohm"
    }
    set parts {}
    foreach part {lag injection delay} {
        set values {}
        foreach corner [corners] {
            set parasitics [gate_parasitics $corner $w $sizes]
            set fall [fall_tau $corner $sizes $parasitics]
            lappend values [thd_estimate $corner $w $c3 $parasitics $fall $part]
        }
        dict set parts $part [worst $values]
    }
    dict set sizes m11_w $w
    dict set sizes m11d_w $w
    dict set sizes m11_l [dict get $choice m11_length_um]
    dict set sizes c3_f $c3
    set source_ohm [dict get $spec source_ohm]
    dict set out settling [dict create ron_max_ohm $ron_max ron_target_ohm $ron_target \
        ron_worst_ohm $ron time_constants $constants window_s $window load_f $load \
        tau_s [expr {($ron + $source_ohm) * $load}] tau_budget_s $tau_budget \
        constants_available [expr {$window / (($ron + $source_ohm) * $load)}]]
    dict set out thd [dict create estimate_dbc $thd lag_dbc [dict get $parts lag] \
        injection_dbc [dict get $parts injection] delay_dbc [dict get $parts delay] \
        limit_dbc [dict get $spec thd_dbc] margin_db [expr {[dict get $spec thd_dbc] - $thd}]]

    # Bootstrap ratio and VGS over the swing at every corner.
    set ks {}
    set gates {}
    foreach corner [corners] {
        set parasitics [gate_parasitics $corner $w $sizes]
        lappend ks [expr {$c3 / ($c3 + [parasitic_total $parasitics])}]
        foreach vs {0.6 1.2} {
            lappend gates [vgs $corner $vs $c3 $parasitics]
        }
    }
    set parasitics [gate_parasitics tt $w $sizes]
    dict set out bootstrap [dict create k_least [tcl::mathfunc::min {*}$ks] \
        k_minimum [dict get $choice k_minimum] \
        vgs_tt_low_v [vgs tt 0.6 $c3 $parasitics] vgs_tt_mid_v [vgs tt $cm $c3 $parasitics] \
        vgs_tt_high_v [vgs tt 1.2 $c3 $parasitics] vgs_least_v [tcl::mathfunc::min {*}$gates]]

    # Doubler: C1 = C2 keep M3's gate at vdd·(1 + kd), kd >= 0.8, with M3's
    # gate, M1's and M2's junctions and wiring as load (doubled).
    set worst_load 0.0
    foreach corner [corners] {
        set load_d [expr {[dict get $choice cpar_layout_factor] * \
            ([figure $corner cgg_nlow_per_um] * [dict get $sizes m3_w] + \
             2.0 * [figure $corner cdb_off_per_um] * [dict get $choice logic_width_um] + \
             [dict get $choice wiring_gate_f])}]
        set worst_load [expr {max($worst_load, $load_d)}]
    }
    set kd [dict get $choice doubler_k_minimum]
    set step_f [dict get $choice c1_step_f]
    set c1 [expr {max(2.0 * $step_f, ceil($kd / (1.0 - $kd) * $worst_load / $step_f - 1e-9) * $step_f)}]
    dict set sizes c1_f $c1
    dict set sizes c2_f $c1
    dict set out doubler [dict create load_f $worst_load \
        kd [expr {$c1 / ($c1 + $worst_load)}] kd_minimum $kd]

    # Gate rise through M8 and M9, gate fall through M12 and M13, and C3's
    # recharge through M3 and M4 in hold, at the worst corner.
    set rise {}
    set fall {}
    set recharge {}
    foreach corner [corners] {
        set parasitics [gate_parasitics $corner $w $sizes]
        set cpar [parasitic_total $parasitics]
        set series [expr {$c3 * $cpar / ($c3 + $cpar)}]
        lappend rise [expr {([figure $corner ron_p15_w] / [dict get $sizes m8_w] + \
            [ron_width $corner 0.9 [figure $corner vdd]] / [dict get $sizes m9_w]) * $series}]
        lappend fall [fall_tau $corner $sizes $parasitics]
        lappend recharge [expr {([figure $corner ron_nhigh_w] / [dict get $sizes m3_w] + \
            [figure $corner ron_nlow_w] / [dict get $sizes m4_w]) * $c3}]
    }
    set rise_tau [worst $rise]
    set rise_limit [expr {[dict get $choice gate_rise_s] / log(1.0 / [dict get $choice gate_settle_error])}]
    set recharge_tau [worst $recharge]
    set recharge_limit [expr {$hold / log(1.0 / [dict get $choice recharge_error])}]
    if {$rise_tau > $rise_limit} {
        error "th_sizes: gate rise time constant [format %.3g $rise_tau] s is above [format %.3g $rise_limit] s"
    }
    if {$recharge_tau > $recharge_limit} {
        error "th_sizes: C3 recharge time constant [format %.3g $recharge_tau] s is above [format %.3g $recharge_limit] s"
    }
    dict set out gate [dict create rise_tau_s $rise_tau rise_limit_s $rise_limit \
        fall_tau_s [worst $fall] recharge_tau_s $recharge_tau recharge_limit_s $recharge_limit]

    # Hold step: the pedestal at mid-scale and tt, and the spread of its
    # difference between the sides. The switch term takes the measured
    # Ron spread of a pair, scaled by gate area, as the spread of the
    # injected charge. Cs of each side is a mean of its units. Each
    # side's C3 sets its VGS, hence its channel charge.
    set corner tt
    set parasitics [gate_parasitics $corner $w $sizes]
    set pedestal [expr {-[sample_error $corner $cm 0.0 $w $c3 $parasitics 0.0]}]
    set area_ref [expr {[figure mismatch width_um] * [figure mismatch length_um]}]
    set switch_sigma [expr {[figure mismatch pair_error_sigma_pct] / 100.0 * \
        sqrt($area_ref / ($w * [dict get $sizes m11_l]))}]
    set cs_sigma [expr {sqrt(2.0 / $units) * [mim_sigma -width_um $side -length_um $side]}]
    set c3_side [mim_side -capacitance_f $c3]
    set c3_sigma [expr {sqrt(2.0) * [mim_sigma -width_um $c3_side -length_um $c3_side]}]
    set total [expr {$c3 + [parasitic_total $parasitics]}]
    set gate [vgs $corner $cm $c3 $parasitics]
    set channel_per_v [expr {([cgg_on $corner $cm] - [figure $corner cgg_off_per_um]) * $w}]
    set booster_slope [expr {0.5 * $channel_per_v / $cs_nom * $c3 * ($vdd - $gate) / $total}]
    set switch_v  [expr {$pedestal * $switch_sigma}]
    set cs_v      [expr {$pedestal * $cs_sigma}]
    set booster_v [expr {$booster_slope * $c3_sigma}]
    set sigma_v [expr {sqrt($switch_v ** 2 + $cs_v ** 2 + $booster_v ** 2)}]
    set step3 [expr {3.0 * $sigma_v}]
    set share [dict get $choice hold_step_share]
    dict set out hold_step [dict create pedestal_v $pedestal switch_pair_sigma $switch_sigma \
        cs_pair_sigma $cs_sigma c3_pair_sigma $c3_sigma switch_v $switch_v cs_v $cs_v \
        booster_v $booster_v sigma_v $sigma_v sigma_pct [expr {100.0 * $sigma_v / $pedestal}] \
        estimate_v $step3 limit_v [dict get $spec hold_step_v] plan_sigma_pct [expr {100.0 * $share}] \
        margin_pct [expr {100.0 * (1.0 - $step3 / [dict get $spec hold_step_v])}]]

    # Feedthrough: the coupling allowed from input to hold node with Cs
    # at cap low, against the off switch after the dummy. The dummy
    # cancels M11's drain-source capacitance, and the kit gives no figure
    # for how the two differ, so the whole of the larger is taken. M11's
    # gate is held at vss only through M12 and M13, so the input also
    # reaches the hold node through both overlaps, about ω·R·Cov². The
    # dummy's gate is on vss and has no such path.
    set allowed [expr {$cs_low * pow(10.0, [dict get $spec feedthrough_db] / 20.0)}]
    set omega [expr {2.0 * acos(-1) * [dict get $spec input_hz]}]
    set difference 0.0
    set bound 0.0
    set gate_path 0.0
    foreach corner [corners] {
        set cds [figure $corner cds_off_per_um]
        set difference [expr {max($difference, abs($cds * ($w - [dict get $sizes m11d_w])))}]
        set bound [expr {max($bound, abs($cds) * max($w, [dict get $sizes m11d_w]))}]
        set overlap [expr {[figure $corner cgd_off_per_um] * $w}]
        set holding [expr {[figure $corner ron_nlow_w] / [dict get $sizes m12_w] + \
            [figure $corner ron_nlow_w] / [dict get $sizes m13_w]}]
        set gate_path [expr {max($gate_path, $omega * $holding * $overlap ** 2)}]
    }
    set coupling [expr {$difference + $bound + $gate_path}]
    dict set out feedthrough [dict create allowed_f $allowed cs_low_f $cs_low \
        cds_difference_f $difference cds_bound_f $bound gate_path_f $gate_path \
        estimate_f $coupling estimate_db [expr {20.0 * log10($coupling / $cs_low)}] \
        limit_db [dict get $spec feedthrough_db] \
        margin_f [expr {$allowed - $coupling}] \
        margin_db [expr {[dict get $spec feedthrough_db] - 20.0 * log10($coupling / $cs_low)}]]

    # Supply: charge drawn from vdd per cycle and side, at tt: C3's
    # recharge from VGS at mid-scale back to vdd, the doubler's load at
    # twice vdd, the bottom plates of C1 and C2 (5 % of their value) and
    # the clocked gates.
    set corner tt
    set parasitics [gate_parasitics $corner $w $sizes]
    set gate [vgs $corner $cm $c3 $parasitics]
    set gates [expr {[figure $corner cgg_nlow_per_um] * \
        ([dict get $sizes m4_w] + [dict get $sizes m12_w] + 4 * [dict get $choice logic_width_um]) + \
        [figure $corner cgg_p15_per_um] * 2 * [dict get $choice logic_width_um]}]
    set charge [expr {$c3 * ($vdd - $gate) + 2.0 * $worst_load * 2.0 * $vdd + \
        0.05 * 2.0 * $c1 * $vdd + $gates * $vdd}]
    set current [expr {2.0 * $charge * [dict get $spec rate_hz]}]
    dict set out supply [dict create charge_c $charge estimate_a $current \
        limit_a [dict get $spec supply_a] \
        margin_pct [expr {100.0 * (1.0 - $current / [dict get $spec supply_a])}]]

    # Area: the signed-off sampling array, and per column C3, C1, C2 and
    # the devices, each MiM with 2 um all round, each device 2.5 um beyond
    # its gate, the lot doubled for rings and wiring.
    set array_um2 [lef_area plecta_mim_cc_2x2_u1p0_r1]
    set column 0.0
    foreach cap [list $c3 $c1 $c1] {
        set s [mim_side -capacitance_f $cap]
        set column [expr {$column + ($s + 4.0) ** 2}]
    }
    foreach width [list $w $w [dict get $sizes m8_w] [dict get $sizes m9_w] \
            [dict get $sizes m3_w] [dict get $sizes m4_w] [dict get $sizes m12_w] \
            [dict get $sizes m13_w] 1 1 1 1 1 1 0.5] {
        set column [expr {$column + ($width + 2.5) * (0.15 + 5.0)}]
    }
    set column [expr {2.0 * $column}]
    set area [expr {$array_um2 + 2.0 * $column}]
    dict set out area [dict create array_um2 $array_um2 column_um2 $column estimate_um2 $area \
        limit_um2 [dict get $spec area_um2] \
        margin_pct [expr {100.0 * (1.0 - $area / [dict get $spec area_um2])}]]

    dict set out sizes $sizes

    # Every device of one side, with the roles of architecture 5.2. The
    # devices whose role the plan leaves to the schematic (M5, M6, M10)
    # take the logic width.
    set logic [dict get $choice logic_width_um]
    set l [dict get $choice m11_length_um]
    set rows {}
    foreach {name type width role} [list \
        M1  nfet $logic                 "clock doubler" \
        M2  nfet $logic                 "clock doubler" \
        M3  nfet [dict get $sizes m3_w] "charges C3's top to vdd in hold" \
        M4  nfet [dict get $sizes m4_w] "holds C3's bottom at vss in hold" \
        M5  pfet $logic                 "M8's gate" \
        M6  nfet $logic                 "M8's gate" \
        M7  nfet $logic                 "reliability, in series" \
        M8  pfet [dict get $sizes m8_w] "C3's top to the gate in track" \
        M9  nfet [dict get $sizes m9_w] "C3's bottom to the input in track" \
        M10 nfet $logic                 "M8's gate" \
        M11 nfet $w                     "sampling switch" \
        M11D nfet [dict get $sizes m11d_w] "off dummy, input to the other side's hold node" \
        M12 nfet [dict get $sizes m12_w] "discharges the gate in hold" \
        M13 nfet [dict get $sizes m13_w] "reliability, in series with M12" \
        M14 nfet 0.5                    "precharges C3's top at power-up"] {
        lappend rows [list $name $type $width $l $role]
    }
    foreach {name value role} [list C1 $c1 "clock doubler" C2 $c1 "clock doubler" \
            C3 $c3 "bootstrap" CS $unit "sampling, one of $units units"] {
        set drawn [mim_side -capacitance_f $value]
        lappend rows [list $name cap_mim_m3_1 $drawn $drawn $role]
    }
    dict set out devices $rows
    return $out
}

# C3 for k >= 0.9 at every corner with the ground part of the gate
# parasitics doubled, in steps of c3_step_f.
proc plecta::th::bootstrap_capacitor {w sizes} {
    variable choice
    set c3 0.0
    set k [dict get $choice k_minimum]
    set step [dict get $choice c3_step_f]
    foreach corner [corners] {
        set need [expr {$k / (1.0 - $k) * [parasitic_total [gate_parasitics $corner $w $sizes]]}]
        set c3 [expr {max($c3, ceil($need / $step - 1e-9) * $step)}]
    }
    return $c3
}

# Gate fall time constant through M12 and M13 in series.
proc plecta::th::fall_tau {corner sizes parasitics} {
    return [expr {([figure $corner ron_nlow_w] / [dict get $sizes m12_w] + \
        [figure $corner ron_nlow_w] / [dict get $sizes m13_w]) * [parasitic_total $parasitics]}]
}

# Area of a committed cell's LEF abstract, um².
proc plecta::th::lef_area {cell} {
    variable root
    set path [file join $root views lef $cell.lef]
    if {![file readable $path]} {
        error "th_sizes: can't read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "th_sizes: no SIZE in $path"
    }
    return [expr {$width * $height}]
}

# ---------------------------------------------------------------- output

# Writes the sizes and budgets as a Tcl file of dicts.
proc plecta::th::write {path result} {
    set text "# sizes.tcl   generated by sizing/th_sizes.tcl (make sizing); do not edit\n"
    append text "# Sizes of plecta_th and first-order estimates of its budgets; SI units\n"
    append text "# unless a key names its own (um, pct, dbc). The block's benches sign it off.\n\n"
    append text "namespace eval plecta::th {\n"
    foreach section [dict keys $result] {
        append text "    variable $section {\n"
        if {$section eq "devices"} {
            append text "        # name type w_um l_um role\n"
            foreach row [dict get $result $section] {
                append text "        [list $row]\n"
            }
        } elseif {$section eq "m11_scan"} {
            append text "        # width_um c3_f worst_ron_ohm thd_estimate_dbc\n"
            foreach row [dict get $result $section] {
                lassign $row w c3 ron thd
                append text "        {$w [format %.4g $c3] [format %.4g $ron] [format %.2f $thd]}\n"
            }
        } else {
            dict for {key value} [dict get $result $section] {
                append text "        $key [format %.4g $value]\n"
            }
        }
        append text "    }\n"
    }
    append text "}\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/th_sizes.tcl OUT"
        exit 1
    }
    if {[catch {plecta::th::write [lindex $argv 0] [plecta::th::size]} message]} {
        puts stderr "th_sizes: $message"
        exit 1
    }
    puts "th_sizes: wrote [lindex $argv 0]"
}
