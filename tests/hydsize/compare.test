source [file join [file dirname [info script]] common.tcl]

set folder [scratch compare]
set spec [hydsize::spec::read [file join $cases spec_small.toml]]
set good [file join $cases values_good.csv]

proc case {name} {
    file join $::cases values_$name.csv
}

# Hand-checked points against values_good.csv. Each pair of lines sits just
# past and just inside one goal.
set predictions {
    {row vref figure op.vref_mv corner tt at {temp 27} value 800 unit mV}
    {row vref figure op.vref_mv corner tt at {temp -40} value 800 unit mV}
    {row vref figure op.vref_mv corner slow at {temp 27} value 989.9 unit mV}
    {row vref figure op.vref_mv corner slow at {temp 100} value 990.1 unit mV}
    {row drift figure tempco.drift_ppm corner tt at {} value 10 unit ppm/C}
    {row drift figure tempco.drift_ppm corner slow at {} value 10 unit ppm/C}
    {row supply_current figure op.iq_ua corner tt at {temp 27} value 9.49 unit uA}
    {row supply_current figure op.iq_ua corner slow at {temp 27} value 9.51 unit uA}
    {row noise_10k figure noise.noise_10k_uv corner tt at {temp 27} value 0.795 unit uV/rtHz}
    {row noise_10k figure noise.noise_10k_uv corner slow at {temp 27} value 0.805 unit uV/rtHz}
    {row startup figure startup.settle_us corner tt at {temp 27 tramp 1e-6} value 19 unit us}
    {row startup figure startup.settle_us corner tt at {temp 27 tramp 100e-6} value 0.5 unit us}
}

# row, corner and the figures as the report rounds them
proc brief {results} {
    lmap result $results {
        dict with result {}
        set shown [list $row $corner $simulated]
        if {$simulated ne "missing"} {
            lappend shown [format %.4g $error] -
            if {$percent ne {}} {lset shown end [format %.2f $percent]}
        }
        lappend shown $goal
    }
}

proc result {row corner at error} {
    dict create row $row figure x corner $corner at $at unit mV predicted 800 \
        simulated [expr {800 + $error}] error $error percent 0 goal {}
}

# Runs a script with puts silenced.
proc quiet {script} {
    rename ::puts ::hidden_puts
    proc ::puts {args} {}
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::hidden_puts ::puts
    }
}

# READING VALUES
test values-good {every line of the good file reads} -body {
    llength [hydsize::compare::values $good $spec]
} -result 17

test values-first {a line carries its row, corner, conditions and source} -body {
    set value [lindex [hydsize::compare::values $good $spec] 0]
    list [dict get $value row] [dict get $value corner] [dict get $value at] [dict get $value value] \
        [dict get $value unit] [dict get $value netlist] [dict get $value sample] [dict get $value source]
} -result [list vref tt {temp 27} 809 mV schematic {} $good:2]

test values-drift {drift has a corner and no conditions} -body {
    set value [lindex [hydsize::compare::values $good $spec] 5]
    list [dict get $value row] [dict get $value corner] [dict get $value at]
} -result {drift tt {}}

test values-sample {a mismatch line keeps its sample} -body {
    set value [lindex [hydsize::compare::values $good $spec] 13]
    list [dict get $value row] [dict get $value corner] [dict get $value at] [dict get $value sample]
} -result {startup_mismatch_cold slow {tramp 0.0001} 1}

test values-quoted {a quoted where with a comma reads as one field} -body {
    set value [lindex [hydsize::compare::values $good $spec] 15]
    list [dict get $value where] [dict get $value corner] [dict get $value statistic] [dict get $value unit]
} -result {{tt, sigma/mean of 30 samples} tt {sigma/mean of 30} {}}

test values-project {a project row that hydsize does not predict is read and counted} -body {
    set values [hydsize::compare::values [case project] $spec]
    list [llength $values] [hydsize::compare::unpredicted_counts $values] \
        [dict get [lindex $values 3] row] [dict get [lindex $values 3] unit]
} -result {5 {ringing 1 supply_peak 1} ringing uV}

test values-area {a size line has no corner} -body {
    set value [lindex [hydsize::compare::values $good $spec] 16]
    list [dict get $value row] [dict get $value corner] [dict get $value value] [dict get $value netlist]
} -result {area {} 15000.5 layout}

