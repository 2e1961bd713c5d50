* droop.sp   held output change over 50 ns at full scale
.param vcm = 0.9
.param amp = 0.3
.param sign = 1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 1n 1n 44n 100n)
vsp sp 0 {vcm + sign*amp}
vsn sn 0 {vcm - sign*amp}
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
.control
set num_threads=1
* third hold, from 2 ns to 52 ns after the sampling edge (245.5 ns)
tran 10p 300n
let first = v(voutp) - v(voutn)
meas tran start_up find first at=247.5n
meas tran end_up find first at=297.5n
let up = 1000 * (end_up - start_up)
set up = "$&up"
alterparam sign = -1
reset
tran 10p 300n
let second = v(voutp) - v(voutn)
meas tran start_down find second at=247.5n
meas tran end_down find second at=297.5n
let down = 1000 * (end_down - start_down)
echo "droop_up_mv = $up"
echo "droop_down_mv = $&down"
let worst = max(abs($up), abs(down))
echo "droop_mv = $&worst"
.endc
.end
