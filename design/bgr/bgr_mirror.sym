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
B 4 -40 -20 40 160 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -60 0 -40 0 {}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=pg dir=inout}
L 4 -60 20 -40 20 {}
T {pg} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=pc dir=inout}
L 4 -60 40 -40 40 {}
T {pc} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=g dir=inout}
L 4 -60 60 -40 60 {}
T {g} -35 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vx dir=inout}
L 4 -60 80 -40 80 {}
T {vx} -35 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vy dir=inout}
L 4 -60 100 -40 100 {}
T {vy} -35 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=vref dir=inout}
L 4 -60 120 -40 120 {}
T {vref} -35 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=vss dir=inout}
L 4 -60 140 -40 140 {}
T {vss} -35 134 0 0 0.15 0.15 {}
