#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# hand_calc.tcl   drawn resistance of one switch-pair finger
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- kit figures

# Sheet resistance (ohm/sq) and resistance per cut (ohm), from the
# extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.
set kit {
    diffusion 120.0
    li        12.8
    metal1    0.125
    metal2    0.125
    licon     185.0
    mcon      9.3
    via1      4.5
}

# ---------------------------------------------------------------- drawn geometry

# Lengths in um, counted in build/gds. Every source or drain strip is
# 0.29 wide with one column of licon 0.06 from the gate, li and mcon
# above it and a 0.23 metal1 strip over its whole length. A 0.26 stub
# takes the strip down to one via1 on its metal2 track, which lies 0.45,
# 1.23, 2.01 or 2.79 below the diffusion. The mcon column is mcon_span
# long and ends strip_end above the diffusion's lower edge.
set cells {
    plecta_nsw_w10_l0p15_f2_d2_none {
        width 5.00  gap 0.06  licon 14  mcon 14  mcon_span 4.85  strip_end 0.075
        stubs {0.45 1.23 2.01 2.79}  via1 1
    }
    plecta_nsw_w15_l0p15_f4_d2_none {
        width 3.75  gap 0.06  licon 11  mcon 10  mcon_span 3.41  strip_end 0.17
        stubs {0.45 1.23 2.01 2.79}  via1 1
    }
}
set pitch        0.34
set li_width     0.17
set strip_width  0.23
set stub_width   0.26
set track_width  0.50

# ---------------------------------------------------------------- terms

proc terms {kit geometry stub} {
    global pitch li_width strip_width stub_width
    dict with geometry {}

    # The channel feeds the strip along its whole width, so the diffusion
    # is crossed, not run along. Spreading into the separate cuts is left out.
    set diffusion [expr {[dict get $kit diffusion] * $gap / $width}]
    set contact   [expr {[dict get $kit licon] / $licon}]

    # A licon and its nearest mcon are a quarter pitch apart on average.
    set local     [expr {[dict get $kit li] * ($pitch / 4.0) / $li_width / $mcon}]
    set cut       [expr {[dict get $kit mcon] / $mcon}]

    # Current enters metal1 evenly along the mcon span and leaves at one
    # end, which is a third of the span's end-to-end resistance.
    set strip     [expr {[dict get $kit metal1] / $strip_width * ($mcon_span / 3.0 + $strip_end)}]
    set down      [expr {[dict get $kit metal1] * $stub / $stub_width}]
    set via       [expr {[dict get $kit via1] / $via1}]
    return [list $diffusion $contact $local $cut $strip $down $via]
}

# ---------------------------------------------------------------- table

set names {diffusion licon li mcon metal1_strip metal1_stub via1}
foreach {cell geometry} $cells {
    set stubs [dict get $geometry stubs]
    set columns [lmap stub $stubs { terms $kit $geometry $stub }]

    puts $cell
    set header [format "  %-13s" term]
    for {set track 0} {$track < [llength $stubs]} {incr track} {
        append header [format "%8s" "k=$track"]
    }
    puts $header
    for {set index 0} {$index < [llength $names]} {incr index} {
        set row [format "  %-13s" [lindex $names $index]]
        foreach column $columns { append row [format "%8.2f" [lindex $column $index]] }
        puts $row
    }
    set row [format "  %-13s" total]
    foreach column $columns { append row [format "%8.2f" [tcl::mathop::+ {*}$column]] }
    puts $row

    # metal2 from a via1 to the port, and the bridge at the centre
    set run [expr {[dict get $kit metal2] / $track_width}]
    set bridge [expr {2 * [dict get $kit via1] + [dict get $kit metal1] * 0.90 / $stub_width}]
    puts [format "  %-13s %8.2f ohm/um of track" metal2 $run]
    puts [format "  %-13s %8.2f ohm, fingers across the centre on the bridged net" bridge $bridge]
    puts ""
}
