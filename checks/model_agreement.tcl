#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model_agreement.tcl   behavioural model against the extracted block
# ----------------------------------------------------------------------

namespace eval agreement {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable corners      {tt ss_cold_low ff_hot_high}
    variable figures      {thd pedestal noise}
    variable index        {tt 0    ss_cold_low 1     ff_hot_high 2}
    variable supplies     {tt 1.8  ss_cold_low 1.62  ff_hot_high 1.98}
    variable temperatures {tt 27   ss_cold_low -40   ff_hot_high 125}
    variable noise_temp   125

    # ---------------------------------------------------------------- tolerances

    variable thd_band          3.0
    variable thd_spread        1.0
    variable pedestal_fraction 0.10
    variable pedestal_floor    0.2
    variable noise_fraction    0.05
    variable tight_reltol      1e-4

    # ---------------------------------------------------------------- runs

    # The nominal hold_step runs are read from this project's build even
    # when -block names another folder, because signoff sim writes there.
    variable parallel       2
    variable hold_step_runs build/signoff/plecta_th.sim.hold_step/spec/hold_step
}

# ---------------------------------------------------------------- reading

proc agreement::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing $path" }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

proc agreement::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Decimal numbers only. Tcl's own test also takes hex, Inf and NaN, and
# ngspice prints an empty value when a measurement fails.
proc agreement::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [scan $text %g]
    if {!(abs($value) < 1e300)} { error "$where: '$text' is not a finite number" }
    return $value
}

# Values of every line "NAME = VALUE" of a log, which must hold exactly
# count of them.
proc agreement::figure {text name count where} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} {
            lappend values [number [string trim $value] "$where: $name"]
        }
    }
    set found [llength $values]
    if {$found == 0} { error "$where prints no $name" }
    if {$found != $count} {
        error "$where prints $name $found times, not $count"
    }
    return $values
}

proc agreement::log_figure {path name {count 1}} {
    return [figure [slurp $path] $name $count $path]
}

# First line of an ngspice log that reports a failed analysis or
# command, or nothing.
proc agreement::ngspice_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\merror:|simulation\(s\) aborted|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# ---------------------------------------------------------------- decks

proc agreement::header {osdi corner temperature} {
    variable index
    variable supplies
    return [join [list \
        ".control" \
        "pre_osdi $osdi" \
        ".endc" \
        ".temp $temperature" \
        ".param vdd=[dict get $supplies $corner]" \
        ".model plecta_th_model plecta_th corner=[dict get $index $corner]" \
        ".subckt plecta_th vinp vinn voutp voutn clk vdd vss" \
        "nth vinp vinn voutp voutn clk vdd vss plecta_th_model" \
        ".ends plecta_th"] \n]
}

# The bench with the header after its title line. The block's forced
# track point names its internal nodes, so the model gets its own,
# empty, include in its place.
proc agreement::deck {bench header track} {
    set lines [split $bench \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq ""} { error "the bench has no title line" }
    set body [join [lrange $lines 1 end] \n]
    regsub -all -line {^\.include\s+\$ROOT/benches/noise_track\.inc\s*$} $body \
        [string map {\\ \\\\ & \\&} ".include $track"] body
    return "$title\n$header\n$body"
}

# The sign-off deck at a tighter reltol. ngspice reads cards after .end.
proc agreement::tight_deck {deck} {
    variable tight_reltol
    return "[string trimright $deck \n]\n.option reltol=$tight_reltol\n"
}

# ---------------------------------------------------------------- judges

# The block's THD at the bench's reltol is the reference unless the rerun
# at a tenth of it moves by more than thd_spread, which then shows the
# first figure to be a solver artefact.
proc agreement::judge_thd {model block tight} {
    variable thd_band
    variable thd_spread
    if {abs($block - $tight) > $thd_spread} {
        set basis tighter
        set reference $tight
    } else {
        set basis block
        set reference $block
    }
    set difference [expr {$model - $reference}]
    return [dict create basis $basis reference $reference difference $difference \
        tolerance $thd_band met [expr {abs($difference) <= $thd_band}]]
}

