.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* vref follows 2/3 of the supply through a 1 MHz tank (L and C), damped by
* rtank, so the envelope falls with tau = 2 rtank ctank = 7.622 us
btarget target vss v = v(vdd, vss) * 2 / 3
ltank vref target 25.33u
ctank vref vss 1n
rtank vref target 3811
* 100 pC centred on 42 us lifts vref by 0.1 V and starts the ring
ikick vss vref pwl(0 0 41.9945u 0 41.9955u 10m 42.0045u 10m 42.0055u 0)
* Settling by hand, with the band 0.01 * 0.8 V = 8 mV: the envelope
* 0.1 V * exp(-s / 7.622 us) meets the band at s = 7.622 us * ln(12.5) =
* 19.25 us after the kick. The peaks come every 0.5 us, so the last one
* outside the band is at s = 19.0 us (8.26 mV), and vref is back inside
* 0.04 us later. settle_us = 42 + 19.04 - 1 (the ramp) = 60.04 us.
.ends
