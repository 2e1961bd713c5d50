# ----------------------------------------------------------------------
# mim_array.tcl   common-centroid MiM capacitor array with dummy ring
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------- unit geometry

# Offsets from the lower left corner of a generated cap_mim_m3_1 of side s
# (its metal3 box), read off the kit generator's drawing. The metal4 strip
# on the right carries the bottom plate up through via3.
namespace eval plecta::mim {
    variable plate_inset   0.395
    variable strip_left    1.36
    variable strip_right   1.84
    variable extra_width   1.86
    variable extra_height  0.4

    # via4 as Magic draws it (cut and metal4 enclosure), metal5 width, spacings
    variable pad           1.18
    variable pad5          1.6
    variable space4        0.3
    variable space4_wide   0.4
    variable space5        1.6
    variable row_gap       1.2
}

# Columns and rows of the core: the smallest near-square grid that holds
# every unit.
proc plecta::mim::grid {count} {
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows    [expr {int(ceil(double($count) / $columns))}]
    return [list $columns $rows]
}

# Assigns core sites to groups. Sites are paired through the core centre
# and the pairs, nearest the centre first, are dealt to the groups in
# snake order (0 1 .. g-1, g-1 .. 0), so every group's centroid is the
# centre when units is even. With odd units each group first takes one
# single site: the centre site if the grid has one, else half of a pair
# whose other half goes to the next group, which moves both centroids a
# little. Sites left over become core dummies. Returns a dict
# {column row} -> group.
proc plecta::mim::assign {columns rows groups units} {
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]

    # point-symmetric pairs, nearest first
    set pairs {}
    set centre {}
    set seen [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set site [list $column $row]
            if {[dict exists $seen $site]} { continue }
            set image [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]
            dict set seen $site 1
            dict set seen $image 1
            if {$image eq $site} {
                set centre [list $site]
                continue
            }
            set dx [expr {$column - $centre_x}]
            set dy [expr {$row - $centre_y}]
            set angle [expr {min(atan2($dy, $dx), atan2(-$dy, -$dx))}]
            lappend pairs [list [format %.6f [expr {hypot($dx, $dy)}]] [format %.6f $angle] \
                [list $site $image]]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]
    set pairs [lmap pair $pairs { lindex $pair 2 }]

    # snake dealing
    set order {}
    for {set group 0} {$group < $groups} {incr group} { lappend order $group }
    set need [lrepeat $groups $units]
    set halves {}
    set owner [dict create]
    for {set round 0} {[tcl::mathop::+ {*}$need] > 0} {incr round} {
        set dealt 0
        foreach group [expr {$round % 2 == 0 ? $order : [lreverse $order]}] {
            set left [lindex $need $group]
            if {$left % 2 == 1} {
                if {[llength $centre] > 0} {
                    set take $centre
                    set centre {}
                } elseif {[llength $halves] > 0} {
                    set take [list [lindex $halves 0]]
                    set halves [lrange $halves 1 end]
                } elseif {[llength $pairs] > 0} {
                    set take [list [lindex $pairs 0 0]]
                    lappend halves [lindex $pairs 0 1]
                    set pairs [lrange $pairs 1 end]
                } else {
                    continue
                }
            } elseif {$left > 0 && [llength $pairs] > 0} {
                set take [lindex $pairs 0]
                set pairs [lrange $pairs 1 end]
            } else {
                continue
            }
            foreach site $take { dict set owner $site $group }
            lset need $group [expr {$left - [llength $take]}]
            incr dealt
        }
        if {$dealt == 0} {
            plecta::fail "can't place $units units of $groups groups on a ${columns}x$rows grid"
        }
    }
    return $owner
}

# ---------------------------------------------------------------- generator

