# ----------------------------------------------------------------------
# dnw_ring.tcl   deep n-well with n-tap and isolated p-well rings
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# Spacings from the kit's Magic rules: p-tap to n-well (diff/tap.11),
# n-well over n-tap (diff/tap.10), and n-well over the deep n-well edge
# outside and inside (nwell.5a, nwell.6).
namespace eval plecta::dnw {
    variable ptap_to_nwell   0.13
    variable nwell_over_ntap 0.18
    variable nwell_outside   0.40
    variable nwell_inside    1.03
    variable clearance       0.50
    variable label_width     0.10
    variable label_size      0.20
}

proc plecta::dnw::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                 [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# ---------------------------------------------------------------- generator

plecta::main {
    set values [plecta::ring_parameters]
    dict with values {}
    namespace upvar plecta::dnw \
        ptap_to_nwell ptap_to_nwell nwell_over_ntap nwell_over_ntap \
        nwell_outside nwell_outside nwell_inside nwell_inside \
        clearance clearance label_width label_width label_size label_size

    set cell [plecta::ring_name plecta_dnw_ring $values]
    load $cell

    # ------------------------------------------------------------ content

    set ports   {}
    set devices {}
    set first   1
    if {$content ne "none"} {
        set inside [plecta::place $content $clearance $clearance]
        if {"nsd" in [dict get $inside taps]} {
            plecta::fail "content $content has an n-well, which must stay 1.27 um from the deep n-well's n-well ring (nwell.2a); place it outside the ring"
        }
        set w [expr {[dict get $inside width] + 2 * $clearance}]
        set h [expr {[dict get $inside height] + 2 * $clearance}]
        lassign [plecta::content_ports $content $inside {psd p} {n p}] ports line
        lappend devices $line
        set first [expr {[llength $ports] + 1}]
    }

    # ------------------------------------------------------------ floorplan

    # The n-well ring is as wide as the deep n-well overlap rules need,
    # and the n-tap sits in its middle.
    set inner      [list 0 0 $w $h]
    set well_width [expr {max($nwell_outside + $nwell_inside, $ring + 2 * $nwell_over_ntap)}]
    set tap_offset [expr {($well_width - $ring) / 2.0}]
    set hole       [plecta::dnw::grow $inner [expr {$ring + $ptap_to_nwell}]]
    set ntap_inner [plecta::dnw::grow $hole $tap_offset]
    set well       [plecta::dnw::grow $hole $well_width]
    set deep       [plecta::dnw::grow $hole [expr {$well_width - $nwell_outside}]]

    # ------------------------------------------------------------ wells

    plecta::paint dnwell {*}$deep
    lassign $hole  hole_x1 hole_y1 hole_x2 hole_y2
    lassign $well  well_x1 well_y1 well_x2 well_y2
    foreach side [list \
        [list $well_x1 $well_y1 $well_x2 $hole_y1] \
        [list $well_x1 $hole_y2 $well_x2 $well_y2] \
        [list $well_x1 $hole_y1 $hole_x1 $hole_y2] \
        [list $hole_x2 $hole_y1 $well_x2 $hole_y2]] {
        plecta::paint nwell {*}$side
    }

    # ------------------------------------------------------------ rings

    plecta::tap_ring nsd nsc {*}$ntap_inner $ring dnwell
    plecta::ptap_ring {*}$inner $ring

    # ------------------------------------------------------------ ports

    # Labels sit on each ring's outer edge, clear of the mcon strip.
    set middle [expr {$h / 2.0}]
    set bottom [expr {$middle - $label_size / 2.0}]
    set top    [expr {$middle + $label_size / 2.0}]
    set n_edge [expr {[lindex $ntap_inner 0] - $ring}]
    set p_edge [expr {-$ring}]
    plecta::port n metal1 $n_edge $bottom [expr {$n_edge + $label_width}] $top $first inout
    plecta::port p metal1 $p_edge $bottom [expr {$p_edge + $label_width}] $top [expr {$first + 1}] inout
    lappend ports {n inout} {p inout}

    if {$content eq "none"} {
        set description [format "deep n-well ring, isolated p-well %g x %g um, rings %g um" $w $h $ring]
    } else {
        set description [format "deep n-well ring, rings %g um, around %s" $ring $content]
    }
    plecta::write_views $cell $ports $devices $description
}
