source [file join [file dirname [info script]] common.tcl]

set folder [scratch characterise]
testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]

test parse-good {a full line parses} -body {
    hydsize::characterise::parse "x\nvbe 27 1e-6 0.665346\n" vbe 3 here
} -result {{27 1e-6 0.665346}}

test parse-short {a line with a field missing stops the run} -body {
    hydsize::characterise::parse "vbe 27 1e-6\n" vbe 3 here
} -returnCodes error -result {here: cannot parse 'vbe 27 1e-6'}

test parse-nan {a value that is not a number stops the run} -body {
    hydsize::characterise::parse "vbe 27 1e-6 nan\n" vbe 3 here
} -returnCodes error -result {here: cannot parse 'vbe 27 1e-6 nan'}

test parse-text {a word in place of a number stops the run} -body {
    hydsize::characterise::parse "rppd 27 10 ohm\n" rppd 3 here
} -returnCodes error -result {here: cannot parse 'rppd 27 10 ohm'}

test simulate-fails {an ngspice run that fails stops the run with a message} -constraints ngspice -body {
    set models [hydsize::kit_models ihp-sg13g2]
    hydsize::characterise::simulate $models [file join $folder broken] "broken deck\nXq c c 0 0 nomodel\n.op\n.end\n"
} -returnCodes error -match glob -result {ngspice*broken*}

test fit-line {the head and body of a resistor from a straight line} -body {
    lmap value [hydsize::characterise::line_fit {5 10 20} {2650 5150 10150}] {format %.1f $value}
} -result {500.0 150.0}

# 500 ohm/um at 27 C over 0.5 um is 250 ohm/sq. A body at 496.65 ohm/um at
# -40 C and 503.65 ohm/um at 100 C has a tc1 of 100 ppm/K.
test sheet {sheet resistance and tc1 of the body} -setup {
    set saved $hydsize::characterise::temps
    set hydsize::characterise::temps {-40 27 100}
} -body {
    lmap value [hydsize::characterise::sheet {496.65 500 503.65}] {format %.1f $value}
} -cleanup {
    set hydsize::characterise::temps $saved
} -result {250.0 100.0}

# TABLES FROM RUN ROWS
# A grid of two temperatures and two currents or lengths.
proc small_grid {} {
    set ::saved [list $hydsize::characterise::temps $hydsize::characterise::currents $hydsize::characterise::lengths]
    set hydsize::characterise::temps {-40 27}
    set hydsize::characterise::currents {1e-7 1e-6}
    set hydsize::characterise::lengths {5 10}
}
proc full_grid {} {
    lassign $::saved hydsize::characterise::temps hydsize::characterise::currents hydsize::characterise::lengths
}
set npnRows {{-40 1e-7 0.70} {-40 1e-6 0.76} {27 1e-7 0.60} {27 1e-6 0.66}}
set rppdRows {{-40 5 2600} {-40 10 5100} {27 5 2650} {27 10 5150}}

test npn-table {rows in grid order give the table} -setup small_grid -cleanup full_grid -body {
    hydsize::characterise::npn_table $npnRows here
} -result {{0.70 0.76} {0.60 0.66}}

