#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# held_noise.tcl   noise at the port and across the hold capacitor
# ----------------------------------------------------------------------
#
# Usage: tclsh study/rc_noise/held_noise.tcl RUN OUT
#
# RUN is one run folder of signoff's noise bench (run.sp and cells.spice,
# as build/signoff/plecta_th-rc/spec/noise/tt_temp_125 holds them). The
# script copies the bench's deck to OUT/held.sp with its control block
# replaced, runs ngspice there and prints, for side p:
#
#   units          the MiM units between voutp and vss in plecta_th
#   port_uv_100g   .noise of voutp, 1 Hz to 100 GHz, as the bench reads it
#   port_uv_1t     the same to 1 THz
#   port_uv_100t   the same to 100 THz
#   held_uv_100g   .noise of the mean of (top - bottom) over the units,
#                  1 Hz to 100 GHz: the voltage of the sampled charge
#   held_uv_100t   the same to 100 THz
#   load_ktc_uv    sqrt(kT/C) of the bench's load on voutp, by hand
#
# Noiseless controlled sources form the mean, so they add no noise. The
# script exits 1 when a file, a unit or a figure is missing.

namespace eval held {
    variable boltzmann 1.380649e-23
    variable figures {port_uv_100g port_uv_1t port_uv_100t held_uv_100g held_uv_100t}
}

proc held::read_file {path} {
    if {![file readable $path]} { error "$path can't be read" }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# MiM units of the subcircuit plecta_th with their first terminal on NET
# (or one of its rc pieces NET__*) and the second on vss: {top bottom}.
# A MiM line of that subcircuit that names fewer than two nodes is an
# error, as is a subcircuit with no unit on NET.
proc held::units {text net} {
    set inside 0
    set found 0
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "plecta_th"}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match -nocase x* $first]} { continue }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__cap_mim_m3_[12]$}]
        if {$model eq ""} { continue }
        set nodes [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
        if {[llength $nodes] != 2} {
            error "MiM line with [llength $nodes] nodes: $line"
        }
        lassign $nodes top bottom
        if {[regexp "^${net}(__\\S+)?\$" $top] && [regexp {^vss(__\S+)?$} $bottom]} {
            lappend units [list $top $bottom]
        }
    }
    if {!$found} { error "no subcircuit plecta_th" }
    if {![llength $units]} { error "no MiM unit between $net and vss in plecta_th" }
    return $units
}

# The bench's load capacitance on NET, from a line "NAME NET 0 VALUE".
proc held::load {deck net} {
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4 && [string match -nocase c* [lindex $words 0]]
                && [lindex $words 1] eq $net && [lindex $words 2] eq "0"} {
            return [held::number [lindex $words 3]]
        }
    }
    error "no load capacitor on $net in the deck"
}

# A SPICE number with an optional scale suffix (f p n u m k meg g t).
proc held::number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])?$} $text -> value suffix]
            || ![string is double -strict $value]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} { set value [expr {$value * $scale([string tolower $suffix])}] }
    return $value
}

# Ports of the subcircuit plecta_th, in order.
proc held::ports {text} {
    if {![regexp -line -nocase {^\.subckt\s+plecta_th\s+(.*)$} $text -> ports]} {
        error "no subcircuit plecta_th"
    }
    return [regexp -all -inline {\S+} $ports]
}

# A node of plecta_th as the deck names it: a port by the net that the
# instance xdut connects to it, any other node as xdut.NODE.
proc held::node {deck ports name} {
    set index [lsearch -exact $ports $name]
    if {$index < 0} { return xdut.$name }
    if {![regexp -line -nocase {^xdut\s+(.*\S)\s+plecta_th\s*$} $deck -> nets]} {
        error "the deck has no instance xdut of plecta_th"
    }
    set nets [regexp -all -inline {\S+} $nets]
    if {[llength $nets] != [llength $ports]} {
        error "xdut has [llength $nets] nets for [llength $ports] ports"
    }
    return [lindex $nets $index]
}

# The bench's deck with its control block replaced by the analyses above.
proc held::deck {deck units ports} {
    set start [string first "\n.control" $deck]
    set end [string first "\n.endc" $deck]
    if {$start < 0 || $end < $start} { error "the deck has no control block" }
    set lines {}
    set weight [expr {1.0 / [llength $units]}]
    set previous 0
    set index 0
    foreach unit $units {
        incr index
        lassign $unit top bottom
        set top [held::node $deck $ports $top]
        set bottom [held::node $deck $ports $bottom]
        lappend lines "eheld$index held$index $previous $top $bottom $weight"
        set previous held$index
    }
    lappend lines "rheld $previous 0 1e12"
    lappend lines .control "set num_threads=1" "option sparse" op
    lappend lines "let kelvin = v(temperature) + 273.15" "echo \"kelvin = \$&kelvin\""
    set plot 0
    foreach {name output top} [list \
            port_uv_100g v(voutp) 100g port_uv_1t v(voutp) 1t port_uv_100t v(voutp) 100t \
            held_uv_100g v($previous) 100g held_uv_100t v($previous) 100t] {
        incr plot 2
        lappend lines "noise $output vsp dec 20 1 $top" "setplot noise$plot" \
            "let $name = 1e6 * onoise_total" "echo \"$name = \$&$name\""
    }
    set head [string range $deck 0 $start]
    set tail [string range $deck [expr {$end + 6}] end]
    return "$head[join $lines \n]\n.endc$tail"
}

# "name = number" lines of an ngspice log, for the names asked.
proc held::parse {log names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]
                || ![string is double -strict $value]} {
            error "ngspice printed no figure $name"
        }
        dict set result $name $value
    }
    return $result
}

proc held::main {run out} {
    variable boltzmann
    variable figures
    set deck [held::read_file [file join $run run.sp]]
    set cells [held::read_file [file join $run cells.spice]]
    set units [held::units $cells voutp]
    set load [held::load $deck voutp]
    file mkdir $out
    file copy -force [file join $run cells.spice] [file join $out cells.spice]
    set handle [open [file join $out held.sp] w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [held::deck $deck $units [held::ports $cells]]
    close $handle
    if {[catch {exec ngspice -b held.sp 2>@1} log]} {
        # ngspice exits non-zero on some warnings; the figures decide.
    }
    set handle [open [file join $out held.log] w]
    fconfigure $handle -encoding utf-8
    puts $handle $log
    close $handle
    set result [held::parse $log [list kelvin {*}$figures]]
    puts "units = [llength $units]"
    foreach name $figures { puts "$name = [format %.4g [dict get $result $name]]" }
    set kelvin [dict get $result kelvin]
    puts "load_ktc_uv = [format %.4g [expr {1e6 * sqrt($boltzmann * $kelvin / $load)}]]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh held_noise.tcl RUN OUT"
        exit 2
    }
    lassign $argv run out
    set out [file normalize $out]
    if {[catch {
        set here [pwd]
        set run [file normalize $run]
        cd [file dirname $out]
        file mkdir $out
        cd $out
        held::main $run $out
    } message]} {
        puts stderr "held_noise: $message"
        exit 1
    }
}
