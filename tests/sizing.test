# ----------------------------------------------------------------------
# sizing.test   the sizing package, the block sizes and their files
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK_ROOT) $pdk
set scratch [file join $root build test sizing]
file delete -force $scratch
file mkdir $scratch

lappend auto_path [file join $root sizing]
package require plecta::sizing
namespace import plecta::sizing::*

# Relative difference.
proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# The message of an error, or "no error".
proc message {script} {
    if {[catch {uplevel 1 $script} text]} { return $text }
    return "no error"
}

# ---------------------------------------------------------------- lecture values

test ktc_b14 {kT/C at B = 14, 1 V, 300 K is 13.3 pF, the lecture's 13 pF rounded} {
    set c [ktc_capacitance -bits 14 -full_scale_v 1]
    list [format %.1f [expr {$c * 1e12}]] [format %.0f [expr {$c * 1e12}]]
} {13.3 13}

test ktc_table {the slide table at 290 K, each within the slide's rounding} {
    set result {}
    foreach {v b slide tolerance} {
        1   12 0.8    0.05   1   14 13     0.03   1   16 206    0.005   1   20 52800  0.001
        0.5 14 52     0.01   0.5 16 824    0.002  0.5 20 211200 0.001
    } {
        set c [expr {[ktc_capacitance -bits $b -full_scale_v $v -temperature_k 290] * 1e12}]
        lappend result [near $c $slide $tolerance]
    }
    set result
} {1 1 1 1 1 1 1}

test ktc_table_copy {the copy's 2.4 pF for B = 12 at 0.5 V is not what the relation gives} {
    set c [expr {[ktc_capacitance -bits 12 -full_scale_v 0.5 -temperature_k 290] * 1e12}]
    list [format %.1f $c] [near $c 2.4 0.05]
} {3.2 0}

test ktc_hand {B = 10, 1 V, 300 K by hand: 12·1.38e-23·300·2^20 = 52 fF} {
    set hand [expr {12 * 1.380649e-23 * 300 * 1048576 / 1.0}]
    set c [ktc_capacitance -bits 10 -full_scale_v 1 -temperature_k 300]
    list [near $c $hand 1e-9] [format %.1f [expr {$c * 1e15}]]
} {1 52.1}

test ktc_noise_hand {sqrt(kT/C) at 398.15 K on 1.765 pF by hand} {
    set hand [expr {sqrt(1.380649e-23 * 398.15 / 1.765e-12)}]
    near [ktc_noise -capacitance_f 1.765e-12 -temperature_k 398.15] $hand 1e-9
} 1

test settling_ratio {2(B+1)ln2 = 20.8 at B = 14, the lecture's 2B ln2 = 19.4} {
    list [format %.1f [settling_ratio -bits 14]] [format %.1f [settling_ratio -bits 14 -form lecture]]
} {20.8 19.4}

test settling_ratio_hand {2·15·0.6931 by hand} {
    near [settling_ratio -bits 14] [expr {2 * 15 * 0.693147}] 1e-5
} 1

test settling_resistance {R at 13 pF and 100 MHz: 37 ohm, and the lecture's 40 ohm} {
    set r [settling_resistance -bits 14 -capacitance_f 13e-12 -rate_hz 100e6]
    set l [settling_resistance -bits 14 -capacitance_f 13e-12 -rate_hz 100e6 -form lecture]
    list [format %.0f $r] [format %.0f $l] [near $r [expr {1.0 / (100e6 * 20.794 * 13e-12)}] 1e-4]
} {37 40 1}

test slow_feedthrough {10/0.18 on 1 pF, Vin 0, Vth 0.4 V, Cov 1 fF: 0.4 mV, gain error 0.1 %} {
    set v [slow_feedthrough -overlap_f 1e-15 -capacitance_f 1e-12 -input_v 0 -threshold_v 0.4 -low_v 0]
    set g [slow_gain_error -overlap_f 1e-15 -capacitance_f 1e-12]
    list [format %.1f [expr {$v * 1e3}]] [near $v [expr {1e-15 / 1.001e-12 * 0.4}] 1e-9] \
        [format %.1f [expr {$g * 100}]]
} {0.4 1 0.1}

test fast_injection {the slide's device: 11.34 + 1.80 = 13.14 mV, beside the slide's 16.4 mV} {
    set d [fast_injection -width_um 10 -length_um 0.18 -oxide_f_um2 9e-15 -overlap_f 1e-15 \
        -capacitance_f 1e-12 -input_v 0 -threshold_v 0.4 -high_v 1.8 -low_v 0]
    set hand [expr {0.5 * 10 * 0.18 * 9e-15 * (1.8 - 0 - 0.4) / 1e-12}]
    list [format %.2f [expr {[dict get $d channel_v] * 1e3}]] \
        [format %.2f [expr {[dict get $d overlap_v] * 1e3}]] \
        [format %.2f [expr {[dict get $d total_v] * 1e3}]] [near [dict get $d channel_v] $hand 1e-9]
} {11.34 1.80 13.14 1}

test mim_side {1 pF and 100 fF against the model by hand: sqrt(C/2 fF/um²) - 0.15} {
    list [mim_side -capacitance_f 1e-12] [mim_side -capacitance_f 100e-15] \
        [format %.2f [expr {sqrt(1e-12 / 2e-15) - 0.15}]] [format %.2f [expr {sqrt(100e-15 / 2e-15) - 0.15}]]
} {22.21 6.92 22.21 6.92}

