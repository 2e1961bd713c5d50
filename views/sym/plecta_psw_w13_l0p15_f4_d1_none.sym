v {xschem version=3.4.5 file_version=1.2 generator=prims/switch_pair.tcl}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
description="pfet_01v8 switch, 4 fingers of 3.25/0.15 per device"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=d dir=inout}
T {d} 75 -26 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=g dir=in}
T {g} -75 -26 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=s dir=inout}
T {s} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=b dir=inout}
T {b} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
