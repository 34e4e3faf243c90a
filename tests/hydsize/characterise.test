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

cleanupTests
