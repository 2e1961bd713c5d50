#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# device_figures.tcl   transistor figures of the kit for the sizing code
# ----------------------------------------------------------------------
#
# Simulates the kit's nfet_01v8 and pfet_01v8 in ngspice at the corners
# that bound the track-and-hold's figures and writes the figures the
# sizing code reads (on-resistance times width, edge resistance, gate and
# junction capacitance per um, threshold) to a Tcl file. One more run, at
# the mismatch corner with a fixed seed, gives the on-resistance spread
# of M11's size.
#
# Usage: tclsh sizing/device_figures.tcl OUT RUNDIR
#   OUT     the Tcl file to write (sizing/devices.tcl)
#   RUNDIR  a folder for the decks and logs (under build/)
#
# Every run is one ngspice process with one thread in its own folder
# under RUNDIR. A run that fails, or a figure missing from its log, stops
# the script with exit 1.

# ---------------------------------------------------------------- settings

# name process vdd temp. The first three are the corners of the limits;
# slow nfets at 125 °C and low supply give M11 its highest on-resistance.
set corners {
    tt          tt 1.8  27
    ss_cold_low ss 1.62 -40
    ff_hot_high ff 1.98 125
    ss_hot_low  ss 1.62 125
    sf_hot_low  sf 1.62 125
}

# Source voltages of M11 over the input swing (0.9 V ± 0.3 V per side)
# and gate drives as fractions of vdd (a bootstrapped VGS is vdd times
# C3/(C3 + Cpar), less with the input).
set sources   {0.6 0.75 0.9 1.05 1.2}
set fractions {0.8 0.85 0.9 0.95 1.0}

# Mismatch run: pairs of M11's size at mid-scale, fixed seed.
set pairs 40
set seed  1

# Small drain-source voltage for on-resistance, volts.
set probe 0.005

# Frequency of the capacitance runs, hertz.
set frequency 4.9e6

# ---------------------------------------------------------------- helpers

proc fail {message} {
    puts stderr "device_figures: $message"
    exit 1
}

proc token {value} {
    return [string map {. p - m} [format %g $value]]
}

