* tnoise.sp   sampled noise of side p in transient samples
.param vcm     = 0.9
.param clk_low = {vdd}
.param rboot   = 1m
.param na      = 0
.param nt      = 128.1p
.csparam nt    = {nt}

vvdd vdd 0 {vdd}
vvss vss 0 0

* clk stays high for the track operating point until clk_low drops to 0
vclk clk 0 pulse({clk_low} {vdd} 0 1n 1n 44n 100n)

vsn sn 0 {vcm}
rsn sn vinn 50
rsp sp vinp 50
vsp sp_dc 0 dc {vcm} ac 1

* Gaussian noise in series with side p, a new value every nt. trrandom
* is used and not trnoise because trnoise draws from a pool that ngspice
* fills at start-up, before the header's seed, so its samples change from
* run to run. trrandom follows the seed and repeats.
vnoise sp sp_dc dc 0 trrandom(2 {nt} 0 {na} 0)

xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f

* Bench only: C3 holds vdd in the track operating point, as in noise.sp.
* The sources reach C3 through rboot, which is raised to 1e15 ohm for
* the transient so that the pump alone charges C3 there.
vboot_p force_p xdut.boot_bot_p {vdd}
rboot_p xdut.boot_top_p force_p {rboot}
vboot_n force_n xdut.boot_bot_n {vdd}
rboot_n xdut.boot_top_n force_n {rboot}

* The forced track point has a second solution with the switch off
* (gate_p 1.18 V at ss_cold_low). The nodeset keeps the gates high.
.nodeset v(xdut.gate_p)={vcm+vdd} v(xdut.gate_n)={vcm+vdd}

.control
set num_threads=1
* ngspice runs no noise analysis with its KLU solver, which the
* configuration may select for the other benches
option sparse

* ---------------------------------------------------------------- track noise
op
noise v(voutp) vsp dec 20 1 100g
setplot noise2
* onoise_total is already in volts rms
let noise_p = 1e6 * onoise_total
set noise_p = "$&noise_p"

* ---------------------------------------------------------------- noise source
* A value held for nt has the one-sided density 2 na^2 nt sinc^2(f nt),
* so the track transfer is weighted with sinc^2 before it is summed. The
* sum is a trapezoid in ln f on the 50-a-decade grid.
ac dec 50 1 100g
let hz = real(frequency)
let x = pi * hz * nt
let weight = mag(v(voutp))^2 * (sin(x) / x)^2 * hz
let last = length(weight) - 1
let bandwidth = ln(10) / 50 * (mean(weight) * length(weight) - (weight[0] + weight[$&last]) / 2)
let na = 1e-6 * $noise_p / sqrt(2 * nt * bandwidth)

* ---------------------------------------------------------------- sampled noise
* nt is about half the 0.25 ns track time constant, so the track
* bandwidth still sets most of the rms. The variance at a sampling edge
* depends by about 25 % on where the edge falls in the nt grid, and
* 100 ns is 780.64 nt, so the 200 samples average over that phase. The
* grid meets no clock corner before 20.3 us, because a noise point on a
* corner stops ngspice with a timestep too small.
alterparam na = $&na
alterparam rboot = 1e15
alterparam clk_low = 0
reset

* At the default tolerances the held value moves by up to 120 uV with
* where the noise grid falls against the clock edge, an error as large
* as the noise. reltol 1e-4 and chgtol 1e-16 hold it to about 1 uV rms.
option reltol=1e-4 chgtol=1e-16
save v(voutp)
tran 100p 20.3u

* held values 50 ns after the sampling edges of periods 3 to 202
let samples = 200
let held = vector(samples)
let k = 0
while k < samples
  let at = 395.5n + k * 100n
  meas tran value find v(voutp) at=$&at
  let held[$&k] = value
  let k = k + 1
end
let spread = held - mean(held)
let tnoise = 1e6 * sqrt(mean(spread^2))
echo "noise_uv = $noise_p"
echo "tnoise_uv = $&tnoise"
.endc
.end
