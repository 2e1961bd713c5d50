v {xschem version=3.4.5 file_version=1.2 generator=prims/mim_array.tcl}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
description="MiM array, 1 groups of 1 x 0.09 pF, common centroid, ring 0"
}
V {}
S {}
E {}
B 4 -80 -30 80 30 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=top1 dir=inout}
T {top1} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=bot dir=inout}
T {bot} 75 4 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
