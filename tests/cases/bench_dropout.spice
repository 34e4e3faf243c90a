.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* live at the operating point, falls to 0 V from 30 us, inside the stability
* bench's transient
venable enable vss pwl(0 1 30u 1 31u 0)
btarget target vss v = v(vdd, vss) * v(enable, vss) * 2 / 3
rfilter target vref 10k
cfilter vref vss 1n
.ends