foreach {name rows message} {
    short      {{-40 1e-7 0.70} {-40 1e-6 0.76} {27 1e-7 0.60}}
               {here: 3 operating points, expected 4}
    long       {{-40 1e-7 0.70} {-40 1e-6 0.76} {27 1e-7 0.60} {27 1e-6 0.66} {27 1e-6 0.66}}
               {here: 5 operating points, expected 4}
    temps      {{27 1e-7 0.60} {27 1e-6 0.66} {-40 1e-7 0.70} {-40 1e-6 0.76}}
               {here: point 0 is at 27 C and 1e-7 A, expected -40 C and 1e-7 A}
    currents   {{-40 1e-6 0.76} {-40 1e-7 0.70} {27 1e-7 0.60} {27 1e-6 0.66}}
               {here: point 0 is at -40 C and 1e-6 A, expected -40 C and 1e-7 A}
    flat       {{-40 1e-7 0.70} {-40 1e-6 0.76} {27 1e-7 0.60} {27 1e-6 0.60}}
               {here: VBE does not rise with current at 27 C and 1e-6 A}
    falling    {{-40 1e-7 0.70} {-40 1e-6 0.69} {27 1e-7 0.60} {27 1e-6 0.66}}
               {here: VBE does not rise with current at -40 C and 1e-6 A}
    high       {{-40 1e-7 0.70} {-40 1e-6 1.25} {27 1e-7 0.60} {27 1e-6 0.66}}
               {here: VBE of 1.25 V at -40 C and 1e-6 A}
    zero       {{-40 1e-7 0.0} {-40 1e-6 0.76} {27 1e-7 0.60} {27 1e-6 0.66}}
               {here: VBE of 0.0 V at -40 C and 1e-7 A}
} {
    test npn-table-$name "a $name row list is refused" -setup small_grid -cleanup full_grid -body {
        hydsize::characterise::npn_table $rows here
    } -returnCodes error -result $message
}

# 500 ohm per um at both temperatures, heads of 100 and 150 ohm.
test rppd-table {rows in grid order give the body and the heads} -setup small_grid -cleanup full_grid -body {
    lmap part [hydsize::characterise::rppd_table $rppdRows here] {lmap value $part {format %.1f $value}}
} -result {{500.0 500.0} {100.0 150.0}}

foreach {name rows message} {
    short      {{-40 5 2600} {-40 10 5100} {27 5 2650}}
               {here: 3 resistances, expected 4}
    temps      {{27 5 2650} {27 10 5150} {-40 5 2600} {-40 10 5100}}
               {here: point 0 reads '27 5 2650'}
    lengths    {{-40 10 5100} {-40 5 2600} {27 5 2650} {27 10 5150}}
               {here: point 0 reads '-40 10 5100'}
    negative   {{-40 5 2600} {-40 10 5100} {27 5 -2650} {27 10 5150}}
               {here: point 2 reads '27 5 -2650'}
    zero       {{-40 5 2600} {-40 10 0} {27 5 2650} {27 10 5150}}
               {here: point 1 reads '-40 10 0'}
    shrinking  {{-40 5 2600} {-40 10 5100} {27 5 5150} {27 10 2650}}
               {here: rppd does not grow with length at 27 C}
} {
    test rppd-table-$name "a $name row list is refused" -setup small_grid -cleanup full_grid -body {
        hydsize::characterise::rppd_table $rows here
    } -returnCodes error -result $message
}

test parse-mos-short {a current row with a device missing stops the run} -body {
    hydsize::characterise::parse "mosid 0.1 0 1e-9\n" mosid 4 here
} -returnCodes error -result {here: cannot parse 'mosid 0.1 0 1e-9'}

test parse-mos-nan {a current that is not a number stops the run} -body {
    hydsize::characterise::parse "mosid 0.1 0 1e-9 nan\n" mosid 4 here
} -returnCodes error -result {here: cannot parse 'mosid 0.1 0 1e-9 nan'}

# MOS TABLES
# Two gate and two drain voltages, two devices.
proc mos_grid {} {
    set ::savedMos [list $hydsize::characterise::gates $hydsize::characterise::drains $hydsize::characterise::noise_gates]
    set hydsize::characterise::gates {0 0.5}
    set hydsize::characterise::drains {0.1 0.2}
    set hydsize::characterise::noise_gates {0 0.5}
}
proc mos_full {} {
    lassign $::savedMos hydsize::characterise::gates hydsize::characterise::drains hydsize::characterise::noise_gates
}
set mosGeometries {{1 2} {4 4}}
set idRows {{0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 3e-6} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}}
set cggRows {{0 1e-14 2e-14} {0.5 3e-14 5e-14}}
set sidRows {{1 0 1e-28} {2 0 2e-28} {1 0.5 1e-25} {2 0.5 3e-25}}

