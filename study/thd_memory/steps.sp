* steps.sp   held sample after an input step at TSTEP, DC input otherwise
* The study's run.sh puts the header of a signoff run of the thd bench
* (corner, models, cells.spice) before this body and sets TSTEP.
.param vcm = 0.9
.param x0 = 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 1n 1n 44n 100n)
vsp sp 0 pwl(0 {vcm+x0} TSTEP {vcm+x0} {TSTEP+1n} {vcm} 400n {vcm})
vsn sn 0 pwl(0 {vcm-x0} TSTEP {vcm-x0} {TSTEP+1n} {vcm} 400n {vcm})
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
.control
set num_threads=1
* the third sampling edge is at 245.5 ns; the sample is read at 295 ns,
* where the thd bench reads its samples in the hold phase
foreach level -0.3 0 0.3
  alterparam x0 = $level
  reset
  tran 20p 300n
  meas tran held_p find v(voutp) at=295n
  meas tran held_n find v(voutn) at=295n
  let uv_p = 1e6 * (held_p - 0.9)
  let uv_n = 1e6 * (held_n - 0.9)
  echo "step_from_v = $level"
  echo "held_p_minus_vcm_uv = $&uv_p"
  echo "held_n_minus_vcm_uv = $&uv_n"
end
.endc
.end
