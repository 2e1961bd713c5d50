#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# stress_deck.tcl   writes the stress bench from the block netlist
# ----------------------------------------------------------------------
#
# Usage: tclsh benches/stress_deck.tcl NETLIST OUT [VIEWS ...]
#
# Flattens the block's subcircuit down to the kit's MOS devices, maps each
# terminal to a net of the block and writes an ngspice deck that powers the
# block up twice and prints the largest terminal difference over VDD and
# the largest junction forward bias.

# ---------------------------------------------------------------- settings

set block    plecta_th
set ports    {vinp vinn voutp voutn clk vdd vss}
set kinds    {sky130_fd_pr__nfet_01v8 n sky130_fd_pr__pfet_01v8 p}
set passives {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__res_xhigh_po}

# ---------------------------------------------------------------- reading

proc fail {message} {
    puts stderr "stress_deck: $message"
    exit 1
}

# Subcircuits of a SPICE file: name -> {ports lines}. Continuation lines
# are joined and comments dropped.
proc read_subcircuits {path} {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { fail "$path: continuation without a line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set found [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} { fail "$path: .subckt $current has no .ends" }
                set current [lindex $words 1]
                set body {}
                set formal [lrange $words 2 end]
            }
            .ends {
                if {$current eq ""} { fail "$path: .ends without .subckt" }
                dict set found $current [list $formal $body]
                set current ""
            }
            .* { }
            default {
                if {$current ne ""} { lappend body $words }
            }
        }
    }
    if {$current ne ""} { fail "$path: .subckt $current has no .ends" }
    return $found
}

# ---------------------------------------------------------------- flattening

# Appends {kind d g s b} for every MOS below the instance of cell whose
# formal ports map to the nets in binding.
proc flatten {cell binding depth} {
    global library kinds passives
    if {$depth > 8} { fail "subcircuits nest deeper than 8 at $cell" }
    if {![dict exists $library $cell]} { fail "no subcircuit for $cell" }
    lassign [dict get $library $cell] formal body
    set devices {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            fail "$cell: element $name is not a subcircuit instance"
        }
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set nets [lmap node $nodes {
            if {[dict exists $binding $node]} {
                dict get $binding $node
            } else {
                fail "$cell: $name uses $node, which is not a port of $cell"
            }
        }]
        if {[dict exists $kinds $model]} {
            if {[llength $nets] != 4} { fail "$cell: $name has [llength $nets] terminals" }
            lappend devices [list [dict get $kinds $model] {*}$nets]
        } elseif {$model in $passives} {
            continue
        } else {
            if {![dict exists $library $model]} { fail "$cell: $name is an unknown $model" }
            set inner [lindex [dict get $library $model] 0]
            if {[llength $inner] != [llength $nets]} {
                fail "$cell: $name gives [llength $nets] nets to $model's [llength $inner] ports"
            }
            set map [dict create]
            foreach port $inner net $nets { dict set map $port $net }
            lappend devices {*}[flatten $model $map [expr {$depth + 1}]]
        }
    }
    return $devices
}

# Internal nets of the block keep their own names, so they map to
# themselves; only the top cell's own nets can be named.
proc top_binding {cell} {
    global library
    set binding [dict create]
    lassign [dict get $library $cell] formal body
    foreach words $body {
        foreach word [lrange $words 1 end-1] {
            if {[string first = $word] >= 0} { break }
            dict set binding $word $word
        }
    }
    return $binding
}

# ---------------------------------------------------------------- deck

proc probe {net} {
    global ports
    if {$net eq "vss" || $net eq "0"} { return "0" }
    if {$net in $ports} { return "v($net)" }
    return "v(xdut.$net)"
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/stress_deck.tcl NETLIST OUT \[VIEWS ...\]"
    exit 1
}
lassign $argv netlist out
set library [dict create]
foreach path [concat [list $netlist] [lrange $argv 2 end]] {
    set library [dict merge $library [read_subcircuits $path]]
}
if {![dict exists $library $block]} { fail "$netlist holds no subcircuit $block" }
if {[lindex [dict get $library $block] 0] ne $ports} {
    fail "$block has ports [lindex [dict get $library $block] 0], expected $ports"
}

# One entry a terminal set; the fingers of one device share it.
set devices [lsort -unique [flatten $block [top_binding $block] 0]]
if {[llength $devices] == 0} { fail "$block holds no MOS device" }

set terms {}
set junctions {}
foreach device $devices {
    lassign $device kind d g s b
    foreach {a c} [list $g $s $g $d $d $s] {
        if {$a ne $c} { lappend terms "abs([probe $a]-[probe $c])" }
    }
    foreach node [list $d $s] {
        if {$node eq $b} { continue }
        if {$kind eq "n"} {
            lappend junctions "[probe $b]-[probe $node]"
        } else {
            lappend junctions "[probe $node]-[probe $b]"
        }
    }
}
set terms     [lsort -unique $terms]
set junctions [lsort -unique $junctions]

set text "* stress.sp   terminal stress and junction bias from power-up\n"
append text "* generated by benches/stress_deck.tcl from the block's netlist; do not edit\n"
append text "* [llength $devices] device terminal sets, [llength $terms] differences,\
    [llength $junctions] junctions\n"
append text {.param fin = 4.53125e6
.param vcm = 0.9
.param amp = 0.3
.param ramp = 1u
.param start = 1.5u
.param clkhigh = 0
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
vck ck 0 pulse(0 {vdd} {start} 1n 1n 44n 100n)
bclk clk 0 v = max(v(ck), clkhigh * v(vdd) * (time < start + 1n ? 1 : 0))
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp} {fin} 0 0 0)
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
.control
set num_threads=1
* KLU stopped the clk-low ramp at ss, 125 C, 1.8 V (timestep too small at
* the first falling edge); the default solver runs every grid point.
option sparse
}
foreach run {low high} value {0 1} {
    if {$run eq "high"} {
        append text "alterparam clkhigh = 1\nreset\n"
    }
    append text "tran 50p 3.3u\n"
    append text "let supply = v(vdd)\[length(v(vdd)) - 1\]\n"
    append text "let worst_$run = 0\n"
    foreach term $terms {
        append text "let worst_$run = max(worst_$run, vecmax($term))\n"
    }
    append text "let bias_$run = -1\n"
    foreach junction $junctions {
        append text "let bias_$run = max(bias_$run, vecmax($junction))\n"
    }
    append text "let stress_$run = worst_$run / supply\n"
    append text "set stress_$run = \"$&stress_$run\"\nset bias_$run = \"$&bias_$run\"\n"
    append text "echo \"clk held $run: stress $&stress_$run, junction $&bias_$run\"\n"
}
append text {let stress_ratio = max($stress_low, $stress_high)
let junction_v = max($bias_low, $bias_high)
echo "stress_ratio = $&stress_ratio"
echo "junction_v = $&junction_v"
.endc
.end
}

if {[catch {open $out w} handle]} { fail "can't write $out" }
puts -nonewline $handle $text
close $handle
puts "stress_deck: [llength $devices] devices, [llength $terms] differences,\
    [llength $junctions] junctions in $out"
