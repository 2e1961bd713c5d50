# ----------------------------------------------------------------------
# magic_rc.tcl   Magic rc extraction of one library cell
# ----------------------------------------------------------------------

# settings
set cell      $env(RC_CELL)
set source    [expr {[info exists env(RC_SOURCE)]    ? $env(RC_SOURCE)    : "gds"}]
set tolerance [expr {[info exists env(RC_TOLERANCE)] ? $env(RC_TOLERANCE) : "1e-6"}]
set build     [file normalize $env(RC_BUILD)]
set output    [file normalize $env(RC_OUT)]
file mkdir $output
cd $output

# flat copy of the layout
drc off
crashbackups stop
if {$source eq "gds"} {
    gds read [file join $build gds $cell.gds]
    load $cell
} else {
    addpath [file join $build mag]
    load [file join $build mag $cell]
}
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
select top cell

# extraction
extract do local
extract all
extresist simplify off
extresist threshold 0
extresist tolerance $tolerance
extresist all

# netlist
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -o ${cell}.spice
quit -noprompt
