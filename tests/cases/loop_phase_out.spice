* Two-pole regulation loop, T0 = 1m * 1MEG * 1m * 1MEG = 1e6, with both poles
* at 0.99131 Hz, c = 1 / (2 pi 1MEG 0.99131). The phase at 1 Hz is
* -2 atan(1 / 0.99131) = -90.5 deg.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
gdrive g vss e vss 1m
r1 g vss 2MEG
c1 g vss 160.550n
XMC3 e g vss tap rin=2MEG gm=-1m
r2 e vss 1MEG
c2 e vss 160.550n
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
