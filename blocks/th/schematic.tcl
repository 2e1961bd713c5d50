#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# schematic.tcl   xschem schematic and symbol of plecta_th
# ----------------------------------------------------------------------
#
# Usage: tclsh blocks/th/schematic.tcl ?SIZES? ?FOLDER?
#
# Writes plecta_th.sch and plecta_th.sym into FOLDER (blocks/th) from
# the library cells that SIZES (blocks/th/sizes.tcl) names for each
# device. The connections are those of the topology and are never read
# from the sizes, so a sizing change moves only the cell names.

namespace eval plecta::schematic {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname [file dirname $here]]
    variable generator blocks/th/schematic.tcl
    variable cell      plecta_th

    # Library symbols are looked up here, in this order; the xschemrc
    # holds the same folders.
    variable symbol_folders {views/sym build/sym}

    # ------------------------------------------------------------ ports

    # Subcircuit order, which the symbol's pin boxes follow.
    variable ports {
        vinp   input
        vinn   input
        voutp  output
        voutn  output
        clk    input
        vdd    inout
        vss    inout
    }

    # ------------------------------------------------------------ nets

    # S is the side (p or n), O the other side.
    variable side_nets {
        vinS voutS pump_a_S pump_b_S boot_top_S boot_bot_S gate_S
        m8_gate_S m8_pull_S discharge_upper_S discharge_lower_S
    }
    variable shared_nets {
        clk clkb clkd pump_clk pump_clk_b pump_clk_mid vdd vss
    }

    # ------------------------------------------------------------ devices

    # Library cell of each kind: a glob on its name and what it is.
    variable kinds {
        nfet   {plecta_nsw_*_d1_*              {an nfet switch cell}}
        pfet   {plecta_psw_*_d1_*              {a pfet switch cell}}
        pair   {plecta_dnw_ring_*_nsw_*_d2_*   {a deep n-well ring around an nfet pair}}
        mim    {plecta_mim_cc_1x1_*            {a single MiM cell}}
        array  {plecta_mim_cc_2x*              {a two-group MiM array}}
    }

    # One column a side, in this order from the top.
    variable side_devices {
        M1    nfet  {d    vdd                g  pump_b_S      s  pump_a_S           b vss}
        M2    nfet  {d    vdd                g  pump_a_S      s  pump_b_S           b vss}
        C1    mim   {top1 pump_a_S           bot pump_clk}
        C2    mim   {top1 pump_b_S           bot clkb}
        C5    mim   {top1 pump_a_S           bot vss}
        C6    mim   {top1 pump_b_S           bot vss}
        M3    nfet  {d    vdd                g  pump_b_S      s  boot_top_S         b vss}
        M14   nfet  {d    vdd                g  vdd           s  boot_top_S         b vss}
        C3    mim   {top1 boot_top_S         bot boot_bot_S}
        C4    mim   {top1 boot_bot_S         bot vss}
        M4    nfet  {d    boot_bot_S         g  clkb          s  vss                b vss}
        M9    nfet  {d    boot_bot_S         g  gate_S        s  vinS               b vss}
        M5    pfet  {d    m8_gate_S          g  gate_S        s  boot_top_S         b boot_top_S}
        M7    nfet  {d    m8_gate_S          g  vdd           s  m8_pull_S          b vss}
        M6    nfet  {d    m8_pull_S          g  pump_clk      s  boot_bot_S         b vss}
        M10   nfet  {d    m8_gate_S          g  gate_S        s  boot_bot_S         b vss}
        M8    pfet  {d    gate_S             g  m8_gate_S     s  boot_top_S         b boot_top_S}
        M25   nfet  {d    gate_S             g  boot_top_S    s  discharge_upper_S  b vss}
        M13   nfet  {d    discharge_upper_S  g  vdd           s  discharge_lower_S  b vss}
        M12   nfet  {d    discharge_lower_S  g  clkb          s  vss                b vss}
        M11   pair  {d1 voutS g1 gate_S s1 vinS d2 voutS g2 vss s2 vinO n vdd p vss}
    }

    variable shared_devices {
        CS    array {top1 voutp  top2 voutn  bot vss}
        M15   nfet  {d clkb          g clk         s vss           b vss}
        M16   pfet  {d clkb          g clk         s vdd           b vdd}
        M17   nfet  {d clkd          g clkb        s vss           b vss}
        M18   pfet  {d clkd          g clkb        s vdd           b vdd}
        M19   nfet  {d pump_clk_b    g clkd        s pump_clk_mid  b vss}
        M20   nfet  {d pump_clk_mid  g clk         s vss           b vss}
        M21   pfet  {d pump_clk_b    g clk         s vdd           b vdd}
        M22   pfet  {d pump_clk_b    g clkd        s vdd           b vdd}
        M23   nfet  {d pump_clk      g pump_clk_b  s vss           b vss}
        M24   pfet  {d pump_clk      g pump_clk_b  s vdd           b vdd}
    }

    variable gate_pins   {g g1 g2}
    variable channel_pins {d s d1 s1 d2 s2}

    # ------------------------------------------------------------ drawing

    variable columns {
        ports  -700
        p      0
        middle 700
        n      1400
        clock  2300
    }
    variable titles {
        p      {side p}
        middle {sampling array and M11}
        n      {side n}
        clock  {clock generator}
    }
}

