bgr loop gain by double injection

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
* END PARAMETERS

* SUPPLY AND LOAD
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vref drive load bgr
cl vref 0 {cload}

* INJECTION
* The cut copy of bgr brings the driver side out on drive and the load side
* on load. Tian's method needs a voltage and a current injection, run as two
* AC analyses, so each source is switched on in turn.
vinject load drive dc 0 ac 1
iinject 0 drive dc 0 ac 0

* MEASUREMENT
.control
op
let vref_mv = v(vref) * 1000
let ctrl2_mv = v(xdut.ctrl2) * 1000
echo "vref_mv = $&vref_mv"
echo "ctrl2_mv = $&ctrl2_mv"

* ctrl2 high means the start-up still holds the mirror gate
if (vref_mv ge 600) and (vref_mv le 1000) and (ctrl2_mv lt 300)
  echo "live = 1"
  ac dec 40 1 1g
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 1 1g

  * T = (Tv Ti - 1) / (Tv + Ti + 2). Tv is -v(drive) / v(load) under the
  * voltage injection, and Ti is the current into the driver side over the
  * current into the load side under the current injection. i(vinject) flows
  * from load to drive through the source, so the signs below are needed.
  let tv = -ac1.v(drive) / ac1.v(load)
  let ti = -(1 + ac2.i(vinject)) / ac2.i(vinject)
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let gain = abs(tloop)
  let angle = cph(tloop) * 180 / pi

  let top = length(gain) - 1
  let gain_1hz_db = db(gain[0])
  let phase_1hz_deg = angle[0]
  let gain_1ghz_db = db(gain[top])
  echo "gain_1hz_db = $&gain_1hz_db"
  echo "phase_1hz_deg = $&phase_1hz_deg"
  echo "gain_1ghz_db = $&gain_1ghz_db"

  * The sweep must start above 1 and end below it, so a fall lies inside.
  * PM is taken at the last fall.
  if (gain[0] gt 1) and (gain[top] lt 1)
    echo "crossed = 1"
    let falls = 0
    let index = 0
    while index lt top
      if (gain[index] ge 1) and (gain[index + 1] lt 1)
        let falls = falls + 1
      end
      let index = index + 1
    end
    echo "falls = $&falls"
    meas ac ugf_hz when gain=1 fall=last
    meas ac phase_ugf_deg find angle when gain=1 fall=last
    let pm_deg = 180 + phase_ugf_deg
    echo "pm_deg = $&pm_deg"
    * gain margin at the first crossing of -180 deg
    if vecmin(angle) lt -180
      echo "turns = 1"
      meas ac f180_hz when angle=-180 cross=1
      meas ac gain_180 find gain when angle=-180 cross=1
      let gm_db = -db(gain_180)
      echo "gm_db = $&gm_db"
    else
      echo "turns = 0"
    end
  else
    echo "crossed = 0"
  end
else
  echo "live = 0"
end
.endc

.end
