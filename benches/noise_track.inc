* noise_track.inc   track operating point of plecta_th for the noise bench

* C3 holds vdd, as at the end of hold, so that the track operating point
* exists in DC.
vboot_p xdut.boot_top_p xdut.boot_bot_p {vdd}
vboot_n xdut.boot_top_n xdut.boot_bot_n {vdd}

* The forced point has a second solution with the switch off (gate_p at
* 1.18 V at ss_cold_low, 27 C). The nodeset keeps the gates high.
.nodeset v(xdut.gate_p)={vcm+vdd} v(xdut.gate_n)={vcm+vdd}
