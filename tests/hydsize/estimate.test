source [file join [file dirname [info script]] common.tcl]

# SMALL-SIGNAL MODEL BY HAND
# A core with R1 = 100 k, R2 = 500 k and diodes of 35 k, an amplifier of
# 1 S so that the loop is ideal, nothing leaking to vdd, at DC.
#   Zx = 500 k || (100 k + 35 k) = 106.299 k
#   Zy = 500 k || 35 k           =  32.710 k
# A current into vy moves the mirror by Zy / (Zx - Zy) and the output
# device (gm 6 u against 10 u) passes 0.6 of that into Rout = 600 k:
#   gain = 600 k * 0.6 * 32.710 / 73.589 = 160.02 kohm
proc ideal {args} {
    dict merge [dict create r1 100e3 r2 500e3 rout 600e3 rd 35e3 ic1 0.75e-6 tap 1 \
        gm_x 10e-6 gm_y 10e-6 gm_o 6e-6 gc 0.0 go 0.0 boost 0.0 gm_ea 1.0 \
        g_up 1e-12 g_down 1e-12 c_ea 0.0 c_gates 0.0 c_pg 0.0 cload 0.0 \
        track 0.0 gds_x 0.0 gds_y 0.0 gds_o 0.0] $args
}

test gain-vy {a current into vy reaches vref through the loop} -body {
    format %.4g [hydsize::predict::gain [ideal] 0.0 vy]
} -result 1.6e+05

test gain-vx {a current into vx reaches vref by Zx / (Zx - Zy), 600 k * 0.6 * 1.4445} -body {
    format %.4g [hydsize::predict::gain [ideal] 0.0 vx]
} -result 5.2e+05

test gain-vref {a current into vref sees Rout alone} -body {
    format %.4g [hydsize::predict::gain [ideal] 0.0 vref]
} -result 6e+05

# With every core node ideal, a conductance of 1 nS from vref to vdd gives
# vref / vdd = 600 k * 1 n / (1 + 600 k * 1 n) = 0.5996 mV/V, and vref rises
# with vdd.
test line-output {the output branch's own conductance sets the line figure} -body {
    set v [hydsize::predict::solve [ideal go 1e-9] 0.0 1.0 {}]
    format %.4f [expr {1e3 * [lindex [dict get $v vref] 0]}]
} -result 0.5996

# A leak of 1 nS from vdd into both core nodes is taken back out of the
# mirror by the loop, and the output device loses 0.6 of it:
# vref / vdd = -0.6 * 1 n * 600 k = -0.36 mV/V, falling as vdd rises.
test line-core {a core leak into both nodes pulls the output the other way} -body {
    set v [hydsize::predict::solve [ideal gc 1e-9] 0.0 1.0 {}]
    format %.4f [expr {1e3 * [lindex [dict get $v vref] 0]}]
} -result -0.3600

# pc falls behind vdd by 3% of a step, so every mirror drain voltage grows
# by 0.03 V/V. The core mirrors (gds 1 uS) gain 30 nA/V, which the loop
# takes back out of the gate; the output device (0.5 uS) gains 15 nA/V and
# loses 0.6 * 30 nA/V: vref / vdd = (15 - 18) nA/V * 600 k = -1.8 mV/V.
test line-track {the mirror drains following pc, with unequal gds} -body {
    set v [hydsize::predict::solve [ideal track 0.03 gds_x 1e-6 gds_y 1e-6 gds_o 0.5e-6] 0.0 1.0 {}]
    format %.4f [expr {1e3 * [lindex [dict get $v vref] 0]}]
} -result -1.8000

# At 1 kHz with C_EA = 10 pF and a 10 uS amplifier the loop is no longer
# ideal, so the supply reaches vref; the figure must be finite and below 0 dB.
test psrr-finite {supply rejection with a real gate node} -body {
    set db [hydsize::predict::psrr [ideal gm_ea 10e-6 c_pg 10e-12 go 1e-9] 1e3]
    expr {$db < 0 && $db > -120}
} -result 1

