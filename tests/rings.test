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

proc slurp {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc case {name args} {
    return [cases::write [file join $::scratch $name.mag] {*}$args]
}

# A row of three MiM units above the ring, with a dummy at each end.
set units {{-8 8} {2 8} {12 8}}
set sites {{-5.5 10.5} {14.5 10.5}}

# Lower left corners of a lattice of 5 um units at a 6 um pitch right of
# the ring, and the centres of its points within depth r of the edge.
proc lattice {columns rows} {
    set corners {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            lappend corners [list [expr {12 + 6 * $i}] [expr {6 * $j}]]
        }
    }
    return $corners
}

proc band_sites {columns rows r} {
    set centres {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set depth [ring_check::depth $i $j $columns $rows]
            if {$depth <= $r} {
                lappend centres [list [expr {14.5 + 6 * $i}] [expr {2.5 + 6 * $j}]]
            }
        }
    }
    return $centres
}

# A built cell, its declared rings and dummy sites, and a copy of it
# edited as cases::edit does.
proc built {pattern} {
    set paths [glob -nocomplain [file join $::root build mag $pattern.mag]]
    if {[llength $paths] != 1} {
        error "no single built layout matches $pattern"
    }
    return [lindex $paths 0]
}

proc declared {path name} {
    set properties [dict get [ring_check::read_layout $path] properties]
    return [dict get $properties $name]
}

proc edited {name source args} {
    return [cases::edit $source [file join $::scratch $name.mag] {*}$args]
}

# The left side of a declared ring, across its whole width.
proc left_side {ring} {
    lassign $ring tap x1 y1 x2 y2 width
    return [list [expr {$x1 - $width}] $y1 $x1 $y2]
}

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

# ---------------------------------------------------------------- narrowed rings

# metal1 alone is cut within 0.1 um of the inner edge, clear of the mcon
# strip, so the contacts stay whole.

test ring_narrowed {metal1 cut over part of the ring width: ring narrowed, not open} -body {
    lassign [check [case narrowed gaps {{metal1 3.0 3.5 0.0 0.1}}]] code lines
    list $code [lrange $lines 0 end-1]
} -match glob -result {1 {{ring narrowed: narrowed ring 1 (psd round 0.000 0.000 10.000 5.000): metal1 (metal1+viali+via1) gap of 0.500 um at (3.000 -0.0*)}}}

test ring_cut_open {metal1 cut over the whole ring width: ring open, not narrowed} -body {
    lassign [check [case cut_open gaps {{{metal1 viali} 3.0 3.2}}]] code lines
    list $code [llength [lsearch -all -glob $lines {ring narrowed:*}]] [lindex $lines 0]
} -match glob -result {1 0 {ring open: cut_open ring 1 *metal1 (metal1+viali+via1) gap of 0.200 um at (3.000 *)}}

test narrowed_staggered {an inner and an outer cut that no loop avoids together still leave metal1 closed} -body {
    lassign [check [case staggered gaps {{{metal1 viali} 2.0 2.3 0.0 0.25} {{metal1 viali} 6.0 6.3 0.2 0.41}}]] code lines
    list $code [lrange $lines 0 end-1]
} -match glob -result {1 {{ring narrowed: staggered ring 1 *metal1 (metal1+viali+via1) gap of 0.300 um at (*)}}}

test open_beside_wider_narrowing {a cut after a wider narrowing: the cut is reported open} -body {
    lassign [check [case cut_second gaps {{metal1 2.0 3.0 0.0 0.1} {{metal1 viali} 6.0 6.2}}]] code lines
    list $code [lrange $lines 0 end-1]
} -match glob -result {1 {{ring open: cut_second ring 1 *metal1 (metal1+viali+via1) gap of 0.200 um at (6.000 *)}}}

test open_before_wider_narrowing {a cut before a wider narrowing: the cut is reported open} -body {
    lassign [check [case cut_first gaps {{{metal1 viali} 2.0 2.2} {metal1 6.0 7.0 0.0 0.1}}]] code lines
    list $code [lrange $lines 0 end-1]
} -match glob -result {1 {{ring open: cut_first ring 1 *metal1 (metal1+viali+via1) gap of 0.200 um at (2.000 *)}}}

# ---------------------------------------------------------------- undeclared taps

# The declared band of the test ring runs from y = -0.41 to 0 below it.

test tap_inside_band {a tap patch on the band edges passes} -body {
    lindex [check [case tap_inside paint {{psubdiff 3.0 -0.41 3.5 -0.2} {psubdiff 5.0 -0.2 5.5 0.0}}]] 0
} -result 0

