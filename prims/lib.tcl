# ----------------------------------------------------------------------
# lib.tcl   shared drawing procedures of the primitive generators
# ----------------------------------------------------------------------

namespace eval plecta {
    variable root      [pwd]
    variable generator ""
    variable written   {}
    variable kits      {sky130A}
    variable rings     {}
    variable sites     {}
    variable placed    {}
}

# ---------------------------------------------------------------- errors

proc plecta::fail {message} {
    return -code error -errorcode {PLECTA USAGE} $message
}

# Runs a generator's body. Any error removes the files written so far
# and exits 1, because Magic itself would drop to its prompt and exit 0.
proc plecta::main {body} {
    variable generator
    variable written
    set generator [file tail [info script]]
    if {[catch {uplevel 1 $body} message options]} {
        foreach path $written { file delete -force $path }
        if {[lindex [dict get $options -errorcode] 0] ne "PLECTA"} {
            append message "\n[dict get $options -errorinfo]"
        }
        puts stderr "$generator: error: $message"
        exit 1
    }
    exit 0
}

# ---------------------------------------------------------------- parameters

# Words after the generator's own path on Magic's command line.
proc plecta::arguments {} {
    set index [lsearch -exact $::argv [info script]]
    if {$index < 0} {
        set index [lsearch -glob $::argv *[file tail [info script]]]
    }
    if {$index < 0} {
        plecta::fail "can't find the generator [info script] on the command line"
    }
    return [lrange $::argv [expr {$index + 1}] end]
}

# Parses key=value words against a table of rows
#   name kind default minimum maximum
# where kind is real, int or a list of allowed words, and an empty
# default makes the key required. Returns a dict of checked values.
proc plecta::parameters {table {words {}}} {
    variable kits
    if {[llength [info level 0]] < 3} { set words [plecta::arguments] }
    lappend table kit word sky130A {} {}

    set given [dict create]
    foreach word $words {
        if {![regexp {^([a-z][a-z0-9_]*)=(.*)$} $word -> key value]} {
            plecta::fail "garbled parameter '$word' (expected key=value)"
        }
        if {[dict exists $given $key]} {
            plecta::fail "parameter $key given twice"
        }
        dict set given $key $value
    }

    set known [dict create]
    foreach {name kind default minimum maximum} $table {
        dict set known $name [list $kind $default $minimum $maximum]
    }
    foreach key [dict keys $given] {
        if {![dict exists $known $key]} {
            plecta::fail "unknown parameter '$key' (known: [join [dict keys $known] {, }])"
        }
    }

    set values [dict create]
    dict for {name row} $known {
        lassign $row kind default minimum maximum
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {$default ne ""} {
            set value $default
        } else {
            plecta::fail "missing parameter '$name'"
        }
        dict set values $name [plecta::check_value $name $kind $value $minimum $maximum]
    }

    if {[dict get $values kit] ni $kits} {
        plecta::fail "kit '[dict get $values kit]' is not supported (Plecta draws for [join $kits {, }])"
    }
    if {[info commands tech] ne "" && [tech name] ne [dict get $values kit]} {
        plecta::fail "Magic has technology '[tech name]' loaded, not [dict get $values kit]; start it with the kit's magicrc"
    }
    return $values
}

proc plecta::check_value {name kind value minimum maximum} {
    switch -- $kind {
        word {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                plecta::fail "parameter $name = '$value' is not a name"
            }
            return $value
        }
        real {
            if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
                plecta::fail "parameter $name = '$value' is not a number"
            }
            set value [expr {double($value)}]
        }
        int {
            if {![string is entier -strict $value] || ![regexp {^[-+]?[0-9]+$} $value]} {
                plecta::fail "parameter $name = '$value' is not an integer"
            }
            set value [expr {$value + 0}]
        }
        default {
            if {$value ni $kind} {
                plecta::fail "parameter $name = '$value' is not one of: [join $kind {, }]"
            }
            return $value
        }
    }
    if {$minimum ne "" && $value < $minimum} {
        plecta::fail "parameter $name = $value is below its limit $minimum"
    }
    if {$maximum ne "" && $value > $maximum} {
        plecta::fail "parameter $name = $value is above its limit $maximum"
    }
    return $value
}

# ---------------------------------------------------------------- naming

# A number as a cell-name token, in its shortest exact form with p for
# the point: 10 -> 10, 0.15 -> 0p15, 0.12345 -> 0p12345. With point set,
# a whole number keeps one decimal (1.0 -> 1p0).
proc plecta::token {value {point 0}} {
    set text [expr {double($value)}]
    if {[string match *e* $text]} {
        set text [string trimright [format %.12f $text] 0]
        if {[string index $text end] eq "."} { append text 0 }
    }
    if {!$point} { regsub {\.0$} $text {} text }
    return [string map {. p - m} $text]
}

