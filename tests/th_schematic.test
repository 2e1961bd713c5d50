# ----------------------------------------------------------------------
# th_schematic.test   plecta_th schematic, symbol and xschem netlist
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK_ROOT) $pdk
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build test th_schematic]
file delete -force $scratch
file mkdir $scratch

set generator [file join $root blocks th schematic.tcl]
# Every cell the committed sizes name is a library instance of its own,
# so the suite draws no cell that the library does not hold.
set sizes     [file join $root blocks th sizes.tcl]
set committed $sizes

source [file join $root checks pins.tcl]
source $generator

# ---------------------------------------------------------------- helpers

proc read_text {path} {
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of the test sizes with each pair of the map replaced once.
proc edited_sizes {name args} {
    set text [read_text $::sizes]
    foreach {old new} $args {
        set at [string first $old $text]
        if {$at < 0} { error "edited_sizes: '$old' is not in the sizes" }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return [write_text [file join $::scratch $name sizes.tcl] $text]
}

# Draws each library cell of a sizes file that has no symbol in
# views/sym or build/sym, as the Makefile's stamp rule does, one Magic
# run at a time. A ring's content is drawn first when build/mag lacks it.
proc ensure_cells {path} {
    set reader [interp create]
    $reader eval [list source $path]
    set section [$reader eval {set plecta::th::cells}]
    interp delete $reader
    set rows {}
    foreach line [split $section \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend rows [lindex $line 0]
    }

    foreach row $rows {
        lassign $row devices count cell width height script arguments
        if {$count == 0} { continue }
        if {[file exists [file join $::root views sym $cell.sym]]
                || [file exists [file join $::root build sym $cell.sym]]} {
            continue
        }
        if {[regexp {^content=(.*)$} [lindex $arguments 0] -> content]
                && ![file exists [file join $::root build mag $content.mag]]} {
            set inner [lsearch -index 2 -inline $rows $content]
            draw_cell $content {*}[lrange $inner 5 6]
        }
        draw_cell $cell $script $arguments
    }
}

proc draw_cell {cell script arguments} {
    set log [file join $::scratch cells $cell.log]
    file mkdir [file dirname $log]
    set here [pwd]
    cd $::root
    try {
        exec magic -dnull -noconsole -rcfile $::magicrc $script {*}$arguments \
            </dev/null >$log 2>@1
    } finally {
        cd $here
    }
}

# make th into a folder of the scratch. Returns the exit code, the
# output and the netlist's path.
proc make_th {name path} {
    set folder [file join $::scratch $name]
    set here [pwd]
    cd $::root
    set code [catch {
        exec make -s th TH_SIZES=$path TH_SOURCE=$folder TH_BUILD=[file join $folder build] \
            TH_LAYOUT=[file join $folder layout] 2>@1
    } output]
    cd $here
    return [list $code $output [file join $folder build plecta_th.spice]]
}

# Ports and instances of the netlist's plecta_th: the port list and a
# dict of instance name to {cell nets}.
proc read_netlist {path} {
    set text [regsub -all {\n\+} [read_text $path] { }]
    set ports {}
    set instances [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "plecta_th"} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            dict set instances [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    return [list $ports $instances]
}

proc symbol_of {cell} {
    foreach folder {views/sym build/sym} {
        set path [file join $::root $folder $cell.sym]
        if {[file exists $path]} { return $path }
    }
    error "no symbol of $cell"
}

# Instance name to {cell {pin net ...}}, pins named from each symbol's
# own pin boxes.
proc pinned {instances} {
    set result [dict create]
    dict for {name entry} $instances {
        lassign $entry cell nets
        set pins [pins::symbol [symbol_of $cell]]
        if {[llength $pins] != [llength $nets]} {
            dict set result $name [list $cell [list count [llength $nets]]]
            continue
        }
        set connections {}
        foreach pin $pins net $nets { lappend connections $pin $net }
        dict set result $name [list $cell $connections]
    }
    return $result
}

# The table as schematic.tcl holds it: instance name to {cell {pin net}}.
proc table {path} {
    set result [dict create]
    foreach instance [plecta::schematic::instances [plecta::schematic::read_cells $path]] {
        dict set result [dict get $instance name] \
            [list [dict get $instance cell] [dict get $instance connections]]
    }
    return $result
}

# Differences between two pin-to-net maps of one instance.
proc differ {name expected actual} {
    set report {}
    foreach pin [lsort -unique [concat [dict keys $expected] [dict keys $actual]]] {
        set want [expr {[dict exists $expected $pin] ? [dict get $expected $pin] : "-"}]
        set have [expr {[dict exists $actual $pin] ? [dict get $actual $pin] : "-"}]
        if {$want ne $have} { lappend report "$name.$pin $have, not $want" }
    }
    return $report
}

# Runs schematic.tcl as make th does. Returns the exit code, its error
# line and whether it wrote a schematic.
proc run_generator {name path} {
    set folder [file join $::scratch $name out]
    set code [catch {exec tclsh $::generator $path $folder 2>@1} output]
    set line [lsearch -inline -glob [split $output \n] "schematic.tcl: error:*"]
    return [list $code $line [file exists [file join $folder plecta_th.sch]]]
}

proc refused {name path pattern} {
    lassign [run_generator $name $path] code line written
    set result {}
    if {$code == 0} { lappend result "exit 0" }
    if {![regexp -- $pattern $line]} { lappend result "message '$line' lacks '$pattern'" }
    if {$written} { lappend result "schematic written" }
    return [expr {$result eq "" ? "refused" : [join $result "; "]}]
}

# Runs the table checks in an interpreter of its own after a change to
# the generator's tables. Returns the error message or "accepted".
proc table_error {script} {
    set child [interp create]
    try {
        $child eval [list source $::generator]
        $child eval [list namespace eval plecta::schematic $script]
        set run {{path} {
            plecta::schematic::check [plecta::schematic::instances [plecta::schematic::read_cells $path]]
        }}
        if {[catch {$child eval [list apply $run $::sizes]} message]} {
            return $message
        }
        return accepted
    } finally {
        interp delete $child
    }
}

# ---------------------------------------------------------------- build

ensure_cells $sizes
lassign [make_th full $sizes] make_code make_output netlist
set schematic_path [file join $scratch full plecta_th.sch]
set symbol_path    [file join $scratch full plecta_th.sym]

test make_th {make th writes the netlist from the test sizes} {
    list $make_code [file exists $netlist]
} {0 1}

# A failed build leaves every case below to fail on its own.
set ports {}
set netlist_instances {}
set pinned_instances {}
set table_instances {}
if {[file exists $netlist]} {
    lassign [read_netlist $netlist] ports netlist_instances
    set pinned_instances [pinned $netlist_instances]
    set table_instances  [table $sizes]
} else {
    puts $make_output
}

# ---------------------------------------------------------------- generated files

test first_lines {the schematic and the symbol name their generator on the first line} {
    lmap path [list $schematic_path $symbol_path] {
        lindex [split [read_text $path] \n] 0
    }
} [list {v {xschem version=3.4.5 file_version=1.2 generator=blocks/th/schematic.tcl}} \
        {v {xschem version=3.4.5 file_version=1.2 generator=blocks/th/schematic.tcl}}]

test placed_symbols {only library cells, labels and port pins are placed} {
    set others {}
    set cells 0
    foreach line [split [read_text $schematic_path] \n] {
        if {![regexp {^C \{([^\}]+)\}} $line -> symbol]} { continue }
        if {[string match plecta_*.sym $symbol]} {
            incr cells
        } else {
            lappend others $symbol
        }
    }
    list $cells [lsort -unique $others]
} {53 {iopin.sym ipin.sym lab_pin.sym opin.sym}}

test symbol_type {the block's symbol is a subcircuit} {
    regexp {type=subcircuit} [read_text $symbol_path]
} 1

test port_order {subcircuit and symbol list the ports in one order} {
    list $ports [pins::symbol $symbol_path]
} {{vinp vinn voutp voutn clk vdd vss} {vinp vinn voutp voutn clk vdd vss}}

# ---------------------------------------------------------------- instances

test instance_names {the netlist holds exactly the devices of the topology} {
    set expected {xcs xm15 xm16 xm17 xm18 xm19 xm20 xm21 xm22 xm23 xm24}
    foreach side {p n} {
        foreach device {m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m25
                        c1 c2 c3 c4 c5 c6} {
            lappend expected x${device}_$side
        }
    }
    set names [dict keys $netlist_instances]
    list [llength $names] [expr {[lsort $names] eq [lsort $expected]}]
} {53 1}

test cell_counts {instances per cell as the sizes count them} {
    set expected [dict create]
    set reader [interp create]
    $reader eval [list source $sizes]
    foreach line [split [$reader eval {set plecta::th::cells}] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lassign [lindex $line 0] devices count cell
        if {$count > 0} { dict incr expected $cell $count }
    }
    interp delete $reader
    set actual [dict create]
    dict for {name entry} $netlist_instances { dict incr actual [lindex $entry 0] }
    set report {}
    foreach cell [lsort -unique [concat [dict keys $expected] [dict keys $actual]]] {
        set want [expr {[dict exists $expected $cell] ? [dict get $expected $cell] : 0}]
        set have [expr {[dict exists $actual $cell] ? [dict get $actual $cell] : 0}]
        if {$want != $have} { lappend report "$cell $have, not $want" }
    }
    set report
} {}

test cell_counts_table {instances per cell as the table places them} {
    set expected [dict create]
    dict for {name entry} $table_instances { dict incr expected [lindex $entry 0] }
    set actual [dict create]
    dict for {name entry} $netlist_instances { dict incr actual [lindex $entry 0] }
    expr {[lsort -stride 2 $expected] eq [lsort -stride 2 $actual]}
} 1

test connections {every pin of every instance is on its net of the table} {
    set report {}
    dict for {name entry} $table_instances {
        lassign $entry cell expected
        if {![dict exists $pinned_instances $name]} {
            lappend report "$name missing"
            continue
        }
        lassign [dict get $pinned_instances $name] actual_cell actual
        if {$actual_cell ne $cell} { lappend report "$name is $actual_cell, not $cell" }
        lappend report {*}[differ $name $expected $actual]
    }
    set report
} {}

test hand_lines {a few instances against lines of the topology written out} {
    set expected {
        xm11_p {d1 voutp g1 gate_p s1 vinp d2 voutp g2 vss s2 vinn n vdd p vss}
        xm11_n {d1 voutn g1 gate_n s1 vinn d2 voutn g2 vss s2 vinp n vdd p vss}
        xm8_p  {d gate_p g m8_gate_p s boot_top_p b boot_top_p}
        xm14_n {d vdd g vdd s boot_top_n b vss}
        xm25_n {d gate_n g boot_top_n s discharge_upper_n b vss}
        xm1_p  {d vdd g pump_b_p s pump_a_p b vss}
        xc1_p  {top1 pump_a_p bot pump_clk}
        xc3_n  {top1 boot_top_n bot boot_bot_n}
        xcs    {top1 voutp top2 voutn bot vss}
        xm19   {d pump_clk_b g clkd s pump_clk_mid b vss}
        xm16   {d clkb g clk s vdd b vdd}
    }
    set report {}
    foreach {name connections} $expected {
        lappend report {*}[differ $name $connections [lindex [dict get $pinned_instances $name] 1]]
    }
    set report
} {}

test ring_cell {both M11 pairs are the ring drawn around M11's switch pair} {
    lmap name {xm11_p xm11_n} { lindex [dict get $netlist_instances $name] 0 }
} {plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none}

# ---------------------------------------------------------------- nets

test nets {the netlist's nets are those of the topology} {
    set expected {vinp vinn voutp voutn clk vdd vss clkb clkd pump_clk pump_clk_b pump_clk_mid}
    foreach side {p n} {
        foreach net {pump_a pump_b boot_top boot_bot gate m8_gate m8_pull
                     discharge_upper discharge_lower} {
            lappend expected ${net}_$side
        }
    }
    set used {}
    dict for {name entry} $netlist_instances { lappend used {*}[lindex $entry 1] }
    set used [lsort -unique $used]
    list [llength $used] [expr {$used eq [lsort $expected]}] \
        [expr {[lsort [plecta::schematic::nets]] eq [lsort $expected]}]
} {30 1 1}

test internal_nets {every net inside the block reaches two pins or more} {
    set count [dict create]
    dict for {name entry} $netlist_instances {
        foreach net [lindex $entry 1] { dict incr count $net }
    }
    set single {}
    dict for {net pins} $count {
        if {$pins < 2 && $net ni $ports} { lappend single $net }
    }
    set single
} {}

test gates_driven {every gate is on an input or supply port or on a drain or source} {
    set driven {vinp vinn clk vdd vss}
    dict for {name entry} $pinned_instances {
        foreach {pin net} [lindex $entry 1] {
            if {$pin in {d s d1 s1 d2 s2}} { lappend driven $net }
        }
    }
    set floating {}
    dict for {name entry} $pinned_instances {
        foreach {pin net} [lindex $entry 1] {
            if {$pin in {g g1 g2} && $net ni $driven} { lappend floating $name.$pin=$net }
        }
    }
    set floating
} {}

# ---------------------------------------------------------------- bench netlist

test bench_netlist {the bench netlist includes a view of every library cell, then the netlist} {
    set bench [file join [file dirname $netlist] plecta_th_bench.spice]
    set includes {}
    foreach line [split [read_text $bench] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} { lappend includes $path }
    }
    set defined {}
    set absent {}
    set includes [lmap path $includes { file join [file dirname $bench] $path }]
    foreach path [lrange $includes 0 end-1] {
        if {![file exists $path]} { lappend absent $path; continue }
        foreach line [split [read_text $path] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} { lappend defined $cell }
        }
    }
    set undefined {}
    dict for {name entry} $netlist_instances {
        if {[lindex $entry 0] ni $defined} { lappend undefined [lindex $entry 0] }
    }
    list [expr {[lindex $includes end] eq $netlist}] $absent [lsort -unique $undefined] \
        [expr {"plecta_nsw_w15_l0p15_f4_d2_none" in $defined}]
} {1 {} {} 1}

