#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# th_sizes.tcl   sizes and budgets of the track-and-hold, plecta_th
# ----------------------------------------------------------------------
#
# Takes the track-and-hold's specification, the lecture's relations
# (sizing/sampling.tcl) and the kit's device figures (sizing/devices.tcl,
# made by sizing/device_figures.tcl) and writes the block's sizes and
# recomputed budgets to a Tcl file that the schematic and layout scripts
# read. The area comes from the library cells themselves, each drawn by
# its generator in Magic under RUNDIR (build/cells unless given).
#
# Usage: tclsh sizing/th_sizes.tcl OUT ?RUNDIR?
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
        c5_step_f          10e-15
        doubler_k_minimum  0.65
        doubler_k_maximum  0.72
        bottom_dip_v       0.45
        mim_side_least_um  2
        mim_side_most_um   30
        gate_settle_error  0.01
        recharge_error     0.001
        tau_share          0.1
        finger_um          5
        hold_step_share    0.1
        bottom_plate_share 0.05
        routing_allowance  1.0
        array_clearance_um 5

        m1_w_um            2
        m2_w_um            2
        m3_w_um            4
        m4_w_um            2
        m5_w_um            0.42
        m6_w_um            1
        m7_w_um            1
        m8_w_um            2
        m9_w_um            2
        m10_w_um           1
        m12_w_um           4
        m13_w_um           2
        m14_w_um           0.5
        m25_w_um           2
        m17_w_um           2
        m18_w_um           4
        m19_w_um           2
        m20_w_um           2
        m21_w_um           2
        m22_w_um           2

        clkb_tau_s         0.25e-9
        clkb_wiring_f      20e-15
        pump_clk_tau_s     0.25e-9
        pump_clk_wiring_f  20e-15
        local_wiring_f     5e-15
        inverter_min_um    1
        inverter_step_um   0.5
        inverter_ratio     2
        inverter_widest_um 20
    }

    # The first three are the corners of the limits. Slow nfets hot at
    # low supply give M11 its highest on-resistance, so they bound it too.
    variable corner_names {tt ss_cold_low ff_hot_high ss_hot_low sf_hot_low}

    # Widths M11 may take: whole um, the switch pair's fingers being
    # drawn at up to 5 um each.
    variable m11_widths {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 18 20 24 28 32}

    # Switch devices of one side and of the shared clock generator, with
    # their kinds.
    variable side_switches {
        M1 n M2 n M3 n M4 n M5 p M6 n M7 n M8 p M9 n M10 n M12 n M13 n M14 n M25 n
    }
    variable clock_switches {
        M15 n M16 p M17 n M18 p M19 n M20 n M21 p M22 p M23 n M24 p
    }

    variable capacitance_cache {}

    # Library cells are drawn once a run folder and process.
    variable cell_folder [file join $root build cells]
    variable cell_cache {}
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
#   channel  channel charge of M11, M9 and M10, which forms above threshold
#   off      their off-state gate capacitance, whose far side sits at the
#            input in hold and track, or at vss, so it acts as to ground
#   source   overlap of M9 and M10 on C3's bottom, at vss in hold, at the
#            input in track
#   ground   junctions of M8 and M25 and the wiring, times the layout factor
# The sum is Cx of the lecture's C3/(C3 + Cx). Farads. M10 sits between
# C3's bottom and M8's gate, which M10 itself ties to the bottom in
# track, so it is counted with M9.
#
# The charge entry is not a capacitance: the pfet M5 is on in hold and
# gives up its inversion charge as the gate rises past vdd - |Vtp|, then
# carries almost none, so it enters VGS as that charge and not as part
# of Cx. Coulombs.
proc plecta::th::gate_parasitics {corner w sizes} {
    variable choice
    set nfets [expr {[dict get $sizes m9_w] + [dict get $sizes m10_w]}]
    set off_per_um [figure $corner cgg_off_per_um]
    set overlap_per_um [figure $corner cgd_off_per_um]
    set channel [expr {([cgg_on $corner 0.9] - $off_per_um) * ($w + $nfets)}]
    set off [expr {$off_per_um * $w + ($off_per_um - $overlap_per_um) * $nfets}]
    set source [expr {$overlap_per_um * $nfets}]
    set junction [expr {[figure $corner cdb_off_per_um] * \
        ([dict get $sizes m8_w] + [dict get $sizes m25_w])}]
    set ground [expr {[dict get $choice cpar_layout_factor] * \
        ($junction + [dict get $choice wiring_gate_f])}]
    set charge [expr {[pfet_gates $corner $sizes] * \
        ([figure $corner vdd] - [figure $corner vth_p15])}]
    return [dict create channel $channel off $off source $source ground $ground charge $charge]
}

# On-state gate capacitance of M5 on the gate node. Farads.
proc plecta::th::pfet_gates {corner sizes} {
    return [expr {[figure $corner cgg_p15_per_um] * [dict get $sizes m5_w]}]
}

# Sum of a dict of capacitances, leaving out a charge entry.
proc plecta::th::parasitic_total {parasitics} {
    return [tcl::mathop::+ {*}[dict values [dict remove $parasitics charge]]]
}

# Whole load of the gate node while it moves, for its rise, its fall and
# the bottom-plate dip: Cx with the pfet gates at their on-state figure.
proc plecta::th::gate_load {corner w sizes} {
    return [expr {[parasitic_total [gate_parasitics $corner $w $sizes]] + [pfet_gates $corner $sizes]}]
}

