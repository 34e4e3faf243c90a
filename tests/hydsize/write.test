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

# BENCH PARAMETERS
proc deck {folder name body} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $body
    close $handle
    return $path
}

proc nodesets {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    llength [regexp -all -inline -line {^\.nodeset} $text]
}

set block "* PARAMETERS\n.param vdd=1.2\n.nodeset v(vref)=0.7\n* END PARAMETERS\n"

test write-benches-uic {a deck with a uic transient gets no nodesets, one without gets them all} -body {
    set benches [scratch write_uic]
    set op [deck $benches op "bgr op\n\n$block\n.control\nop\n.endc\n.end\n"]
    set plain [deck $benches plain "bgr tran\n\n$block\n.control\ntran 1u 10u\n.endc\n.end\n"]
    set start [deck $benches start "bgr start\n\n$block\n.control\nop\nTRAN 1u 10u 0 1u UIC\n.endc\n.end\n"]
    hydsize::write::benches [file join $root design bgr sizing.tcl] $benches
    set handle [open $start r]
    set text [read $handle]
    close $handle
    list [nodesets $op] [nodesets $plain] [nodesets $start] [string match "*\n.param vdd=1.2\n* END PARAMETERS\n*" $text]
} -result {12 12 0 1}

test write-benches-dot-tran {a .tran card whose uic stands on a continuation line counts} -body {
    set benches [scratch write_dot]
    set start [deck $benches start "bgr start\n\n$block\n.tran 1u 10u\n+ 0 1u uic\n.end\n"]
    hydsize::write::benches [file join $root design bgr sizing.tcl] $benches
    nodesets $start
} -result 0

test write-benches-comment {uic in a comment or a tran without it leaves the nodesets in} -body {
    set benches [scratch write_comment]
    set start [deck $benches start "bgr start\n\n$block\n* tran 1u 10u uic\n.control\ntran 1u 10u\necho uic\n.endc\n.end\n"]
    hydsize::write::benches [file join $root design bgr sizing.tcl] $benches
    nodesets $start
} -result 12

test write-benches-stray {a uic deck with a nodeset outside its parameter block is refused, and no deck is written} -body {
    set benches [scratch write_stray]
    set op [deck $benches a_op "bgr op\n\n$block\n.control\nop\n.endc\n.end\n"]
    deck $benches start "bgr start\n\n$block\n.nodeset v(vref)=0.8\n.control\ntran 1u 10u uic\n.endc\n.end\n"
    list [catch {hydsize::write::benches [file join $root design bgr sizing.tcl] $benches} message] \
         [string match "*start.sp: runs a uic transient and holds '.nodeset v(vref)=0.8' outside its parameter block" $message] \
         [nodesets $op]
} -result {1 1 1}

test write-benches-no-block {a deck without a parameter block is refused} -body {
    set benches [scratch write_block]
    deck $benches start "bgr start\n\n.param vdd=1.2\n.control\ntran 1u 10u uic\n.endc\n.end\n"
    hydsize::write::benches [file join $root design bgr sizing.tcl] $benches
} -returnCodes error -match glob -result {*start.sp: no '\* PARAMETERS' block}

cleanupTests