proc agreement::judge_pedestal {model block} {
    variable pedestal_fraction
    variable pedestal_floor
    set tolerance [expr {max($pedestal_fraction * abs($block), $pedestal_floor)}]
    set difference [expr {$model - $block}]
    return [dict create difference $difference tolerance $tolerance \
        met [expr {abs($difference) <= $tolerance}]]
}

# Difference and tolerance as fractions of the block's noise
proc agreement::judge_noise {model block} {
    variable noise_fraction
    if {$block <= 0} { error "block noise $block uV is not above zero" }
    set difference [expr {($model - $block) / double($block)}]
    return [dict create difference $difference tolerance $noise_fraction \
        met [expr {abs($difference) <= $noise_fraction}]]
}

# Label and share of the entry {label difference tolerance} that uses
# the largest share of its own tolerance, the first of equals.
proc agreement::worst {entries} {
    set worst ""
    set largest -1.0
    foreach entry $entries {
        lassign $entry label difference tolerance
        set share [expr {abs($difference) / double($tolerance)}]
        if {$share > $largest} {
            set largest $share
            set worst $label
        }
    }
    return [list $worst $largest]
}

# ---------------------------------------------------------------- runs

# Runs ngspice on run.sp in every folder given, limit at a time, each
# with its log in run.log. Returns each folder's exit status.
proc agreement::simulate {folders limit} {
    variable running 0
    variable statuses
    array unset statuses
    set queue $folders
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait [namespace current]::running
    }
    return [array get statuses]
}

proc agreement::start {folder} {
    variable running
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -b run.sp 2>@1] r]
    cd $here
    set log [open [file join $folder run.log] w]
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $pipe readable [list [namespace current]::drain $pipe $log $folder]
    incr running
}

proc agreement::drain {pipe log folder} {
    variable running
    variable statuses
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    close $log
    set statuses($folder) $status
    incr running -1
}

# The log of a finished run, refused when ngspice reported an error
proc agreement::run_log {folder statuses} {
    set path [file join $folder run.log]
    set text [slurp $path]
    set reason [ngspice_error $text]
    if {$reason ne ""} { error "ngspice error in $path: $reason" }
    if {![dict exists $statuses $folder]} { error "no ngspice run in $folder" }
    set status [dict get $statuses $folder]
    if {$status != 0} { error "ngspice exited with $status in $path" }
    return $text
}

proc agreement::fft {folder} {
    variable root
    set record [file join $folder thd.record]
    if {[catch {exec [info nameofexecutable] [file join $root checks fft.tcl] $record 2>@1} output]} {
        error "checks/fft.tcl on $record: [lindex [split $output \n] 0]"
    }
    return [lindex [figure $output thd_dbc 1 "checks/fft.tcl on $record"] 0]
}

proc agreement::compile {source out} {
    if {![file isfile $source]} { error "no Verilog-A source $source" }
    set osdi [file join $out osdi plecta_th.osdi]
    file mkdir [file dirname $osdi]
    file delete $osdi
    if {[catch {exec openvaf -o $osdi $source 2>@1} output] || ![file isfile $osdi]} {
        regsub -all {\x1b\[[0-9;]*m} $output {} output
        set reasons [lsearch -all -inline -regexp [split $output \n] {^error}]
        error "openvaf failed on $source: [join $reasons {, }]"
    }
    return $osdi
}

proc agreement::hold_step_sim {out} {
    variable root
    variable corners
    set log [file join $out signoff_sim_hold_step.log]
    file mkdir $out
    set command [list signoff sim signoff/plecta_th.toml hold_step --samples 0 \
        --corner [join $corners ,] -j 2]
    set here [pwd]
    cd $root
    set failed [catch {exec {*}$command >& $log}]
    cd $here
    if {$failed} { error "[join $command] failed (see $log)" }
}

# ---------------------------------------------------------------- options

proc agreement::options {arguments} {
    variable root
    variable corners
    variable figures
    set options [dict create \
        osdi    [file join $root build osdi plecta_th.osdi] \
        va      "" \
        block   [file join $root build signoff plecta_th spec] \
        out     [file join $root build model_agreement] \
        figures $figures \
        corners $corners]
    if {[llength $arguments] % 2} { error "option [lindex $arguments end] has no value" }
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $options $key]} {
            error "unknown option '$name'"
        }
        dict set options $key $value
    }
    foreach key {osdi block out} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    if {[dict get $options va] ne ""} {
        dict set options va [file normalize [dict get $options va]]
    }
    foreach key {figures corners} known [list $figures $corners] {
        set chosen [dict get $options $key]
        if {[llength $chosen] == 0} { error "no $key chosen" }
        foreach item $chosen {
            if {$item ni $known} { error "unknown [string trimright $key s] '$item'" }
        }
    }
    return $options
}