# Bootstrapped VGS at a source voltage vs. In hold C3 holds vdd and the
# gate node is at vss. In track the charge is shared, so
#   VGS = (C3·vdd − (Coff + Cground)·vs + Cchannel·Vth(vs) − Qpfet) / (C3 + Cx)
# which is vdd·C3/(C3 + Cx) of the lecture "EE247 Lecture 16: Data
# Converters, ADC Design (Sampling)", slide 53, at vs = 0 with no
# threshold and no pfet. M11's drain is taken at the input in hold as
# well, as it is for a slow input.
proc plecta::th::vgs {corner vs c3 parasitics} {
    set vdd [figure $corner vdd]
    set total [expr {$c3 + [parasitic_total $parasitics]}]
    set to_ground [expr {[dict get $parasitics off] + [dict get $parasitics ground]}]
    set charge [expr {[dict exists $parasitics charge] ? [dict get $parasitics charge] : 0.0}]
    return [expr {($c3 * $vdd - $to_ground * $vs + \
        [dict get $parasitics channel] * [vth $corner $vs] - $charge) / $total}]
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

    # The bootstrapped gate falls from v + VGS to vss in about 0.3 ns, no
    # slower than the tracking time constant, so the channel returns little
    # of the overlap charge: the fast-clock case of slide 69, with the
    # whole swing on the overlap.
    set injection [expr {(0.5 * $channel + $overlap * ($v + $gate)) / $cs}]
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
    variable corner_names
    return $corner_names
}

proc plecta::th::worst {values} {
    return [tcl::mathfunc::max {*}$values]
}

