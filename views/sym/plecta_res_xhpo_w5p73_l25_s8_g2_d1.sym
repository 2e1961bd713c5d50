v {xschem version=3.4.5 file_version=1.2 generator=prims/res_array.tcl}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
description="res_xhigh_po array, 2 groups of 8 x 5.73/25, common centroid, dummies 1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=a1 dir=inout}
T {a1} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=a2 dir=inout}
T {a2} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=b1 dir=inout}
T {b1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=b2 dir=inout}
T {b2} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sub dir=inout}
T {sub} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
