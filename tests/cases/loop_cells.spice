* loop_two_pole.spice with the load side of both cuts in a cell that bgr
* places once, as the product places its mirror. The cell names the cut
* nets gate and cgate, and r1b of the regulation loop sits in the cell on
* the driver side. The closed-form result is that of loop_two_pole.spice.

* input resistance from g to s and a current gm v(g, s) from d to s
.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt mirror gate cgate c e vss
XM1 c gate vss tap rin=10k gm=-1m
XM2 vss gate vss tap
XM3 vss gate vss tap
XM3B vss gate vss tap
XML vss gate vss tap
XMPCS vss gate vss tap
XMC3 e cgate vss tap rin=10k gm=-1m
r1b cgate vss 10k
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
xmirror pg g c e vss mirror

* main loop, cut at pg
gdrive pg vss c vss 1m
r1 pg vss 10k
c1 pg vss 15.9155n
r2 c vss 10k
c2 c vss 1.59155p

* regulation loop, cut at g
gdrive2 g vss e vss 1m
c1b g vss 15.9155n
r2b e vss 10k
c2b e vss 1.59155p
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
