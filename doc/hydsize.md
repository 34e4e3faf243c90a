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

The table is the output of `bin/hydsize compare --values build/signoff/bgr/spec/values.csv` after "schematic run 5", the `signoff run signoff/bgr.toml` of the `.ci/run` named in doc/datasheet.md, on the committed sizing. The two stability rows of signoff/bgr.toml (ringing, supply_peak) are read and left out, because hydsize does not predict them. error is simulated minus predicted, in the row's unit, and percent is the error over the simulated value. goal says "over" where the prediction misses the project's goal for hydsize: 1% for vref, 5 ppm/C for drift, 5% for the supply current and 20% for noise. psrr_1k, line_regulation and startup have no goal.

```
row              corner      at                  predicted  simulated  error       percent    goal
vref             tt          -40 C               801.212    800.764    -0.4479     -0.06
supply_current   tt          -40 C               7.27448    7.17402    -0.1005     -1.40
psrr_1k          tt          -40 C               -69.589    -66.5249   3.064       4.61
noise_10k        tt          -40 C               0.760159   0.771893   0.01173     1.52
line_regulation  tt          -40 C               1.20756    0.39923    -0.8083     -202.47
startup          tt          -40 C tramp=1e-6    14.802     21.7303    6.928       31.88
startup          tt          -40 C tramp=0.0001  6.23681    0          -6.237      undefined
vref             tt          27 C                802.153    801.359    -0.7942     -0.10
supply_current   tt          27 C                7.58245    7.49736    -0.08509    -1.13
psrr_1k          tt          27 C                -85.6599   -59.2847   26.38       44.49
noise_10k        tt          27 C                0.822117   0.83634    0.01422     1.70
line_regulation  tt          27 C                0.2918     1.06693    0.7751      72.65
startup          tt          27 C tramp=1e-6     15.124     22.7176    7.594       33.43
startup          tt          27 C tramp=0.0001   0          0          0           undefined
vref             tt          100 C               801.531    800.553    -0.9785     -0.12
supply_current   tt          100 C               7.96305    7.96536    0.002308    0.03
psrr_1k          tt          100 C               -63.5183   -56.9792   6.539       11.48
noise_10k        tt          100 C               0.892192   0.89337    0.001178    0.13
line_regulation  tt          100 C               0.705051   1.42382    0.7188      50.48
startup          tt          100 C tramp=1e-6    15.5335    18.3695    2.836       15.44
startup          tt          100 C tramp=0.0001  0          0          0           undefined
drift            tt          -                   8.43021    7.21315    -1.217      -16.87
vref             slow        -40 C               804.498    803.918    -0.5799     -0.07
supply_current   slow        -40 C               6.45036    6.36883    -0.08153    -1.28
psrr_1k          slow        -40 C               -57.2125   -64.6452   -7.433      -11.50
noise_10k        slow        -40 C               0.828863   0.830316   0.001453    0.18
line_regulation  slow        -40 C               0.690174   0.776431   0.08626     11.11
startup          slow        -40 C tramp=1e-6    19.4325    25.9035    6.471       24.98
startup          slow        -40 C tramp=0.0001  6.13289    3.79051    -2.342      -61.80
vref             slow        27 C                806.416    805.585    -0.8315     -0.10
supply_current   slow        27 C                6.74409    6.6613     -0.08279    -1.24
psrr_1k          slow        27 C                -76.2983   -57.2957   19          33.17
noise_10k        slow        27 C                0.889314   0.897254   0.00794     0.88
line_regulation  slow        27 C                0.246819   1.2448     0.998       80.17
startup          slow        27 C tramp=1e-6     20.2329    27.7611    7.528       27.12
startup          slow        27 C tramp=0.0001   5.7704     1.21719    -4.553      -374.08
vref             slow        100 C               806.873    805.91     -0.9626     -0.12
supply_current   slow        100 C               7.07248    7.01496    -0.05752    -0.82
psrr_1k          slow        100 C               -61.321    -54.0363   7.285       13.48
noise_10k        slow        100 C               0.949031   0.960034   0.011       1.15
line_regulation  slow        100 C               0.80292    1.49462    0.6917      46.28
startup          slow        100 C tramp=1e-6    20.442     25.514     5.072       19.88
startup          slow        100 C tramp=0.0001  2.21091    1.01293    -1.198      -118.27
drift            slow        -                   21.0778    18.033     -3.045      -16.88
vref             fast        -40 C               799.168    798.829    -0.3395     -0.04
supply_current   fast        -40 C               8.24171    8.1477     -0.09401    -1.15
psrr_1k          fast        -40 C               -66.2265   -73.1343   -6.908      -9.45
noise_10k        fast        -40 C               0.706816   0.71792    0.0111      1.55
line_regulation  fast        -40 C               2.07304    0.230634   -1.842      -798.84
startup          fast        -40 C tramp=1e-6    12.2091    19.3398    7.131       36.87
startup          fast        -40 C tramp=0.0001  0          0          0           undefined
vref             fast        27 C                799.51     798.491    -1.019      -0.13
supply_current   fast        27 C                8.58987    8.52566    -0.06421    -0.75
psrr_1k          fast        27 C                -76.3237   -60.728    15.6        25.68
noise_10k        fast        27 C                0.766468   0.778754   0.01229     1.58
line_regulation  fast        27 C                0.537885   0.901258   0.3634      40.32
startup          fast        27 C tramp=1e-6     12.4114    18.9921    6.581       34.65
startup          fast        27 C tramp=0.0001   0          0          0           undefined
vref             fast        100 C               798.221    796.833    -1.388      -0.17
supply_current   fast        100 C               9.07437    9.29764    0.2233      2.40
psrr_1k          fast        100 C               -64.4775   -57.4995   6.978       12.14
noise_10k        fast        100 C               0.823865   0.824515   0.0006499   0.08
line_regulation  fast        100 C               0.576799   1.52459    0.9478      62.17
startup          fast        100 C tramp=1e-6    12.285     14.3593    2.074       14.45
startup          fast        100 C tramp=0.0001  0          0          0           undefined
drift            fast        -                   12.0795    18.0393    5.96        33.04      over
vref             fast_lv     -40 C               799.168    798.872    -0.2965     -0.04
supply_current   fast_lv     -40 C               7.96932    7.90609    -0.06323    -0.80
psrr_1k          fast_lv     -40 C               -48.7331   -59.2967   -10.56      -17.81
noise_10k        fast_lv     -40 C               0.72355    0.731115   0.007565    1.03
line_regulation  fast_lv     -40 C               2.07304    0.230854   -1.842      -797.99
startup          fast_lv     -40 C tramp=1e-6    14.0153    20.2468    6.232       30.78
startup          fast_lv     -40 C tramp=0.0001  5.22007    0          -5.22       undefined
vref             fast_lv     27 C                799.51     798.275    -1.235      -0.15
supply_current   fast_lv     27 C                8.32315    8.28437    -0.03878    -0.47
psrr_1k          fast_lv     27 C                -60.6266   -62.4068   -1.78       -2.85
noise_10k        fast_lv     27 C                0.782452   0.791999   0.009547    1.21
line_regulation  fast_lv     27 C                0.537885   0.901412   0.3635      40.33
startup          fast_lv     27 C tramp=1e-6     14.5612    20.0695    5.508       27.45
startup          fast_lv     27 C tramp=0.0001   4.99885    0          -4.999      undefined
vref             fast_lv     100 C               798.221    796.466    -1.755      -0.22
supply_current   fast_lv     100 C               8.81339    9.03059    0.2172      2.41
psrr_1k          fast_lv     100 C               -65.0749   -54.7364   10.34       18.89
noise_10k        fast_lv     100 C               0.839007   0.836131   -0.002876   -0.34
line_regulation  fast_lv     100 C               0.576799   1.52459    0.9478      62.17
startup          fast_lv     100 C tramp=1e-6    14.293     15.6771    1.384       8.83
startup          fast_lv     100 C tramp=0.0001  0          2.66504    2.665       100.00
drift            fast_lv     -                   12.0795    21.2875    9.208       43.26      over
vref             slow_rlow   -40 C               807.539    806.923    -0.6158     -0.08
supply_current   slow_rlow   -40 C               7.82465    7.72101    -0.1036     -1.34
psrr_1k          slow_rlow   -40 C               -59.379    -64.3869   -5.008      -7.78
noise_10k        slow_rlow   -40 C               0.740128   0.743363   0.003235    0.44
line_regulation  slow_rlow   -40 C               0.58468    0.778183   0.1935      24.87
startup          slow_rlow   -40 C tramp=1e-6    18.1674    23.1325    4.965       21.46
startup          slow_rlow   -40 C tramp=0.0001  4.86793    1.4472     -3.421      -236.37
vref             slow_rlow   27 C                810.384    809.507    -0.8775     -0.11
supply_current   slow_rlow   27 C                8.19333    8.0902     -0.1031     -1.27
psrr_1k          slow_rlow   27 C                -73.3077   -57.1547   16.15       28.26
noise_10k        slow_rlow   27 C                0.800648   0.805336   0.004688    0.58
line_regulation  slow_rlow   27 C                0.350302   1.24737    0.8971      71.92
startup          slow_rlow   27 C tramp=1e-6     19.2972    24.8135    5.516       22.23
startup          slow_rlow   27 C tramp=0.0001   4.73691    0          -4.737      undefined
vref             slow_rlow   100 C               811.878    810.841    -1.037      -0.13
supply_current   slow_rlow   100 C               8.60958    8.52564    -0.08394    -0.98
psrr_1k          slow_rlow   100 C               -62.9399   -52.4458   10.49       20.01
noise_10k        slow_rlow   100 C               0.855184   0.864263   0.009079    1.05
line_regulation  slow_rlow   100 C               0.677815   1.51622    0.8384      55.30
startup          slow_rlow   100 C tramp=1e-6    19.7309    22.8803    3.149       13.76
startup          slow_rlow   100 C tramp=0.0001  3.69469    3.23215    -0.4625     -14.31
drift            slow_rlow   -                   38.2447    34.5674    -3.677      -10.64
vref             fast_rhigh  -40 C               796.129    795.852    -0.2773     -0.03
supply_current   fast_rhigh  -40 C               6.84067    6.75512    -0.08555    -1.27
psrr_1k          fast_rhigh  -40 C               -56.1855   -73.2185   -17.03      -23.26
noise_10k        fast_rhigh  -40 C               0.78982    0.804415   0.0146      1.81
line_regulation  fast_rhigh  -40 C               2.50396    0.191174   -2.313      -1209.78
startup          fast_rhigh  -40 C tramp=1e-6    13.6213    22.796     9.175       40.25
startup          fast_rhigh  -40 C tramp=0.0001  0          0          0           undefined
vref             fast_rhigh  27 C                795.544    794.586    -0.9583     -0.12
supply_current   fast_rhigh  27 C                7.10438    7.05608    -0.0483     -0.68
psrr_1k          fast_rhigh  27 C                -83.8907   -60.571    23.32       38.50
noise_10k        fast_rhigh  27 C                0.855476   0.869439   0.01396     1.61
line_regulation  fast_rhigh  27 C                0.307614   0.942003   0.6344      67.34
startup          fast_rhigh  27 C tramp=1e-6     13.5938    23.3181    9.724       41.70
startup          fast_rhigh  27 C tramp=0.0001   0          0          0           undefined
vref             fast_rhigh  100 C               793.219    792.036    -1.183      -0.15
supply_current   fast_rhigh  100 C               7.50855    7.76433    0.2558      3.29
psrr_1k          fast_rhigh  100 C               -61.7207   -57.4366   4.284       7.46
noise_10k        fast_rhigh  100 C               0.913655   0.9134     -0.0002549  -0.03
line_regulation  fast_rhigh  100 C               0.748196   1.55612    0.8079      51.92
startup          fast_rhigh  100 C tramp=1e-6    13.1177    14.6535    1.536       10.48
startup          fast_rhigh  100 C tramp=0.0001  0          0          0           undefined
drift            fast_rhigh  -                   26.2965    34.3043    8.008       23.34      over
vref             sf          -40 C               801.212    800.69     -0.5219     -0.07
supply_current   sf          -40 C               7.27337    7.16687    -0.1065     -1.49
psrr_1k          sf          -40 C               -59.4578   -66.2862   -6.828      -10.30
noise_10k        sf          -40 C               0.761121   0.774611   0.01349     1.74
line_regulation  sf          -40 C               1.51702    0.418659   -1.098      -262.35
startup          sf          -40 C tramp=1e-6    14.5422    22.1166    7.574       34.25
startup          sf          -40 C tramp=0.0001  6.50891    0          -6.509      undefined
vref             sf          27 C                802.153    801.146    -1.007      -0.13
supply_current   sf          27 C                7.58901    7.48454    -0.1045     -1.40
psrr_1k          sf          27 C                -77.8381   -58.6911   19.15       32.62
noise_10k        sf          27 C                0.822842   0.839907   0.01706     2.03
line_regulation  sf          27 C                0.264932   1.15257    0.8876      77.01
startup          sf          27 C tramp=1e-6     14.8183    22.9845    8.166       35.53
startup          sf          27 C tramp=0.0001   0          0          0           undefined
vref             sf          100 C               801.531    800.235    -1.296      -0.16
supply_current   sf          100 C               7.94963    7.89529    -0.05434    -0.69
psrr_1k          sf          100 C               -64.6353   -56.2799   8.355       14.85
noise_10k        sf          100 C               0.889242   0.900534   0.01129     1.25
line_regulation  sf          100 C               0.747298   1.54593    0.7986      51.66
startup          sf          100 C tramp=1e-6    15.0523    19.0266    3.974       20.89
startup          sf          100 C tramp=0.0001  0          0          0           undefined
drift            sf          -                   8.43021    8.27653    -0.1537     -1.86
vref             fs          -40 C               801.212    800.849    -0.3629     -0.05
supply_current   fs          -40 C               7.25636    7.18214    -0.07422    -1.03
psrr_1k          fs          -40 C               -68.6853   -67.324    1.361       2.02
noise_10k        fs          -40 C               0.768475   0.770241   0.001766    0.23
line_regulation  fs          -40 C               1.21362    0.372294   -0.8413     -225.99
startup          fs          -40 C tramp=1e-6    15.1955    21.4171    6.222       29.05
startup          fs          -40 C tramp=0.0001  6.16302    0          -6.163      undefined
vref             fs          27 C                802.153    801.515    -0.6382     -0.08
supply_current   fs          27 C                7.57524    7.51212    -0.06312    -0.84
psrr_1k          fs          27 C                -84.2494   -59.8142   24.44       40.85
noise_10k        fs          27 C                0.826938   0.833454   0.006516    0.78
line_regulation  fs          27 C                0.270531   0.998589   0.7281      72.91
startup          fs          27 C tramp=1e-6     15.7012    22.3769    6.676       29.83
startup          fs          27 C tramp=0.0001   1.79038    0          -1.79       undefined
vref             fs          100 C               801.531    800.754    -0.7775     -0.10
supply_current   fs          100 C               7.98356    8.07662    0.09306     1.15
psrr_1k          fs          100 C               -63.149    -57.4017   5.747       10.01
noise_10k        fs          100 C               0.886812   0.884653   -0.002159   -0.24
line_regulation  fs          100 C               0.746264   1.35586    0.6096      44.96
startup          fs          100 C tramp=1e-6    15.8561    17.0957    1.24        7.25
startup          fs          100 C tramp=0.0001  0          0          0           undefined
drift            fs          -                   8.43021    6.7801     -1.65       -24.34

vref: largest |error| -1.755 mV at fast_lv 100 C, 0 of 24 over the goal (|percent| > 1)
supply_current: largest |error| 0.2558 uA at fast_rhigh 100 C, 0 of 24 over the goal (|percent| > 5)
psrr_1k: largest |error| 26.38 dB at tt 27 C, no goal
noise_10k: largest |error| 0.01706 uV/rtHz at sf 27 C, 0 of 24 over the goal (|percent| > 20)
line_regulation: largest |error| -2.313 mV/V at fast_rhigh -40 C, no goal
startup: largest |error| 9.724 us at fast_rhigh 27 C tramp=1e-6, no goal
drift: largest |error| 9.208 ppm/C at fast_lv, 3 of 8 over the goal (|error| > 5 ppm/C)
```

