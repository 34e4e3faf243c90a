.include bench_core.spice

.subckt bgr vdd vss vref
* the live core, whose ctrl2 rises by 40 mV per mV of supply below 1.105 V,
* so it is above 0.3 V at 1.09 and 1.08 V
bctrl2 ctrl2 vss v = 40 * max(1.105 - v(vdd, vss), 0)
xcore vdd vss core bgr_core
vout vref core 0
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