# ---------------------------------------------------------------- lines

proc agreement::thd_line {corner model block tight verdict} {
    set against [expr {[dict get $verdict basis] eq "block" ? "the block" : "the tighter figure"}]
    return [format "thd %s: model %.2f dBc, block %.2f dBc, tighter %.2f dBc, difference %.2f dB from %s, %s" \
        $corner $model $block $tight [dict get $verdict difference] $against \
        [expr {[dict get $verdict met] ? "met" : "missed"}]]
}

proc agreement::pedestal_line {corner side model block verdict} {
    return [format "pedestal %s side %s: model %.3f mV, block %.3f mV, difference %.3f mV of %.3f mV, %s" \
        $corner $side $model $block [dict get $verdict difference] [dict get $verdict tolerance] \
        [expr {[dict get $verdict met] ? "met" : "missed"}]]
}

proc agreement::noise_line {corner side model block verdict} {
    return [format "noise %s side %s: model %.2f uV, block %.2f uV, difference %.2f %% of %.0f %%, %s" \
        $corner $side $model $block [expr {100 * [dict get $verdict difference]}] \
        [expr {100 * [dict get $verdict tolerance]}] \
        [expr {[dict get $verdict met] ? "met" : "missed"}]]
}

# ---------------------------------------------------------------- figures

# Each returns a list of {line label verdict}, one for every side.
proc agreement::thd_results {corner out block hold_step statuses} {
    set folder [file join $out model thd $corner]
    run_log $folder $statuses
    set model [fft $folder]

    set block_figure [lindex [log_figure [file join $block thd $corner post.log] thd_dbc] 0]
    set folder [file join $out block thd $corner]
    run_log $folder $statuses
    set tight [fft $folder]

    set verdict [judge_thd $model $block_figure $tight]
    return [list [list [thd_line $corner $model $block_figure $tight $verdict] $corner $verdict]]
}

proc agreement::pedestal_results {corner out block hold_step statuses} {
    set folder [file join $out model hold_step $corner]
    set text [run_log $folder $statuses]
    set block_log [file join $hold_step $corner run.log]
    set results {}
    foreach side {p n} {
        set name pedestal_${side}_mv
        set model [lindex [figure $text $name 1 [file join $folder run.log]] 0]
        set block_figure [lindex [log_figure $block_log $name] 0]
        set verdict [judge_pedestal $model $block_figure]
        lappend results [list [pedestal_line $corner $side $model $block_figure $verdict] \
            "$corner side $side" $verdict]
    }
    return $results
}

proc agreement::noise_results {corner out block hold_step statuses} {
    variable noise_temp
    set folder [file join $out model noise $corner]
    set models [figure [run_log $folder $statuses] noise_uv 2 [file join $folder run.log]]
    set blocks [log_figure [file join $block noise ${corner}_temp_$noise_temp run.log] noise_uv 2]
    set results {}
    foreach side {p n} model $models block_figure $blocks {
        set verdict [judge_noise $model $block_figure]
        lappend results [list [noise_line $corner $side $model $block_figure $verdict] \
            "$corner side $side" $verdict]
    }
    return $results
}

