# bgr datasheet (schematic)

`bgr` gives about 801 mV from a 1.08 V to 1.32 V supply, with no trimming, from a current-mode core with an error amplifier. The circuit is described in `doc/block.md`. The whole block is not laid out yet, so every figure here comes from the schematic netlist `build/netlist/bgr.spice` and nothing has been extracted. signoff reports the rows as met on the schematic and keeps them open until the extracted layout meets them.

The rows come from one run, called "schematic run 5" below: the `signoff run signoff/bgr.toml` inside `.ci/run` on a fresh clone of commit aa18ffd, on 2026-12-23, in 976 s on eight cores. Its verdict was SIGNOFF OPEN, with every binding row met on the schematic, both stability rows and their goals met, and all three planted faults caught.

| Port | Type | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | also the substrate tie |
| vref | output | loaded by 1 pF and no DC current |

## Rows

Worst value over the eight corners and three temperatures, with the corner where it falls.

| Row | Limit | Worst on the schematic | Where | Margin |
|---|---|---|---|---|
| vref | 780 to 820 mV | 810.8 mV (lowest 792.0 mV) | slow_rlow, 100 C (lowest fast_rhigh, 100 C) | 9.2 mV |
| drift | at most 40 ppm/C | 34.6 ppm/C | slow_rlow | 5.4 ppm/C |
| supply_current | at most 10 uA | 9.30 uA | fast, 100 C | 0.70 uA |
| psrr_1k | -50 dB or better | -52.4 dB | slow_rlow, 100 C | 2.4 dB |
| noise_10k | at most 1 uV/rtHz | 0.960 uV/rtHz | slow, 100 C | 4% |
| line_regulation | at most 2 mV/V | 1.56 mV/V | fast_rhigh, 100 C | 22% |
| startup | at most 50 us | 27.8 us | slow, 27 C, 1 us ramp | 22 us |
| startup_mismatch_cold | at most 50 us, 30 samples | 4.9 us | slow, 100 us ramp, sample 24 | 45 us |
| startup_mismatch_hot | at most 50 us, 30 samples | 14.6 us | fast, 1 us ramp, sample 17 | 35 us |
| ringing (project, stretch with a goal) | at most 20 uV | 0.042 uV | fast, 27 C | |
| supply_peak (project, stretch with a goal) | at most -11 dB | -15.1 dB | slow_rlow, 100 C | 4.1 dB |
| vref_spread (stretch) | sigma/mean at most 0.003333 | 0.0181 | tt, 30 samples | missed |
| drift_mismatch (stretch) | at most 40 ppm/C, 30 samples | 123 ppm/C, 12 samples above 40 | tt, sample 24 | missed |
| area (stretch) | at most 20,000 um2 | not measured | no layout | |

The block was then split into four MOS cells with the same devices and nets (doc/cells.md). The `.ci/run` on a fresh clone of commit fa242c6 (run "ci 2026-12-24 issue 9", 1179 s) met every binding row on the schematic again, with the same verdict. Its worst figures equal those above in the printed digits, except for these.

| Row | Worst in run "ci 2026-12-24 issue 9" | Where |
|---|---|---|
| line_regulation | 1.63 mV/V (1.52 mV/V at the same corner before) | fast, 100 C |
| startup_mismatch_cold | 5.1 us | slow, 100 us ramp, sample 28 |
| startup_mismatch_hot | 14.7 us | fast, 1 us ramp, sample 8 |
| ringing (project, stretch with a goal) | 0.044 uV | sf, -40 C |
| vref_spread (stretch) | 0.0176 | tt, 30 samples |
| drift_mismatch (stretch) | 127 ppm/C, 13 samples above 40 | tt, sample 24 |

The subcircuits change the order of the netlist's nodes. At fast, 100 C only the first point of the line sweep moves, by about 26 uV, which lies within the simulator's relative tolerance of 1e-4, and with a tolerance of 1e-6 the flat and the split netlist agree within 0.01% (1.52453 and 1.52464 mV/V, run "split reltol 2026-12-23", outside signoff). The ringing figures are nV-level remainders of a settled block and move with the node order too. The mismatch samples differ because ngspice draws the random values in device order.

