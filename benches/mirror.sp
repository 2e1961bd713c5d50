mirror: output error of the 1:4 nfet_01v8 current mirror
* ----------------------------------------------------------------------
* mirror.sp   output error of plecta_nmirror_w2_l16_f1_r4_d1
* ----------------------------------------------------------------------

* 1 uA into the diode-connected input, output held at VDD/2, source
* and body at ground.
xdut in out s b plecta_nmirror_w2_l16_f1_r4_d1
vdd   vdd 0    dc {vdd}
iin   vdd feed dc 1u
vin   feed in  dc 0
vout  out 0    dc {vdd/2}
vs    s   0    dc 0
vb    b   0    dc 0

.control
op
let iin_ua  = i(vin)*1e6
let iout_ua = -i(vout)*1e6
* signed, output over four times the input
let ratio_err_pct = 100*(iout_ua/(4*iin_ua) - 1)
print iin_ua iout_ua ratio_err_pct
.endc
.end