test tap_past_outer_edge {a tap patch one grid step past the outer edge fails} -body {
    lassign [check [case tap_outer paint {{psubdiff 3.0 -0.415 3.5 -0.2}}]] code lines
    list $code $lines
} -result {1 {{ring undeclared: tap_outer: psd tap at (3.000 -0.415 3.500 -0.200) lies on no declared ring} {ring check: 1 of 1 layouts fail}}}

test tap_past_inner_edge {a tap patch one grid step into the inner box fails} -body {
    lassign [check [case tap_inner paint {{psubdiffcont 5.0 -0.2 5.5 0.005}}]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring undeclared: tap_inner: psd tap at (5.000 -0.200 5.500 0.005) lies on no declared ring}}

test tap_of_other_type {an n-tap patch on a p-tap ring fails} -body {
    lassign [check [case tap_other paint {{nsubdiff 3.0 -0.41 3.5 -0.2}}]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring undeclared: tap_other: nsd tap at (3.000 -0.410 3.500 -0.200) lies on no declared ring}}

test tap_without_ring {a drawn ring with only dummy sites declared fails on every tap shape} -body {
    lassign [check [case no_rings rings {} units $units sites $sites]] code lines
    list $code [expr {[llength [lsearch -all -glob $lines {ring undeclared: no_rings: psd tap at *}]] > 0}] \
        [llength [lsearch -all -not -glob [lrange $lines 0 end-1] {ring undeclared:*}]]
} -result {1 1 0}

# ---------------------------------------------------------------- dummy rings

test dummies_complete {every declared dummy site holds a unit} -body {
    check [case dummies_full units $units sites $sites]
} -result {0 {{ring check: 1 rings closed and 2 dummy sites filled in 1 layouts}}}

test dummy_short_of_one {a dummy ring short of one unit fails} -body {
    lassign [check [case dummies_short units [lrange $units 0 1] sites $sites]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: dummies_short: no device at the dummy site (14.500 10.500)}}

test dummy_short_first {the unit missing is the first declared one} -body {
    lassign [check [case dummies_first units [lrange $units 1 2] sites $sites]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: dummies_first: no device at the dummy site (-5.500 10.500)}}

# ---------------------------------------------------------------- dummy sites from the drawing

# Three units in an L, each declared, span a 3 x 2 lattice and leave
# three of its points empty.
test lattice_of_an_l {three units in an L leave holes in their lattice} -body {
    lassign [check [case l_shape units {{-8 0} {12 0} {2 8}} sites {{-5.5 2.5} {14.5 2.5} {4.5 10.5}}]] code lines
    list $code [llength [lsearch -all -glob $lines {dummy ring incomplete: l_shape: the 3 x 2 array * has no unit at *}]]
} -result {1 3}

test lattice_complete {a full 3 x 3 lattice with its edge declared passes} -body {
    check [case lattice_full units [lattice 3 3] sites [band_sites 3 3 1]]
} -result {0 {{ring check: 1 rings closed and 8 dummy sites filled in 1 layouts}}}

test lattice_hole {a 3 x 3 lattice without its centre unit fails at the centre} -body {
    set corners [lreplace [lattice 3 3] 4 4]
    lassign [check [case lattice_hole units $corners sites [band_sites 3 3 1]]] code lines
    list $code $lines
} -result {1 {{dummy ring incomplete: lattice_hole: the 3 x 3 array of sky130_fd_pr__cap_mim_m3_1_CASE has no unit at (20.500 8.500)} {ring check: 1 of 1 layouts fail}}}

test lattice_site_missing {a 4 x 4 lattice with one edge site left undeclared fails at that unit} -body {
    set declared [lsearch -all -inline -not -exact [band_sites 4 4 1] {26.5 2.5}]
    lassign [check [case lattice_short units [lattice 4 4] sites $declared]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: lattice_short: sky130_fd_pr__cap_mim_m3_1_CASE unit at (26.500 2.500) lies in the dummy band of depth 1 but is not declared a dummy site}}

test lattice_site_off_band {a 4 x 4 lattice with an inner site declared as well fails at that site} -body {
    set declared [concat [band_sites 4 4 1] {{20.5 8.5}}]
    lassign [check [case lattice_extra units [lattice 4 4] sites $declared]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: lattice_extra: dummy site (20.500 8.500) lies off the dummy band of depth 1 of the sky130_fd_pr__cap_mim_m3_1_CASE array}}

test lattice_depth_two {a 5 x 5 lattice with a band two deep declared passes} -body {
    lindex [check [case lattice_deep units [lattice 5 5] sites [band_sites 5 5 2]]] 0
} -result 0

test row_equal_ends {a row of six with two dummies at each end passes} -body {
    check [case row_two_two units [lattice 6 1] sites [band_sites 6 1 2]]
} -result {0 {{ring check: 1 rings closed and 4 dummy sites filled in 1 layouts}}}