# ---------------------------------------------------------------- main

proc agreement::main {arguments} {
    variable root
    variable temperatures
    variable noise_temp
    variable parallel
    variable hold_step_runs

    if {[catch {options $arguments} options]} {
        puts "model_agreement: $options"
        puts "usage: tclsh checks/model_agreement.tcl ?-osdi FILE? ?-va FILE? ?-block DIR?\
            ?-out DIR? ?-figures LIST? ?-corners LIST?"
        return 2
    }
    dict with options {}
    file mkdir $out

    # model library
    if {$va ne ""} {
        if {[catch {compile $va $out} osdi]} {
            puts "model_agreement: $osdi"
            return 2
        }
    }
    if {![file isfile $osdi] || ![file readable $osdi] || [file size $osdi] == 0} {
        puts "model_agreement: no readable osdi library $osdi"
        return 2
    }

    # block pedestal at the nominal sample
    set hold_step [file join $root $hold_step_runs]
    if {"pedestal" in $figures && ![file isdirectory $hold_step]} {
        puts "model_agreement: no $hold_step, running signoff sim"
        if {[catch {hold_step_sim $out} message]} {
            puts "model_agreement: $message"
            return 2
        }
    }

    # decks
    set benches {thd thd pedestal hold_step noise noise}
    set track [file join $root models noise_track.inc]
    set problems [dict create]
    set folders {}
    foreach figure $figures {
        set bench [dict get $benches $figure]
        set text [slurp [file join $root benches $bench.sp]]
        foreach corner $corners {
            set temperature [expr {$figure eq "noise" ? $noise_temp : [dict get $temperatures $corner]}]
            set folder [file join $out model $bench $corner]
            file delete -force $folder
            write_text [file join $folder run.sp] \
                [deck $text [header $osdi $corner $temperature] $track]
            lappend folders $folder
        }
    }

    # The block reruns take the longest, so they start first.
    set tight_folders {}
    if {"thd" in $figures} {
        foreach corner $corners {
            set source [file join $block thd $corner]
            set folder [file join $out block thd $corner]
            file delete -force $folder
            if {[catch {
                set text [slurp [file join $source run.sp]]
                file mkdir $folder
                if {![file isfile [file join $source cells.spice]]} {
                    error "no netlist [file join $source cells.spice]"
                }
                file copy [file join $source cells.spice] [file join $folder cells.spice]
                write_text [file join $folder run.sp] [tight_deck $text]
            } message]} {
                dict set problems "thd $corner" $message
                continue
            }
            lappend tight_folders $folder
        }
    }
    set statuses [simulate [concat $tight_folders $folders] $parallel]

    # figures
    set status 0
    set entries [dict create]
    set missing {}
    set missed {}
    foreach figure $figures {
        foreach corner $corners {
            if {[dict exists $problems "$figure $corner"]} {
                set failed 1
                set results [dict get $problems "$figure $corner"]
            } else {
                set failed [catch {
                    ${figure}_results $corner $out $block $hold_step $statuses
                } results]
            }
            if {$failed} {
                puts "$figure $corner: $results"
                set status 2
                lappend missing $figure
                continue
            }
            foreach result $results {
                lassign $result line label verdict
                puts $line
                dict lappend entries $figure \
                    [list $label [dict get $verdict difference] [dict get $verdict tolerance]]
                if {![dict get $verdict met]} {
                    lappend missed $figure
                    if {$status == 0} { set status 1 }
                }
            }
        }
    }

    # summaries
    foreach figure $figures {
        if {$figure in $missing} {
            puts "$figure: no verdict, a figure is missing"
            continue
        }
        lassign [worst [dict get $entries $figure]] label share
        set verdict [expr {$figure in $missed ? "missed" : "met"}]
        puts [format "%s: worst corner %s, %.2f of its tolerance, %s" $figure $label $share $verdict]
    }
    return $status
}

# A fault of the check itself is never a miss.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main $argv} status]} {
        puts "model_agreement: $status"
        exit 2
    }
    exit $status
}