# The corner of the largest value in a dict of corner value, and that
# value. The first corner listed wins a tie.
proc plecta::th::worst_corner {values} {
    set found ""
    dict for {corner value} $values {
        if {$found eq "" || $value > $largest} {
            set found $corner
            set largest $value
        }
    }
    return [list $found $largest]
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
# worst-corner THD estimate, with C3 sized for the width. The corners
# that bound each follow.
proc plecta::th::m11_figures {w sizes} {
    set c3 [lindex [bootstrap_capacitor $w $sizes] 0]
    set rons {}
    set thds {}
    foreach corner [corners] {
        set parasitics [gate_parasitics $corner $w $sizes]
        set ron 0.0
        foreach vs {0.6 0.75 0.9 1.05 1.2} {
            set ron [expr {max($ron, [ron_width $corner $vs [vgs $corner $vs $c3 $parasitics]] / $w)}]
        }
        dict set rons $corner $ron
        set fall [fall_tau $corner $sizes $parasitics]
        dict set thds $corner [thd_estimate $corner $w $c3 $parasitics $fall]
    }
    lassign [worst_corner $rons] ron_corner ron
    lassign [worst_corner $thds] thd_corner thd
    return [list $c3 $ron $thd $ron_corner $thd_corner]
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

    # Switches other than M11 keep the widths of the choices.
    set sizes [dict create]
    foreach device {1 2 3 4 5 6 7 8 9 10 12 13 14 25 17 18 19 20 21 22} {
        dict set sizes m${device}_w [dict get $choice m${device}_w_um]
    }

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
        lassign [m11_figures [expr {$fingers * $finger}] $sizes] c3 ron thd ron_corner thd_corner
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
        ron_worst_ohm $ron ron_worst_corner $ron_corner time_constants $constants \
        window_s $window load_f $load \
        tau_s [expr {($ron + $source_ohm) * $load}] tau_budget_s $tau_budget \
        constants_available [expr {$window / (($ron + $source_ohm) * $load)}]]
    dict set out thd [dict create estimate_dbc $thd estimate_corner $thd_corner \
        lag_dbc [dict get $parts lag] \
        injection_dbc [dict get $parts injection] delay_dbc [dict get $parts delay] \
        limit_dbc [dict get $spec thd_dbc] margin_db [expr {[dict get $spec thd_dbc] - $thd}]]

    # Bootstrap ratio and VGS over the swing at every corner. Both are
    # negated so that worst_corner finds the least.
    set shortfalls {}
    set drops {}
    foreach corner [corners] {
        set parasitics [gate_parasitics $corner $w $sizes]
        dict set shortfalls $corner [expr {-$c3 / ($c3 + [parasitic_total $parasitics])}]
        foreach vs {0.6 1.2} {
            dict set drops "$corner $vs" [expr {-[vgs $corner $vs $c3 $parasitics]}]
        }
    }
    lassign [worst_corner $shortfalls] k_corner k_least
    lassign [worst_corner $drops] vgs_where vgs_least
    set parasitics [gate_parasitics tt $w $sizes]
    dict set out bootstrap [dict create c3_corner [lindex [bootstrap_capacitor $w $sizes] 1] \
        k_least [expr {-$k_least}] k_least_corner $k_corner k_minimum [dict get $choice k_minimum] \
        vgs_tt_low_v [vgs tt 0.6 $c3 $parasitics] vgs_tt_mid_v [vgs tt $cm $c3 $parasitics] \
        vgs_tt_high_v [vgs tt 1.2 $c3 $parasitics] vgs_least_v [expr {-$vgs_least}] \
        vgs_least_corner [lindex $vgs_where 0]]

    # C4: C3's bottom may fall by at most bottom_dip_v at track start.
    set c4 [lindex [bottom_capacitor $w $sizes] 0]
    dict set sizes c4_f $c4
    set dips {}
    foreach corner [corners] {
        dict set dips $corner [bottom_dip $corner $w $sizes $c4]
    }
    lassign [worst_corner $dips] dip_corner dip
    dict set out bottom_plate [dict create c4_f $c4 \
        gate_f [gate_load $dip_corner $w $sizes] \
        bottom_f [bottom_load $dip_corner $sizes] vdd_v [figure $dip_corner vdd] \
        dip_v $dip dip_corner $dip_corner dip_limit_v [dict get $choice bottom_dip_v]]

    # Doubler: C1 = C2 and C5 = C6 hold the pump ratio in its window, and
    # M3 must still bring C3's top to vdd in hold at the least ratio.
    lassign [pump_capacitors $sizes] c1 c5
    foreach key {c1_f c2_f} { dict set sizes $key $c1 }
    foreach key {c5_f c6_f} { dict set sizes $key $c5 }
    set loads {}
    set bares {}
    set least {}
    set most {}
    set headroom {}
    foreach corner [corners] {
        dict set loads $corner [doubler_load $corner $sizes]
        dict set bares $corner [expr {-[doubler_devices $corner $sizes]}]
        set kd [pump_ratio $corner $sizes $c1 $c5]
        dict set least $corner [expr {-$kd}]
        dict set most $corner [pump_ratio $corner $sizes $c1 $c5 devices]
        dict set headroom $corner [expr {-[m3_headroom $corner $kd]}]
    }
    lassign [worst_corner $loads] load_corner worst_load
    lassign [worst_corner $bares] bare_corner bare_load
    lassign [worst_corner $least] least_corner kd_least
    lassign [worst_corner $most] most_corner kd_most
    lassign [worst_corner $headroom] m3_corner m3_headroom
    set kd_least [expr {-$kd_least}]
    set m3_headroom [expr {-$m3_headroom}]
    set m3_vth [threshold $m3_corner [figure $m3_corner vdd]]
    if {$m3_headroom < 0} {
        error "th_sizes: M3 can't bring C3's top to vdd in hold at $m3_corner, the pump ratio\
            [format %.3f [expr {-[dict get $least $m3_corner]}]] lifts its gate by less than its\
            threshold of [format %.3f $m3_vth] V"
    }
    dict set out doubler [dict create c1_f $c1 c5_f $c5 load_f $worst_load load_corner $load_corner \
        devices_f [expr {-$bare_load}] devices_corner $bare_corner \
        kd_least $kd_least kd_least_corner $least_corner kd_most $kd_most kd_most_corner $most_corner \
        kd_minimum [dict get $choice doubler_k_minimum] kd_maximum [dict get $choice doubler_k_maximum] \
        m3_threshold_v $m3_vth m3_headroom_v $m3_headroom m3_corner $m3_corner]

    # Clock inverters: the least nfet on the width step, with the pfet at
    # the ratio, whose edge meets the time constant at every corner, for
    # clkb (M15, M16) and for the pump clock (M23, M24).
    lassign [clock_inverter $sizes clkb] wn wp
    dict set sizes m15_w $wn
    dict set sizes m16_w $wp
    set taus {}
    foreach corner [corners] {
        dict set taus $corner [clkb_tau $corner $sizes $wn $wp]
    }
    lassign [worst_corner $taus] tau_corner clkb_tau
    set clkb_parts [clkb_load $tau_corner $sizes $wn $wp]
    dict set out clkb [dict create nfet_w_um $wn pfet_w_um $wp \
        load_f [parasitic_total $clkb_parts] gates_f [dict get $clkb_parts gates] \
        inverter_f [dict get $clkb_parts inverter] \
        c2_series_f [dict get $clkb_parts c2_series] c2_bottom_f [dict get $clkb_parts c2_bottom] \
        junction_f [dict get $clkb_parts junction] wiring_f [dict get $clkb_parts wiring] \
        tau_s $clkb_tau tau_limit_s [dict get $choice clkb_tau_s] tau_corner $tau_corner \
        edge_s [dict get $spec edge_s]]

    lassign [clock_inverter $sizes pump_clk] pump_wn pump_wp
    dict set sizes m23_w $pump_wn
    dict set sizes m24_w $pump_wp
    set taus {}
    foreach corner [corners] {
        dict set taus $corner [inverter_tau pump_clk_load $corner $sizes $pump_wn $pump_wp]
    }
    lassign [worst_corner $taus] pump_corner pump_tau
    set pump_parts [pump_clk_load $pump_corner $sizes $pump_wn $pump_wp]
    dict set out pump_clk [dict create nfet_w_um $pump_wn pfet_w_um $pump_wp \
        load_f [parasitic_total $pump_parts] gates_f [dict get $pump_parts gates] \
        c1_series_f [dict get $pump_parts c1_series] c1_bottom_f [dict get $pump_parts c1_bottom] \
        junction_f [dict get $pump_parts junction] wiring_f [dict get $pump_parts wiring] \
        tau_s $pump_tau tau_limit_s [dict get $choice pump_clk_tau_s] tau_corner $pump_corner]

    # clkd and the NAND keep the widths of the choices; their time
    # constants are reported.
    set clkd {}
    set nand {}
    foreach corner [corners] {
        dict set clkd $corner [clkd_tau $corner $sizes]
        dict set nand $corner [nand_tau $corner $sizes]
    }
    lassign [worst_corner $clkd] clkd_corner clkd_tau
    lassign [worst_corner $nand] nand_corner nand_tau
    dict set out clock_generator [dict create clkd_tau_s $clkd_tau clkd_corner $clkd_corner \
        clkd_load_f [clkd_load $clkd_corner $sizes] nand_tau_s $nand_tau nand_corner $nand_corner \
        nand_load_f [nand_load $nand_corner $sizes]]

    # Gate rise through M8 and M9, gate fall through M25, M13 and M12, and
    # C3's recharge through M3 and M4 in hold, at the worst corner. M9
    # also charges C4 to the input and M4 discharges it, so C4 adds to
    # the charge through each. The diode M14 also charges C3's top up to
    # vdd less a threshold, and is left out to keep the recharge on the
    # safe side.
    set rise {}
    set fall {}
    set recharge {}
    foreach corner [corners] {
        set parasitics [gate_parasitics $corner $w $sizes]
        set cpar [gate_load $corner $w $sizes]
        set series [expr {$c3 * $cpar / ($c3 + $cpar)}]
        dict set rise $corner [expr {[figure $corner ron_p15_w] / [dict get $sizes m8_w] * $series + \
            [ron_width $corner 0.9 [figure $corner vdd]] / [dict get $sizes m9_w] * ($series + $c4)}]
        dict set fall $corner [fall_tau $corner $sizes $parasitics]
        dict set recharge $corner [expr {[figure $corner ron_nhigh_w] / [dict get $sizes m3_w] * $c3 + \
            [figure $corner ron_nlow_w] / [dict get $sizes m4_w] * ($c3 + $c4)}]
    }
    lassign [worst_corner $rise] rise_corner rise_tau
    lassign [worst_corner $fall] fall_corner fall_tau
    lassign [worst_corner $recharge] recharge_corner recharge_tau
    set rise_limit [expr {[dict get $choice gate_rise_s] / log(1.0 / [dict get $choice gate_settle_error])}]
    set recharge_limit [expr {$hold / log(1.0 / [dict get $choice recharge_error])}]
    if {$rise_tau > $rise_limit} {
        error "th_sizes: gate rise time constant [format %.3g $rise_tau] s is above [format %.3g $rise_limit] s"
    }
    if {$recharge_tau > $recharge_limit} {
        error "th_sizes: C3 recharge time constant [format %.3g $recharge_tau] s is above [format %.3g $recharge_limit] s"
    }
    dict set out gate [dict create rise_tau_s $rise_tau rise_corner $rise_corner \
        rise_limit_s $rise_limit fall_tau_s $fall_tau fall_corner $fall_corner \
        recharge_tau_s $recharge_tau recharge_corner $recharge_corner \
        recharge_limit_s $recharge_limit]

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
    # gate is held at vss only through M25, M13 and M12, so the input also
    # reaches the hold node through both overlaps, about ω·R·Cov². The
    # dummy's gate is on vss and has no such path.
    set allowed [expr {$cs_low * pow(10.0, [dict get $spec feedthrough_db] / 20.0)}]
    set omega [expr {2.0 * acos(-1) * [dict get $spec input_hz]}]
    set difference 0.0
    set bound 0.0
    set paths {}
    foreach corner [corners] {
        set cds [figure $corner cds_off_per_um]
        set difference [expr {max($difference, abs($cds * ($w - [dict get $sizes m11d_w])))}]
        set bound [expr {max($bound, abs($cds) * max($w, [dict get $sizes m11d_w]))}]
        set overlap [expr {[figure $corner cgd_off_per_um] * $w}]
        set holding [holding_resistance $corner $sizes]
        dict set paths $corner [expr {$omega * $holding * $overlap ** 2}]
    }
    lassign [worst_corner $paths] path_corner gate_path
    set coupling [expr {$difference + $bound + $gate_path}]
    dict set out feedthrough [dict create allowed_f $allowed cs_low_f $cs_low \
        cds_difference_f $difference cds_bound_f $bound gate_path_f $gate_path \
        gate_path_corner $path_corner \
        estimate_f $coupling estimate_db [expr {20.0 * log10($coupling / $cs_low)}] \
        limit_db [dict get $spec feedthrough_db] \
        margin_f [expr {$allowed - $coupling}] \
        margin_db [expr {[dict get $spec feedthrough_db] - 20.0 * log10($coupling / $cs_low)}]]

    # Supply: charge drawn from vdd per cycle, at tt. Each side takes C3's
    # recharge from VGS at mid-scale back to vdd, both pump nodes' loads
    # with C5 and C6 at twice vdd, and the gates that switch every cycle
    # apart from those on the clock generator's nets. The clock generator
    # charges clkb, clkd, the NAND's output and the pump clock once a
    # cycle. Crowbar current during the 1 ns input edges is not
    # estimated. C4 is charged to the input through M9, so its charge
    # comes from the input, not from vdd, and is given apart.
    set corner tt
    set parasitics [gate_parasitics $corner $w $sizes]
    set gate [vgs $corner $cm $c3 $parasitics]
    set gates [expr {[figure $corner cgg_nlow_per_um] * ([dict get $sizes m1_w] + \
        [dict get $sizes m2_w] + [dict get $sizes m10_w]) + \
        [figure $corner cgg_p15_per_um] * ([dict get $sizes m5_w] + [dict get $sizes m8_w])}]
    set side_charge [expr {$c3 * ($vdd - $gate) + 2.0 * ($worst_load + $c5) * 2.0 * $vdd + \
        $gates * $vdd}]
    set clkb_charge [expr {[parasitic_total [clkb_load $corner $sizes $wn $wp]] * $vdd}]
    set clock_charge [expr {([clkd_load $corner $sizes] + [nand_load $corner $sizes] + \
        [parasitic_total [pump_clk_load $corner $sizes $pump_wn $pump_wp]]) * $vdd}]
    set charge [expr {2.0 * $side_charge + $clkb_charge + $clock_charge}]
    set current [expr {$charge * [dict get $spec rate_hz]}]
    set input_charge [expr {$c4 * $cm}]
    dict set out supply [dict create side_charge_c $side_charge clkb_charge_c $clkb_charge \
        clock_charge_c $clock_charge charge_c $charge estimate_a $current \
        limit_a [dict get $spec supply_a] \
        margin_pct [expr {100.0 * (1.0 - $current / [dict get $spec supply_a])}] \
        input_charge_c $input_charge input_a [expr {$input_charge * [dict get $spec rate_hz]}]]

    dict set out sizes $sizes

    # Every device of one side and of the shared clock generator, with
    # their roles.
    set l [dict get $choice m11_length_um]
    set rows {}
    foreach {name type width role} [list \
        M1   nfet [dict get $sizes m1_w]   "clock doubler" \
        M2   nfet [dict get $sizes m2_w]   "clock doubler" \
        M3   nfet [dict get $sizes m3_w]   "charges C3's top to vdd in hold" \
        M4   nfet [dict get $sizes m4_w]   "holds C3's bottom at vss in hold" \
        M5   pfet [dict get $sizes m5_w]   "M8's gate" \
        M6   nfet [dict get $sizes m6_w]   "M8's gate" \
        M7   nfet [dict get $sizes m7_w]   "reliability, in series with M6" \
        M8   pfet [dict get $sizes m8_w]   "C3's top to the gate in track" \
        M9   nfet [dict get $sizes m9_w]   "C3's bottom to the input in track" \
        M10  nfet [dict get $sizes m10_w]  "M8's gate" \
        M11  nfet $w                       "sampling switch" \
        M11D nfet [dict get $sizes m11d_w] "off dummy, input to the other side's hold node" \
        M12  nfet [dict get $sizes m12_w]  "discharges the gate in hold" \
        M13  nfet [dict get $sizes m13_w]  "reliability, in series with M12" \
        M14  nfet [dict get $sizes m14_w]  "diode from vdd that precharges C3's top at power-up" \
        M25  nfet [dict get $sizes m25_w]  "reliability, gate discharge, gate on C3's top" \
        M15  nfet $wn                      "clkb inverter, shared" \
        M16  pfet $wp                      "clkb inverter, shared" \
        M17  nfet [dict get $sizes m17_w]  "clkd inverter, shared" \
        M18  pfet [dict get $sizes m18_w]  "clkd inverter, shared" \
        M19  nfet [dict get $sizes m19_w]  "pump clock NAND, clkd, at the output" \
        M20  nfet [dict get $sizes m20_w]  "pump clock NAND, clk, at vss" \
        M21  pfet [dict get $sizes m21_w]  "pump clock NAND, clk, shared" \
        M22  pfet [dict get $sizes m22_w]  "pump clock NAND, clkd, shared" \
        M23  nfet $pump_wn                 "pump clock inverter, shared" \
        M24  pfet $pump_wp                 "pump clock inverter, shared"] {
        lappend rows [list $name $type $width $l $role]
    }
    foreach {name value role} [list C1 $c1 "clock doubler, on the pump clock" \
            C2 $c1 "clock doubler, on clkb" C3 $c3 "bootstrap" \
            C4 $c4 "holds C3's bottom at track start" C5 $c5 "pump ratio, on C1's top" \
            C6 $c5 "pump ratio, on C2's top" CS $unit "sampling, one of $units units"] {
        set drawn [mim_side -capacitance_f $value]
        lappend rows [list $name cap_mim_m3_1 $drawn $drawn $role]
    }
    dict set out devices $rows

    # Area: every instance is a library cell, drawn here by its generator
    # and measured from its LEF. The columns and the clock generator get the
    # routing allowance for wiring channels and the spacing between their
    # rings. The array gets a clearance band on its left and right edges
    # only, because the hold nodes leave it on met3 and met4 over the top.
    set cells [measure_cells [cell_rows $sizes $units $unit]]
    dict set out cells $cells
    set total 0.0
    set column 0.0
    set clock_area 0.0
    foreach row $cells {
        lassign $row devices count cell width height
        set each [expr {$width * $height}]
        set total [expr {$total + $count * $each}]
        if {"CS" in $devices} {
            set array_um2 $each
            set array_height $height
        } elseif {$count == 2} {
            set column [expr {$column + $each}]
        } elseif {$count == 1} {
            set clock_area [expr {$clock_area + $each}]
        }
    }
    set routing [expr {[dict get $choice routing_allowance] * (2.0 * $column + $clock_area)}]
    set clearance [expr {2.0 * [dict get $choice array_clearance_um] * $array_height}]
    set area [expr {$total + $routing + $clearance}]
    dict set out area [dict create array_um2 $array_um2 column_um2 $column \
        clock_um2 $clock_area cells_um2 $total routing_um2 $routing \
        clearance_um2 $clearance estimate_um2 $area limit_um2 [dict get $spec area_um2] \
        margin_pct [expr {100.0 * (1.0 - $area / [dict get $spec area_um2])}]]
    return $out
}

