source [file join [file dirname [info script]] common.tcl]

set folder [scratch targets]
set good [file join $cases good.targets]

test read-good {the good table reads} -body {
    dict get [hydsize::targets::read $good] vref
} -result 800.0

# RANGE LIMITS
# Each limit of the schema, and a value 0.001 past it. An open bound also
# refuses the bound itself.
set index 0
dict for {name spec} [hydsize::targets::schema] {
    lassign $spec unit low high
    foreach {bound side} [list $low low $high high] {
        set value [string trim $bound {([])}]
        set past [expr {$side eq "low" ? $value - 0.001 : $value + 0.001}]
        set cases_here [list [format %.3f $past]]
        if {[string match {(*} $bound] || [string match {*)} $bound]} {
            lappend cases_here [format %.3f $value]
        }
        foreach text $cases_here {
            incr index
            set path [table $folder limit$index [list $name $text $unit]]
            test limit-$name-$side-$text "$name = $text is refused" -body {
                hydsize::targets::read $path
            } -returnCodes error -match glob -result "$path:*: $name = * is * its range *"
        }
    }
}

# ACCEPTED AT EACH LIMIT
# A closed bound itself, or a value 0.001 inside an open one, must read back.
# tmin at 125 C and tmax at -40 C can only come with the other at the same
# value, so there the range passes and the tmin-below-tmax rule stops it.
set partners {
    tmin,high       {tmax 125 C}
    tmax,low        {tmin -40 C}
    unit_l_min,high {unit_l_max 100 um}
    unit_l_max,low  {unit_l_min 0.5 um}
}
dict for {name spec} [hydsize::targets::schema] {
    lassign $spec unit low high
    foreach {bound side} [list $low low $high high] {
        set value [string trim $bound {([])}]
        if {[string match {(*} $bound]} {set value [format %.3f [expr {$value + 0.001}]]}
        if {[string match {*)} $bound]} {set value [format %.3f [expr {$value - 0.001}]]}
        set rows [list [list $name $value $unit]]
        if {[dict exists $partners $name,$side]} {lappend rows [dict get $partners $name,$side]}
        incr index
        set path [table $folder accept$index {*}$rows]
        if {"$name,$side" in {tmin,high tmax,low}} {
            test accept-$name-$side-$value "$name = $value passes its range" -body {
                hydsize::targets::read $path
            } -returnCodes error -match glob -result "$path:*: tmin $value.0 is not below tmax $value.0"
        } else {
            test accept-$name-$side-$value "$name = $value is accepted" -body {
                expr {[dict get [hydsize::targets::read $path] $name] == $value}
            } -result 1
        }
    }
}

# GARBLED NUMBERS
foreach text {Inf NaN 1e400 0x10 010 .5 1,5} {
    set path [table $folder garbled-$text [list vref $text mV]]
    test garbled-$text "'$text' is refused with its message" -body {
        hydsize::targets::read $path
    } -returnCodes error -result "$path:2: target 'vref': '$text' is not a plain decimal number"
}

test huge {a plain decimal too large for a double is refused} -body {
    hydsize::targets::read [table $folder huge [list vref 1[string repeat 0 400] mV]]
} -returnCodes error -match glob -result {*is too large}

test zero-alpha {a zero alpha, which would divide, is refused} -body {
    hydsize::targets::read [table $folder alpha0 {alpha 0 ratio}]
} -returnCodes error -match glob -result {*alpha = 0.0 is below its range (0, 1]}

test zero-current {a zero branch current, which would divide, is refused} -body {
    hydsize::targets::read [table $folder current0 {i_branch 0.0 uA}]
} -returnCodes error -match glob -result {*i_branch = 0.0 is below its range (0, 5]}

# ROWS
test missing-row {a missing row is refused} -body {
    hydsize::targets::read [table $folder missing {alpha}]
} -returnCodes error -match glob -result {*: target 'alpha' is missing}

test repeated-row {a repeated row is refused with both lines} -body {
    set path [file join $folder repeated.targets]
    file copy -force $good $path
    set handle [open $path a]
    puts $handle "vref 810 mV"
    close $handle
    hydsize::targets::read $path
} -returnCodes error -match glob -result {*: target 'vref' repeats line 2}

test wrong-unit {a row in the wrong unit is refused} -body {
    hydsize::targets::read [table $folder unit {vref 0.8 V}]
} -returnCodes error -match glob -result {*:2: target 'vref' is in mV, not 'V'}

test unknown-row {an unknown name is refused} -body {
    set path [file join $folder unknown.targets]
    file copy -force $good $path
    set handle [open $path a]
    puts $handle "gain 80 dB"
    close $handle
    hydsize::targets::read $path
} -returnCodes error -match glob -result {*: unknown target 'gain'}

test short-row {a row without its unit is refused} -body {
    hydsize::targets::read [table $folder short {vref 800}]
} -returnCodes error -match glob -result {*:2: a row is 'name value unit', not 'vref 800'}

test tmin-tmax {tmin not below tmax is refused} -body {
    hydsize::targets::read [table $folder equal {tmin 100 C}]
} -returnCodes error -match glob -result {*: tmin 100.0 is not below tmax 100.0}

test unit-bounds {unit_l_min above unit_l_max is refused} -body {
    hydsize::targets::read [table $folder lengths {unit_l_min 40 um}]
} -returnCodes error -match glob -result {*: unit_l_min is above unit_l_max}

test no-file {a missing table is refused} -body {
    hydsize::targets::read [file join $folder none.targets]
} -returnCodes error -match glob -result {*: cannot read the target table}

# COMMAND LINE
test nothing-written {a bad table writes no sizing file} -body {
    set out [file join $folder sizing.tcl]
    set status [catch {exec [info nameofexecutable] [file join $root bin hydsize] size \
        [table $folder bad {vref Inf mV}] --out $out} message]
    list $status [file exists $out] [string match {*is not a plain decimal number*} $message]
} -result {1 0 1}

test no-kit {a kit that is not on this machine is refused} -body {
    set out [file join $folder sizing.tcl]
    set status [catch {exec [info nameofexecutable] [file join $root bin hydsize] size \
        $good --kit nokit --out $out} message]
    list $status [file exists $out] [string match {*kit nokit*} $message]
} -result {1 0 1}

test no-kit-characterise {characterising a kit that is not on this machine is refused} -body {
    set out [file join $folder tech.tcl]
    set status [catch {exec [info nameofexecutable] [file join $root bin hydsize] characterise \
        --kit nokit --out $out --work $folder} message]
    list $status [file exists $out] [string match {*kit nokit*} $message]
} -result {1 0 1}

cleanupTests
