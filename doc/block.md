# The bgr block

The block is drawn by `hydsize write` from the device table in `hydsize/block.tcl` and the sizes in `design/bgr/sizing.tcl`, so `design/bgr/bgr.sch` and its four MOS cells are generated and never edited by hand. Net names below are those of the schematic. A net that joins cells is probed as `v(xdut.NET)`, and a net inside a cell through the cell's instance, as in `v(xdut.xmirror.ax)` (instances xmirror, xea, xbias and xstart; `doc/cells.md` lists what each holds).

| Port | Type | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | also the substrate tie |
| vref | output | about 802 mV, loaded by 1 pF and no DC current |

## Core and mirror

Figures in this note that name no run come from run "compensation study 2026-12-23" (doc/probes/compensation.txt).

The core is the two drawn cells. bgr_q holds Q1 at vy and the 24 Q2 devices at vq2, and bgr_r holds R1 from vx to vq2, R2 from each of vx and vy to vss (t = 1, so no taps) and Rout from vref to vss.

The mirror is built from one unit, an sg13_lv_pmos of 8/16 um carrying 0.4 uA at 27 C. The core branches (xm1 into vx, xm2 into vy) take five units each and the output branch (xm3) three, so alpha = 0.6 exactly. Every core mirror device has a pmos cascode of 10/2 um a unit (xc1, xc2) with its n-well tied to its source, so the body effect does not eat the headroom. The cascodes were 20/4 um at first. Their gates load pc with about 4 pF, and pc sits behind a diode of about 1.3 uS, so it made a pole near the main loop's crossing that cost 16 deg of phase margin at fast_lv, -40 C. A gate a quarter of that area gives the same W/L and the same knee.

The core cascodes share the gate net pc. pc is the gate of a narrow diode-connected pmos (xpc, 0.5/8 um) fed by a copy of one eighth of a mirror unit (xpcs, mirrored by xpcn and xnpc), so the mirror's drain-source voltage is the difference of two gate voltages at a fixed current ratio. We feed xpc from the mirror rather than from the bias generator because the bias current rises with temperature. With the bias current the mirror's drain-source voltage moved from 0.07 V at slow, -40 C to 0.20 V at fast_lv, 100 C, and with the mirror copy it stays between 0.14 and 0.21 V.

## Output branch

The output branch has only vdd - vref (0.28 V at 1.08 V) for its mirror device and cascode, which leaves too little for a plain cascode to reach 250 Mohm at fast_lv (about 70 Mohm in our runs). Its cascode (xc3, 5/1 um a unit) is therefore regulated. A common-gate pmos (xb, 2.3/4 um, gate pc, source ao) senses the mirror drain ao, so ao settles where ax and ay are. xb's width sets ao against ax. At 2.5/4 um, the same current density as the core cascodes, ao sat 2.6 to 4.3 mV below ax at the six corner points we ran, because xb and xc1 differ in length. Since the mirror runs near its knee, the supply rejection at fast_lv, -40 C was -52.4 dB. At 2.3/4 um ao lies from 1.8 mV below to 1.4 mV above ax over the 24 points (run "ao against ax 2026-12-23 final"), and fast_lv, -40 C gives -59.3 dB. Its current is turned round by an nmos cascode mirror against a pull-up xl (cascoded by xlc), and the result drives the output cascode gate g. When ao rises, xb conducts more, g falls and the output cascode draws ao back down.

The current into Rout is xm3's less xb's, so every device that sets xb's current (xl, the nmos mirror) reaches vref with the full weight of xm3's own noise and output conductance. The sense path therefore runs at an eighth of a unit. xl and an extra device in parallel with xm3 (xm3b) are eighth-unit devices, so xm3b puts back what xb takes out and the current into Rout stays three units. The fractional devices (eighth 2/32 um) are long rather than narrow, because a long device of moderate width keeps its ratio to the unit within 0.2% over the corners, while narrow ones drifted by 17 to 32%.

The nmos mirror is a stacked-diode cascode mirror. xn1 (0.4/10 um) is a diode at sn1, with xn1c (0.5/4 um) diode-connected above it at nb, where xb's current enters. xn2 takes its gate from sn1 and its cascode xn2c from nb, so xn2 sits at exactly the drain voltage of xn1 and no separate cascode bias is needed. An earlier version cascoded both sides from one bias net shared with the amplifier, which left xn1c at 12 mV at fast_lv, 100 C and xn1 and xn2 below their knee at slow, -40 C.

The loop's dominant pole is at g, with the gate of xc3 and a 16 x 16 um cap_cmim to vdd (xccg, about 0.4 pF). Its second pole is at sn1, where the two mirror gates meet a transconductance near xb's, and a third at nb, so the phase margin is set by the capacitance at g against the capacitance at sn1 and nb. The gain of this loop at 1 kHz multiplies the branch's output resistance, and at 100 C and 1.08 V, where xc3 runs inside its knee, it is what holds the supply rejection. So the capacitor at g must not grow far, and the mirror devices are kept small instead. Their area is set by noise and mismatch, because their flicker current and their ratio error reach vref like xm3's. At an eighth of a unit the flicker current per area is a quarter of what it was at a quarter unit, which lets the mirror shrink to 4 um2 a device. The first design (xn1 and xn2 of 1/32 um at a quarter unit, xccg of 10 x 10 um) put the sn1 pole near 460 kHz against a crossing near 1 MHz and oscillated at 1.05 MHz at slow_rlow, -40 C. With xccg of 8 x 8 um and a 1.5 um2 mirror the loop kept 55 deg on the schematic but fell to 35 deg with 20 fF of wiring on each of nb and sn1, which the layout can add. The 16 x 16 um capacitor keeps 57 deg with that wiring and costs about 2 dB of supply rejection at slow_rlow, 100 C.

