source [file join [file dirname [info script]] common.tcl]

set limits [file join $root signoff bgr.limits.toml]

proc row {spec name} {
    foreach row [dict get $spec rows] {
        if {[dict get $row name] eq $name} {return $row}
    }
    error "no row $name"
}

proc corner {spec name} {
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "no corner $name"
}

# THE PROJECT'S OWN SPECIFICATION
test limits-count {the specification reads to 8 corners and 12 rows, in order} -body {
    set spec [hydsize::spec::read $limits]
    list [llength [dict get $spec corners]] [llength [dict get $spec rows]] \
        [lmap corner [dict get $spec corners] {dict get $corner name}] \
        [dict get [lindex [dict get $spec rows] 0] name] [dict get [lindex [dict get $spec rows] end] name]
} -result {8 12 {tt slow fast fast_lv slow_rlow fast_rhigh sf fs} vref area}

test limits-top {top-level keys are kept} -body {
    dict get [hydsize::spec::read $limits] top
} -result {kind analog kit ihp-sg13g2}

test limits-corner {a corner carries its process, passives, supply and params} -body {
    set corner [corner [hydsize::spec::read $limits] slow_rlow]
    list [dict get $corner process] [dict get $corner res] [dict get $corner cap] [dict get $corner hbt] \
        [expr {[dict get $corner vdd] == 1.08}] [dict get $corner temp] \
        [expr {[dict get $corner params cload] == 1e-12}] [dict get $corner params tmax] \
        [expr {[dict get $corner params vhi] == 1.32}]
} -result {ss bcs typ wcs 1 -40 1 100 1}

test limits-vref {the vref row has both limits, its unit and three temperatures} -body {
    set row [row [hydsize::spec::read $limits] vref]
    list [dict get $row figure] [dict get $row bench] [dict get $row measure] [dict get $row min] \
        [dict get $row max] [dict get $row unit] [dict get $row at] [dict get $row samples] [dict get $row stretch]
} -result {op.vref_mv op vref_mv 780 820 mV {temp {-40 27 100}} {} 0}

test limits-drift {an absent limit and an absent at come back empty} -body {
    set row [row [hydsize::spec::read $limits] drift]
    list [dict get $row min] [dict get $row max] [dict get $row at] [dict get $row corners] [dict get $row statistic]
} -result {{} 40 {} {} {}}

test limits-startup {tramp in exponent form reads as numbers} -body {
    set row [row [hydsize::spec::read $limits] startup]
    lassign [dict get $row at tramp] fast slow
    list [dict get $row at temp] [expr {$fast == 1e-6}] [expr {$slow == 1e-4}]
} -result {{-40 27 100} 1 1}

test limits-mismatch {a mismatch row keeps its samples, corners and statistic} -body {
    set spec [hydsize::spec::read $limits]
    set cold [row $spec startup_mismatch_cold]
    set spread [row $spec vref_spread]
    list [dict get $cold samples] [dict get $cold corners] [expr {[dict get $cold at tramp] == 1e-4}] \
        [dict get $spread statistic] [dict get $spread stretch] [dict get $spread unit] \
        [expr {[dict get $spread max] == 0.003333}]
} -result {30 slow 1 sigma/mean 1 {} 1}

test limits-area {the area row names the block as its bench} -body {
    set row [row [hydsize::spec::read $limits] area]
    list [dict get $row bench] [dict get $row measure] [dict get $row max] [dict get $row about]
} -result {bgr area_um2 20000 {Bounding box of the whole block}}

test limits-reason {a row's reason is kept} -body {
    dict get [row [hydsize::spec::read $limits] line_regulation] reason
} -result {the bench sweeps the supply itself, from vlo to vhi}

# SMALL SPECIFICATION AND ITS FAULTS
test small-good {the small specification reads} -body {
    set spec [hydsize::spec::read [file join $cases spec_small.toml]]
    list [llength [dict get $spec corners]] [llength [dict get $spec rows]]
} -result {2 8}

