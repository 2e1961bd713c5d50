# ----------------------------------------------------------------------
# pins.tcl   pin sets of a cell's symbol, subcircuit and LEF
# ----------------------------------------------------------------------

namespace eval pins {}

proc pins::read_file {path} {
    if {![file readable $path]} {
        error "pins: can't read $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Pins of an xschem symbol: every pin box carries name=.
proc pins::symbol {path} {
    set names {}
    foreach line [split [pins::read_file $path] \n] {
        if {![string match "B 5 *" $line]} { continue }
        if {![regexp {\{[^\}]*\mname=([^\s\}]+)[^\}]*\}} $line -> name]} {
            error "pins: pin box without a name in $path: $line"
        }
        lappend names $name
    }
    if {[llength $names] == 0} { error "pins: no pin in $path" }
    return $names
}

# Ports of the named subcircuit, continuation lines included.
proc pins::subcircuit {path cell} {
    set text [regsub -all {\n\+} [pins::read_file $path] { }]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set names [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} { break }
                set word
            }]
            if {[llength $names] == 0} { error "pins: subcircuit $cell has no port in $path" }
            return $names
        }
    }
    error "pins: no subcircuit $cell in $path"
}

# Pins of the named LEF macro.
proc pins::lef {path cell} {
    set inside 0
    set names {}
    foreach line [split [pins::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO { set inside [expr {[lindex $words 1] eq $cell}] }
            PIN   { if {$inside} { lappend names [lindex $words 1] } }
            END   { if {$inside && [lindex $words 1] eq $cell} { set inside 0 } }
        }
    }
    if {[llength $names] == 0} { error "pins: no pin of macro $cell in $path" }
    return $names
}

# Compares the three views of a cell. Returns an empty string when the
# sets agree, else one line a difference.
proc pins::compare {cell symbol spice lef} {
    set views [dict create \
        symbol     [lsort [pins::symbol $symbol]] \
        subcircuit [lsort [pins::subcircuit $spice $cell]] \
        LEF        [lsort [pins::lef $lef $cell]]]
    set reference [dict get $views subcircuit]
    set report {}
    dict for {view names} $views {
        if {[llength $names] != [llength [lsort -unique $names]]} {
            lappend report "$cell: $view lists a pin twice: $names"
        }
        foreach name [lsort -unique [concat $names $reference]] {
            set here  [expr {$name in $names}]
            set there [expr {$name in $reference}]
            if {$here && !$there} { lappend report "$cell: pin $name is in the $view and not in the subcircuit" }
            if {!$here && $there} { lappend report "$cell: pin $name is in the subcircuit and not in the $view" }
        }
    }
    return [join $report \n]
}
