source [file join [file dirname [info script]] common.tcl]

set folder [scratch mos]
testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]

# tech_linear.tcl with the MOS, flicker and cmim tables of mos_small.tcl,
# with optional text replacements to garble it
proc small {name args} {
    set text {}
    foreach file {tech_linear.tcl mos_small.tcl} {
        set handle [open [file join $::cases $file] r]
        append text [read $handle] \n
        close $handle
    }
    set path [file join $::folder $name.tcl]
    set handle [open $path w]
    puts $handle [string map $args $text]
    close $handle
    return $path
}
set tech [hydsize::tech::load [small good] ihp-sg13g2]
set real [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]

proc close_to {value expected tolerance} {
    if {![near $value $expected $tolerance]} {return "$value, expected $expected"}
    return ok
}

# MONOTONE CUBIC
test cubic-knot {the cubic passes through its knots} -body {
    hydsize::mos::cubic {0 1 2 3} {0 1 4 9} 2
} -result 4.0

test cubic-line {a straight line on an uneven grid comes back exactly} -body {
    format %.12f [hydsize::mos::cubic {0 0.05 0.1 0.2 0.4} {0 0.1 0.2 0.4 0.8} 0.3]
} -result 0.600000000000

# Either side of the knot at 0.2 the slope tends to its knot slope, 0.857143
# (worked out under ALONG THE DRAIN), so gds has no jump at a drain row.
test cubic-continuous {the slope is the same on both sides of a knot} -body {
    set xs {0 0.05 0.1 0.2 0.4 0.8}
    set ys {0 0.5 0.8 1.0 1.1 1.2}
    set left [expr {([hydsize::mos::cubic $xs $ys 0.2] - [hydsize::mos::cubic $xs $ys 0.1999]) / 1e-4}]
    set right [expr {([hydsize::mos::cubic $xs $ys 0.2001] - [hydsize::mos::cubic $xs $ys 0.2]) / 1e-4}]
    list [close_to $left 0.857143 2e-3] [close_to $right 0.857143 2e-3]
} -result {ok ok}

test cubic-step {a step neither overshoots nor undershoots} -body {
    set values {}
    foreach x {0.5 1.5 2.25 2.5 2.75 3.5 4.5} {
        lappend values [format %.6f [hydsize::mos::cubic {0 1 2 3 4 5} {0 0 0 1 1 1} $x]]
    }
    set values
} -result {0.000000 0.000000 0.156250 0.500000 0.843750 1.000000 1.000000}

# CURRENT
test current-grid {at a grid point the stored current comes back} -body {
    hydsize::mos::current $tech nmos 2 4 tt -40 0.1 0.2
} -result 1e-8

test current-gate {between gate points the log of |id| is interpolated} -body {
    close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.15 0.2] [expr {1e-9 * pow(10, 1.5)}] 1e-9
} -result ok

# ALONG THE DRAIN
# The drain rows of the fixture, with zero at zero, in units of 1e-8 A at
# VGS = 0.1 V: 0, 0.5, 0.8, 1.0, 1.1, 1.2 at 0, 0.05, 0.1, 0.2, 0.4, 0.8 V,
# so the secants are 10, 6, 2, 0.5 and 0.25 /V. At 0.3 V (between 0.2 and
# 0.4) the knot slopes are
#   3 (0.1 + 0.2) / ((2 * 0.2 + 0.1) / 2 + (0.2 + 2 * 0.1) / 0.5) = 0.857143
#   3 (0.2 + 0.4) / ((2 * 0.4 + 0.2) / 0.5 + (0.4 + 2 * 0.2) / 0.25) = 0.346154
# and half way
#   0.5 * 1.0 + 0.125 * 0.2 * 0.857143 + 0.5 * 1.1 - 0.125 * 0.2 * 0.346154
#   = 1.062775, with the slope
#   (-1.5 * 1.0 - 0.25 * 0.2 * 0.857143 + 1.5 * 1.1 - 0.25 * 0.2 * 0.346154) / 0.2
#   = 0.449176 /V.
test current-drain {between drain rows |id| follows a monotone cubic} -body {
    close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.1 0.3] 1.062775e-8 1e-5
} -result ok