# Each file is spec_small.toml with one line changed.
set faults [dict create]
dict set faults garbled     {16 {expected '=' after 'process'}}
dict set faults string      [list 5 {unterminated string "tt}]
dict set faults array       [list 30 "array \[-40, 27, 100\} is not closed: expected ',' or '\]' at '\}'"]
dict set faults array_open  [list 65 {unterminated array ["slow"}]
dict set faults header      [list 24 {table [[bench]] is not read here (only [[corner]] and [[spec]])}]
dict set faults key         [list 27 {'mni' is not a key of [[spec]] (known: name, figure, min, max, unit, about, reason, cell, stretch, samples, statistic, corners, at, out_of_reach)}]
dict set faults type        [list 28 {'max' must be a number, not a string}]
dict set faults corner      [list 59 {row startup_mismatch_cold names corner 'hot', which is not a [[corner]]}]
dict set faults inline_twice [list 30 {'temp' is set twice in an inline table}]
dict set faults boolean_string [list 74 {'stretch' must be a boolean, not a string}]
dict for {name fault} $faults {
    lassign $fault line message
    set path [file join $cases spec_$name.toml]
    test fault-$name "spec_$name.toml fails at line $line" -body {
        hydsize::spec::read $path
    } -returnCodes error -result "$path:$line: $message"
}

# spec_tabs.toml is spec_small.toml with tabs around '=' and after commas.
# spec_false.toml sets stretch = false in vref_spread.
test small-tabs {tabs read the same as spaces} -body {
    hydsize::spec::read [file join $cases spec_tabs.toml]
} -result [hydsize::spec::read [file join $cases spec_small.toml]]

test small-false {stretch = false reads as 0 and stretch = true as 1} -body {
    list [dict get [row [hydsize::spec::read [file join $cases spec_small.toml]] vref_spread] stretch] \
        [dict get [row [hydsize::spec::read [file join $cases spec_false.toml]] vref_spread] stretch]
} -result {1 0}

test fault-missing {a missing specification fails} -body {
    hydsize::spec::read [file join $cases spec_none.toml]
} -returnCodes error -result "[file join $cases spec_none.toml]: cannot read the specification"

# SCANNER DETAILS
test line-comment {a comment after a value is dropped, and one inside a string is kept} -body {
    hydsize::spec::plain [lindex [hydsize::spec::line {about = "a # b" # note}] 2]
} -result {a # b}

test line-table {an inline table of arrays and scalars} -body {
    hydsize::spec::plain [lindex [hydsize::spec::line {at = {temp = [-40, 125], vdd = 1.0, cload = ["1p", "4p"]}}] 2]
} -result {temp {-40 125} vdd 1.0 cload {1p 4p}}

foreach {name text} {
    before     "max\t= 40"
    after      "max =\t40"
    leading    "\tmax = 40"
    trailing   "max = 40\t# note"
} {
    test line-tab-$name "a tab reads as a space in '$text'" -body {
        hydsize::spec::line $text
    } -result {key max {integer 40}}
}

test line-tab-table {tabs inside an inline table read as spaces} -body {
    hydsize::spec::line "at = \{temp\t= \[-40,\t27\],\ttramp =\t1e-6\}"
} -result [hydsize::spec::line {at = {temp = [-40, 27], tramp = 1e-6}}]

test line-booleans {false and true read as the booleans 0 and 1} -body {
    list [hydsize::spec::line {stretch = false}] [hydsize::spec::line {stretch = true}] \
        [hydsize::spec::line {stretch = [false, true]}]
} -result {{key stretch {boolean 0}} {key stretch {boolean 1}} {key stretch {array {{boolean 0} {boolean 1}}}}}

test take-false {a boolean key takes false as 0} -body {
    hydsize::spec::take stretch boolean [lindex [hydsize::spec::line {stretch = false}] 2]
} -result 0

foreach {name text message} {
    nan      {max = nan}              {cannot read the value 'nan'}
    inf      {max = inf}              {cannot read the value 'inf'}
    hex      {max = 0x10}             {cannot read the value '0x10'}
    octal    {max = 010}              {cannot read the value '010'}
    huge     {max = 1e400}            {'1e400' is not a finite number}
    dotted   {at.temp = 27}           {dotted key 'at.' is not read here}
    trailing {max = 40 50}            {unexpected '50' after the value}
    escape   {about = "a\q"}          {bad escape ?q in a string}
    empty    {max =}                  {no value after '='}
    section  {[library]}              {table header '?library?' is not read here *}
    capital  {stretch = False}        {cannot read the value 'False'}
    falsey   {stretch = falsey}       {cannot read the value 'falsey'}
    twice    {at = {temp = 27, temp = 100}}   {'temp' is set twice in an inline table}
    quoted   {at = {temp = 27, "temp" = 100}} {'temp' is set twice in an inline table}
    params   {params = {tmin = -40, tmax = 100, tmin = -30}} {'tmin' is set twice in an inline table}
} {
    test scan-$name "'$text' is refused" -body {
        hydsize::spec::line $text
    } -returnCodes error -match glob -result $message
}

test scan-table {an inline table left open is refused} -body {
    hydsize::spec::line "at = \{temp = 27"
} -returnCodes error -result "unterminated inline table \{temp = 27"

cleanupTests
