v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 -40 -70 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 40 -70 40 -50 {}
L 4 0 50 0 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=v1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=v2 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vt dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=ib dir=in}
B 5 37.5 -72.5 42.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {v1} -75 -26 0 0 0.2 0.2 {}
T {v2} -75 14 0 0 0.2 0.2 {}
T {out} 75 -26 0 1 0.2 0.2 {}
T {vt} -45 -45 0 0 0.2 0.2 {}
T {ib} -5 -45 0 0 0.2 0.2 {}
T {vdd} 35 -45 0 0 0.2 0.2 {}
T {vss} -5 30 0 0 0.2 0.2 {}
T {r2r} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 55 0 1 0.2 0.2 {}