# The kit's parameter files give ca = 2e-15 F/um² and dw = 0.15 um at
# nominal, with ca offsets of -2.2e-16 (low) and +2.3e-16 (high) and dw
# offsets of ∓0.095 um.
test mim_corners_hand {cap-low and cap-high 22.21 um units from ca and dw by hand} {
    set low  [expr {(2e-15 - 2.2e-16) * (22.21 + 0.15 - 0.095) ** 2}]
    set high [expr {(2e-15 + 2.3e-16) * (22.21 + 0.15 + 0.095) ** 2}]
    list [near [mim_capacitance -width_um 22.21 -length_um 22.21 -corner low] $low 1e-6] \
        [near [mim_capacitance -width_um 22.21 -length_um 22.21 -corner high] $high 1e-6] \
        [format %.4f [expr {$low * 1e12}]] [format %.4f [expr {$high * 1e12}]]
} {1 1 0.8824 1.1244}

test mim_sigma_hand {one 22.21 um unit's sigma is 4.7e-3/22.36 by hand, 0.021 %} {
    set hand [expr {4.7e-3 / (22.21 + 0.15)}]
    list [near [mim_sigma -width_um 22.21 -length_um 22.21] $hand 1e-9] [format %.4f [expr {$hand * 100}]]
} {1 0.0210}

test mim_capacitance {a 22.21 um unit is 1 pF at nominal, more at cap high, less at cap low} {
    set nom  [mim_capacitance -width_um 22.21 -length_um 22.21]
    set low  [mim_capacitance -width_um 22.21 -length_um 22.21 -corner low]
    set high [mim_capacitance -width_um 22.21 -length_um 22.21 -corner high]
    list [format %.3f [expr {$nom * 1e12}]] [expr {$low < $nom}] [expr {$high > $nom}]
} {1.000 1 1}

# ---------------------------------------------------------------- just past each limit

test settling_just_below {Ts/tau just below 2(B+1)ln2 fails, just above passes} {
    set period 10e-9
    set tau [expr {$period / [settling_ratio -bits 14]}]
    list [settling_met -time_constant_s [expr {$tau * 1.001}] -track_s [expr {$period / 2}] -bits 14] \
         [settling_met -time_constant_s [expr {$tau * 0.999}] -track_s [expr {$period / 2}] -bits 14]
} {0 1}

test noise_just_below {a capacitance just below the kT/C minimum fails, just above passes} {
    set c [ktc_capacitance -bits 12 -full_scale_v 1]
    list [noise_met -capacitance_f [expr {$c * 0.999}] -bits 12 -full_scale_v 1] \
         [noise_met -capacitance_f [expr {$c * 1.001}] -bits 12 -full_scale_v 1]
} {0 1}

test switch_just_past {a source just slower than the whole budget is refused, just faster leaves a switch} -body {
    set tau [expr {40e-9 / log(1.2 / 0.3e-3)}]
    set limit [expr {$tau / 2.3e-12}]
    list [message {switch_resistance -step_v 1.2 -error_v 0.3e-3 -time_s 40e-9 \
             -capacitance_f 2.3e-12 -source_ohm [expr {$limit * 1.001}]}] \
         [expr {[switch_resistance -step_v 1.2 -error_v 0.3e-3 -time_s 40e-9 \
             -capacitance_f 2.3e-12 -source_ohm [expr {$limit * 0.999}]] > 0}]
} -match glob -result {{switch_resistance: no switch can meet it*} 1}

# ---------------------------------------------------------------- missing, garbled, impossible

