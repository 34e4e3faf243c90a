# hydsize

hydsize sizes the bgr bandgap from the target table, writes the sizes into the schematics and benches, predicts every figure of the specification at every corner, and prints its predictions beside the figures that signoff simulates. It is a Tcl 8.6 package under `hydsize/` with the front end `bin/hydsize`.

## Use

```
bin/hydsize characterise                 # kit devices into hydsize/tech/sg13g2.tcl
bin/hydsize size targets/bgr.targets     # design/bgr/sizing.tcl
bin/hydsize write --benches benches      # schematics, symbols, bench .nodeset lines
bin/hydsize predict                      # predicted figures and saturation margins
bin/hydsize predict --noise fast,100     # noise terms at one corner, largest first (tt, 27 C if none)
bin/hydsize predict --margins all        # every margin at every corner and temperature
bin/hydsize compare                      # runs signoff sim, prints predicted beside simulated
bin/hydsize compare --values build/signoff/bgr/spec/values.csv
```

`make` runs the first three. `predict` and `compare` read the corners, rows and units from `signoff/bgr.limits.toml` (`--limits` names another file). `compare` runs `signoff sim signoff/bgr.toml BENCH --schematic --samples 0` for the six benches one after another and reads each `spec/values.csv` that signoff leaves, so hydsize never runs the block's benches itself. With `--values` it reads the files it is given instead, for example the one of a whole `signoff run`. A predicted figure with no simulated value is printed as missing and the command exits non-zero, and so does a values file that is missing, truncated, holds an unknown row or a value that is not a number. `--netlist extracted` will compare against the extracted netlist once the block is laid out.

## Device characterisation

`characterise` runs the kit's models in ngspice, one thread and one folder a run, and stores tables only.

| Device | Runs | Stored |
|---|---|---|
| npn13G2, Nx = 1, diode-connected | 10 nA to 3 uA, -40 to 100 C, hbt typ, bcs, wcs | VBE |
| rppd, 0.5 um wide, 5, 10 and 20 um long | -40 to 100 C, res typ, bcs, wcs | ohms per um and heads; the flicker coefficient K at 10 kHz |
| cap_cmim, 10 and 40 um squares | cap typ, bcs, wcs | capacitance per area and per perimeter |
| every sg13_lv geometry of `hydsize/block.tcl`, one finger | tt, ss, ff, sf, fs at -40, 27 and 100 C | abs(id) over gate (0 to 1.2 V) and drain (0.05, 0.1, 0.15, 0.2, 0.3 and 0.6 V); at 0.2 V of drain, S_id at 10 kHz and cgg |

Along the gate the current is a monotone cubic (Fritsch-Butland slopes) in log(id), along the drain a monotone cubic through zero at zero drain voltage, and between temperatures log(id) is linear. The drain rows are close at 0.1 to 0.2 V, where the mirror devices sit in their knee. The tech file is about 640 kB. gm and gds are differences on that surface, and VDSAT is taken as 2 ID/gm. The nmos tables hold source and bulk together, so the body effect of a raised source (the input pair, the upper diodes and cascodes of both nmos mirrors, the wide device of the bias pair) is left out. The rppd flicker density of one unit of area W L holding V is K V^2 / (W L). K is the geometric mean over the three lengths, and the kit's model gives 11% less at 5 um and 12% more at 20 um (res typ).

## Sizing

`size` solves the core as the README describes, with k = R2/R1 from Eq. 3.18. It then finds the k of the least worst box drift over the hbt and res corners of the specification's eight corners (a scan of +-10% around Eq. 3.18, refined twice, with the core held at its unit length and R1 count) and prints it beside Eq. 3.18's, but does not take it. The drift model is the core alone, so the eight corners fall into the five hbt and res pairs they hold, and it misses the MOS part of the drift by up to 7 ppm/C (the table below). In the run "k trial 2026-12-23" the least worst-corner k of 4.5618 was taken: it gave R1 18 and R2 82 units of 12.21 um, and on the schematic the worst drift rose from 31.1 ppm/C (slow_rlow) to 38.0 ppm/C (fast_rhigh), the start-up transient at slow, -40 C, 1 us stopped with "timestep too small", two start-up mismatch samples at fast stopped at the first time point, and one drift mismatch sample found no operating point. So the committed sizing keeps Eq. 3.18's k, and the item stands open in `signoff/pending` (project:review:least_worst_k).

