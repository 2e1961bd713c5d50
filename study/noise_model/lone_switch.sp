* lone_switch.sp   sampled noise of M11 alone against kT/C, 125 C
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 125
.param follow = 1

* the gate follows the input 1.8 V above it (follow = 1) or is held at
* 2.7 V (follow = 0)
vsp sp 0 dc 0.9 ac 1
rsp sp vinp 50
egate gate vinp_ref vinp 0 {follow}
vref vinp_ref 0 dc 1.8
x1 voutp gate vinp 0 sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
x2 voutp gate vinp 0 sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
x3 voutp gate vinp 0 sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
x4 voutp gate vinp 0 sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
cs voutp 0 2.05p
iprobe 0 voutp dc 0 ac 0

* the hold node's capacitance from a 1 MHz current probe, as in
* benches/noise.sp
.control
set num_threads=1
foreach f 1 0
  alterparam follow=$f
  reset
  op
  noise v(voutp) vsp dec 20 1 100g
  let n = onoise_total
  set n = "$&n"
  alter vsp acmag=0
  alter iprobe acmag=1
  ac lin 1 1meg 1meg
  let c = imag(1/v(voutp))/(2*pi*1meg)
  let k = sqrt(1.380649e-23*398.15/c)
  let r = $n / k
  echo "follow $f noise $n cap $&c ratio $&r"
  alter vsp acmag=1
  alter iprobe acmag=0
end
.endc
.end
