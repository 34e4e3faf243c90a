bgr loop stability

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

.csparam stop_time=40e-6
.csparam window=20e-6

* SUPPLY AND LOAD
* The transient steps the supply by 10 mV at 1 us, and the ac analysis
* drives it with 1 V.
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 1u {vdd} 1.001u {vdd+0.01})
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

.control
op
let vref_op = v(vref)
* ctrl2 high means the start-up still holds the mirror gate
let live_op = (vref_op ge 0.6) and (vref_op le 1.0) and (v(xdut.ctrl2) lt 0.3)
if live_op

  * STEP RESPONSE
  * No uic: the transient starts from the operating point above. At 40 us
  * and a 10 ns step the block of commit 4de6011 read 19905 uV at slow_rlow,
  * -40 C and 1688 uV at fast, -40 C, and 20227 and 1711 uV at 5 ns (run
  * "stability halving 40 us 2026-12-23"), so 10 ns resolves the 1 MHz
  * ringing of the output cascode's loop. A 100 us run at 5 ns gave the
  * same verdict at four times the cost.
  tran 10n $&stop_time 0 10n
  let times = time
  let vref_v = v(vref)
  let points = length(times)
  let reached = abs(times[points - 1] - stop_time) lt 1e-9
  let same_start = abs(vref_v[0] - op1.v(vref)) lt 1e-4
  let live = (vecmin(vref_v) ge 0.6) and (vecmax(vref_v) le 1.0) and (vecmax(v(xdut.ctrl2)) lt 0.3)

  * RINGING IN THE LAST 20 US
  * Points outside the window are set to 0 V for the maximum and to 2 V for
  * the minimum, past the live band on both sides.
  let inside = times ge (stop_time - window)
  let top = vecmax(vref_v * inside)
  let bottom = vecmin(vref_v * inside + 2 * (1 - inside))
  let enough = mean(inside) * points ge 100
  if reached and same_start and live and enough
    let ring_pp_uv = (top - bottom) * 1e6
    echo "ring_pp_uv = $&ring_pp_uv"
  end

  * SUPPLY GAIN
  ac dec 1000 1k 100meg
  let gain_db = db(v(vref) / v(vdd))
  let swept = length(gain_db) eq 5001
  if swept
    let supply_peak_db = vecmax(gain_db)
    echo "supply_peak_db = $&supply_peak_db"
  end
end
.endc

.end
