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

cleanupTests
