.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* vref follows 2/3 of the supply through a 1 MHz tank (L and C). A van der
* Pol conductance of -10 uS for small swings holds a limit cycle of
* 2 * sqrt(10 uS / (3 * 0.03333 S/V2)) = 20 mV around the operating point.
* It grows at only 10 uS / (2 * 1 nF) = 5000 per second, so a step that
* damps a 1 MHz ring faster than that lets it die into an apparent settling.
btarget target vss v = v(vdd, vss) * 2 / 3
ltank vref target 25.33u
ctank vref vss 1n
* the cube is written out, because x ^ 3 of a negative x is not -|x| ^ 3 here
bvdp vref target i = -1e-5 * v(vref, target) + 0.03333 * v(vref, target) * v(vref, target) * v(vref, target)
* 20 pC centred on 2 us starts the oscillation at that size
ikick vss vref pwl(0 0 1.9945u 0 1.9955u 2m 2.0045u 2m 2.0055u 0)
.ends
