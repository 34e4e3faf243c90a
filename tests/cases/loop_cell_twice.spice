* loop_cells.spice with the cell that holds the load side placed twice, so
* a port added for the cut would reach both copies.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt mirror cgate e vss
XMC3 e cgate vss tap rin=10k gm=-1m
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
xmirror g e vss mirror
xspare g spare vss mirror
gdrive2 g vss e vss 1m
r1b g vss 10k
c1b g vss 15.9155n
r2b e vss 10k
c2b e vss 1.59155p
r3 spare vss 10k
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
