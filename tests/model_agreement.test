# ----------------------------------------------------------------------
# model_agreement.test   judges and refusals of the model agreement check
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set check   [file join $root checks model_agreement.tcl]
set fixtures [file join $root tests fixtures model_agreement]
set scratch [file join $root build test model_agreement]
file delete -force $scratch
file mkdir $scratch
source $check

# The copied noise log of the CI run at tt, placed as a block folder.
# Logs are ignored by git, so the case is kept under another name.
set block_runs [file join $scratch block]
file mkdir [file join $block_runs noise tt_temp_125]
file copy [file join $fixtures noise_tt_temp_125.txt] [file join $block_runs noise tt_temp_125 run.log]

# ---------------------------------------------------------------- helpers

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit status and output of the check, without the line that exec adds
# when it exits non-zero.
proc run_check {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::check {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc met {verdict} { dict get $verdict met }

# ---------------------------------------------------------------- thd band

test thd_above_inside {a model 2.99 dB above the block is met} -body {
    met [agreement::judge_thd -77.01 -80.0 -80.0]
} -result 1

test thd_above_past {a model 3.01 dB above the block is missed} -body {
    met [agreement::judge_thd -76.99 -80.0 -80.0]
} -result 0

test thd_below_inside {a model 2.99 dB below the block is met} -body {
    met [agreement::judge_thd -82.99 -80.0 -80.0]
} -result 1

test thd_below_past {a model 3.01 dB below the block is missed} -body {
    met [agreement::judge_thd -83.01 -80.0 -80.0]
} -result 0

# ---------------------------------------------------------------- thd reference

test reference_kept_below {a tighter figure 0.99 dB lower leaves the block as reference} -body {
    dict get [agreement::judge_thd -80.0 -80.0 -80.99] basis
} -result block

test reference_switched_below {a tighter figure 1.01 dB lower becomes the reference} -body {
    dict get [agreement::judge_thd -80.0 -80.0 -81.01] basis
} -result tighter

test reference_kept_above {a tighter figure 0.99 dB higher leaves the block as reference} -body {
    dict get [agreement::judge_thd -80.0 -80.0 -79.01] basis
} -result block

test reference_switched_above {a tighter figure 1.01 dB higher becomes the reference} -body {
    dict get [agreement::judge_thd -80.0 -80.0 -78.99] basis
} -result tighter

test reference_band_kept {the band around the tighter figure is 3 dB on both sides} -body {
    list [met [agreement::judge_thd -84.49 -80.0 -81.5]] [met [agreement::judge_thd -84.51 -80.0 -81.5]] \
        [met [agreement::judge_thd -78.51 -80.0 -81.5]] [met [agreement::judge_thd -78.49 -80.0 -81.5]]
} -result {1 0 1 0}

test reference_no_wider {a model within 3 dB of the block but not of the tighter figure is missed} -body {
    list [met [agreement::judge_thd -77.5 -80.0 -81.5]] [met [agreement::judge_thd -82.5 -80.0 -78.5]]
} -result {0 0}

test reference_difference {the difference is taken from the tighter figure once it is the reference} -body {
    format %.2f [dict get [agreement::judge_thd -83.0 -80.0 -81.5] difference]
} -result -1.50

# ---------------------------------------------------------------- pedestal band

test pedestal_above_inside {a pedestal 1.19 mV above a block of -12 mV is met} -body {
    met [agreement::judge_pedestal -10.81 -12.0]
} -result 1

test pedestal_above_past {a pedestal 1.21 mV above a block of -12 mV is missed} -body {
    met [agreement::judge_pedestal -10.79 -12.0]
} -result 0

test pedestal_below_inside {a pedestal 1.19 mV below a block of -12 mV is met} -body {
    met [agreement::judge_pedestal -13.19 -12.0]
} -result 1

test pedestal_below_past {a pedestal 1.21 mV below a block of -12 mV is missed} -body {
    met [agreement::judge_pedestal -13.21 -12.0]
} -result 0

# ---------------------------------------------------------------- pedestal floor

test floor_tolerance {the tolerance is 0.2 mV up to a block of 2 mV and 10 % above} -body {
    lmap block {1.8 -1.8 2.0 2.5 -2.5} {
        format %.3f [dict get [agreement::judge_pedestal 0 $block] tolerance]
    }
} -result {0.200 0.200 0.200 0.250 0.250}

test floor_under_crossing {under 2 mV the floor of 0.2 mV holds on both sides} -body {
    lmap model {1.99 2.01 1.61 1.59 -1.99 -2.01} block {1.8 1.8 1.8 1.8 -1.8 -1.8} {
        met [agreement::judge_pedestal $model $block]
    }
} -result {1 0 1 0 1 0}

test floor_over_crossing {over 2 mV the 10 % band is wider than the floor on both sides} -body {
    lmap model {2.74 2.76 2.26 2.24 -2.74 -2.76} block {2.5 2.5 2.5 2.5 -2.5 -2.5} {
        met [agreement::judge_pedestal $model $block]
    }
} -result {1 0 1 0 1 0}

# ---------------------------------------------------------------- noise band

test noise_above_inside {a noise 4.98 % above the block is met} -body {
    met [agreement::judge_noise 52.49 50.0]
} -result 1

test noise_above_past {a noise 5.02 % above the block is missed} -body {
    met [agreement::judge_noise 52.51 50.0]
} -result 0

test noise_below_inside {a noise 4.98 % below the block is met} -body {
    met [agreement::judge_noise 47.51 50.0]
} -result 1

test noise_below_past {a noise 5.02 % below the block is missed} -body {
    met [agreement::judge_noise 47.49 50.0]
} -result 0

test noise_block_zero {a block noise of zero is refused} -body {
    agreement::judge_noise 47.0 0
} -returnCodes error -result {block noise 0 uV is not above zero}

# ---------------------------------------------------------------- worst corner

test worst_forward {the largest share of its own tolerance is the worst} -body {
    lindex [agreement::worst {{tt 2.5 3.0} {ss_cold_low -0.15 0.2} {ff_hot_high 0.045 0.05}}] 0
} -result ff_hot_high

test worst_backward {the worst is the same in the other order} -body {
    lindex [agreement::worst {{ff_hot_high 0.045 0.05} {ss_cold_low -0.15 0.2} {tt 2.5 3.0}}] 0
} -result ff_hot_high

test worst_sign {a negative difference counts by its size} -body {
    list [lindex [agreement::worst {{tt 1.0 3.0} {ss_cold_low -2.0 3.0}}] 0] \
        [lindex [agreement::worst {{ss_cold_low -2.0 3.0} {tt 1.0 3.0}}] 0]
} -result {ss_cold_low ss_cold_low}

# ---------------------------------------------------------------- figures in logs

test figure_read {a figure printed once is read} -body {
    agreement::figure "Note: run\npedestal_p_mv = -12.0483\npedestal_n_mv = -12.1476\n" \
        pedestal_n_mv 1 run.log
} -result -12.1476

test figure_sides {noise_uv printed twice gives side p then side n} -body {
    agreement::log_figure [file join $block_runs noise tt_temp_125 run.log] noise_uv 2
} -result {46.9396 46.932}

test figure_missing {a log without the figure fails} -body {
    agreement::figure "pedestal_n_mv = -12.1476\n" pedestal_p_mv 1 run.log
} -returnCodes error -result {run.log prints no pedestal_p_mv}

test figure_garbled {a figure that is not a number fails} -body {
    list [catch {agreement::figure "thd_dbc = -87.8.95\n" thd_dbc 1 post.log} message] $message \
        [catch {agreement::figure "pedestal_p_mv = \n" pedestal_p_mv 1 run.log} message] $message \
        [catch {agreement::figure "noise_uv = nan\nnoise_uv = 46.9\n" noise_uv 2 run.log} message] $message
} -result {1 {post.log: thd_dbc: '-87.8.95' is not a number} 1 {run.log: pedestal_p_mv: '' is not a number} 1 {run.log: noise_uv: 'nan' is not a number}}

test figure_doubled {a figure printed twice where once is expected fails} -body {
    agreement::figure "thd_dbc = -87.895\nthd_dbc = -87.895\n" thd_dbc 1 post.log
} -returnCodes error -result {post.log prints thd_dbc 2 times, not 1}

test figure_side_missing {a noise log with one side only fails} -body {
    set path [write_text [file join $scratch one_side.log] "hold_cap_pf = 2.28\nnoise_uv = 46.9\n"]
    agreement::log_figure $path noise_uv 2
} -returnCodes error -match glob -result {*one_side.log prints noise_uv 1 times, not 2}

test log_missing {a log that isn't there fails} -body {
    agreement::log_figure [file join $scratch absent post.log] thd_dbc
} -returnCodes error -match glob -result {missing */absent/post.log}

test ngspice_error {a log that reports an error or an aborted run is refused} -body {
    list [agreement::ngspice_error "Circuit: * mirror: output error of a mirror\nnoise_uv = 46.9\n"] \
        [agreement::ngspice_error "tran simulation(s) aborted\n"] \
        [agreement::ngspice_error "Error: measure  held_p  find(AT) : out of interval\n"]
} -result {{} {tran simulation(s) aborted} {Error: measure  held_p  find(AT) : out of interval}}

# ---------------------------------------------------------------- decks

set bench "* noise.sp   title\n.param vcm = 0.9\n.include \$ROOT/benches/noise_track.inc\n.end\n"
set header [agreement::header /lib/plecta_th.osdi ss_cold_low 125]

test deck_order {the title comes first, then the header, then the bench} -body {
    set lines [split [agreement::deck $bench $header /models/noise_track.inc] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lrange $lines end-3 end]
} -result {{* noise.sp   title} .control {pre_osdi /lib/plecta_th.osdi} {{.param vcm = 0.9} {.include /models/noise_track.inc} .end {}}}

test deck_header {the header sets the corner, temperature and supply and wraps one instance} -body {
    split $header \n
} -result {.control {pre_osdi /lib/plecta_th.osdi} .endc {.temp 125} {.param vdd=1.62} {.model plecta_th_model plecta_th corner=1} {.subckt plecta_th vinp vinn voutp voutn clk vdd vss} {nth vinp vinn voutp voutn clk vdd vss plecta_th_model} {.ends plecta_th}}

test deck_no_root {no include of the block's track point is left} -body {
    string first {$ROOT} [agreement::deck $bench $header /models/noise_track.inc]
} -result -1

test tight_deck {the rerun deck ends in the tighter reltol} -body {
    lindex [split [string trimright [agreement::tight_deck "* thd\n.end\n"] \n] \n] end
} -result {.option reltol=1e-4}

# ---------------------------------------------------------------- runs

test missing_osdi {an osdi library that isn't there fails before any run} -body {
    run_check -osdi [file join $scratch nowhere plecta_th.osdi] -out [file join $scratch missing_osdi]
} -match glob -result {2 {model_agreement: no readable osdi library */nowhere/plecta_th.osdi}}

test failed_compile {a Verilog-A source that openvaf refuses fails} -body {
    set source [write_text [file join $scratch broken plecta_th.va] "module plecta_th(\n"]
    run_check -va $source -out [file join $scratch failed_compile]
} -match glob -result {2 {model_agreement: openvaf failed on */broken/plecta_th.va: error: unexpected token EOF*}}

test unknown_figure {an unknown figure fails} -body {
    lindex [run_check -figures {thd settle}] 0
} -result 2

test missing_block {a block folder without the noise log fails} -body {
    run_check -figures noise -corners tt -block [file join $scratch no_block] \
        -out [file join $scratch missing_block]
} -match glob -result {2 {noise tt: missing */no_block/noise/tt_temp_125/run.log
noise: no verdict, a figure is missing}}

test noise_end_to_end {the model's noise at tt is judged against the copied block log} -body {
    lassign [run_check -figures noise -corners tt -block $block_runs \
        -out [file join $scratch noise_end_to_end]] status output
    set lines [split $output \n]
    list [expr {$status in {0 1}}] [llength $lines] \
        [string match {noise tt side p: model * uV, block 46.94 uV, difference * % of 5 %, *} [lindex $lines 0]] \
        [string match {noise tt side n: model * uV, block 46.93 uV, difference * % of 5 %, *} [lindex $lines 1]] \
        [string match {noise: worst corner tt side ?, * of its tolerance, *} [lindex $lines 2]]
} -result {1 3 1 1 1}

cleanupTests
