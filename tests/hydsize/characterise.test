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

cleanupTests
