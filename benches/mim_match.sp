mim_match: side-to-side capacitance ratio of the 2x2 common-centroid MiM array
* ----------------------------------------------------------------------
* mim_match.sp   ratio of the two sides of plecta_mim_cc_2x2_u1p0_r1
* ----------------------------------------------------------------------

* Both tops move together, so top-to-top coupling carries no current and
* each source sees only its own side's capacitance to bot and substrate.
xdut top1 top2 bot plecta_mim_cc_2x2_u1p0_r1
vtop1 top1 0 dc {vdd/2} ac 1
vtop2 top2 0 dc {vdd/2} ac 1
vbot  bot  0 dc 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c1_pf = -imag(i(vtop1))/omega*1e12
let c2_pf = -imag(i(vtop2))/omega*1e12
* signed, top1 over top2
let ratio_err_pct = 100*(c1_pf/c2_pf - 1)
print c1_pf c2_pf ratio_err_pct
.endc
.end
