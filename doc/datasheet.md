# bgr datasheet (schematic)

`bgr` gives about 803 mV from a 1.08 V to 1.32 V supply, with no trimming, from a current-mode core with an error amplifier. The circuit is described in `doc/block.md`. The whole block is not laid out yet, so every figure here comes from the schematic netlist `build/netlist/bgr.spice` and nothing has been extracted. signoff reports the rows as met on the schematic and keeps them open until the extracted layout meets them.

All figures come from one run, called "schematic run 3" below: `signoff run signoff/bgr.toml` on 2026-12-23 at 00:44 UTC, on the working tree that became the commit of this datasheet. Its verdict was SIGNOFF OPEN, with every binding row met on the schematic.

| Port | Type | Description |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | also the substrate tie |
| vref | output | loaded by 1 pF and no DC current |

## Rows

Worst value over the eight corners and three temperatures, with the corner where it falls.

| Row | Limit | Worst on the schematic | Where | Margin |
|---|---|---|---|---|
| vref | 780 to 820 mV | 812.8 mV (lowest 794.6 mV) | slow_rlow, 100 C (lowest fast_rhigh, 100 C) | 7.2 mV |
| drift | at most 40 ppm/C | 31.1 ppm/C | slow_rlow | 8.9 ppm/C |
| supply_current | at most 10 uA | 9.58 uA | fast, 100 C | 0.42 uA |
| psrr_1k | -50 dB or better | -50.6 dB | fast_lv, -40 C | 0.6 dB |
| noise_10k | at most 1 uV/rtHz | 0.969 uV/rtHz | slow, 100 C | 3% |
| line_regulation | at most 2 mV/V | 1.90 mV/V | fast_rhigh, -40 C | 5% |
| startup | at most 50 us | 27.0 us | sf, -40 C, 1 us ramp | 23 us |
| startup_mismatch_cold | at most 50 us, 30 samples | 13.6 us | slow, 100 us ramp, sample 27 | 36 us |
| startup_mismatch_hot | at most 50 us, 30 samples | 26.7 us | fast, 1 us ramp, sample 27 | 23 us |
| vref_spread (stretch) | sigma/mean at most 0.003333 | 0.0180 | tt, 30 samples | missed |
| drift_mismatch (stretch) | at most 40 ppm/C, 30 samples | 122 ppm/C, 13 samples above 40 | tt, sample 24 | missed |
| area (stretch) | at most 20,000 um2 | not measured | no layout | |

