bgr_q and bgr_r with an ideal error amplifier and an ideal mirror
.lib @MODELS@/models/cornerHBT.lib hbt_@HBT@
.lib @MODELS@/models/cornerRES.lib res_@RES@
.include @NETLIST@/bgr_q.spice
.include @NETLIST@/bgr_r.spice
.temp @TEMP@
Xq vy vq2 0 bgr_q
Xr vx vy vq2 vo 0 bgr_r
* Ideal amplifier with its positive input on the Q1 side (vy), because the
* sources below push more current as ctl rises. In bgr the pmos mirror gives
* less current as its gate rises, so there the positive input is vx.
* The soft floor keeps the branch currents away from the dead state.
* With a finite gain the ideal loop has other operating points (0.40 V at
* -40 C and 1.88 V at 30 C were seen at typ), so a fresh op may land on one.
* A .nodeset at the predicted point made fresh operating points at 100 C fail
* every stepping method, so none is given.
Eamp ctl 0 vy vx 1e5
Bx 0 vx I = 1e-6 * 0.5 * (v(ctl) + sqrt(v(ctl) * v(ctl) + 0.01))
By 0 vy I = 1e-6 * 0.5 * (v(ctl) + sqrt(v(ctl) * v(ctl) + 0.01))
Bo 0 vo I = @ALPHA@ * 1e-6 * 0.5 * (v(ctl) + sqrt(v(ctl) * v(ctl) + 0.01))
.control
@CONTROL@
.endc
.end