plecta::main {
    set values [plecta::parameters {
        unit    real  ""  0.01  1.8
        units   int   ""  1     32
        groups  int   ""  1     8
        ring    int   1   0     2
    }]
    dict with values {}

    set side [plecta::mim_side $unit]
    if {$side < 2.0 || $side > 30.0} {
        plecta::fail "unit = $unit pF needs a side of $side um, outside the kit generator's 2 to 30 um"
    }
    set cell "plecta_mim_cc_${groups}x${units}_u[plecta::token $unit 1]_r$ring"

    namespace upvar plecta::mim \
        plate_inset plate_inset strip_left strip_left strip_right strip_right \
        extra_width extra_width extra_height extra_height \
        pad pad pad5 pad5 space4 space4 space4_wide space4_wide space5 space5 row_gap row_gap

    # ------------------------------------------------------------ floorplan

    lassign [plecta::mim::grid [expr {$groups * $units}]] columns rows
    set owner [plecta::mim::assign $columns $rows $groups $units]
    set all_columns [expr {$columns + 2 * $ring}]
    set all_rows    [expr {$rows + 2 * $ring}]

    # Every vertical channel holds one track a group between the strip of
    # the unit on its left and the plate on its right. A dummy's strip is
    # joined to its plate, so it takes the wide-metal spacing too.
    set unit_width  [expr {$side + $extra_width}]
    set unit_height [expr {$side + $extra_height}]
    set tracks_width [expr {$groups * ($pad + $space4) - $space4}]
    set pitch_x [expr {$strip_right + $space4_wide + $tracks_width + $space4_wide - $plate_inset + $side}]
    set pitch_x [expr {ceil($pitch_x / 0.01 - 1e-6) * 0.01}]
    set pitch_y [expr {$unit_height + $row_gap}]

    # Tracks of the channel left of core column c, nearest the plate first.
    # The order turns by one each channel, so stub lengths even out.
    set track [dict create]
    for {set channel 0} {$channel < $columns} {incr channel} {
        set plate_left [expr {($ring + $channel) * $pitch_x + $plate_inset}]
        for {set group 0} {$group < $groups} {incr group} {
            set slot [expr {($group + $channel) % $groups}]
            dict set track $channel $group \
                [expr {$plate_left - $space4_wide - $pad / 2.0 - $slot * ($pad + $space4)}]
        }
    }

    # ------------------------------------------------------------ units

    load $cell
    set actives {}
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            plecta::device sky130_fd_pr__cap_mim_m3_1 xc_${column}_$row $x $y w $side l $side
            set core [list [expr {$column - $ring}] [expr {$row - $ring}]]
            if {[dict exists $owner $core]} {
                lappend actives [list [dict get $owner $core] $column $row]
            } else {
                lassign [plecta::bounds xc_${column}_$row] left bottom right top
                plecta::dummy_sites [list [list [expr {($left + $right) / 2.0}] \
                    [expr {($bottom + $top) / 2.0}]]]

                # dummy top plate to its own bottom-plate strip
                plecta::paint metal4 [expr {$x + $side}] [expr {$y + $plate_inset}] \
                    [expr {$x + $side + $strip_left + 0.2}] [expr {$y + $side + 0.005}]
            }
        }
    }

    # ------------------------------------------------------------ bottom plate

    # one metal3 sheet under every unit

    set sheet_top   [expr {($all_rows - 1) * $pitch_y + $unit_height}]
    set sheet_right [expr {($all_columns - 1) * $pitch_x + $unit_width}]
    plecta::paint metal3 0 0 $sheet_right $sheet_top

    # ------------------------------------------------------------ top wiring

    # Buses on metal5 above the array, one a group, all as long as the
    # whole track span.
    set tab_y    [expr {$side + 0.005 + $pad / 2.0}]
    set bus_base [expr {max($sheet_top, ($all_rows - 1) * $pitch_y + $tab_y + $pad5 / 2.0) + $space5}]
    set bus_y {}
    for {set group 0} {$group < $groups} {incr group} {
        lappend bus_y [expr {$bus_base + $pad5 / 2.0 + $group * ($pad5 + $space5)}]
    }
    set xs [concat {*}[lmap channel [dict keys $track] { dict values [dict get $track $channel] }]]
    set bus_left  [expr {[tcl::mathfunc::min {*}$xs] - $pad5 / 2.0}]
    set bus_right [expr {max([tcl::mathfunc::max {*}$xs] + $pad5 / 2.0, $bus_left + 2.6)}]
    foreach y $bus_y {
        plecta::paint metal5 $bus_left [expr {$y - $pad5 / 2.0}] $bus_right [expr {$y + $pad5 / 2.0}]
    }

    # Every track runs from the lowest core stub to the top bus, so all
    # groups get the same metal4 length. Channel 0 carries on to the edge.
    set track_low  [expr {$ring * $pitch_y + $tab_y - $pad / 2.0}]
    set track_high [expr {[lindex $bus_y end] + $pad / 2.0}]
    set edge       [expr {$track_high + $space5}]
    dict for {channel row} $track {
        dict for {group x} $row {
            set top [expr {$channel == 0 ? $edge : $track_high}]
            plecta::paint metal4 [expr {$x - $pad / 2.0}] $track_low [expr {$x + $pad / 2.0}] $top
            set y [lindex $bus_y $group]
            plecta::paint via4 [expr {$x - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
                [expr {$x + $pad / 2.0}] [expr {$y + $pad / 2.0}]
        }
    }

    # Stubs on metal5 from each plate to its group's track, so they pass
    # over the other groups' tracks. The plate's via4 sits on a metal4 tab
    # above the plate, because Magic cannot stack via4 on the MiM contact.
    foreach active $actives {
        lassign $active group column row
        set x    [dict get $track [expr {$column - $ring}] $group]
        set y    [expr {$row * $pitch_y + $tab_y}]
        set left [expr {$column * $pitch_x + $plate_inset + $space4}]
        set tab  [expr {$left + $pad / 2.0}]
        plecta::paint metal4 $left [expr {$y - $pad / 2.0}] [expr {$left + $pad}] [expr {$y + $pad / 2.0}]
        foreach centre [list $x $tab] {
            plecta::paint via4 [expr {$centre - $pad / 2.0}] [expr {$y - $pad / 2.0}] \
                [expr {$centre + $pad / 2.0}] [expr {$y + $pad / 2.0}]
        }
        plecta::paint metal5 [expr {$x - $pad5 / 2.0}] [expr {$y - $pad5 / 2.0}] \
            [expr {$tab + $pad5 / 2.0}] [expr {$y + $pad5 / 2.0}]
    }

    # ------------------------------------------------------------ netlist

    set devices {}
    for {set group 1} {$group <= $groups} {incr group} {
        for {set index 1} {$index <= $units} {incr index} {
            lappend devices "XC${group}_$index top$group bot sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1"
        }
    }

    # ------------------------------------------------------------ ports

    set ports {}
    for {set group 0} {$group < $groups} {incr group} {
        set x [dict get $track 0 $group]
        plecta::port top[expr {$group + 1}] metal4 [expr {$x - $pad / 2.0}] [expr {$edge - $pad}] \
            [expr {$x + $pad / 2.0}] $edge [expr {$group + 1}] inout
        lappend ports [list top[expr {$group + 1}] inout]
    }
    plecta::port bot metal3 0 0 $pad $pad [expr {$groups + 1}] inout
    lappend ports {bot inout}

    plecta::write_views $cell $ports $devices \
        "MiM array, $groups groups of $units x $unit pF, common centroid, ring $ring"
}
