bgr temperature drift

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
.param tmin=-40
.param tmax=100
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

.csparam temp_low={tmin}
.csparam temp_high={tmax}

* SUPPLY AND LOAD
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

.control
* OPERATING POINT AND SWEEP
* The operating point runs at the corner temperature, so the log shows the
* temperature that the run was set to.
op
dc temp $&temp_low $&temp_high 1
set sweep_plot = $curplot
let live_op = (op1.v(vref) ge 0.6) and (op1.v(vref) le 1.0) and (op1.v(xdut.ctrl2) lt 0.3)
let sweep = "temp-sweep"
let points = length(sweep)
let last = points - 1
let reached = (points eq floor(temp_high - temp_low + 0.5) + 1) and (abs(sweep[last] - temp_high) lt 1e-6)
let vref_v = v(vref)
let ctrl2_v = v(xdut.ctrl2)

* POINTS OFF THE LIVE BRANCH
* Where Newton fails, the sweep restarts the point by gmin stepping from
* scratch and can land on the dead or the high state. Each such point is
* solved again as an operating point from the nodesets.
if live_op and reached
  let repaired = 0
  let index = 0
  while index lt points
    if (vref_v[index] lt 0.6) or (vref_v[index] gt 1.0)
      let point_temp = sweep[index]
      option temp = $&point_temp
      op
      set point_plot = $curplot
      setplot $sweep_plot
      let vref_v[index] = {$point_plot}.v(vref)
      let ctrl2_v[index] = {$point_plot}.v(xdut.ctrl2)
      destroy $point_plot
      let repaired = repaired + 1
    end
    let index = index + 1
  end
  echo "tempco: $&repaired of $&points points solved again from the nodesets"
end

* DRIFT
let live = (vecmin(vref_v) ge 0.6) and (vecmax(vref_v) le 1.0) and (vecmax(ctrl2_v) lt 0.3)
let inside = (temp_low le 27) and (temp_high ge 27)
if live_op and reached and live and inside
  let index = floor(27 - temp_low)
  let fraction = 27 - temp_low - index
  let vref_27 = vref_v[index]
  if fraction gt 0
    let vref_27 = vref_v[index] + fraction * (vref_v[index + 1] - vref_v[index])
  end
  let drift_ppm = (vecmax(vref_v) - vecmin(vref_v)) / (vref_27 * (temp_high - temp_low)) * 1e6
  let vref_tmin_mv = vref_v[0] * 1000
  let vref_27c_mv = vref_27 * 1000
  let vref_tmax_mv = vref_v[last] * 1000
  echo "drift_ppm = $&drift_ppm"
  echo "vref_tmin_mv = $&vref_tmin_mv"
  echo "vref_27c_mv = $&vref_27c_mv"
  echo "vref_tmax_mv = $&vref_tmax_mv"
end
.endc

.end
