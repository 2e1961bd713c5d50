* noise.sp   sampled noise per side, integrated .noise in track
.param vcm = 0.9
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vsp sp 0 dc {vcm} ac 1
vsn sn 0 dc {vcm} ac 1
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f

* Bench only: the track operating point of the netlist under test,
* forced by the include that the netlist comes with (empty for a model)
.include $ROOT/benches/noise_track.inc

* capacitance probes of the hold nodes, driven in the ac run only
iprobe_p 0 voutp dc 0 ac 0
iprobe_n 0 voutn dc 0 ac 0
btemp temperature 0 v={temper}

.control
set num_threads=1
* ngspice runs no noise analysis with its KLU solver, which the
* configuration may select for the other benches
option sparse
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"

noise v(voutp) vsp dec 20 1 100g
setplot noise2
let side_p = 1e6 * onoise_total
set noise_p = "$&side_p"
noise v(voutn) vsn dec 20 1 100g
setplot noise4
let side_n = 1e6 * onoise_total
set noise_n = "$&side_n"

* hold-node capacitance from the probe's admittance at 1 MHz
alter vsp acmag=0
alter vsn acmag=0
alter iprobe_p acmag=1
ac lin 1 1meg 1meg
let cap_p = imag(1 / v(voutp)) / (2 * pi * 1meg)
set cap_p = "$&cap_p"
alter iprobe_p acmag=0
alter iprobe_n acmag=1
ac lin 1 1meg 1meg
let cap_n = imag(1 / v(voutn)) / (2 * pi * 1meg)
let ktc_p = 1e6 * sqrt(1.380649e-23 * $kelvin / $cap_p)
let ktc_n = 1e6 * sqrt(1.380649e-23 * $kelvin / cap_n)
let cap_p_pf = 1e12 * $cap_p
let cap_n_pf = 1e12 * cap_n
echo "hold_cap_pf = $&cap_p_pf"
echo "hold_cap_pf = $&cap_n_pf"
echo "noise_uv = $noise_p"
echo "ktc_uv = $&ktc_p"
echo "noise_uv = $noise_n"
echo "ktc_uv = $&ktc_n"
.endc
.end
