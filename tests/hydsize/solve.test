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
