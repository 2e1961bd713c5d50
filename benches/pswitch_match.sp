pswitch_match: on-resistance mismatch of the pfet_01v8 switch pair
* ----------------------------------------------------------------------
* pswitch_match.sp   Ron of both devices of plecta_psw_w6_l0p5_f2_d2_none
* ----------------------------------------------------------------------

* Sources at mid-scale, gates at VSG = VDD, 10 mV across each channel,
* n-well at vdd.
xdut d1 g1 s1 d2 g2 s2 b plecta_psw_w6_l0p5_f2_d2_none
vs1 s1 0 dc 0.9
vs2 s2 0 dc 0.9
vg1 g1 0 dc {0.9 - vdd}
vg2 g2 0 dc {0.9 - vdd}
vd1 d1 0 dc 0.89
vd2 d2 0 dc 0.89
vb  b  0 dc {vdd}

.control
op
let ron1_ohm = 0.01/i(vd1)
let ron2_ohm = 0.01/i(vd2)
* signed, device 1 minus device 2 over their mean
let ron_err_pct = 100*(ron1_ohm - ron2_ohm)/((ron1_ohm + ron2_ohm)/2)
print ron1_ohm ron2_ohm ron_err_pct
.endc
.end