# Below the first row: knot slopes (0.15 * 10 - 0.05 * 6) / 0.1 = 12 at 0 V
# and 3 * 0.1 / (0.15 / 10 + 0.15 / 6) = 7.5 at 0.05 V, so half way
# 0.125 * 0.05 * 12 + 0.5 * 0.5 - 0.125 * 0.05 * 7.5 = 0.278125.
test current-low-drain {below the first drain row |id| falls to zero at zero} -body {
    list [close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.1 0.025] 2.78125e-9 1e-5] \
        [hydsize::mos::current $tech nmos 2 4 tt -40 0.1 0]
} -result {ok 0.0}

test current-high-drain {above the last drain row the last slope goes on} -body {
    close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.1 1.0] 1.25e-8 1e-9
} -result ok

test current-temperature {between temperatures the log of |id| is interpolated} -body {
    close_to [hydsize::mos::current $tech nmos 2 4 tt 30 0.1 0.2] [expr {1e-8 * sqrt(10)}] 1e-9
} -result ok

test current-pmos {the pmos tables are its own} -body {
    close_to [hydsize::mos::current $tech pmos 8 16 tt 100 0.1 0.2] 2e-7 1e-9
} -result ok

test current-width-format {a width written 2.0 finds the 2 um table} -body {
    close_to [hydsize::mos::current $tech nmos 2.0 4.00 tt -40 0.1 0.2] 1e-8 1e-9
} -result ok

# GATE VOLTAGE
test vgs-inverse {vgs gives back the gate voltage of a current} -body {
    format %.5f [hydsize::mos::vgs $tech nmos 2 4 tt -40 [expr {1e-9 * pow(10, 1.5)}] 0.2]
} -result 0.15000

test vgs-inverse-drain-temperature {vgs inverts current off the grid in drain and temperature} -body {
    set id [hydsize::mos::current $tech pmos 8 16 tt 12.5 0.237 0.55]
    format %.5f [hydsize::mos::vgs $tech pmos 8 16 tt 12.5 $id 0.55]
} -result 0.23700

test vgs-top {the largest current in the table is found at the top gate voltage} -body {
    format %.5f [hydsize::mos::vgs $tech nmos 2 4 tt -40 1e-5 0.2]
} -result 0.40000

test vgs-above {a current just above the table is refused} -body {
    hydsize::mos::vgs $tech nmos 2 4 tt -40 1.001e-5 0.2
} -returnCodes error -result {nmos 2 x 4 um at tt and -40 C carries 1e-09 A to 1e-05 A at |VDS| 0.2 V; 1.001e-05 A lies outside}

test vgs-bottom {the smallest current in the table is found at the bottom gate voltage} -body {
    format %.5f [hydsize::mos::vgs $tech nmos 2 4 tt -40 1e-9 0.2]
} -result 0.00000

test vgs-below {a current just below the table is refused} -body {
    hydsize::mos::vgs $tech nmos 2 4 tt -40 0.999e-9 0.2
} -returnCodes error -result {nmos 2 x 4 um at tt and -40 C carries 1e-09 A to 1e-05 A at |VDS| 0.2 V; 9.99e-10 A lies outside}

test vgs-zero-current {a zero current is refused} -body {
    hydsize::mos::vgs $tech nmos 2 4 tt -40 0 0.2
} -returnCodes error -match glob -result {drain current came out as 0*}

# POINT
# At -40 C and 0.3 V the drain factor is 1.062775 (see above), so 0.1 uA
# needs VGS = 0.1 log10(100 / 1.062775) V, gm is ID ln(10) / 0.1 V and gds
# is ID * 0.449176 / 1.062775 V^-1.
test point {the small-signal point of a worked example} -body {
    set point [hydsize::mos::point $tech nmos 2 4 tt -40 1e-7 0.3]
    set vgs [expr {0.1 * log10(100 / 1.062775)}]
    set gm [expr {1e-7 * log(10) / 0.1}]
    list [close_to [dict get $point vgs] $vgs 1e-5] \
        [close_to [dict get $point gm] $gm 1e-3] \
        [close_to [dict get $point gds] [expr {1e-7 * 0.449176 / 1.062775}] 1e-3] \
        [close_to [dict get $point vdsat] [expr {2e-7 / $gm}] 1e-3] \
        [close_to [dict get $point sid] [expr {1e-25 * pow(10, $vgs / 0.2)}] 1e-4] \
        [close_to [dict get $point cgg] [expr {1e-13 * (1 + $vgs / 0.2)}] 1e-4]
} -result {ok ok ok ok ok ok}

