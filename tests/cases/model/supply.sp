* supply.sp   average supply current over ten clock periods
.control
pre_osdi plecta_th.osdi
.endc
vvdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 0 1n 1n 44n 100n)
vmid mid 0 0.9
.model th_tt plecta_th corner=0
n1 mid mid voutp voutn clk vdd 0 th_tt
clp voutp 0 50f
cln voutn 0 50f
.control
set num_threads=1
tran 10p 1100n
meas tran idd avg i(vvdd) from=100n to=1100n
let supply = -1e6 * idd
echo "supply_ua = $&supply"
.endc
.end
