# ----------------------------------------------------------------------
# ptap_ring.tcl   closed p+ tap ring around a content box
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# The content sits a clearance inside the ring, which keeps the ring's
# tap, li and metal1 clear of the content's own tap ring.
namespace eval plecta::ptap {
    variable clearance   0.50
    variable label_width 0.10
    variable label_size  0.20
}

# ---------------------------------------------------------------- generator

plecta::main {
    set values [plecta::ring_parameters]
    dict with values {}
    namespace upvar plecta::ptap clearance clearance label_width label_width label_size label_size

    set cell [plecta::ring_name plecta_ptap_ring $values]
    load $cell

    # content
    set ports   {}
    set devices {}
    set first   1
    if {$content ne "none"} {
        set inside [plecta::place $content $clearance $clearance]
        set w [expr {[dict get $inside width] + 2 * $clearance}]
        set h [expr {[dict get $inside height] + 2 * $clearance}]
        lassign [plecta::content_ports $content $inside {psd sub} {sub}] ports line
        lappend devices $line
        set first [expr {[llength $ports] + 1}]
    }

    plecta::ptap_ring 0 0 $w $h $ring

    # The label sits on the ring's outer edge, clear of the mcon strip,
    # so it attaches to metal1 and not to the contact.
    set middle [expr {$h / 2.0}]
    plecta::port sub metal1 [expr {-$ring}] [expr {$middle - $label_size / 2.0}] \
        [expr {-$ring + $label_width}] [expr {$middle + $label_size / 2.0}] $first inout
    lappend ports {sub inout}

    if {$content eq "none"} {
        set description [format "p+ tap ring, inner box %g x %g um, ring %g um" $w $h $ring]
    } else {
        set description [format "p+ tap ring %g um around %s" $ring $content]
    }
    plecta::write_views $cell $ports $devices $description
}