# C3 for k >= 0.9 at every corner with the ground part of the gate
# parasitics doubled, in steps of c3_step_f, and the corner that sets it.
proc plecta::th::bootstrap_capacitor {w sizes} {
    variable choice
    set k [dict get $choice k_minimum]
    set step [dict get $choice c3_step_f]
    set needs {}
    foreach corner [corners] {
        dict set needs $corner [expr {$k / (1.0 - $k) * [parasitic_total [gate_parasitics $corner $w $sizes]]}]
    }
    lassign [worst_corner $needs] corner need
    return [list [expr {ceil($need / $step - 1e-9) * $step}] $corner]
}

# Gate fall time constant through M25, M13 and M12 in series. M25's gate
# is C3's top, taken at vdd as it is once M3 has recharged the top.
proc plecta::th::fall_tau {corner sizes parasitics} {
    return [expr {[holding_resistance $corner $sizes] * \
        ([parasitic_total $parasitics] + [pfet_gates $corner $sizes])}]
}

proc plecta::th::holding_resistance {corner sizes} {
    set r [figure $corner ron_nlow_w]
    return [expr {$r / [dict get $sizes m12_w] + $r / [dict get $sizes m13_w] + \
        $r / [dict get $sizes m25_w]}]
}

# ---------------------------------------------------------------- bootstrap bottom plate