The spread of vref comes mostly from the HBTs. In run "mismatch split 2026-12-23" (`doc/probes/mismatch_split.sh`, 16 seeds of the tt operating point each, mismatch on one kind of device at a time) the sigma of vref was 10.5 mV with HBT mismatch alone, 5.4 mV with MOS mismatch alone and 0.8 mV with resistor mismatch alone, against 12.6 mV with all three (signoff's 30 samples in schematic run 3 give 14.4 mV). Q1 is a single npn13G2, so its VBE mismatch against the Q2 array reaches vref through the core's gain.

The supply rejection at fast_lv and -40 C and the noise at slow and 100 C have the least margin. Both come from the mirror. The output stack has only 0.28 V at 1.08 V, so the mirror units run near their knee, and their channel noise is what a lower current density would have bought back.

## Corners

| Corner | T (C) | vref (mV) | iq (uA) | PSRR 1 kHz (dB) | noise 10 kHz (uV/rtHz) | line (mV/V) | settle, 1 us / 100 us ramp (us) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 803.0 | 7.34 | -59.6 | 0.780 | 1.10 | 25.3 / 0.0 |
| tt | 27 | 803.3 | 7.69 | -72.2 | 0.845 | 0.26 | 19.5 / 0.0 |
| tt | 100 | 802.7 | 8.18 | -65.2 | 0.902 | 0.56 | 18.8 / 0.0 |
| slow | -40 | 806.4 | 6.51 | -73.5 | 0.840 | 0.06 | 20.9 / 5.6 |
| slow | 27 | 807.8 | 6.82 | -71.1 | 0.907 | 0.07 | 19.7 / 3.6 |
| slow | 100 | 807.9 | 7.19 | -56.1 | 0.969 | 0.54 | 15.8 / 6.6 |
| fast | -40 | 800.8 | 8.35 | -58.7 | 0.725 | 1.84 | 26.5 / 0.0 |
| fast | 27 | 800.3 | 8.76 | -75.3 | 0.786 | 0.44 | 22.5 / 0.0 |
| fast | 100 | 799.4 | 9.58 | -62.5 | 0.831 | 0.77 | 24.8 / 0.0 |
| fast_lv | -40 | 801.2 | 8.10 | -50.6 | 0.737 | 1.84 | 20.4 / 0.0 |
| fast_lv | 27 | 800.4 | 8.51 | -61.4 | 0.798 | 0.44 | 15.1 / 0.7 |
| fast_lv | 100 | 799.2 | 9.30 | -58.2 | 0.842 | 0.77 | 14.3 / 4.1 |
| slow_rlow | -40 | 809.3 | 7.89 | -81.5 | 0.751 | 0.10 | 17.6 / 3.4 |
| slow_rlow | 27 | 811.6 | 8.28 | -67.1 | 0.813 | 0.06 | 16.9 / 2.5 |
| slow_rlow | 100 | 812.8 | 8.74 | -51.5 | 0.871 | 0.58 | 13.8 / 7.4 |
| fast_rhigh | -40 | 797.9 | 6.93 | -58.1 | 0.813 | 1.90 | 25.9 / 0.0 |
| fast_rhigh | 27 | 796.5 | 7.25 | -73.9 | 0.878 | 0.46 | 23.0 / 0.0 |
| fast_rhigh | 100 | 794.6 | 8.00 | -63.1 | 0.922 | 0.75 | 22.9 / 0.0 |
| sf | -40 | 802.9 | 7.34 | -58.9 | 0.783 | 1.18 | 27.0 / 0.0 |
| sf | 27 | 803.1 | 7.67 | -72.3 | 0.848 | 0.25 | 21.5 / 0.0 |
| sf | 100 | 802.3 | 8.11 | -64.8 | 0.909 | 0.59 | 19.8 / 0.0 |
| fs | -40 | 803.1 | 7.35 | -59.4 | 0.779 | 1.12 | 23.8 / 0.0 |
| fs | 27 | 803.5 | 7.70 | -71.0 | 0.842 | 0.31 | 17.8 / 0.0 |
| fs | 100 | 803.0 | 8.30 | -65.0 | 0.893 | 0.57 | 18.0 / 0.0 |

A settling time of 0 means that vref was already inside its 1% band when the ramp ended.

| Corner | drift (ppm/C) | vref at -40 / 27 / 100 C (mV) | hydsize's core-only prediction (ppm/C) |
|---|---|---|---|
| tt | 5.9 | 803.0 / 803.3 / 802.7 | 8.4 |
| slow | 13.7 | 806.4 / 807.8 / 807.9 | 21.1 |
| fast | 12.7 | 800.8 / 800.3 / 799.4 | 12.1 |
| fast_lv | 18.1 | 801.2 / 800.4 / 799.2 | 12.1 |
| slow_rlow | 31.1 | 809.3 / 811.6 / 812.8 | 38.2 |
| fast_rhigh | 29.3 | 797.9 / 796.5 / 794.6 | 26.3 |
| sf | 8.0 | 802.9 / 803.1 / 802.3 | 8.4 |
| fs | 4.3 | 803.1 / 803.5 / 803.0 | 8.4 |

The prediction is the box drift that `hydsize size` prints for the core with an ideal amplifier and mirror, at the hbt and res corners of each row. doc/hydsize.md holds the comparison of every predicted figure with the benches, made by `hydsize compare`.

## Output branch

The regulated output cascode was probed once outside signoff with `doc/probes/output_resistance.sp` (a 1 A AC test current into vref, the branch taken as the part of the impedance beyond Rout). Run "output resistance probe 2026-12-23", on the schematic of schematic run 3:

| Corner | T (C) | Branch output resistance | Output cascode VDS | Output mirror VDS |
|---|---|---|---|---|
| fast_lv | -40 | 12.9 Gohm | 0.137 V | 0.142 V |
| fast_lv | 27 | 5.9 Gohm | 0.112 V | 0.168 V |
| fast_lv | 100 | 1.42 Gohm | 0.082 V | 0.199 V |
| slow | -40 | 23.4 Gohm | 0.126 V | 0.148 V |
| slow | 27 | 12.8 Gohm | 0.099 V | 0.174 V |
| slow | 100 | 2.66 Gohm | 0.069 V | 0.203 V |
| slow_rlow | 100 | 1.23 Gohm | 0.053 V | 0.214 V |

The branch keeps well over 250 Mohm, but at 100 C and 1.08 V the output cascode runs at 0.05 to 0.08 V, inside its knee, and only the regulation loop keeps the branch's resistance up. This is listed as open in `signoff/pending`.

## Corner crossings

`doc/probes/crossings.sh` ran the op bench on the schematic at every crossing of the MOS corners (tt, ss, ff, sf, fs), the res and hbt corners (typ, bcs, wcs), both supply ends (1.08 V, 1.32 V) and both temperature ends (-40 C, 100 C), 180 crossings in all, with the cap corner at typ. In run "crossings 2026-12-23" the block was live at every crossing. vref ran from 794.0 mV (sf, res wcs, hbt bcs, 1.08 V, 100 C) to 813.3 mV (fs, res bcs, hbt wcs, 1.32 V, 100 C), and the supply current reached 9.70 uA at most (ff, res bcs, hbt wcs, 1.32 V, 100 C). Both rows hold there. The other benches were not run at the crossings.

## Not measured here

- Nothing after extraction, and no area, because the block is not laid out.
