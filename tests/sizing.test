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
}
foreach {name script pattern} $bad {
    test refuse_$name "refused: $name" -body {
        message $script
    } -match glob -result *$pattern
}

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
    set thd [plecta::th::thd_estimate tt 10 0.35e-12 {10e-15 20e-15} 0.0 lag]
    set hand [expr {20 * log10(1000.0 * 2.05e-12 * 0.3 ** 2 * 2 * acos(-1) * 4.53125e6 / 4)}]
    list [format %.2f $thd] [format %.2f $hand]
} -cleanup {
    rename plecta::th::ron_width {}
    rename plecta::th::ron_width_kept plecta::th::ron_width
} -result {-57.63 -57.63}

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

test th_pedestal_hand {the pedestal and the bootstrap ratio at tt by hand from the device figures} {
    set r [plecta::th::size]
    set d [dict get $plecta::sizing::devices tt]
    set cgg [dict get $d cgg_on_per_um 0.9]
    set channel [expr {$cgg * (10 + 2)}]
    set ground [expr {2 * ([dict get $d cdb_off_per_um] * (2 + 1) + 10e-15)}]
    set k [expr {0.4e-12 / (0.4e-12 + $channel + $ground)}]
    set vth [dict get $d vth_m11 0.9]
    set q [expr {($cgg - [dict get $d cgg_off_per_um]) * 10 * (1.8 * $k - $vth)}]
    set pedestal [expr {(0.5 * $q + [dict get $d cgd_off_per_um] * 10 * (0.9 + $vth)) / 2e-12}]
    set sigma [expr {[dict get $plecta::sizing::devices mismatch device_sigma_pct] / 100.0}]
    list [near [dict get $r hold_step pedestal_v] $pedestal 0.005] \
        [near [dict get $r hold_step estimate_v] [expr {3 * sqrt(2) * $sigma * $pedestal}] 0.005] \
        [format %.2f [expr {$pedestal * 1e3}]] [expr {[dict get $r bootstrap k_least] <= $k + 1e-9}]
} {1 1 3.42 1}

test cfe_excitation_hand {the excitation limit by hand: 18 ns / ln(1000) / 3 pF} {
    set r [plecta::cfe::size]
    set hand [expr {18e-9 / log(1000.0) / 3e-12}]
    list [near [dict get $r excitation ron_limit_ohm] $hand 1e-9] \
        [expr {[dict get $r excitation pfet_ron_ohm] * 1.5 <= $hand}] \
        [expr {[dict get $r excitation nfet_ron_ohm] * 1.5 <= $hand}]
} {1 1 1}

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