Against the goals, vref is within 0.22% everywhere, the supply current within 3.3% and the noise within 2.1%. Three drift figures miss by more than 5 ppm/C.

- **Drift** at fast (+6.0 ppm/C), fast_lv (+9.2) and fast_rhigh (+8.0), the three ff corners. The drift model is the core alone. On the schematic vref lies 0.3 mV below the core's own figure at -40 C and 1.2 to 1.8 mV below it at 100 C at these corners, so the falling tilt grows, and at fast_lv the output cascode works inside its knee at 100 C and 1.08 V (pending row project:review:output_knee).
- **Supply rejection** is off by up to 26 dB, optimistic at 27 C (by 1.8 to 26.4 dB) and mostly pessimistic at -40 C (by up to 17.0 dB), and **line regulation** is pessimistic by up to 2.3 mV/V. They rest on the output device's gds less 0.6 of a core device's, at drain voltages of 0.14 to 0.21 V, inside the knee, where gds changes several-fold within 50 mV, and on how closely ao follows ax, which the model takes as exact.
- **Start-up** after a 1 us ramp is predicted 12 to 20 us against 14 to 28 us simulated, short by up to 10 us. After release the simulated vref returns with a tail set by the cascode gate pc, which is not one of the three phases. After a 100 us ramp the block has mostly settled before the ramp ends.