# Junction geometry of a device of width w as the kit's schematics give
# it: 0.29 um of diffusion beyond the gate.
proc geometry {w} {
    set area [format %g [expr {$w * 0.29}]]
    set perimeter [format %g [expr {2.0 * ($w + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc library {section} {
    return ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $section"
}

# ---------------------------------------------------------------- decks

# One corner: M11 on-resistance over source and gate drive, threshold and
# gate capacitance, M11 off-state capacitances, and the other switches.
proc corner_deck {name process vdd temp} {
    global sources fractions probe frequency
    set lines [list "device figures at $name" [library $process] ".temp $temp" \
        ".option noinit" ""]
    set control [list ".control" "set num_threads=1" "op"]
    set ac_lets {}
    set ac_names {}
    # M11, W = 10 um, L = 0.15 um, body at vss.
    foreach vs $sources {
        foreach fraction $fractions {
            set tag [token $vs]_[token $fraction]
            set vg [expr {$vs + $fraction * $vdd}]
            lappend lines "xm_$tag d_$tag g_$tag s_$tag 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 [geometry 10]"
            lappend lines "vs_$tag s_$tag 0 $vs" "vg_$tag g_$tag 0 $vg" \
                "vd_$tag d_$tag 0 [expr {$vs + $probe}]"
            lappend control "let ron_m11_$tag = 10*$probe/(-i(vd_$tag))"
        }
        set tag [token $vs]_1
        lappend control \
            "let vth_m11_[token $vs] = @m.xm_$tag.msky130_fd_pr__nfet_01v8\[vth\]"
        # A copy at full drive whose gate the ac run drives, for Cgg.
        lappend lines "xc_$tag dc_$tag gc_$tag sc_$tag 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 [geometry 10]" \
            "vsc_$tag sc_$tag 0 $vs" "vgc_$tag gc_$tag 0 [expr {$vs + $vdd}] ac 1" \
            "vdc_$tag dc_$tag 0 [expr {$vs + $probe}]"
        lappend ac_lets "let cgg_m11_[token $vs] = -imag(i(vgc_$tag))/w/10"
        lappend ac_names cgg_m11_[token $vs]
    }
    # M11 off: gate and body at vss, both sides at mid-scale; the ac run
    # drives the drain and reads the currents of the other terminals.
    # A second off copy has its gate driven instead, for Cgg off.
    lappend lines \
        "xoff doff goff soff boff sky130_fd_pr__nfet_01v8 W=10 L=0.15 [geometry 10]" \
        "vdoff doff 0 0.9 ac 1" "vgoff goff 0 0" "vsoff soff 0 0.9" "vboff boff 0 0" \
        "xoffg doffg goffg soffg 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 [geometry 10]" \
        "vdoffg doffg 0 0.9" "vgoffg goffg 0 0 ac 1" "vsoffg soffg 0 0.9"
    lappend ac_lets "let cgg_off = -imag(i(vgoffg))/w/10"
    lappend ac_names cgg_off
    # Other switches: nfet 1/0.15 pulling to vss (M4, M12), nfet 1/0.15
    # pulling to vdd with its gate at 2 vdd less 10 % (M3), pfet 2/0.15
    # with its body on its source (M8), and the pfet 6/0.5 pulling to vdd.
    # The inverter's edge resistance is the mean of VDS/ID at vdd and at
    # vdd/2 with full gate drive, the usual large-signal figure for an edge.
    lappend lines \
        "xlow dlow glow 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 [geometry 1]" \
        "vglow glow 0 $vdd ac 1" "vdlow dlow 0 $probe" \
        "xhigh vdd_h ghigh shigh 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 [geometry 1]" \
        "vhigh vdd_h 0 $vdd" "vghigh ghigh 0 [expr {1.9 * $vdd}]" \
        "vshigh shigh 0 [expr {$vdd - $probe}]" \
        "xp dp gp vdd_p vdd_p sky130_fd_pr__pfet_01v8 W=2 L=0.15 [geometry 2]" \
        "vgp gp 0 0 ac 1" "vp vdd_p 0 $vdd" "vdp dp 0 [expr {$vdd - $probe}]" \
        "xpx dpx 0 vdd_px vdd_px sky130_fd_pr__pfet_01v8 W=6 L=0.5 [geometry 6]" \
        "vpx vdd_px 0 $vdd" "vdpx dpx 0 [expr {$vdd - $probe}]"
    set half [expr {$vdd / 2.0}]
    lappend lines \
        "xnf dnf gnf 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 [geometry 1]" \
        "vgnf gnf 0 $vdd" "vdnf dnf 0 $vdd" \
        "xnh dnh gnh 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 [geometry 1]" \
        "vgnh gnh 0 $vdd" "vdnh dnh 0 $half" \
        "xpf dpf 0 vdd_pf vdd_pf sky130_fd_pr__pfet_01v8 W=2 L=0.15 [geometry 2]" \
        "vpf vdd_pf 0 $vdd" "vdpf dpf 0 0" \
        "xph dph 0 vdd_ph vdd_ph sky130_fd_pr__pfet_01v8 W=2 L=0.15 [geometry 2]" \
        "vph vdd_ph 0 $vdd" "vdph dph 0 $half"
    lappend control \
        "let ron_nlow = 1*$probe/(-i(vdlow))" \
        "let ron_nhigh = 1*$probe/i(vshigh)" \
        "let ron_p15 = 2*$probe/i(vdp)" \
        "let vth_p15 = abs(@m.xp.msky130_fd_pr__pfet_01v8\[vth\])" \
        "let ron_p50 = 6*$probe/i(vdpx)" \
        "let redge_n = 1*($vdd/(-i(vdnf)) + $half/(-i(vdnh)))/2" \
        "let redge_p = 2*($vdd/i(vdpf) + $half/i(vdph))/2"
    lappend ac_lets "let cgg_nlow = -imag(i(vglow))/w/1" "let cgg_p15 = -imag(i(vgp))/w/2"
    lappend ac_names cgg_nlow cgg_p15
    set names [list ron_nlow ron_nhigh ron_p15 ron_p50 redge_n redge_p vth_p15]
    foreach vs $sources {
        foreach fraction $fractions {
            lappend names ron_m11_[token $vs]_[token $fraction]
        }
        lappend names vth_m11_[token $vs]
    }
    lappend control "print [join $names { }]"
    # The ac run: a driven terminal's source carries its capacitance's
    # current, negative out of the driving source and positive into the
    # sources of the other terminals.
    lappend control "ac lin 1 $frequency $frequency" \
        "let w = 2*pi*$frequency" \
        "let cgd_off = imag(i(vgoff))/w/10" \
        "let cds_off = imag(i(vsoff))/w/10" \
        "let cdb_off = imag(i(vboff))/w/10" \
        {*}$ac_lets \
        "print cgd_off cds_off cdb_off [join $ac_names { }]" ".endc"
    return [join [concat $lines [list ""] $control [list ".end"]] \n]\n
}

# Mismatch: pairs of M11's size at mid-scale with VGS = vdd, each device
# two fingers of 5 um as the switch pair draws it.
proc mismatch_deck {} {
    global pairs seed probe
    set lines [list "on-resistance mismatch of M11's size" ".option seed=$seed" \
        [library tt_mm] ".temp 27" ".option noinit" "" \
        "vs s 0 0.9" "vg g 0 2.7" "vd d 0 [expr {0.9 + $probe}]"]
    set control [list ".control" "set num_threads=1" "op"]
    set names {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach side {a b} {
            foreach finger {1 2} {
                lappend lines "x${side}${pair}_$finger d$side$pair g s 0 sky130_fd_pr__nfet_01v8\
                    W=5 L=0.15 [geometry 5]"
            }
            lappend lines "vd$side$pair d$side$pair d 0"
            lappend control "let ron_$side$pair = $probe/(-i(vd$side$pair))"
            lappend names ron_$side$pair
        }
    }
    lappend control "print [join $names { }]" ".endc"
    return [join [concat $lines [list ""] $control [list ".end"]] \n]\n
}

# ---------------------------------------------------------------- runs

proc read_figures {log text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc need {figures names log} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$log has no figure $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            fail "$log: $name is not a number"
        }
    }
}

if {[llength $argv] != 2} {
    fail "usage: tclsh sizing/device_figures.tcl OUT RUNDIR"
}
lassign $argv out rundir
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
file mkdir $rundir
set env(OMP_NUM_THREADS) 1

# Start every run, one ngspice process each in its own folder, then
# collect them in order.
set decks {}
foreach {name process vdd temp} $corners {
    dict set decks $name [corner_deck $name $process $vdd $temp]
}
dict set decks mismatch [mismatch_deck]

# ngspice runs in its own folder, where BSIM4 writes its own notes.
set pipes {}
set here [pwd]
set out [file normalize $out]
set rundir [file normalize $rundir]
dict for {run deck} $decks {
    set folder [file join $rundir $run]
    file mkdir $folder
    set handle [open [file join $folder $run.sp] w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $deck
    close $handle
    cd $folder
    set pipe [open |[list ngspice -b $run.sp 2>@1] r]
    fconfigure $pipe -encoding utf-8
    dict set pipes $run $pipe
}
cd $here
set runs [dict keys $decks]
set texts {}
foreach run $runs {
    set pipe [dict get $pipes $run]
    set text [read $pipe]
    set log [file join $rundir $run $run.log]
    set handle [open $log w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    if {[catch {close $pipe} message]} {
        fail "ngspice failed on $run, see $log"
    }
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $text line]} {
        fail "ngspice reported '$line' on $run, see $log"
    }
    dict set texts $run $text
}

# ---------------------------------------------------------------- figures

proc round5 {value} {
    return [format %.5g $value]
}

set result [dict create]
foreach {name process vdd temp} $corners {
    set log [file join $rundir $name $name.log]
    set figures [read_figures $log [dict get $texts $name]]
    set names {ron_nlow ron_nhigh ron_p15 ron_p50 redge_n redge_p vth_p15 cgg_nlow cgg_p15
               cgg_off cgd_off cds_off cdb_off}
    foreach vs $sources {
        foreach fraction $fractions {
            lappend names ron_m11_[token $vs]_[token $fraction]
        }
        lappend names vth_m11_[token $vs] cgg_m11_[token $vs]
    }
    need $figures $names $log
    set entry [dict create process $process vdd $vdd temp $temp]
    foreach vs $sources {
        foreach fraction $fractions {
            dict set entry ron_m11_w $vs $fraction \
                [round5 [dict get $figures ron_m11_[token $vs]_[token $fraction]]]
        }
        dict set entry vth_m11 $vs [round5 [dict get $figures vth_m11_[token $vs]]]
        dict set entry cgg_on_per_um $vs [round5 [dict get $figures cgg_m11_[token $vs]]]
    }
    foreach {key figure} {ron_nlow_w ron_nlow ron_nhigh_w ron_nhigh ron_p15_w ron_p15
                          ron_p50_w ron_p50 redge_n_w redge_n redge_p_w redge_p vth_p15 vth_p15
                          cgg_nlow_per_um cgg_nlow cgg_p15_per_um cgg_p15
                          cgg_off_per_um cgg_off} {
        dict set entry $key [round5 [dict get $figures $figure]]
    }
    foreach key {cgd_off cds_off cdb_off} {
        dict set entry ${key}_per_um [round5 [dict get $figures $key]]
    }
    dict set result $name $entry
}

set log [file join $rundir mismatch mismatch.log]
set figures [read_figures $log [dict get $texts mismatch]]
set errors {}
set all {}
for {set pair 1} {$pair <= $pairs} {incr pair} {
    need $figures [list ron_a$pair ron_b$pair] $log
    set a [dict get $figures ron_a$pair]
    set b [dict get $figures ron_b$pair]
    lappend errors [expr {100.0 * ($a - $b) / (($a + $b) / 2.0)}]
    lappend all $a $b
}
proc spread {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}
lassign [spread $errors] error_mean error_sigma
lassign [spread $all] ron_mean ron_sigma
dict set result mismatch [dict create pairs $pairs seed $seed width_um 10 fingers 2 length_um 0.15 \
    pair_error_mean_pct [round5 $error_mean] pair_error_sigma_pct [round5 $error_sigma] \
    device_sigma_pct [round5 [expr {100.0 * $ron_sigma / $ron_mean}]]]

# ---------------------------------------------------------------- output

set text "# devices.tcl   generated by sizing/device_figures.tcl (make devices); do not edit\n"
append text "# ngspice on the kit sky130A under PDK_ROOT, one thread a run, mismatch seed $seed.\n"
append text "# ron_*_w: on-resistance times width, ohm um; redge_*_w: inverter edge resistance\n"
append text "# times width, ohm um; cgg_*, c*_off: F per um of width; vth_p15: |Vth| of the\n"
append text "# pfet 2/0.15 with its body on its source, on;\n"
append text "# ron_m11_w and vth_m11 by source voltage, then gate drive as a fraction of vdd.\n\n"
append text "namespace eval plecta::sizing {\n    variable devices {\n"
dict for {name entry} $result {
    append text "        $name {\n"
    dict for {key value} $entry {
        append text "            $key [list $value]\n"
    }
    append text "        }\n"
}
append text "    }\n}\n"
set handle [open $out w]
fconfigure $handle -encoding utf-8
puts -nonewline $handle $text
close $handle
puts "device_figures: wrote $out"