set bad {
    missing      {ktc_capacitance -bits 14}                          {missing argument -full_scale_v}
    unknown      {ktc_capacitance -bits 14 -full_scale_v 1 -vfs 1}   {unknown argument -vfs*}
    twice        {ktc_capacitance -bits 14 -bits 12 -full_scale_v 1} {argument -bits given twice}
    odd          {ktc_capacitance -bits}                             {arguments must be -name value pairs*}
    no_dash      {ktc_capacitance bits 14 -full_scale_v 1}           {garbled argument name 'bits'}
    upper        {ktc_capacitance -Bits 14 -full_scale_v 1}          {garbled argument name '-Bits'}
    letters      {ktc_capacitance -bits 14 -full_scale_v 1V}         {-full_scale_v '1V' is not a number}
    nan          {ktc_noise -capacitance_f nan -temperature_k 300}   {-capacitance_f 'nan' is not a number}
    zero_c       {ktc_noise -capacitance_f 0 -temperature_k 300}     {-capacitance_f 0 must be above zero}
    negative_c   {ktc_noise -capacitance_f -1e-12 -temperature_k 300} {-capacitance_f -1e-12 must be above zero}
    bits_zero    {ktc_capacitance -bits 0 -full_scale_v 1}           {-bits 0 must be a whole number of bits, at least 1}
    bits_half    {settling_ratio -bits 1.5}                          {-bits 1.5 must be a whole number of bits, at least 1}
    form         {settling_ratio -bits 14 -form twice}               {-form 'twice' is not exact or lecture}
    error_step   {switch_resistance -step_v 1 -error_v 1 -time_s 1e-9 -capacitance_f 1e-12 -source_ohm 0} \
                 {error 1.0 V is not below the step 1.0 V}
    switch_off   {fast_injection -width_um 10 -length_um 0.18 -oxide_f_um2 9e-15 -overlap_f 1e-15 \
                  -capacitance_f 1e-12 -input_v 1.5 -threshold_v 0.4 -high_v 1.8 -low_v 0} \
                 {the switch is off*}
    tiny_mim     {mim_side -capacitance_f 1e-17}                     {*below what any drawn unit gives}
    corner       {mim_capacitance -width_um 5 -length_um 5 -corner worst} {*corner 'worst' is not nom, low or high}
    hex          {ktc_capacitance -bits 14 -full_scale_v 0x1}        {-full_scale_v '0x1' is not a number}
    overflow_arg {ktc_capacitance -bits 14 -full_scale_v 1e400}      {-full_scale_v '1e400' is not a finite number}
    overflow_out {ktc_capacitance -bits 600 -full_scale_v 1}         {ktc_capacitance: the result Inf is not a finite number}
    bits_hex     {ktc_capacitance -bits 0x10 -full_scale_v 1}        {-bits '0x10' is not a number}
    infinite     {ktc_noise -capacitance_f 1e-12 -temperature_k Inf} {-temperature_k 'Inf' is not a number}
    noise_met    {noise_met -capacitance_f 1e-12 -bits 12}           {noise_met: missing argument -full_scale_v}
    noise_met_c  {noise_met -capacitance_f 0 -bits 12 -full_scale_v 1} {noise_met: -capacitance_f 0 must be above zero}
    settle_rate  {settling_resistance -bits 14 -capacitance_f 13e-12 -rate_hz 0} \
                 {settling_resistance: -rate_hz 0 must be above zero}
    settle_form  {settling_resistance -bits 14 -capacitance_f 13e-12 -rate_hz 1e8 -form half} \
                 {settling_ratio: -form 'half' is not exact or lecture}
    met_ratio    {settling_met -time_constant_s 1e-300 -track_s 1e300 -bits 14} \
                 {settling_met: the result Inf is not a finite number}
    met_bits     {settling_met -time_constant_s 1e-9 -track_s 45e-9 -bits -2} \
                 {settling_met: -bits -2 must be a whole number of bits, at least 1}
    switch_src   {switch_resistance -step_v 1 -error_v 1e-3 -time_s 1e-9 -capacitance_f 1e-12 -source_ohm -5} \
                 {switch_resistance: -source_ohm -5 must not be negative}
    slow_hex     {slow_feedthrough -overlap_f 1e-15 -capacitance_f 1e-12 -input_v 0x1 -threshold_v 0.4 -low_v 0} \
                 {slow_feedthrough: -input_v '0x1' is not a number}
    slow_gain    {slow_gain_error -overlap_f -1e-15 -capacitance_f 1e-12} \
                 {slow_gain_error: -overlap_f -1e-15 must be above zero}
    fast_levels  {fast_injection -width_um 10 -length_um 0.18 -oxide_f_um2 9e-15 -overlap_f 1e-15 \
                  -capacitance_f 1e-12 -input_v 0 -threshold_v 0.4 -high_v 1.8 -low_v 2.5} \
                 {fast_injection: the gate's low level 2.5 V is not below its high level 1.8 V}
    fast_equal   {fast_injection -width_um 10 -length_um 0.18 -oxide_f_um2 9e-15 -overlap_f 1e-15 \
                  -capacitance_f 1e-12 -input_v 0 -threshold_v 0.4 -high_v 1.8 -low_v 1.8} \
                 {fast_injection: the gate's low level 1.8 V is not below its high level 1.8 V}
    mim_huge     {mim_capacitance -width_um 1e400 -length_um 5}      {mim_capacitance: -width_um '1e400' is not a finite number}
    mim_sigma    {mim_sigma -width_um 0 -length_um 5}                {mim_sigma: -width_um 0 must be above zero}
}
foreach {name script pattern} $bad {
    test refuse_$name "refused: $name" -body {
        message $script
    } -match glob -result *$pattern
}

test octal_read_as_decimal {a leading zero is read as decimal, 010 bits is 10 bits} {
    expr {[ktc_capacitance -bits 010 -full_scale_v 1] == [ktc_capacitance -bits 10 -full_scale_v 1]}
} 1

test fast_levels_just_below {VL just below VH is accepted, with the overlap term Cov/(Cov+Cs)·(VH−VL)} {
    set d [fast_injection -width_um 10 -length_um 0.18 -oxide_f_um2 9e-15 -overlap_f 1e-15 \
        -capacitance_f 1e-12 -input_v 0 -threshold_v 0.4 -high_v 1.8 -low_v 1.799]
    near [dict get $d overlap_v] [expr {1e-15 / 1.001e-12 * 0.001}] 1e-6
} 1

test no_kit {a PDK_ROOT without the kit's capacitor parameters fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set text [message {mim_side -capacitance_f 1e-12}]
    set env(PDK_ROOT) $saved
    set text
} -match glob -result {mim_parameter: can't read the kit's capacitor parameters*}

# ---------------------------------------------------------------- block sizing code

source [file join $root sizing th_sizes.tcl]
source [file join $root sizing cfe_sizes.tcl]

test worst_both_orders {the worst of two unequal values, in both orders} {
    list [plecta::th::worst {1.5 2.5}] [plecta::th::worst {2.5 1.5}]
} {2.5 2.5}

test interpolate_inside {linear interpolation between grid points} {
    plecta::th::interpolate {0.6 10.0 0.9 16.0} 0.7 test
} 12.0

test interpolate_outside {a point outside the simulated grid is refused} {
    message {plecta::th::interpolate {0.6 10.0 0.9 16.0} 0.95 "source voltage"}
} {th_sizes: source voltage 0.95 is outside the simulated range 0.6 to 0.9}

# Hand check of the THD estimate: with Ron(v) = R0 + R2·(v - 0.9)² and
# only the tracking lag, the third harmonic relative to the fundamental
# is R2·C·A²·ω/4 (C = Cs + load), and the even ones cancel between sides.
test thd_hand {the THD estimate against R2·C·A²·ω/4 for a quadratic on-resistance} -setup {
    rename plecta::th::ron_width plecta::th::ron_width_kept
    proc plecta::th::ron_width {corner vs vgs} {
        return [expr {10.0 * (100.0 + 1000.0 * ($vs - 0.9) ** 2)}]
    }
} -body {
    set thd [plecta::th::thd_estimate tt 10 0.35e-12 {channel 10e-15 off 0 source 0 ground 20e-15} 0.0 lag]
    set hand [expr {20 * log10(1000.0 * 2.05e-12 * 0.3 ** 2 * 2 * acos(-1) * 4.53125e6 / 4)}]
    list [format %.2f $thd] [format %.2f $hand]
} -cleanup {
    rename plecta::th::ron_width {}
    rename plecta::th::ron_width_kept plecta::th::ron_width
} -result {-57.63 -57.63}

set th  [plecta::th::size]
set cfe [plecta::cfe::size]
set devices $plecta::sizing::devices

# Device figure at a corner.
proc fig {corner key args} {
    return [dict get $::devices $corner $key {*}$args]
}

# Gate-node capacitances of M11 10/0.15 with M9, M8 2 um and M13 1 um,
# ground part doubled, by hand.
proc hand_parasitics {corner} {
    set off [fig $corner cgg_off_per_um]
    set ov  [fig $corner cgd_off_per_um]
    set channel [expr {([fig $corner cgg_on_per_um 0.9] - $off) * 12}]
    set to_ground [expr {$off * 10 + ($off - $ov) * 2 + 2 * ([fig $corner cdb_off_per_um] * 3 + 10e-15)}]
    set total [expr {[fig $corner cgg_on_per_um 0.9] * 12 + 2 * ([fig $corner cdb_off_per_um] * 3 + 10e-15)}]
    return [list $channel $to_ground $total]
}

proc hand_vgs {corner v} {
    lassign [hand_parasitics $corner] channel to_ground total
    set vdd [fig $corner vdd]
    return [expr {(0.4e-12 * $vdd - $to_ground * $v + $channel * [fig $corner vth_m11 $v]) / (0.4e-12 + $total)}]
}

test th_window_hand {settling window 45 - 2 - 3 = 40 ns and hold 100 - 45 - 2 = 53 ns, and again at 50 ns track} {
    set long [plecta::th::size {track_s 50e-9}]
    list [near [dict get $th clock window_s] 40e-9 1e-9] [near [dict get $th clock hold_s] 53e-9 1e-9] \
        [near [dict get $long clock window_s] 45e-9 1e-9] [near [dict get $long clock hold_s] 48e-9 1e-9] \
        [near [dict get $th settling window_s] 40e-9 1e-9] \
        [near [dict get $th gate recharge_limit_s] [expr {53e-9 / log(1000.0)}] 1e-9]
} {1 1 1 1 1 1}

test th_vgs_hand {VGS at tt by charge sharing at 0.6, 0.9 and 1.2 V in, and C3/(C3 + Cx), by hand} {
    set result {}
    foreach {v key} {0.6 vgs_tt_low_v 0.9 vgs_tt_mid_v 1.2 vgs_tt_high_v} {
        lappend result [near [dict get $th bootstrap $key] [hand_vgs tt $v] 1e-6]
    }
    lassign [hand_parasitics tt] - - total
    set k [expr {0.4e-12 / (0.4e-12 + $total)}]
    lappend result [format %.3f [hand_vgs tt 0.9]] [expr {[dict get $th bootstrap k_least] <= $k + 1e-9}] \
        [format %.3f $k]
} {1 1 1 1.582 1 0.907}

# A transient run of the charge sharing: C3 charged to vdd and the gate
# node at vss through ideal switches, then C3 across gate and source.
# M11 has drain and source at the input, as in slow tracking.
test th_vgs_simulated {VGS from a transient run at tt within 5 mV of the expression; the old mid-scale form misses by over 20 mV} {
    lassign [hand_parasitics tt] channel to_ground total
    set ground [expr {2 * ([fig tt cdb_off_per_um] * 3 + 10e-15)}]
    set folder [file join $scratch vgs]
    file mkdir $folder
    set handle [open [file join $folder vgs.sp] w]
    puts $handle "bootstrap charge sharing
.lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.temp 27
.option noinit
.param vin=0.9
vdd vdd 0 1.8
vin in 0 {vin}
vh h 0 pwl(0 1 20n 1 20.2n 0)
vt t 0 pwl(0 0 21n 0 21.2n 1)
.model sw sw(vt=0.5 vh=0.01 ron=1 roff=1e15)
c3 top bot 0.4p
s1 top vdd h 0 sw
s2 bot 0 h 0 sw
s3 g 0 h 0 sw
s4 top g t 0 sw
s5 bot in t 0 sw
cgnd g 0 $ground
xm11 in g in 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9 bot g in 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
foreach v 0.6 0.9 1.2
  alterparam vin = \$v
  reset
  tran 0.05n 60n
  let vgs = v(g) - v(in)
  meas tran vgsend find vgs at=59n
end
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b vgs.sp 2>@1} text
    cd $here
    set simulated [regexp -all -inline -line {^vgsend\s+=\s+([-+0-9.e]+)} $text]
    if {[llength $simulated] != 6} { return "no result: $text" }
    set result {}
    foreach {v key} {0.6 vgs_tt_low_v 0.9 vgs_tt_mid_v 1.2 vgs_tt_high_v} {-- value} $simulated {
        lappend result [expr {abs($value - [dict get $th bootstrap $key]) < 5e-3}]
    }
    set old [expr {1.8 * 0.4e-12 / (0.4e-12 + $total)}]
    lappend result [expr {abs([lindex $simulated 3] - $old) > 20e-3}]
} {1 1 1 1}

test th_hold_step_hand {pedestal and the three mismatch terms of the hold step at tt by hand} {
    set vgs [hand_vgs tt 0.9]
    set vth [fig tt vth_m11 0.9]
    set cgg [fig tt cgg_on_per_um 0.9]
    set off [fig tt cgg_off_per_um]
    set cs [expr {2 * 2e-15 * (22.21 + 0.15) ** 2}]
    set q [expr {($cgg - $off) * 10 * ($vgs - $vth)}]
    set pedestal [expr {(0.5 * $q + [fig tt cgd_off_per_um] * 10 * (0.9 + $vth)) / $cs}]
    set switch [expr {$pedestal * [fig mismatch pair_error_sigma_pct] / 100.0}]
    set unit [expr {$pedestal * 4.7e-3 / (22.21 + 0.15)}]
    lassign [hand_parasitics tt] - - total
    set booster [expr {0.5 * ($cgg - $off) * 10 / $cs * 0.4e-12 * (1.8 - $vgs) / (0.4e-12 + $total) * \
        sqrt(2) * 4.7e-3 / (13.99 + 0.15)}]
    set estimate [expr {3 * sqrt($switch ** 2 + $unit ** 2 + $booster ** 2)}]
    list [near [dict get $th hold_step pedestal_v] $pedestal 0.005] \
        [near [dict get $th hold_step switch_v] $switch 0.005] \
        [near [dict get $th hold_step cs_v] $unit 0.005] \
        [near [dict get $th hold_step booster_v] $booster 0.005] \
        [near [dict get $th hold_step estimate_v] $estimate 0.005] \
        [format %.2f [expr {$pedestal * 1e3}]] [format %.3f [expr {$estimate * 1e3}]]
} {1 1 1 1 1 3.34 0.073}

test th_supply_hand {supply at tt by hand: C3's recharge, the doubler at 2·vdd, bottom plates, gates, two sides at 10 MHz} {
    set load 0.0
    foreach corner {tt ss ff} {
        set load [expr {max($load, 2 * ([fig $corner cgg_nlow_per_um] + 2 * [fig $corner cdb_off_per_um] + 10e-15))}]
    }
    set gates [expr {[fig tt cgg_nlow_per_um] * 6 + [fig tt cgg_p15_per_um] * 2}]
    set charge [expr {0.4e-12 * (1.8 - [hand_vgs tt 0.9]) + 2 * $load * 2 * 1.8 + \
        0.05 * 2 * 0.15e-12 * 1.8 + $gates * 1.8}]
    set current [expr {2 * $charge * 10e6}]
    list [near [dict get $th supply estimate_a] $current 0.005] [format %.2f [expr {$current * 1e6}]]
} {1 6.32}

test th_area_hand {area by hand from the array's LEF size, the MiM sides and the device widths} {
    set handle [open [file join $root views lef plecta_mim_cc_2x2_u1p0_r1.lef]]
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read $handle] -> width height
    close $handle
    set column [expr {(13.99 + 4) ** 2 + 2 * (8.51 + 4) ** 2}]
    foreach w {10 10 2 2 1 1 1 1 1 1 1 1 1 1 0.5} {
        set column [expr {$column + ($w + 2.5) * 5.15}]
    }
    set area [expr {$width * $height + 2 * 2 * $column}]
    list [near [dict get $th area estimate_um2] $area 0.005] [format %.0f $area]
} {1 14871}

