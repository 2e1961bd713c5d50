# ----------------------------------------------------------------------
# ptap_ring.tcl   closed p+ tap ring around a content box
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

namespace eval plecta::ptap {
    variable label_width 0.10
    variable label_size  0.20
}

# ---------------------------------------------------------------- generator

plecta::main {
    set values [plecta::ring_parameters]
    dict with values {}

    set cell [format "plecta_ptap_w%s_h%s_r%s" \
        [plecta::token $w] [plecta::token $h] [plecta::token $ring]]
    namespace upvar plecta::ptap label_width label_width label_size label_size

    load $cell
    plecta::ptap_ring 0 0 $w $h $ring

    # The label sits on the ring's outer edge, clear of the mcon strip,
    # so it attaches to metal1 and not to the contact.
    set middle [expr {$h / 2.0}]
    plecta::port sub metal1 [expr {-$ring}] [expr {$middle - $label_size / 2.0}] \
        [expr {-$ring + $label_width}] [expr {$middle + $label_size / 2.0}] 1 inout

    plecta::write_views $cell {{sub inout}} {} \
        [format "p+ tap ring, inner box %g x %g um, ring %g um" $w $h $ring]
}