## Error amplifier

The amplifier is a symmetric OTA. The nmos pair (xa1 at vx, xa2 at vy, 20/4 um) runs in weak inversion from a tail of four bias units (xat). The pmos loads (xa3, xa4) are mirrored one to one (xa5, xa6) into cascoded output branches. The nmos output mirror is a stacked-diode cascode mirror like the one of the regulation loop (xa7 a diode at s7, xa7c of 4/4 um diode-connected above it at e2, xa8 and xa8c on s7 and e2), so xa7 and xa8 see the same drain voltage and the amplifier's systematic offset stays small. Its output is the mirror gate net pg.

The pmos cascodes (xa5c, xa6c, 10/2 um) take their gate from pc. pc sits one core cascode gate voltage below the mirror drain, and the mirror drain is held near the mirror's own knee, so xa5 gets a drain-source voltage that tracks the knee (0.16 V at slow, -40 C and 0.19 V at fast_lv, 100 C) and xa5c keeps the rest of vdd - pg. A replica diode fed from the bias generator gave xa5 0.12 V cold but 0.30 V hot, which pushed xa5c into its knee at the fast corners at 100 C.

C_EA (xcea) is a 44 x 44 um cap_cmim from pg to vdd, about 2.9 pF. The mirror gates add about 13.5 pF more, also to vdd (hydsize's characterised gate capacitance at tt, 27 C), so they, not C_EA, set the gate node. The mirror gates also leak about 3 nA through the thin oxide at fast_lv, 100 C, which loads pg with about 30 Mohm and limits the main loop's DC gain to 55 dB there, while the amplifier itself has 72 dB.

## Bias

A constant-gm generator (xbp1, xbp2, xbn1, xbn2 with K = 4) sets its current with rb, a chain of 80 rppd units of the core's own size. hydsize sizes rb from Eq. 3.52 with the weak-inversion gate-voltage difference n VT ln K for 0.142 uA. It sets the amplifier's tail and the start-up references. It no longer sets any cascode gate. The pmos cascodes take pc and the nmos cascodes bias themselves in their stacked diodes, because a bias current that rises 2.4 times from slow, -40 C to fast, 100 C could not place one cascode gate right at both ends.

## Start-up

- A self-biased branch runs from vdd whenever vdd is there: four long pmos devices with their gates on vss (xrs1 to xrs4, 0.5/50 um each) into the diode-connected nmos xsn. It carries about 80 nA at tt and feeds every reference of the start-up. We use long pmos devices where the thesis uses Rself, because an rppd Rself for under 0.1 uA would take several Mohm.
- ctrl1 is pulled up by the self-bias (xself2) and down by a bias-generator device (xclamp1). While it is high, xsu1 pulls pbias down through a current limited by the self-bias (xsu1k), so the bias generator starts with a bounded current.
- The release sensor xqs is an npn13G2 with its base on vy and its emitter degenerated by re, a chain of 83 rppd units. Its collector current is mirrored one to one (xsd, xsm) into node ok against a reference from the self-bias (xsr, 0.5/16 um). The self-bias current falls with temperature and the sensor current rises with it, so the release point moves over the corners. xsr is sized so that the sensor still beats the reference by 1.5 times at the final point at fast_rhigh, -40 C, which puts the release near 7% of Q1's final current at tt, 27 C. A release at 30% of Q1 at tt did not release at all at fast, -40 C.
- ctrl2 is pulled up by the self-bias (xself3) and pulled down only through both xclamp2 (gate ok) and xclamp2b (gate nbias), so the start-up holds until Q1 carries current and the bias generator runs.
- While ctrl2 is high, xsu2 connects pg to the clamp node cl. cl is held by a diode-connected mirror unit (xcl) against a pull-down of about 0.8 uA (xsk through xsu2b), so pg never falls below vdd minus the gate voltage of a unit at twice its final current.
- While ctrl2 is high, xboost adds six bias units (xbt) to the amplifier's tail as a slew boost.

## Budget

Currents drawn from vdd at tt, 27 C, from an operating point of the schematic netlist (run "budget op 2026-12-23"), grouped by the pmos device that carries them from vdd.

| Part | Current |
|---|---|
| Core branches (xm1, xm2) | 4.00 uA |
| Output branch and its regulation loop (xm3, xm3b, xl) | 1.31 uA |
| Error amplifier (xa3 to xa6) | 1.41 uA |
| Bias generator and the pc replica (xbp1, xbp2, xpc, xpcs) | 0.45 uA |
| Start-up | 0.33 uA |
| Total | 7.50 uA |

The same run gives 9.30 uA at fast, 100 C and 1.32 V, where the amplifier draws 2.41 uA because its tail follows the bias current.