# ---------------------------------------------------------------- sizing changes

test no_cell_names {the generator types no library cell name} {
    regexp -all {plecta_\w*_[wu][0-9]} [read_text $generator]
} 0

test m11_width {a narrower M11 in the sizes changes both pairs' cell} {
    set path [edited_sizes m11_w10 \
        {m11_w 15} {m11_w 10} \
        {plecta_nsw_w15_l0p15_f4_d2_none 13.020 9.720 prims/switch_pair.tcl {type=n w=15 l=0.15 fingers=4 devices=2}} \
        {plecta_nsw_w10_l0p15_f2_d2_none 8.900 10.970 prims/switch_pair.tcl {type=n w=10 l=0.15 fingers=2 devices=2}} \
        {plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none 17.960 14.660 prims/dnw_ring.tcl content=plecta_nsw_w15_l0p15_f4_d2_none} \
        {plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none 13.840 15.910 prims/dnw_ring.tcl content=plecta_nsw_w10_l0p15_f2_d2_none}]
    ensure_cells $path
    lassign [make_th m11_w10 $path] code output narrow
    lassign [read_netlist $narrow] - instances
    set report {}
    dict for {name entry} $instances {
        set before [lindex [dict get $netlist_instances $name] 0]
        if {[lindex $entry 0] ne $before} { lappend report $name [lindex $entry 0] }
        if {[lindex $entry 1] ne [lindex [dict get $netlist_instances $name] 1]} {
            lappend report "$name nets changed"
        }
    }
    list $code $report
} {0 {xm11_p plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none xm11_n plecta_dnw_ring_r0p41_nsw_w10_l0p15_f2_d2_none}}

