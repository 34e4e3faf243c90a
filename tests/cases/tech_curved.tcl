# Test case: a made-up device set whose VBE follows Eq. 3.7 of the thesis exactly,
#   VBE = VBG0 - (VBG0 - VBE0) T/T0 - eta VT ln(T/T0) + VT ln(I/I0),
# with VBG0 = 1.15 V, eta = 4, VBE0 = 0.66 V at T0 = 30 C (303.15 K) and I0 = 1 uA.
# The hbt corners scale the saturation current by 1.26 (bcs) and 0.74 (wcs).
# rppd is 500 ohm per um with a tc1 of 170 ppm/K and no heads.
# The tables are computed when the file is read, on the grid of the kit's tech file.
set tech(kit) ihp-sg13g2
set tech(temps) {-40 -30 -20 -10 0 10 20 27 30 40 50 60 70 80 90 100}
set tech(currents) {1e-08 3e-08 1e-07 3e-07 1e-06 3e-06}
set tech(rppd,w) 0.5

set vbg0 1.15
set eta 4.0
set vbe0 0.66
set t0 303.15
foreach {corner scale} {typ 1.0 bcs 1.26 wcs 0.74} {
    set table {}
    foreach celsius $tech(temps) {
        set kelvins [expr {$celsius + 273.15}]
        set vt [expr {1.380649e-23 * $kelvins / 1.602176634e-19}]
        set row {}
        foreach current $tech(currents) {
            lappend row [expr {$vbg0 - ($vbg0 - $vbe0) * $kelvins / $t0
                - $eta * $vt * log($kelvins / $t0) + $vt * log($current / 1e-6 / $scale)}]
        }
        lappend table $row
    }
    set tech(vbe,$corner) $table
}
foreach {corner perUm} {typ 500.0 bcs 450.0 wcs 550.0} {
    set tech(rppd,per_um,$corner) {}
    set tech(rppd,heads,$corner) {}
    foreach celsius $tech(temps) {
        lappend tech(rppd,per_um,$corner) [expr {$perUm * (1.0 + 170e-6 * ($celsius - 27))}]
        lappend tech(rppd,heads,$corner) 0.0
    }
}