test row_first_one_last_two {a row with one dummy first and two last fails} -body {
    set declared [list {14.5 2.5} {38.5 2.5} {44.5 2.5}]
    lassign [check [case row_one_two units [lattice 6 1] sites $declared]] code lines
    list $code $lines
} -result {1 {{dummy ring incomplete: row_one_two: dummy site (38.500 2.500) lies off the dummy band of depth 1 of the sky130_fd_pr__cap_mim_m3_1_CASE array} {ring check: 1 of 1 layouts fail}}}

test row_first_two_last_one {a row with two dummies first and one last fails} -body {
    set declared [list {14.5 2.5} {20.5 2.5} {44.5 2.5}]
    lassign [check [case row_two_one units [lattice 6 1] sites $declared]] code lines
    list $code $lines
} -result {1 {{dummy ring incomplete: row_two_one: dummy site (20.500 2.500) lies off the dummy band of depth 1 of the sky130_fd_pr__cap_mim_m3_1_CASE array} {ring check: 1 of 1 layouts fail}}}

# A row's lattice is made of its own units, so a unit missing between two
# others leaves no hole in it. The check finds such a unit by the gap of
# two pitches it leaves, or else by the row's symmetry about its centre.

test row_unit_missing {a row of six with a dummy at each end and its third unit missing fails} -body {
    set corners [lreplace [lattice 6 1] 2 2]
    lassign [check [case row_gap units $corners sites [band_sites 6 1 1]]] code lines
    list $code $lines
} -result {1 {{dummy ring incomplete: row_gap: the row of sky130_fd_pr__cap_mim_m3_1_CASE has no unit at (26.500 2.500)} {ring check: 1 of 1 layouts fail}}}

test row_inner_dummies_missing {a row of eight, two dummies deep, with both inner dummies and their sites gone fails} -body {
    set corners [lreplace [lreplace [lattice 8 1] 6 6] 1 1]
    set declared [list {14.5 2.5} {56.5 2.5}]
    lassign [check [case row_inner units $corners sites $declared]] code lines
    list $code $lines
} -result {1 {{dummy ring incomplete: row_inner: the row of sky130_fd_pr__cap_mim_m3_1_CASE has no unit at (20.500 2.500)} {dummy ring incomplete: row_inner: the row of sky130_fd_pr__cap_mim_m3_1_CASE has no unit at (50.500 2.500)} {ring check: 1 of 1 layouts fail}}}

test row_uneven_gap {a row with one gap of one and a half pitches off its centre fails} -body {
    set corners [lmap x {12 18 27 33 39 45} { list $x 0 }]
    set declared [list {14.5 2.5} {47.5 2.5}]
    lassign [check [case row_uneven units $corners sites $declared]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: row_uneven: the row of sky130_fd_pr__cap_mim_m3_1_CASE is not symmetric about its centre (gaps 6.000 9.000 6.000 6.000 6.000 um)}}

test row_centre_gap {a row of two groups with a wider gap at its centre passes} -body {
    set corners [lmap x {12 18 24 33 39 45} { list $x 0 }]
    set declared [list {14.5 2.5} {47.5 2.5}]
    lindex [check [case row_centre units $corners sites $declared]] 0
} -result 0

test row_centre_neighbours_missing {a row of two groups with both units beside its wider centre gap missing fails} -body {
    set corners [lmap x {12 18 39 45} { list $x 0 }]
    set declared [list {14.5 2.5} {47.5 2.5}]
    lindex [check [case row_centre_pair units $corners sites $declared]] 0
} -result 1

test column_unit_missing {a column of five with its middle unit missing fails} -body {
    set corners [lmap j {0 1 3 4} { list 12 [expr {6 * $j}] }]
    lassign [check [case column_gap units $corners sites {{14.5 2.5} {14.5 26.5}}]] code lines
    lindex $lines 0
} -result {dummy ring incomplete: column_gap: the row of sky130_fd_pr__cap_mim_m3_1_CASE has no unit at (14.500 14.500)}

test column_ends {a column of four with a dummy at each end passes} -body {
    set corners [lmap j {0 1 2 3} { list 12 [expr {6 * $j}] }]
    lindex [check [case column units $corners sites {{14.5 2.5} {14.5 20.5}}]] 0
} -result 0

test array_without_sites {an array that declares no dummy site fails} -body {
    lassign [check [case no_sites units [lattice 3 1]]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: no_sites: array of 3 sky130_fd_pr__cap_mim_m3_1_CASE units declares no dummy site}}

