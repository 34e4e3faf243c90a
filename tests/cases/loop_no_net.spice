* loop_live_high_in.spice with the gate of XMC3 on gx, so there is no net g.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
gdrive gx vss e vss 10m
r1 gx vss 20k
c1 gx vss 15.9155n
XMC3 e gx vss tap rin=20k gm=-1m
r2 e vss 10k
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
