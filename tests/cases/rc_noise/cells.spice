* Stand-in of an rc netlist of plecta_th for study/rc_noise/held_noise.tcl
* (tests/rc_noise.test). Side p: a 100 ohm switch into two 1 pF units
* whose top plates reach the port voutp through 5 ohm each and join
* through 20 ohm; their bottoms are vss itself. Side n: one 2 pF unit on
* the port. The MiM model is a plain capacitor here, so no kit is read.
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 l=1 w=1
c1 c0 c1 1p
.ends
.subckt plecta_th vinp vinn voutp voutn clk vdd vss
rsw vinp voutp__a 100
X1 voutp__a vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X2 voutp__c vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
rpa voutp voutp__a 5
rpc voutp voutp__c 5
rac voutp__a voutp__c 20
rswn vinn voutn 100
X3 voutn vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X4 voutn vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
.ends
