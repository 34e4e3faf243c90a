source [file join [file dirname [info script]] common.tcl]

set folder [scratch block]

proc core {args} {
    dict merge [dict create branch 2.0e-6 alpha 0.6 unit_ohm 4735.7 ic1 0.74e-6] $args
}

proc write_sizing {name edits} {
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

# SIZES FROM THE BUDGET
test block-units {the mirror takes five units a core branch and three for the output} -body {
    set sizes [hydsize::block::size [core]]
    list [dict get $sizes mirror_units] [dict get $sizes output_units] \
        [lindex [dict get $sizes mos xm1] 2] [lindex [dict get $sizes mos xc3] 2]
} -result {5 3 5 3}

# Eq. 3.52 by hand: 1.5 x 25.852 mV x ln 4 / 0.142 uA = 378.6 kohm, 79.9 units
test block-bias-resistor {the bias resistor follows Eq. 3.52} -body {
    dict get [hydsize::block::size [core]] rb_units
} -result 80

# by hand: 25.852 mV x ln(0.74 / 0.12) / 0.12 uA = 391.9 kohm, 82.8 units
test block-sensor-resistor {the release sensor's emitter resistor} -body {
    dict get [hydsize::block::size [core]] re_units
} -result 83

test block-small-branch {a branch below one mirror unit is refused} -body {
    hydsize::block::size [core branch 0.19e-6]
} -returnCodes error -match glob -result {*no whole mirror unit*}

test block-one-unit {a branch of just over half a unit still makes one} -body {
    dict get [hydsize::block::size [core branch 0.21e-6 alpha 1.0]] mirror_units
} -result 1

test block-sensor-above-q1 {Q1 at or below the sensor current is refused} -body {
    hydsize::block::size [core ic1 0.12e-6]
} -returnCodes error -match glob -result {*no more than the release sensor*}

test block-garbled {a non-numeric branch current is refused by the input check} -body {
    hydsize::block::size [core branch 2.0x]
} -returnCodes error -result {branch came out as 2.0x, not a finite positive number}

test block-zero-alpha {a zero alpha is refused by the input check} -body {
    hydsize::block::size [core alpha 0]
} -returnCodes error -result {alpha came out as 0, not a finite positive number}

test block-negative-unit {a negative unit resistor is refused by the input check} -body {
    hydsize::block::size [core unit_ohm -4735.7]
} -returnCodes error -result {unit_ohm came out as -4735.7, not a finite positive number}

test block-nan-ic1 {a NaN Q1 current is refused by the input check} -body {
    hydsize::block::size [core ic1 NaN]
} -returnCodes error -result {ic1 came out as NaN, not a finite positive number}

test block-missing {a core solution without alpha is refused} -body {
    hydsize::block::size [dict remove [core] alpha]
} -returnCodes error -result {the core solution has no alpha}

# SCHEMATIC OF THE BLOCK
test block-write {the block schematic holds every device of the table with its size} -body {
    hydsize::write::cells [file join $root design bgr sizing.tcl] $folder
    set handle [open [file join $folder bgr.sch] r]
    set text [read $handle]
    close $handle
    list [regexp -all {sg13_lv_pmos.sym} $text] [regexp -all {sg13_lv_nmos.sym} $text] \
        [regexp -all {rppd.sym} $text] [regexp {name=M1 l=16u w=8u ng=1 m=5 } $text] \
        [regexp {name=MC3 l=1u w=5u ng=1 m=3 } $text]
} -result {30 28 163 1 1}

test block-write-missing {a sizing without device sizes is refused} -body {
    hydsize::write::cells [write_sizing nomos {unset sizing(mos)}] $folder
} -returnCodes error -match glob -result {*sizing(mos) is missing*}

test block-write-bad-size {a device size that is not three numbers is refused} -body {
    hydsize::write::cells [write_sizing badsize {dict set sizing(mos) xa1 {20 4}}] $folder
} -returnCodes error -match glob -result {*not width, length and count}

test block-write-zero {a zero width is refused} -body {
    hydsize::write::cells [write_sizing zero {dict set sizing(mos) xa1 {0 4 1}}] $folder
} -returnCodes error -result {xa1 size came out as 0, not a finite positive number}

test block-write-garbled {a length that is not a number is refused} -body {
    hydsize::write::cells [write_sizing garbled {dict set sizing(mos) xa1 {20 4x 1}}] $folder
} -returnCodes error -result {xa1 size came out as 4x, not a finite positive number}

# NETLIST OF THE BLOCK
test block-netlist {the built block netlist holds what the sizing asks} -body {
    dict get [hydsize::netlist::check bgr [file join $root build netlist bgr.spice] \
        [file join $root design bgr sizing.tcl]] rppd
} -result 163

test block-netlist-short {a block netlist one device short is refused} -body {
    set handle [open [file join $root build netlist bgr.spice] r]
    set text [read $handle]
    close $handle
    regsub {\nXMA1 [^\n]*} $text {} text
    set path [file join $folder short.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    hydsize::netlist::check bgr $path [file join $root design bgr sizing.tcl]
} -returnCodes error -match glob -result {*holds 27 sg13_lv_nmos*asks for 28}

# BENCH PARAMETER BLOCKS
proc deck {name text} {
    file mkdir [file join $::folder $name]
    set handle [open [file join $::folder $name a.sp] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $::folder $name]
}

test block-benches {the nodesets are written from the prediction and the deck's .params stay} -body {
    set benches [deck benches "title\n* PARAMETERS\n.param vdd=1.2\n.nodeset v(vref)=0.5\n* END PARAMETERS\nxdut vdd vss vref bgr\n"]
    hydsize::write::benches [file join $root design bgr sizing.tcl] $benches
    set handle [open [file join $benches a.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set sizing [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]
    list [lindex $lines 2] [expr {[lsearch -exact $lines [format ".nodeset v(vref)=%.4f" [dict get $sizing op_vref]]] > 0}] \
        [lsearch -exact $lines ".nodeset v(vref)=0.5"] [lsearch -exact $lines ".nodeset v(xdut.pg)=\{vdd-0.47\}"] \
        [lindex $lines end-1]
} -result {{.param vdd=1.2} 1 -1 6 {xdut vdd vss vref bgr}}

test block-benches-no-block {a deck without a parameter block is refused} -body {
    hydsize::write::benches [file join $root design bgr sizing.tcl] [deck noblock "title\nxdut vdd vss vref bgr\n"]
} -returnCodes error -match glob -result {*no '\* PARAMETERS' block}

test block-benches-nothing-written {a deck without a block stops the write before any deck changes} -body {
    set benches [deck mixed "title\n* PARAMETERS\n.nodeset v(vref)=0.5\n* END PARAMETERS\n"]
    set handle [open [file join $benches b.sp] w]
    puts -nonewline $handle "title\nxdut vdd vss vref bgr\n"
    close $handle
    catch {hydsize::write::benches [file join $root design bgr sizing.tcl] $benches} message
    set handle [open [file join $benches a.sp] r]
    set text [read $handle]
    close $handle
    list [string match {*b.sp: no '\* PARAMETERS' block} $message] $text
} -result [list 1 "title\n* PARAMETERS\n.nodeset v(vref)=0.5\n* END PARAMETERS\n"]

test block-benches-none {a folder with no deck is refused} -body {
    file mkdir [file join $folder empty]
    hydsize::write::benches [file join $root design bgr sizing.tcl] [file join $folder empty]
} -returnCodes error -match glob -result {*holds no bench deck}

test block-benches-no-prediction {a sizing without the predicted operating point is refused} -body {
    hydsize::write::benches [write_sizing noop {unset sizing(op_vref)}] [file join $folder benches]
} -returnCodes error -match glob -result {*sizing(op_vref) is missing*}

test block-netlist-missing {a missing block netlist is refused} -body {
    hydsize::netlist::check bgr [file join $folder none.spice] [file join $root design bgr sizing.tcl]
} -returnCodes error -match glob -result {*no netlist}

cleanupTests
