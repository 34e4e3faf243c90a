bgr saturation margins at the operating point

* PARAMETERS
.param vdd=1.2
.param cload=1e-12
* END PARAMETERS

* SUPPLY AND LOAD
vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vref bgr
cl vref 0 {cload}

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
  * The probe repeats this block for every device of its list, with NAME
  * and INSTANCE filled in. A variable in front of [vds] would be read as an
  * index into that variable, so foreach can't walk the devices.
  * DEVICE
  let vds = @n.xdut.INSTANCE[vds]
  let vdss = @n.xdut.INSTANCE[vdss]
  echo "margin NAME $&vds $&vdss"
  * END DEVICE
else
  echo "live = 0"
end
.endc

.end
