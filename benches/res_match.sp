res_match: ratio of the two halves of the res_xhigh_po common-centroid array
* ----------------------------------------------------------------------
* res_match.sp   RA and RB of plecta_res_xhpo_w5p73_l25_s8_g2_d1
* ----------------------------------------------------------------------

* Both groups carry vdd from their first end to ground, so the voltage
* and substrate coefficients act alike on each.
xdut a1 a2 b1 b2 sub plecta_res_xhpo_w5p73_l25_s8_g2_d1
va1  a1  0 dc {vdd}
vb1  b1  0 dc {vdd}
va2  a2  0 dc 0
vb2  b2  0 dc 0
vsub sub 0 dc 0

.control
op
let ra_ohm = (v(a1) - v(a2))/(-i(va1))
let rb_ohm = (v(b1) - v(b2))/(-i(vb1))
* signed, group A minus group B over their mean
let ratio_err_pct = 100*(ra_ohm - rb_ohm)/((ra_ohm + rb_ohm)/2)
print ra_ohm rb_ohm ratio_err_pct
.endc
.end
