* loop_cells.spice with XMC3 two cells below bgr, deeper than the cut
* reaches.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt cascode cgate e vss
XMC3 e cgate vss tap rin=10k gm=-1m
.ends

.subckt mirror cgate e vss
xcascode cgate e vss cascode
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
xmirror g e vss mirror
gdrive2 g vss e vss 1m
r1b g vss 10k
c1b g vss 15.9155n
r2b e vss 10k
c2b e vss 1.59155p
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
