.include bench_core.spice

.subckt bgr vdd vss vref
* vref follows the live core up to 80 C and falls by 20 mV/K above it, so
* it is below 0.6 V from 91 C on
vctrl2 ctrl2 vss 0
xcore vdd vss core bgr_core
blift vref core v = -0.02 * max(temper - 80, 0)
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
