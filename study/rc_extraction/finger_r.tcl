#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# finger_r.tcl   resistance from each finger terminal to its port
# ----------------------------------------------------------------------
#
# Usage: tclsh study/rc_extraction/finger_r.tcl NETLIST ?PORT ...?
#
# Every other terminal of the net is left open. Ports default to the
# source and drain ports of a switch pair.

proc read_netlist {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set resistors {}
    set terminals {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^r} { lappend resistors [lrange $words 1 3] }
            {^[xm]} { lappend terminals {*}[lrange $words 1 4] }
        }
    }
    return [list $resistors [lsort -unique $terminals]]
}

# Nodes joined to the port through resistors.
proc component {resistors port} {
    set reached [dict create $port 1]
    set grown 1
    while {$grown} {
        set grown 0
        foreach resistor $resistors {
            lassign $resistor a b
            if {[dict exists $reached $a] != [dict exists $reached $b]} {
                dict set reached $a 1
                dict set reached $b 1
                set grown 1
            }
        }
    }
    return [dict keys $reached]
}

# Diagonal entry of the inverse of the grounded conductance matrix.
proc resistance {resistors nodes port source} {
    set free [lsearch -all -inline -not -exact $nodes $port]
    set size [llength $free]
    set index [dict create]
    foreach node $free { dict set index $node [dict size $index] }
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b value
        if {![dict exists $index $a] && ![dict exists $index $b] && $a ne $port && $b ne $port} { continue }
        if {$a ni $nodes} { continue }
        set conductance [expr {1.0 / $value}]
        foreach {x y} [list $a $b $b $a] {
            if {$x eq $port} { continue }
            set i [dict get $index $x]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
            if {$y ne $port} {
                set j [dict get $index $y]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            }
        }
    }
    set row [dict get $index $source]
    lset matrix $row $size 1.0

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set r [expr {$pivot + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $pivot]) > abs([lindex $matrix $best $pivot])} { set best $r }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set top [lindex $matrix $pivot]
        for {set r [expr {$pivot + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $matrix $r $pivot] / [lindex $top $pivot]}]
            if {$factor == 0.0} { continue }
            set current [lindex $matrix $r]
            for {set c $pivot} {$c <= $size} {incr c} {
                lset current $c [expr {[lindex $current $c] - $factor * [lindex $top $c]}]
            }
            lset matrix $r $current
        }
    }
    set solution [lrepeat $size 0.0]
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $matrix $r $size]
        for {set c [expr {$r + 1}]} {$c < $size} {incr c} {
            set sum [expr {$sum - [lindex $matrix $r $c] * [lindex $solution $c]}]
        }
        lset solution $r [expr {$sum / [lindex $matrix $r $r]}]
    }
    return [lindex $solution $row]
}

set path [lindex $argv 0]
set ports [lrange $argv 1 end]
if {$ports eq {}} { set ports {d1 s1 d2 s2} }
lassign [read_netlist $path] resistors terminals
foreach port $ports {
    set nodes [component $resistors $port]
    set values {}
    foreach node $nodes {
        if {$node ne $port && $node in $terminals} {
            lappend values [format "%.1f" [resistance $resistors $nodes $port $node]]
        }
    }
    puts [format "%-4s %s" $port [join [lsort -real $values] " "]]
}
