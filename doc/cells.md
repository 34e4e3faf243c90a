# Cells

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

## MOS cells

The transistor parts of `bgr` are four cells of their own, and each cell's schematic is the subcircuit that `design/bgr/bgr.sch` instantiates. `bin/hydsize write` splits the block's device table into them (the `cells` table of `hydsize/block.tcl`), so the netlist of bgr holds the same devices as before. Each layout is drawn by a Magic Tcl script in `layout/` from the sizes in `design/bgr/sizing.tcl`, with the shared procedures of `layout/mos.tcl`.

| Cell | Instance | Holds |
|---|---|---|
| bgr_mirror | xmirror | the three cascoded mirror branches, the output cascode's gate drive and the replica that biases the cascodes |
| bgr_ea | xea | the symmetric cascode OTA and its slew boost |
| bgr_bias | xbias | the constant-gm generator with its 80-unit rppd |
| bgr_start | xstart | the self-biased branch, the clamp, the sensing npn13G2 with its 83-unit rppd, and the pull-downs |

### Devices

The MOS devices are static copies of the kit's KLayout PCells (SG13_dev nmos and pmos). `layout/mos_pcell.py` writes one cell a size into `build/devices/mos.gds`, and the Magic scripts read it after `gds readonly true`, as they read the npn13G2 and rppd. Magic's own generator also passes the kit's DRC deck when it draws a guard ring around each device, and misses only the latch-up tie rules without one (run "mos generator trial 2026-12-23", `doc/probes/mos_generator.sh`). We use the PCells because all devices then come in by one path, and because a PCell brings no ring of its own, so a matched row shares one NWell and one tie ring at the pitch of its devices. A PCell has no gate contact, so the scripts draw a poly contact strip across each gate. The contact stops 0.07 um short of the gate's ends, because Magic spreads the cuts over the whole contact and at 4 and 8 um lengths the end cuts would otherwise break Cnt.d.

`layout/units.tcl` lists the devices that are drawn as split units. The input pair (20/4 um) and the four amplifier loads (8/8 um) are each drawn as two units of half the width, so that they can be cross-coupled. All other devices are drawn as m units of their schematic width.

pmos devices sit in NWells with an ntap ring, nmos devices inside a ptap ring on vss. A pmos whose bulk is its source (the cascodes MC1, MC2, MC3 with MB, MLC, MA5C and MA6C) has an NWell of its own, tied to that source and 1.8 um from its neighbours. Every dummy has all its terminals on one net, its well's supply or vss, so LVS drops it as shorted.

### Size and ports

From `signoff run signoff/bgr.toml` in `.ci/run` on a fresh clone of main (run "ci 2026-12-25 issue 24"). Every cell is clean in the kit's DRC deck and in `layout/wide_space.py` (below), matches the netlist that xschem wrote in LVS, and is extracted with capacitance only. Positions are in um from the cell's origin.

| Cell | Size | Area | Wiring capacitance | LVS |
|---|---|---|---|---|
| bgr_mirror | 126.95 x 67.28 um | 8,541.2 um2 | 878.1 fF | 18 devices, 8 ports |
| bgr_ea | 99.96 x 34.29 um | 3,427.6 um2 | 258.5 fF | 15 devices, 8 ports |
| bgr_bias | 41.99 x 51.98 um | 2,182.6 um2 | 157.5 fF | 84 devices, 4 ports |
| bgr_start | 62.98 x 57.70 um | 3,633.6 um2 | 283.6 fF | 105 devices, 7 ports |

