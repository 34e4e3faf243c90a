source [file join [file dirname [info script]] common.tcl]

# EQ. 3.18
# Fig. 3.4 case of the thesis: N = 8, eta = 4, delta = 1, T0 = 300 K,
# VBG0 = 1.206 V, VBE0 = 0.7 V.
#   VT0 = 1.380649e-23 * 300 / 1.602176634e-19 = 25.852 mV
#   k = (1.206 - 0.7 + 3 * 0.025852) / (0.025852 * ln 8)
#     = 0.583556 / 0.053758 = 10.855
# With N in place of ln N the denominator is 0.206816 and k = 2.82.
test eq318-fig34 {Eq. 3.18 on the thesis's Fig. 3.4 case gives k = 10.86} -body {
    set ptat [hydsize::model::dvbe_ideal 300.0 8 1.0]
    set k [hydsize::model::eq318 1.206 0.7 4 1 300.0 $ptat]
    if {abs($k - 10.86) > 0.01} {
        return "k = [format %.3f $k], expected 10.86; is ln N in the dVBE model?"
    }
    return ok
} -result ok

test dvbe-ideal {the dVBE model is VT ln N times the correction} -body {
    # 25.852 mV * ln 24 * 1.02 = 83.80 mV
    format %.2f [expr {1e3 * [hydsize::model::dvbe_ideal 300.0 24 1.02]}]
} -result 83.80

# DIODE CURRENT
# tech_linear: VBE = 0.665 - 1.4 mV/C (T - 27) + VT ln(I / 1 uA), rppd 500
# ohm per um with no heads. At 27 C with R1 of 24 units of 10 um (120 kohm):
#   dVBE = VT ln 24 = 25.8649 mV * 3.17805 = 82.200 mV
#   Ic1  = 82.200 mV / 120 kohm = 0.68500 uA
#   VBE1 = 0.665 + 25.8649 mV * ln 0.68500 = 0.665 - 9.786 mV = 0.655214 V
#   branch = Ic1 + VBE1 / R2 (110 units, 550 kohm) = 0.68500 + 1.19130 = 1.87630 uA
# Taking the branch current for Q1 would give VBE1 = 0.681277 V instead.
test diode-current {Q1 carries dVBE/R1, not the branch current} -setup {
    set tech [hydsize::tech::load [file join $cases tech_linear.tcl] ihp-sg13g2]
    set sizes {n 24 unit_l 10.0 r1_units 24 r2a_units 0 r2b_units 110 rout_units 140 alpha 0.6}
} -body {
    set core [hydsize::model::core $tech $sizes typ typ 27]
    list [near [dict get $core ic1] 0.68500e-6 2e-5] \
         [near [dict get $core vbe1] 0.655214 2e-6] \
         [near [dict get $core branch] 1.87630e-6 2e-5]
} -result {1 1 1}

# BOX DRIFT
# A downward parabola with its top at 20 C, inside the box and away from
# 27 C: vref = 0.8 V - 1 uV/C^2 (T - 20)^2 from -40 to 100 C.
#   greatest 0.8 V at 20 C, least 0.8 - 6.4 mV at 100 C, spread 6.4 mV
#   vref(27) = 0.8 - 49 uV = 0.799951 V
#   drift = 6.4 mV / (0.799951 V * 140 C) = 57.146 ppm/C
# A straight line through 0.8 V at 27 C rising 20 uV/C, so 27 C is neither
# end: spread 20 uV * 140 = 2.8 mV, drift = 2.8 mV / (0.8 V * 140 C) = 25.0.
proc parabola {celsius} {expr {0.8 - 1e-6 * ($celsius - 20) * ($celsius - 20)}}
proc slope {celsius} {expr {0.8 + 20e-6 * ($celsius - 27)}}
proc broken_vref {celsius} {if {$celsius == 50} {return NaN}; return 0.8}

test drift-parabola {box drift of a parabola with its top inside the box} -body {
    format %.3f [hydsize::model::box_drift parabola -40 100]
} -result 57.146

test drift-line {box drift of a line where 27 C is no extreme} -body {
    format %.3f [hydsize::model::box_drift slope -40 100]
} -result 25.000

test drift-narrow {the box follows tmin and tmax: 0 to 60 C on the line} -body {
    # spread 20 uV * 60 = 1.2 mV over 0.8 V * 60 C
    format %.3f [hydsize::model::box_drift slope 0 60]
} -result 25.000

test drift-nan {a vref that is not a number at one step stops the drift} -body {
    hydsize::model::box_drift broken_vref -40 100
} -returnCodes error -match glob -result {*NaN*not a finite number*}

test drift-fraction {a box that is not whole 1 C steps is refused} -body {
    hydsize::model::box_drift slope -40 99.5
} -returnCodes error -match glob -result {*not a whole number of 1 C steps}

test drift-empty {a box of no width is refused} -body {
    hydsize::model::box_drift slope 27 27
} -returnCodes error -match glob -result {*not a whole number of 1 C steps}

cleanupTests
