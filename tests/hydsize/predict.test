source [file join [file dirname [info script]] common.tcl]

# PREDICTED VREF AGAINST NGSPICE
# The core cells as netlisted from the committed schematics, with an ideal
# amplifier and mirror, against hydsize's own prediction from the same sizes.
set folder [scratch predict]
set netlist [file join $root build netlist]
testConstraint netlist [expr {[file exists [file join $netlist bgr_q.spice]] && [file exists [file join $netlist bgr_r.spice]]}]
set tech [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]
set sizes [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]

proc simulated {hbt res celsius} {
    global folder netlist tech sizes
    set handle [open [file join $::cases core_ideal.sp] r]
    set deck [read $handle]
    close $handle
    set models [hydsize::kit_models ihp-sg13g2]
    set deck [string map [list @MODELS@ $models @HBT@ $hbt @RES@ $res @NETLIST@ $netlist \
        @TEMP@ $celsius @ALPHA@ [dict get $sizes alpha]] $deck]
    set output [hydsize::characterise::simulate $models [file join $folder $hbt-$res-$celsius] $deck]
    set rows [hydsize::characterise::parse $output core 2 $folder]
    if {[llength $rows] != 1} {error "no operating point at $hbt, $res, $celsius C"}
    lassign [lindex $rows 0] vref offset
    if {abs($offset) > 1e-4} {error "the ideal loop did not close: vx - vy = $offset V"}
    if {$vref < 0.6 || $vref > 1.0} {error "not the live operating point: vref = $vref V"}
    return $vref
}

test vref-typ {predicted vref at 27 C within 0.1% of the simulated core} -constraints netlist -body {
    set predicted [hydsize::model::vref $tech $sizes typ typ 27]
    set value [simulated typ typ 27]
    if {abs($predicted - $value) > 1e-3 * $value} {
        return "predicted [format %.5f $predicted] V, simulated [format %.5f $value] V"
    }
    return ok
} -result ok

# The corner with the steepest predicted tilt: the sign and size of the
# change from tmin to tmax must agree within 20%.
test tilt-corner {predicted tilt from -40 to 100 C at hbt wcs, res bcs} -constraints netlist -body {
    set predicted [expr {[hydsize::model::vref $tech $sizes wcs bcs 100] - [hydsize::model::vref $tech $sizes wcs bcs -40]}]
    set value [expr {[simulated wcs bcs 100] - [simulated wcs bcs -40]}]
    if {$predicted * $value <= 0 || abs($predicted - $value) > 0.2 * abs($value)} {
        return "predicted [format %.3f [expr {1e3 * $predicted}]] mV, simulated [format %.3f [expr {1e3 * $value}]] mV"
    }
    return ok
} -result ok

cleanupTests
