source [file join [file dirname [info script]] common.tcl]

set tech [hydsize::tech::load [file join $cases tech_linear.tcl] ihp-sg13g2]
set targets [hydsize::targets::read [file join $cases good.targets]]

# SOLVED CORE, N = 24
# tech_linear: VBE = 0.665 - 1.4 mV/C (T - 27) + VT ln(I / 1 uA), rppd without
# temperature coefficient. At a constant current VBE is linear in T, so the
# fit gives eta = 0 and VBG0 = VBE extrapolated to 0 K; delta = 1.
# T0 = 30 C = 303.15 K, VT0 = 26.1234 mV; VT27 = 25.8649 mV.
#   k    = (VBG0 - VBE0 - VT0) / (VT0 ln 24)
#        = (1.4 mV/K * 303.15 K - VT0 ln(Ic1 T0 / T27 / 1 uA) - VT0) / (VT0 ln 24)
#   R1   = (VT27 ln 24 + VBE27(Ic1) / k) / 2 uA,  Ic1 = VT27 ln 24 / R1
# Five rounds of these two lines from Ic1 = 0.8 uA settle at
#   Ic1 = 0.75775 uA, k = 4.88153, VBE27 = 0.657825 V
#   R1   = (82.200 mV + 657.825 mV / 4.88153) / 2 uA = 108.479 kohm
#   R2   = k R1 = 529.544 kohm
#   Rout = 0.8 V / (0.6 * 2 uA) = 666.667 kohm
test solve-core {R1, R2 and Rout against the worked numbers} -body {
    set core [hydsize::solve::core $targets $tech 24]
    list [near [dict get $core r1] 108479 1e-3] \
         [near [dict get $core r2] 529544 1e-3] \
         [near [dict get $core rout] 666667 1e-3] \
         [near [dict get $core ic1] 0.75775e-6 1e-3] \
         [near [dict get $core k] 4.88153 1e-3]
} -result {1 1 1 1 1}

test solve-rounded {whole units keep R2/R1 near k and vref near its target} -body {
    set sizes [hydsize::solve::size $targets $tech]
    set ratio [expr {double([dict get $sizes r2a_units] + [dict get $sizes r2b_units]) / [dict get $sizes r1_units]}]
    set vref [hydsize::model::vref $tech $sizes typ typ 27]
    list [dict get $sizes n] [dict get $sizes tap] \
         [expr {abs($ratio - [dict get $sizes k]) / [dict get $sizes k] < 0.005}] \
         [expr {abs($vref - 0.8) < 0.008}] \
         [expr {[dict get $sizes r1_units] % 2}] [expr {[dict get $sizes r2b_units] % 2}]
} -result {24 1 1 1 0 0}

# CURVED VBE
# tech_curved follows Eq. 3.7 with VBG0 = 1.15 V and eta = 4 at a constant
# current. The fit runs on characterised rows only and takes VBE0 at 30 C,
# itself a row, so it must return both values at any current. A sign
# error in the curvature term gives eta near -4 and k near half.
set curved [hydsize::tech::load [file join $cases tech_curved.tcl] ihp-sg13g2]

test fit-curved {VBG0 and eta fitted on a VBE of known curvature} -body {
    set fits {}
    foreach current {1e-8 7e-7 3e-6} {
        lassign [hydsize::model::bandgap_fit $curved typ $current -40 100] vbg0 eta
        lappend fits [format %.4f $vbg0] [format %.3f $eta]
    }
    return $fits
} -result {1.1500 4.000 1.1500 4.000 1.1500 4.000}

test fit-curved-corner {the fit at hbt wcs, whose VBE is shifted by VT ln(1/0.74)} -body {
    lmap value [hydsize::model::bandgap_fit $curved wcs 1e-6 -40 100] {format %.4f $value}
} -result {1.1500 4.0000}

# vref of the unrounded core over temperature, with the resistors as
# fractional unit counts of a 10 um unit.
proc unrounded {tech core} {
    set unit [hydsize::model::unit $tech typ 27 10.0]
    dict create n [dict get $core n] unit_l 10.0 alpha 0.6 r2a_units 0 \
        r1_units [expr {[dict get $core r1] / $unit}] \
        r2b_units [expr {[dict get $core r2] / $unit}] \
        rout_units [expr {[dict get $core rout] / $unit}]
}

