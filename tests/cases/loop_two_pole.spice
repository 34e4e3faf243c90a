* Both loops are the same two-pole loop, T = T0 / ((1 + s/p1) (1 + s/p2)),
* with finite impedance on both sides of the cut. Worked out from the
* element values:
*   closed, the cut joins r1 and the 10k input of the load side, 5 kohm
*   T0 = 1m * 5k * 1m * 10k = 50
*   p1 = 1 / (2 pi 5k 15.9155n) = 2.000 kHz
*   p2 = 1 / (2 pi 10k 1.59155p) = 10.00 MHz
*   |T| = 1 where (1 + (f/p1)^2) (1 + (f/p2)^2) = 50^2, so f = 99.97 kHz
*   phase there = -atan(99.97k / 2k) - atan(99.97k / 10M) = -88.854 - 0.573
*   PM = 180 - 89.427 = 90.573 deg
* The phase tends to -180 deg without reaching it, so there is no gain margin.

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
XMPCS vss pg vss tap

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