test point-temperature {sid and cgg between temperatures: log-linear and linear} -body {
    set point [hydsize::mos::point $tech nmos 2 4 tt 30 [expr {1e-7 * sqrt(10)}] 0.2]
    list [close_to [dict get $point vgs] 0.2 1e-5] \
        [close_to [dict get $point sid] 2e-24 1e-4] \
        [close_to [dict get $point cgg] 2.5e-13 1e-4]
} -result {ok ok ok}

test point-keys {a point holds the six figures} -body {
    lsort [dict keys [hydsize::mos::point $tech pmos 8 16 tt 27 1e-7 0.2]]
} -result {cgg gds gm sid vdsat vgs}

# LIMITS
test limit-vgs-top {a gate voltage at the top of the table is taken} -body {
    close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.4 0.2] 1e-5 1e-9
} -result ok

test limit-vgs-above {a gate voltage just above the table is refused} -body {
    hydsize::mos::current $tech nmos 2 4 tt -40 0.4001 0.2
} -returnCodes error -result {|VGS| of 0.4001 V lies outside the characterised 0 to 0.4 V}

test limit-vgs-below {a gate voltage just below the table is refused} -body {
    hydsize::mos::current $tech nmos 2 4 tt -40 -0.0001 0.2
} -returnCodes error -result {|VGS| of -0.0001 V lies outside the characterised 0 to 0.4 V}

test limit-vds-top {a drain voltage of 1.5 V is taken} -body {
    close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.1 1.5] 1.375e-8 1e-9
} -result ok

test limit-vds-above {a drain voltage just above 1.5 V is refused} -body {
    hydsize::mos::current $tech nmos 2 4 tt -40 0.1 1.5001
} -returnCodes error -result {|VDS| of 1.5001 V lies outside 0 to 1.5 V}

test limit-vds-negative {a negative drain voltage is refused} -body {
    hydsize::mos::current $tech nmos 2 4 tt -40 0.1 -0.001
} -returnCodes error -result {|VDS| of -0.001 V lies outside 0 to 1.5 V}

test limit-hot {100 C is taken, 100.1 C is refused} -body {
    list [close_to [hydsize::mos::current $tech nmos 2 4 tt 100 0.1 0.2] 1e-7 1e-9] \
        [catch {hydsize::mos::current $tech nmos 2 4 tt 100.1 0.1 0.2} message] $message
} -result {ok 1 {100.1 C lies outside the characterised -40 to 100 C}}

test limit-cold {-40 C is taken, -40.1 C is refused} -body {
    list [close_to [hydsize::mos::current $tech nmos 2 4 tt -40 0.1 0.2] 1e-8 1e-9] \
        [catch {hydsize::mos::current $tech nmos 2 4 tt -40.1 0.1 0.2} message] $message
} -result {ok 1 {-40.1 C lies outside the characterised -40 to 100 C}}

# MISSING TABLES
test missing-geometry {a geometry that was not characterised is refused} -body {
    hydsize::mos::point $tech pmos 8 17 tt 27 1e-7 0.2
} -returnCodes error -result {tech file has no pmos 8 x 17 um; run 'hydsize characterise'}

test missing-type {a pmos geometry is not an nmos one} -body {
    hydsize::mos::current $tech nmos 8 16 tt 27 0.1 0.2
} -returnCodes error -result {tech file has no nmos 8 x 16 um; run 'hydsize characterise'}

test missing-corner {a corner that was not characterised is refused} -body {
    hydsize::mos::vgs $tech nmos 2 4 ff 27 1e-7 0.2
} -returnCodes error -result {MOS corner 'ff' is not one of tt}

test wrong-type {a type other than nmos and pmos is refused} -body {
    hydsize::mos::current $tech nfet 2 4 tt 27 0.1 0.2
} -returnCodes error -result {MOS type 'nfet' is neither nmos nor pmos}

test no-mos-tables {a tech file without MOS tables is refused} -body {
    set plain [hydsize::tech::load [file join $cases tech_linear.tcl] ihp-sg13g2]
    hydsize::mos::current $plain nmos 2 4 tt 27 0.1 0.2
} -returnCodes error -result {tech file has no MOS tables; run 'hydsize characterise'}

# TECH FILE CHECKS
test load-good {the MOS, flicker and cmim tables load} -body {
    list [dict get $tech mos,nmos] [dict get $tech cmim,area,wcs] [dict get $tech rppd,kf,bcs]
} -result {{{2 4}} 1.65e-15 1.3e-14}