# BAD VALUES FILES
# Each bad line is line 5, placed among good lines.
set faults [dict create]
dict set faults truncated    {5 {4 fields where a line holds 5 (row,where,value,unit,netlist): 'vref,tt temp=100,805.0,mV'}}
dict set faults unterminated {5 {unterminated quote in '"tt, sigma/mean of 30 samples,0.0179,,schematic'}}
dict set faults unknown_row  {5 {row 'vref_trim' is not a row of the specification or of the project}}
dict set faults project_unit {5 {row ringing is in 'mV' here and in 'uV' in the specification}}
dict set faults nan          {5 {row vref at 'tt temp=100': 'nan' is not a finite number}}
dict set faults inf          {5 {row vref at 'tt temp=100': 'inf' is not a finite number}}
dict set faults blank        {5 {row vref at 'tt temp=100': '' is not a finite number}}
dict set faults text         {5 {row vref at 'tt temp=100': 'about 800' is not a finite number}}
dict set faults where        {5 {cannot read the place 'tt temp 100' at 'temp'}}
dict set faults corner       {5 {'typical temp=100' names corner 'typical', which the specification does not hold}}
dict set faults unit         {5 {row vref is in 'V' here and in 'mV' in the specification}}
dict set faults header       {1 {the header is 'row,where,value,unit', not 'row,where,value,unit,netlist'}}
dict for {name fault} $faults {
    lassign $fault line message
    set path [case $name]
    test bad-$name "values_$name.csv fails at line $line" -body {
        hydsize::compare::values $path $spec
    } -returnCodes error -result "$path:$line: $message"
}

test bad-empty {an empty file fails} -body {
    hydsize::compare::values [case empty] $spec
} -returnCodes error -result "[case empty]: the values file is empty"

test bad-header-only {a header and no value fails} -body {
    hydsize::compare::values [case header_only] $spec
} -returnCodes error -result "[case header_only]: the values file holds a header and no value"

test bad-missing {a missing file fails} -body {
    hydsize::compare::values [case none] $spec
} -returnCodes error -result "[case none]: no values file"

foreach {text valid} {
    802.964 1  -59.5567 1  0.0 1  1e-06 1  1.5e+20 1  .5 1
    nan 0  NaN 0  inf 0  -inf 0  {} 0  0x10 0  010 0  1e400 0  1,5 0  {8 0} 0
} {
    test decimal-[string map {{ } _} $text] "'$text' is [expr {$valid ? {} : {not }}]a finite decimal" -body {
        hydsize::compare::decimal $text
    } -result $valid
}

test fields-quote {a doubled quote inside a quoted field is one quote} -body {
    hydsize::compare::fields {a,"b ""c"", d",e}
} -result {a {b "c", d} e}

test fields-trailing {an empty last field counts} -body {
    llength [hydsize::compare::fields {a,b,}]
} -result 3

test fields-stray {text after a closing quote fails} -body {
    hydsize::compare::fields {a,"b"c,d}
} -returnCodes error -result {text after a quoted field: '"b"c,d'}

# JOINING
test table-points {each point gives the hand-checked error, percent and goal} -body {
    brief [hydsize::compare::table $predictions [hydsize::compare::values $good $spec]]
} -result {{vref tt 809 9 1.11 over} {vref tt 804.0 4 0.50 {}} {vref slow 1000.0 10.1 1.01 over} {vref slow 1000.0 9.9 0.99 {}} {drift tt 15.1 5.1 33.77 over} {drift slow 14.9 4.9 32.89 {}} {supply_current tt 10.0 0.51 5.10 over} {supply_current slow 10.0 0.49 4.90 {}} {noise_10k tt 1.0 0.205 20.50 over} {noise_10k slow 1.0 0.195 19.50 {}} {startup tt 20.0 1 5.00 {}} {startup tt 0.0 -0.5 - {}}}

test table-keys {a result holds every key} -body {
    lsort [dict keys [lindex [hydsize::compare::table $predictions [hydsize::compare::values $good $spec]] 0]]
} -result {at corner error figure goal percent predicted row simulated unit}

test table-tramp {tramp 1e-6 in a prediction meets 1e-06 in the file} -body {
    set result [lindex [hydsize::compare::table [lrange $predictions 10 10] [hydsize::compare::values $good $spec]] 0]
    list [dict get $result simulated] [dict get $result at]
} -result {20.0 {temp 27 tramp 1e-6}}

test table-extracted {the extracted netlist takes the layout line and no schematic one} -body {
    brief [hydsize::compare::table [lrange $predictions 0 1] [hydsize::compare::values $good $spec] extracted]
} -result {{vref tt 700.0 -100 -14.29 over} {vref tt missing {}}}

