bgr line regulation

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
.param vlo=1.08
.param vhi=1.32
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

.csparam supply_low={vlo}
.csparam supply_high={vhi}

* SUPPLY AND LOAD
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

.control
let steps = 24
let supply_step = (supply_high - supply_low) / steps

* OPERATING POINT AND SWEEP
op
dc vdd $&supply_low $&supply_high $&supply_step
set sweep_plot = $curplot
let live_op = (op1.v(vref) ge 0.6) and (op1.v(vref) le 1.0) and (op1.v(xdut.ctrl2) lt 0.3)
let sweep = v(vdd)
let points = length(sweep)
let last = points - 1
let reached = (points eq steps + 1) and (abs(sweep[last] - supply_high) lt 1e-6)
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
      let point_supply = sweep[index]
      alter vdd dc = $&point_supply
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
  echo "line: $&repaired of $&points points solved again from the nodesets"
end

* REGULATION
let live = (vecmin(vref_v) ge 0.6) and (vecmax(vref_v) le 1.0) and (vecmax(ctrl2_v) lt 0.3)
if live_op and reached and live
  let line_mv_per_v = (vecmax(vref_v) - vecmin(vref_v)) / (supply_high - supply_low) * 1000
  echo "line_mv_per_v = $&line_mv_per_v"
end
.endc

.end
