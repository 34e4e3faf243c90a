.include bench_core.spice

.subckt bgr vdd vss vref
* vref follows the live core up to a 1.295 V supply and rises by 20 mV per
* mV above it, so it is above 1.0 V at 1.31 and 1.32 V
vctrl2 ctrl2 vss 0
xcore vdd vss core bgr_core
blift vref core v = 20 * max(v(vdd, vss) - 1.295, 0)
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