foreach {name from to message} {
    nan         {{8e-10 8e-09 8e-08 8e-07 8e-06}} {{8e-10 8e-09 NaN 8e-07 8e-06}}
                {*tech(mos,id,nmos,2,4,tt,-40) holds 'NaN'}
    zero        {{8e-10 8e-09 8e-08 8e-07 8e-06}} {{8e-10 8e-09 0 8e-07 8e-06}}
                {*tech(mos,id,nmos,2,4,tt,-40) holds '0', not a positive number}
    short-row   {{8e-10 8e-09 8e-08 8e-07 8e-06}} {{8e-10 8e-09 8e-08 8e-07}}
                {*tech(mos,id,nmos,2,4,tt,-40) has a row of 4, not 5}
    rows        {    {8e-10 8e-09 8e-08 8e-07 8e-06}} {}
                {*tech(mos,id,nmos,2,4,tt,-40) has 4 rows, not 5}
    missing     {tech(mos,cgg,pmos,8,16,tt,100)} {tech(mos,cgg,pmos,8,16,tt,-100)}
                {*tech(mos,cgg,pmos,8,16,tt,100) is missing}
    noise-row   {{4e-25 4e-24 4e-23}} {{4e-25 4e-24}}
                {*tech(mos,sid,nmos,2,4,tt,100) has 2 values, not 3}
    axis        {{0 0.1 0.2 0.3 0.4}} {{0 0.2 0.1 0.3 0.4}}
                {*tech(mos,vgs) does not rise}
    no-axis     {tech(mos,vds)} {tech(mos,drains)}
                {*tech(mos,vds) is missing}
    twice       {{{8 16}}} {{{8 16} {8 16}}}
                {*tech(mos,pmos) lists 8 16 twice}
    form        {{{8 16}}} {{{8 16.0}}}
                {*tech(mos,pmos) lists '8 16.0', not '8 16' as the table keys need}
    geometry    {{{2 4}}} {{{2 4 1}}}
                {*tech(mos,nmos) lists '2 4 1', not {W L}}
    cmim        {set tech(cmim,area,bcs) 1.35e-15} {set tech(cmim,area,bcs) inf}
                {*tech(cmim,area,bcs) holds 'inf'}
    kf          {set tech(rppd,kf,wcs) 1.5e-14} {set tech(rppd,kf,wcs) -1.5e-14}
                {*tech(rppd,kf,wcs) holds '-1.5e-14', not a positive number}
} {
    test load-$name "a garbled MOS table ($name) fails on load" -body {
        hydsize::tech::load [small $name $from $to] ihp-sg13g2
    } -returnCodes error -match glob -result $message
}

test load-stray {a table of an unlisted geometry fails on load} -body {
    hydsize::tech::load [small stray {set tech(mos,nmos) {{2 4}}} "set tech(mos,nmos) {{2 4}}\nset tech(mos,sid,nmos,3,4,tt,-40) {1 2 3}"] ihp-sg13g2
} -returnCodes error -match glob -result {*tech(mos,sid,nmos,3,4,tt,-40) is no table of a listed geometry, corner and temperature}

test load-kf-zero {a kit without resistor flicker may store zero} -body {
    dict get [hydsize::tech::load [small kf0 {set tech(rppd,kf,wcs) 1.5e-14} {set tech(rppd,kf,wcs) 0}] ihp-sg13g2] rppd,kf,wcs
} -result 0

# THE GENERATED TECH FILE
test real-geometries {every MOS geometry of the block has tables} -body {
    list [expr {[dict get $real mos,nmos] eq [hydsize::characterise::mos_geometries nmos]}] \
        [expr {[dict get $real mos,pmos] eq [hydsize::characterise::mos_geometries pmos]}] \
        [dict get $real mos,corners] [dict get $real mos,temps]
} -result {1 1 {tt ss ff sf fs} {-40 27 100}}

test real-grid {at a grid point the stored current comes back} -body {
    set row [lsearch -exact -real [dict get $real mos,vds] 0.2]
    set stored [lindex [dict get $real mos,id,nmos,20,4,tt,27] $row 2]
    close_to [hydsize::mos::current $real nmos 20 4 tt 27 0.1 0.2] $stored 1e-12
} -result ok

test real-between {between grid points the current lies between its neighbours} -body {
    set low [hydsize::mos::current $real pmos 8 16 ss -40 0.55 0.4]
    set middle [hydsize::mos::current $real pmos 8 16 ss -40 0.575 0.4]
    set high [hydsize::mos::current $real pmos 8 16 ss -40 0.6 0.4]
    expr {$low < $middle && $middle < $high}
} -result 1

