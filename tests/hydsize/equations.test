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

cleanupTests
