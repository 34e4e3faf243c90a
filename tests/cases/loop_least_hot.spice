* Three-pole regulation loop, T0 = 1000 at 27 C with poles at 1 kHz, 2 MHz
* and 10 MHz. r2 sets both T0 and the second pole, and its resistance rises
* with temperature, so the least phase and gain margins fall at 100 C.
* From the poles: PM 71.5 deg and GM 24.8 dB at -40 C, 49.6 deg and 19.0 dB
* at 100 C.

.subckt tap d g s rin=1e15 gm=0
rin g s {rin}
gout d s g s {gm}
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
gdrive g vss f vss 1m
r1 g vss 20k
c1 g vss 15.9155n
XMC3 e g vss tap rin=20k gm=-1m
r2 e vss 10k tc1=0.004
c2 e vss 7.95775p
gmid f vss e vss -1m
r3 f vss 10k
c3 f vss 1.59155p
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(drive)=0 v(load)=0
