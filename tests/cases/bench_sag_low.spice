.include bench_core.spice

.subckt bgr vdd vss vref
* vref follows the live core down to a 1.105 V supply and falls by 20 mV
* per mV below it, so it is below 0.6 V at 1.09 and 1.08 V
vctrl2 ctrl2 vss 0
xcore vdd vss core bgr_core
blift vref core v = -20 * max(1.105 - v(vdd, vss), 0)
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