## Predictions

For each corner of the specification and each temperature of its rows, `predict` takes the core from the characterised VBE and rppd at the corner's hbt and res, and the rest of the block from the MOS tables at the corner's process and supply.

- **Operating point.** The mirror carries the core branch current, split into units; the constant-gm pair is solved from Eq. 3.52 with the characterised devices; the self-bias chain, the release sensor and every mirror copy are solved at their own drain voltages over three passes. Node voltages are the gate voltages stacked as in the schematic.

  Both nmos mirrors are stacked-diode cascode mirrors. In the regulation loop xn1 is a diode at sn1 with the diode xn1c on top, so nb is VGS(xn1) + VGS(xn1c), and the copy's source sn2 comes down from nb by VGS(xn2c). The amplifier's mirror (xa7, xa7c, xa8, xa8c) puts s7, e2 and s8 the same way, and its pmos cascodes xa5c and xa6c stand on pc. The regulation loop holds xb, and with it the nmos mirror, at the current of xl, an eighth of a mirror unit, so xc3 carries the output branch and xm3b's eighth goes to xb.

  Against the ngspice operating points of `build/netlist/bgr.spice` at d6281b2 at slow -40 C, tt 27 C, fast_lv -40 and 100 C, slow_rlow 100 C and fast 100 C, the nodes pg, pc, ax, ao and g agree within 7 mV. Because the tables hold no body effect, nb comes out 20 to 40 mV low, e2 33 to 64 mV low and the tail node t 49 to 58 mV high. So xb and xa6c are predicted with 15 to 56 mV more VDS than ngspice gives, and xn1c, xa7c and the pair with 21 to 55 mV less.
- **vref and drift.** vref is alpha Rout times the core branch current, and drift is the box method over tmin to tmax in 1 C steps on that vref.
- **Supply current.** The sum of every branch from vdd after release.
- **Supply rejection and line regulation.** A small-signal model of the thesis's Fig. 3.18 (section 3.4.3) with four nodes: the mirror gate, vx, vy and vref. The amplifier drives the gate with gm (vx - vy). The gate is tied to vdd by C_EA and the mirror gates and to both rails by the amplifier's cascoded outputs. Each core branch leaks to vdd through its cascoded output conductance, and the output branch has its own, reduced by the gain of its regulation loop (gm of xb times the resistance at g). The cascode gate pc falls behind vdd by about 3% of a step, because xnpc and xpcs carry more current as their drain voltages grow, so every mirror device sees its drain voltage grow and adds gds times that share. The core mirrors' part is taken back by the loop, so what reaches vref is the output device's gds less 0.6 of a core device's. The amplifier's pmos cascodes take their gate from pc too, but that share reaches the gate once through xa5 and once, mirrored the other way, through xa6, so it is left out. Supply rejection is the gain from vdd to vref at 1 kHz, and line regulation the mean of the DC gains at vlo and vhi.
- **Noise at 10 kHz.** The sum in power of the terms below, each a current density into one node of the same small-signal model, with its transfer to vref. `predict --noise CORNER,TEMP` prints them largest first.

| Term | Node | Density |
|---|---|---|
| R2 at vx, R2 at vy | vx, vy | 4kT/R2 plus the rppd flicker of R2's units, over R2^2 |
| R1 | vx | (4kT R1 plus flicker) / (R1 + rd)^2 |
| Rout | vref | 4kT/Rout plus flicker |
| tap divider (t < 1 only) | pg | 8kT R2a R2b / R2 times gm^2 of the pair |
| Q1, Q2 shot | vy, vx | 2q Ic1, Q2's divided by rd / (R1 + rd) |
| xm1, xm2 | vx, vy | S_id of each at its point |
| xm3, xm3b, xl, xn1, xn2 | vref | S_id of each at its point |
| amplifier | pg | S_id of the pair, the loads, their copies and the nmos mirror |

