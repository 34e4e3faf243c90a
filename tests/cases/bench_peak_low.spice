.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* two band-pass paths from the supply with Q = 1, each peaking at its own gain:
* -10.8 dB at 100 kHz, 0.2 dB past the stability bench's limit, and -30 dB
* at 10 MHz
rlow vdd low 1591.55
llow low vss 2.53303m
clow low vss 1n
rhigh vdd high 1591.55
lhigh high vss 25.3303u
chigh high vss 10p
bout vref vss v = 0.8 + 0.2884 * v(low, vss) + 0.031623 * v(high, vss)
.ends
