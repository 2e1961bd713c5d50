#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# ron.tcl   on-resistance of device 1 of a switch pair netlist
# ----------------------------------------------------------------------
#
# Usage: tclsh study/rc_extraction/ron.tcl OUTDIR LABEL=NETLIST ...

namespace eval ron {
    variable gate    2.5
    variable common  0.9
    variable step    1e-3
    variable corner  tt
    variable temp    27
}

# ---------------------------------------------------------------- netlist

# Name and ports of the first subcircuit in a netlist file.
proc ron::subcircuit {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} {
        error "$path holds no subcircuit"
    }
    return [list $name [regexp -all -inline {\S+} $ports]]
}

# ---------------------------------------------------------------- deck

proc ron::deck {name ports} {
    variable gate
    variable common
    variable step
    variable corner
    variable temp
    global env

    set low  [expr {$common - $step / 2.0}]
    set high [expr {$common + $step / 2.0}]
    set level [dict create d1 $high g1 $gate s1 $low d2 $common g2 0 s2 $common b 0]
    set lines [list "* ron of device 1 at vgs [expr {$gate - $common}] V" \
        ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $corner" \
        ".temp $temp" \
        ".include dut.spice"]
    foreach port $ports {
        if {![dict exists $level $port]} { error "unknown port $port of $name" }
        lappend lines "v$port $port 0 [dict get $level $port]"
    }
    lappend lines "xdut $ports $name" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let ron = $step / (-i(vd1))" \
        "print ron" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- main

proc ron::run {folder netlist} {
    file mkdir $folder
    file copy -force $netlist [file join $folder dut.spice]
    lassign [subcircuit $netlist] name ports

    set handle [open [file join $folder run.sp] w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [deck $name $ports]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    fconfigure $handle -encoding utf-8
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp > run.log 2>@1}
    cd $here
    set handle [open [file join $folder run.log]]
    fconfigure $handle -encoding utf-8
    set log [read $handle]
    close $handle
    if {![regexp -line {^ron\s*=\s*(\S+)} $log -> value]} {
        error "no ron in [file join $folder run.log]"
    }
    return $value
}

proc ron::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh study/rc_extraction/ron.tcl OUTDIR LABEL=NETLIST ..."
    }
    set output [lindex $arguments 0]
    foreach pair [lrange $arguments 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $pair -> label netlist]} {
            error "'$pair' is not LABEL=NETLIST"
        }
        set value [run [file join $output $label] [file normalize $netlist]]
        puts [format "%-24s %8.2f ohm   %s" $label $value $netlist]
    }
}

if {[catch {ron::main $argv} problem]} {
    puts stderr "ron: $problem"
    exit 1
}