# Capacitance on C3's bottom apart from C4: C3's bottom plate and the
# junctions of M4, M6, M9 and M10. It is not doubled for layout, because a
# smaller figure asks for a larger C4.
proc plecta::th::bottom_load {corner sizes} {
    variable choice
    return [expr {[dict get $choice bottom_plate_share] * [dict get $sizes c3_f] + \
        [figure $corner cdb_off_per_um] * ([dict get $sizes m4_w] + [dict get $sizes m9_w] + \
        [dict get $sizes m10_w] + [dict get $sizes m6_w])}]
}

# First-order fall of C3's bottom as M8 joins C3's top to the gate at
# track start: the gate node at 0 V takes its charge from C3 while C4 and
# the bottom's own load hold the bottom plate. Volts.
proc plecta::th::bottom_dip {corner w sizes c4} {
    set cg [gate_load $corner $w $sizes]
    return [expr {[figure $corner vdd] * $cg / ($cg + $c4 + [bottom_load $corner $sizes])}]
}

# C4 for a dip within bottom_dip_v at every corner, on the c1_step_f
# step and at least two steps, and the corner that sets it.
proc plecta::th::bottom_capacitor {w sizes} {
    variable choice
    set limit [dict get $choice bottom_dip_v]
    set step [dict get $choice c1_step_f]
    set needs {}
    foreach corner [corners] {
        set cg [gate_load $corner $w $sizes]
        dict set needs $corner [expr {[figure $corner vdd] * $cg / $limit - $cg - \
            [bottom_load $corner $sizes]}]
    }
    lassign [worst_corner $needs] corner need
    set c4 [expr {max(2.0 * $step, ceil($need / $step - 1e-9) * $step)}]
    mim_fits C4 $c4
    return [list $c4 $corner]
}

# A MiM value must have a side that the kit's generator draws.
proc plecta::th::mim_fits {name value} {
    variable choice
    set side [mim_side -capacitance_f $value]
    set least [dict get $choice mim_side_least_um]
    set most [dict get $choice mim_side_most_um]
    if {$side < $least - 1e-9 || $side > $most + 1e-9} {
        error "th_sizes: $name of [format %.3g $value] F needs a MiM side of $side um,\
            outside the kit's $least to $most um"
    }
    return $side
}

# ---------------------------------------------------------------- clocks

