* Stand-in of a run deck of the noise bench (tests/rc_noise.test)
.temp 125
.include cells.spice
vvdd vdd 0 1.8
vvss vss 0 0
vclk clk 0 1.8
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9 ac 1
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
btemp temperature 0 v={temper}
.control
noise v(voutp) vsp dec 20 1 100g
.endc
.end