## Run time

A designer reruns `predict` and `size` after every change, so both must stay cheap beside the simulations they stand in for. Most of their time goes into the MOS table lookups of the operating point: the bisections of the constant-gm pair and of the self-bias chain, and the gate voltages of every device over the drain-voltage passes. hydsize keeps every lookup, knot slope and operating point it has worked out, keyed by all of its inputs, for as long as the same tech table is asked for, and the spline slopes of each table row are planned once. The answers are the same doubles as before, bit for bit, as tests/hydsize/speed_cache.test checks against the lookups of commit 81481eb kept in tests/fixtures/lookups_81481eb.tcl. A whole `predict` holds about 400 MB of kept lookups.

`doc/probes/hydsize_timing.sh` prints the wall time of a whole `bin/hydsize predict` and of a whole `bin/hydsize size`, each on one core. It is not a test.

| Run | Commit | predict | size |
|---|---|---|---|
| "hydsize timing 2026-12-23 before" | 81481eb | 65.2 s | 14.5 s |
| "hydsize timing 2026-12-23 after", seven runs | e290d27 | 5.12 to 6.77 s | 0.95 to 1.07 s |
| the same session, one run | 81481eb | 88.4 s | 17.3 s |
| "hydsize callgrind 2026-12-23", instructions | 81481eb | 592.6 G | 142.6 G |
| "hydsize callgrind 2026-12-23", instructions | e290d27 | 36.5 G | 7.8 G |

