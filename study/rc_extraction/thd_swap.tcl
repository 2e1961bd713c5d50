#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# thd_swap.tcl   THD bench with M11's pair cell swapped
# ----------------------------------------------------------------------
#
# Usage: tclsh study/rc_extraction/thd_swap.tcl REFERENCE OUTDIR LABEL[=NETLIST] ...
#
# REFERENCE is the run folder that `signoff sim signoff/plecta_th.toml thd
# --corner tt --schematic` leaves. A label without a netlist runs an
# unchanged copy. Run from the project's root.

namespace eval swap {
    variable cell plecta_nsw_w15_l0p15_f4_d2_none
}

proc swap::slurp {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc swap::spit {path text} {
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------- netlist

# Lines of the first subcircuit in a text, from .subckt to .ends, or of
# the one named.
proc swap::block {text {name ""}} {
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && ($name eq "" || [lindex $words 1] eq $name)} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {$keyword eq ".ends"} { return $found }
        }
    }
    return {}
}

# The first subcircuit of a netlist, renamed to the pair cell. Its ports
# must be those of the cell, in the same order.
proc swap::replacement {path} {
    variable cell
    set lines [block [slurp $path]]
    if {$lines eq {}} { error "$path holds no subcircuit" }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    if {$ports ne {d1 g1 s1 d2 g2 s2 b}} {
        error "$path: ports '$ports' are not d1 g1 s1 d2 g2 s2 b"
    }
    return [concat [list ".subckt $cell $ports"] [lrange $lines 1 end-1] [list ".ends $cell"]]
}

proc swap::cells {path netlist} {
    variable cell
    set text [slurp $path]
    set old [block $text $cell]
    if {$old eq {}} { error "$path has no $cell" }
    set start [string first [join $old \n] $text]
    set end [expr {$start + [string length [join $old \n]] - 1}]
    spit $path [string replace $text $start $end [join [replacement $netlist] \n]]
}

# ---------------------------------------------------------------- run

proc swap::run {reference folder netlist} {
    file delete -force $folder
    file mkdir $folder
    foreach name {run.sp cells.spice} {
        file copy [file join $reference $name] $folder
    }

    # Signoff gives ngspice the sim folder's .spiceinit, so the copy
    # gets the same settings in its own folder.
    set init [slurp [file join $reference .. .. .. spice .spiceinit]]
    spit [file join $folder .spiceinit] [regsub -line {^setcs sourcepath.*$} $init ""]

    if {$netlist ne ""} {
        cells [file join $folder cells.spice] $netlist
    }

    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp > run.log 2>@1}
    cd $here

    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set result [exec tclsh checks/fft.tcl]
    unset ::env(SIGNOFF_DIR)
    if {![regexp {thd_dbc = (\S+)} $result -> value]} {
        error "$folder: no thd in '$result'"
    }
    return $value
}

proc swap::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh study/rc_extraction/thd_swap.tcl REFERENCE OUTDIR LABEL\[=NETLIST\] ..."
    }
    lassign $arguments reference output
    foreach item [lrange $arguments 2 end] {
        set netlist ""
        if {![regexp {^([^=]+)=(.+)$} $item -> label netlist]} {
            set label $item
        }
        if {$netlist ne ""} { set netlist [file normalize $netlist] }
        set value [run [file normalize $reference] [file join $output $label] $netlist]
        puts [format "%-16s %9.3f dBc   %s" $label $value $netlist]
    }
}

if {[catch {swap::main $argv} problem]} {
    puts stderr "thd_swap: $problem"
    exit 1
}
