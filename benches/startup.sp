bgr start-up

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
.param tramp=1e-6
.nodeset v(vref)=0.8022
.nodeset v(xdut.vx)=0.6574
.nodeset v(xdut.vy)=0.6574
.nodeset v(xdut.pg)={vdd-0.47}
.nodeset v(xdut.pc)={vdd-0.52}
.nodeset v(xdut.ax)={vdd-0.17}
.nodeset v(xdut.ay)={vdd-0.17}
.nodeset v(xdut.ao)={vdd-0.18}
.nodeset v(xdut.g)={vdd-0.53}
.nodeset v(xdut.ok)={vdd-0}
.nodeset v(xdut.ctrl1)=0
.nodeset v(xdut.ctrl2)=0
* END PARAMETERS

.csparam ramp={tramp}
.csparam stop_time={tramp + 300e-6}

* SUPPLY AND LOAD
* The operating point takes the dc value and the transient the ramp from 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

* FINAL VALUE
.control
op

* START-UP
* uic starts every node at 0 V and skips the operating point, so the
* nodesets above never reach the transient. The 0.1 us step resolves the
* 1 us ramp and a 1% band.
tran 0.1u $&stop_time 0 0.1u uic

* SETTLING
let final = op1.v(vref)
let vref_v = tran1.v(vref)
let times = tran1.time
let points = length(vref_v)
let band = 0.01 * final
let outside = abs(vref_v - final) gt band
let reached = abs(times[points - 1] - stop_time) lt 1e-9
let live = (final ge 0.6) and (final le 1.0) and (op1.v(xdut.ctrl2) lt 0.3)
if reached and live and (outside[points - 1] eq 0)
  let last = vecmax(outside * vector(points))
  let edge = final - band
  if vref_v[last] gt final
    let edge = final + band
  end
  let entry = times[last] + (times[last + 1] - times[last]) * (edge - vref_v[last]) / (vref_v[last + 1] - vref_v[last])
  let settle_us = (entry - ramp) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
.endc

.end
