# ----------------------------------------------------------------------
# rings.test   the ring check on small layouts and the built cells
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build test rings]
file delete -force $scratch
file mkdir $scratch

source [file join $root checks ring_check.tcl]
source [file join $root tests cases rings cases.tcl]

# Runs the check as make check-rings does. Returns the exit code and the
# output lines.
proc check {args} {
    set code [catch {exec tclsh [file join $::root checks ring_check.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [split $output \n]]
}

proc case {name args} {
    return [cases::write [file join $::scratch $name.mag] {*}$args]
}

# Three dummy units round the ring, and their declared centres.
set units {{-8 0} {12 0} {2 8}}
set sites {{-5.5 2.5} {14.5 2.5} {4.5 10.5}}

# ---------------------------------------------------------------- closed rings

# A contact area stands for both layers it joins, as in Magic, so a cut
# in metal1 is made in metal1 and mcon together.

test closed {a closed ring passes} -body {
    check [case closed]
} -result {0 {{ring check: 1 rings closed and 0 dummy sites filled in 1 layouts}}}

test contact_gap_below_pitch {contacts missing over 0.33 um, below one pitch, pass} -body {
    lindex [check [case contact_033 gaps {{{psubdiffcont viali} 4.0 4.33}}]] 0
} -result 0

test contact_gap_one_pitch {contacts missing over one pitch, 0.34 um, fail} -body {
    lassign [check [case contact_034 gaps {{{psubdiffcont viali} 4.0 4.34}}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring open: contact_034 ring 1 *contact (psubdiffcont) gap of 0.340 um at (4.000 *)}}

test ring_gap_one_pitch {every layer cut over one contact pitch: ring open on tap, li and metal1} -body {
    lassign [check [case cut_034 gaps {{{psubdiff locali metal1 psubdiffcont viali} 6.0 6.34}}]] code lines
    list $code [llength [lsearch -all -glob $lines {ring open: cut_034 ring 1 *}]] \
        [llength [lsearch -all -glob $lines {*tap (psubdiff+psubdiffcont) gap of 0.340*}]] \
        [llength [lsearch -all -glob $lines {*metal1 (metal1+viali+via1) gap of 0.340*}]]
} -result {1 5 1 1}

test metal1_open_tap_closed {metal1 open while the tap is closed: ring open on metal1 alone} -body {
    lassign [check [case metal1_open gaps {{{metal1 viali} 3.0 3.2}}]] code lines
    list $code [lindex $lines 0] [llength [lsearch -all -glob $lines {ring open:*}]]
} -match glob -result {1 {ring open: metal1_open ring 1 *metal1 (metal1+viali+via1) gap of 0.200 um at (3.000 *)} 1}

test tap_open_metal1_closed {the tap open while metal1 is closed: ring open on the tap} -body {
    lassign [check [case tap_open gaps {{{psubdiff psubdiffcont} 3.0 3.01}}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring open: tap_open ring 1 *tap (psubdiff+psubdiffcont) gap of 0.010 um*}}

# ---------------------------------------------------------------- the worst gap, both orders

test worst_gap_wide_first {two metal1 gaps, the wider first along the side: the wider is reported} -body {
    lassign [check [case wide_first gaps {{{metal1 viali} 2.0 3.0} {{metal1 viali} 6.0 6.5}}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {*metal1 (metal1+viali+via1) gap of 1.000 um at (2.000 *)}}

test worst_gap_wide_second {two metal1 gaps, the wider second along the side: the wider is reported} -body {
    lassign [check [case wide_second gaps {{{metal1 viali} 2.0 2.5} {{metal1 viali} 6.0 7.0}}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {*metal1 (metal1+viali+via1) gap of 1.000 um at (6.000 *)}}

test worst_layout_both_orders {an open and a closed layout fail in either order} -body {
    set open [case order_open gaps {{{metal1 viali} 2.0 3.0}}]
    set closed [case order_closed]
    list [lindex [check $open $closed] 0] [lindex [check $closed $open] 0]
} -result {1 1}

# ---------------------------------------------------------------- dummy rings

test dummies_complete {every declared dummy site holds a unit} -body {
    check [case dummies_full units $units sites $sites]
} -result {0 {{ring check: 1 rings closed and 3 dummy sites filled in 1 layouts}}}

test dummy_short_of_one {a dummy ring short of one unit fails} -body {
    lassign [check [case dummies_short units [lrange $units 0 1] sites $sites]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: dummies_short: no device at the dummy site (4.500 10.500)}}

test dummy_short_first {the unit missing is the first declared one} -body {
    lassign [check [case dummies_first units [lrange $units 1 2] sites $sites]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: dummies_first: no device at the dummy site (-5.500 2.500)}}

# ---------------------------------------------------------------- missing and garbled

test missing_layout {a missing layout fails} -body {
    lassign [check [file join $scratch nowhere.mag]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: can't read */nowhere.mag: no such file}}

test no_layout {no layout given fails} -body {
    check
} -result {1 {{ring check: no layout given}}}

test nothing_declared {a layout that declares no ring and no site fails} -body {
    lassign [check [case bare rings {}]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring check: bare declares no ring and no dummy site}}

test garbled_line {an unknown line fails} -body {
    lassign [check [case garbled extra "wobble 1 2 3\n"]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: *garbled.mag:*: unparsed line 'wobble 1 2 3'}}

test garbled_rect {a rect with a word for a number fails} -body {
    set path [case garbled_rect]
    set handle [open $path]; set text [read $handle]; close $handle
    regsub {rect -82 -82} $text {rect -82 x} text
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    lassign [check $path] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: *garbled rect*}}

test cut_short {a layout without << end >> fails} -body {
    set path [case cut_short]
    set handle [open $path]; set text [read $handle]; close $handle
    set cut [string last \n [string range $text 0 200]]
    set handle [open $path w]; puts -nonewline $handle [string range $text 0 $cut]; close $handle
    lassign [check $path] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: *cut short*}}

test garbled_declaration {a ring declared with a word for a number fails} -body {
    lassign [check [case garbled_ring rings {{psd 0 0 ten 5 0.41}}]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring open: garbled_ring ring 1: garbled declaration 'psd 0 0 ten 5 0.41'}}

test wrong_tech {a layout of another technology fails} -body {
    set path [case other_tech]
    set handle [open $path]; set text [read $handle]; close $handle
    regsub {tech sky130A} $text {tech nokit} text
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    lassign [check $path] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: *technology 'nokit', not sky130A}}

# ---------------------------------------------------------------- ports on rings

# The stand-in for LVS of the ring cells, which hold no device: each
# port label sits on the band of its own ring.
test port_on_ring {a port labelled on the ring is found on it} -body {
    ring_check::port_ring [ring_check::read_layout [case port_on]] sub
} -result {1 psd}

test port_inside_ring {a port labelled inside the inner box is on no ring} -body {
    set path [case port_inside extra {}]
    set handle [open $path]; set text [read $handle]; close $handle
    regsub {flabel metal1 0 -60 40 -20} $text {flabel metal1 400 400 440 440} text
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    ring_check::port_ring [ring_check::read_layout $path] sub
} -result {0 {}}

test port_missing {a port without a label is on no ring} -body {
    ring_check::port_ring [ring_check::read_layout [case port_missing]] vdd
} -result {0 {}}

foreach {pattern ports} {plecta_ptap_ring_* {sub psd} plecta_dnw_ring_* {n nsd p psd}} {
    foreach path [lsort [glob -nocomplain [file join $root build mag $pattern.mag]]] {
        set cell [file rootname [file tail $path]]
        test ports-$cell "every port of $cell sits on a ring of its own tap" -body {
            set layout [ring_check::read_layout $path]
            set result {}
            foreach {port tap} $ports {
                lassign [ring_check::port_ring $layout $port] index found
                lappend result $port [expr {$index > 0 && $found eq $tap}]
            }
            set result
        } -result [concat {*}[lmap {port tap} $ports { list $port 1 }]]
    }
}

test ports-cells-present {both ring cells are built} -body {
    llength [glob -nocomplain [file join $root build mag plecta_ptap_ring_*.mag] \
        [file join $root build mag plecta_dnw_ring_*.mag]]
} -result 2

# ---------------------------------------------------------------- built cells

test built_cells {every built primitive passes} -body {
    set paths [lsort [glob -nocomplain [file join $root build mag plecta_*.mag]]]
    lassign [check {*}$paths] code lines
    list [expr {[llength $paths] > 0}] $code
} -result {1 0}

cleanupTests
