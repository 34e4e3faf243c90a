bgr output branch resistance

* PARAMETERS
.param vdd=1.2
.nodeset v(vref)=0.8022
.nodeset v(xdut.vx)=0.6574
.nodeset v(xdut.vy)=0.6574
.nodeset v(xdut.pg)={vdd-0.47}
.nodeset v(xdut.pc)={vdd-0.45}
.nodeset v(xdut.xmirror.ax)={vdd-0.16}
.nodeset v(xdut.xmirror.ay)={vdd-0.16}
.nodeset v(xdut.xmirror.ao)={vdd-0.16}
.nodeset v(xdut.g)={vdd-0.52}
.nodeset v(xdut.xstart.ok)={vdd-0}
.nodeset v(xdut.xstart.ctrl1)=0
.nodeset v(xdut.ctrl2)=0
* END PARAMETERS

.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND TEST CURRENT
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vref bgr
itest 0 vref dc 0 ac 1

* MEASUREMENT
* Rout is vref over the output cascode's current at the operating point, and
* the branch is what the impedance at vref holds beyond Rout.
.control
op
let rout = v(vref) / @n.xdut.xmirror.xmc3.nsg13_lv_pmos[ids]
let cascode_vds = v(xdut.xmirror.ao) - v(vref)
let mirror_vds = v(vdd) - v(xdut.xmirror.ao)
ac lin 1 1 1
let z = real(v(vref))
let branch_gohm = 1 / (1 / z - 1 / op1.rout) / 1e9
echo "branch_gohm = $&branch_gohm"
echo "cascode_vds = $&op1.cascode_vds"
echo "mirror_vds = $&op1.mirror_vds"
.endc

.end
