#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# th_grid.tcl   the track-and-hold's full-grid table for its datasheet
# ----------------------------------------------------------------------
#
# Usage: tclsh doc/th_grid.tcl VALUES LIMITS RUN OUT
#
# VALUES is spec/values.csv of a run of plecta_th_pvt.toml, LIMITS its
# limits file, RUN the words that name the run and OUT the table to write
# (doc/plecta_th_grid.rst). The typical value is the worst at tt and
# 1.8 V, at 27 C or, for a row judged elsewhere only, at the temperature
# nearest it. Exits 2 and writes nothing on any input it can't use.

namespace eval grid {
    variable header {row where value unit netlist}
    variable typical_corner tt
    variable typical_vdd    1.8
    variable typical_temp   27.0
}

# ---------------------------------------------------------------- reading

proc grid::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# A decimal number such as -64, 0.3, 1.5e-3. Tcl's own test also takes
# hex, Inf and NaN, and expr reads a leading zero as octal.
proc grid::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [scan $text %g]
    if {!(abs($value) < 1e300)} { error "$where: '$text' is not a finite number" }
    return $value
}

# The fields of one CSV line: plain fields, or fields in double quotes in
# which "" stands for one quote.
proc grid::csv_fields {line where} {
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(.*)$} $rest -> field rest]} {
                error "$where: unclosed quote"
            }
            lappend fields [string map {\"\" \"} $field]
        } else {
            regexp {^([^,"]*)(.*)$} $rest -> field rest
            lappend fields $field
        }
        if {$rest eq ""} { break }
        if {[string index $rest 0] ne ","} { error "$where: garbled field" }
        set rest [string range $rest 1 end]
    }
    return $fields
}

# The values file as a list of dicts with row, where, value and unit.
proc grid::read_values {path} {
    variable header
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[csv_fields [string trimright [lindex $lines 0] \r] "$path:1"] ne $header} {
        error "$path: the first line is not '[join $header ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} { error "$path:$number: empty line" }
        set fields [csv_fields $line "$path:$number"]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields row where value unit
        lappend values [dict create row $row where $where unit $unit \
            value [number $value "$path:$number"]]
    }
    if {[llength $values] == 0} { error "$path holds no value" }
    return $values
}

# A TOML string or number of the limits file.
proc grid::scalar {text where} {
    if {[regexp {^"([^"]*)"$} $text -> inner]} { return $inner }
    return [number $text $where]
}

# The corners (name -> temp, vdd) and rows (name, unit, about, max, min,
# stretch) of a limits file, in the file's order. Tables other than
# [[corner]] and [[spec]] and keys other than these are passed over.
proc grid::read_limits {path} {
    set corners [dict create]
    set rows {}
    set table ""
    set entry {}
    set number 0
    foreach line [concat [split [slurp $path] \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?([A-Za-z_]+)\]\]?$} $line -> next]} {
            if {$table eq "corner"} {
                foreach key {name temp vdd} {
                    if {![dict exists $entry $key]} { error "$path: a corner has no $key" }
                }
                dict set corners [dict get $entry name] \
                    [dict create temp [dict get $entry temp] vdd [dict get $entry vdd]]
            } elseif {$table eq "spec"} {
                foreach key {name unit} {
                    if {![dict exists $entry $key]} { error "$path: a row has no $key" }
                }
                if {![dict exists $entry max] && ![dict exists $entry min]} {
                    error "$path: row [dict get $entry name] has no limit"
                }
                lappend rows $entry
            }
            set table $next
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key text]} {
            if {$table in {corner spec}} { error "$path:$number: unreadable line '$line'" }
            continue
        }
        if {$table eq "corner" && $key in {name temp vdd}} {
            dict set entry $key [scalar $text "$path:$number"]
        } elseif {$table eq "spec" && $key in {name unit about}} {
            if {![regexp {^"([^"]*)"$} $text -> inner]} { error "$path:$number: $key is not a string" }
            dict set entry $key $inner
        } elseif {$table eq "spec" && $key in {max min}} {
            dict set entry $key [number $text "$path:$number"]
        } elseif {$table eq "spec" && $key eq "stretch"} {
            if {$text ni {true false}} { error "$path:$number: stretch is not true or false" }
            dict set entry stretch [expr {$text eq "true"}]
        }
    }
    if {[dict size $corners] == 0} { error "$path holds no corner" }
    if {[llength $rows] == 0} { error "$path holds no row" }
    return [list $corners $rows]
}

# ---------------------------------------------------------------- judging

# The point of a value: its corner, temperature and supply, with the
# corner's own where the value names none, and what follows a comma (the
# samples). An empty corner is a value off the grid (the area).
proc grid::point {where corners} {
    if {![regexp {^([^ ,]+)(.*)$} $where -> corner rest]} { error "empty where" }
    if {![dict exists $corners $corner]} {
        if {[string match "the bounding box*" $where]} {
            return [dict create corner "" temp "" vdd "" note $where]
        }
        error "'$where' names no corner of the limits"
    }
    set temp [dict get $corners $corner temp]
    set vdd  [dict get $corners $corner vdd]
    set note ""
    if {[regexp {temp=(\S+?)(,|\s|$)} $rest -> text]} { set temp [number $text "'$where'"] }
    if {[regexp {vdd=(\S+?)(,|\s|$)} $rest -> text]} { set vdd [number $text "'$where'"] }
    regexp {,\s*(.*)$} $rest -> note
    return [dict create corner $corner temp $temp vdd $vdd note $note]
}

