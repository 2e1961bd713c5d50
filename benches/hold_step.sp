* hold_step.sp   held minus tracked differential output, DC input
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
tran 10p 260n
* third sampling edge, at the middle of the clock's fall (245.5 ns)
meas tran tracked_p find v(voutp) at=244.5n
meas tran tracked_n find v(voutn) at=244.5n
meas tran held_p find v(voutp) at=255.5n
meas tran held_n find v(voutn) at=255.5n
let pedestal_p = 1000 * (held_p - tracked_p)
let pedestal_n = 1000 * (held_n - tracked_n)
let step = pedestal_p - pedestal_n
echo "pedestal_p_mv = $&pedestal_p"
echo "pedestal_n_mv = $&pedestal_n"
echo "hold_step_mv = $&step"
.endc
.end
