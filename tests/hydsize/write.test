source [file join [file dirname [info script]] common.tcl]

set folder [scratch write]

proc sizing_file {name edits} {
    set handle [open [file join $::root design bgr sizing.tcl] r]
    set text [read $handle]
    close $handle
    set path [file join $::folder $name.tcl]
    set handle [open $path w]
    puts $handle $text
    puts $handle $edits
    close $handle
    return $path
}

proc instances {path prefix} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    llength [regexp -all -inline "name=$prefix\[0-9\]*\\s" $text]
}

test write-counts {the schematics hold every unit and device the sizing asks for} -body {
    set sizing [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]
    hydsize::write::cells [file join $root design bgr sizing.tcl] $folder
    set r [file join $folder bgr_r.sch]
    set q [file join $folder bgr_q.sch]
    list [expr {[instances $r R1_] == [dict get $sizing r1_units]}] \
         [expr {[instances $r ROUT_] == [dict get $sizing rout_units]}] \
         [expr {[instances $r RD] == [llength [lsearch -all [join [dict get $sizing r_pattern]] d]]}] \
         [instances $q Q1] [instances $q Q2_] [instances $q QD]
} -result {1 1 1 1 24 24}

test write-missing {a sizing file without a key is refused} -body {
    hydsize::write::load_sizing [sizing_file missing {unset sizing(unit_l)}]
} -returnCodes error -match glob -result {*sizing(unit_l) is missing}

test write-count-mismatch {a pattern that does not hold the counts is refused} -body {
    hydsize::write::cells [sizing_file mismatch {set sizing(r1_units) 26}] $folder
} -returnCodes error -match glob -result {pattern places 24 units of r1, sizing asks for 26}

test write-q-side {an array that cannot hold Q1 and N is refused} -body {
    hydsize::write::cells [sizing_file side {set sizing(q_side) 3}] $folder
} -returnCodes error -match glob -result {a 3 x 3 array cannot hold Q1 and N = 24}

test write-length {a unit length that is not positive is refused} -body {
    hydsize::write::load_sizing [sizing_file length {set sizing(unit_l) 0}]
} -returnCodes error -match glob -result {*not a finite positive number}

cleanupTests
