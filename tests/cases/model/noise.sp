* noise.sp   track-mode output noise of the model at 125 C
.control
pre_osdi plecta_th.osdi
.endc
vvdd vdd 0 1.8
vclk clk 0 1.8
vsp vinp 0 dc 0.9 ac 1
vsn vinn 0 dc 0.9
.model th_tt plecta_th corner=0
n1 vinp vinn voutp voutn clk vdd 0 th_tt
clp voutp 0 50f
cln voutn 0 50f
.temp 125
.control
set num_threads=1
* KLU does not run .noise in ngspice 45, so the sparse solver is selected.
option sparse
noise v(voutp) vsp dec 200 1 100g
setplot noise2
let noise = 1e6 * onoise_total
echo "noise_uv = $&noise"
.endc
.end
