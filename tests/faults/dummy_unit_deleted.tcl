# ----------------------------------------------------------------------
# dummy_unit_deleted.tcl   planted fault: one dummy MiM unit deleted
# ----------------------------------------------------------------------
#
# This is a deliberate test bug. Run in a copy of the project, it builds
# the primitives and then deletes the corner dummy unit (xc_0_0) from the
# copy's layout of the sampling array, so that make check-rings must
# report "dummy ring incomplete".

set cell plecta_mim_cc_2x2_u1p0_r1

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
exec make prims >@stdout 2>@stderr

set script [file normalize build/fault/dummy_unit_deleted.tcl]
file mkdir [file dirname $script]
set handle [open $script w]
fconfigure $handle -encoding utf-8
puts $handle [string map [list @CELL@ $cell] {
    cd build/mag
    load @CELL@
    select cell xc_0_0
    delete
    save @CELL@
    quit -noprompt
}]
close $handle
exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
    $script </dev/null >@stdout 2>@stderr
puts "dummy_unit_deleted: dummy unit xc_0_0 of $cell deleted"
