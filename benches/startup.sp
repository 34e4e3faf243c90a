bgr start-up

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
.param tramp=1e-6
.param tstep=12.5e-9
* END PARAMETERS

* STEP AND HOLD
* The regulation loop crosses at up to 0.69 MHz (fast, -40 C) and the main
* loop at 142 to 236 kHz (run "loop study 2026-12-23 final"). The step study
* ran on an earlier sizing whose regulation loop crossed at up to 2.05 MHz
* (run "loop study 2026-12-23"). At fast, -40 C with a 1 us ramp, settle_us
* was 16.15, 16.16, 16.16, 16.16, 16.16 and 16.16 us
* at 100, 50, 25, 12.5, 6.25 and 3.125 ns (run "start-up step study"), so
* the block alone does not bound the step. The 1 MHz cases do: the ringdown
* printed 57.91, 58.34, 59.69, 60.08 and 60.06 us at 100 to 6.25 ns, and the
* oscillation was damped into a settling at 50 ns and above. Halving 25 ns
* moved the ringdown by less than 0.5 us, so 25 ns resolves a 1 MHz ring.
* That sizing's regulation loop ran at twice that frequency, so tstep is
* 12.5 ns. On the final sizing, 12.5 and 6.25 ns gave 23.13 and 23.13 us at
* slow_rlow, 19.34 and 19.34 us at fast and 22.12 and 22.11 us at sf, all at
* -40 C with a 1 us ramp (run "start-up half step final").
* hold is about three periods of the main loop at its slowest.
.csparam ramp={tramp}
.csparam tstep={tstep}
.csparam stop_time={tramp + 300e-6}
.csparam hold=20e-6
.csparam chunk=2e-6
.csparam rounds_max=160
.csparam coarse=0.5e-6

* The options of signoff/bgr.toml, which tests/benches/run.sh does not read.
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND LOAD
* The operating point takes the dc value and the transient the ramp from 0 V.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

.control
* FINAL VALUE
op
let final = v(vref)
let band = 0.01 * final
let live = (final ge 0.6) and (final le 1.0) and (v(xdut.ctrl2) lt 0.3)
if live eq 0
  echo "startup: the operating point is not live, so no transient is run"
end

* WHOLE RUN AT THE COARSE STEP
* The fine run below ends early, because it is the costly part. This run
* goes on to tramp + 300 us and finds a late exit or a collapse, and its
* step still resolves a ring with a period of hold. A ring that sets in
* after the band has held for hold needs an unstable operating point, and
* the supply step of the stability bench finds that.
if op1.live
  tran $&coarse $&stop_time 0 $&coarse uic
  let points = length(time)
  let outside = abs(v(vref) - op1.final) gt op1.band
  let last = vecmax(outside * vector(points))
  let reached = abs(time[points - 1] - stop_time) lt 1e-9
  let steady = reached and (outside[points - 1] eq 0) and (time[last] le stop_time - hold)
  let exit_time = ramp
  if time[last] gt ramp
    let exit_time = time[last]
  end
  if steady eq 0
    echo "startup: vref is not held inside the band at the end of the coarse run"
  end
end

* START-UP AT THE FINE STEP
* The run is stopped every chunk and ends once vref has stayed inside the
* band for hold, and not before the coarse run's last exit plus hold. It
* first stops after one point, so that every later stop is set inside it.
* A stop set before it starts lies behind the end of the coarse run, and
* ngspice then warns and does not land on it.
if op1.live
  if tran1.steady
    delete all
    stop after 1
    tran $&tstep $&stop_time 0 $&tstep uic
    let next = tran1.exit_time + hold
    let rounds = 0
    let held = 0
    let now = vecmax(time)
    let ended = now ge stop_time * (1 - 1e-9)
    while (held eq 0) and (ended eq 0)
      let rounds = rounds + 1
      delete all
      stop when time > $&next
      resume
      let points = length(time)
      let now = time[points - 1]
      let outside = abs(v(vref) - op1.final) gt op1.band
      let last = vecmax(outside * vector(points))
      if (outside[points - 1] eq 0) and (time[last] le now - hold) and (now ge next)
        let held = 1
      end
      if (held eq 0) and ((now lt next) or (now ge stop_time * (1 - 1e-9)) or (rounds ge rounds_max))
        let ended = 1
      end
      let next = now + chunk
      if next gt stop_time
        let next = stop_time
      end
    end
    delete all
    if held eq 0
      echo "startup: vref is not held inside the band in the fine run"
    end

    * SETTLING
    if held
      let edge = op1.final - op1.band
      if v(vref)[last] gt op1.final
        let edge = op1.final + op1.band
      end
      let entry = time[last] + (time[last + 1] - time[last]) * (edge - v(vref)[last]) / (v(vref)[last + 1] - v(vref)[last])
      let settle_us = (entry - ramp) * 1e6
      if settle_us lt 0
        let settle_us = 0
      end
      echo "settle_us = $&settle_us"
    end
  end
end
.endc

.end
