v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
L 4 -70 0 -50 0 {}
L 4 0 30 0 50 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=ibias dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {ibias} -45 -6 0 0 0.2 0.2 {}
T {vss} -5 10 0 0 0.2 0.2 {}
T {bias} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 50 35 0 1 0.2 0.2 {}