The regulation loop holds xb at the current of xl through the nmos mirror, so the noise of xm3b, xl, xn1 and xn2 reaches vref as that of xm3 does. In a `.noise` run of `build/netlist/bgr.spice` at d6281b2, tt, 27 C, xn1 and xn2 gave 0.137 uV/rtHz each at vref against 0.107 predicted, and the whole 0.845 uV/rtHz against 0.829 predicted.

- **Start-up.** Release is the time the self-bias branch takes to charge the gates on its node sn, plus the time the pull-down takes to bring the mirror gate from vdd to its clamp, and it cannot end before the ramp passes VBE plus the mirror's VSG. Slew is the mirror-gate capacitance (C_EA, 2.9 pF, and 13.9 pF of gates at tt and 27 C on the committed sizing) times the swing from the clamp to the final gate voltage over the amplifier's tail current. Settling is 4.6 time constants of the loop, whose unity-gain frequency is gm of the pair times gm of one core mirror times (Zx - Zy) over the mirror-gate capacitance. The phases are counted from the start of the ramp and the figure from its end.
- **Saturation margins.** VDS - VDSAT of every mirror, cascode and amplifier device at every corner and temperature, with the least of all flagged. VDSAT is 2 ID/gm, which for the cascodes, the nmos mirrors and the pair in weak and moderate inversion is 15 to 50 mV below the vdss that the kit's PSP model reports, so their margins come out that much larger than the ones ngspice prints. For the mirror devices xm1 to xm3b in strong inversion the two agree within 12 mV, and for xa7 and xa8 at 100 C 2 ID/gm is up to 27 mV above vdss.