# NOISE BY HAND
# The same core at 27 C with the rppd flicker coefficient at 0.
#   R2 at vy: 4kT/R2 = 4 * 1.380649e-23 * 300.15 / 500e3 = 3.3152e-26 A2/Hz,
#             times 160.02 k gives 2.9136e-8 V/rtHz = 0.02914 uV/rtHz
#   xm2:      S_id = 1e-26 A2/Hz at vy, sqrt 1e-13 * 160.02 k = 0.01600 uV/rtHz
proc noise_case {} {
    set devices [dict create]
    foreach name {xm1 xm2 xm3 xm3b xl xn1 xn2 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8} {
        dict set devices $name [dict create sid [expr {$name eq "xm2" ? 1e-26 : 0.0}]]
    }
    set op [dict create corner {name tt process tt res typ hbt typ cap typ vdd 1.2} celsius 27 \
        core {vbe1 0.66 ic1 0.75e-6 vref 0.8} devices $devices]
    set sizes [dict create unit_w 0.5 unit_l 10 r1_units 20 r2a_units 0 r2b_units 100 rout_units 120 tap 1]
    set tech [dict create rppd,kf,typ 0.0]
    hydsize::predict::noise_terms $tech $sizes $op [ideal] 0.0
}

proc term {terms name} {
    foreach term $terms {
        if {[dict get $term name] eq $name} {return $term}
    }
    error "no term $name"
}

test noise-resistor {R2 at vy: thermal density and its gain} -body {
    set term [term [noise_case] {R2 at vy}]
    list [format %.4e [dict get $term density]] [format %.4g [dict get $term gain]] \
        [format %.4f [expr {1e6 * sqrt([dict get $term output])}]]
} -result {3.3152e-26 1.6e+05 0.0291}

test noise-mirror {xm2 at vy: its drain current noise and the same gain} -body {
    set term [term [noise_case] xm2]
    list [format %.4g [dict get $term gain]] [format %.4f [expr {1e6 * sqrt([dict get $term output])}]]
} -result {1.6e+05 0.0160}

# The regulation loop holds xb at the current of xl, so the nmos mirror
# under xb passes its noise to vref like the output device, through Rout
# alone: sqrt 1e-26 * 600 k = 0.0600 uV/rtHz for each.
test noise-regulation {xn1 and xn2 reach vref through Rout} -body {
    set devices [dict create]
    foreach name {xm1 xm2 xm3 xm3b xl xn1 xn2 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8} {
        dict set devices $name [dict create sid [expr {$name in {xn1 xn2} ? 1e-26 : 0.0}]]
    }
    set op [dict create corner {name tt process tt res typ hbt typ cap typ vdd 1.2} celsius 27 \
        core {vbe1 0.66 ic1 0.75e-6 vref 0.8} devices $devices]
    set sizes [dict create unit_w 0.5 unit_l 10 r1_units 20 r2a_units 0 r2b_units 100 rout_units 120 tap 1]
    set terms [hydsize::predict::noise_terms [dict create rppd,kf,typ 0.0] $sizes $op [ideal] 0.0]
    lmap name {xn1 xn2} {
        set term [term $terms $name]
        list [dict get $term node] [format %.4f [expr {1e6 * sqrt([dict get $term output])}]]
    }
} -result {{vref 0.0600} {vref 0.0600}}

test noise-regulation-missing {an operating point without xn2 fails} -body {
    set devices [dict create]
    foreach name {xm1 xm2 xm3 xm3b xl xn1 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8} {dict set devices $name {sid 0.0}}
    set op [dict create corner {name tt process tt res typ hbt typ cap typ vdd 1.2} celsius 27 \
        core {vbe1 0.66 ic1 0.75e-6 vref 0.8} devices $devices]
    set sizes [dict create unit_w 0.5 unit_l 10 r1_units 20 r2a_units 0 r2b_units 100 rout_units 120 tap 1]
    hydsize::predict::noise_terms [dict create rppd,kf,typ 0.0] $sizes $op [ideal] 0.0
} -returnCodes error -match glob -result {*xn2*}