test table-missing {a prediction with no simulated value is missing, with no error} -body {
    set extra {row vref figure op.vref_mv corner slow at {temp -40} value 800 unit mV}
    set result [lindex [hydsize::compare::table [list $extra] [hydsize::compare::values $good $spec]] 0]
    list [dict get $result simulated] [dict get $result error] [dict get $result percent] [dict get $result goal]
} -result {missing {} {} {}}

test table-other-at {a condition the file lacks does not join} -body {
    set extra {row vref figure op.vref_mv corner tt at {temp 27 vdd 1.2} value 800 unit mV}
    dict get [lindex [hydsize::compare::table [list $extra] [hydsize::compare::values $good $spec]] 0] simulated
} -result missing

test table-twice {the same point in two files fails} -body {
    set values [hydsize::compare::values $good $spec]
    hydsize::compare::table [lrange $predictions 0 0] [concat $values $values]
} -returnCodes error -result "vref at tt 27 C has 2 simulated values ($good:2, $good:2)"

test table-unit {a prediction in another unit than the file fails} -body {
    set wrong {row vref figure op.vref_mv corner tt at {temp 27} value 0.8 unit V}
    hydsize::compare::table [list $wrong] [hydsize::compare::values $good $spec]
} -returnCodes error -result "vref at tt 27 C is predicted in 'V' and simulated in 'mV' ($good:2)"

test table-nan {a prediction that is not a number fails} -body {
    set wrong {row vref figure op.vref_mv corner tt at {temp 27} value NaN unit mV}
    hydsize::compare::table [list $wrong] [hydsize::compare::values $good $spec]
} -returnCodes error -result {prediction of vref at tt 27 C is 'NaN', not a finite number}

test table-short {a prediction without its value fails} -body {
    hydsize::compare::table [list {row vref figure op.vref_mv corner tt at {temp 27} unit mV}] {}
} -returnCodes error -match glob -result {a prediction has no value: *}

test table-netlist {an unknown netlist fails} -body {
    hydsize::compare::table {} {} layout
} -returnCodes error -result {netlist 'layout' is neither schematic nor extracted}

test goal-zero {with nothing simulated, any error misses a percentage goal} -body {
    list [hydsize::compare::goal vref 0.5 {}] [hydsize::compare::goal vref 0 {}] [hydsize::compare::goal drift 5.1 {}]
} -result {over {} over}

test goal-none {rows without a goal are never over} -body {
    list [hydsize::compare::goal psrr_1k 100 100] [hydsize::compare::goal startup 100 {}]
} -result {{} {}}

# REPORT
test largest-first {the larger |error| wins when it comes first} -body {
    set worst [hydsize::compare::largest [list [result vref slow {temp 27} -5] [result vref tt {temp 27} 3]]]
    list [dict get $worst corner] [dict get $worst error]
} -result {slow -5}

test largest-second {the larger |error| wins when it comes second} -body {
    set worst [hydsize::compare::largest [list [result vref tt {temp 27} 3] [result vref slow {temp 27} -5]]]
    list [dict get $worst corner] [dict get $worst error]
} -result {slow -5}

test largest-missing {a missing value is passed over} -body {
    set absent [dict replace [result vref tt {temp 27} 0] simulated missing error {}]
    dict get [hydsize::compare::largest [list $absent [result vref slow {temp 100} 2]]] corner
} -result slow

test report-summary {the summary names each row's largest error and its goal misses} -body {
    hydsize::compare::report [hydsize::compare::table $predictions [hydsize::compare::values $good $spec]]
} -match regexp -output {.*\nvref: largest \|error\| 10\.1 mV at slow 27 C, 2 of 4 over the goal \(\|percent\| > 1\)\ndrift: largest \|error\| 5\.1 ppm/C at tt, 1 of 2 over the goal \(\|error\| > 5 ppm/C\)\n.*startup: largest \|error\| 1 us at tt 27 C tramp=1e-6, no goal\n$} -result 0

test report-orders {the summary picks the larger error in both orders} -body {
    set first [list [result vref tt {temp 27} 3] [result vref slow {temp 27} -5]]
    set second [lreverse $first]
    hydsize::compare::report $first
    hydsize::compare::report $second
} -match regexp -output {.*largest \|error\| -5 mV at slow 27 C.*largest \|error\| -5 mV at slow 27 C.*} -result 0

