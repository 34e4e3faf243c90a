* loop_cells.spice with a kit pmos in the cell gated from the regulation
* loop's cut net that is not on the load side of the cut.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt mirror cgate e vss vdd
XMC3 e cgate vss tap rin=10k gm=-1m
XMX vss cgate vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
xmirror g e vss vdd mirror
gdrive2 g vss e vss 10m
r1b g vss 20k
c1b g vss 15.9155n
r2b e vss 10k
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
