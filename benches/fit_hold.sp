* fit_hold.sp   feedthrough in hold and supply charge a period, DC input
.param vcm = 0.9
.param step = 0.3
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 1n {vdd} 45n {vdd} 46n 0 100n 0 101n {vdd} 145n {vdd} 146n 0
+ 200n 0 201n {vdd} 245n {vdd} 246n 0)
vsp sp 0 pwl(0 {vcm} 300n {vcm} 310n {vcm+step})
vsn sn 0 pwl(0 {vcm} 300n {vcm} 310n {vcm-step})
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
vclk_run clk_run 0 pulse(0 {vdd} 0 1n 1n 44n 100n)
vsp_run sp_run 0 {vcm}
vsn_run sn_run 0 {vcm}
rsp_run sp_run vinp_run 50
rsn_run sn_run vinn_run 50
xrun vinp_run vinn_run voutp_run voutn_run clk_run vdd_run vss plecta_th
vvdd_run vdd_run 0 {vdd}
clp_run voutp_run 0 50f
cln_run voutn_run 0 50f
.control
set num_threads=1
tran 20p 1.5u
* feedthrough: held differential change over a differential input step
meas tran before_p find v(voutp) at=290n
meas tran before_n find v(voutn) at=290n
meas tran after_p find v(voutp) at=400n
meas tran after_n find v(voutn) at=400n
meas tran input_p_before find v(vinp) at=290n
meas tran input_n_before find v(vinn) at=290n
meas tran input_p_after find v(vinp) at=400n
meas tran input_n_after find v(vinn) at=400n
let held_change = (after_p - after_n) - (before_p - before_n)
let input_change = (input_p_after - input_n_after) - (input_p_before - input_n_before)
let ratio = held_change / input_change
echo "feedthrough_ratio = $&ratio"
* supply: ten periods with the clock running and the inputs at vcm
meas tran current avg i(vvdd_run) from=0.5u to=1.5u
let charge = -current * 100n
echo "charge_per_period_c = $&charge"
.endc
.end
