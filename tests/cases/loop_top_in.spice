* loop_top_out.spice with the pole at 0.99 MHz, so |T| at 1 GHz is -0.087 dB.
* c1 = 1 / (2 pi 10k 0.99M).

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
gdrive g vss e vss 10m
r1 g vss 20k
c1 g vss 16.0763p
XMC3 e g vss tap rin=20k gm=-1m
r2 e vss 10k
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