`tests/hydsize/estimate.test` compares the noise estimate with hand calculations written out in the test (one resistor's thermal term and one mirror device's term with their gains, 0.0291 and 0.0160 uV/rtHz, and the regulation loop's nmos mirror at vref, 0.0600 uV/rtHz) and with `.noise` of a pmos mirror into one rppd unit (`tests/cases/noise_mirror.sp`, within 10%; 64.5 against 63.8 nV/rtHz when it was written). The slew term and the loop's time constant are compared with hand calculations there too.

## Predicted beside simulated

The table is the output of `bin/hydsize compare --values build/signoff/bgr/spec/values.csv` after "schematic run 4", the `signoff run signoff/bgr.toml` of 2026-12-23 04:45 to 04:59 UTC on the committed sizing (the figures of that run equal those of schematic run 3 in doc/datasheet.md to the last digit). `bin/hydsize compare` run whole, with its own `signoff sim` of the six benches (7.4 minutes on six cores, 2026-12-23), printed the same table line for line. error is simulated minus predicted, in the row's unit, and percent is the error over the simulated value. goal says "over" where the prediction misses the project's goal for hydsize: 1% for vref, 5 ppm/C for drift, 5% for the supply current and 20% for noise. psrr_1k, line_regulation and startup have no goal.

```
row              corner      at                  predicted  simulated  error       percent    goal
vref             tt          -40 C               801.212    802.964    1.752       0.22
supply_current   tt          -40 C               7.44435    7.3427     -0.1017     -1.38
psrr_1k          tt          -40 C               -50.6021   -59.5567   -8.955      -15.04
noise_10k        tt          -40 C               0.763419   0.780445   0.01703     2.18
line_regulation  tt          -40 C               3.35941    1.10387    -2.256      -204.33
startup          tt          -40 C tramp=1e-6    14.0022    25.3327    11.33       44.73
startup          tt          -40 C tramp=0.0001  5.8789     0          -5.879      undefined
vref             tt          27 C                802.153    803.307    1.154       0.14
supply_current   tt          27 C                7.76918    7.68706    -0.08212    -1.07
psrr_1k          tt          27 C                -57.9021   -72.1878   -14.29      -19.79
noise_10k        tt          27 C                0.826381   0.844835   0.01845     2.18
line_regulation  tt          27 C                1.26949    0.264987   -1.005      -379.08
startup          tt          27 C tramp=1e-6     14.289     19.4821    5.193       26.66
startup          tt          27 C tramp=0.0001   0          0          0           undefined
vref             tt          100 C               801.531    802.668    1.137       0.14
supply_current   tt          100 C               8.17031    8.18491    0.0146      0.18
psrr_1k          tt          100 C               -67.125    -65.2259   1.899       2.91
noise_10k        tt          100 C               0.895926   0.901512   0.005586    0.62
line_regulation  tt          100 C               0.29204    0.559324   0.2673      47.79
startup          tt          100 C tramp=1e-6    14.6569    18.8392    4.182       22.20
startup          tt          100 C tramp=0.0001  0          0          0           undefined
drift            tt          -                   8.43021    5.90955    -2.521      -42.65
vref             slow        -40 C               804.498    806.425    1.927       0.24
supply_current   slow        -40 C               6.59335    6.50963    -0.08372    -1.29
psrr_1k          slow        -40 C               -44.7572   -73.5331   -28.78      -39.13
noise_10k        slow        -40 C               0.833579   0.840035   0.006456    0.77
line_regulation  slow        -40 C               3.19307    0.0604854  -3.133      -5179.07
startup          slow        -40 C tramp=1e-6    18.3692    20.8803    2.511       12.03
startup          slow        -40 C tramp=0.0001  5.76613    5.56359    -0.2025     -3.64
vref             slow        27 C                806.416    807.754    1.338       0.17
supply_current   slow        27 C                6.9014     6.8198     -0.0816     -1.20
psrr_1k          slow        27 C                -57.9718   -71.1239   -13.15      -18.49
noise_10k        slow        27 C                0.89444    0.90668    0.01224     1.35
line_regulation  slow        27 C                1.1362     0.0662817  -1.07       -1614.20
startup          slow        27 C tramp=1e-6     19.0965    19.7206    0.6241      3.16
startup          slow        27 C tramp=0.0001   5.42587    3.57526    -1.851      -51.76
vref             slow        100 C               806.873    807.944    1.071       0.13
supply_current   slow        100 C               7.24666    7.19491    -0.05175    -0.72
psrr_1k          slow        100 C               -65.3881   -56.1467   9.241       16.46
noise_10k        slow        100 C               0.953202   0.96897    0.01577     1.63
line_regulation  slow        100 C               0.512261   0.535043   0.02278     4.26
startup          slow        100 C tramp=1e-6    19.2601    15.7785    -3.482      -22.07
startup          slow        100 C tramp=0.0001  1.86498    6.5892     4.724       71.70
drift            slow        -                   21.0778    13.7145    -7.363      -53.69     over
vref             fast        -40 C               799.168    800.783    1.615       0.20
supply_current   fast        -40 C               8.44816    8.35453    -0.09363    -1.12
psrr_1k          fast        -40 C               -59.7062   -58.6512   1.055       1.80
noise_10k        fast        -40 C               0.709706   0.725111   0.0154      2.12
line_regulation  fast        -40 C               3.65322    1.83536    -1.818      -99.05
startup          fast        -40 C tramp=1e-6    11.5587    26.5215    14.96       56.42
startup          fast        -40 C tramp=0.0001  0          0          0           undefined
vref             fast        27 C                799.51     800.339    0.8288      0.10
supply_current   fast        27 C                8.81666    8.7582     -0.05846    -0.67
psrr_1k          fast        27 C                -58.101    -75.291    -17.19      -22.83
noise_10k        fast        27 C                0.770018   0.786063   0.01604     2.04
line_regulation  fast        27 C                1.53159    0.44413    -1.087      -244.85
startup          fast        27 C tramp=1e-6     11.7447    22.5337    10.79       47.88
startup          fast        27 C tramp=0.0001   0          0          0           undefined
vref             fast        100 C               798.221    799.38     1.159       0.14
supply_current   fast        100 C               9.32703    9.5801     0.2531      2.64
psrr_1k          fast        100 C               -67.092    -62.4975   4.595       7.35
noise_10k        fast        100 C               0.827149   0.831248   0.004099    0.49
line_regulation  fast        100 C               0.581366   0.770519   0.1892      24.55
startup          fast        100 C tramp=1e-6    11.607     24.844     13.24       53.28
startup          fast        100 C tramp=0.0001  0          0          0           undefined
drift            fast        -                   12.0795    12.6986    0.6191      4.88
vref             fast_lv     -40 C               799.168    801.223    2.055       0.26
supply_current   fast_lv     -40 C               8.1664     8.1047     -0.0617     -0.76
psrr_1k          fast_lv     -40 C               -44.0513   -50.618    -6.567      -12.97
noise_10k        fast_lv     -40 C               0.727277   0.736958   0.009681    1.31
line_regulation  fast_lv     -40 C               3.65322    1.83562    -1.818      -99.02
startup          fast_lv     -40 C tramp=1e-6    13.2879    20.4054    7.117       34.88
startup          fast_lv     -40 C tramp=0.0001  4.93642    0          -4.936      undefined
vref             fast_lv     27 C                799.51     800.445    0.9348      0.12
supply_current   fast_lv     27 C                8.53811    8.50663    -0.03148    -0.37
psrr_1k          fast_lv     27 C                -54.798    -61.3835   -6.586      -10.73
noise_10k        fast_lv     27 C                0.78637    0.798086   0.01172     1.47
line_regulation  fast_lv     27 C                1.53159    0.444691   -1.087      -244.42
startup          fast_lv     27 C tramp=1e-6     13.7955    15.1094    1.314       8.70
startup          fast_lv     27 C tramp=0.0001   4.72742    0.705363   -4.022      -570.21
vref             fast_lv     100 C               798.221    799.196    0.9747      0.12
supply_current   fast_lv     100 C               9.0528     9.2991     0.2463      2.65
psrr_1k          fast_lv     100 C               -62.8324   -58.2455   4.587       7.88
noise_10k        fast_lv     100 C               0.84241    0.841615   -0.0007948  -0.09
line_regulation  fast_lv     100 C               0.581366   0.770269   0.1889      24.52
startup          fast_lv     100 C tramp=1e-6    13.5118    14.3332    0.8214      5.73
startup          fast_lv     100 C tramp=0.0001  0          4.08217    4.082       100.00
drift            fast_lv     -                   12.0795    18.0938    6.014       33.24      over
vref             slow_rlow   -40 C               807.539    809.275    1.736       0.21
supply_current   slow_rlow   -40 C               7.99904    7.89285    -0.1062     -1.35
psrr_1k          slow_rlow   -40 C               -55.986    -81.5101   -25.52      -31.31
noise_10k        slow_rlow   -40 C               0.744135   0.75108    0.006945    0.92
line_regulation  slow_rlow   -40 C               1.18326    0.0964854  -1.087      -1126.36
startup          slow_rlow   -40 C tramp=1e-6    17.2205    17.625     0.4045      2.30
startup          slow_rlow   -40 C tramp=0.0001  4.59016    3.35036    -1.24       -37.01
vref             slow_rlow   27 C                810.384    811.604    1.22        0.15
supply_current   slow_rlow   27 C                8.3855     8.28357    -0.1019     -1.23
psrr_1k          slow_rlow   27 C                -53.3956   -67.1004   -13.7       -20.42
noise_10k        slow_rlow   27 C                0.80505    0.812882   0.007832    0.96
line_regulation  slow_rlow   27 C                1.90035    0.0576726  -1.843      -3195.06
startup          slow_rlow   27 C tramp=1e-6     18.2641    16.9299    -1.334      -7.88
startup          slow_rlow   27 C tramp=0.0001   4.46753    2.47882    -1.989      -80.23
vref             slow_rlow   100 C               811.878    812.814    0.9362      0.12
supply_current   slow_rlow   100 C               8.8225     8.74478    -0.07772    -0.89
psrr_1k          slow_rlow   100 C               -65.9497   -51.4883   14.46       28.09
noise_10k        slow_rlow   100 C               0.859231   0.871076   0.01184     1.36
line_regulation  slow_rlow   100 C               0.447609   0.576151   0.1285      22.31
startup          slow_rlow   100 C tramp=1e-6    18.6468    13.8232    -4.824      -34.89
startup          slow_rlow   100 C tramp=0.0001  3.42178    7.4336     4.012       53.97
drift            slow_rlow   -                   38.2447    31.1415    -7.103      -22.81     over
vref             fast_rhigh  -40 C               796.129    797.919    1.79        0.22
supply_current   fast_rhigh  -40 C               7.01078    6.92543    -0.08535    -1.23
psrr_1k          fast_rhigh  -40 C               -48.0685   -58.0687   -10         -17.22
noise_10k        fast_rhigh  -40 C               0.793786   0.813306   0.01952     2.40
line_regulation  fast_rhigh  -40 C               4.69949    1.90253    -2.797      -147.01
startup          fast_rhigh  -40 C tramp=1e-6    12.862     25.8922    13.03       50.32
startup          fast_rhigh  -40 C tramp=0.0001  0          0          0           undefined
vref             fast_rhigh  27 C                795.544    796.512    0.9677      0.12
supply_current   fast_rhigh  27 C                7.29082    7.24786    -0.04296    -0.59
psrr_1k          fast_rhigh  27 C                -61.9999   -73.8805   -11.88      -16.08
noise_10k        fast_rhigh  27 C                0.859537   0.878354   0.01882     2.14
line_regulation  fast_rhigh  27 C                0.989623   0.461471   -0.5282     -114.45
startup          fast_rhigh  27 C tramp=1e-6     12.8273    22.962     10.13       44.14
startup          fast_rhigh  27 C tramp=0.0001   0          0          0           undefined
vref             fast_rhigh  100 C               793.219    794.649    1.43        0.18
supply_current   fast_rhigh  100 C               7.71704    8.003      0.286       3.57
psrr_1k          fast_rhigh  100 C               -58.9328   -63.0672   -4.134      -6.56
noise_10k        fast_rhigh  100 C               0.917384   0.921617   0.004233    0.46
line_regulation  fast_rhigh  100 C               1.24894    0.749798   -0.4991     -66.57
startup          fast_rhigh  100 C tramp=1e-6    12.3559    22.8926    10.54       46.03
startup          fast_rhigh  100 C tramp=0.0001  0          0          0           undefined
drift            fast_rhigh  -                   26.2965    29.3253    3.029       10.33
vref             sf          -40 C               801.212    802.928    1.716       0.21
supply_current   sf          -40 C               7.44421    7.33504    -0.1092     -1.49
psrr_1k          sf          -40 C               -47.3456   -58.9477   -11.6       -19.68
noise_10k        sf          -40 C               0.764462   0.783264   0.0188      2.40
line_regulation  sf          -40 C               3.32096    1.17986    -2.141      -181.47
startup          sf          -40 C tramp=1e-6    13.7609    27.0059    13.25       49.04
startup          sf          -40 C tramp=0.0001  6.13504    0          -6.135      undefined
vref             sf          27 C                802.153    803.126    0.9728      0.12
supply_current   sf          27 C                7.77689    7.67391    -0.103      -1.34
psrr_1k          sf          27 C                -58.3511   -72.2628   -13.91      -19.25
noise_10k        sf          27 C                0.827294   0.8483     0.02101     2.48
line_regulation  sf          27 C                1.15884    0.252625   -0.9062     -358.72
startup          sf          27 C tramp=1e-6     14.0101    21.4538    7.444       34.70
startup          sf          27 C tramp=0.0001   0          0          0           undefined
vref             sf          100 C               801.531    802.281    0.7495      0.09
supply_current   sf          100 C               8.1577     8.11194    -0.04576    -0.56
psrr_1k          sf          100 C               -68.006    -64.822    3.184       4.91
noise_10k        sf          100 C               0.892956   0.908581   0.01562     1.72
line_regulation  sf          100 C               1.07137    0.585688   -0.4857     -82.93
startup          sf          100 C tramp=1e-6    14.2124    19.8233    5.611       28.30
startup          sf          100 C tramp=0.0001  0          0          0           undefined
drift            sf          -                   8.43021    8.0195     -0.4107     -5.12
vref             fs          -40 C               801.212    803.059    1.847       0.23
supply_current   fs          -40 C               7.42545    7.35231    -0.07314    -0.99
psrr_1k          fs          -40 C               -50.7277   -59.3773   -8.65       -14.57
noise_10k        fs          -40 C               0.771814   0.778748   0.006934    0.89
line_regulation  fs          -40 C               3.6513     1.1155     -2.536      -227.32
startup          fs          -40 C tramp=1e-6    14.3645    23.7912    9.427       39.62
startup          fs          -40 C tramp=0.0001  5.80827    0          -5.808      undefined
vref             fs          27 C                802.153    803.461    1.308       0.16
supply_current   fs          27 C                7.76176    7.70333    -0.05843    -0.76
psrr_1k          fs          27 C                -58.2646   -71.0137   -12.75      -17.95
noise_10k        fs          27 C                0.831514   0.841984   0.01047     1.24
line_regulation  fs          27 C                1.24188    0.306294   -0.9356     -305.45
startup          fs          27 C tramp=1e-6     14.83      17.7689    2.939       16.54
startup          fs          27 C tramp=0.0001   1.47229    0          -1.472      undefined
vref             fs          100 C               801.531    802.989    1.458       0.18
supply_current   fs          100 C               8.19135    8.30228    0.1109      1.34
psrr_1k          fs          100 C               -67.0057   -65.0148   1.991       3.06
noise_10k        fs          100 C               0.89053    0.89282    0.00229     0.26
line_regulation  fs          100 C               0.484746   0.573435   0.08869     15.47
startup          fs          100 C tramp=1e-6    14.9489    17.9763    3.027       16.84
startup          fs          100 C tramp=0.0001  0          0          0           undefined
drift            fs          -                   8.43021    4.33632    -4.094      -94.41

vref: largest |error| 2.055 mV at fast_lv -40 C, 0 of 24 over the goal (|percent| > 1)
supply_current: largest |error| 0.286 uA at fast_rhigh 100 C, 0 of 24 over the goal (|percent| > 5)
psrr_1k: largest |error| -28.78 dB at slow -40 C, no goal
noise_10k: largest |error| 0.02101 uV/rtHz at sf 27 C, 0 of 24 over the goal (|percent| > 20)
line_regulation: largest |error| -3.133 mV/V at slow -40 C, no goal
startup: largest |error| 14.96 us at fast -40 C tramp=1e-6, no goal
drift: largest |error| -7.363 ppm/C at slow, 3 of 8 over the goal (|error| > 5 ppm/C)
```

Against the goals, vref is within 0.26% everywhere, the supply current within 3.6% and the noise within 2.5%. Three drift figures miss by more than 5 ppm/C.

- **Drift** at slow (-7.4 ppm/C), slow_rlow (-7.1) and fast_lv (+6.0). All three run at 1.08 V. The drift model is the core alone, and on the schematic vref droops at 100 C and 1.08 V, where the output cascode works inside its knee (pending row project:review:output_knee). The droop lowers the rising tilt of slow and slow_rlow and adds to the falling tilt of fast_lv.
- **Supply rejection and line regulation** are pessimistic by up to 29 dB and 3.1 mV/V at -40 C and 27 C. They rest on the output device's gds less 0.6 of a core device's, at drain voltages of 0.14 to 0.18 V, inside the knee, where gds changes several-fold within 50 mV. A probe at tt, -40 C, with vdd at 1.19 and 1.21 V (run "line probe 2026-12-23", outside signoff) showed the mechanism: pc moved by 19.5 mV, so every mirror drain voltage grew by 0.5 mV, the core branches rose by 34 pA, and the output branch fell by 45 pA, because xm3's gds was 0.485 of the core device's against the mirror's 0.6. The model takes the same path, with table gds ratios of 0.43 to 0.58 at tt, slow and fast, and the figure follows that ratio closely. At 100 C the errors are between -4 and +14 dB.
- **Start-up** after a 1 us ramp is predicted 12 to 19 us against 14 to 27 us simulated, short by up to 15 us at fast, fast_rhigh and sf, -40 C. After release the simulated vref overshoots and returns with a tail of several microseconds set by the cascode gate pc (about 3.9 pF of cascode gates on xpc at 0.11 uA, a time constant near 3.6 us in hydsize's own figures, block review finding B4), which is not one of the three phases. After a 100 us ramp the block has mostly settled before the ramp ends, and the prediction is within 6 us.
