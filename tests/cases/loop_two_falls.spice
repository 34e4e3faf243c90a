* Regulation loop whose |T| falls through 1 twice: a single pole and a series
* RLC resonance, T = T0 / ((1 + s/p1) (1 + s R C + s^2 L C)).
*   T0 = 1m * 10k * 10m * 10k = 1000, p1 = 1 / (2 pi 10k 15.9155n) = 1 kHz
*   f0 = 1 / (2 pi sqrt(L C)) = 3 MHz, Q = sqrt(L / C) / R = 5
*   |T| at f0 = 1000 * 1k / 3M * 5 = 1.67, and below 1 at 1.5 MHz
* Worked out from T: the first fall is at 1.177 MHz with PM 84.75 deg, the
* last at 3.298 MHz with PM -43.49 deg.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
gdrive g vss z vss 10m
r1 g vss 20k
c1 g vss 15.9155n
XMC3 e g vss tap rin=20k gm=-1m
r2 e vss 10k
ebuf x vss e vss 1
rres x y 10.6103
lres y z 2.81448u
cres z vss 1n
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