test th_feedthrough_hand {feedthrough allowance at cap low and the off switch's coupling by hand} {
    set cs_low [expr {2 * (2e-15 - 2.2e-16) * (22.21 + 0.055) ** 2}]
    set allowed [expr {$cs_low * 10 ** (-55 / 20.0)}]
    set gate 0.0
    set bound 0.0
    foreach corner {tt ss ff} {
        set r [expr {2 * [fig $corner ron_nlow_w]}]
        set gate [expr {max($gate, 2 * acos(-1) * 4.53125e6 * $r * ([fig $corner cgd_off_per_um] * 10) ** 2)}]
        set bound [expr {max($bound, abs([fig $corner cds_off_per_um]) * 10)}]
    }
    set estimate [expr {$gate + $bound}]
    list [near [dict get $th feedthrough allowed_f] $allowed 0.005] \
        [near [dict get $th feedthrough estimate_f] $estimate 0.005] \
        [near [dict get $th feedthrough margin_db] [expr {-55 - 20 * log10($estimate / $cs_low)}] 0.005] \
        [format %.2f [expr {$allowed * 1e15}]] [dict get $th feedthrough cds_difference_f]
} {1 1 1 3.14 0.0}

test th_doubler_hand {C1 from kd >= 0.8 on the doubled load, and the ratio it gives, by hand} {
    set load 0.0
    foreach corner {tt ss ff} {
        set load [expr {max($load, 2 * ([fig $corner cgg_nlow_per_um] + 2 * [fig $corner cdb_off_per_um] + 10e-15))}]
    }
    set c1 [expr {max(0.1e-12, ceil(4 * $load / 50e-15) * 50e-15)}]
    list [near [dict get $th sizes c1_f] $c1 1e-9] [near [dict get $th doubler kd] [expr {$c1 / ($c1 + $load)}] 0.005] \
        [format %.2f [expr {$c1 * 1e12}]] [format %.3f [expr {$c1 / ($c1 + $load)}]]
} {1 1 0.15 0.857}

