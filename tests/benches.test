# ----------------------------------------------------------------------
# benches.test   track-and-hold benches against hand figures
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build test benches]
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

# Runs a bench deck on a stand-in for plecta_th, as signoff would: the
# deck's title line gives way to a header with vdd and the stand-in.
# Returns the figures it printed as a dict.
proc run_bench {name deck standin {vdd 1.8}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set lines [split [string map [list {$ROOT} $::root] [slurp [file join $::root $deck]]] \n]
    set text "* $name on a stand-in\n.param vdd=$vdd\n$standin\n"
    append text [join [lrange $lines 1 end] \n]
    set handle [open [file join $folder run.sp] w]
    fconfigure $handle -encoding utf-8
    puts $handle $text
    close $handle

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp >& run.log}]
    cd $here
    set log [slurp [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        return -code error "ngspice: $line"
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------- supply

# A 90 kohm load from vdd to vss draws exactly 20 uA at 1.8 V.
test supply_hand {the supply bench reads a resistive load in uA with its sign} -body {
    set standin {.subckt plecta_th vinp vinn voutp voutn clk vdd vss
rload vdd vss 90k
rp vinp voutp 1k
rn vinn voutn 1k
.ends plecta_th}
    set figures [run_bench supply benches/supply.sp $standin]
    within [dict get $figures idd_ua] 20.0 0.005
} -result 1

# ---------------------------------------------------------------- settling

# An always-on switch of R into 2 pF per side. The 1 ns input ramp of
# 1.2 V differential leaves the output behind by 1.2·(tau/Tr)(1 − e^(−Tr/tau)),
# which then decays for the 44.5 ns up to the sampling edge; the port
# sits R/(R + 50) of the way from the output to the source.
proc settle_standin {r} {
    return ".subckt plecta_th vinp vinn voutp voutn clk vdd vss
rp vinp voutp $r
rn vinn voutn $r
cp voutp vss 2p
cn voutn vss 2p
.ends plecta_th"
}

proc settle_hand {r} {
    set tau [expr {($r + 50.0) * 2.05e-12}]
    set ramp 1e-9
    set lag [expr {1.2 * $tau / $ramp * (1.0 - exp(-$ramp / $tau))}]
    return [expr {1000.0 * $lag * exp(-44.5e-9 / $tau) * $r / ($r + 50.0)}]
}

test settle_hand {the settling bench reads the RC error in mV at the sampling edge} -body {
    set figures [run_bench settle benches/settle.sp [settle_standin 2700]]
    set value [dict get $figures settle_err_mv]
    list [within $value [settle_hand 2700] 0.03] [format %.3f [settle_hand 2700]]
} -result {1 0.403}

# A slower switch leaves a larger error; a bench reading the wrong edge
# or the wrong unit would not follow the hand figure by 80 times.
test settle_order {a slower switch gives the larger error} -body {
    set fast [dict get [run_bench settle_fast benches/settle.sp [settle_standin 2700]] settle_err_mv]
    set slow [dict get [run_bench settle_slow benches/settle.sp [settle_standin 3400]] settle_err_mv]
    list [expr {$slow > $fast}] [within $slow [settle_hand 3400] 0.03]
} -result {1 1}

# ---------------------------------------------------------------- stress

# Every net the stress bench probes is tied to vss through 1 Mohm, but the
# switch gate and C3's top of side p, held at 1.2·VDD, and C3's bottom of
# side p, held at −0.25 V. The largest difference is then M9's gate to
# drain, 2.16 + 0.25 V, and the largest forward bias 0.25 V at C3's bottom.
proc stress_standin {deck} {
    set nets [lsort -unique [regexp -all -inline {xdut\.\w+} [slurp $deck]]]
    set text ".subckt plecta_th vinp vinn voutp voutn clk vdd vss\n"
    foreach net $nets {
        set net [string range $net 5 end]
        switch -- $net {
            gate_p - boot_top_p { append text "v$net $net vss dc 2.16\n" }
            boot_bot_p          { append text "v$net $net vss dc -0.25\n" }
            default             { append text "r$net $net vss 1meg\n" }
        }
    }
    append text "rp vinp voutp 1k\nrn vinn voutn 1k\n.ends plecta_th"
    return $text
}

test stress_hand {the stress bench reads the hand figures of a held stand-in} -body {
    set deck [file join $root benches stress.sp]
    set figures [run_bench stress benches/stress.sp [stress_standin $deck]]
    list [format %.4f [dict get $figures stress_ratio]] [format %.3f [dict get $figures junction_v]]
} -result [list [format %.4f [expr {(2.16 + 0.25) / 1.8}]] 0.250]

# ---------------------------------------------------------------- hold step

# Ideal switches that open as clk falls through vdd/2, each with a
# capacitor from clk onto its hold node. While the switch is closed the
# falling clock's current Ck·1.8 V/ns drops across the 50 ohm source and
# the switch's 1 ohm; after it opens, the clock's last 0.9 V steps the
# node by −Ck·0.9 V/(Ck + 2 pF + 50 fF).
proc kick_standin {kick_p kick_n {leak ""}} {
    set text ".model ideal_switch sw vt=0.9 vh=0 ron=1 roff=1e13
.subckt plecta_th vinp vinn voutp voutn clk vdd vss
sp vinp voutp clk vss ideal_switch
sn vinn voutn clk vss ideal_switch
cp voutp vss 2p
cn voutn vss 2p
ckp clk voutp $kick_p
ckn clk voutn $kick_n
"
    if {$leak ne ""} { append text "$leak
" }
    append text ".ends plecta_th"
    return $text
}

proc kick_hand {kick} {
    set kick [expr {$kick * 1e-15}]
    set drop [expr {$kick * 1.8e9 * 51.0}]
    return [expr {-1000.0 * ($drop + $kick * 0.9 / ($kick + 2.05e-12))}]
}

test hold_step_hand {the hold-step bench reads each side's kick and p minus n} -body {
    set figures [run_bench hold_step benches/hold_step.sp [kick_standin 20f 10f]]
    list [within [dict get $figures pedestal_p_mv] [kick_hand 20] 0.01] \
        [within [dict get $figures pedestal_n_mv] [kick_hand 10] 0.01] \
        [within [dict get $figures hold_step_mv] [expr {[kick_hand 20] - [kick_hand 10]}] 0.01] \
        [format %.3f [expr {[kick_hand 20] - [kick_hand 10]}]]
} -result {1 1 1 -5.245}

test hold_step_order {the larger kick on side n turns the sign} -body {
    set figures [run_bench hold_step_n benches/hold_step.sp [kick_standin 10f 20f]]
    within [dict get $figures hold_step_mv] [expr {[kick_hand 10] - [kick_hand 20]}] 0.01
} -result 1

# The block at tt without mismatch, each side's pedestal against the
# sizing's hand figure, which is M11's channel charge and overlap step
# alone. The first case drives the inputs from 1 mohm, as the hand
# figure assumes; the second keeps the bench's 50 ohm sources, where
# the input's dip at the edge adds about 5 mV (tests/misses).
proc block_pedestal {name source_ohm} {
    set deck [file join $::scratch $name.sp]
    set text [slurp [file join $::root benches hold_step.sp]]
    set text [string map [list "sp vinp 50" "sp vinp $source_ohm" "sn vinn 50" "sn vinn $source_ohm"] $text]
    set handle [open $deck w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    set header ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.include [file join $::root build th plecta_th_bench.spice]"
    return [run_bench $name $deck $header]
}

proc sized_pedestal_mv {} {
    set reader [interp create -safe]
    $reader invokehidden source [file join $::root blocks th sizes.tcl]
    set pedestal [dict get [$reader eval {set plecta::th::hold_step}] pedestal_v]
    interp delete $reader
    return [expr {-1000.0 * $pedestal}]
}

test pedestal_stiff_source {the pedestal from a stiff source is the hand figure within 25 %} -body {
    set figures [block_pedestal pedestal_stiff 1m]
    set hand [sized_pedestal_mv]
    list [within [dict get $figures pedestal_p_mv] $hand 0.25] \
        [within [dict get $figures pedestal_n_mv] $hand 0.25]
} -result {1 1}

test pedestal_bench_source {the pedestal from the bench's 50 ohm sources is the hand figure within 25 %} -body {
    set figures [block_pedestal pedestal_bench 50]
    within [dict get $figures pedestal_p_mv] [sized_pedestal_mv] 0.25
} -result 1

# ---------------------------------------------------------------- feedthrough

# Capacitors from each input to its own hold node, with 2 pF and the
# 50 fF load below: the differential gain is the mean of the two sides'
# dividers.
proc coupling_standin {couple_p couple_n} {
    return ".subckt plecta_th vinp vinn voutp voutn clk vdd vss
cfp vinp voutp $couple_p
cfn vinn voutn $couple_n
cp voutp vss 2p
cn voutn vss 2p
rp voutp vss 1e12
rn voutn vss 1e12
.ends plecta_th"
}

proc coupling_hand {couple_p couple_n} {
    set gain_p [expr {$couple_p / ($couple_p + 2050.0)}]
    set gain_n [expr {$couple_n / ($couple_n + 2050.0)}]
    return [expr {20.0 * log10(($gain_p + $gain_n) / 2.0)}]
}

test feedthrough_hand {the feedthrough bench reads the capacitive divider in dB} -body {
    set figures [run_bench feedthrough benches/feedthrough.sp [coupling_standin 10f 20f]]
    list [expr {abs([dict get $figures feedthrough_db] - [coupling_hand 10 20]) < 0.05}] \
        [within [dict get $figures input_vpp] 1.2 0.001] [format %.2f [coupling_hand 10 20]]
} -result {1 1 -42.78}

# ---------------------------------------------------------------- noise

# A resistor into a capacitor per side, at 125 C: each side integrates to
# kT/C, 2 pF on side p and 3 pF on side n with the 50 fF load. The nets
# that the deck forces and presets are tied off.
set noise_standin ".temp 125
.subckt plecta_th vinp vinn voutp voutn clk vdd vss
rp vinp voutp 100
rn vinn voutn 100
cp voutp vss 2p
cn voutn vss 3p
rtp boot_top_p boot_bot_p 1k
rbp boot_bot_p vss 1k
rtn boot_top_n boot_bot_n 1k
rbn boot_bot_n vss 1k
rgp gate_p vss 1k
rgn gate_n vss 1k
.ends plecta_th"

proc ktc_hand {farad} {
    return [expr {1e6 * sqrt(1.380649e-23 * 398.15 / $farad)}]
}

test noise_sides {noise_uv and ktc_uv of each side, in order p then n} -body {
    run_bench noise benches/noise.sp $noise_standin
    set log [slurp [file join $scratch noise run.log]]
    set noise [regexp -all -inline -line {^noise_uv = (\S+)$} $log]
    set ktc   [regexp -all -inline -line {^ktc_uv = (\S+)$} $log]
    list [within [lindex $noise 1] [ktc_hand 2.05e-12] 0.005] \
        [within [lindex $noise 3] [ktc_hand 3.05e-12] 0.005] \
        [within [lindex $ktc 1] [ktc_hand 2.05e-12] 0.002] \
        [within [lindex $ktc 3] [ktc_hand 3.05e-12] 0.002] \
        [format "%.2f %.2f" [ktc_hand 2.05e-12] [ktc_hand 3.05e-12]]
} -result {1 1 1 1 {51.78 42.45}}

test noise_no_boot_nets {the noise bench fails on a block without C3's nets} -body {
    run_bench noise_bare benches/noise.sp [coupling_standin 10f 10f]
} -returnCodes error -match glob -result {ngspice:*}

# ---------------------------------------------------------------- droop

# A resistor from one hold node to vss. Each side holds 0.9 ± 0.3 V,
# and the leaking side loses V·(1 − e^(−50 ns/RC)) from 2 ns to 52 ns
# after the switch opens; the worst polarity holds 1.2 V there.
proc droop_hand {volts} {
    set tau [expr {10e6 * 2.05e-12}]
    set held [expr {$volts * 10e6 / (10e6 + 51.0) * exp(-2e-9 / $tau)}]
    return [expr {1000.0 * $held * (1.0 - exp(-50e-9 / $tau))}]
}

test droop_p {a leak on side p: worst at the positive polarity, signs negative} -body {
    set figures [run_bench droop_p benches/droop.sp [kick_standin 1a 1a "rleak voutp vss 10meg"]]
    list [within [dict get $figures droop_mv] [droop_hand 1.2] 0.01] \
        [within [dict get $figures droop_up_mv] [expr {-[droop_hand 1.2]}] 0.01] \
        [within [dict get $figures droop_down_mv] [expr {-[droop_hand 0.6]}] 0.01] \
        [format %.3f [droop_hand 1.2]]
} -result {1 1 1 2.923}

test droop_n {a leak on side n: worst at the negative polarity, signs positive} -body {
    set figures [run_bench droop_n benches/droop.sp [kick_standin 1a 1a "rleak voutn vss 10meg"]]
    list [within [dict get $figures droop_mv] [droop_hand 1.2] 0.01] \
        [within [dict get $figures droop_up_mv] [droop_hand 0.6] 0.01] \
        [within [dict get $figures droop_down_mv] [droop_hand 1.2] 0.01]
} -result {1 1 1}

# ---------------------------------------------------------------- garbled input

test stress_deck_garbled {the stress deck generator refuses a netlist without the block} -body {
    set path [file join $scratch garbled.spice]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle ".subckt other a b\nr1 a b 1k\n.ends other"
    close $handle
    catch {exec tclsh [file join $root benches stress_deck.tcl] $path [file join $scratch out.sp]} message
    string match "*holds no subcircuit plecta_th*" $message
} -result 1

test stress_deck_unknown {the stress deck generator refuses an instance of an unknown cell} -body {
    set path [file join $scratch unknown.spice]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle ".subckt plecta_th vinp vinn voutp voutn clk vdd vss\nx1 vinp voutp mystery\n.ends plecta_th"
    close $handle
    catch {exec tclsh [file join $root benches stress_deck.tcl] $path [file join $scratch out.sp]} message
    string match "*unknown mystery*" $message
} -result 1

cleanupTests
