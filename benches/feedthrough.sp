* feedthrough.sp   input to held output in hold, clock stopped
.param fin = 4.9e6
.param vcm = 0.9
.param amp = 0.3
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 1n {vdd} 45n {vdd} 46n 0 100n 0 101n {vdd} 145n {vdd} 146n 0)
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp} {fin} 0 0 0)
rsp sp vinp 50
rsn sn vinn 50
xdut vinp vinn voutp voutn clk vdd vss plecta_th
clp voutp 0 50f
cln voutn 0 50f
.control
set num_threads=1
* 49 whole periods of the input, from 0.3 us, well after the last sampling edge
tran 0.2n 10.3u 0.3u 1n
linearize v(voutp) v(voutn) v(vinp) v(vinn)
let points = length(time) - 1
let span = time[0,points-1]
let held = v(voutp)[0,points-1] - v(voutn)[0,points-1]
let input = v(vinp)[0,points-1] - v(vinn)[0,points-1]
let phase = 2 * pi * 4.9e6 * span
let held_c = mean(held * cos(phase))
let held_s = mean(held * sin(phase))
let input_c = mean(input * cos(phase))
let input_s = mean(input * sin(phase))
let ratio = sqrt(held_c^2 + held_s^2) / sqrt(input_c^2 + input_s^2)
let feedthrough = 20 * log10(ratio)
let input_vpp = 4 * sqrt(input_c^2 + input_s^2)
echo "input_vpp = $&input_vpp"
echo "feedthrough_db = $&feedthrough"
.endc
.end