test th_gate_rise_hand {gate rise through M8 and M9 into C3 in series with Cx, worst corner, by hand} {
    set tau 0.0
    foreach corner {tt ss ff} {
        lassign [hand_parasitics $corner] - - cpar
        set r [expr {[fig $corner ron_p15_w] / 2 + [fig $corner ron_m11_w 0.9 1.0] / 2}]
        set tau [expr {max($tau, $r * 0.4e-12 * $cpar / (0.4e-12 + $cpar))}]
    }
    list [near [dict get $th gate rise_tau_s] $tau 0.005] \
        [near [dict get $th gate rise_limit_s] [expr {3e-9 / log(100.0)}] 1e-9] \
        [format %.0f [expr {$tau * 1e12}]]
} {1 1 99}

test th_recharge_hand {C3's recharge through M3 and M4, worst corner, by hand} {
    set tau 0.0
    foreach corner {tt ss ff} {
        set tau [expr {max($tau, ([fig $corner ron_nhigh_w] + [fig $corner ron_nlow_w]) * 0.4e-12)}]
    }
    list [near [dict get $th gate recharge_tau_s] $tau 0.005] [format %.3f [expr {$tau * 1e9}]]
} {1 0.853}

test th_sizes_figures {M11 10/0.15, C3 at least 9 times the gate parasitics, budgets inside their limits} {
    set r [plecta::th::size]
    set s [dict get $r sizes]
    list [dict get $s m11_w] [dict get $s m11_l] \
        [expr {[dict get $r bootstrap k_least] >= 0.9}] \
        [expr {[dict get $r settling ron_worst_ohm] <= [dict get $r settling ron_target_ohm]}] \
        [expr {[dict get $r noise ktc_v] < 60e-6}] [expr {[dict get $r thd estimate_dbc] < -64}] \
        [expr {[dict get $r hold_step estimate_v] < 1.5e-3}] [expr {[dict get $r supply estimate_a] < 40e-6}] \
        [expr {[dict get $r area estimate_um2] < 20000}]
} {10 0.15 1 1 1 1 1 1 1}

