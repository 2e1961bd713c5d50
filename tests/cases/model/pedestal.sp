* pedestal.sp   held minus tracked output at the third sampling edge
.control
pre_osdi plecta_th.osdi
.endc
vvdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 0 1n 1n 44n 100n)
vmid mid 0 0.9
vhigh high 0 1.2
vlow low 0 0.6
.model th_tt plecta_th corner=0
n1 mid mid voutp voutn clk vdd 0 th_tt
n2 high low voutp2 voutn2 clk vdd 0 th_tt
.control
set num_threads=1
tran 10p 260n
* the clock's fall is centred on 245.5 ns
meas tran tracked_p find v(voutp) at=244.5n
meas tran tracked_n find v(voutn) at=244.5n
meas tran held_p find v(voutp) at=255.5n
meas tran held_n find v(voutn) at=255.5n
meas tran tracked_p2 find v(voutp2) at=244.5n
meas tran tracked_n2 find v(voutn2) at=244.5n
meas tran held_p2 find v(voutp2) at=255.5n
meas tran held_n2 find v(voutn2) at=255.5n
let pedestal_p = 1000 * (held_p - tracked_p)
let pedestal_n = 1000 * (held_n - tracked_n)
let pedestal_high = 1000 * (held_p2 - tracked_p2)
let pedestal_low = 1000 * (held_n2 - tracked_n2)
echo "pedestal_p_mv = $&pedestal_p"
echo "pedestal_n_mv = $&pedestal_n"
echo "pedestal_high_mv = $&pedestal_high"
echo "pedestal_low_mv = $&pedestal_low"
.endc
.end
