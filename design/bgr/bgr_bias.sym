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
B 4 -40 -20 40 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -60 0 -40 0 {}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=nbias dir=inout}
L 4 -60 20 -40 20 {}
T {nbias} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=pbias dir=inout}
L 4 -60 40 -40 40 {}
T {pbias} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vss dir=inout}
L 4 -60 60 -40 60 {}
T {vss} -35 54 0 0 0.15 0.15 {}
