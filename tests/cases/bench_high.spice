.include bench_core.spice

.subckt bgr vdd vss vref
* vref is the live core's output lifted by 0.35 V, to about 1.16 V
vctrl2 ctrl2 vss 0
xcore vdd vss core bgr_core
vlift vref core 0.35
.ends

* live point
.nodeset v(xdut.xcore.pg)=0.60
.nodeset v(xdut.xcore.vx)=0.65
.nodeset v(xdut.xcore.vy)=0.65
.nodeset v(xdut.core)=0.80