# Slope at the middle of the range (30 C) from the rows at 20 C and 40 C.
# Eq. 3.18 puts it at zero; what is left comes from the delta and Ic1 estimates
# (-0.43 ppm/C on tech_curved, 3.7 ppm/C on the kit's tech when this test
# was written). A k off by half gives near 800 ppm/C on the kit's tech.
proc middle_slope {tech} {
    set core [hydsize::solve::core $::targets $tech 24]
    set sizes [unrounded $tech $core]
    set high [hydsize::model::vref $tech $sizes typ typ 40]
    set low [hydsize::model::vref $tech $sizes typ typ 20]
    expr {1e6 * ($high - $low) / 20.0 / [hydsize::model::vref $tech $sizes typ typ 30]}
}

test slope-curved {the unrounded core is flat at the middle of the range on tech_curved} -body {
    set slope [middle_slope $curved]
    expr {abs($slope) < 2.0 ? "ok" : "slope [format %.2f $slope] ppm/C at 30 C"}
} -result ok

test slope-kit {the unrounded core is flat at the middle of the range on the kit's tech} -body {
    set slope [middle_slope [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]]
    expr {abs($slope) < 5.0 ? "ok" : "slope [format %.2f $slope] ppm/C at 30 C"}
} -result ok

# The committed sizing predicts 8.4 ppm/C at hbt typ, res typ. R2 off by
# 10% either way gives about 130 ppm/C.
test drift-committed {predicted box drift of the committed sizing at hbt typ, res typ} -body {
    set kit [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]
    set sizes [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]
    set drift [hydsize::model::drift $kit $sizes typ typ -40 100]
    expr {$drift < 15.0 ? "ok" : "drift [format %.2f $drift] ppm/C"}
} -result ok

# LEAST AND GREATEST
proc cost {table candidate} {dict get $table $candidate}
test least-first-order {the lower cost wins when it comes first} -body {
    hydsize::numbers::least {a b} [list cost {a 1.0 b 2.0}]
} -result a
test least-second-order {the lower cost wins when it comes second} -body {
    hydsize::numbers::least {a b} [list cost {a 2.0 b 1.0}]
} -result b
test least-nan {a cost that is not a number stops the choice} -body {
    hydsize::numbers::least {a b} [list cost {a 1.0 b NaN}]
} -returnCodes error -match glob -result {cost of b is NaN}
test least-empty {no candidate is an error} -body {
    hydsize::numbers::least {} [list cost {}]
} -returnCodes error -result {no candidate to choose from}
test greatest-orders {greatest in both orders} -body {
    list [hydsize::numbers::greatest {0.52 0.55}] [hydsize::numbers::greatest {0.55 0.52}]
} -result {0.55 0.55}
test smallest-orders {smallest in both orders} -body {
    list [hydsize::numbers::smallest {0.52 0.55}] [hydsize::numbers::smallest {0.55 0.52}]
} -result {0.52 0.52}

# A NaN, a word or an empty string is refused in either place.
foreach {name values} {
    nan-last {0.5 NaN} nan-first {NaN 0.5}
    text-last {0.5 abc} text-first {abc 0.5}
    empty-last {0.5 ""} empty-first {"" 0.5}
    inf-last {0.5 Inf} inf-first {-Inf 0.5}
} {
    foreach which {greatest smallest} {
        test $which-$name "$which refuses [list $values]" -body {
            hydsize::numbers::$which $values
        } -returnCodes error -match glob -result {*is not a finite number*}
    }
}
test greatest-empty {no value at all is refused} -body {
    hydsize::numbers::greatest {}
} -returnCodes error -result {no value to take the greatest of}
test smallest-empty {no value at all is refused} -body {
    hydsize::numbers::smallest {}
} -returnCodes error -result {no value to take the least of}
test extremes-negative {negative values in both orders} -body {
    list [hydsize::numbers::greatest {-0.3 -0.2}] [hydsize::numbers::greatest {-0.2 -0.3}] \
         [hydsize::numbers::smallest {-0.3 -0.2}] [hydsize::numbers::smallest {-0.2 -0.3}]
} -result {-0.2 -0.2 -0.3 -0.3}