# With taps at t = 0.5 the two halves of R2 (250 k each) hold half of VBE
# each; their thermal densities into vx add up to 4kT/R2 = 3.3152e-26 A2/Hz,
# and the tap divider adds its own term at the amplifier.
test noise-halves {R2 split at a tap gives two halves and the tap term} -body {
    set devices [dict create]
    foreach name {xm1 xm2 xm3 xm3b xl xn1 xn2 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8} {dict set devices $name {sid 0.0}}
    set op [dict create corner {name tt process tt res typ hbt typ cap typ vdd 1.2} celsius 27 \
        core {vbe1 0.66 ic1 0.75e-6 vref 0.8} devices $devices]
    set sizes [dict create unit_w 0.5 unit_l 10 r1_units 20 r2a_units 50 r2b_units 50 rout_units 120 tap 0.5]
    set terms [hydsize::predict::noise_terms [dict create rppd,kf,typ 0.0] $sizes $op [ideal tap 0.5] 0.0]
    set sum [expr {[dict get [term $terms {R2a at vx}] density] + [dict get [term $terms {R2b at vx}] density]}]
    list [format %.4e $sum] [expr {[dict get [term $terms {tap divider}] density] > 0}]
} -result {3.3152e-26 1}

test noise-order {the terms come largest first} -body {
    set outputs [lmap term [noise_case] {dict get $term output}]
    expr {$outputs eq [lsort -real -decreasing $outputs]}
} -result 1

# START-UP BY HAND
# 20 pF slewed over 0.3 V by 0.5 uA takes 12 us.
test slew-hand {the slew term is C times the swing over the current} -body {
    format %.3g [expr {1e6 * [hydsize::predict::slew_time 20e-12 0.3 0.5e-6]}]
} -result 12

test slew-no-current {an amplifier with no output current has no slew time} -body {
    hydsize::predict::slew_time 20e-12 0.3 0.0
} -returnCodes error -match glob -result {*output current*}

# The loop crosses at gm_ea * gm_x * (Zx - Zy) / C = 10u * 10u * 73.589 k / 20 p
# = 3.679e5 rad/s, a time constant of 2.718 us.
test loop-hand {the loop's time constant from its crossing} -body {
    format %.4g [expr {1e6 * [hydsize::predict::loop_time [ideal gm_ea 10e-6 c_pg 20e-12]]}]
} -result 2.718

# WORST AND LEAST
test least-margin-first {the smaller margin wins when it comes first} -body {
    hydsize::predict::least_margin {xm1 0.05 xc3 0.12}
} -result {xm1 0.05}

test least-margin-second {the smaller margin wins when it comes second} -body {
    hydsize::predict::least_margin {xm1 0.12 xc3 0.05}
} -result {xc3 0.05}

test least-margin-none {no device, no least margin} -body {
    hydsize::predict::least_margin {}
} -returnCodes error -result {no margin to take the least of}

set tech [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]
set sizes [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]
set one [hydsize::model::drift $tech $sizes wcs bcs -40 100]
set two [hydsize::model::drift $tech $sizes bcs wcs -40 100]

test worst-drift-orders {the worst corner is the greater drift in either order} -body {
    set k [expr {double([dict get $sizes r2b_units]) / [dict get $sizes r1_units]}]
    set forward [hydsize::solve::worst_drift $sizes $tech {{wcs bcs} {bcs wcs}} -40 100 $k]
    set backward [hydsize::solve::worst_drift $sizes $tech {{bcs wcs} {wcs bcs}} -40 100 $k]
    list [expr {$one != $two}] [expr {abs($forward - max($one, $two)) < 1e-9}] [expr {abs($backward - max($one, $two)) < 1e-9}]
} -result {1 1 1}

test worst-drift-none {no corner, no worst drift} -body {
    hydsize::solve::worst_drift $sizes $tech {} -40 100 4.5
} -returnCodes error -result {no hbt and res corner to take the drift at}