test committed_sizes {make th builds the netlist from blocks/th/sizes.tcl} {
    ensure_cells $committed
    lassign [make_th committed $committed] code output path
    if {$code != 0} { puts $output }
    list $code [file exists $path]
} {0 1}

# ---------------------------------------------------------------- garbled sizes

test sizes_missing_row {a device without a cells row is refused} {
    set path [edited_sizes missing_row \
        "\n        {M9 2 plecta_nsw_w2_l0p15_f1_d1_none 4.310 5.810 prims/switch_pair.tcl {type=n w=2 l=0.15 fingers=1 devices=1}}" {}]
    refused missing_row $path {names no cell for M9$}
} refused

test sizes_empty_cell {a row whose cell name is missing is refused} {
    set path [edited_sizes empty_cell "\{M9 2 plecta_nsw_w2_l0p15_f1_d1_none " "\{M9 2 \{\} "]
    refused empty_cell $path {M9 has no cell name}
} refused

test sizes_wrong_kind {an nfet cell for the pfet M8 is refused} {
    set path [edited_sizes wrong_kind \
        "\{M8 2 plecta_psw_w2_l0p15_f1_d1_none 4.670 6.215 prims/switch_pair.tcl \{type=p " \
        "\{M8 2 plecta_nsw_w2_l0p15_f1_d1_none 4.310 5.810 prims/switch_pair.tcl \{type=n "]
    refused wrong_kind $path {M8 needs a pfet switch cell}
} refused

