.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* settles near 47 us, dips from 61 us, back in the band near 125.6 us
btarget target vss v = v(vdd, vss) * 2 / 3
vdip drive target pwl(0 0 60u 0 61u -0.1 100u -0.1 101u 0)
rfilter drive vref 10k
cfilter vref vss 1n
.ends