# ---------------------------------------------------------------- kit model

# The MiM relations are the sizing package's (sizing/sampling.tcl); these
# wrappers give them in pF and turn their errors into generator errors.
lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizing]
package require plecta::sizing

proc plecta::model_parameter {name {corner nom}} {
    if {[catch {plecta::sizing::mim_parameter $name $corner} value]} {
        plecta::fail $value
    }
    return $value
}

# Drawn side (um, on the 0.01 um grid) of a square cap_mim_m3_1 of the
# given capacitance (pF), from C = ca·(w + dw)·(l + dw).
proc plecta::mim_side {capacitance} {
    if {[catch {plecta::sizing::mim_side -capacitance_f [expr {$capacitance * 1e-12}]} side]} {
        plecta::fail $side
    }
    return $side
}

# Capacitance in pF of a drawn cap_mim_m3_1 at the nominal model.
proc plecta::mim_capacitance {width length} {
    if {[catch {plecta::sizing::mim_capacitance -width_um $width -length_um $length} value]} {
        plecta::fail $value
    }
    return [expr {$value * 1e12}]
}

# ---------------------------------------------------------------- drawing

# Boxes are given in um. Magic's sky130 scale makes bare numbers
# half-lambda units, so every coordinate carries its unit.
proc plecta::rect {x1 y1 x2 y2} {
    magic::box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc plecta::paint {layer x1 y1 x2 y2} {
    plecta::rect $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Places a kit device through Magic's own generator at (x, y), its
# lower left corner, and returns the use name. The box is set at the
# target first, because Magic refuses a second generated use dropped on
# an exact copy of the first and goes on without it.
proc plecta::device {device use x y args} {
    select clear
    plecta::rect $x $y $x $y
    magic::gencell sky130::$device $use {*}$args
    select cell $use
    set corner [magic::box values]
    move [format %.3fum [expr {$x - [lindex $corner 0] * 0.005}]] \
         [format %.3fum [expr {$y - [lindex $corner 1] * 0.005}]]
    select clear
    return $use
}

# Bounding box of a use in um.
proc plecta::bounds {use} {
    select cell $use
    set values [magic::box values]
    select clear
    return [lmap value $values { expr {$value * 0.005} }]
}

# A port on a plain metal patch in the top cell. The patch is painted
# here because a label over a contact can attach to the via layer.
proc plecta::port {name layer x1 y1 x2 y2 index {direction inout}} {
    plecta::paint $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port $name make $index
    magic::port $name class $direction
}

# ---------------------------------------------------------------- views

proc plecta::record {path} {
    variable written
    lappend written $path
    return $path
}

proc plecta::write_text {path text} {
    file mkdir [file dirname $path]
    plecta::record $path
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# Writes every view of the top cell: the layout (.mag with its generated
# subcells, and GDS), the LEF abstract, the SPICE subcircuit and the
# xschem symbol. Ports is a list of {name direction}; devices holds the
# subcircuit's body lines.
proc plecta::write_views {cell ports devices description} {
    variable root
    variable generator
    variable placed
    set build [file join $root build]
    foreach folder {mag gds lef spice sym} { file mkdir [file join $build $folder] }

    # layout
    set here [pwd]
    cd [file join $build mag]
    foreach child [cellname list children $cell] {
        if {$child in $placed} { continue }
        load $child
        plecta::record [file join $build mag $child.mag]
        save $child
    }
    load $cell
    plecta::declare
    plecta::record [file join $build mag $cell.mag]
    save $cell
    cd $here
    select top cell
    gds write [plecta::record [file join $build gds $cell.gds]]

    # abstract
    set lef [plecta::record [file join $build lef $cell.lef]]
    lef write $lef
    plecta::stamp_lef $lef $cell

    # schematic
    set names [lmap port $ports { lindex $port 0 }]
    set text "* $cell.spice   generated by prims/$generator\n"
    append text "\n.subckt $cell [join $names]\n"
    foreach line $devices { append text "$line\n" }
    append text ".ends $cell\n"
    plecta::write_text [file join $build spice $cell.spice] $text

    # symbol
    plecta::write_text [file join $build sym $cell.sym] \
        [plecta::symbol $cell $ports $description]
}

# Dummy sites of an array, each the centre {x y} in um of a site that
# must hold a dummy unit.
proc plecta::dummy_sites {centres} {
    variable sites
    foreach centre $centres {
        lappend sites [lmap value $centre { format %.3f $value }]
    }
}

# Rings and dummy sites are written as properties of the top cell, so
# checks/ring_check.tcl can tell what the layout was meant to hold.
proc plecta::declare {} {
    variable rings
    variable sites
    if {[llength $rings] > 0} {
        property plecta_rings $rings
    }
    if {[llength $sites] > 0} {
        property plecta_dummy_sites $sites
    }
}

# Magic's LEF has no generator line; one is put after the header.
proc plecta::stamp_lef {path cell} {
    variable generator
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set text "# $cell.lef   generated by prims/$generator\n$text"
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

# An xschem symbol: inputs on the left, the rest on the right, pins on
# a 20-unit pitch. Pin boxes are written in port order, which xschem
# takes for @pinlist, so the instance line matches the subcircuit.
# The symbol is a primitive, so xschem writes the instance line and leaves
# the subcircuit to the cell's SPICE view; as a subcircuit it would write
# an empty one of the same name.
proc plecta::symbol {cell ports description} {
    variable generator
    set rows(left)  0
    set rows(right) 0
    foreach port $ports {
        set side [expr {[lindex $port 1] eq "input" ? "left" : "right"}]
        incr rows($side)
    }
    set height [expr {20 * max($rows(left), $rows(right), 1) + 20}]
    set top    [expr {-$height / 2}]

    set text "v {xschem version=3.4.5 file_version=1.2 generator=prims/$generator}\n"
    append text "G {}\nK {type=primitive\nformat=\"@name @pinlist @symname\"\n"
    append text "template=\"name=x1\"\n"
    append text "description=\"$description\"\n}\nV {}\nS {}\nE {}\n"
    append text "B 4 -80 $top 80 [expr {-$top}] {}\n"

    set next(left)  [expr {$top + 20}]
    set next(right) [expr {$top + 20}]
    foreach port $ports {
        lassign $port name direction
        set side [expr {$direction eq "input" ? "left" : "right"}]
        set y $next($side)
        incr next($side) 20
        if {$side eq "left"} {
            append text "L 4 -100 $y -80 $y {}\n"
            append text "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$name dir=in}\n"
            append text "T {$name} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set pin [expr {$direction eq "output" ? "out" : "inout"}]
            append text "L 4 80 $y 100 $y {}\n"
            append text "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$name dir=$pin}\n"
            append text "T {$name} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} 0 [expr {$top - 20}] 0 0 0.3 0.3 {hcenter=true}\n"
    append text "T {@name} 0 [expr {-$top + 5}] 0 0 0.2 0.2 {hcenter=true}\n"
    return $text
}

# ---------------------------------------------------------------- generated devices

proc plecta::on_grid {value grid} {
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

# A device parameter as the kit's generators take it, without trailing
# zeros.
proc plecta::number {value} {
    set text [string trimright [format %.4f $value] 0]
    return [string trimright $text .]
}

# Bounding box (um) of one layer of a cell, from the lower left corner
# of the cell's own bounding box, optionally clipped to a region.
proc plecta::layer_box {cell layer {region {}}} {
    load $cell
    select top cell
    lassign [magic::box values] left bottom
    if {$region ne ""} {
        lassign $region x1 y1 x2 y2
        plecta::rect [expr {$left / 200.0 + $x1}] [expr {$bottom / 200.0 + $y1}] \
            [expr {$left / 200.0 + $x2}] [expr {$bottom / 200.0 + $y2}]
    }
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        plecta::fail "no $layer found in the generated device $cell"
    }
    lassign $found x1 y1 x2 y2
    return [list [expr {($x1 - $left) / 200.0}] [expr {($y1 - $bottom) / 200.0}] \
                 [expr {($x2 - $left) / 200.0}] [expr {($y2 - $bottom) / 200.0}]]
}

# Diffusion, source and drain strips and gate pad of a generated
# transistor finger, all in um from the finger's lower left corner.
proc plecta::fet_shape {cell diffusion} {
    set diff [plecta::layer_box $cell $diffusion]
    lassign $diff x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set left   [plecta::layer_box $cell metal1 [list $x1 $y1 $middle $y2]]
    set right  [plecta::layer_box $cell metal1 [list $middle $y1 $x2 $y2]]
    set pad    [plecta::layer_box $cell metal1 [list $x1 [expr {$y2 + 0.01}] $x2 [expr {$y2 + 2.0}]]]
    return [dict create diff $diff left $left right $right pad $pad]
}

# Finger width of a device of total width w in the given fingers, with
# its length, checked against the kit's 0.42 um minimum and the grid.
proc plecta::finger_width {w fingers l grid} {
    set finger_w [expr {$w / $fingers}]
    if {$finger_w < 0.42 - 1e-9} {
        plecta::fail "w/fingers = [plecta::number $finger_w] um is below the 0.42 um minimum finger width"
    }
    if {![plecta::on_grid $finger_w $grid]} {
        plecta::fail "w/fingers = [format %.6g $finger_w] um is not on the $grid um grid"
    }
    if {![plecta::on_grid $l $grid]} {
        plecta::fail "l = $l um is not on the $grid um grid"
    }
    return $finger_w
}

# Source and drain junctions of one finger as the kit's schematics give
# them, 0.29 um of diffusion beyond the gate, so schematic benches see the
# junction diodes and capacitances. LVS drops these properties.
proc plecta::junctions {finger_w} {
    set area      [plecta::number [expr {$finger_w * 0.29}]]
    set perimeter [plecta::number [expr {2.0 * ($finger_w + 0.29)}]]
    return "AD=$area AS=$area PD=$perimeter PS=$perimeter"
}

# A port patch of the given width centred on x, as x1 y1 x2 y2.
proc plecta::patch {x y1 y2 width} {
    return [list [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2]
}

# Centre (um, top cell) of a finger's left or right source/drain strip.
proc plecta::strip_centre {shape x side} {
    lassign [dict get $shape $side] x1 y1 x2 y2
    return [expr {$x + ($x1 + $x2) / 2.0}]
}

# ---------------------------------------------------------------- ring cells

# Parameters of a ring cell. A bare ring takes its inner box w by h on
# the 0.005 um grid; a ring around a content cell takes the box from the
# content. The ring width is on the 0.01 um grid, so its contacts stay
# centred.
proc plecta::ring_parameters {} {
    set words [plecta::arguments]
    set rows {
        ring     real  0.41  0.41  2.0
        content  word  none  {}    {}
    }
    if {[lsearch -regexp $words {^content=(?!none$)}] < 0} {
        set rows [concat {w real "" 1.0 500 h real "" 1.0 500} $rows]
    } elseif {[lsearch -regexp $words {^[wh]=}] >= 0} {
        plecta::fail "w and h follow from the content cell; give either content or w and h"
    }
    set values [plecta::parameters $rows $words]

    foreach name {w h} {
        if {[dict exists $values $name] && ![plecta::on_grid [dict get $values $name] 0.005]} {
            plecta::fail "$name = [dict get $values $name] um is not on the 0.005 um grid"
        }
    }
    set ring [dict get $values ring]
    if {![plecta::on_grid $ring 0.01]} {
        plecta::fail "ring = $ring um is not on the 0.01 um grid (its contacts are centred)"
    }
    return $values
}

# Name of a ring cell: the bare ring's box, or the content's name.
proc plecta::ring_name {prefix values} {
    dict with values {}
    if {$content eq "none"} {
        return [format "%s_w%s_h%s_r%s" $prefix [plecta::token $w] [plecta::token $h] [plecta::token $ring]]
    }
    regsub {^plecta_} $content {} tail
    return [format "%s_r%s_%s" $prefix [plecta::token $ring] $tail]
}

# ---------------------------------------------------------------- content cells

# Reads a primitive drawn earlier from build/mag, places it in the edit
# cell with its bounding box's lower left corner at (x, y), and returns
# its size, its ports and the taps of its own rings. Each port is
# {name layer box direction} with the box (um) where the label now
# sits. The content keeps its own views, so write_views does not save it
# again.
proc plecta::place {content x y} {
    variable root
    variable placed
    set folder [file join $root build mag]
    if {![file readable [file join $folder $content.mag]]} {
        plecta::fail "content cell $content has no layout in build/mag (draw it first)"
    }
    addpath $folder
    set top [cellname list self]

    # ports and rings of the content
    load $content
    select top cell
    lassign [magic::box values] left bottom right upper
    set ports {}
    for {set index [magic::port first]} {$index >= 0} {set index [magic::port $index next]} {
        set name [magic::port $index name]
        findlabel $name
        set box [lmap value [magic::box values] { expr {$value * 0.005} }]
        select clear
        select area label
        set layer [lindex [lindex [what -list] 1 0] 1]
        select clear
        lappend ports [list $name $layer $box [magic::port $index class]]
    }
    if {[llength $ports] == 0} {
        plecta::fail "content cell $content has no ports"
    }
    set rings [property plecta_rings]

    # placement
    load $top
    select clear
    plecta::rect $x $y $x $y
    getcell $content
    identify xcontent
    select cell xcontent
    set corner [magic::box values]
    move [format %.3fum [expr {$x - [lindex $corner 0] * 0.005}]] \
         [format %.3fum [expr {$y - [lindex $corner 1] * 0.005}]]
    select clear
    lappend placed $content

    set dx [expr {$x - $left * 0.005}]
    set dy [expr {$y - $bottom * 0.005}]
    set moved {}
    foreach port $ports {
        lassign $port name layer box direction
        lassign $box x1 y1 x2 y2
        lappend moved [list $name $layer \
            [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] \
            $direction]
    }
    return [dict create width [expr {($right - $left) * 0.005}] \
                        height [expr {($upper - $bottom) * 0.005}] ports $moved \
                        taps [lsort -unique [lmap ring $rings { lindex $ring 0 }]]]
}

# Labels the placed content's ports in the top cell and returns the
# ports left open, as {name direction}, and the content's subcircuit
# line. The content's body port (b, or sub in the resistor array) sits
# on its own tap ring, which shares a well with the outer ring when
# their taps are alike, so the body is then joined to the outer ring's
# net. Joins maps a tap layer to that net (psd sub, for a p-tap ring),
# and ring_ports are the outer ring's own port names, which no open
# content port may take. Ports are numbered from 1.
proc plecta::content_ports {content inside joins ring_ports} {
    set taps [dict get $inside taps]
    set body ""
    if {[llength $taps] == 1 && [dict exists $joins $taps]} {
        set body [dict get $joins $taps]
    }
    set open  {}
    set names {}
    set index 1
    foreach port [dict get $inside ports] {
        lassign $port name layer box direction
        if {$name in {b sub} && $body ne ""} {
            lappend names $body
            continue
        }
        if {$name in $ring_ports} {
            plecta::fail "content $content has a port $name, which is also a port of the ring"
        }
        plecta::port $name $layer {*}$box $index $direction
        incr index
        lappend names $name
        lappend open [list $name $direction]
    }
    return [list $open "Xcontent [join $names] $content"]
}

# ---------------------------------------------------------------- tap rings

# Closed tap ring of the given width around the inner box (x1 y1 x2 y2):
# tap, li and metal1 all round, contact and mcon strips down the middle.
# The side strips of contacts stop short of the top and bottom ones,
# because overlapping strips would put cuts too close at the corners.
# An n-tap ring over a deep n-well's edge is declared with well dnwell,
# so that the ring check holds it to its wells.
proc plecta::tap_ring {tap contact x1 y1 x2 y2 width {well ""}} {
    variable rings
    set ring [list $tap {*}[lmap value [list $x1 $y1 $x2 $y2 $width] { format %.3f $value }]]
    if {$well ne ""} { lappend ring $well }
    lappend rings $ring
    set outer  [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                     [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer left bottom right top
    set sides  [list \
        [list $left  $bottom $right $y1] \
        [list $left  $y2     $right $top] \
        [list $left  $y1     $x1    $y2] \
        [list $x2    $y1     $right $y2]]

    # tap, li, metal1
    foreach side $sides {
        foreach layer [list $tap locali metal1] {
            plecta::paint $layer {*}$side
        }
    }

    # contact strips
    set margin [expr {($width - 0.17) / 2.0}]
    set gap    0.2
    set strips [list \
        [list [expr {$left + $margin}] [expr {$bottom + $margin}] \
              [expr {$right - $margin}] [expr {$y1 - $margin}]] \
        [list [expr {$left + $margin}] [expr {$y2 + $margin}] \
              [expr {$right - $margin}] [expr {$top - $margin}]] \
        [list [expr {$left + $margin}] [expr {$y1 - $margin + $gap}] \
              [expr {$x1 - $margin}]   [expr {$y2 + $margin - $gap}]] \
        [list [expr {$x2 + $margin}]   [expr {$y1 - $margin + $gap}] \
              [expr {$right - $margin}] [expr {$y2 + $margin - $gap}]]]
    foreach strip $strips {
        plecta::paint $contact {*}$strip
        plecta::paint mcon     {*}$strip
    }
    return $outer
}

# P+ tap ring on the substrate. Returns its outer box.
proc plecta::ptap_ring {x1 y1 x2 y2 {width 0.41}} {
    return [plecta::tap_ring psd psc $x1 $y1 $x2 $y2 $width]
}

# N-well over the inner box and an n+ tap ring inside its edge. Returns
# the outer box of the well.
proc plecta::ntap_ring {x1 y1 x2 y2 {width 0.41}} {
    set enclosure 0.18
    set grow [expr {$width + $enclosure}]
    set well [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                   [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    plecta::paint nwell {*}$well
    plecta::tap_ring nsd nsc $x1 $y1 $x2 $y2 $width
    return $well
}
