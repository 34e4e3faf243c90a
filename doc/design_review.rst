Design review
=============

The first table holds each finding of the design review of the plan (1 to
13) and the three cases of a second reading of the plan (14 to 16), which
were found by reading and not simulated. The second table holds the review
of the block's own plan (doc/block.md), by one reviewer who saw only the
requirements and that plan. Each row gives the failing case, severity, fix
and the test or run that covers it. "Not covered yet" means that the part
that guards it is not built. "Schematic run 3" is the signoff run of
2026-12-23 named in doc/datasheet.md, and "schematic run 4" the one named
in doc/hydsize.md. The third table holds the cases of the stability work on
the schematic, and the fourth the review of the compensated plan, by one
reviewer who saw only the requirements and that plan. The first two tables
describe the block before its loops were compensated, except where a row
names a later run.

.. list-table::
   :header-rows: 1
   :widths: 3 18 25 7 25 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output noise over the limit with the first sizing
     - tt, 27 C, 10 kHz, N = 8, 1 uA a core branch, R2 taps at t = 0.5: the taps
       alone give 1.0 uV/rtHz, 1.3 to 2.0 uV/rtHz with the mirror
     - high
     - N = 24, 2 uA a branch, t a hydsize variable with an nmos pair at t = 1,
       long-channel mirror, full noise budget, RC filter as fallback
     - noise_10k/schematic, met at every corner in schematic run 3 (worst
       0.969 uV/rtHz at slow, 100 C). hydsize's noise estimate sums the
       resistor, diode, mirror and amplifier terms with their gains and
       prints them largest first (hydsize predict --noise); tests
       noise-resistor and noise-mirror check one term of each kind by hand,
       noise-mirror-circuit checks a mirror into an rppd against .noise, and
       doc/hydsize.md compares it with every corner of schematic run 4. The
       RC filter is not needed.
   * - 2
     - The solver used VBE at the branch current, but Q1 carries only dVBE/R1
     - vref 782 mV at tt, 773 mV at fast_rhigh 100 C, against 800 mV predicted
     - high
     - VBE characterised over current and temperature, Ic1 = dVBE/R1 iterated
       until R1 and Rout move by less than one unit
     - Tests diode-current and solve-core (tests/hydsize). Test vref-typ puts
       the predicted vref of the drawn cells within 0.1% of an ngspice run with
       an ideal amplifier and mirror, and test spread-typ does the same at five
       temperatures from -40 to 100 C, with the spread within 0.2 mV.
       vref/schematic, met at every corner in schematic run 3 (794.6 to
       812.8 mV).
   * - 3
     - C_EA to vss holds the mirror gates still against ripple
     - tt, 1 kHz: PSRR of -8 to -11 dB
     - medium
     - C_EA from the mirror gates to vdd, a cap_cmim
     - psrr_1k/schematic, met at every corner in schematic run 3 (worst
       -50.6 dB at fast_lv, -40 C). hydsize's small-signal model ties the
       mirror gate to vdd through C_EA and the gates (test psrr-finite), and
       doc/hydsize.md compares its supply rejection with schematic run 4.
   * - 4
     - The output branch sits outside the loop and sets supply rejection
     - fast_lv, 100 C, 1.08 V: 0.28 V for two devices, PSRR -43 to -45 dB,
       line regulation 8 mV/V
     - high
     - Output branch of at least 250 Mohm, replica-biased or regulated cascode,
       saturation margins from hydsize
     - psrr_1k/schematic and line_regulation/schematic, met at every corner
       in schematic run 3 (-50.6 dB, 1.90 mV/V). The regulated output branch
       keeps 1.2 Gohm or more at fast_lv and slow (output resistance probe in
       doc/datasheet.md). The output cascode is inside its knee at 100 C and
       1.08 V (pending row project:review:output_knee). hydsize predict
       prints the saturation margin of every mirror, cascode and amplifier
       device at every corner and temperature and flags the least (test
       margins-flag, tests least-margin-first and least-margin-second); its
       line regulation and supply rejection use the output branch's own
       conductance (test line-output). The corner-crossing study ran on the
       schematic (doc/datasheet.md).
   * - 5
     - No drift budget, and the hbt and res corners tilt vref by about 26 ppm/C
     - fast_rhigh: 30 to 32 ppm/C for any k
     - high
     - Per-corner drift budget, k for the least worst-corner drift, cascode
       bias from a replica
     - Partly: hydsize size finds the k of the least worst-corner core drift
       (tests refine-least, worst-drift-orders) and prints it beside Eq. 3.18's,
       but keeps Eq. 3.18's k. The least worst-corner sizing (R1 18, R2 82
       units) raised the simulated worst drift from 31.1 to 38.0 ppm/C at
       fast_rhigh and stopped three start-up transients (run "k trial
       2026-12-23"), which stands in the pending row
       project:review:least_worst_k. hydsize size prints the predicted box
       drift at every hbt and res corner, and test tilt-corner checks the predicted change from -40 to
       100 C at hbt wcs, res bcs against ngspice within 20%. Tests drift-* check
       the box method on a parabola and a line, fit-curved checks the fit of
       VBG0 and eta on a VBE of known curvature, slope-curved and slope-kit
       check that the solved core is flat at the middle of the range, and
       drift-committed bounds the typical drift of the committed sizing.
       drift/schematic, met at every corner in schematic run 3 (worst
       31.1 ppm/C at slow_rlow, against 38.2 ppm/C predicted for the core
       there).
   * - 6
     - Start-up is set by slewing, not by the loop time constant
     - tt, 1 us ramp: 68 us or more
     - high
     - Clamped mirror-gate pull-down, slew boost, small C_EA, predicted phases
     - startup/schematic, met at every corner, temperature and ramp in
       schematic run 3 (worst 27.0 us). hydsize predicts release, slew and
       settling at every corner (tests slew-hand and loop-hand), and
       doc/hydsize.md compares the sum with schematic run 4.
   * - 7
     - Start-up releases on vref while the diodes are still off
     - slow, -40 C, 100 us ramp: half the dice settle near the threshold
     - high
     - Release on the core current through a sensing npn13G2, start-up over 30
       mismatch samples at slow and fast
     - startup_mismatch_cold/schematic and startup_mismatch_hot/schematic,
       met on 30 samples each in schematic run 3 (worst 13.6 and 26.7 us).
       doc/probes/release_point.sp puts Q1 at 35% to 346% of its final current
       at release over the eight corners and both ramps (release point runs
       of 2026-12-23).
   * - 8
     - The live-point guard voids the start-up row, and without it a dead block
       passes
     - The start-up bench starts at vdd = 0, so no settle_us is printed
     - medium
     - Final value from an operating point in the same deck, guard on it, a case
       with the start-up net cut
     - benches/startup.sp takes the final value from an operating point and
       prints settle_us only when it lies in the window. Every bench also
       requires the start-up released (ctrl2 below 0.3 V). tests/benches/run.sh
       keeps the dead, the no-start and the stuck-in-start-up cases, on which
       no bench prints a figure.
   * - 9
     - The planted faults may not fail their row
     - With ln N only in the seed of k, n_for_ln_n leaves the sizes unchanged
     - medium
     - One dVBE model feeds every step, Eq. 3.18 test on the thesis's Fig. 3.4
       case, R2 fault as a build script
     - Test eq318-fig34 (k = 10.86). Fault n_for_ln_n_test in signoff/bgr.toml
       fails the test suite with "is ln N in the dVBE model?". Faults
       r2_off_20pct (tests/faults/r2_off_20pct.tcl) and n_for_ln_n (the same
       patch, then make netlist) fail spec:drift/schematic: 217 to 268 ppm/C
       under the first, and no drift_ppm at any corner under the second,
       whose block leaves the live window (faults run of 2026-12-23).
   * - 10
     - The HBT model's self-heating node needs gmin stepping at 80 C and above
     - Fresh operating points at 80 to 100 C print a NaN message
     - medium
     - Completed gmin stepping is accepted, the transient-op fallback is not,
       live-point guard and .nodeset in every bench
     - hydsize characterise accepts completed gmin stepping and stops on the
       transient-op fallback. In test tilt-corner a .nodeset at the predicted
       point made the 100 C operating point fail every stepping method, and it
       converged without one. Every bench gives .nodeset values written by
       hydsize write and prints nothing off the live point. The kit's
       self-heating node also stopped some transients and 100 C operating
       points with "timestep too small"; signoff/bgr.toml runs every
       simulation with gear integration, reltol 1e-4 and a 1 Tohm shunt on
       every node. No log of schematic run 3 holds "Transient op", so no run
       needed the transient-op fallback.
   * - 11
     - Garbled target tables pass Tcl's number check
     - Inf, NaN, 1e400, 0x10, 010 and a dividing zero write infinite sizes
     - medium
     - Plain decimals only, duplicates and ranges refused, every size checked
       finite and positive before writing
     - Tests garbled-*, huge, zero-alpha, zero-current, limit-*, accept-*,
       missing-row, repeated-row, nothing-written (tests/hydsize/targets.test).
       Tests greatest-* and smallest-* refuse a value that is not a finite
       number in either place (tests/hydsize/solve.test).
   * - 12
     - C_EA and any filter capacitor were missing from the area budget
     - 21 to 31 pF of cap_cmim is 14,000 to 21,000 um2
     - medium
     - C_EA at most 5 pF over the resistor array
     - C_EA is 40 x 40 um (about 2.4 pF). Not covered yet: area stretch row,
       the block has no layout. bgr_q and bgr_r measure 1,841 and 8,973 um2
       in signoff.
   * - 13
     - The current budget had the resistor temperature coefficient backwards
       and left out the start-up branches
     - Margin 5 to 20% at fast, 100 C, 1.32 V
     - medium
     - Budget recomputed at the fast corner
     - supply_current/schematic, met at every corner in schematic run 3
       (worst 9.58 uA at fast, 100 C)
   * - 14
     - The start-up bench takes the last exit from the 1% band, so a late
       return or a collapse passes
     - vref overshoots, leaves the band upwards at 6 us and returns at 90 us:
       the bench prints 6 us. vref enters the band and collapses at 40 us: the
       bench prints 40 us.
     - high
     - settle_us is the last time vref is outside the band, and it is printed
       only when vref is inside the band at the end of the run. Both cases are
       kept as bench tests.
     - benches/startup.sp, with the late return (settle_us 124.6 us, the last
       exit) and the collapse (nothing printed) kept as cases in
       tests/benches/run.sh
   * - 15
     - Release is judged against a bias current that start-up itself must create
     - Short power-off with charge left on C_EA: the core carries a few nA, the
       bias reference is zero, both pull-downs release and the block stays dead
     - high
     - Release reference from the always-on self-biased branch, and release
       only once the bias generator runs as well as Q1 at 30%. A start-up case
       with a short power-off and charge on C_EA.
     - The release reference is a self-bias copy (xsr), and the pull-down of
       ctrl2 runs through a bias-generator device in series (xclamp2b).
       tests/benches/restart.sh drops vdd to 0 V for 5 us after start-up and
       requires settle_us of at most 50 us at tt, slow and fast (20.4, 22.6
       and 13.5 us in the .ci/run of schematic run 5). Release point runs: Q1 at 35% or more at release.
   * - 16
     - The fallback noise filter cannot meet the 50 us start-up
     - Rout of 667 kohm into 17 pF is 11 us, 52 us to 1% from zero; with the
       bypass opened at release the 2 kHz pole needs 80 us
     - medium
     - A start-up buffer drives the filter capacitor from the Rout node, held
       on by its own delayed release, switching step below 1%
     - Not covered yet: the filter is a fallback and is not built. The rule
       stands in the pending row project:review:filter_startup.

Review of the block plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 18 25 7 25 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The release threshold moves over the corners, because the self-bias
       reference and the degenerated sensor have opposite temperature slopes
     - Release set at 30% at tt never comes at fast and fast_rhigh, -40 C
     - high
     - The sensor is mirrored one to one and the reference is a narrow
       self-bias copy (xsr, 0.5/16 um); the sensor beats it by 1.5 times or
       more at the final point
     - Schematic run 3 (startup rows at every corner); release point runs
       (Q1 at 35% to 346%)
   * - B2
     - The output stack cannot keep both devices saturated at 100 C and
       1.08 V
     - fast_lv, 100 C: 0.32 V of knees against 0.275 V
     - high
     - The mirror keeps its knee margin and the regulation loop carries the
       output cascode inside its knee
     - Output resistance probe: 1.2 Gohm or more. Open: pending row
       project:review:output_knee.
   * - B3
     - pc does not track vdd, and the mirror near its knee turns that into
       output current
     - psrr_1k -37 to -42 dB in the reviewer's bench
     - high
     - xl cascoded (xlc). A cascoded pc sink, tried together with a
       0.6 pF cap from pc to vdd, left the block dead after a 1 us ramp at
       fast and fast_rhigh, -40 C, so neither is used.
     - psrr_1k/schematic and line_regulation/schematic, met in schematic run 3
   * - B4
     - pc is a slow node inside the main loop
     - Phase margin 36.5 deg at slow, -40 C with an ideal amplifier
     - high
     - The cap from pc to vdd was tried only together with the cascoded pc
       sink of B3, which stopped the start-up; not used
     - Not covered: no loop-gain run. The start-up transients of schematic
       run 3 settle within 27 us at every corner.
   * - B5
     - pc is kicked up at power-up and restart
     - Core cascodes off for 9 to 10 us after a 1 us ramp
     - medium
     - None beyond the release margin
     - startup/schematic and tests/benches/restart.sh, met
   * - B6
     - When the headroom collapses, g is driven toward vss and recovers
       slowly
     - fast_lv, 100 C, 100 us ramp: vref 8% high, 18.7 us to 1%
     - medium
     - None
     - startup/schematic at fast_lv, 100 C: 14.3 and 4.1 us in schematic run 3
   * - B7
     - The noise margin is thin, and the regulation loop adds noise
     - About 0.95 uV/rtHz at fast_rhigh, 100 C in the reviewer's bench
     - medium
     - Mirror units of 8/16 um (four times the area) and a tail of four bias
       units
     - noise_10k/schematic, met: worst 0.969 uV/rtHz at slow, 100 C
   * - B8
     - Every start-up comparison sets a self-bias copy against a bias copy
     - The clamp holds the mirror at 1.3 to 3.6 times its final current
     - medium
     - Release margin as in B1
     - Open: pending row project:review:clamp_ratio
   * - B9
     - The slew boost ends with the clamp, so the slew after release is not
       boosted
     - About 2 us of unboosted slew at slow, -40 C
     - low
     - None
     - Open: pending row project:review:slew_after_release
   * - B10
     - The current and area budgets are tighter than the plan shows
     - 9.0 uA at fast, 100 C; rb and re add 28% to the rppd squares
     - low
     - None
     - supply_current/schematic, met at 9.58 uA. Area not measured.

Stability of the schematic
--------------------------

A second measurement of the schematic found the output cascode's
regulation loop unstable and the start-up bench blind to it (cases S1 to
S5 of the second review). The table holds the seven failing cases as they
were filed against the schematic of commit 4de6011 and the fix of each.
"Loop study final" is run "loop study 2026-12-23 final"
(doc/probes/loop_gain.txt) and "loop study base" is run "loop study
2026-12-23 base" on the netlist of 4de6011 (doc/probes/loop_gain_base.txt).
"Schematic run 5" is the signoff run named in doc/datasheet.md.

.. list-table::
   :header-rows: 1
   :widths: 3 25 7 30 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - slow_rlow, -40 C, 1 us ramp: a 1.05 MHz limit cycle from 794.4 to
       821.0 mV up to 300 us, while the bench printed 17.6 us
     - high
     - The regulation loop was compensated again. Its nmos mirror (xn1,
       xn2) put a pole near 460 kHz under a crossing near 1 MHz. The sense
       path now carries an eighth of a unit, so the mirror can shrink to
       0.4/10 um for the same noise, xccg is 16 x 16 um and xc3 5/1 um
       (doc/block.md, Output branch).
     - Rows ringing and supply_peak of the stability bench, met at all 24
       points in schematic run 5. The case tests/cases/bench_unstable.spice
       (the netlist of 4de6011) reads 19884 uV of ringing and +19.1 dB at
       slow_rlow, -40 C in tests/benches/run.sh, against limits of 20 uV
       and -11 dB.
   * - T2
     - fast, -40 C, 1 us ramp: 114 to 124 us to the 1% band at 5 to 10 ns
       steps, while the bench printed 26.5 us
     - high
     - As T1. The ringing that held vref out of the band is gone.
     - startup/schematic in schematic run 5. The start-up deck at 12.5 ns
       and 6.25 ns on the final netlist (run "start-up half step final").
   * - T3
     - sf, -40 C, 1 us ramp: 39.9 us at 10, 5 and 2 ns, while the bench
       printed 27.0 us
     - high
     - As T1, and a start-up step chosen by a step study.
     - As T2.
   * - T4
     - Regulation loop broken at the gate of xmc3: 0.2 deg at fast, -40 C,
       4.4 deg at tt, 27 C, -0.7 deg at slow_rlow, -40 C; 22 of 24 points
       under 45 deg
     - high
     - As T1. The capacitor at g is sized for margin with wiring: the
       loop kept 57 deg at fast, -40 C with 20 fF on each of nb and sn1
       in a run of netlist variants (run "compensation study 2026-12-23").
     - Loop study final: at least 67.1 deg with 1 pF and 66.4 deg with
       100 pF, both at fast, -40 C, and 70.9 deg at tt, 27 C. Loop study
       base gave -0.76 deg at slow_rlow, -40 C. tests/probes/loop_gain.sh
       checks the probe on a two-pole loop worked out in its case file
       (90.57 deg).
   * - T5
     - Main loop broken at the mirror gates: 43.8 deg at fast_lv, -40 C,
       44.5 deg at fast, -40 C
     - medium
     - The core cascodes shrank from 20/4 to 10/2 um a unit, because their
       gates made pc a pole near the crossing, and C_EA grew from 40 x 40
       to 44 x 44 um.
     - Loop study final: at least 54.9 deg at fast, -40 C with 1 pF and
       100 pF, 60.1 deg at tt, 27 C.
   * - T6
     - The .nodeset lines of the start-up deck became the starting state of
       its uic transient (vref 0.816 V at 0.1 ns with vdd at 0 V)
     - medium
     - hydsize write leaves every deck that runs a uic transient without
       nodesets and refuses one that holds a nodeset outside its parameter
       block. The final value's operating point landed live without
       nodesets at all 24 points (run "start-up row 12.5 ns").
     - tests/hydsize/write.test (uic deck, continuation line, comment, stray
       nodeset refused). The bench cases oscillate (20 mV at 1 MHz, nothing
       printed) and ringdown (60.08 us against 60.04 us worked out in the
       case file) in tests/benches/run.sh.
   * - T7
     - Devices below saturation at 1.08 V: xa7c 69, xa5c 110 and xn1c 12 mV
       of VDS against about 140 mV of VDSAT at fast_lv, 100 C, xn1 and xn2
       114 and 117 against 137 mV at slow, -40 C, because one bias net
       ncas served two mirrors
     - medium
     - Both nmos mirrors are stacked-diode cascode mirrors, which need no
       cascode bias, and the amplifier's pmos cascodes take pc, so ncas,
       pco and their four replica devices are gone.
     - doc/probes/margins.txt (run "margins 2026-12-23 final"): at slow,
       -40 C and fast_lv, 100 C, xa7c 317/89 and 194/149, xa5c 370/84 and
       210/138, xn1c 359/93 and 158/146, xn1 344/110 and 185/170, xn2
       340/110 and 192/170 mV of VDS against VDSAT. Over the 24 points only
       xc3 is below its knee (pending row project:review:output_knee), and
       the diode-connected xpcn of the pc replica, whose VDS is its own
       gate voltage, by up to 27.7 mV at fast_rhigh, 100 C. The
       main loop's DC gain at fast_lv, 100 C stays at 55 dB, because it is
       set by about 3 nA of gate leakage of the mirror gates (30 Mohm at
       pg), while the amplifier alone has 72 dB.

Review of the compensated plan
------------------------------

One reviewer who saw only the specification, the requirements of the
stability work and the revised doc/block.md built a reduced circuit of its
own from the plan, choosing the parts that the plan leaves open (amplifier
loads, the pc replica's nmos mirror, no bias generator or start-up), and
ran it on the kit's models. Where its figures depended on those choices,
the finding was run again on the block's own netlist, and the table gives
that figure. "Compensation study" is run "compensation study 2026-12-23"
(doc/probes/compensation.txt).

.. list-table::
   :header-rows: 1
   :widths: 3 25 7 30 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The output stack cannot keep xm3 and xc3 saturated at fast_lv,
       100 C, 1.08 V: 0.329 V of knees against 0.2775 V
     - high
     - None in this topology. xm3 keeps its knee (202 against 190 mV)
       and xc3 runs inside it (85 against 138 mV), carried by the
       regulation loop
     - Open: pending row project:review:output_knee.
       doc/probes/margins.txt. psrr_1k and line_regulation rows at the
       100 C points in schematic run 5.
   * - C2
     - The mirror sits at its knee. In the reduced circuit its
       drain-source voltage was 0.09 to 0.12 V
     - medium
     - None. The block's own pc replica gives 0.142 to 0.216 V, and the
       least margin of a mirror unit is 1.7 mV at fast_lv, -40 C. The knee
       is traded against the mirror's noise (doc/datasheet.md)
     - doc/probes/margins.txt. psrr_1k, line_regulation and drift rows at
       every point in schematic run 5.
   * - C3
     - Line, supply rejection and drift depend on a few mV of ao - ax.
       ao sat 2.6 to 4.3 mV below ax in the block
     - high
     - xb narrowed from 2.5/4 to 2.3/4 um, so ao lies within 2 mV of ax at
       all 24 points (run "ao against ax 2026-12-23 final"). Supply rejection at fast_lv, -40 C went from -52.4 to
       -59.3 dB (compensation study)
     - psrr_1k, line_regulation and drift rows in schematic run 5.
   * - C4
     - The regulation loop falls under 45 deg with 10 to 20 fF of wiring
       on nb and sn1 (35.4 deg with 20 fF each on the block of d6281b2)
     - high
     - xccg 16 x 16 um and a 4 um2 mirror: 57.3 deg with 20 fF on each
       of nb and sn1 at fast, -40 C, 100 pF (compensation study)
     - Loop study final (66.4 deg without wiring). The stability rows run
       on any netlist, so they will judge the extracted one.
   * - C5
     - Mismatch: the single Q1 and the small regulation mirror spread
       vref by 2.0 to 2.3% in the reduced circuit
     - medium
     - The regulation mirror grew from 0.3/5 to 0.4/10 um. MOS mismatch
       alone spreads vref by 4.30 mV (sigma) against 3.87 mV before the
       redesign and 6.15 mV with the 0.3/5 um mirror (16 seeds each, run
       "mismatch split 2026-12-23 compensated"). Q1 stays a single device
     - Stretch rows vref_spread and drift_mismatch, still missed in
       schematic run 5 (doc/datasheet.md).
   * - C6
     - Noise at 10 kHz over or near 1 uV/rtHz in the reduced circuit
     - medium
     - None. On the block's own netlist the worst is 0.96 uV/rtHz at slow,
       100 C. xn1 and xn2 are now hydsize noise terms
     - noise_10k row in schematic run 5. Test noise-regulation
       (tests/hydsize/estimate.test).
   * - C7
     - With 100 pF on vref the start-up takes about 300 us, because Rout
       charges the load (670 kohm x 100 pF x ln 100 is 308 us)
     - low
     - None. The binding rows load vref with 1 pF, and both loops keep
       their margin at 100 pF
     - Not covered by a row. Stated in doc/datasheet.md.
   * - C8
     - The eighth-unit devices carry 0.134 to 0.139 of a unit, not 0.125
     - low
     - None. xm3b and xl are the same device, so they cancel in the
       output current. xb's share enters only ao - ax, which C3 sets
     - C3.
   * - C9
     - The regulation mirror is at its limit at fast_lv, 100 C (xn2 7 mV
       above VDSAT, the diodes 4 to 7 mV below)
     - low
     - xn1 and xn2 0.4/10 um, xn1c and xn2c 0.5/4 um
     - doc/probes/margins.txt (xn1 185/170, xn1c 158/146, xn2 192/170 mV
       at fast_lv, 100 C).