test mos-table {rows in grid order give a table set a device} -setup mos_grid -cleanup mos_full -body {
    hydsize::characterise::mos_table $mosGeometries $idRows $cggRows $sidRows here
} -result {{{{1e-9 1e-6} {1.1e-9 1.2e-6}} {1e-28 1e-25} {1e-14 3e-14}} {{{2e-9 3e-6} {2.1e-9 3.5e-6}} {2e-28 3e-25} {2e-14 5e-14}}}

foreach {name ids cggs sids message} {
    short       {{0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 3e-6} {0.2 0 1.1e-9 2.1e-9}} {} {}
                {here: 3 current rows, expected 4}
    long        {{0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 3e-6} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6} {0.2 0.5 1.2e-6 3.5e-6}} {} {}
                {here: 5 current rows, expected 4}
    gates       {{0.1 0.5 1e-6 3e-6} {0.1 0 1e-9 2e-9} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}} {} {}
                {here: current row 0 is at drain 0.1 V and gate 0.5 V, expected 0.1 V and 0 V}
    drains      {{0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6} {0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 3e-6}} {} {}
                {here: current row 0 is at drain 0.2 V and gate 0 V, expected 0.1 V and 0 V}
    device      {{0.1 0 1e-9} {0.1 0.5 1e-6 3e-6} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}} {} {}
                {here: current row 0 holds 1 devices, expected 2}
    zero        {{0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 3e-6} {0.2 0 0 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}} {} {}
                {here: 1 x 2 um carries 0 A at drain 0.2 V and gate 0 V}
    negative    {{0.1 0 1e-9 -2e-9} {0.1 0.5 1e-6 3e-6} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}} {} {}
                {here: 4 x 4 um carries -2e-9 A at drain 0.1 V and gate 0 V}
    off         {{0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 1.98e-7} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}} {} {}
                {here: 4 x 4 um does not turn on at drain 0.1 V}
    cgg-short   {} {{0 1e-14 2e-14}} {}
                {here: 1 capacitance rows, expected 2}
    cgg-order   {} {{0.5 3e-14 5e-14} {0 1e-14 2e-14}} {}
                {here: capacitance row '0.5 3e-14 5e-14', expected gate 0 V and 2 devices}
    cgg-zero    {} {{0 1e-14 0} {0.5 3e-14 5e-14}} {}
                {here: cgg of 4 x 4 um is 0 F at gate 0 V}
    sid-short   {} {} {{1 0 1e-28} {2 0 2e-28} {1 0.5 1e-25}}
                {here: 3 noise rows, expected 4}
    sid-order   {} {} {{2 0 2e-28} {1 0 1e-28} {1 0.5 1e-25} {2 0.5 3e-25}}
                {here: noise row 0 reads '2 0 2e-28', expected device 1 at gate 0 V}
    sid-gates   {} {} {{1 0.5 1e-25} {2 0.5 3e-25} {1 0 1e-28} {2 0 2e-28}}
                {here: noise row 0 reads '1 0.5 1e-25', expected device 1 at gate 0 V}
    sid-zero    {} {} {{1 0 1e-28} {2 0 0} {1 0.5 1e-25} {2 0.5 3e-25}}
                {here: noise row 1 reads '2 0 0', expected device 2 at gate 0 V}
} {
    if {$ids eq {}} {set ids $idRows}
    if {$cggs eq {}} {set cggs $cggRows}
    if {$sids eq {}} {set sids $sidRows}
    test mos-table-$name "a $name row list is refused" -setup mos_grid -cleanup mos_full -body {
        hydsize::characterise::mos_table $mosGeometries $ids $cggs $sids here
    } -returnCodes error -result $message
}

test mos-table-on {a device 100 times up at the top of the gate turns on} -setup mos_grid -cleanup mos_full -body {
    llength [hydsize::characterise::mos_table $mosGeometries \
        {{0.1 0 1e-9 2e-9} {0.1 0.5 1e-6 2.02e-7} {0.2 0 1.1e-9 2.1e-9} {0.2 0.5 1.2e-6 3.5e-6}} $cggRows $sidRows here]
} -result 2

