* tnoise_standin.spice   ideal switch and RC in place of plecta_th
.subckt plecta_th vinp vinn voutp voutn clk vdd vss

* ngspice gives an S switch its off state in ac and noise analyses, so
* the switches are conductances of 1 kS, closed while clk is above vdd/2.
bswitch_p vinp mid_p i = v(vinp, mid_p) * (v(clk) > v(vdd) / 2 ? 1e3 : 1e-12)
bswitch_n vinn mid_n i = v(vinn, mid_n) * (v(clk) > v(vdd) / 2 ? 1e3 : 1e-12)
rp mid_p voutp 70
rn mid_n voutn 70
cp voutp vss 2p
cn voutn vss 2p

* nets that the bench forces or sets in the track operating point
rtop_p boot_top_p vss 1meg
rbot_p boot_bot_p vss 1meg
rtop_n boot_top_n vss 1meg
rbot_n boot_bot_n vss 1meg
rgate_p gate_p vss 1meg
rgate_n gate_n vss 1meg
.ends plecta_th
