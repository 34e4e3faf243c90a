* Single-pole regulation loop with T0 = 1m * 10k * 5u * 10k = 0.5, below 1 everywhere.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
gdrive g vss e vss 5u
r1 g vss 20k
c1 g vss 15.9155n
XMC3 e g vss tap rin=20k gm=-1m
r2 e vss 10k
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
