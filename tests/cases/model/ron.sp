* ron.sp   on-resistance in track at 0.9 V and 1.2 V
.control
pre_osdi plecta_th.osdi
.endc
vvdd vdd 0 1.8
vclk clk 0 1.8
vmid mid 0 0.9
vhigh high 0 1.2

* Each output sits 1 mV below its input, so the switch carries 1 mV / ron.
vtt_p   tt_p   mid   -1m
vtt_n   tt_n   high  -1m
vff_p   ff_p   mid   -1m
vff_n   ff_n   high  -1m
vtt2_p  tt2_p  mid   -1m
vtt2_n  tt2_n  high  -1m
vcl_p   cl_p   mid   -1m
vcl_n   cl_n   high  -1m

* The override of corner 2 must show only where corner 2 is selected.
.model th_tt    plecta_th corner=0
.model th_ff    plecta_th corner=2 ron0_c2=60 ron3_c2=100
.model th_tt2   plecta_th corner=0 ron0_c2=60 ron3_c2=100
.model th_clamp plecta_th corner=0 ron1_c0=-1000

ntt  mid high tt_p  tt_n  clk vdd 0 th_tt
nff  mid high ff_p  ff_n  clk vdd 0 th_ff
ntt2 mid high tt2_p tt2_n clk vdd 0 th_tt2
ncl  mid high cl_p  cl_n  clk vdd 0 th_clamp

.control
set num_threads=1
op
let ron_mid = 1m / i(vtt_p)
let ron_high = 1m / i(vtt_n)
let ron_ff_mid = 1m / i(vff_p)
let ron_ff_high = 1m / i(vff_n)
let ron_tt2_mid = 1m / i(vtt2_p)
let ron_tt2_high = 1m / i(vtt2_n)
let ron_clamp_mid = 1m / i(vcl_p)
let ron_clamp_high = 1m / i(vcl_n)
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"
echo "ron_ff_mid_ohm = $&ron_ff_mid"
echo "ron_ff_high_ohm = $&ron_ff_high"
echo "ron_tt2_mid_ohm = $&ron_tt2_mid"
echo "ron_tt2_high_ohm = $&ron_tt2_high"
echo "ron_clamp_mid_ohm = $&ron_clamp_mid"
echo "ron_clamp_high_ohm = $&ron_clamp_high"
.endc
.end
