v {xschem version=3.4.5 file_version=1.2 generator=prims/ptap_ring.tcl}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
description="p+ tap ring, inner box 20 x 10 um, ring 0.41 um"
}
V {}
S {}
E {}
B 4 -80 -20 80 20 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=sub dir=inout}
T {sub} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 25 0 0 0.2 0.2 {hcenter=true}