All runs were made on this project's machine (AMD EPYC, 8 cores, one used). e290d27 holds the caches and the other changes made since 81481eb, none of which moves a printed figure. The printed output of `predict`, `predict --margins all`, `predict --noise tt,27` and `predict --noise slow,100` and the sizing written by `size` are byte for byte the same at both commits. A full-precision dump of the 26,544 doubles of every figure, operating point, small-signal model and noise term of the whole table was compared once between the two commits and was identical; that comparison is not a committed test.

The machine's speed drifts by a third over a day (81481eb took 65.2 s in the before run and 88.4 s in the session of the after run), so the instruction counts of callgrind, which do not drift, are given too. predict runs 16.2 times and size 18.2 times fewer instructions than at 81481eb, which at the speed of the before run is about 4.0 s and 0.8 s. On the wall clock of the after session predict stays over its bound of 5 s.

What is left of predict is interpreter time over some 570,000 table evaluations, most of them different lookups. In the after session, with clock counters on the procedures, the bisections of find_gate took 2.1 s, the self-bias chain 1.5 s, and gm, gds and the noise rows of each point most of the rest. At 27 and 100 C the temperature bracket ends on the characterised temperature with a fraction of 1, so every lookup there reads two tables, as it did before. Reading the upper table alone, as exp(log id), runs 21% fewer instructions and gives the same 26,544 doubles on this table, but only because log id of the two tables never lies a factor of 2 apart, and it drops the check that the lower table gives a positive current, so it was not taken. Fewer bisection steps or a coarser solution would change the computed values.