test mos-geometries {every distinct one-finger geometry once, by width then length} -body {
    set nmos [hydsize::characterise::mos_geometries nmos]
    set pmos [hydsize::characterise::mos_geometries pmos]
    list [llength $nmos] [llength [lsort -unique $nmos]] [lrange $nmos 0 2] [lindex $nmos end] \
        [llength $pmos] [expr {{8 16} in $pmos}] [expr {{4 4} in $nmos}]
} -result {13 13 {{0.4 10} {0.5 4} {0.5 16}} {20 4} 13 1 1}

# RPPD FLICKER
# A unit of 2650 ohm with kf = 1e-14 at 0.1 V over 0.5 x 5 um has 4e-17
# V^2/Hz of flicker on top of 4kTR.
proc flicker_grid {} {
    set ::savedFlicker [list $hydsize::characterise::noise_temps $hydsize::characterise::lengths]
    set hydsize::characterise::noise_temps {27}
    set hydsize::characterise::lengths {5 10}
}
proc flicker_full {} {
    lassign $::savedFlicker hydsize::characterise::noise_temps hydsize::characterise::lengths
}
proc current_noise {ohms kf length} {
    set thermal [expr {4 * 1.380649e-23 * 300.15 * $ohms}]
    expr {($thermal + $kf * 0.01 / (0.5 * $length)) / ($ohms * $ohms)}
}

test rppd-flicker {kf comes back from the current noise of each length} -setup flicker_grid -cleanup flicker_full -body {
    set table [hydsize::characterise::rppd_flicker {{27 5 2650} {27 10 5150}} \
        [list [list 27 5 [current_noise 2650 1e-14 5]] [list 27 10 [current_noise 5150 2e-14 10]]] here]
    lmap row $table {lmap kf $row {format %.6g $kf}}
} -result {{1e-14 2e-14}}

test rppd-flicker-thermal {a unit quieter than its thermal noise stops the run} -setup flicker_grid -cleanup flicker_full -body {
    hydsize::characterise::rppd_flicker {{27 5 2650} {27 10 5150}} \
        [list [list 27 5 [expr {0.99 * [current_noise 2650 0 5]}]] [list 27 10 [current_noise 5150 2e-14 10]]] here
} -returnCodes error -result {here: the noise of rppd 5 um at 27 C is below its thermal noise}

test rppd-flicker-none {a unit with no flicker gives zero} -setup flicker_grid -cleanup flicker_full -body {
    set table [hydsize::characterise::rppd_flicker {{27 5 2650} {27 10 5150}} \
        [list [list 27 5 [current_noise 2650 0 5]] [list 27 10 [current_noise 5150 2e-14 10]]] here]
    expr {abs([lindex $table 0 0]) < 1e-20}
} -result 1

foreach {name ohms noises message} {
    order   {{27 10 5150} {27 5 2650}} {{27 5 1e-22} {27 10 1e-22}}
            {here: resistance row 0 reads '27 10 5150'}
    noise   {{27 5 2650} {27 10 5150}} {{27 10 1e-22} {27 5 1e-22}}
            {here: noise row 0 reads '27 10 1e-22'}
    short   {{27 5 2650}} {{27 5 1e-22} {27 10 1e-22}}
            {here: 1 rows, expected 2}
    zero    {{27 5 2650} {27 10 5150}} {{27 5 0} {27 10 1e-22}}
            {here: noise row 0 reads '27 5 0'}
} {
    test rppd-flicker-$name "a $name flicker row list is refused" -setup flicker_grid -cleanup flicker_full -body {
        hydsize::characterise::rppd_flicker $ohms $noises here
    } -returnCodes error -result $message
}

# CMIM
# 1.5 fF/um^2 and 0.04 fF/um give 151.6 fF at 10 um and 2406.4 fF at 40 um.
test cmim-split {area and perimeter capacitance from two squares} -body {
    lmap value [hydsize::characterise::cmim_split {{10 1.516e-13} {40 2.4064e-12}} here] {format %.6g $value}
} -result {1.5e-15 4e-17}

