* Single-pole regulation loop, T0 = 1m * 10k * 10m * 10k = 1000 with its pole
* at 1 kHz, live with vref at 1 mV under the top of the band and ctrl2 at
* 0.5 mV under its limit.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.9995
vctrl2 ctrl2 vss 0.2995
gdrive g vss e vss 10m
r1 g vss 20k
c1 g vss 15.9155n
XMC3 e g vss tap rin=20k gm=-1m
r2 e vss 10k
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
