Design review
=============

The table holds each finding of the design review of the plan (1 to 13) and
the three cases of a second reading of the plan (14 to 16), which were found
by reading and not simulated. Each row gives the failing case, severity, fix
and the test or run that covers it. "Not covered yet" means that the part
that guards it is not built.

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
     - Not covered yet: noise_10k row and hydsize's noise estimate wait for the
       block. hydsize now solves N = 24, t = 1 at 2 uA a branch.
   * - 2
     - The solver used VBE at the branch current, but Q1 carries only dVBE/R1
     - vref 782 mV at tt, 773 mV at fast_rhigh 100 C, against 800 mV predicted
     - high
     - VBE characterised over current and temperature, Ic1 = dVBE/R1 iterated
       until R1 and Rout move by less than one unit
     - Tests diode-current and solve-core (tests/hydsize). Test vref-typ puts
       the predicted vref of the drawn cells within 0.1% of an ngspice run with
       an ideal amplifier and mirror, and test spread-typ does the same at five
       temperatures from -40 to 100 C, with the spread within 0.2 mV. The vref
       row waits for the block.
   * - 3
     - C_EA to vss holds the mirror gates still against ripple
     - tt, 1 kHz: PSRR of -8 to -11 dB
     - medium
     - C_EA from the mirror gates to vdd, a cap_cmim
     - Not covered yet: psrr_1k row
   * - 4
     - The output branch sits outside the loop and sets supply rejection
     - fast_lv, 100 C, 1.08 V: 0.28 V for two devices, PSRR -43 to -45 dB,
       line regulation 8 mV/V
     - high
     - Output branch of at least 250 Mohm, replica-biased or regulated cascode,
       saturation margins from hydsize
     - Not covered yet: psrr_1k and line_regulation rows, corner-crossing study
   * - 5
     - No drift budget, and the hbt and res corners tilt vref by about 26 ppm/C
     - fast_rhigh: 30 to 32 ppm/C for any k
     - high
     - Per-corner drift budget, k for the least worst-corner drift, cascode
       bias from a replica
     - Partly: hydsize size prints the predicted box drift at every hbt and res
       corner, and test tilt-corner checks the predicted change from -40 to
       100 C at hbt wcs, res bcs against ngspice within 20%. Tests drift-* check
       the box method on a parabola and a line, fit-curved checks the fit of
       VBG0 and eta on a VBE of known curvature, slope-curved and slope-kit
       check that the solved core is flat at the middle of the range, and
       drift-committed bounds the typical drift of the committed sizing. The
       drift row and the choice of k over all eight corners wait for the
       block.
   * - 6
     - Start-up is set by slewing, not by the loop time constant
     - tt, 1 us ramp: 68 us or more
     - high
     - Clamped mirror-gate pull-down, slew boost, small C_EA, predicted phases
     - Not covered yet: startup and start-up mismatch rows
   * - 7
     - Start-up releases on vref while the diodes are still off
     - slow, -40 C, 100 us ramp: half the dice settle near the threshold
     - high
     - Release on the core current through a sensing npn13G2, start-up over 30
       mismatch samples at slow and fast
     - Not covered yet: startup_mismatch_cold and startup_mismatch_hot rows
   * - 8
     - The live-point guard voids the start-up row, and without it a dead block
       passes
     - The start-up bench starts at vdd = 0, so no settle_us is printed
     - medium
     - Final value from an operating point in the same deck, guard on it, a case
       with the start-up net cut
     - Not covered yet: start-up bench
   * - 9
     - The planted faults may not fail their row
     - With ln N only in the seed of k, n_for_ln_n leaves the sizes unchanged
     - medium
     - One dVBE model feeds every step, Eq. 3.18 test on the thesis's Fig. 3.4
       case, R2 fault as a build script
     - Test eq318-fig34 (k = 10.86). Fault n_for_ln_n_test in signoff/bgr.toml
       fails the test suite with "is ln N in the dVBE model?". The entries
       against spec:drift wait for the block.
   * - 10
     - The HBT model's self-heating node needs gmin stepping at 80 C and above
     - Fresh operating points at 80 to 100 C print a NaN message
     - medium
     - Completed gmin stepping is accepted, the transient-op fallback is not,
       live-point guard and .nodeset in every bench
     - hydsize characterise accepts completed gmin stepping and stops on the
       transient-op fallback. In test tilt-corner a .nodeset at the predicted
       point made the 100 C operating point fail every stepping method, and it
       converged without one. The benches wait for the block.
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
     - Not covered yet: area stretch row. bgr_q and bgr_r measure 1,841 and
       8,973 um2 in signoff.
   * - 13
     - The current budget had the resistor temperature coefficient backwards
       and left out the start-up branches
     - Margin 5 to 20% at fast, 100 C, 1.32 V
     - medium
     - Budget recomputed at the fast corner
     - Not covered yet: supply_current row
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
     - Not covered yet: the start-up bench is not built. The rule stands in the
       pending row project:review:settle_band.
   * - 15
     - Release is judged against a bias current that start-up itself must create
     - Short power-off with charge left on C_EA: the core carries a few nA, the
       bias reference is zero, both pull-downs release and the block stays dead
     - high
     - Release reference from the always-on self-biased branch, and release
       only once the bias generator runs as well as Q1 at 30%. A start-up case
       with a short power-off and charge on C_EA.
     - Not covered yet: the start-up net is not built. The rule stands in the
       pending row project:review:release_reference.
   * - 16
     - The fallback noise filter cannot meet the 50 us start-up
     - Rout of 667 kohm into 17 pF is 11 us, 52 us to 1% from zero; with the
       bypass opened at release the 2 kHz pole needs 80 us
     - medium
     - A start-up buffer drives the filter capacitor from the Rout node, held
       on by its own delayed release, switching step below 1%
     - Not covered yet: the filter is a fallback and is not built. The rule
       stands in the pending row project:review:filter_startup.
