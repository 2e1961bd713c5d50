v {xschem version=3.4.5 file_version=1.2 generator=prims/dnw_ring.tcl}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
description="deep n-well ring, isolated p-well 12 x 14 um, rings 0.41 um"
}
V {}
S {}
E {}
B 4 -80 -30 80 30 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=n dir=inout}
T {n} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=p dir=inout}
T {p} 75 4 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
