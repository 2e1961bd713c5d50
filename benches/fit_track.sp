* fit_track.sp   on-resistance and hold capacitance in track, seven input levels
.param vcm = 0.9
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vsp vinp 0 dc {vcm}
vsn vinn 0 dc {vcm}
xdut vinp vinn voutp voutn clk vdd vss plecta_th
.include $ROOT/benches/noise_track.inc

* current probes of the hold nodes; the inputs are ac ground
iprobe_p 0 voutp dc 0 ac 1
iprobe_n 0 voutn dc 0 ac 0

.control
set num_threads=1
foreach level 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vsp dc = $level
  alter vsn dc = $level
  op
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 0
  ac lin 1 1meg 1meg
  let ron_p = 1 / real(1 / v(voutp))
  let cap_p = imag(1 / v(voutp)) / (2 * pi * 1meg)
  echo "level_v = $level"
  echo "ron_p_ohm = $&ron_p"
  echo "cap_p_f = $&cap_p"
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 1
  ac lin 1 1meg 1meg
  let ron_n = 1 / real(1 / v(voutn))
  let cap_n = imag(1 / v(voutn)) / (2 * pi * 1meg)
  echo "ron_n_ohm = $&ron_n"
  echo "cap_n_f = $&cap_n"
end
.endc
.end