proc plecta::schematic::fail {message} {
    return -code error -errorcode {PLECTA SCHEMATIC} $message
}

# ---------------------------------------------------------------- sizes

# Library cell and instance count of every device that sizes.tcl lists.
# The file is read in an interpreter of its own.
proc plecta::schematic::read_cells {path} {
    if {![file readable $path]} {
        fail "can't read sizes file $path"
    }
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $path]} message]} {
            fail "sizes file $path does not load: $message"
        }
        if {![$reader eval {info exists plecta::th::cells}]} {
            fail "sizes file $path has no cells section"
        }
        set section [$reader eval {set plecta::th::cells}]
    } finally {
        interp delete $reader
    }

    # A row a line, each line a one-element list, with comment lines
    # between them.
    set cells [dict create]
    foreach line [split $section \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {lindex $line 0} row]} {
            fail "sizes file $path: garbled cells row '$line'"
        }
        if {[catch {llength $row} words] || $words != 7} {
            fail "sizes file $path: garbled cells row '$row'"
        }
        lassign $row devices count name
        if {![string is integer -strict $count] || $count < 0} {
            fail "sizes file $path: count '$count' of [list $devices] is not a number of instances"
        }
        if {$count == 0} { continue }
        if {![regexp {^plecta_[a-z0-9_]+$} $name]} {
            fail "sizes file $path: [join $devices /] has no cell name (row '$row')"
        }
        foreach device $devices {
            if {[dict exists $cells $device]} {
                fail "sizes file $path: $device has two cells rows"
            }
            dict set cells $device [list $name $count $devices]
        }
    }
    return $cells
}

# ---------------------------------------------------------------- symbols

proc plecta::schematic::symbol_path {name} {
    variable root
    variable symbol_folders
    foreach folder $symbol_folders {
        set path [file join $root $folder $name.sym]
        if {[file readable $path]} { return $path }
    }
    fail "no symbol $name.sym in [join $symbol_folders { or }]"
}

