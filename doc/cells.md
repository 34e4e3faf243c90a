# Core cells

The core of `bgr` is drawn as two cells. `bgr_q` holds the diodes, with Q1 at the centre of a 5 x 5 npn13G2 array and Q2 as the 24 devices around it, ringed by 24 dummies. `bgr_r` holds R1, both R2 and Rout as one array of identical rppd units. Each group's units are placed point-symmetrically about the array centre, so all four share one centroid, and every row ends in a dummy at both sides. The unit counts come from `design/bgr/sizing.tcl`, which `bin/hydsize size` writes.

## Solved sizes

From `bin/hydsize size targets/bgr.targets` on the committed tech file (run "size 2026-12-22", the same output that `make` prints).

| Quantity | Value |
|---|---|
| N | 24 |
| Tap ratio t | 1 (nmos pair at vx and vy) |
| k = R2/R1 from Eq. 3.18 | 4.5909 (fitted VBG0 0.9825 V, eta 4.096, delta 1.007) |
| rppd unit | 0.50 x 9.05 um, 4,735.7 ohm at 27 C |
| R1 | 24 units, 113.7 kohm |
| R2, each side | 110 units, 520.9 kohm (R2/R1 = 4.5833, 0.17% below k) |
| Rout | 141 units, 667.7 kohm |
| Q1 current at 27 C | 0.740 uA |
| Core branch at 27 C | 2.002 uA |

The fitted VBG0 lies well below silicon's 1.206 V because the npn13G2 has a SiGe base. With it, Eq. 3.18 gives the slope of the characterised VBE at the middle of the range. The PTAT term uses the slope of the dVBE model, because the characterised emission correction rises from 1.012 at -40 C to 1.036 at 100 C. Two other readings of the term were tried in run "ptat-term 2026-12-22", each by changing the line `set ptat0 ...` of `hydsize::solve::core` in a scratch copy and running `bin/hydsize size targets/bgr.targets` on the committed tech file. The drift is the predicted box drift at hbt typ and res typ.

| PTAT term at T0 = 30 C | k | k against the slope | Drift |
|---|---|---|---|
| T0 times the slope of the dVBE model (used) | 4.5909 | | 8.43 ppm/C |
| VT0 ln N | 4.9233 | 7.2% high | 98.14 ppm/C |
| the dVBE model at T0, VT0 ln N times the correction | 4.8126 | 4.8% high | 70.33 ppm/C |

## Predicted figures

Predicted vref at hbt typ and res typ is 801.21 mV at -40 C, 802.15 mV at 27 C and 801.53 mV at 100 C. The table shows the predicted box drift from -40 C to 100 C, in ppm/C, for an ideal mirror and amplifier.

| hbt \ res | typ | bcs | wcs |
|---|---|---|---|
| typ | 8.43 | 13.99 | 10.17 |
| bcs | 18.94 | 12.08 | 26.30 |
| wcs | 29.24 | 38.24 | 21.08 |

The worst pair is hbt wcs with res bcs (the slow_rlow corner), at 38.2 ppm/C against the 40 ppm/C limit, before the mirror, amplifier and output branch add their share. k is taken for the middle of the range and not yet for the least worst-corner drift.

Test vref-typ of `tests/hydsize/predict.test` runs the netlisted cells in ngspice with an ideal amplifier and mirror. It gave 802.07 mV at tt and 27 C against 802.15 mV predicted. Test tilt-corner gave a rise of 4.351 mV from -40 C to 100 C at hbt wcs and res bcs, against 4.339 mV predicted.

## Layout

From `signoff run signoff/bgr.toml` in `.ci/run` on a fresh clone (run "ci 2026-12-22"). Both cells are clean in the kit's DRC deck, match their schematics in LVS, and are extracted with capacitance only.

| Cell | Size | Area | Wiring capacitance | LVS |
|---|---|---|---|---|
| bgr_q | 7 x 7 npn13G2 at 5.80 x 6.21 um | 1,841.4 um2 | 83.1 fF | 49 devices, 3 ports |
| bgr_r | 7 rows of 57 rppd positions at 1.32 x 14.65 um | 8,973.1 um2 | 1,549.7 fF | 399 devices, 5 ports |

The npn13G2 devices abut and share the p+ ring that the PCell draws, so the whole array is tied to vss at its outer edge. In `bgr_r` each group has its own metal2 track in the channels above and below every row, and links between rows run on metal3 at the array edges. netgen merges each series chain into one resistor, so LVS checks the chain totals and the port connections, not the order of the units.
