v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=y dir=inout}
