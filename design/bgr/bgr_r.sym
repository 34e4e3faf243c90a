v {xschem version=3.4.6 file_version=1.2
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -40 -20 40 100 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vx dir=inout}
L 4 -60 0 -40 0 {}
T {vx} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vy dir=inout}
L 4 -60 20 -40 20 {}
T {vy} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vq2 dir=inout}
L 4 -60 40 -40 40 {}
T {vq2} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vo dir=inout}
L 4 -60 60 -40 60 {}
T {vo} -35 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
L 4 -60 80 -40 80 {}
T {vss} -35 74 0 0 0.15 0.15 {}
