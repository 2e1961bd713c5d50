* fit_pedestal.sp   pedestal per side at seven DC input levels
.param vcm = 0.9
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 1n 1n 44n 100n)
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
.control
set num_threads=1
foreach level 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vsp dc = $level
  alter vsn dc = $level
  tran 10p 260n
  * third sampling edge, as in hold_step.sp
  meas tran tracked_p find v(voutp) at=244.5n
  meas tran tracked_n find v(voutn) at=244.5n
  meas tran held_p find v(voutp) at=255.5n
  meas tran held_n find v(voutn) at=255.5n
  let pedestal_p = held_p - tracked_p
  let pedestal_n = held_n - tracked_n
  echo "level_v = $level"
  echo "sampled_p_v = $&tracked_p"
  echo "sampled_n_v = $&tracked_n"
  echo "pedestal_p_v = $&pedestal_p"
  echo "pedestal_n_v = $&pedestal_n"
end
.endc
.end
