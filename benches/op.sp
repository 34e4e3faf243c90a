bgr operating point

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
.nodeset v(vref)=0.8022
.nodeset v(xdut.vx)=0.6574
.nodeset v(xdut.vy)=0.6574
.nodeset v(xdut.pg)={vdd-0.47}
.nodeset v(xdut.pc)={vdd-0.52}
.nodeset v(xdut.xmirror.ax)={vdd-0.17}
.nodeset v(xdut.xmirror.ay)={vdd-0.17}
.nodeset v(xdut.xmirror.ao)={vdd-0.18}
.nodeset v(xdut.g)={vdd-0.53}
.nodeset v(xdut.xstart.ok)={vdd-0}
.nodeset v(xdut.xstart.ctrl1)=0
.nodeset v(xdut.ctrl2)=0
* END PARAMETERS

* SUPPLY AND LOAD
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

* MEASUREMENT
.control
op
let vref_v = v(vref)
* ctrl2 high means the start-up still holds the mirror gate
let released = v(xdut.ctrl2) lt 0.3
if (vref_v ge 0.6) and (vref_v le 1.0) and released
  let vref_mv = vref_v * 1000
  let iq_ua = -i(vdd) * 1e6
  echo "vref_mv = $&vref_mv"
  echo "iq_ua = $&iq_ua"
end
.endc

.end
