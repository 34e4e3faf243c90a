#!/bin/bash
# usage: mismatch_split.sh LABEL MOS_LIB RES_LIB HBT_LIB NETLIST SEED
root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
M=$kit/models
netlist=$(realpath "$5")
work=$root/build/mismatch
mkdir -p "$work" && cd "$work" || exit 1
{ echo "set num_threads=1"; for model in "$kit"/osdi/*.osdi; do echo "osdi '$model'"; done; } > .spiceinit
f=mc_$1_$6.sp
cat > $f <<EOT
* mc
.lib $M/cornerMOSlv.lib $2
.lib $M/cornerRES.lib $3
.lib $M/cornerCAP.lib cap_typ
.lib $M/cornerHBT.lib $4
.include $netlist
.options method=gear reltol=1e-4 rshunt=1e12
.param vdd=1.2
vdd vdd 0 1.2
xdut vdd 0 vref bgr
.nodeset v(vref)=0.8022 v(xdut.vx)=0.6574 v(xdut.vy)=0.6574 v(xdut.pg)={vdd-0.47} v(xdut.pc)={vdd-0.45} v(xdut.xmirror.ax)={vdd-0.16} v(xdut.xmirror.ay)={vdd-0.16} v(xdut.xmirror.ao)={vdd-0.16} v(xdut.g)={vdd-0.52} v(xdut.xstart.ok)={vdd} v(xdut.xstart.ctrl1)=0 v(xdut.ctrl2)=0
.control
setseed $6
op
print v(vref)
.endc
.end
EOT
ngspice -b $f 2>&1 | grep "^v(vref)" | awk -v l=$1 -v s=$6 '{print l, s, $3}'
rm -f $f
