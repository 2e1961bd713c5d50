# ----------------------------------------------------------------------
# ring_segment_deleted.tcl   planted fault: one side of a tap ring erased
# ----------------------------------------------------------------------
#
# This is a deliberate test bug. Run in a copy of the project, it builds
# the primitives and then erases every layer of the left side of the
# p-tap ring in the copy's layout of the cell below, so that
# make check-rings must report "ring open".

set cell plecta_ptap_ring_r0p41_nmirror_w2_l16_f1_r4_d1

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
exec make prims >@stdout 2>@stderr

set script [file normalize build/fault/ring_segment_deleted.tcl]
file mkdir [file dirname $script]
set handle [open $script w]
fconfigure $handle -encoding utf-8
puts $handle [string map [list @CELL@ $cell] {
    cd build/mag
    load @CELL@
    lassign [lindex [property plecta_rings] 0] tap x1 y1 x2 y2 width
    box [format %.3fum [expr {$x1 - $width}]] [format %.3fum $y1] [format %.3fum $x1] [format %.3fum $y2]
    erase
    save @CELL@
    quit -noprompt
}]
close $handle
exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
    $script </dev/null >@stdout 2>@stderr
puts "ring_segment_deleted: left side of the p-tap ring of $cell erased"