# Margin of a value to a row's limits: positive inside, negative outside.
proc grid::margin {row value} {
    set margins {}
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    return [tcl::mathfunc::min {*}$margins]
}

# The entry of least margin; the first of equal ones.
proc grid::worst {row entries} {
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[margin $row [dict get $entry value]] < [margin $row [dict get $best value]]} {
            set best $entry
        }
    }
    return $best
}

# The worst value at tt and 1.8 V, at the temperature nearest 27 C.
proc grid::typical {row entries} {
    variable typical_corner
    variable typical_vdd
    variable typical_temp
    set candidates {}
    foreach entry $entries {
        if {[dict get $entry point corner] eq $typical_corner
            && abs([dict get $entry point vdd] - $typical_vdd) < 1e-9} {
            lappend candidates $entry
        }
    }
    if {[llength $candidates] == 0} {
        error "row [dict get $row name] has no value at $typical_corner, $typical_vdd V"
    }
    set nearest {}
    foreach entry $candidates {
        set distance [expr {abs([dict get $entry point temp] - $typical_temp)}]
        if {$nearest eq "" || $distance < $nearest} { set nearest $distance }
    }
    set at {}
    foreach entry $candidates {
        if {abs([dict get $entry point temp] - $typical_temp) == $nearest} { lappend at $entry }
    }
    return [worst $row $at]
}

# One table line's fields for a row.
proc grid::judge {row values corners} {
    set entries {}
    foreach entry $values {
        if {[dict get $entry row] ne [dict get $row name]} { continue }
        if {[dict get $entry unit] ne [dict get $row unit]} {
            error "row [dict get $row name]: unit '[dict get $entry unit]', not '[dict get $row unit]'"
        }
        dict set entry point [point [dict get $entry where] $corners]
        lappend entries $entry
    }
    if {[llength $entries] == 0} { error "row [dict get $row name] has no value" }

    set numbers {}
    set met 1
    foreach entry $entries {
        lappend numbers [dict get $entry value]
        if {[margin $row [dict get $entry value]] < 0} { set met 0 }
    }
    set worst [worst $row $entries]
    if {[dict get $worst point corner] eq ""} {
        set typical [dict get $worst value]
    } else {
        set typical [dict get [typical $row $entries] value]
    }
    set status [expr {$met ? "met" : "missed"}]
    if {[dict exists $row stretch] && [dict get $row stretch]} { append status " (stretch)" }
    return [dict create \
        least    [tcl::mathfunc::min {*}$numbers] \
        typical  $typical \
        greatest [tcl::mathfunc::max {*}$numbers] \
        worst    [dict get $worst value] \
        at       [place [dict get $worst point]] \
        count    [llength $entries] \
        status   $status]
}

proc grid::place {point} {
    if {[dict get $point corner] eq ""} { return [dict get $point note] }
    set text "[dict get $point corner], [format %g [dict get $point temp]] °C, [format %g [dict get $point vdd]] V"
    if {[dict get $point note] ne ""} { append text ", [dict get $point note]" }
    return $text
}

proc grid::limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [format %g [dict get $row min]]" }
    if {[dict exists $row max]} { lappend parts "at most [format %g [dict get $row max]]" }
    return [join $parts ", "]
}

# ---------------------------------------------------------------- writing

proc grid::table {values_path limits_path run} {
    set values [read_values $values_path]
    lassign [read_limits $limits_path] corners rows
    set lines [list \
        ".. generated by doc/th_grid.tcl from $values_path and $limits_path; do not edit" \
        "" \
        "Over the full grid, from $run ([llength $values] values of $values_path):" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Row" \
        "     - Limit" \
        "     - Least" \
        "     - Typical" \
        "     - Greatest" \
        "     - Worst" \
        "     - Worst point" \
        "     - Values" \
        "     - Status"]
    foreach row $rows {
        set line [judge $row $values $corners]
        foreach text [list \
            "   * - [dict get $row name] ([dict get $row unit])" \
            "     - [limit $row]" \
            "     - [format %.5g [dict get $line least]]" \
            "     - [format %.5g [dict get $line typical]]" \
            "     - [format %.5g [dict get $line greatest]]" \
            "     - [format %.5g [dict get $line worst]]" \
            "     - [dict get $line at]" \
            "     - [dict get $line count]" \
            "     - [dict get $line status]"] {
            lappend lines $text
        }
    }
    return "[join $lines \n]\n"
}

proc grid::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh doc/th_grid.tcl VALUES LIMITS RUN OUT"
        return 2
    }
    lassign $arguments values_path limits_path run out
    if {[catch {table $values_path $limits_path $run} text]} {
        puts stderr "th_grid: $text"
        return 2
    }
    set handle [open $out w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    puts "th_grid: wrote $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [grid::main $argv]
}