test report-line {a table line shows the point and its figures} -body {
    hydsize::compare::report [lrange [hydsize::compare::table $predictions [hydsize::compare::values $good $spec]] 0 0]
} -match regexp -output {\nvref +tt +27 C +800 +809 +9 +1\.11 +over\n} -result 0

test report-undefined {a zero simulated value prints its percent as undefined} -body {
    hydsize::compare::report [lrange [hydsize::compare::table $predictions [hydsize::compare::values $good $spec]] 11 11]
} -match regexp -output {\nstartup +tt +27 C tramp=100e-6 +0\.5 +0 +-0\.5 +undefined\n} -result 0

test report-missing {a missing figure prints as missing and counts} -body {
    set extra {row vref figure op.vref_mv corner slow at {temp -40} value 800 unit mV}
    hydsize::compare::report [hydsize::compare::table [list $extra] [hydsize::compare::values $good $spec]]
} -match regexp -output {\nvref +slow +-40 C +800 +missing +missing +missing *\n\nvref: no simulated value, all 1 missing\n1 predicted figures have no simulated value\n} -result 1

# SIMULATE
# A stand-in for signoff on PATH, told what to do by FAKE_MODE.
set fake [file join $folder fake]
file mkdir $fake
set handle [open [file join $fake signoff] w]
puts $handle {#!/bin/sh
echo "$@" > "$FAKE_ARGS"
folder="build/signoff/small.sim.$3/spec"
case "$FAKE_MODE" in
fail) echo "row vref, missed: 830 mV (at most 820)"; exit 1 ;;
missed) mkdir -p "$folder"; cp "$FAKE_VALUES" "$folder/values.csv"; echo "row vref, missed: 830 mV (at most 820)"; exit 1 ;;
broken) mkdir -p "$folder"; cp "$FAKE_VALUES" "$folder/values.csv"; echo "SIGNOFF ERROR"; exit 2 ;;
none) echo "Not a sign-off."; exit 0 ;;
elsewhere) mkdir -p "$folder"; cp "$FAKE_VALUES" "$folder/values.csv"; echo "runs in build/signoff/other/spec"; exit 0 ;;
good) mkdir -p "$folder"; cp "$FAKE_VALUES" "$folder/values.csv"; echo "Not a sign-off. Schematic of bgr; runs in $folder"; exit 0 ;;
esac
exit 3}
close $handle
file attributes [file join $fake signoff] -permissions 0755

proc faked {mode script} {
    set saved $::env(PATH)
    set ::env(PATH) $::fake:$saved
    set ::env(FAKE_MODE) $mode
    set ::env(FAKE_ARGS) [file join $::folder args]
    set ::env(FAKE_VALUES) $::good
    try {
        quiet {uplevel 1 $script}
    } finally {
        set ::env(PATH) $saved
        unset ::env(FAKE_MODE) ::env(FAKE_ARGS) ::env(FAKE_VALUES)
    }
}

proc last_args {} {
    set handle [open [file join $::folder args] r]
    set text [string trim [read $handle]]
    close $handle
    return $text
}

set project [file join $folder project]

test simulate-good {each bench is run in turn and its values.csv returned} -body {
    file delete -force $project
    file mkdir $project
    set paths [faked good {hydsize::compare::simulate $project small.toml {op tempco} schematic}]
    list [lmap path $paths {string range $path [string length $project/] end}] [last_args]
} -result [list {build/signoff/small.sim.op/spec/values.csv build/signoff/small.sim.tempco/spec/values.csv} \
    "sim $project/small.toml tempco --samples 0 -j 3 --schematic"]

test simulate-extracted {the extracted netlist runs without --schematic} -body {
    faked good {hydsize::compare::simulate $project small.toml op extracted}
    last_args
} -result "sim $project/small.toml op --samples 0 -j 3"

test simulate-missed {a row outside its limits still gives its values} -body {
    set paths [faked missed {hydsize::compare::simulate $project small.toml op schematic}]
    lmap path $paths {string range $path [string length $project/] end}
} -result {build/signoff/small.sim.op/spec/values.csv}

test simulate-broken {an exit other than 1 fails even with values written} -body {
    faked broken {hydsize::compare::simulate $project small.toml op schematic}
} -returnCodes error -result "signoff sim op exited 2:\nSIGNOFF ERROR"

test simulate-fail {a non-zero exit with no values fails with signoff's words} -body {
    faked fail {hydsize::compare::simulate $project small.toml op schematic}
} -returnCodes error -result "signoff sim op exited 1:\nrow vref, missed: 830 mV (at most 820)"