| Cell | Ports |
|---|---|
| bgr_mirror | all on Metal3 at the bottom edge (y 0.20): vdd -1.00, pg -1.62, pc 112.14, g 112.76, vx 113.38, vy 114.00, vref 114.62, vss 115.24 |
| bgr_ea | Metal2: vdd (46.55, 33.70) on the top edge, vss (46.55, 0.25) on the bottom edge, vx (-3.23, 14.28), pg (-3.23, 22.16) and pc (-3.23, 4.60) on the left edge, vy (96.33, 14.98), ctrl2 (96.33, 14.28) and nbias (96.33, 15.68) on the right edge |
| bgr_bias | vdd (20.03, 51.39) on Metal2 at the top edge, vss (35.87, 0.25) on Metal2 at the bottom edge, nbias (40.86, 42.13) and pbias (41.76, 42.63) on Metal3 at the right edge |
| bgr_start | all on Metal3 at the top edge (y 57.37): vdd 5.81, pbias 31.55, vss 27.15, nbias 37.93, ctrl2 47.69, pg 48.21, vy 56.35 |

The four cells take 17,785 um2 against the 3,000 um2 that the area budget of the plan leaves them. The gate area of the sizing alone is 3,452 um2 (2,196 um2 in bgr_mirror, where the 8/16 um mirror units carry the low current noise), and the rppd chains take 1,166 um2 of bgr_bias and 1,184 um2 of bgr_start (the boxes around their units). The locked list of open items takes no row for a budget of the plan, so the miss is recorded here. The stretch area row of 20,000 um2 is judged on the whole block once it is laid out, and the six cells already take 28,600 um2.

### Space beside wide metal

The kit's rules M1.e and Mn.e ask for more space beside a line wider than 0.30 um (Metal1) or 0.39 um (Metal2 to Metal5) over a parallel run of more than 1.0 um: 0.22 um and 0.24 um. M1.f and Mn.f ask for 0.60 um beside a line wider than 10 um over more than 10 um. The kit's deck does not measure two lines that are both above the threshold (doc/known_issues.md), so `layout/wide_space.py` measures these rules on every cell, and `make test` fails on a violation. The Metal2 tracks of `bgr_mirror` are 0.38 um wide at a 0.62 um pitch, so they are 0.24 um apart and no track is above the 0.39 um threshold.

### Matched groups

`layout/centroid.py` reads the built GDS of each cell. Every device is a named instance (Magic's use id, which it writes as GDS property 61): a unit of member X is `X` or `X_k`, a dummy is the group's prefix and a number. A device's position is the centre of its instance's bounding box, and a group's array centre is the centre of the box around all its instances, dummies included. A member whose centroid lies more than 0.005 um (one grid step) from the array centre is off centre, and so is a group with fewer than two dummies. `make test` runs the report on every cell with a matched group and fails on either. The table is its output in run "ci 2026-12-24 issue 9".

| Cell | Group | Arrangement | Dummies | Worst offset |
|---|---|---|---|---|
| bgr_q | npn | Q1 at the centre of the 5 x 5 array, Q2 around it | 24 | 0.0000 um |
| bgr_r | rppd | the pattern of `sizing(r_pattern)` | 14 | 0.0000 um |
| bgr_mirror | mirror | `DM M1 M2 M1 M3 M2 DM` over `DM DM M3 M2 M1 DM DM` over `DM M2 M1 M3 M2 M1 DM` | 8 | 0.0000 um |
| bgr_mirror | cascode | `DC MC1 MC2 MC1 MC2 MC2 DC MC1 MC1 MC2 MC2 MC1 DC` | 3 | 0.0000 um |
| bgr_ea | pair | `DP MA1 MA2 MA2 MA1 DP` | 2 | 0.0000 um |
| bgr_ea | load | `DL MA3 MA4 MA5 MA6 MA6 MA5 MA4 MA3 DL` | 2 | 0.0000 um |
| bgr_bias | ratio | `DB MBN2 MBN2 MBN1 MBN2 MBN2 DB` | 2 | 0.0000 um |

The counts 5, 5 and 3 of the mirror rule out a mirror-symmetric row, so the mirror is a 7 x 3 array in which each member's column and row indices sum to zero. The cascodes do the same along one row of thirteen places, with a dummy in the middle. The amplifier's nmos mirror (MA7, MA8) is placed side by side without dummies, and bgr_start has no matched group.