test th_noise_hand {the noise budget: kT/C on two cap-low units at 125 °C by hand} {
    set r [plecta::th::size]
    set low [dict get $r cs low_f]
    set hand [expr {sqrt(1.380649e-23 * 398.15 / $low)}]
    list [format %.3f [expr {$low * 1e12}]] [near [dict get $r noise ktc_v] $hand 1e-9] \
        [format %.1f [expr {sqrt(60.0 ** 2 - ($hand * 1e6) ** 2)}]] \
        [format %.1f [expr {[dict get $r noise other_v] * 1e6}]]
} {1.765 1 22.0 22.0}

test th_settling_hand {the settling limit by hand: 40 ns / ln(4000) / 2.299 pF - 50 ohm} {
    set r [plecta::th::size]
    set load [dict get $r settling load_f]
    set hand [expr {40e-9 / log(1.2 / 0.3e-3) / $load - 50}]
    list [near [dict get $r settling ron_max_ohm] $hand 1e-9] [format %.0f $hand]
} {1 2048}

test cfe_excitation_hand {the excitation limit by hand: 18 ns / ln(1000) / 3 pF} {
    set r [plecta::cfe::size]
    set hand [expr {18e-9 / log(1000.0) / 3e-12}]
    list [near [dict get $r excitation ron_limit_ohm] $hand 1e-9] \
        [expr {[dict get $r excitation pfet_ron_ohm] * 1.5 <= $hand}] \
        [expr {[dict get $r excitation nfet_ron_ohm] * 1.5 <= $hand}]
} {1 1 1}

test cfe_unit_width_hand {with a 0.01 um minimum the unit's pair is sized for one unit, and groups scale by weight} {
    set r [plecta::cfe::size {minimum_width_um 0.01}]
    set unit [expr {2e-15 * (6.92 + 0.15) ** 2}]
    set limit [expr {18e-9 / log(1000.0) / ($unit * 1.05)}]
    set rn 0.0
    set rp 0.0
    foreach corner {tt ss ff} {
        set rn [expr {max($rn, [fig $corner ron_nlow_w])}]
        set rp [expr {max($rp, [fig $corner ron_p15_w])}]
    }
    set wn [expr {ceil(1.5 * $rn / $limit / 0.01 - 1e-9) * 0.01}]
    set wp [expr {ceil(1.5 * $rp / $limit / 0.01 - 1e-9) * 0.01}]
    set ref [dict get $r reference]
    list [format %.2f $wn] [format %.2f $wp] [dict get $ref unit_nfet_w_um] [dict get $ref unit_pfet_w_um] \
        [lrange [dict get $ref widths_um] end-1 end]
} {0.06 0.27 0.06 0.27 {0.96 4.32}}

test cfe_supply_hand {supply by hand: sensor, 3 pF, the 16-unit group and the gates at 1 MHz} {
    set unit [expr {2e-15 * (6.92 + 0.15) ** 2}]
    set gates [expr {[fig tt cgg_nlow_per_um] * (1.5 + 6.72) + [fig tt cgg_p15_per_um] * (7.69 + 6.72)}]
    set current [expr {(16 * $unit + 3e-12 + 16 * $unit + $gates) * 1.8 * 1e6}]
    list [near [dict get $cfe supply estimate_a] $current 0.005] [format %.1f [expr {$current * 1e6}]]
} {1 11.2}

test cfe_area_hand {area by hand: 8x8 sites at 6.92 + 4.15 um and the switches, doubled} {
    set array [expr {(8 * (6.92 + 4.15)) ** 2}]
    set switches 0.0
    foreach w {1.5 7.69 0.42 0.42 0.84 0.84 1.68 1.68 3.36 3.36 6.72 6.72} {
        set switches [expr {$switches + ($w + 2.5) * 5.15}]
    }
    set area [expr {$array + 2 * $switches}]
    list [near [dict get $cfe area estimate_um2] $area 0.005] [format %.0f $area]
} {1 8515}

