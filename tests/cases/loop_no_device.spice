* loop_two_pole.spice without XMPCS, one of the devices on the main
* loop's load side.

* input resistance from g to s and a current gm v(g, s) from d to s
.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0

* main loop, cut at pg
gdrive pg vss c vss 1m
r1 pg vss 10k
c1 pg vss 15.9155n
XM1 c pg vss tap rin=10k gm=-1m
r2 c vss 10k
c2 c vss 1.59155p
XM2 vss pg vss tap
XM3 vss pg vss tap
XM3B vss pg vss tap
XML vss pg vss tap

* regulation loop, cut at g
gdrive2 g vss e vss 1m
r1b g vss 10k
c1b g vss 15.9155n
XMC3 e g vss tap rin=10k gm=-1m
r2b e vss 10k
c2b e vss 1.59155p
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
