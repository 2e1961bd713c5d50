v {xschem version=3.4.5 file_version=1.2 generator=prims/mim_array.tcl}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
description="MiM array, 2 groups of 2 x 1.0 pF, common centroid, ring 1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=top1 dir=inout}
T {top1} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=top2 dir=inout}
T {top2} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=bot dir=inout}
T {bot} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