# The refined k is no worse at its worst corner than Eq. 3.18's, or than
# its neighbours 0.1% either side.
test refine-least {refine finds the least worst-corner drift} -body {
    set pairs {{typ typ} {wcs wcs} {bcs bcs} {wcs bcs} {bcs wcs}}
    set trial [dict replace $sizes k 4.59]
    set k [hydsize::solve::refine $trial $tech $pairs -40 100]
    set at [hydsize::solve::worst_drift $sizes $tech $pairs -40 100 $k]
    set checks {}
    foreach other [list 4.59 [expr {$k * 1.001}] [expr {$k * 0.999}]] {
        lappend checks [expr {$at <= [hydsize::solve::worst_drift $sizes $tech $pairs -40 100 $other] + 1e-9}]
    }
    set checks
} -result {1 1 1}

# NOISE AGAINST .NOISE
# A pmos mirror of 8/16 um at 0.4 uA into one rppd unit of 196 um, held at
# 0.96 V, so the copy sits near 0.2 V of drain. hydsize's estimate at the
# output: R^2 (S_id of the diode, mirrored 1:1, plus S_id of the copy) plus
# the unit's thermal and flicker voltage density. ngspice's .noise of the
# same circuit must agree within 10%.
testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]
set folder [scratch estimate]

test noise-mirror-circuit {the mirror and resistor terms against .noise} -constraints ngspice -body {
    set length 196
    set models [hydsize::kit_models ihp-sg13g2]
    set handle [open [file join $cases noise_mirror.sp] r]
    set deck [string map [list @MODELS@ $models @LENGTH@ $length] [read $handle]]
    close $handle
    set output [hydsize::characterise::simulate $models [file join $folder mirror] $deck]
    set simulated [lindex [hydsize::characterise::parse $output noise 1 $folder] 0 0]

    set ohms [hydsize::model::unit $tech typ 27 $length]
    set vds [expr {1.2 - (0.96 + 0.4e-6 * $ohms)}]
    set diode [hydsize::mos::point $tech pmos 8 16 tt 27 0.4e-6 0.47]
    set copy [hydsize::mos::point $tech pmos 8 16 tt 27 0.4e-6 $vds]
    set kt [expr {1.380649e-23 * 300.15}]
    set resistor [hydsize::predict::resistor_noise $kt $ohms [dict get $tech rppd,kf,typ] [expr {0.4e-6 * $ohms}] 1 [expr {0.5 * $length}]]
    set estimate [expr {sqrt($ohms * $ohms * ([dict get $diode sid] + [dict get $copy sid]) + $resistor)}]
    set ratio [expr {$estimate / $simulated}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format "%.3g against %.3g V/rtHz" $estimate $simulated]
} -match glob -result {1 *}

# FIGURES AT ONE CORNER
# The specification cut down to its typical corner: three temperatures for
# each row, two ramps for the start-up, one drift.
set spec [hydsize::spec::read [file join $root signoff bgr.limits.toml]]
set typical [dict replace $spec corners [lrange [dict get $spec corners] 0 0]]

test figures-count {every predicted row at the typical corner} -body {
    set counts [dict create]
    foreach p [hydsize::predict::figures $tech $sizes $typical] {dict incr counts [dict get $p row]}
    lsort -stride 2 $counts
} -result {drift 1 line_regulation 3 noise_10k 3 psrr_1k 3 startup 6 supply_current 3 vref 3}

test figures-units {each figure carries its row's unit} -body {
    lsort -unique [lmap p [hydsize::predict::figures $tech $sizes $typical] {list [dict get $p row] [dict get $p unit]}]
} -result {{drift ppm/C} {line_regulation mV/V} {noise_10k uV/rtHz} {psrr_1k dB} {startup us} {supply_current uA} {vref mV}}

test figures-no-row {a specification without a predicted row fails} -body {
    set rows [lmap row [dict get $typical rows] {if {[dict get $row name] eq "noise_10k"} continue; set row}]
    hydsize::predict::figures $tech $sizes [dict replace $typical rows $rows]
} -returnCodes error -result {the specification has no row noise_10k}

test figures-bad-corner {a corner whose process hydsize has no tables for fails} -body {
    set corner [dict replace [lindex [dict get $typical corners] 0] process nokit]
    hydsize::predict::figures $tech $sizes [dict replace $typical corners [list $corner]]
} -returnCodes error -result {corner tt: no MOS corner 'nokit'}

