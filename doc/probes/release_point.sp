bgr release point of the start-up

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
.param tramp=1e-6
* END PARAMETERS

.options method=gear reltol=1e-4 rshunt=1e12
.csparam stop_time={tramp + 300e-6}

* SUPPLY AND LOAD
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}
.save v(xdut.xstart.ok) v(vref) @q.xdut.xq.xq1.qnpn13g2[ic]

* MEASUREMENT
* The release is the last rise of ok, and Q1's current there is given as a
* share of its current at the end of the run.
.control
tran 0.1u $&stop_time 0 0.1u uic
let ic = @q.xdut.xq.xq1.qnpn13g2[ic]
let final = ic[length(ic) - 1]
meas tran release when v(xdut.xstart.ok)=0.5 rise=LAST
meas tran ic_release find @q.xdut.xq.xq1.qnpn13g2[ic] at=release
let release_share_pct = ic_release / final * 100
let release_us = release * 1e6
echo "release_us = $&release_us"
echo "release_share_pct = $&release_share_pct"
.endc

.end