test choose-n-orders {N with the lower gain from the amplifier input wins, in both orders} -body {
    set low {alpha 0.6 rout_units 140 r1_units 24 tap 1}
    set high {alpha 0.6 rout_units 140 r1_units 12 tap 1}
    list [hydsize::numbers::least {8 24} [list hydsize::solve::input_gain [dict create 8 $high 24 $low]]] \
         [hydsize::numbers::least {24 8} [list hydsize::solve::input_gain [dict create 8 $high 24 $low]]] \
         [hydsize::numbers::least {8 24} [list hydsize::solve::input_gain [dict create 8 $low 24 $high]]] \
         [hydsize::numbers::least {24 8} [list hydsize::solve::input_gain [dict create 8 $low 24 $high]]]
} -result {24 24 8 8}

# TAP RATIO
# The lowest VBE at tmax over the three hbt corners decides; the pair's VGS
# plus the tail's knee just above it turns the nmos pair away.
test tap-limit {t = 1 just inside Eq. 3.26, t = 0.5 just past it} -body {
    set core [hydsize::solve::core $targets $tech 24]
    set lows {}
    foreach hbt {typ bcs wcs} {
        lappend lows [hydsize::model::vbe $tech $hbt 100 [dict get $core ic1]]
    }
    set lowest [hydsize::numbers::smallest $lows]
    set inside [dict replace $targets pair_vgs [expr {$lowest - 0.12 - 0.001}]]
    set past [dict replace $targets pair_vgs [expr {$lowest - 0.12 + 0.001}]]
    list [hydsize::solve::tap $inside $tech $core] [hydsize::solve::tap $past $tech $core]
} -result {1 0.5}

# Eq. 3.30 at t = 0.5: half the highest VBE at tmin over the hbt corners,
# plus the pmos VSG and the tail's knee, must fit under vdd_min. pair_vgs
# of 0.9 V turns the nmos pair away first. pmos_vsg is set so that the need
# lies 1 mV under or over vdd_min.
proc headroom {tech core} {
    set highs {}
    foreach hbt {typ bcs wcs} {
        lappend highs [hydsize::model::vbe $tech $hbt -40 [dict get $core ic1]]
    }
    expr {[dict get $::targets vdd_min] - 0.12 - 0.5 * [hydsize::numbers::greatest $highs]}
}

test tap-headroom {t = 0.5 with 1 mV to spare, refused 1 mV short} -body {
    set core [hydsize::solve::core $targets $tech 24]
    set vsg [headroom $tech $core]
    set inside [dict replace $targets pair_vgs 0.9 pmos_vsg [expr {$vsg - 0.001}]]
    set past [dict replace $targets pair_vgs 0.9 pmos_vsg [expr {$vsg + 0.001}]]
    list [hydsize::solve::tap $inside $tech $core] \
         [catch {hydsize::solve::tap $past $tech $core} message] [string match {neither input pair fits*} $message]
} -result {0.5 1 1}

# Each hbt corner in turn has its tmin row raised by 40 mV, so that it alone
# holds the highest VBE at tmin and moves the need by more than 5 mV.
foreach corner {typ bcs wcs} {
    test tap-headroom-$corner "the need follows hbt $corner when it alone holds the highest VBE at tmin" -body {
        set raised $tech
        set table [dict get $raised vbe,$corner]
        lset table 0 [lmap value [lindex $table 0] {expr {$value + 0.04}}]
        dict set raised vbe,$corner $table
        set core [hydsize::solve::core $targets $tech 24]
        set vsg [headroom $raised $core]
        set unraised [headroom $tech $core]
        set inside [dict replace $targets pair_vgs 0.9 pmos_vsg [expr {$vsg - 0.001}]]
        set past [dict replace $targets pair_vgs 0.9 pmos_vsg [expr {$vsg + 0.001}]]
        list [expr {$unraised - $vsg > 0.005}] [hydsize::solve::tap $inside $raised $core] \
             [catch {hydsize::solve::tap $past $raised $core}]
    } -result {1 0.5 1}
}

test tap-none {neither pair fits: the solver stops} -body {
    set core [hydsize::solve::core $targets $tech 24]
    hydsize::solve::tap [dict replace $targets pair_vgs 0.9 pmos_vsg 0.9] $tech $core
} -returnCodes error -match glob -result {neither input pair fits*}

test tap-split {t = 0.5 splits R2 in two even halves} -body {
    hydsize::solve::split_r2 4.6 0.5 24
} -result {56 56}

test positive-guard {a size that is not finite and positive stops the solver} -body {
    hydsize::numbers::positive r1 Inf
} -returnCodes error -result {r1 came out as Inf, not a finite positive number}

cleanupTests