test single_unit_no_sites {a single kit device is no array and needs no dummy site} -body {
    lindex [check [case single units {{12 0}}]] 0
} -result 0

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
    set handle [open $path]; fconfigure $handle -encoding utf-8; set text [read $handle]; close $handle
    regsub {rect -82 -82} $text {rect -82 x} text
    set handle [open $path w]; fconfigure $handle -encoding utf-8; puts -nonewline $handle $text; close $handle
    lassign [check $path] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: *garbled rect*}}

test cut_short {a layout without << end >> fails} -body {
    set path [case cut_short]
    set handle [open $path]; fconfigure $handle -encoding utf-8; set text [read $handle]; close $handle
    set cut [string last \n [string range $text 0 200]]
    set handle [open $path w]; fconfigure $handle -encoding utf-8; puts -nonewline $handle [string range $text 0 $cut]; close $handle
    lassign [check $path] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: *cut short*}}

test garbled_declaration {a ring declared with a word for a number fails} -body {
    lassign [check [case garbled_ring rings {{psd 0 0 ten 5 0.41}}]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring open: garbled_ring ring 1: garbled declaration 'psd 0 0 ten 5 0.41'}}

test garbled_site {a dummy site with a word for a number fails} -body {
    lassign [check [case garbled_site units $units sites {{-5.5 ten} {14.5 10.5}}]] code lines
    list $code [lindex $lines 0]
} -result {1 {dummy ring incomplete: garbled_site: garbled site '-5.5 ten'}}

test garbled_site_property {a site property that is no Tcl list fails} -body {
    lassign [check [case garbled_sites units $units extra "string plecta_dummy_sites \{1 2\n"]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring check: garbled_sites: garbled ring or site property}}

test garbled_ring_property {a ring property that is no Tcl list fails} -body {
    lassign [check [case garbled_rings rings "\{psd 0 0 10 5 0.41"]] code lines
    list $code [lindex $lines 0]
} -result {1 {ring check: garbled_rings: garbled ring or site property}}