test cfe_residue_hand {residue of the 16-unit group by hand: 16·exp(-18 ns/τ), τ from the worst pfet at 0.42 um a unit} {
    set unit [expr {2e-15 * (6.92 + 0.15) ** 2}]
    set r 0.0
    foreach corner {tt ss ff} {
        set r [expr {max($r, [fig $corner ron_p15_w] / 0.42, [fig $corner ron_nlow_w] / 0.42)}]
    }
    set tau [expr {$r * $unit * 1.05}]
    set residue [expr {16 * exp(-18e-9 / $tau)}]
    list [near [dict get $cfe reference tau_s] $tau 0.005] [near [dict get $cfe reference residue_lsb] $residue 0.005] \
        [format %.2g $residue]
} {1 1 1.5e-06}

# ---------------------------------------------------------------- block refusals just past each limit

test th_refuse_noise {noise limit just below kT/C is refused, just above is sized} {
    set ktc [dict get $th noise ktc_v]
    list [message {plecta::th::size [list noise_v [expr {$ktc * 0.999}]]}] \
        [expr {[dict get [plecta::th::size [list noise_v [expr {$ktc * 1.001}]]] noise margin_pct] > 0}]
} {{th_sizes: kT/C noise 55.8 uV alone is above the limit} 1}

test th_refuse_width {a source resistance that leaves the widest M11 just short of its target is refused} -body {
    set sizes {m8_w 2 m9_w 2 m13_w 1 m12_w 1 m3_w 1 m4_w 1}
    set ron30 [lindex [plecta::th::m11_figures 30 $sizes] 1]
    set settling [dict get $th settling]
    set edge [expr {[dict get $settling ron_target_ohm] + 50 - $ron30}]
    list [message {plecta::th::size [list source_ohm [expr {$edge * 1.001}]]}] \
        [dict get [plecta::th::size [list source_ohm [expr {$edge * 0.999}]]] sizes m11_w]
} -match glob -result {{th_sizes: no M11 width up to 32 um reaches *} 30}

test th_refuse_rise {a gate rise allowance just below 4.6 gate time constants is refused} {
    set tau [dict get $th gate rise_tau_s]
    set past [message {plecta::th::size [list gate_rise_s [expr {$tau * log(100.0) * 0.999}]]}]
    set inside [plecta::th::size [list gate_rise_s [expr {$tau * log(100.0) * 1.001}]]]
    list [string match {th_sizes: gate rise time constant * s is above * s} $past] \
        [near [dict get $inside gate rise_tau_s] $tau 1e-9]
} {1 1}

# A long track leaves little hold time. The first run finds C3's recharge
# time constant at that track time, where M11 and C3 are smaller.
test th_refuse_recharge {a track time that leaves just under 6.9 recharge time constants of hold is refused} {
    set probe [plecta::th::size {track_s 90e-9}]
    set tau [dict get $probe gate recharge_tau_s]
    set past   [expr {100e-9 - 2e-9 - $tau * log(1000.0) * 0.999}]
    set inside [expr {100e-9 - 2e-9 - $tau * log(1000.0) * 1.001}]
    set kept [plecta::th::size [list track_s $inside]]
    list [string match {th_sizes: C3 recharge time constant * s is above * s} \
            [message {plecta::th::size [list track_s $past]}]] \
        [near [dict get $kept gate recharge_tau_s] $tau 1e-9] [dict get $probe sizes m11_w]
} {1 1 5}