The node order also decides whether two HBT transients finish. With the capacitors placed after the four cells, the start-up at fast, -40 C with the 1 us ramp stopped on "Timestep too small" at Q1 (run "spec split 2026-12-23 capacitors last"), and the flat netlist with its lines in that order stopped the same way. With the capacitors first, `tests/benches/restart.sh` stopped at tt. The order `xq xr xbias xstart xmirror xea xcea xccg` in `hydsize/block.tcl` gets both through, but it was found by trial, so the start-up bench stays sensitive to the simulator's step control at the self-heating node.

The spread of vref comes mostly from the HBTs. In run "mismatch split 2026-12-23" (`doc/probes/mismatch_split.sh`, 16 seeds of the tt operating point each, mismatch on one kind of device at a time, on the block before its loops were compensated) the sigma of vref was 10.5 mV with HBT mismatch alone, 5.4 mV with MOS mismatch alone and 0.8 mV with resistor mismatch alone. Q1 is a single npn13G2, so its VBE mismatch against the Q2 array reaches vref through the core's gain. With MOS mismatch alone and one set of 16 seeds (run "mismatch split 2026-12-23 compensated"), the compensated block spreads vref by 4.30 mV against 3.87 mV before compensation.

The supply rejection at slow_rlow, 100 C and the noise at slow, 100 C have the least margin. The output stack has only 0.28 V at 1.08 V, so at 100 C the output cascode runs inside its knee and the regulation loop's gain at 1 kHz holds the rejection. The mirror units run near their knee, and their channel noise is what a lower current density would have bought back. Drift has 5.4 ppm/C of margin at slow_rlow, where the core alone is predicted at 38.2 ppm/C. Before the regulation loop's mirror was rebuilt, an input cascode in its triode region bent that mirror's ratio with temperature and happened to take 3 to 5 ppm/C off both tilted corners (31.1 and 29.3 ppm/C in schematic run 3).

## Corners