# Device part of the load on the top of C1 or C2 of the doubler: M3's
# gate and M1's and M2's junctions.
proc plecta::th::doubler_devices {corner sizes} {
    return [expr {[figure $corner cgg_nlow_per_um] * [dict get $sizes m3_w] + \
        [figure $corner cdb_off_per_um] * ([dict get $sizes m1_w] + [dict get $sizes m2_w])}]
}

# The same with wiring, doubled for layout. The top plate's own
# parasitic is left to the wiring figure, because the bottom plate lies
# under it.
proc plecta::th::doubler_load {corner sizes} {
    variable choice
    return [expr {[dict get $choice cpar_layout_factor] * \
        ([doubler_devices $corner $sizes] + [dict get $choice wiring_gate_f])}]
}

# Threshold of M11's device at a source voltage with the body at vss.
# Above the simulated range it is extended along the last segment. The
# body effect flattens with source voltage, so this overstates it.
proc plecta::th::threshold {corner vs} {
    set table [figure $corner vth_m11]
    set keys [lsort -real [dict keys $table]]
    if {$vs <= [lindex $keys end]} {
        return [vth $corner $vs]
    }
    set x0 [lindex $keys end-1]
    set x1 [lindex $keys end]
    set y0 [dict get $table $x0]
    set y1 [dict get $table $x1]
    return [expr {$y1 + ($y1 - $y0) * ($vs - $x1) / ($x1 - $x0)}]
}

# Pump ratio C1/(C1 + C5 + load) of one corner, with the doubler's full
# load or its devices alone.
proc plecta::th::pump_ratio {corner sizes c1 c5 {part full}} {
    if {$part eq "full"} {
        set load [doubler_load $corner $sizes]
    } else {
        set load [doubler_devices $corner $sizes]
    }
    return [expr {$c1 / ($c1 + $c5 + $load)}]
}

# C1 = C2 and C5 = C6 of the doubler. The pump ratio must stay within
# the kd window at every corner: at most doubler_k_maximum on the
# devices' load alone, the schematic's case and the highest ratio, and
# at least doubler_k_minimum on the full load. C1 is the least on its
# step, at least two steps, for which a C5 on its own step fits, and C5
# is the least that fits. Returns C1 and C5.
proc plecta::th::pump_capacitors {sizes} {
    variable choice
    set low [dict get $choice doubler_k_minimum]
    set high [dict get $choice doubler_k_maximum]
    set step [dict get $choice c1_step_f]
    set c5_step [dict get $choice c5_step_f]
    set side [dict get $choice mim_side_least_um]
    set c5_least [expr {ceil([mim_capacitance -width_um $side -length_um $side] / $c5_step - 1e-9) * $c5_step}]
    set bare {}
    set full {}
    foreach corner [corners] {
        lappend bare [doubler_devices $corner $sizes]
        lappend full [doubler_load $corner $sizes]
    }
    set bare [tcl::mathfunc::min {*}$bare]
    set full [tcl::mathfunc::max {*}$full]
    set largest [mim_capacitance -width_um [dict get $choice mim_side_most_um] \
        -length_um [dict get $choice mim_side_most_um]]
    for {set count 2} {$count * $step <= $largest} {incr count} {
        set c1 [expr {$count * $step}]
        set need [expr {$c1 / $high - $c1 - $bare}]
        set c5 [expr {max($c5_least, ceil($need / $c5_step - 1e-9) * $c5_step)}]
        if {$c5 <= $c1 / $low - $c1 - $full + 1e-9 * $c5_step} {
            return [list $c1 $c5]
        }
    }
    error "th_sizes: no C1 up to [format %.3g $largest] F with C5 on its\
        [format %.3g $c5_step] F step keeps the pump ratio within $low to $high at every corner"
}

# Headroom of M3 in hold at a pump ratio: its gate reaches (1 + kd)·vdd
# and its source must reach vdd, with the body at vss. Volts.
proc plecta::th::m3_headroom {corner kd} {
    set vdd [figure $corner vdd]
    return [expr {$kd * $vdd - [threshold $corner $vdd]}]
}

# Load on clkb for an inverter of nfet width wn and pfet width wp, both
# sides, split by origin. C2's top is not held while clkb moves (M2 turns
# off as C1's top falls), so C2 appears in series with its top node,
# which holds C6 and the doubler's load. The pfet's junction is taken at
# the nfet's figure. Farads.
proc plecta::th::clkb_load {corner sizes wn wp} {
    variable choice
    set c2 [dict get $sizes c2_f]
    set top [expr {[doubler_load $corner $sizes] + [dict get $sizes c6_f]}]
    set factor [dict get $choice cpar_layout_factor]
    return [dict create \
        gates     [expr {2.0 * [figure $corner cgg_nlow_per_um] * ([dict get $sizes m4_w] + [dict get $sizes m12_w])}] \
        inverter  [expr {[figure $corner cgg_nlow_per_um] * [dict get $sizes m17_w] + \
                         [figure $corner cgg_p15_per_um] * [dict get $sizes m18_w]}] \
        c2_series [expr {2.0 * $c2 * $top / ($c2 + $top)}] \
        c2_bottom [expr {2.0 * [dict get $choice bottom_plate_share] * $c2}] \
        junction  [expr {$factor * [figure $corner cdb_off_per_um] * ($wn + $wp)}] \
        wiring    [expr {$factor * [dict get $choice clkb_wiring_f]}]]
}

# Load on the pump clock of C1's bottom plates and M6's gates, both
# sides, for an inverter of wn and wp. C1's top floats while the pump
# clock moves (M1 is off), as C2's does on clkb, so C1 is in series with
# C5 and the doubler's load. Farads.
proc plecta::th::pump_clk_load {corner sizes wn wp} {
    variable choice
    set c1 [dict get $sizes c1_f]
    set top [expr {[doubler_load $corner $sizes] + [dict get $sizes c5_f]}]
    set factor [dict get $choice cpar_layout_factor]
    return [dict create \
        gates     [expr {2.0 * [figure $corner cgg_nlow_per_um] * [dict get $sizes m6_w]}] \
        c1_series [expr {2.0 * $c1 * $top / ($c1 + $top)}] \
        c1_bottom [expr {2.0 * [dict get $choice bottom_plate_share] * $c1}] \
        junction  [expr {$factor * [figure $corner cdb_off_per_um] * ($wn + $wp)}] \
        wiring    [expr {$factor * [dict get $choice pump_clk_wiring_f]}]]
}