test th_refuse_window {a track time no longer than two edges and the gate rise is refused} {
    set past [message {plecta::th::size {track_s 4.99e-9}}]
    set inside [message {plecta::th::size {track_s 5.01e-9}}]
    list $past [string match {*no time to settle*} $inside]
} {{th_sizes: a track time of 4.99e-9 s leaves no time to settle after the gate's rise} 0}

test th_refuse_hold {a track time that fills the period less two edges is refused} {
    set past [message {plecta::th::size {track_s 98.01e-9}}]
    set inside [message {plecta::th::size {track_s 97.99e-9}}]
    list $past [string match {*no hold time*} $inside]
} {{th_sizes: a track time of 9.801e-8 s leaves no hold time in a 1e-7 s period} 0}

test th_refuse_units {a Cs that is not a whole number of 1 pF units is refused, 3 pF is three} {
    list [message {plecta::th::size {sampling_f 2.5e-12}}] \
        [dict get [plecta::th::size {sampling_f 3e-12}] cs units]
} {{th_sizes: Cs 2.5e-12 F is not a whole number of 1e-12 F units} 3}

test th_refuse_overrides {an unknown key, a hex value and an odd list are refused, and the spec is restored} {
    list [message {plecta::th::size {noise_uv 60}}] \
        [message {plecta::th::size {noise_v 0x1}}] \
        [message {plecta::th::size {noise_v}}] \
        [expr {[plecta::th::size] eq $th}]
} {{th_sizes: 'noise_uv' is neither in the specification nor a choice} {th_sizes: -noise_v '0x1' is not a number} {th_sizes: overrides must be key value pairs, got 'noise_v'} 1}

test cfe_refuse_balance {a balance limit just below the residue is refused, just above is sized} {
    set residue [dict get $cfe reference residue_lsb]
    list [string match {cfe_sizes: the largest group's settling residue * LSB is above the * LSB balance limit} \
            [message {plecta::cfe::size [list balance_lsb [expr {$residue * 0.999}]]}]] \
        [dict exists [plecta::cfe::size [list balance_lsb [expr {$residue * 1.001}]]] reference]
} {1 1}

test cfe_refuse_overrides {an unknown key is refused, and the spec is restored} {
    list [message {plecta::cfe::size {bits_count 5}}] [expr {[plecta::cfe::size] eq $cfe}]
} {{cfe_sizes: 'bits_count' is neither in the specification nor a choice} 1}

# ---------------------------------------------------------------- generated files

# Runs a generator into the scratch folder and compares with the
# committed file.
proc regenerated {script committed} {
    set out [file join $::scratch [file tail $committed]]
    file delete -force $out
    if {[catch {exec tclsh [file join $::root sizing $script] $out 2>@1} text]} {
        return "failed: $text"
    }
    set a [open $out]
    set b [open [file join $::root $committed]]
    set same [expr {[read $a] eq [read $b]}]
    close $a
    close $b
    return [expr {$same ? "equal" : "differs from $committed"}]
}

test th_sizes_file {blocks/th/sizes.tcl regenerated equals the committed file} {
    regenerated th_sizes.tcl blocks/th/sizes.tcl
} equal

test cfe_sizes_file {blocks/cfe/sizes.tcl regenerated equals the committed file} {
    regenerated cfe_sizes.tcl blocks/cfe/sizes.tcl
} equal

test sizing_doc {doc/sizing.rst regenerated equals the committed file} {
    regenerated doc.tcl doc/sizing.rst
} equal

test sizes_first_line {each generated file says in its first line that it is generated, and by what} {
    set result {}
    foreach {path generator} {blocks/th/sizes.tcl sizing/th_sizes.tcl blocks/cfe/sizes.tcl
            sizing/cfe_sizes.tcl sizing/devices.tcl sizing/device_figures.tcl doc/sizing.rst sizing/doc.tcl} {
        set handle [open [file join $root $path]]
        gets $handle line
        close $handle
        lappend result [string match "*generated by $generator*" $line]
    }
    set result
} {1 1 1 1}

test device_figures_file {sizing/devices.tcl regenerated with ngspice equals the committed file} {
    set out [file join $scratch devices.tcl]
    set code [catch {exec tclsh [file join $root sizing device_figures.tcl] $out \
        [file join $scratch devices] 2>@1} text]
    if {$code} { return "failed: $text" }
    set a [open $out]
    set b [open [file join $root sizing devices.tcl]]
    set same [expr {[read $a] eq [read $b]}]
    close $a
    close $b
    expr {$same ? "equal" : "differs"}
} equal

# A devices file short of one figure makes the sizing fail.
test th_sizes_garbled_devices {a devices file without a figure fails the sizing} {
    set copy [file join $scratch garbled]
    file delete -force $copy
    file mkdir $copy
    foreach name {sampling.tcl pkgIndex.tcl th_sizes.tcl} {
        file copy [file join $root sizing $name] $copy
    }
    set handle [open [file join $root sizing devices.tcl]]
    set text [read $handle]
    close $handle
    regsub -line {^\s*cdb_off_per_um .*$} $text {} text
    set handle [open [file join $copy devices.tcl] w]
    puts -nonewline $handle $text
    close $handle
    list [catch {exec tclsh [file join $copy th_sizes.tcl] [file join $scratch out.tcl] 2>@1} out] \
        [string match {*th_sizes:*cdb_off_per_um*} $out]
} {1 1}

# A simulator that prints nothing: every figure is missing.
test device_figures_no_figures {device figures fail when ngspice prints no figures} -constraints unix -body {
    set bin [file join $scratch fakebin]
    file mkdir $bin
    set handle [open [file join $bin ngspice] w]
    puts $handle "#!/bin/sh\necho 'Circuit: nothing'\nexit 0"
    close $handle
    file attributes [file join $bin ngspice] -permissions 0755
    set saved $env(PATH)
    set env(PATH) "$bin:$saved"
    set code [catch {exec tclsh [file join $root sizing device_figures.tcl] \
        [file join $scratch none.tcl] [file join $scratch none] 2>@1} text]
    set env(PATH) $saved
    list $code [string match {*has no figure*} $text] [file exists [file join $scratch none.tcl]]
} -result {1 1 0}

test device_figures_no_ngspice {device figures fail when ngspice is not on PATH} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch emptybin]
    set code [catch {exec [info nameofexecutable] [file join $root sizing device_figures.tcl] \
        [file join $scratch none.tcl] [file join $scratch none] 2>@1} text]
    set env(PATH) $saved
    list $code [string match {*ngspice is not on PATH*} $text]
} -result {1 1}

# ---------------------------------------------------------------- second simulation

# M11's on-resistance and gate capacitance from a deck written here, by
# another method: a forced drain current and the voltage it makes, and
# the gate current of an ac run. Compared with sizing/devices.tcl at tt.
test device_second_simulation {M11 Ron and Cgg at tt from a second deck, within 1 % and 3 %} {
    set folder [file join $scratch second]
    file mkdir $folder
    set deck [file join $folder second.sp]
    set handle [open $deck w]
    puts $handle "second simulation of M11
.lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.temp 27
xm d g s 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vs s 0 0.9
vg g 0 2.7 ac 1
id s d 20u
.control
set num_threads=1
op
let ron = (v(d) - v(s))/20u
print ron
ac lin 1 1e6 1e6
let cgg = imag(i(vg))/(-2*pi*1e6)
print cgg
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b second.sp 2>@1} text
    cd $here
    regexp -line {^ron = ([-+0-9.e]+)} $text -> ron
    regexp -line {^cgg = ([-+0-9.e]+)} $text -> cgg
    source [file join $root sizing devices.tcl]
    set figures [dict get $plecta::sizing::devices tt]
    set ron_table [expr {[dict get $figures ron_m11_w 0.9 1.0] / 10.0}]
    set cgg_table [expr {[dict get $figures cgg_on_per_um 0.9] * 10.0}]
    list [near [expr {abs($ron)}] $ron_table 0.01] [near [expr {abs($cgg)}] $cgg_table 0.03]
} {1 1}

cleanupTests
