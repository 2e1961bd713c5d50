# ----------------------------------------------------------------------
# fft.test   the THD check on records and against ngspice
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set check   [file join $root checks fft.tcl]
set scratch [file join $root build test fft]
file delete -force $scratch
file mkdir $scratch

source $check
source [file join $root tests cases fft_known.tcl]

# ---------------------------------------------------------------- records

# Writes a record of tones sampled at 10 MS/s from 450 ns. A tone is
# {bin amplitude_v phase_rad}, bin in fs/64, so the 3rd harmonic of bin
# 29 is bin 87. Options change one sample or the header:
#   -count N           samples
#   -shift {i s}       read instant of sample i moved by s seconds
#   -time {i s}        read instant of sample i set to s seconds
#   -clock {i v}       clk of sample i, V
#   -vdd v             supply, "" for no vdd line
#   -offset v          DC added to every sample
#   -lines {...}       lines appended after the samples
proc record {name tones args} {
    set options [dict merge {-count 64 -shift {} -time {} -clock {} -vdd 1.8 -offset 0 -lines {}} $args]
    set pi [expr {acos(-1.0)}]
    set path [file join $::scratch $name.record]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle "# thd record: time_s clk_v vdiff_v"
    if {[dict get $options -vdd] ne ""} { puts $handle "vdd [dict get $options -vdd]" }
    for {set n 0} {$n < [dict get $options -count]} {incr n} {
        set time [expr {4.5e-7 + $n * 1e-7}]
        set clock 0.0
        lassign [dict get $options -shift] index seconds
        if {$index eq $n} { set time [expr {$time + $seconds}] }
        lassign [dict get $options -time] index seconds
        if {$index eq $n} { set time $seconds }
        lassign [dict get $options -clock] index volts
        if {$index eq $n} { set clock $volts }
        set value [dict get $options -offset]
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set frequency [expr {$bin * 1e7 / 64.0}]
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time + $phase)}]
        }
        puts $handle [format "sample %.15g %.15g %.15g" $time $clock $value]
    }
    foreach line [dict get $options -lines] { puts $handle $line }
    close $handle
    return $path
}

# Amplitude of a tone at a level below the 0.6 V fundamental, dBc.
proc below {dbc} {
    return [expr {0.6 * 10 ** ($dbc / 20.0)}]
}

set sine {29 0.6 0.0}

# ---------------------------------------------------------------- running

# Runs the check from the project root. Returns the exit code, stdout
# and stderr.
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set here [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] $::check {*}$args 2> $errors} output]
    cd $here
    set handle [open $errors]
    fconfigure $handle -encoding utf-8
    set text [string trim [read $handle]]
    close $handle
    if {$code} { regsub {\n?child process exited abnormally$} $output {} output }
    return [list $code $output $text]
}

# The figure of a record, or what went wrong.
proc figure {args} {
    lassign [run {*}$args] code output errors
    if {$code || $errors ne "" || ![regexp {^thd_dbc = (-?[0-9]+\.[0-9]+)$} $output -> value]} {
        return "failed: $code '$output' '$errors'"
    }
    return $value
}

# A refusal exits 1 with a message and prints no figure.
proc refused {args} {
    lassign [run {*}$args] code output errors
    return [list $code $output $errors]
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} { return $value }
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ---------------------------------------------------------------- sample count

test count_64 {64 samples of a sine with HD3 at -60 dBc read as -60 dBc} {
    near [figure [record count_64 [list $sine [list 87 [below -60] 0.4]]]] -60 0.01
} 1

test count_63 {63 samples are refused} -body {
    refused [record count_63 [list $sine] -count 63]
} -match glob -result {1 {} {fft: * holds 63 samples, not 64}}

test count_65 {65 samples are refused} -body {
    refused [record count_65 [list $sine] -count 65]
} -match glob -result {1 {} {fft: * holds 65 samples, not 64}}

# ---------------------------------------------------------------- spacing

test spacing_uneven {a sample moved by a tenth of the spacing is refused} -body {
    refused [record spacing_uneven [list $sine] -shift {20 1e-8}]
} -match glob -result {1 {} {fft: *spacing * before sample 21 is more than 0.001 off the mean*}}

