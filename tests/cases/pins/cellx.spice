* cellx.spice   pin-set test case
.subckt cellx a y
+ vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends cellx
