# ----------------------------------------------------------------------
# fft_known.tcl   known distorted sine through ngspice's fourier
# ----------------------------------------------------------------------

namespace eval fft_known {
    # fundamental, Hz: bin 29 of 64 at 10 MS/s
    variable frequency 4.53125e6

    # harmonic  amplitude_v  phase_rad
    variable tones {
        1  0.6      0.0
        2  0.006    0.3
        3  0.003   -0.7
        4  0.0012   1.1
        5  0.0018   0.0
        6  0.0006  -1.4
        7  0.0009   0.5
        8  0.0003   2.0
        9  0.00045 -0.2
    }
    variable offset 0.01

    # Read instants: 50 ns after each sampling edge of a 100 ns clk that
    # tracks for 45 ns, after 4 cycles.
    variable vdd     1.8
    variable first   495e-9
    variable spacing 100e-9
    variable count   64

    # 32 periods; fourier reads the last one.
    variable stop [expr {32.0 / 4.53125e6}]
}

# ---------------------------------------------------------------- waveform

proc fft_known::expression {} {
    variable tones
    variable offset
    variable frequency
    set terms [list $offset]
    foreach {k amplitude phase} $tones {
        lappend terms "$amplitude*sin(2*pi*$frequency*$k*time + $phase)"
    }
    return [join $terms "\n+ + "]
}

# The waveform at a time, with every harmonic scaled by a factor.
proc fft_known::value {time {scale 1.0}} {
    variable tones
    variable offset
    variable frequency
    set pi [expr {acos(-1.0)}]
    set sum $offset
    foreach {k amplitude phase} $tones {
        if {$k > 1} { set amplitude [expr {$amplitude * $scale}] }
        set sum [expr {$sum + $amplitude * sin(2.0 * $pi * $frequency * $k * $time + $phase)}]
    }
    return $sum
}

# THD of the tones by hand, dBc.
proc fft_known::hand_dbc {} {
    variable tones
    set distortion 0.0
    foreach {k amplitude phase} $tones {
        if {$k == 1} {
            set carrier [expr {$amplitude ** 2}]
        } else {
            set distortion [expr {$distortion + $amplitude ** 2}]
        }
    }
    return [expr {10.0 * log10($distortion / $carrier)}]
}

# ---------------------------------------------------------------- deck

proc fft_known::deck {path} {
    variable frequency
    variable vdd
    variable first
    variable spacing
    variable count
    variable stop
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts $handle "known distorted sine for checks/fft.tcl
bsine x 0 v = [expression]
vclk clk 0 pulse(0 $vdd 0 1n 1n 43n 100n)
rsine x 0 1k
rclk clk 0 1k
.control
set num_threads=1
set nfreqs=10
tran 0.1n $stop 0 0.1n
fourier $frequency v(x)

echo \"# thd record: time_s clk_v vdiff_v\" > thd.record
echo \"vdd $vdd\" >> thd.record
let n = 0
while n < $count
  let t = $first + n*$spacing
  meas tran level find v(clk) at=\$&t
  meas tran held find v(x) at=\$&t
  echo \"sample \$&t \$&level \$&held\" >> thd.record
  let n = n + 1
end
.endc
.end"
    close $handle
}

# Runs the deck in its own folder. Returns a dict with the THD that
# ngspice's fourier prints (ngspice_dbc) and the record it wrote.
proc fft_known::run {folder} {
    if {[auto_execok ngspice] eq ""} { error "fft_known: ngspice is not on PATH" }
    file delete -force $folder
    file mkdir $folder
    deck [file join $folder known.sp]

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b known.sp >& known.log} text]
    cd $here
    if {$code} { error "fft_known: ngspice failed: $text" }

    set handle [open [file join $folder known.log]]
    fconfigure $handle -encoding utf-8
    set log [read $handle]
    close $handle
    if {![regexp {Fourier analysis for v\(x\):\s+No. Harmonics: 10, THD: ([-+0-9.eE]+) %} $log -> percent]} {
        error "fft_known: no fourier THD for 10 harmonics in [file join $folder known.log]"
    }
    return [dict create ngspice_dbc [expr {20.0 * log10($percent / 100.0)}] \
        record [file join $folder thd.record]]
}