foreach {type width length corner celsius} {
    nmos 0.5 4 sf -40
    pmos 8 16 ff 100
    pmos 0.5 50 fs 63
} {
    test real-inverse-$type-$width-$length "vgs inverts current on $type $width x $length um" -body {
        set id [hydsize::mos::current $real $type $width $length $corner $celsius 0.333 0.3]
        format %.5f [hydsize::mos::vgs $real $type $width $length $corner $celsius $id 0.3]
    } -result 0.33300
}

# 4kT gamma gm with gamma = 2/3 for a long device in strong inversion at
# 0.4 V of gate and 0.2 V of drain; flicker adds a little at 10 kHz.
test real-thermal-floor {S_id of nmos 2 x 32 um sits on its thermal floor} -body {
    set id [hydsize::mos::current $real nmos 2 32 tt 27 0.4 0.2]
    set point [hydsize::mos::point $real nmos 2 32 tt 27 $id 0.2]
    set thermal [expr {4 * 1.380649e-23 * 300.15 * 2.0 / 3.0 * [dict get $point gm]}]
    set ratio [expr {[dict get $point sid] / $thermal}]
    expr {$ratio >= 1.0 && $ratio <= 1.5 ? "ok" : $ratio}
} -result ok

# AGAINST A DIRECT NGSPICE RUN
# The gate voltage for the current is found on a 0.2 mV sweep, then gm
# comes from the model at that bias and S_id from .noise at 10 kHz.
proc direct {name type width length corner celsius id vds} {
    set models [hydsize::kit_models ihp-sg13g2]
    if {$type eq "nmos"} {
        set body "Vg g 0 0 ac 1\nVd d 0 $vds\nVm d m 0\nX1 m g 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1\n"
    } else {
        set body "Vs s 0 1.2\nVg s g 0 ac 1\nVd s d $vds\nVm d m 0\nX1 m g s s sg13_lv_pmos w=${width}u l=${length}u ng=1 m=1\n"
    }
    set deck [string map [list @TYPE@ $type @MODELS@ $models @CORNER@ $corner @BODY@ $body \
        @CELSIUS@ $celsius @ID@ $id] {hydsize check of one sg13_lv_@TYPE@ against the tables
.lib @MODELS@/models/cornerMOSlv.lib mos_@CORNER@
@BODY@H1 n 0 Vm 1
.control
set temp = @CELSIUS@
dc Vg 0 1.2 0.2m
let current = abs(i(Vm))
meas dc found when current=@ID@
set gate = "$&found"
destroy all
alter Vg $gate
op
let gm = abs(@n.x1.nsg13_lv_@TYPE@[gm])
echo "direct $gate $&gm"
destroy all
noise v(n) Vg lin 1 10k 10k
let s = onoise_spectrum ^ 2
echo "directsid $&s"
.endc
.end
}]
    set run [file join $::folder $name]
    set output [hydsize::characterise::simulate $models $run $deck]
    lassign [lindex [hydsize::characterise::parse $output direct 2 $run] 0] vgs gm
    lassign [lindex [hydsize::characterise::parse $output directsid 1 $run] 0] sid
    dict create vgs $vgs gm $gm sid $sid
}

proc compare {name type width length corner celsius id vds} {
    set point [hydsize::mos::point $::real $type $width $length $corner $celsius $id $vds]
    set found [direct $name $type $width $length $corner $celsius $id $vds]
    set dv [expr {abs([dict get $point vgs] - [dict get $found vgs])}]
    list [expr {$dv <= 3e-3 ? "ok" : "VGS off by $dv V"}] \
        [close_to [dict get $point gm] [dict get $found gm] 0.05] \
        [close_to [dict get $point sid] [dict get $found sid] 0.20]
}

test direct-nmos {nmos 20 x 4 um at 0.15 uA and 0.3 V against ngspice} -constraints ngspice -body {
    lrange [compare nmos nmos 20 4 tt 27 0.15e-6 0.3] 0 1
} -result {ok ok}

test direct-pmos {pmos 8 x 16 um at 0.4 uA and 0.2 V against ngspice} -constraints ngspice -body {
    compare pmos pmos 8 16 tt 27 0.4e-6 0.2
} -result {ok ok ok}

test direct-pmos-between {pmos 8 x 16 um at ss and 0 C, between the characterised temperatures} -constraints ngspice -body {
    compare between pmos 8 16 ss 0 0.4e-6 0.2
} -result {ok ok ok}

cleanupTests