test simulate-stale {an old values.csv is removed first, so a run that writes none fails} -body {
    set stale [file join $project build signoff small.sim.op spec values.csv]
    file mkdir [file dirname $stale]
    file copy -force $good $stale
    list [catch {faked none {hydsize::compare::simulate $project small.toml op schematic}} message] \
        $message [file exists $stale]
} -result [list 1 "signoff sim op left no [file join $project build signoff small.sim.op spec values.csv]" 0]

test simulate-elsewhere {a run in another folder than expected fails} -body {
    faked elsewhere {hydsize::compare::simulate $project small.toml op schematic}
} -returnCodes error -result "signoff sim op ran in build/signoff/other/spec, not in [file join $project build signoff small.sim.op spec]"

test simulate-netlist {an unknown netlist fails before any run} -body {
    hydsize::compare::simulate $project small.toml op layout
} -returnCodes error -result {netlist 'layout' is neither schematic nor extracted}

test simulate-real-config {signoff itself refuses a config that is not there} -body {
    set stale [file join $project build signoff nothere.sim.op spec values.csv]
    file mkdir [file dirname $stale]
    file copy -force $good $stale
    list [catch {quiet {hydsize::compare::simulate $project nothere.toml op schematic}} message] \
        [string match "signoff sim op exited 2:*SIGNOFF ERROR*nothere.toml*" $message] [file exists $stale]
} -result {1 1 0}

test output-name {the output folder takes the config's name, or its file name} -body {
    set named [file join $folder named.toml]
    set handle [open $named w]
    puts $handle "kind = \"analog\"\nname = \"chip\"\n\n\[library\]\nname = \"not this\""
    close $handle
    list [hydsize::compare::output_name $named] [hydsize::compare::output_name [file join $folder signoff.toml]] \
        [hydsize::compare::output_name [file join $root signoff bgr.toml]]
} -result {chip main bgr}

proc config {name text} {
    set path [file join $::folder $name.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test output-name-comment {a commented name is passed over, before or after the real one} -body {
    list [hydsize::compare::output_name [config after "name = \"chip\"\n# name = \"old\"\n\n\[library\]\n"]] \
        [hydsize::compare::output_name [config before "# name = \"old\"\nname = \"chip\"\n\n\[library\]\n"]] \
        [hydsize::compare::output_name [config unnamed "kind = \"analog\"\n  # name = \"old\"\n\[library\]\nname = \"not this\"\n"]]
} -result {chip chip unnamed}

test output-name-literal {a name in a literal string is taken as signoff takes it} -body {
    list [hydsize::compare::output_name [config literal "name = 'chip'\n\[library\]\n"]] \
        [hydsize::compare::output_name [config tight "name=\"chip\" # the block\n"]]
} -result {chip chip}

test output-name-key {a key that ends in name is not the name} -body {
    hydsize::compare::output_name [config keyed "cell_name = \"old\"\n\[library\]\n"]
} -result keyed

# COMMAND LINE
test cli-netlist {compare refuses an unknown netlist} -body {
    hydsize::dispatch $root {compare --netlist layout}
} -returnCodes error -result {--netlist is schematic or extracted, not 'layout'}

test cli-stray {compare takes no bare file} -body {
    hydsize::dispatch $root {compare values.csv}
} -returnCodes error -result {compare takes no file: values.csv}

test cli-option {compare refuses an unknown option} -body {
    hydsize::dispatch $root {compare --bench op}
} -returnCodes error -result {unknown option --bench}

# compare_limits.toml holds the tt corner at 27 C alone, so seven figures are
# predicted. values_no_drift.csv is values_complete.csv without the drift line.
test cli-missing {a predicted figure with no simulated value fails the compare} -body {
    quiet {hydsize::dispatch $root [list compare --limits [file join $cases compare_limits.toml] \
        --values [case no_drift]]}
} -returnCodes error -result {1 predicted figures have no simulated value}

test cli-complete {with every predicted figure simulated the compare passes} -body {
    quiet {hydsize::dispatch $root [list compare --limits [file join $cases compare_limits.toml] \
        --values [case complete]]}
    concat passed
} -result passed

test cli-usage {usage names compare} -body {
    string match {*hydsize compare ?--config FILE? ?--limits FILE? ?--netlist schematic|extracted? ?--values FILE\[,FILE...\]?*} [hydsize::usage]
} -result 1

cleanupTests
