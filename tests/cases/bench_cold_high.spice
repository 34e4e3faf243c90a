.include bench_core.spice

.subckt bgr vdd vss vref
* vref follows the live core down to -20 C and rises by 20 mV/K below it,
* so it is above 1.0 V from -30 C down
vctrl2 ctrl2 vss 0
xcore vdd vss core bgr_core
blift vref core v = 0.02 * max(-20 - temper, 0)
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