# The moved sample is read at its own instant, so the figure moves too.
test spacing_just_past {a spacing 1.1e-3 off the mean is refused, 0.9e-3 off is read} -body {
    set inside [figure [record spacing_inside [list $sine [list 87 [below -60] 0.4]] -shift {20 0.9e-10}]]
    list [refused [record spacing_past [list $sine] -shift {20 1.1e-10}]] \
        [expr {[string is double -strict $inside] && $inside < -50}]
} -match glob -result {{1 {} {fft: *spacing * before sample 21 is more than 0.001 off the mean*}} 1}

test spacing_repeated {a read instant equal to the one before is refused} -body {
    refused [record spacing_repeated [list $sine] -time {30 3.35e-6}]
} -match glob -result {1 {} {fft: *sample 31 at 3.35e-6 s is not after the one before}}

test spacing_reversed {a read instant before the one before is refused} -body {
    refused [record spacing_reversed [list $sine] -time {30 3.3e-6}]
} -match glob -result {1 {} {fft: *sample 31 at 3.3e-6 s is not after the one before}}

# ---------------------------------------------------------------- clk

test clock_just_high {one sample with clk just above vdd/2 is refused} -body {
    refused [record clock_high [list $sine] -clock {17 0.9001}]
} -match glob -result {1 {} {fft: *sample 18 at * s is read while clk is high (0.9001 V above 0.9 V)}}

test clock_just_low {one sample with clk just below vdd/2 is read} {
    near [figure [record clock_low [list $sine [list 87 [below -60] 0.4]] -clock {17 0.8999}]] -60 0.01
} 1

test clock_follows_vdd {at vdd 1.62 clk 0.82 V is high and 0.80 V is low} -body {
    list [refused [record clock_162_high [list $sine] -vdd 1.62 -clock {5 0.82}]] \
        [near [figure [record clock_162_low [list $sine [list 87 [below -60] 0.4]] -vdd 1.62 -clock {5 0.80}]] -60 0.01]
} -match glob -result {{1 {} {fft: *read while clk is high (0.82 V above 0.81 V)}} 1}

# ---------------------------------------------------------------- missing and garbled