# Pins of a library symbol in file order, each {name x y} at the centre
# of its pin box, and the body's top and bottom.
proc plecta::schematic::symbol_pins {name} {
    set path [symbol_path $name]
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle

    set pins {}
    set body {}
    set number {-?[0-9.]+}
    foreach line [split $text \n] {
        if {[regexp "^B 4 ($number) ($number) ($number) ($number) " $line -> x1 y1 x2 y2]} {
            set body [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        } elseif {[regexp "^B 5 ($number) ($number) ($number) ($number) \\{(\[^\}\]*)\\}" $line \
                -> x1 y1 x2 y2 attributes]} {
            if {![regexp {\mname=(\S+)} $attributes -> pin]} {
                fail "$path: pin box without a name"
            }
            lappend pins [list $pin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {![llength $pins]} {
        fail "$path: no pin"
    }
    if {![llength $body]} {
        set ys [lmap pin $pins { lindex $pin 2 }]
        set body [list [expr {min(0, [tcl::mathfunc::min {*}$ys]) - 20}] \
                       [expr {[tcl::mathfunc::max {*}$ys] + 20}]]
    }
    return [list $pins $body]
}

# ---------------------------------------------------------------- instances

proc plecta::schematic::side_net {template side} {
    set other [expr {$side eq "p" ? "n" : "p"}]
    return [string map [list S $side O $other] $template]
}

proc plecta::schematic::nets {} {
    variable side_nets
    variable shared_nets
    set names $shared_nets
    foreach side {p n} {
        foreach template $side_nets { lappend names [side_net $template $side] }
    }
    return $names
}

# Every instance of the block, a dict each: name device side kind cell
# column and connections (pin to net, in table order).
proc plecta::schematic::instances {cells {source "the sizes file"}} {
    variable side_devices
    variable shared_devices
    variable kinds

    set rows {}
    foreach side {p n} {
        foreach {device kind connections} $side_devices {
            set mapped [dict create]
            dict for {pin template} $connections {
                dict set mapped $pin [side_net $template $side]
            }
            set column [expr {$kind eq "pair" ? "middle" : $side}]
            lappend rows [list $device $side $kind $column $mapped]
        }
    }
    foreach {device kind connections} $shared_devices {
        set column [expr {$kind eq "array" ? "middle" : "clock"}]
        lappend rows [list $device {} $kind $column $connections]
    }

    set missing [lsort -dictionary -unique [lmap row $rows {
        set device [lindex $row 0]
        if {[dict exists $cells $device]} { continue }
        set device
    }]]
    if {[llength $missing]} {
        fail "$source names no cell for [join $missing {, }]"
    }

    set placed [dict create]
    set result {}
    foreach row $rows {
        lassign $row device side kind column connections
        lassign [dict get $cells $device] name
        lassign [dict get $kinds $kind] pattern description
        if {![string match $pattern $name]} {
            fail "$device needs $description ($pattern), $source gives $name"
        }
        set instance x[string tolower $device][expr {$side eq "" ? "" : "_$side"}]
        dict incr placed $device
        lappend result [dict create name $instance device $device side $side kind $kind \
            cell $name column $column connections $connections]
    }

    # counts of the sizes against the table
    dict for {device entry} $cells {
        lassign $entry name count devices
        set group [lmap member $devices {
            expr {[dict exists $placed $member] ? [dict get $placed $member] : 0}
        }]
        set drawn [tcl::mathop::+ {*}$group]
        if {$drawn == 0} {
            fail "$source lists [join $devices /], which the topology does not place"
        }
        if {$drawn != $count} {
            fail "$source counts $count instances of [join $devices /], the topology places $drawn"
        }
    }
    return $result
}

# ---------------------------------------------------------------- checks

# The table against the symbols and the net list: each instance's pins
# are exactly its symbol's, each listed net is used and each used net is
# listed, and every gate is driven by an input or supply port or by a
# drain or source.
proc plecta::schematic::check {instances} {
    variable ports
    variable gate_pins
    variable channel_pins

    set listed [nets]
    set used [dict create]
    set driven [dict create]
    foreach {port direction} $ports {
        if {$direction ne "output"} { dict set driven $port port }
    }

    foreach instance $instances {
        set name [dict get $instance name]
        set connections [dict get $instance connections]
        lassign [symbol_pins [dict get $instance cell]] pins
        set symbol [lsort [lmap pin $pins { lindex $pin 0 }]]
        set table  [lsort [dict keys $connections]]
        if {$symbol ne $table} {
            fail "$name: the symbol of [dict get $instance cell] has pins {$symbol}, the table {$table}"
        }
        dict for {pin net} $connections {
            if {$net ni $listed} {
                fail "$name: pin $pin is on $net, which is not a net of the block"
            }
            dict lappend used $net $name.$pin
            if {$pin in $channel_pins} { dict set driven $net $name.$pin }
        }
    }

    foreach net $listed {
        if {![dict exists $used $net]} {
            fail "net $net is listed but no instance uses it"
        }
    }
    foreach instance $instances {
        dict for {pin net} [dict get $instance connections] {
            if {$pin in $gate_pins && ![dict exists $driven $net]} {
                fail "[dict get $instance name]: gate $pin is on $net, which no port, drain or source drives"
            }
        }
    }
}

# ---------------------------------------------------------------- schematic

proc plecta::schematic::label {x y net flip} {
    variable labels
    return "C {lab_pin.sym} $x $y 0 $flip {name=l[incr labels] sig_type=std_logic lab=$net}\n"
}

proc plecta::schematic::schematic_text {instances} {
    variable generator
    variable columns
    variable titles
    variable ports
    variable labels 0

    set text "v {xschem version=3.4.5 file_version=1.2 generator=$generator}\n"
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"

    # column titles
    dict for {column title} $titles {
        append text "T {$title} [expr {[dict get $columns $column] - 100}] -120 0 0 0.6 0.6 {}\n"
    }

    # ports
    set x [dict get $columns ports]
    set y 0
    foreach {port direction} $ports {
        set symbol [dict get {input ipin output opin inout iopin} $direction]
        append text "C {$symbol.sym} $x $y 0 0 {name=p_$port lab=$port}\n"
        incr y 40
    }

    # instances, stacked in their columns, with a label on every pin end
    set cursor [dict create]
    foreach instance $instances {
        set column [dict get $instance column]
        set x [dict get $columns $column]
        lassign [symbol_pins [dict get $instance cell]] pins body
        lassign $body top bottom
        set from [expr {[dict exists $cursor $column] ? [dict get $cursor $column] : 0}]
        set y [expr {int(ceil(($from - $top + 60) / 20.0)) * 20}]
        dict set cursor $column [expr {$y + $bottom + 40}]

        append text "C {[dict get $instance cell].sym} $x $y 0 0 {name=[dict get $instance name]}\n"
        set connections [dict get $instance connections]
        foreach pin $pins {
            lassign $pin name pin_x pin_y
            set flip [expr {$pin_x > 0}]
            append text [label [number [expr {$x + $pin_x}]] [number [expr {$y + $pin_y}]] \
                [dict get $connections $name] $flip]
        }
    }
    return $text
}

proc plecta::schematic::number {value} {
    if {$value == round($value)} { return [expr {int(round($value))}] }
    return $value
}

# ---------------------------------------------------------------- symbol

# Inputs and supplies on the left, outputs on the right, pins on a
# 20-unit pitch at x = -100 and 100.
proc plecta::schematic::symbol_text {} {
    variable generator
    variable cell
    variable ports

    set text "v {xschem version=3.4.5 file_version=1.2 generator=$generator}\n"
    append text "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
    append text "template=\"name=x1\"\n"
    append text "description=\"differential bootstrapped track-and-hold\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "B 4 -80 -60 80 60 {}\n"

    set next(left)  -40
    set next(right) -40
    foreach {port direction} $ports {
        set side [expr {$direction eq "output" ? "right" : "left"}]
        set y $next($side)
        incr next($side) 20
        set dir [dict get {input in output out inout inout} $direction]
        if {$side eq "left"} {
            append text "L 4 -100 $y -80 $y {}\n"
            append text "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$port dir=$dir}\n"
            append text "T {$port} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            append text "L 4 80 $y 100 $y {}\n"
            append text "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$port dir=$dir}\n"
            append text "T {$port} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}\n"
    append text "T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}\n"
    return $text
}

# ---------------------------------------------------------------- output

proc plecta::schematic::write_file {path text} {
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

proc plecta::schematic::main {sizes folder} {
    variable cell
    set instances [instances [read_cells $sizes] $sizes]
    check $instances
    file mkdir $folder
    write_file [file join $folder $cell.sch] [schematic_text $instances]
    write_file [file join $folder $cell.sym] [symbol_text]
    return $instances
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh blocks/th/schematic.tcl ?SIZES? ?FOLDER?"
        exit 1
    }
    set root $plecta::schematic::root
    set sizes  [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root blocks th sizes.tcl]}]
    set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root blocks th]}]
    if {[catch {plecta::schematic::main $sizes $folder} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "PLECTA"} {
            append message "\n[dict get $options -errorinfo]"
        }
        puts stderr "schematic.tcl: error: $message"
        exit 1
    }
    puts "schematic.tcl: wrote [file join $folder plecta_th.sch] and plecta_th.sym"
}
