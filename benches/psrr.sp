bgr supply rejection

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
vdd vdd 0 dc {vdd} ac 1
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
  ac lin 1 1k 1k
  let psrr_1k_db = db(ac1.v(vref) / ac1.v(vdd))
  echo "psrr_1k_db = $&psrr_1k_db"
end
.endc

.end