test wrong_tech {a layout of another technology fails} -body {
    set path [case other_tech]
    set handle [open $path]; fconfigure $handle -encoding utf-8; set text [read $handle]; close $handle
    regsub {tech sky130A} $text {tech nokit} text
    set handle [open $path w]; fconfigure $handle -encoding utf-8; puts -nonewline $handle $text; close $handle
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
    set handle [open $path]; fconfigure $handle -encoding utf-8; set text [read $handle]; close $handle
    regsub {flabel metal1 0 -60 40 -20} $text {flabel metal1 400 400 440 440} text
    set handle [open $path w]; fconfigure $handle -encoding utf-8; puts -nonewline $handle $text; close $handle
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

test ports-cells-present {both ring cells of the ring tests are built} -body {
    llength [glob -nocomplain [file join $root build mag plecta_ptap_ring_r0p41_nmirror_w2_l16_f1_r4_d1.mag] \
        [file join $root build mag plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none.mag]]
} -result 2

# ---------------------------------------------------------------- escapes in built cells

# Copies of built cells whose declarations were cut back together with
# the drawing. Each must fail on the drawing alone.

test escape_dnw_ntap_undeclared {dnw ring cell: n-tap ring undeclared and its left side erased} -body {
    set source [built plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none]
    set rings [declared $source plecta_rings]
    set ntap [lsearch -inline -index 0 $rings nsd]
    set path [edited escape_dnw $source erase [list [left_side $ntap]] \
        property [list [list plecta_rings [lsearch -all -inline -not -index 0 $rings nsd]]]]
    lassign [check $path] code lines
    set problems [lrange $lines 0 end-1]
    list $code [expr {[llength $problems] > 0}] \
        [llength [lsearch -all -not -glob $problems {ring undeclared: escape_dnw: nsd tap at * lies on no declared ring}]]
} -result {1 1 0}

foreach {name pattern} {mirror plecta_nmirror_* res plecta_res_xhpo_*} {
    test escape_${name}_rings_removed "$name cell: plecta_rings removed and a ring side erased" -body {
        set source [built $pattern]
        set ring [lindex [declared $source plecta_rings] 0]
        set path [edited escape_$name $source erase [list [left_side $ring]] drop plecta_rings]
        lassign [check $path] code lines
        set problems [lrange $lines 0 end-1]
        list $code [expr {[llength $problems] > 0}] \
            [llength [lsearch -all -not -glob $problems "ring undeclared: escape_$name: psd tap at * lies on no declared ring"]]
    } -result {1 1 0}
}

test escape_mirror_sites_removed {mirror: plecta_dummy_sites removed and the left dummy deleted} -body {
    set path [edited escape_mirror_sites [built plecta_nmirror_*] drop plecta_dummy_sites uses unit0]
    lassign [check $path] code lines
    list $code $lines
} -match glob -result {1 {{dummy ring incomplete: escape_mirror_sites: array of 6 sky130_fd_pr__nfet_01v8_* units declares no dummy site} {ring check: 1 of 1 layouts fail}}}

test escape_mim_site_dropped {MiM array: the site of xc_0_0 dropped and xc_0_0 deleted} -body {
    set source [built plecta_mim_cc_2x2_u1p0_r1]
    set sites [declared $source plecta_dummy_sites]
    set corner [lindex [lsort -real -index 1 [lsort -real -index 0 $sites]] 0]
    set kept [lsearch -all -inline -not -exact $sites $corner]
    set path [edited escape_mim $source uses xc_0_0 property [list [list plecta_dummy_sites $kept]]]
    lassign [check $path] code lines
    list [llength $kept] $code [lrange $lines 0 end-1]
} -match glob -result {11 1 {{dummy ring incomplete: escape_mim: the 4 x 4 array of sky130_fd_pr__cap_mim_m3_1_* has no unit at (12.035 11.305)}}}

test escape_finger_deleted {switch pair of M11's size: an inner finger deleted} -body {
    set path [edited finger_deleted [built plecta_nsw_w15_l0p15_f4_d2_none] uses finger2]
    lassign [check $path] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {dummy ring incomplete: finger_deleted: the row of sky130_fd_pr__nfet_01v8_* has no unit at (*)}}

foreach pattern {plecta_nsw_w10_l0p15_f2_d2_none plecta_psw_w6_l0p5_f2_d2_none} {
    set name [string range $pattern 7 9]
    test switch_pair_sites_declared-$name "$name switch pair declares its two end fets as dummy sites" -body {
        set source [built $pattern]
        set layout [ring_check::read_layout $source]
        set boxes [lsort -real -index 0 [lmap use [ring_check::units $layout] { lindex $use 1 }]]
        set sites [declared $source plecta_dummy_sites]
        set ends {}
        foreach site $sites {
            lassign $site x y
            foreach box [list [lindex $boxes 0] [lindex $boxes end]] {
                lassign $box x1 y1 x2 y2
                if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { lappend ends $box }
            }
        }
        list [llength $boxes] [llength $sites] [llength [lsort -unique $ends]]
    } -result {6 2 2}

    test switch_pair_sites_missing-$name "$name switch pair without its declared sites fails" -body {
        set path [edited sites_missing_$name [built $pattern] drop plecta_dummy_sites]
        lassign [check $path] code lines
        list $code [lindex $lines 0]
    } -match glob -result [list 1 "dummy ring incomplete: sites_missing_$name: array of 6 sky130_fd_pr__?fet_01v8_* units declares no dummy site"]
}

# ---------------------------------------------------------------- blocks

# A block declares nothing and places library cells, which the check
# reads from the block's own folder. Each case is a folder of its own.
proc block {name cells {paint {}}} {
    set folder [file join $::scratch block_$name]
    file mkdir $folder
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    foreach {layer rect} $paint {
        append text "<< $layer >>\nrect [join $rect]\n"
    }
    set index 0
    foreach cell $cells {
        append text "use $cell  x[incr index]\ntimestamp 0\ntransform 1 0 [expr {2000 * $index}] 0 1 0\n"
        append text "box 0 0 100 100\n"
    }
    append text "<< end >>\n"
    set path [file join $folder plecta_block_$name.mag]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc place_built {name pattern} {
    set source [built $pattern]
    file copy -force $source [file join $::scratch block_$name [file tail $source]]
    return [file rootname [file tail $source]]
}

test block_built {the built track-and-hold passes through the cells that it places} -body {
    lassign [check [file join $root build mag plecta_th.mag]] code lines
    list $code [regexp {^ring check: [1-9][0-9]* rings closed and [1-9][0-9]* dummy sites filled in 1 layouts$} \
        [lindex $lines 0]]
} -result {0 1}

test block_cells {a block of a switch cell and a single MiM cell passes; the MiM cell declares nothing} -body {
    file mkdir [file join $scratch block_cells]
    set switch [place_built cells plecta_nsw_w1_l0p15_f1_d1_none]
    set mim [place_built cells plecta_mim_cc_1x1_u0p25_r0]
    check [block cells [list $switch $mim]]
} -result {0 {{ring check: 1 rings closed and 2 dummy sites filled in 1 layouts}}}

test block_cell_cut {a block whose switch cell has its ring cut fails and names the cell} -body {
    set folder [file join $scratch block_cut]
    file mkdir $folder
    set source [built plecta_nsw_w1_l0p15_f1_d1_none]
    set ring [lindex [declared $source plecta_rings] 0]
    cases::edit $source [file join $folder [file tail $source]] erase [list [left_side $ring]]
    lassign [check [block cut [list [file rootname [file tail $source]]]]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {plecta_block_cut: ring open: plecta_nsw_w1_l0p15_f1_d1_none ring 1 *}}

test block_ring_missing {a block placing a transistor cell that declares no ring fails} -body {
    set folder [file join $scratch block_bare]
    file mkdir $folder
    set source [built plecta_nsw_w1_l0p15_f1_d1_none]
    cases::edit $source [file join $folder [file tail $source]] drop {plecta_rings plecta_dummy_sites}
    lassign [check [block bare [list [file rootname [file tail $source]]]]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring missing: plecta_block_bare places plecta_nsw_w1_l0p15_f1_d1_none, which holds sky130_fd_pr__nfet_01v8_* but declares no ring}}

test block_own_tap {a tap drawn in the block itself lies on no declared ring and fails} -body {
    file mkdir [file join $scratch block_tap]
    set switch [place_built tap plecta_nsw_w1_l0p15_f1_d1_none]
    lassign [check [block tap [list $switch] {psubdiff {0 -400 200 -300}}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring undeclared: plecta_block_tap: psd tap at (0.000 -2.000 1.000 -1.500) lies on no declared ring}}

test block_cell_missing {a block placing a cell with no layout in its folder fails} -body {
    file mkdir [file join $scratch block_missing]
    lassign [check [block missing {plecta_nsw_w1_l0p15_f1_d1_none}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: plecta_block_missing places plecta_nsw_w1_l0p15_f1_d1_none: can't read *: no such file}}

test block_cell_garbled {a block placing a garbled cell fails} -body {
    set folder [file join $scratch block_garbled]
    file mkdir $folder
    set handle [open [file join $folder plecta_nsw_bad.mag] w]
    fconfigure $handle -encoding utf-8
    puts $handle "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 x 1\n<< end >>"
    close $handle
    lassign [check [block garbled {plecta_nsw_bad}]] code lines
    list $code [lindex $lines 0]
} -match glob -result {1 {ring check: plecta_block_garbled places plecta_nsw_bad: *garbled rect*}}

# ---------------------------------------------------------------- deep n-well rings

# Small deep n-well rings of tests/cases/rings, drawn at the kit's limits
# (nwell.5a 0.4 um outside and 1.03 um inside the deep n-well's edge),
# and edited one grid step either way on the left side.
proc deep {name args} {
    return [cases::deep [file join $::scratch $name.mag] {*}$args]
}

# Lines of the check that cite a rule
proc cited {lines rule} {
    return [llength [lsearch -all -glob $lines "*($rule)"]]
}

test deep_at_limits {a deep n-well ring drawn at every limit passes} -body {
    check [deep deep_limits 10 5]
} -result {0 {{ring check: 1 rings closed and 0 dummy sites filled in 1 layouts}}}

test deep_outside_inside {n-well 0.405 um outside the deep n-well's edge passes} -body {
    lindex [check [deep outside_in 10 5 paint {{nwell -0.925 2 -0.92 3}}]] 0
} -result 0

test deep_outside_past {n-well 0.395 um outside the deep n-well's edge fails} -body {
    check [deep outside_past 10 5 erase {{nwell -0.92 2 -0.915 3}}]
} -result {1 {{ring narrowed: outside_past ring 1 (nsd round 0.000 0.000 10.000 5.000): nwell overlaps the dnwell edge by 0.395 um outside at (-0.917 2.500), below 0.400 um (nwell.5a)} {ring check: 1 of 1 layouts fail}}}

test deep_inside_inside {n-well 1.035 um inside the deep n-well's edge passes} -body {
    lindex [check [deep inside_in 10 5 paint {{nwell 0.51 2 0.515 3}}]] 0
} -result 0

test deep_inside_past {n-well 1.025 um inside the deep n-well's edge fails} -body {
    check [deep inside_past 10 5 erase {{nwell 0.505 2 0.51 3}}]
} -result {1 {{ring narrowed: inside_past ring 1 (nsd round 0.000 0.000 10.000 5.000): nwell overlaps the dnwell edge by 1.025 um inside at (0.508 2.500), below 1.030 um (nwell.5a)} {ring check: 1 of 1 layouts fail}}}

# An n-well narrower than 1.43 um also misses the inside overlap, so the
# width cases count the lines that cite nwell.1.
test deep_width_inside {an n-well loop 0.845 um wide is not held to nwell.1} -body {
    lassign [check [deep width_in 10 5 erase {{nwell -0.075 2 0.51 3}}]] code lines
    list $code [cited $lines nwell.5a] [cited $lines nwell.1]
} -result {1 1 0}

test deep_width_limit {an n-well loop 0.84 um wide is not held to nwell.1} -body {
    lassign [check [deep width_limit 10 5 erase {{nwell -0.08 2 0.51 3}}]] code lines
    list $code [cited $lines nwell.1]
} -result {1 0}

test deep_width_past {an n-well loop 0.835 um wide fails nwell.1} -body {
    lassign [check [deep width_past 10 5 erase {{nwell -0.085 2 0.51 3}}]] code lines
    list $code [lsearch -inline -glob $lines *nwell.1*]
} -result {1 {ring narrowed: width_past ring 1 (nsd round 0.000 0.000 10.000 5.000): nwell loop 0.835 um wide at (0.212 2.500), below 0.840 um (nwell.1)}}

test deep_dnwell_inside {a deep n-well 3.005 um wide passes} -body {
    lindex [check [deep dnwell_in 1.965 5]] 0
} -result 0

test deep_dnwell_limit {a deep n-well 3.0 um wide passes} -body {
    lindex [check [deep dnwell_limit 1.96 5]] 0
} -result 0

test deep_dnwell_past {a deep n-well 2.995 um wide fails dnwell.2} -body {
    check [deep dnwell_past 1.955 5]
} -result {1 {{ring narrowed: dnwell_past ring 1 (nsd round 0.000 0.000 1.955 5.000): dnwell 2.995 um wide, below 3.000 um (dnwell.2)} {ring check: 1 of 1 layouts fail}}}

test deep_nwell_cut {an n-well loop cut across its width is open} -body {
    check [deep nwell_cut 10 5 erase {{nwell -0.92 2 0.51 2.02}}]
} -result {1 {{ring open: nwell_cut ring 1 (nsd round 0.000 0.000 10.000 5.000): nwell loop cut across at (-0.205 2.010)} {ring check: 1 of 1 layouts fail}}}

test deep_no_dnwell {an n-tap ring declared with dnwell and drawn without it fails} -body {
    check [deep no_dnwell 10 5 erase {{dnwell -1 -1 11 6}}]
} -result {1 {{ring open: no_dnwell ring 1 (nsd round 0.000 0.000 10.000 5.000): no dnwell under the ring} {ring check: 1 of 1 layouts fail}}}

test deep_dnwell_notched {a notch in the deep n-well's edge beside the ring leaves the n-well short inside it} -body {
    lindex [check [deep notched 10 5 erase {{dnwell 4 -0.52 5 -0.47}}]] 1 0
} -result {ring narrowed: notched ring 1 (nsd round 0.000 0.000 10.000 5.000): nwell overlaps the dnwell edge by less than 1.030 um inside at (4.500 0.535), where the dnwell is notched (nwell.5a)}

test deep_dnwell_notch_covered {a notch in the deep n-well's edge with the n-well grown over it passes} -body {
    lindex [check [deep notch_covered 10 5 erase {{dnwell 4 -0.52 5 -0.47}} \
        paint {{nwell 2.97 0.51 6.03 0.56}}]] 0
} -result 0

# The narrowest overlap and width are reported, whichever comes first.
foreach {name first second} {
    outside {nwell -0.92 1 -0.915 2} {nwell -0.92 3 -0.905 4}
    inside  {nwell 0.505 1 0.51 2} {nwell 0.495 3 0.51 4}
    width   {nwell -0.085 1 0.51 2} {nwell -0.095 3 0.51 4}
} {
    set smaller [expr {$name eq "outside" ? "0.385 um outside" : $name eq "inside" ? "1.015 um inside" : "0.825 um wide"}]
    test deep_worst_${name}_second "two $name narrowings, the narrower second: the narrower is reported" -body {
        lassign [check [deep worst_${name}_2 10 5 erase [list $first $second]]] code lines
        list $code [llength [lsearch -all -glob $lines "*$smaller*"]]
    } -result {1 1}
    test deep_worst_${name}_first "two $name narrowings, the narrower first: the narrower is reported" -body {
        set low [lreplace $second 2 2 1]
        set low [lreplace $low 4 4 2]
        set high [lreplace $first 2 2 3]
        set high [lreplace $high 4 4 4]
        lassign [check [deep worst_${name}_1 10 5 erase [list $low $high]]] code lines
        list $code [llength [lsearch -all -glob $lines "*$smaller*"]]
    } -result {1 1}
}

test deep_dnwell_missing_larger {of two bare pieces under the ring the larger is reported, in either order} -body {
    set a [check [deep bare_ab 10 5 erase {{dnwell -1 -1 1 6} {dnwell 8 -1 11 6}}]]
    set b [check [deep bare_ba 10 5 erase {{dnwell -1 -1 2 6} {dnwell 9 -1 11 6}}]]
    list [lindex $a 1 0] [lindex $b 1 0]
} -result {{ring open: bare_ab ring 1 (nsd round 0.000 0.000 10.000 5.000): dnwell missing under the ring at (9.205 2.500)} {ring open: bare_ba ring 1 (nsd round 0.000 0.000 10.000 5.000): dnwell missing under the ring at (0.795 2.500)}}

test deep_marker_dropped {a deep n-well ring declared without dnwell fails, its n-well leaving the inside bare} -body {
    set path [deep marker 10 5]
    set text [string map {" dnwell\}" "\}"} [slurp $path]]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    lindex [check $path] 1 0
} -match glob -result {ring open: marker ring 1 (nsd round 0.000 0.000 10.000 5.000): nwell missing under the ring at *}

test deep_garbled_marker {a ring declared with another word after its width fails} -body {
    lindex [check [case garbled_marker rings {{psd 0.000 0.000 10.000 5.000 0.410 dnwell}}]] 1 0
} -result {ring open: garbled_marker ring 1: garbled declaration 'psd 0.000 0.000 10.000 5.000 0.410 dnwell'}

test deep_garbled_dnwell {a dnwell rect with a word for a number fails} -body {
    set path [deep garbled_dnwell 10 5]
    set text [regsub {(<< dnwell >>\nrect \S+) \S+} [slurp $path] {\1 x}]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    lindex [check $path] 1 0
} -match glob -result {ring check: *garbled rect 'rect * x * *'}

test deep_garbled_nwell {an nwell rect with a word for a number fails} -body {
    set path [deep garbled_nwell 10 5]
    set text [regsub {(<< nwell >>\nrect \S+ \S+) \S+} [slurp $path] {\1 x}]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    lindex [check $path] 1 0
} -match glob -result {ring check: *garbled rect 'rect * * x *'}

# The two copies of the built 15 um pair's deep n-well ring that the
# check passed before it read the wells.
test deep_built_nwell_cut {the built ring's left n-well cut from y = 5.0 to 5.2 um is open} -body {
    set source [built plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none]
    set path [edited deep_built_cut $source layer_erase {{nwell -1.97 5.0 -0.54 5.2}}]
    check $path
} -result {1 {{ring open: deep_built_cut ring 1 (nsd round -1.050 -1.050 15.070 11.770): nwell loop cut across at (-1.255 5.100)} {ring check: 1 of 1 layouts fail}}}

test deep_built_dnwell_back {the built ring's deep n-well cut back to y = 6.0 um is open} -body {
    set source [built plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none]
    set path [edited deep_built_back $source layer_erase {{dnwell -1.57 6.0 15.59 12.29}}]
    check $path
} -result {1 {{ring open: deep_built_back ring 1 (nsd round -1.050 -1.050 15.070 11.770): dnwell missing under the ring at (7.010 9.090)} {ring check: 1 of 1 layouts fail}}}

test pfet_nwell_short {a pfet cell's n-well reaching 0.175 um past its n-tap ring fails diff/tap.10} -body {
    set source [built plecta_psw_w2_l0p15_f1_d1_none]
    set ring [lindex [declared $source plecta_rings] 0]
    lassign $ring - x1 y1 x2 y2 width
    set edge [expr {$x1 - $width - 0.18}]
    set path [edited pfet_short $source layer_erase [list [list nwell $edge $y1 [expr {$edge + 0.005}] $y2]]]
    lindex [check $path] 1 0
} -match glob -result {ring narrowed: pfet_short ring 1 (nsd round *): nwell short of 0.180 um past the ring at * (diff/tap.10)}

test pfet_nwell_erased {a pfet cell with a piece of its n-well erased fails} -body {
    set source [built plecta_psw_w2_l0p15_f1_d1_none]
    set ring [lindex [declared $source plecta_rings] 0]
    lassign $ring - x1 y1 x2 y2
    set path [edited pfet_nwell $source layer_erase [list [list nwell $x1 $y1 [expr {$x1 + 0.5}] $y2]]]
    lindex [check $path] 1 0
} -match glob -result {ring open: pfet_nwell ring 1 (nsd round *): nwell missing under the ring at *}

# ---------------------------------------------------------------- built cells

# Single MiM cells drawn with ring=0 hold no ring by design, as in the
# Makefile's RING_CELLS.
test built_cells {every built primitive with a ring passes} -body {
    set paths [lsort [glob -nocomplain [file join $root build mag plecta_*.mag]]]
    set paths [lsearch -all -inline -not -glob $paths *plecta_mim_*_r0.mag]
    lassign [check {*}$paths] code lines
    list [expr {[llength $paths] > 0}] $code
} -result {1 0}

cleanupTests