| Corner | T (C) | vref (mV) | iq (uA) | PSRR 1 kHz (dB) | noise 10 kHz (uV/rtHz) | line (mV/V) | settle, 1 us / 100 us ramp (us) | ringing (uV) | supply peak (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 800.8 | 7.17 | -66.5 | 0.772 | 0.40 | 21.7 / 0.0 | 0.021 | -26.5 |
| tt | 27 | 801.4 | 7.50 | -59.3 | 0.836 | 1.07 | 22.7 / 0.0 | 0.019 | -28.2 |
| tt | 100 | 800.6 | 7.97 | -57.0 | 0.893 | 1.42 | 18.4 / 0.0 | 0.020 | -30.5 |
| slow | -40 | 803.9 | 6.37 | -64.6 | 0.830 | 0.78 | 25.9 / 3.8 | 0.013 | -27.1 |
| slow | 27 | 805.6 | 6.66 | -57.3 | 0.897 | 1.24 | 27.8 / 1.2 | 0.024 | -27.0 |
| slow | 100 | 805.9 | 7.01 | -54.0 | 0.960 | 1.49 | 25.5 / 1.0 | 0.015 | -19.5 |
| fast | -40 | 798.8 | 8.15 | -73.1 | 0.718 | 0.23 | 19.3 / 0.0 | 0.035 | -24.4 |
| fast | 27 | 798.5 | 8.53 | -60.7 | 0.779 | 0.90 | 19.0 / 0.0 | 0.042 | -26.4 |
| fast | 100 | 796.8 | 9.30 | -57.5 | 0.825 | 1.52 | 14.4 / 0.0 | 0.023 | -29.7 |
| fast_lv | -40 | 798.9 | 7.91 | -59.3 | 0.731 | 0.23 | 20.2 / 0.0 | 0.018 | -20.9 |
| fast_lv | 27 | 798.3 | 8.28 | -62.4 | 0.792 | 0.90 | 20.1 / 0.0 | 0.019 | -22.3 |
| fast_lv | 100 | 796.5 | 9.03 | -54.7 | 0.836 | 1.52 | 15.7 / 2.7 | 0.005 | -19.6 |
| slow_rlow | -40 | 806.9 | 7.72 | -64.4 | 0.743 | 0.78 | 23.1 / 1.4 | 0.020 | -25.2 |
| slow_rlow | 27 | 809.5 | 8.09 | -57.2 | 0.805 | 1.25 | 24.8 / 0.0 | 0.014 | -23.0 |
| slow_rlow | 100 | 810.8 | 8.53 | -52.4 | 0.864 | 1.52 | 22.9 / 3.2 | 0.005 | -15.1 |
| fast_rhigh | -40 | 795.9 | 6.76 | -73.2 | 0.804 | 0.19 | 22.8 / 0.0 | 0.021 | -25.9 |
| fast_rhigh | 27 | 794.6 | 7.06 | -60.6 | 0.869 | 0.94 | 23.3 / 0.0 | 0.013 | -28.3 |
| fast_rhigh | 100 | 792.0 | 7.76 | -57.4 | 0.913 | 1.56 | 14.7 / 0.0 | 0.037 | -32.2 |
| sf | -40 | 800.7 | 7.17 | -66.3 | 0.775 | 0.42 | 22.1 / 0.0 | 0.037 | -25.9 |
| sf | 27 | 801.1 | 7.48 | -58.7 | 0.840 | 1.15 | 23.0 / 0.0 | 0.020 | -27.8 |
| sf | 100 | 800.2 | 7.90 | -56.3 | 0.901 | 1.55 | 19.0 / 0.0 | 0.031 | -30.0 |
| fs | -40 | 800.8 | 7.18 | -67.3 | 0.770 | 0.37 | 21.4 / 0.0 | 0.030 | -26.7 |
| fs | 27 | 801.5 | 7.51 | -59.8 | 0.833 | 1.00 | 22.4 / 0.0 | 0.017 | -28.5 |
| fs | 100 | 800.8 | 8.08 | -57.4 | 0.885 | 1.36 | 17.1 / 0.0 | 0.010 | -30.9 |

A settling time of 0 means that vref was already inside its 1% band when the ramp ended. ringing and supply peak are the stability bench's figures.

| Corner | drift (ppm/C) | vref at -40 / 27 / 100 C (mV) | hydsize's core-only prediction (ppm/C) |
|---|---|---|---|
| tt | 7.2 | 800.8 / 801.4 / 800.6 | 8.4 |
| slow | 18.0 | 803.9 / 805.6 / 805.9 | 21.1 |
| fast | 18.0 | 798.8 / 798.5 / 796.8 | 12.1 |
| fast_lv | 21.3 | 798.9 / 798.3 / 796.5 | 12.1 |
| slow_rlow | 34.6 | 806.9 / 809.5 / 810.8 | 38.2 |
| fast_rhigh | 34.3 | 795.9 / 794.6 / 792.0 | 26.3 |
| sf | 8.3 | 800.7 / 801.1 / 800.2 | 8.4 |
| fs | 6.8 | 800.8 / 801.5 / 800.8 | 8.4 |

The prediction is the box drift that `hydsize size` prints for the core with an ideal amplifier and mirror, at the hbt and res corners of each row. doc/hydsize.md holds the comparison of every predicted figure with the benches, made by `hydsize compare`.

## Stability

Both loops were broken on copies of the schematic netlist by `doc/probes/loop_gain.sh` (double injection, the main loop at the mirror gates pg and the regulation loop at the gate of xc3), at all 24 points with 1 pF and 100 pF on vref. Run "loop study 2026-12-23 final" (`doc/probes/loop_gain.txt`):

| Loop | Least phase margin, 1 pF | Least phase margin, 100 pF | Least gain margin | tt, 27 C (1 pF) | Crossing |
|---|---|---|---|---|---|
| main | 54.9 deg, fast, -40 C | 54.9 deg, fast, -40 C | 12.1 dB, fast, -40 C | 60.1 deg | 143 to 236 kHz |
| regulation | 67.1 deg, fast, -40 C | 66.4 deg, fast, -40 C | 21.3 dB, fast_lv, -40 C | 70.9 deg | 0.22 to 0.69 MHz |

Each of the 96 cases crosses unity once. The block before compensation gave -0.76 deg on the regulation loop at slow_rlow, -40 C and 43.6 deg on the main loop at fast_lv, -40 C (run "loop study 2026-12-23 base", `doc/probes/loop_gain_base.txt`).

The stability bench needs no probe, so it will also run on the extracted netlist. After a 10 mV supply step, vref moves by at most 0.042 uV peak to peak in the last 20 us of the run, and the gain from vdd to vref peaks at -15.1 dB (schematic run 5). The block before compensation held a 19.9 mV oscillation at slow_rlow, -40 C in the same window.

With 100 pF on vref both loops keep their margin, but the start-up is set by Rout charging the load: 670 kohm times 100 pF times ln 100 is about 310 us to the 1% band. The rows use 1 pF.

## Output branch

The regulated output cascode was probed outside signoff with `doc/probes/output_resistance.sp` (a 1 A AC test current into vref at 1 Hz, the branch taken as the part of the impedance beyond Rout). Run "output resistance probe 2026-12-23 compensated", on the schematic of schematic run 5:

| Corner | T (C) | Branch output resistance | Output cascode VDS | Output mirror VDS |
|---|---|---|---|---|
| fast_lv | -40 | 22.8 Gohm | 0.139 V | 0.142 V |
| fast_lv | 27 | 11.4 Gohm | 0.114 V | 0.168 V |
| fast_lv | 100 | 3.13 Gohm | 0.085 V | 0.198 V |
| slow | -40 | 124 Gohm | 0.130 V | 0.146 V |
| slow | 27 | 37.8 Gohm | 0.103 V | 0.172 V |
| slow | 100 | 6.01 Gohm | 0.073 V | 0.201 V |
| slow_rlow | 100 | 2.88 Gohm | 0.057 V | 0.212 V |

The branch keeps well over 250 Mohm, but at 100 C and 1.08 V the output cascode runs at 0.06 to 0.09 V, inside its knee, and only the regulation loop keeps the branch's resistance up. This is listed as open in `signoff/pending`.

## Saturation margins

`doc/probes/margins.sh` prints the drain-source voltage of every mirror, cascode and amplifier device against the model's saturation voltage at the 24 points. In run "margins 2026-12-23 final" (`doc/probes/margins.txt`) two devices fall below it.

| Device | Points below | Least margin |
|---|---|---|
| xc3, the output cascode | slow and slow_rlow at 27 C; slow, slow_rlow and fast_lv at 100 C | -82.6 mV at slow_rlow, 100 C |
| xpcn, the diode of the pc replica's nmos mirror | fast, fast_lv, fast_rhigh and fs at 100 C | -27.7 mV at fast_rhigh, 100 C |

xc3 is the open item above. xpcn is diode-connected, so its drain-source voltage is its own gate voltage (117 to 135 mV there), which sits under the model's weak-inversion saturation voltage. Its mirror partner xnpc sees a drain voltage near pc and stays saturated, so the copy into pc carries the small ratio error of unequal drain voltages. The mirror units keep 1.7 mV or more at fast_lv, -40 C, where they sit at their knee by design.

## Corner crossings

`doc/probes/crossings.sh` ran the op bench on the schematic at every crossing of the MOS corners (tt, ss, ff, sf, fs), the res and hbt corners (typ, bcs, wcs), both supply ends (1.08 V, 1.32 V) and both temperature ends (-40 C, 100 C), 180 crossings in all, with the cap corner at typ. In run "crossings 2026-12-23 compensated" the block was live at every crossing. vref ran from 792.7 mV (sf, res wcs, hbt bcs, 1.08 V, 100 C) to 811.9 mV (fs, res bcs, hbt wcs, 1.32 V, 100 C), and the supply current reached 9.42 uA at most (ff, res bcs, hbt wcs, 1.32 V, 100 C). Both rows hold there. The other benches were not run at the crossings.

## Not measured here

- Nothing after extraction, and no area, because the block is not laid out.