# Load on clkd: the NAND's M19 and M22 gates, M17's and M18's junctions
# and the clock generator's own wiring.
proc plecta::th::clkd_load {corner sizes} {
    variable choice
    set factor [dict get $choice cpar_layout_factor]
    return [expr {[figure $corner cgg_nlow_per_um] * [dict get $sizes m19_w] + \
        [figure $corner cgg_p15_per_um] * [dict get $sizes m22_w] + \
        $factor * ([figure $corner cdb_off_per_um] * ([dict get $sizes m17_w] + [dict get $sizes m18_w]) + \
        [dict get $choice local_wiring_f])}]
}

# Load on the NAND's output: M23's and M24's gates, the junctions of M19,
# M21 and M22 and the clock generator's own wiring.
proc plecta::th::nand_load {corner sizes} {
    variable choice
    set factor [dict get $choice cpar_layout_factor]
    return [expr {[figure $corner cgg_nlow_per_um] * [dict get $sizes m23_w] + \
        [figure $corner cgg_p15_per_um] * [dict get $sizes m24_w] + \
        $factor * ([figure $corner cdb_off_per_um] * ([dict get $sizes m19_w] + \
        [dict get $sizes m21_w] + [dict get $sizes m22_w]) + [dict get $choice local_wiring_f])}]
}

# Time constants of clkd and of the NAND's output. The NAND falls through
# M19 and M20 in series and rises through one pfet alone.
proc plecta::th::clkd_tau {corner sizes} {
    set resistance [expr {max(double([figure $corner redge_n_w]) / [dict get $sizes m17_w], \
        double([figure $corner redge_p_w]) / [dict get $sizes m18_w])}]
    return [expr {$resistance * [clkd_load $corner $sizes]}]
}

proc plecta::th::nand_tau {corner sizes} {
    set fall [expr {double([figure $corner redge_n_w]) / [dict get $sizes m19_w] + \
        double([figure $corner redge_n_w]) / [dict get $sizes m20_w]}]
    set rise [expr {double([figure $corner redge_p_w]) / min([dict get $sizes m21_w], [dict get $sizes m22_w])}]
    return [expr {max($fall, $rise) * [nand_load $corner $sizes]}]
}

# Time constant of an inverter's slower edge through its edge
# resistance into the load that the named procedure gives.
proc plecta::th::inverter_tau {load corner sizes wn wp} {
    set resistance [expr {max(double([figure $corner redge_n_w]) / $wn, double([figure $corner redge_p_w]) / $wp)}]
    return [expr {$resistance * [parasitic_total [$load $corner $sizes $wn $wp]]}]
}

proc plecta::th::clkb_tau {corner sizes wn wp} {
    return [inverter_tau clkb_load $corner $sizes $wn $wp]
}

# Least inverter on the width step whose time constant into the net's
# load is within the limit at every corner. Returns the nfet and pfet
# widths.
proc plecta::th::clock_inverter {sizes {net clkb}} {
    variable choice
    set least [dict get $choice inverter_min_um]
    set step [dict get $choice inverter_step_um]
    set widest [dict get $choice inverter_widest_um]
    set limit [dict get $choice ${net}_tau_s]
    for {set i 0} {$least + $i * $step <= $widest + 1e-9} {incr i} {
        set wn [format %.6g [expr {$least + $i * $step}]]
        set wp [format %.6g [expr {ceil([dict get $choice inverter_ratio] * $wn / $step - 1e-9) * $step}]]
        set worst 0.0
        foreach corner [corners] {
            set worst [expr {max($worst, [inverter_tau ${net}_load $corner $sizes $wn $wp])}]
        }
        if {$worst <= $limit} {
            return [list $wn $wp]
        }
    }
    error "th_sizes: no clock inverter up to $widest um brings $net's time constant within [format %.3g $limit] s"
}

# ---------------------------------------------------------------- library cells

# A number as a cell-name token, as prims/lib.tcl writes it.
proc plecta::th::token {value {point 0}} {
    set text [expr {double($value)}]
    if {[string match *e* $text]} {
        set text [string trimright [format %.12f $text] 0]
        if {[string index $text end] eq "."} { append text 0 }
    }
    if {!$point} { regsub {\.0$} $text {} text }
    return [string map {. p - m} $text]
}

# Fingers of a single switch cell: one per finger_um of width or part of
# it, and more if the finger width would fall off the 0.005 um grid.
proc plecta::th::fingers {w} {
    variable choice
    set count [expr {max(1, int(ceil(double($w) / [dict get $choice finger_um] - 1e-9)))}]
    while {abs(double($w) / $count / 0.005 - round(double($w) / $count / 0.005)) > 1e-6} {
        incr count
    }
    return $count
}

# Fingers of the M11 pair, one pair of fingers per 2·finger_um of width
# or part of it, so each device has as many fingers as the other and
# both share a centroid. More pairs are added if the finger would fall
# off the grid.
proc plecta::th::pair_fingers {w} {
    variable choice
    set count [expr {2 * max(1, int(ceil(double($w) / (2.0 * [dict get $choice finger_um]) - 1e-9)))}]
    while {abs(double($w) / $count / 0.005 - round(double($w) / $count / 0.005)) > 1e-6} {
        incr count 2
    }
    return $count
}

proc plecta::th::switch_cell {type w l devices} {
    if {$devices == 2} {
        set count [pair_fingers $w]
    } else {
        set count [fingers $w]
    }
    set cell [format "plecta_%ssw_w%s_l%s_f%d_d%d_none" $type [token $w] [token $l] $count $devices]
    return [list $cell prims/switch_pair.tcl \
        [list type=$type w=$w l=$l fingers=$count devices=$devices]]
}

proc plecta::th::mim_cell {value groups units ring} {
    set unit [format %.6g [expr {$value * 1e12}]]
    set cell "plecta_mim_cc_${groups}x${units}_u[token $unit 1]_r$ring"
    return [list $cell prims/mim_array.tcl [list groups=$groups units=$units unit=$unit ring=$ring]]
}

