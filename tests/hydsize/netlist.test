source [file join [file dirname [info script]] common.tcl]

# The suite can run under 'make test'. The scratch make must not take the
# outer make's flags and jobserver, so they are dropped here.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {unset -nocomplain ::env($name)}

set folder [scratch netlist]
set sizing [file join $root design bgr sizing.tcl]

# Small arrays for the netlists in tests/cases: 3 x 3 npn13G2 and 4 rppd
set small [file join $folder small.tcl]
set handle [open $small w]
puts $handle "set sizing(q_side) 1\nset sizing(r_pattern) {{d r1 rout d}}"
close $handle

proc case {name} {
    file join $::cases netlist_$name.spice
}

# SCRATCH COPY OF THE BUILD
proc files {folder} {
    set found [glob -nocomplain -directory $folder -types f *]
    foreach sub [glob -nocomplain -directory $folder -types d *] {
        lappend found {*}[files $sub]
    }
    return $found
}

# Every copied file gets the same mtime, older than anything a test writes
# later, so make takes the schematics and the sizing as they are.
proc tree {name} {
    set copy [scratch $name]
    foreach part {Makefile bin hydsize design targets benches signoff} {
        file copy [file join $::root $part] $copy
    }
    set ::base [expr {[clock seconds] - 100}]
    foreach path [files $copy] {file mtime $path $::base}
    return $copy
}

proc run_make {copy target} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {set pdk $::env(PDK_ROOT)}
    set status [catch {exec make -C $copy $target PDK_ROOT=$pdk 2>@1} output]
    list $status $output
}

# A good bgr_q netlist built in the copy, then made older than the schematic
# that replaces it.
proc stale {copy} {
    lassign [run_make $copy build/netlist/bgr_q.spice] status output
    if {$status} {error "the committed bgr_q.sch did not build in $copy:\n$output"}
    file mtime [file join $copy build netlist bgr_q.spice] $::base
}

proc garble {copy text} {
    set path [file join $copy design bgr bgr_q.sch]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    file mtime $path [expr {$::base + 50}]
}

proc schematic {} {
    set handle [open [file join $::root design bgr bgr_q.sch] r]
    set text [read $handle]
    close $handle
    return $text
}

proc outcome {copy status output} {
    list [expr {$status != 0}] \
         [lsearch -inline -glob [split $output \n] {hydsize: *}] \
         [file exists [file join $copy build netlist bgr_q.spice]]
}

# NETLISTS OF THE COMMITTED SCHEMATICS
set values [hydsize::read_array $sizing sizing]
set devices [expr {([dict get $values q_side] + 2) ** 2}]
set units 0
foreach row [dict get $values r_pattern] {incr units [llength $row]}

test netlist-built {the committed schematics netlist through the rule and hold what the sizing asks} -body {
    set copy [tree netlist-built]
    lassign [run_make $copy netlist] status output
    if {$status} {error $output}
    concat [hydsize::netlist::check bgr_q [file join $copy build netlist bgr_q.spice] $sizing] \
           [hydsize::netlist::check bgr_r [file join $copy build netlist bgr_r.spice] $sizing]
} -result [list npn13G2 $devices rppd $units]

test netlist-small {a hand-written netlist that matches the sizing passes} -body {
    hydsize::netlist::check bgr_r [case good_r] $small
} -result {rppd 4}

# NETLISTS THAT MUST FAIL
test netlist-short {one device short} -body {
    hydsize::netlist::check bgr_q [case short] $small
} -returnCodes error -match glob -result {*netlist_short.spice: .subckt bgr_q holds 8 npn13G2, * asks for 9}

test netlist-extra {one device extra} -body {
    hydsize::netlist::check bgr_q [case extra] $small
} -returnCodes error -match glob -result {*netlist_extra.spice: .subckt bgr_q holds 10 npn13G2, * asks for 9}

test netlist-foreign {a device that is not the cell's kit model} -body {
    hydsize::netlist::check bgr_r [case foreign] $small
} -returnCodes error -match glob -result {*netlist_foreign.spice line 6: XM1 is a sg13_lv_nmos, but bgr_r holds only rppd}

test netlist-missing-symbol {a symbol xschem did not find} -body {
    hydsize::netlist::check bgr_q [case missing_symbol] $small
} -returnCodes error -match glob -result {*netlist_missing_symbol.spice line 4: xschem found no symbol (QD1 - nosuch IS MISSING)}

test netlist-empty {a .subckt without devices} -body {
    hydsize::netlist::check bgr_q [case empty] $small
} -returnCodes error -match glob -result {*netlist_empty.spice: .subckt bgr_q is empty}

test netlist-no-subckt {the cell's .subckt commented out, as xschem writes without top_is_subckt} -body {
    hydsize::netlist::check bgr_q [case no_subckt] $small
} -returnCodes error -match glob -result {*netlist_no_subckt.spice: no .subckt bgr_q}

test netlist-no-file {a netlist that is not there} -body {
    hydsize::netlist::check bgr_q [case nosuch] $small
} -returnCodes error -match glob -result {*netlist_nosuch.spice: no netlist}

test netlist-unknown-cell {a cell the check does not know} -body {
    hydsize::netlist::check bgr_x [case good_r] $small
} -returnCodes error -result {cell bgr_x is not one the netlist check knows (known: bgr_q bgr_r)}

test netlist-missing-key {a sizing without the key the count needs} -body {
    set path [file join $folder no_pattern.tcl]
    set handle [open $path w]
    puts $handle "set sizing(q_side) 1"
    close $handle
    hydsize::netlist::check bgr_r [case good_r] $path
} -returnCodes error -match glob -result {*no_pattern.tcl: sizing(r_pattern) is missing}

# SCHEMATICS THAT MUST FAIL IN THE MAKEFILE RULE
# Cut in its first instance line, the schematic still netlists with status 0,
# and xschem writes '.subckt bgr_q' with no port and no device.
# Since the block's symbols joined the library path, xschem itself stops on
# this schematic; before, it ended with status 0 and the sizing check caught
# the empty cell. Either way the rule must fail and leave no netlist.
test netlist-make-garbled {a truncated schematic fails the rule and leaves no netlist} -body {
    set copy [tree netlist-garbled]
    stale $copy
    set text [schematic]
    garble $copy [string range $text 0 [expr {[string first "\nC \{" $text] + 12}]]
    outcome $copy {*}[run_make $copy build/netlist/bgr_q.spice]
} -match regexp -result {^1 (\{hydsize: build/netlist/bgr_q.spice: .subckt bgr_q is empty\}|\{\}) 0$}

# With one symbol that the kit lacks, xschem netlists every other device,
# writes the comment '*  QD1 -  nosuch  IS MISSING !!!!' in place of QD1 and
# ends with status 0.
test netlist-make-missing-symbol {a symbol the kit lacks fails the rule and leaves no netlist} -body {
    set copy [tree netlist-missing]
    stale $copy
    garble $copy [regsub {sg13g2_pr/npn13G2\.sym} [schematic] sg13g2_pr/nosuch.sym]
    outcome $copy {*}[run_make $copy build/netlist/bgr_q.spice]
} -match glob -result {1 {hydsize: build/netlist/bgr_q.spice line 4: xschem found no symbol (QD1 - nosuch IS MISSING)} 0}

cleanupTests