test sizes_count {a count that differs from the topology's is refused} {
    set path [edited_sizes count "\{M15 1 " "\{M15 2 "]
    refused count $path {counts 2 instances of M15, the topology places 1}
} refused

test sizes_extra_device {a device that the topology does not place is refused} {
    set row {M26 1 plecta_nsw_w1_l0p15_f1_d1_none 4.310 4.810 prims/switch_pair.tcl {type=n w=1 l=0.15 fingers=1 devices=1}}
    set path [edited_sizes extra "\{CS 1 " "[list $row]\n        \{CS 1 "]
    refused extra $path {lists M26, which the topology does not place}
} refused

test sizes_absent {a sizes file that is not there is refused} {
    refused absent [file join $scratch absent sizes.tcl] {can't read sizes file}
} refused

test sizes_syntax {a sizes file that does not load is refused} {
    set path [edited_sizes syntax "variable cells \{" "variable cells \{ \{"]
    refused syntax $path {does not load}
} refused

test sizes_no_cells {a sizes file without a cells section is refused} {
    set path [write_text [file join $scratch no_cells sizes.tcl] \
        "namespace eval plecta::th {\n    variable sizes {m11_w 15}\n}\n"]
    refused no_cells $path {has no cells section}
} refused

# ---------------------------------------------------------------- table checks

test table_accepted {the table passes its own checks} {
    table_error {}
} accepted

test unused_net {a listed net that no instance uses is refused} {
    table_error {lappend side_nets spare_S}
} {net spare_p is listed but no instance uses it}

test unlisted_net {a pin on a net that is not listed is refused} {
    table_error {set side_devices [string map {{g  vdd           s  m8_pull_S} {g  bias_S        s  m8_pull_S}} $side_devices]}
} {xm7_p: pin g is on bias_p, which is not a net of the block}

test floating_gate {a gate on a net that nothing drives is refused} {
    table_error {
        lappend side_nets bias_S
        set side_devices [string map {{g  vdd           s  m8_pull_S} {g  bias_S        s  m8_pull_S}} $side_devices]
    }
} {xm7_p: gate g is on bias_p, which no port, drain or source drives}

test pin_missing {a table row without one of its symbol's pins is refused} {
    table_error {set side_devices [string map {{s  vss                b vss} {s  vss}} $side_devices]}
} {xm4_p: the symbol of plecta_nsw_w2_l0p15_f1_d1_none has pins {b d g s}, the table {d g s}}

# ---------------------------------------------------------------- library instances

# Every cell that the sizes name is a library instance of its own: the
# Makefile draws it with the same generator call, and plecta_prims signs
# it off.
proc sizes_cells {path} {
    set reader [interp create]
    $reader eval [list source $path]
    set section [$reader eval {set plecta::th::cells}]
    interp delete $reader
    set cells [dict create]
    foreach line [split $section \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lassign [lindex $line 0] devices count cell width height script arguments
        dict set cells $cell [concat $script $arguments]
    }
    return $cells
}

test library_instances {the sizes' cells are Makefile instances with the same call and plecta_prims cells} {
    set makefile [read_text [file join $root Makefile]]
    set config   [read_text [file join $root signoff plecta_prims.toml]]
    set report {}
    dict for {cell call} [sizes_cells $committed] {
        if {![regexp -line "^${cell}_ARGS\\s*:=\\s*(.*)\$" $makefile -> args]} {
            lappend report "$cell: no ARGS in the Makefile"
        } elseif {[string trim $args] ne $call && ![string match "*2x2*" $cell]} {
            lappend report "$cell: Makefile draws '[string trim $args]', the sizes '$call'"
        }
        if {[string first "\"$cell\"" $config] < 0} {
            lappend report "$cell: not a cell of plecta_prims.toml"
        }
    }
    set report
} {}

test makefile_cells_signed_off {every cell that the Makefile can draw is drawn once and is a cell of plecta_prims} {
    set makefile [read_text [file join $root Makefile]]
    set config   [read_text [file join $root signoff plecta_prims.toml]]
    set report {}
    set cells [regexp -all -line -inline {^(plecta_\S+)_ARGS\s*:=} $makefile]
    foreach {- cell} $cells {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            lappend report "$cell: ARGS given more than once"
        }
        if {[string first "\"$cell\"" $config] < 0} {
            lappend report "$cell: not a cell of plecta_prims.toml"
        }
    }
    lsort -unique $report
} {}

cleanupTests