test record_missing {a record that does not exist is refused} -body {
    refused [file join $scratch none.record]
} -match glob -result {1 {} {fft: can't read the record */none.record}}

test record_folder {a folder given as the record is refused} -body {
    refused $scratch
} -match glob -result {1 {} {fft: can't read the record *}}

test record_empty {an empty record is refused} -body {
    set path [file join $scratch empty.record]
    close [open $path w]
    refused $path
} -match glob -result {1 {} {fft: * has no vdd line}}

test garbled_letters {a sample with a letter in its voltage is refused} -body {
    set path [record garbled_letters [list $sine]]
    set handle [open $path a]
    fconfigure $handle -encoding utf-8
    puts $handle "sample 6.85e-06 0.0 0.0l23"
    close $handle
    refused $path
} -match glob -result {1 {} {fft: * line 67: '0.0l23' is not a number}}

# Replaces the voltage of sample 10 by a word.
proc garbled {name word} {
    set path [record $name [list $::sine]]
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set lines [split [read $handle] \n]
    close $handle
    lset lines 11 [lreplace [lindex $lines 11] 3 3 $word]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

foreach {name word pattern} {
    word     high  {'high' is not a number}
    hex      0x1   {'0x1' is not a number}
    nan      NaN   {'NaN' is not a number}
    infinite Inf   {'Inf' is not a number}
    overflow 1e400 {'1e400' is not a finite number}
    unit     0.1V  {'0.1V' is not a number}
} {
    test garbled_$name "a voltage '$word' is refused" -body {
        refused [garbled garbled_$name $word]
    } -match glob -result [list 1 {} "fft: * line 12: $pattern"]
}

test garbled_unknown {an unknown line is refused} -body {
    refused [record garbled_unknown [list $sine] -lines {"hold 6.85e-06 0.0 0.1"}]
} -match glob -result {1 {} {fft: * line 67: unknown line 'hold 6.85e-06 0.0 0.1'}}

test garbled_short {a sample of three fields is refused} -body {
    refused [record garbled_short [list $sine] -lines {"sample 6.85e-06 0.0"}]
} -match glob -result {1 {} {fft: * line 67: a sample takes a time, a clk and a voltage*}}

test garbled_long {a sample of five fields is refused} -body {
    refused [record garbled_long [list $sine] -lines {"sample 6.85e-06 0.0 0.1 0.2"}]
} -match glob -result {1 {} {fft: * line 67: a sample takes a time, a clk and a voltage*}}

test vdd_missing {a record without vdd is refused} -body {
    refused [record vdd_missing [list $sine] -vdd ""]
} -match glob -result {1 {} {fft: * has no vdd line}}

test vdd_twice {a second vdd line is refused} -body {
    refused [record vdd_twice [list $sine] -lines {"vdd 1.62"}]
} -match glob -result {1 {} {fft: * line 67: a second vdd line}}

test vdd_zero {vdd 0 is refused} -body {
    refused [record vdd_zero [list $sine] -vdd 0]
} -match glob -result {1 {} {fft: * line 2: vdd 0.0 is not above zero}}

test comments_ignored {blank lines and # lines between samples are read past} {
    set path [record comments [list $sine [list 87 [below -60] 0.4]] -lines {"" "# end" "   "}]
    near [figure $path] -60 0.01
} 1

# ---------------------------------------------------------------- fundamental

# A block that does not track leaves no tone on bin 29; the record is
# still measured, and reads far above any THD limit.
test fundamental_bin_28 {a sine on bin 28 reads far above the THD limit} -body {
    expr {[figure [record bin_28 {{28 0.6 0.0}}]] > -20}
} -result 1

test fundamental_below_harmonic {a 3rd harmonic twice the fundamental reads 6.02 dBc} -body {
    near [figure [record above {{29 0.1 0.0} {87 0.2 0.0}}]] [expr {20 * log10(2)}] 0.001
} -result 1

test fundamental_none {a record of zeros is refused} -body {
    refused [record zeros {}]
} -match glob -result {1 {} {fft: no signal on the fundamental bin 29}}

# ---------------------------------------------------------------- harmonics

test sum_hd2_first {HD2 -60 and HD3 -70 dBc sum to -59.586 dBc} {
    set path [record sum_a [list $sine [list 58 [below -60] 0.3] [list 87 [below -70] 1.1]]]
    set value [figure $path]
    list [near $value [expr {10 * log10(1e-6 + 1e-7)}] 0.01] $value
} {1 -59.586}

test sum_hd3_first {HD2 -70 and HD3 -60 dBc sum to -59.586 dBc} {
    set path [record sum_b [list $sine [list 58 [below -70] 0.3] [list 87 [below -60] 1.1]]]
    set value [figure $path]
    list [near $value [expr {10 * log10(1e-6 + 1e-7)}] 0.01] $value
} {1 -59.586}

test fold_hd3 {HD3 alone at -50 dBc, bin 87 folded to 23, reads -50 dBc} {
    near [figure [record fold_hd3 [list $sine [list 87 [below -50] 0.0]]]] -50 0.01
} 1

test fold_bin_23 {a tone on bin 23 at -50 dBc is read as HD3} {
    near [figure [record fold_23 [list $sine [list 23 [below -50] 0.0]]]] -50 0.01
} 1

test fold_each {each of harmonics 2 to 9 alone at -50 dBc reads -50 dBc} {
    set result {}
    foreach k {2 3 4 5 6 7 8 9} {
        lappend result [near [figure [record fold_$k [list $sine [list [expr {29 * $k}] [below -50] 0.7]]]] -50 0.01]
    }
    set result
} {1 1 1 1 1 1 1 1}

test harmonic_bins {harmonics 2 to 9 of bin 29 fold to bins 6 23 12 17 18 11 24 5} {
    fft::harmonic_bins 29 64 {2 3 4 5 6 7 8 9}
} {6 23 12 17 18 11 24 5}

test harmonic_bins_guard {a harmonic that folds onto DC or the fundamental fails} {
    list [catch {fft::harmonic_bins 16 64 {4}} text] $text \
        [catch {fft::harmonic_bins 16 64 {3}} text] $text
} {1 {harmonic 4 of bin 16 folds onto DC} 1 {harmonic 3 of bin 16 folds onto the fundamental}}

test other_bins_ignored {a -40 dBc spur on bin 7 and a 0.1 V offset leave HD3 -60 dBc alone} {
    set path [record spur [list $sine [list 7 [below -40] 0.2] [list 87 [below -60] 0.0]] -offset 0.1]
    near [figure $path] -60 0.01
} 1

test pure_sine {a pure sine reads below -200 dBc} {
    set value [figure [record pure [list $sine]]]
    expr {[string is double -strict $value] && $value < -200}
} 1

test floor {harmonic bins of exactly zero power read as the -400 dBc floor} {
    set powers [lrepeat 33 0.0]
    lset powers 29 1.0
    lset powers 7 0.5
    fft::thd_from_powers $powers
} -400.0

test limit_just_inside {HD3 at -64.1 dBc reads below -64} {
    set value [figure [record limit_inside [list $sine [list 87 [below -64.1] 0.0]]]]
    list [expr {$value < -64}] $value
} {1 -64.100}

test limit_just_past {HD3 at -63.9 dBc reads above -64} {
    set value [figure [record limit_past [list $sine [list 87 [below -63.9] 0.0]]]]
    list [expr {$value > -64}] $value
} {1 -63.900}

# ---------------------------------------------------------------- as signoff runs it

test signoff_dir {SIGNOFF_DIR with thd.record and no argument prints one figure line} {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force [record signoff [list $sine [list 58 [below -60] 0.3] [list 87 [below -70] 1.1]]] \
        [file join $folder thd.record]
    set env(SIGNOFF_DIR) $folder
    set result [run]
    unset env(SIGNOFF_DIR)
    set result
} {0 {thd_dbc = -59.586} {}}

test signoff_dir_empty {SIGNOFF_DIR without thd.record is refused} -body {
    set folder [file join $scratch empty_run]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set result [run]
    unset env(SIGNOFF_DIR)
    set result
} -match glob -result {1 {} {fft: can't read the record */empty_run/thd.record}}

test signoff_dir_unset {no argument and no SIGNOFF_DIR is refused} -body {
    if {[info exists env(SIGNOFF_DIR)]} { unset env(SIGNOFF_DIR) }
    run
} -result {1 {} {fft: no record given and SIGNOFF_DIR is not set}}

test two_arguments {two records are refused} -body {
    set path [record two [list $sine]]
    run $path $path
} -result {1 {} {fft: usage: tclsh checks/fft.tcl ?RECORD?}}

# ---------------------------------------------------------------- against ngspice

# The same distorted sine through ngspice's fourier and, as a record
# that ngspice writes at the read instants, through the check. The
# cases after the first use its run.
test known_ngspice {fft.tcl agrees with ngspice's fourier within 0.5 dB, both with the hand THD} {
    set known [fft_known::run [file join $scratch known]]
    set ngspice_dbc [dict get $known ngspice_dbc]
    set value [figure [dict get $known record]]
    puts [format "fft_known: ngspice fourier %.3f dBc, fft.tcl %s dBc, by hand %.3f dBc" \
        $ngspice_dbc $value [fft_known::hand_dbc]]
    list [near $value $ngspice_dbc 0.5] [near $value [fft_known::hand_dbc] 0.05] \
        [near $ngspice_dbc [fft_known::hand_dbc] 0.05]
} {1 1 1}

# A copy of the record with every harmonic doubled, read from the
# deck's expression less its fundamental, differs from ngspice by 6 dB.
test known_doubled {harmonics doubled in the record are caught by the 0.5 dB comparison} {
    set handle [open [dict get $known record]]
    fconfigure $handle -encoding utf-8
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set path [file join $scratch doubled.record]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    foreach line $lines {
        if {[lindex $line 0] eq "sample"} {
            lassign $line - time clock value
            set fundamental [expr {[fft_known::value $time 0.0] - $fft_known::offset}]
            set line [format "sample %s %s %.9g" $time $clock [expr {2.0 * $value - $fundamental}]]
        }
        puts $handle $line
    }
    close $handle
    set difference [expr {[figure $path] - $ngspice_dbc}]
    list [expr {abs($difference) > 0.5}] [format %.1f $difference]
} {1 6.0}

# The same waveform read at 28/64 of the fundamental's rate puts it on
# bin 28; the figure then lies far from ngspice's, so a wrong bin fails
# the comparison.
test known_bin_28 {the known sine read onto bin 28 is far from ngspice's THD} -body {
    set spacing [expr {28.0 / 64 / $fft_known::frequency}]
    set path [file join $scratch bin_28.record]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle "vdd 1.8"
    for {set n 0} {$n < 64} {incr n} {
        set time [expr {$fft_known::first + $n * $spacing}]
        puts $handle [format "sample %.15g 0 %.15g" $time [fft_known::value $time]]
    }
    close $handle
    expr {abs([figure $path] - (-38.4752)) > 0.5}
} -result 1

cleanupTests