foreach {name rows message} {
    order     {{40 2.4064e-12} {10 1.516e-13}}  {here: capacitance row '40 2.4064e-12', expected side 10 um}
    short     {{10 1.516e-13}}                  {here: 1 capacitances, expected 2}
    shrinking {{10 1.516e-13} {40 1.516e-13}}   {here: cap_cmim splits into -3.79e-16 F/um^2 and 4.738e-15 F/um}
    zero      {{10 0} {40 2.4064e-12}}          {here: capacitance row '10 0', expected side 10 um}
} {
    test cmim-split-$name "a $name capacitance list is refused" -body {
        hydsize::characterise::cmim_split $rows here
    } -returnCodes error -result $message
}

# RUNS AGAINST THE KIT
test simulate-all {runs come back in their own order} -constraints ngspice -body {
    set models [hydsize::kit_models ihp-sg13g2]
    set runs {}
    foreach value {1 2 3 4} {
        lappend runs [list [file join $folder all$value] "run $value\nV1 a 0 $value\nR1 a 0 1k\n.control\nop\nlet v = v(a)\necho \"value \$&v\"\n.endc\n.end\n"]
    }
    lmap output [hydsize::characterise::simulate_all $models $runs] {
        lindex [hydsize::characterise::parse $output value 1 x] 0 0
    }
} -result {1 2 3 4}

test simulate-all-fails {a failing run among several stops the characterisation} -constraints ngspice -body {
    set models [hydsize::kit_models ihp-sg13g2]
    set runs [list [list [file join $folder good] "good\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"] \
        [list [file join $folder broken_all] "broken deck\nXq c c 0 0 nomodel\n.op\n.end\n"]]
    hydsize::characterise::simulate_all $models $runs
} -returnCodes error -match glob -result {ngspice*broken_all*}

# A fresh run of two geometries must match the tech file in the tree.
test mos-deck {a fresh MOS run matches the tech file} -constraints ngspice -body {
    set models [hydsize::kit_models ihp-sg13g2]
    set tech [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]
    set result {}
    foreach type {nmos pmos} geometries {{{20 4} {0.4 10}} {{8 16}}} {
        set run [file join $folder fresh_$type]
        set output [hydsize::characterise::simulate $models $run \
            [hydsize::characterise::mos_deck $models $type tt 27 $geometries]]
        set count [llength $geometries]
        set tables [hydsize::characterise::mos_table $geometries \
            [hydsize::characterise::parse $output mosid [expr {$count + 2}] $run] \
            [hydsize::characterise::parse $output moscgg [expr {$count + 1}] $run] \
            [hydsize::characterise::parse $output mossid 3 $run] $run]
        foreach geometry $geometries table $tables {
            set key $type,[join $geometry ,],tt,27
            lassign $table id sid cgg
            lappend result [near [lindex $id 2 10] [lindex [dict get $tech mos,id,$key] 2 10] 1e-3] \
                [near [lindex $sid 5] [lindex [dict get $tech mos,sid,$key] 5] 1e-3] \
                [near [lindex $cgg 5] [lindex [dict get $tech mos,cgg,$key] 5] 1e-3]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test cmim-kit {cap_cmim of the kit at typ: 1.5 fF/um^2 and 0.04 fF/um} -constraints ngspice -body {
    lmap value [hydsize::characterise::cmim [hydsize::kit_models ihp-sg13g2] typ $folder] {format %.4g $value}
} -result {1.5e-15 4e-17}

test rppd-noise-kit {the kit's rppd has flicker, and kf matches the tech file} -constraints ngspice -body {
    set tech [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]
    set table [hydsize::characterise::rppd_noise [hydsize::kit_models ihp-sg13g2] typ $folder]
    set at27 [lindex $table 1]
    set kf [expr {pow([lindex $at27 0] * [lindex $at27 1] * [lindex $at27 2], 1.0 / 3)}]
    list [expr {$kf > 0}] [near $kf [dict get $tech rppd,kf,typ] 1e-3]
} -result {1 1}

cleanupTests