# Every instance of the block as a library cell, a row each:
#   devices count cell generator arguments
# where count is the number of instances in the block. A row of count 0
# is a content cell, listed before the ring drawn around it.
proc plecta::th::cell_rows {sizes units unit} {
    variable side_switches
    variable clock_switches
    set l [dict get $sizes m11_l]
    set rows {}
    foreach {device type} $side_switches {
        set w [dict get $sizes [string tolower $device]_w]
        lappend rows [list $device 2 {*}[switch_cell $type $w $l 1]]
    }
    lassign [switch_cell n [dict get $sizes m11_w] $l 2] content generator arguments
    lappend rows [list {} 0 $content $generator $arguments]
    regsub {^plecta_} $content {} tail
    lappend rows [list {M11 M11D} 2 plecta_dnw_ring_r0p41_$tail prims/dnw_ring.tcl \
        [list content=$content]]
    foreach device {C1 C2 C3 C4 C5 C6} {
        set value [dict get $sizes [string tolower $device]_f]
        mim_fits $device $value
        lappend rows [list $device 2 {*}[mim_cell $value 1 1 0]]
    }
    lappend rows [list CS 1 {*}[mim_cell $unit 2 $units 1]]
    foreach {device type} $clock_switches {
        set w [dict get $sizes [string tolower $device]_w]
        lappend rows [list $device 1 {*}[switch_cell $type $w $l 1]]
    }
    return $rows
}

# Draws every cell of the rows that this process has not drawn into the
# cell folder yet, each in a folder of its own, and returns the rows
# with the width and height of each cell's LEF after its name.
proc plecta::th::measure_cells {rows} {
    variable cell_folder
    variable cell_cache
    set first {}
    set second {}
    set queued {}
    foreach row $rows {
        lassign $row devices count cell generator arguments
        if {[dict exists $cell_cache [list $cell_folder $cell]] || $cell in $queued} { continue }
        lappend queued $cell
        set folder [file join $cell_folder $cell]
        if {[regexp {^content=(.*)$} [lindex $arguments 0] -> content]} {
            set inner [lsearch -index 2 -inline $rows $content]
            if {$inner eq ""} {
                error "th_sizes: ring $cell has no row for its content $content"
            }
            lappend first [list $folder $content {*}[lrange $inner 3 4]]
            lappend second [list $folder $cell $generator $arguments]
        } else {
            lappend first [list $folder $cell $generator $arguments]
        }
    }
    if {[llength $first]} {
        draw $first 1
        draw $second 0
    }
    set measured {}
    foreach row $rows {
        lassign $row devices count cell generator arguments
        set key [list $cell_folder $cell]
        if {![dict exists $cell_cache $key]} {
            dict set cell_cache $key [lef_size [file join $cell_folder $cell build lef $cell.lef]]
        }
        lappend measured [list $devices $count $cell {*}[dict get $cell_cache $key] $generator $arguments]
    }
    return $measured
}

# Runs one Magic process a job, all at once, each in its job's folder,
# where the generator writes build/mag, build/lef and the other views.
# A job is folder cell generator arguments. With fresh set, each folder
# is emptied first.
proc plecta::th::draw {jobs fresh} {
    variable root
    if {![llength $jobs]} { return }
    if {![info exists ::env(PDK_ROOT)]} {
        error "th_sizes: PDK_ROOT is not set"
    }
    if {[auto_execok magic] eq ""} {
        error "th_sizes: magic is not on PATH"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    set pipes {}
    try {
        foreach job $jobs {
            lassign $job folder cell generator arguments
            if {$fresh} { file delete -force $folder }
            file mkdir $folder
            cd $folder
            set pipe [open |[list magic -dnull -noconsole -rcfile $rc \
                [file join $root $generator] {*}$arguments < /dev/null 2>@1] r]
            fconfigure $pipe -encoding utf-8
            lappend pipes $pipe
        }
    } finally {
        cd $here
    }
    set failed ""
    foreach job $jobs pipe $pipes {
        lassign $job folder cell
        set text [read $pipe]
        set log [file join $folder $cell.log]
        set handle [open $log w]
        fconfigure $handle -encoding utf-8
        puts -nonewline $handle $text
        close $handle
        if {[catch {close $pipe}] && $failed eq ""} {
            set failed "th_sizes: drawing $cell failed, see $log"
        }
    }
    if {$failed ne ""} {
        error $failed
    }
}

# Width and height of a cell from its LEF abstract's SIZE, um.
proc plecta::th::lef_size {path} {
    if {![file readable $path]} {
        error "th_sizes: can't read $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set number {[0-9]+(?:\.[0-9]*)?}
    if {![regexp "\\mSIZE\\s+($number)\\s+BY\\s+($number)\\s*;" $text -> width height]} {
        error "th_sizes: no SIZE x BY y in $path"
    }
    if {$width <= 0 || $height <= 0} {
        error "th_sizes: SIZE $width BY $height in $path is empty"
    }
    return [list $width $height]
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
        } elseif {$section eq "cells"} {
            append text "        # devices count cell width_um height_um generator arguments\n"
            append text "        # count is the instances in the block; a count of 0 is a\n"
            append text "        # content cell, drawn before the ring that holds it\n"
            foreach row [dict get $result $section] {
                append text "        [list $row]\n"
            }
        } elseif {$section eq "m11_scan"} {
            append text "        # width_um c3_f worst_ron_ohm thd_estimate_dbc worst_ron_corner\n"
            foreach row [dict get $result $section] {
                lassign $row w c3 ron thd ron_corner
                append text "        {$w [format %.4g $c3] [format %.4g $ron] [format %.2f $thd] $ron_corner}\n"
            }
        } else {
            dict for {key value} [dict get $result $section] {
                if {[string is double -strict $value]} {
                    set value [format %.4g $value]
                }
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
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh sizing/th_sizes.tcl OUT ?RUNDIR?"
        exit 1
    }
    if {[llength $argv] == 2} {
        set plecta::th::cell_folder [file normalize [lindex $argv 1]]
    }
    if {[catch {plecta::th::write [lindex $argv 0] [plecta::th::size]} message]} {
        puts stderr "th_sizes: $message"
        exit 1
    }
    puts "th_sizes: wrote [lindex $argv 0]"
}
