# bgr and hydsize

`bgr` is a low-noise current-mode bandgap reference on IHP SG13G2. It gives vref near 800 mV from a 1.2 V supply (1.08 V to 1.32 V). The topology follows the thesis "Bandgap reference and Low Dropout Regulators (LDOs) for sensors and IoT systems in deep sub-micron CMOS technologies", sections 3.2 to 3.4. `hydsize` is the Tcl tool that sizes it. It characterises the kit's devices in ngspice, solves the core from a target table, writes the sizes into the xschem schematics, and prints its predicted figures.

The specification is `signoff/bgr.limits.toml`, a copy of the locked file. Open items stand in `signoff/pending`, which CI prints. Breaks of the kit's rules or of the project's limits that signoff does not show stand in `doc/known_issues.md`.

## Set-up

On a fresh machine of the project's kind, from the repository root:

```
make          # characterise (when the kit or the script changed), size, write, netlist, lay out
make test     # hydsize's tcltest suite, the bench, probe, centroid and wide-space tests, the centroid report, the wide-space check, then signoff run signoff/bgr.toml
```

`.ci/run` installs what is missing and runs both.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib and tcltest | hydsize and its tests |
| ngspice | device characterisation and test runs |
| xschem | netlists of the schematics, in batch |
| KLayout | the kit's PCells (npn13G2, rppd, nmos, pmos) as GDS, the centroid report of the matched groups, and the wide-space check, which stands in for rules that the kit's DRC deck does not measure |
| Magic | the cell layouts |
| signoff | the project's sign-off: DRC, LVS, extraction, specification rows and planted faults |
| IHP SG13G2 kit | under `$PDK_ROOT` (default /opt/pdk) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`.

## hydsize

```
bin/hydsize characterise [--kit ihp-sg13g2] [--out hydsize/tech/sg13g2.tcl]
bin/hydsize size targets/bgr.targets [--kit ihp-sg13g2] [--out design/bgr/sizing.tcl]
bin/hydsize write [--sizing design/bgr/sizing.tcl] [--out design/bgr] [--benches benches]
bin/hydsize netlist CELL NETLIST [--sizing design/bgr/sizing.tcl]
bin/hydsize predict [--limits signoff/bgr.limits.toml] [--noise [CORNER,TEMP]] [--margins least|all]
bin/hydsize compare [--values FILE[,FILE...]] [--netlist schematic|extracted]
```

hydsize, like the Makefile, looks for the kit under `$PDK_ROOT` and takes /opt/pdk where it is not set. `netlist` checks a netlist that xschem wrote against the sizing and the block's device table: the ports of each cell, every instance's nets in pin order, its model and its geometry (w, l, ng and m of a MOS device, w, l, m and b of an rppd unit, Nx of an npn13G2). The Makefile runs it after every netlist.

`characterise` runs one diode-connected npn13G2 from 10 nA to 3 uA and rppd of three lengths, from -40 C to 100 C, at the typical and both extreme hbt and res corners, every sg13_lv geometry of the block at the five MOS corners and three temperatures, and cap_cmim at the three cap corners. It writes `hydsize/tech/sg13g2.tcl`. `predict` prints every figure of the specification at every corner and temperature with the saturation margins, and `compare` prints them beside the figures of `signoff sim`. doc/hydsize.md describes both and holds the comparison of one run. `size` reads the target table and writes `design/bgr/sizing.tcl`. `write` generates the core cells `design/bgr/bgr_q.sch` and `design/bgr/bgr_r.sch`, the MOS cells `bgr_mirror`, `bgr_ea`, `bgr_bias` and `bgr_start`, their symbols and the whole block `design/bgr/bgr.sch` from it, and with `--benches` it writes the `.nodeset` lines of each bench's parameter block from the predicted operating point. A deck that runs a `uic` transient gets none, because ngspice copies nodesets into the starting state of such a run. All generated files are committed, and the Makefile runs `write` with `--benches benches`.

The target table has one row a quantity, `name value unit`, with plain decimal numbers.

| Row | Unit | Range | Meaning |
|---|---|---|---|
| vref | mV | over 600, under 1000 | output voltage |
| vdd_min | V | over 0.8, under 2.0 | lowest supply |
| i_branch | uA | over 0, at most 5 | each core branch at 27 C |
| alpha | ratio | over 0, at most 1 | output branch over core branch |
| tmin, tmax | C | -40 to 125, tmin below tmax | temperature range |
| unit_l_min, unit_l_max | um | 0.5 to 100 | rppd unit length range |
| pair_vgs | V | over 0, under 1 | VGS of an nmos input pair in weak inversion |
| tail_knee | V | over 0, under 0.5 | knee of the amplifier's tail |
| pmos_vsg | V | over 0, under 1 | VSG of a pmos input pair |

The solver works in these steps.

- One dVBE model, VT ln N times the characterised emission correction, is used everywhere.
- For N of 8 and 24, k = R2/R1 comes from Eq. 3.18 at the middle of the range. VBG0 and eta are fitted to the characterised VBE, and the PTAT term is T0 times the model's slope.
- Q1 carries dVBE/R1, so R1 and the diode current are iterated until R1 and Rout move by less than one unit.
- Rout follows from Eq. 3.24.
- The tap ratio is 1 (an nmos pair at vx and vy) where Eq. 3.26 holds at tmax on every hbt corner, else 0.5.
- N is the one with the lower gain from the amplifier input to vref.
- Resistors are rounded to whole rppd units. R1 and each part of R2 take even counts, so the array stays point-symmetric.
- vref and the box drift are predicted again from the rounded values.
- The k of the least worst box drift over the hbt and res corners of the specification's corners is found and printed beside Eq. 3.18's, and not taken (doc/hydsize.md says why).
- The mirror takes whole units of 0.4 uA from the branch current and alpha, the bias resistor follows Eq. 3.52 for 0.142 uA, and the release sensor's emitter resistor puts 0.12 uA in the sensor. Every other device of the block takes its geometry from the table in `hydsize/block.tcl`.

## Layout

`layout/npn_pcell.py` and `layout/rppd_pcell.py` write the kit's PCells as GDS. `layout/bgr_q.tcl` and `layout/bgr_r.tcl` are Magic scripts that read them after `gds readonly true`, place and route the arrays from `design/bgr/sizing.tcl`, and write `build/layout/*.gds`. No GDS is committed.

| Cell | Ports | Holds |
|---|---|---|
| bgr_q | vy, vq2, vss | Q1 at the centre of a 5 x 5 npn13G2 array (3 x 3 for N = 8), Q2 around it, a ring of dummies |
| bgr_r | vx, vy, vq2, vo, vss (vtx, vty at t < 1) | R1, both R2 and Rout as one point-symmetric rppd array, a dummy at both ends of every row |

The whole block `bgr` (ports vdd, vss, vref) has no layout yet. doc/block.md describes its circuit and doc/datasheet.md its figures on the schematic.

## Benches

The benches in `benches/` are plain ngspice decks that instantiate `xdut vdd vss vref bgr`. signoff runs them at every corner and temperature of the specification.

| Bench | Prints |
|---|---|
| op | vref_mv, iq_ua |
| tempco | drift_ppm, vref_tmin_mv, vref_27c_mv, vref_tmax_mv |
| line | line_mv_per_v |
| psrr | psrr_1k_db |
| noise | noise_10k_uv |
| startup | settle_us |
| stability | ring_pp_uv, supply_peak_db |

Each prints only at the live operating point: vref between 0.6 V and 1.0 V and the start-up released (its net ctrl2 below 0.3 V), at every point of a sweep and at the start-up's final value. `tests/benches/run.sh` runs the decks on the cases in `tests/cases/` (a dead circuit, one without a start-up net, a live one, a live one whose start-up never releases, a late return into the band, a collapse, a 1 MHz oscillation, a 1 MHz ring-down, the block before its loops were compensated, and stand-ins just past each stability limit) and `tests/benches/restart.sh` restarts the block after a 5 us dip of the supply. `tests/benches/run.sh BENCH NETLIST [CORNER] [NAME=VALUE ...]` runs one deck by hand with the corner's models and parameters in the order signoff uses. It leaves out the `[spice]` options of `signoff/bgr.toml`, so a deck that needs them carries its own.

The start-up deck steps at 12.5 ns, from a step study on 1 MHz ring-down and oscillation cases, and ends its fine run once vref has stayed in the band for 20 us. A coarse run at 0.5 us goes on to tramp + 300 us for late exits. The stability deck steps the supply by 10 mV from the live operating point and prints the peak-to-peak of vref over the last 20 us of 40 us, and the greatest gain from vdd to vref from 1 kHz to 100 MHz. Neither needs a probe inside the block, so both run on any netlist of it. Its rows (ringing, supply_peak) are project rows in `signoff/bgr.toml`, stretch rows held by goals on the schematic figures until the block is laid out.

`doc/probes/loop_gain.sh` breaks each loop of the block on a copy of a netlist (the main loop at the mirror gates pg, the output cascode's regulation loop at the gate of xc3) and prints phase margin, gain margin and crossing at all 24 points with 1 pF and 100 pF on vref. Its tests are in `tests/probes/`, and `make test` runs them.
