.include bench_core.spice

.subckt bgr vdd vss vref
* the live core, whose ctrl2 rises by 50 mV/K below -20 C, so it is above
* 0.3 V from -27 C down
bctrl2 ctrl2 vss v = 0.05 * max(-20 - temper, 0)
xcore vdd vss core bgr_core
vout vref core 0
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