# What a script prints, as a string.
proc captured {script} {
    set ::printed {}
    rename ::puts ::hidden_puts
    proc ::puts {args} {append ::printed [lindex $args end] \n}
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::hidden_puts ::puts
    }
    return $::printed
}

test margins-flag {the least margin of all is flagged once} -body {
    set output [captured {hydsize::predict::print_margins $tech $sizes $typical least}]
    llength [regexp -all -inline {<- least of all} $output]
} -result 1

# OPERATING POINT
# The cascoded mirrors copy their input's drain voltage: sn2 comes down
# from nb by VGS of xn2c to within 10 mV of sn1, and s8 from e2 to within
# 10 mV of s7.
set tt [lindex [dict get $spec corners] 0]
set op [hydsize::predict::point $tech $sizes $tt 27]

test point-cascode-mirrors {the stacked-diode mirrors hold their copies at their own drain voltage} -body {
    set n [dict get $op nodes]
    list [expr {abs([dict get $n sn2] - [dict get $n sn1]) < 0.01}] [expr {abs([dict get $n s8] - [dict get $n s7]) < 0.01}] \
        [expr {[dict get $n nb] > [dict get $n sn1]}] [expr {[dict get $n e2] > [dict get $n s7]}]
} -result {1 1 1 1}

# The ngspice operating point of build/netlist/bgr.spice at d6281b2, tt,
# 27 C, gave vdd less pg, pc, ax, ao and g of 471.2, 517.6, 174.0, 177.1
# and 525.8 mV. The prediction must lie within 10 mV of each.
test point-against-ngspice {the mirror and cascode gates against the simulated operating point} -body {
    set vdd [dict get $tt vdd]
    set misses {}
    foreach {node simulated} {pg 0.4712 pc 0.5176 ax 0.1740 ao 0.1771 g 0.5258} {
        set predicted [expr {$vdd - [dict get $op nodes $node]}]
        if {abs($predicted - $simulated) > 0.01} {
            lappend misses [format "%s: predicted %.4f V, simulated %.4f V" $node $predicted $simulated]
        }
    }
    if {[llength $misses]} {return [join $misses "; "]}
    return ok
} -result ok

test point-missing-device {a sizing without the upper diode of the nmos mirror fails} -body {
    hydsize::predict::point $tech [dict replace $sizes mos [dict remove [dict get $sizes mos] xn1c]] $tt 27
} -returnCodes error -result {the sizing has no MOS device xn1c}

# BIAS SOLUTIONS
# A lookup that fails for any reason but the leakage floor must stop the
# bisection, and a branch whose balance never crosses zero has no point.

test bias-missing-device {a device the tech file lacks stops the bias solution} -body {
    set mos [dict replace [dict get $sizes mos] xbn1 {3 3 1}]
    hydsize::predict::bias_current $tech [dict replace $sizes mos $mos] $tt 27
} -returnCodes error -result {tech file has no nmos 3 x 3 um; run 'hydsize characterise'}

test bias-no-point {a bias resistor of one unit leaves the pair without a point} -body {
    hydsize::predict::bias_current $tech [dict replace $sizes rb_units 1] $tt 27
} -returnCodes error -match glob -result {the constant-gm pair has no operating point between *}

test bias-point {the committed bias resistor gives a point near the budget's 0.142 uA} -body {
    set current [hydsize::predict::bias_current $tech $sizes $tt 27]
    expr {$current > 0.12e-6 && $current < 0.17e-6}
} -result 1

test sense-no-point {an emitter resistor that starves the sensor below the table fails} -body {
    hydsize::predict::sense_current $tech [dict replace $sizes re_units 100000] $tt 27 0.657
} -returnCodes error -match glob -result {the release sensor has no operating point between *}

test self-missing-device {a chain device the tech file lacks stops the self-bias solution} -body {
    set mos [dict replace [dict get $sizes mos] xrs2 {0.5 51 1}]
    hydsize::predict::self_current $tech [dict replace $sizes mos $mos] $tt 27
} -returnCodes error -result {tech file has no pmos 0.5 x 51 um; run 'hydsize characterise'}

cleanupTests
