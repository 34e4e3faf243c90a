source [file join [file dirname [info script]] common.tcl]

# The suite can run under 'make test'. The scratch make must not take the
# outer make's flags and jobserver, so they are dropped here.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {unset -nocomplain ::env($name)}

set folder [scratch netlist]
set sizing [file join $root design bgr sizing.tcl]

# Small arrays for the netlists in tests/cases: 3 x 3 npn13G2 and 4 rppd
set small [file join $folder small.tcl]
set handle [open $small w]
puts $handle "set sizing(q_side) 1\nset sizing(r_pattern) {{d r1 rout d}}\nset sizing(unit_w) 0.5\nset sizing(unit_l) 9.05"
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
    set counts {}
    foreach cell {bgr_q bgr_r bgr_mirror bgr_ea bgr_bias bgr_start bgr} {
        lappend counts [hydsize::netlist::check $cell [file join $copy build netlist $cell.spice] $sizing]
    }
    set counts
} -result [list [list npn13G2 $devices] [list rppd $units] {sg13_lv_pmos 12 sg13_lv_nmos 6} \
    {sg13_lv_nmos 9 sg13_lv_pmos 6} {sg13_lv_pmos 2 sg13_lv_nmos 2 rppd 80} \
    {sg13_lv_pmos 10 sg13_lv_nmos 11 npn13G2 1 rppd 83} \
    {bgr_q 1 bgr_r 1 bgr_bias 1 bgr_start 1 bgr_mirror 1 bgr_ea 1 cap_cmim 2 sg13_lv_pmos 30 sg13_lv_nmos 28 rppd 163 npn13G2 1}]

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
} -returnCodes error -result {cell bgr_x is not one the netlist check knows (known: bgr bgr_q bgr_r bgr_mirror bgr_ea bgr_bias bgr_start)}

test netlist-missing-key {a sizing without the key the count needs} -body {
    set path [file join $folder no_pattern.tcl]
    set handle [open $path w]
    puts $handle "set sizing(q_side) 1"
    close $handle
    hydsize::netlist::check bgr_r [case good_r] $path
} -returnCodes error -match glob -result {*no_pattern.tcl: sizing(r_pattern) is missing}

# NETS AND GEOMETRY
# A copy of a netlist with its text changed by a regsub, which must match.
proc altered {name source pattern replacement} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    if {![regsub -all -line $pattern $text $replacement text]} {error "$pattern is not in $source"}
    set path [file join $::folder $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set block [file join $root build netlist bgr.spice]
testConstraint block [file exists $block]

test netlist-block-size {a block netlist with XM1 at 1/0.5 um and one finger in place of 8/16 um and five} -constraints block -body {
    hydsize::netlist::check bgr [altered xm1 $block {^(XM1 ax pg vdd vdd sg13_lv_pmos) w=8u l=16u ng=1 m=5$} {\1 w=1u l=0.5u ng=1 m=1}] $sizing
} -returnCodes error -match glob -result {*xm1.spice line *: XM1 has w=1u, the sizing asks for 8e-06}

test netlist-block-count {a block netlist with XM1 at five fingers and m=1 keeps its area but not its count} -constraints block -body {
    hydsize::netlist::check bgr [altered xm1_ng $block {^(XM1 ax pg vdd vdd sg13_lv_pmos w=8u l=16u) ng=1 m=5$} {\1 ng=5 m=1}] $sizing
} -returnCodes error -match glob -result {*xm1_ng.spice line *: XM1 has ng=5, the sizing asks for 1}

test netlist-block-rppd {a block netlist whose every rppd unit is 1 um long} -constraints block -body {
    hydsize::netlist::check bgr [altered rppd $block {l=9\.05e-6} {l=1e-6}] $sizing
} -returnCodes error -match glob -result {*rppd.spice line *: XRB_1 has l=1e-6, the sizing asks for 9.05e-06}

test netlist-block-pins {a block netlist whose bgr_q instance lands on the wrong pins} -constraints block -body {
    hydsize::netlist::check bgr [altered pins $block {^xq vy vq2 vss bgr_q$} {xq vy net1 vq2 bgr_q}] $sizing
} -returnCodes error -match glob -result {*pins.spice line *: xq joins 'vy net1 vq2', the device table joins 'vy vq2 vss'}

test netlist-block-swap {a block netlist with the pair's inputs swapped} -constraints block -body {
    hydsize::netlist::check bgr [altered swap $block {^(XMA1 d1) vx (t vss)} {\1 vy \2}] $sizing
} -returnCodes error -match glob -result {*swap.spice line *: XMA1 joins 'd1 vy t vss', the device table joins 'd1 vx t vss'}

test netlist-block-core-cell {the bgr_r that the block netlist carries is checked as well} -constraints block -body {
    hydsize::netlist::check bgr [altered core $block {^(XR1_1 vx r1_1 vss rppd) w=0\.5e-6} {\1 w=1e-6}] $sizing
} -returnCodes error -match glob -result {*core.spice line *: XR1_1 has w=1e-6, the sizing asks for 5e-07}

# CELLS OF THE BLOCK
# In the block netlist and in each cell's own netlist.
proc built {cell} {
    file join $::root build netlist $cell.spice
}
testConstraint cells [expr {[llength [lmap cell {bgr_mirror bgr_ea bgr_bias bgr_start} {
    if {![file exists [built $cell]]} continue
    set cell
}]] == 4}]

test netlist-block-mirror-ports {a block netlist whose bgr_mirror has vx and vy in the other order} -constraints block -body {
    hydsize::netlist::check bgr [altered mirror_ports $block {^(\.subckt bgr_mirror vdd pg pc g) vx vy (vref vss)$} {\1 vy vx \2}] $sizing
} -returnCodes error -match glob -result {*mirror_ports.spice line *: .subckt bgr_mirror has ports 'vdd pg pc g vy vx vref vss', not 'vdd pg pc g vx vy vref vss'}

test netlist-cell-mirror-ports {the netlist of bgr_mirror with vx and vy in the other order} -constraints cells -body {
    hydsize::netlist::check bgr_mirror [altered cell_ports [built bgr_mirror] {^(\.subckt bgr_mirror vdd pg pc g) vx vy (vref vss)$} {\1 vy vx \2}] $sizing
} -returnCodes error -match glob -result {*cell_ports.spice line *: .subckt bgr_mirror has ports 'vdd pg pc g vy vx vref vss', not 'vdd pg pc g vx vy vref vss'}

test netlist-block-moved {a block netlist with XMA1 taken out of bgr_ea and placed at the top of bgr} -constraints block -body {
    set path [altered moved_out $block {^XMA1 [^\n]*\n} {}]
    hydsize::netlist::check bgr [altered moved $path {^(xq vy vq2 vss bgr_q)$} "\\1\nXMA1 d1 vx t vss sg13_lv_nmos w=20u l=4u ng=1 m=1"] $sizing
} -returnCodes error -match glob -result {*moved.spice line 5: 'sg13_lv_nmos' has no place in bgr}

test netlist-block-moved-cell {a block netlist with XMA1 moved from bgr_ea into bgr_mirror} -constraints block -body {
    set path [altered moved_cell_out $block {^XMA1 [^\n]*\n} {}]
    hydsize::netlist::check bgr [altered moved_cell $path {^(XMNPC [^\n]*)$} "\\1\nXMA1 d1 vx t vss sg13_lv_nmos w=20u l=4u ng=1 m=1"] $sizing
} -returnCodes error -match glob -result {*moved_cell.spice: .subckt bgr_mirror holds 7 sg13_lv_nmos, * asks for 6}

test netlist-block-no-instance {a block netlist without the instance of bgr_start} -constraints block -body {
    hydsize::netlist::check bgr [altered no_start $block {^xstart [^\n]*\n} {}] $sizing
} -returnCodes error -match glob -result {*no_start.spice: .subckt bgr holds 0 bgr_start, * asks for 1}

test netlist-block-instance-nets {a block netlist whose xea has vx and vy swapped} -constraints block -body {
    hydsize::netlist::check bgr [altered ea_nets $block {^xea vdd vx vy } {xea vdd vy vx }] $sizing
} -returnCodes error -match glob -result {*ea_nets.spice line *: xea joins 'vdd vy vx pg pc ctrl2 nbias vss', the device table joins 'vdd vx vy pg pc ctrl2 nbias vss'}

test netlist-block-no-cell {a block netlist without the .subckt of bgr_bias} -constraints block -body {
    hydsize::netlist::check bgr [altered no_bias $block {^\.subckt bgr_bias [^\n]*\n(?:[^.\n][^\n]*\n|\n)*\.ends\n} {}] $sizing
} -returnCodes error -match glob -result {*no_bias.spice: no .subckt bgr_bias}

test netlist-block-foreign-cell {a block netlist with a .subckt that the block does not know} -constraints block -body {
    hydsize::netlist::check bgr [altered foreign_cell $block {^(\.subckt bgr_bias )} ".subckt bgr_spare a b\nXMS a b a a sg13_lv_pmos w=1u l=1u ng=1 m=1\n.ends\n\\1"] $sizing
} -returnCodes error -match glob -result {*foreign_cell.spice line *: an unknown cell bgr_spare}

test netlist-block-start-size {a block netlist with XMSK in bgr_start at one finger in place of three} -constraints block -body {
    hydsize::netlist::check bgr [altered start_size $block {^(XMSK ck sn vss vss sg13_lv_nmos w=4u l=8u ng=1) m=3$} {\1 m=1}] $sizing
} -returnCodes error -match glob -result {*start_size.spice line *: XMSK has m=1, the sizing asks for 3}

test netlist-cell-start-size {the netlist of bgr_start with XMSK at one finger in place of three} -constraints cells -body {
    hydsize::netlist::check bgr_start [altered cell_size [built bgr_start] {^(XMSK ck sn vss vss sg13_lv_nmos w=4u l=8u ng=1) m=3$} {\1 m=1}] $sizing
} -returnCodes error -match glob -result {*cell_size.spice line *: XMSK has m=1, the sizing asks for 3}

test netlist-block-models-swapped {a block netlist with the models of a pmos and an nmos of bgr_ea swapped} -constraints block -body {
    set path [altered swap_n $block {^(XMA1 d1 vx t vss) sg13_lv_nmos } {\1 sg13_lv_pmos }]
    hydsize::netlist::check bgr [altered swap_p $path {^(XMA3 d1 d1 vdd vdd) sg13_lv_pmos } {\1 sg13_lv_nmos }] $sizing
} -returnCodes error -match glob -result {*swap_p.spice line *: XMA1 is a sg13_lv_pmos, the sizing makes it a sg13_lv_nmos}

test netlist-block-garbled {a block netlist with a device line of bgr_ea cut after its nets} -constraints block -body {
    hydsize::netlist::check bgr [altered garbled_line $block {^(XMA2 d2 vy t vss) sg13_lv_nmos [^\n]*$} {\1}] $sizing
} -returnCodes error -match glob -result {*garbled_line.spice line *: 'vss' has no place in bgr_ea}

test netlist-block-not-device {a block netlist with a line in bgr_bias that is no instance} -constraints block -body {
    hydsize::netlist::check bgr [altered not_device $block {^(XMBP2 [^\n]*)$} "\\1\n= 4u"] $sizing
} -returnCodes error -match glob -result {*not_device.spice line *: = is not an instance of a kit device or a cell}

test netlist-block-continuation {a continuation line joins its device line, so a parameter there is checked} -constraints block -body {
    hydsize::netlist::check bgr [altered continued $block {^(XMBP2 [^\n]*)$} "\\1\n+ nf=2"] $sizing
} -returnCodes error -match glob -result {*continued.spice line *: XMBP2 sets nf, which the sizing does not}

test netlist-block-stray-continuation {a continuation line with no device line before it} -constraints block -body {
    hydsize::netlist::check bgr [altered stray $block {^(\.subckt bgr_bias [^\n]*)$} "\\1\n+ m=2"] $sizing
} -returnCodes error -match glob -result {*stray.spice line *: '+ m=2' continues no device line}

test netlist-cell-garbled {the netlist of bgr_ea with a device line cut after its nets} -constraints cells -body {
    hydsize::netlist::check bgr_ea [altered cell_garbled [built bgr_ea] {^(XMA2 d2 vy t vss) sg13_lv_nmos [^\n]*$} {\1}] $sizing
} -returnCodes error -match glob -result {*cell_garbled.spice line *: 'vss' has no place in bgr_ea}

test netlist-cell-short {the netlist of bgr_bias one rppd unit short} -constraints cells -body {
    hydsize::netlist::check bgr_bias [altered cell_short [built bgr_bias] {^XRB_80 [^\n]*\n} {}] $sizing
} -returnCodes error -match glob -result {*cell_short.spice: .subckt bgr_bias holds 79 rppd, * asks for 80}

test netlist-cell-other {the netlist of bgr_ea given as that of bgr_mirror} -constraints cells -body {
    hydsize::netlist::check bgr_mirror [built bgr_ea] $sizing
} -returnCodes error -match glob -result {*bgr_ea.spice line *: an unknown cell bgr_ea}

test netlist-cell-no-ends {the netlist of bgr_mirror without its .ends} -constraints cells -body {
    hydsize::netlist::check bgr_mirror [altered cell_no_ends [built bgr_mirror] {^\.ends$} {}] $sizing
} -returnCodes error -match glob -result {*cell_no_ends.spice: .subckt bgr_mirror has no .ends}

test netlist-cell-no-subckt {the netlist of bgr_mirror with its .subckt line commented out} -constraints cells -body {
    hydsize::netlist::check bgr_mirror [altered cell_no_subckt [built bgr_mirror] {^(\.subckt bgr_mirror)} {*\1}] $sizing
} -returnCodes error -match glob -result {*cell_no_subckt.spice line *: 'XM1 ax pg vdd vdd sg13_lv_pmos w=8u l=16u ng=1 m=5' stands outside every .subckt}

test netlist-cell-missing {a cell netlist that is not there} -body {
    hydsize::netlist::check bgr_start [file join $folder nosuch.spice] $sizing
} -returnCodes error -match glob -result {*nosuch.spice: no netlist}

set goodq [altered good_q [case short] {^XQ1 } "XQD8 vss vss vss vss npn13G2 Nx=1\nXQ1 "]

test netlist-q-good {a whole 3 x 3 bgr_q passes} -body {
    hydsize::netlist::check bgr_q $goodq $small
} -result {npn13G2 9}

test netlist-q-nets {a bgr_q whose Q1 base sits on vq2} -body {
    hydsize::netlist::check bgr_q [altered q1 $goodq {^XQ1 vy vy} {XQ1 vy vq2}] $small
} -returnCodes error -match glob -result {*q1.spice line 12: XQ1 joins 'vy vq2 vss vss', the device table joins 'vy vy vss vss'}

test netlist-q-twice {a bgr_q with one dummy twice and another missing} -body {
    hydsize::netlist::check bgr_q [altered twice $goodq {^XQD8 } {XQD1 }] $small
} -returnCodes error -match glob -result {*twice.spice line 11: a second instance XQD1}

test netlist-r-no-parameter {an rppd unit without its m} -body {
    hydsize::netlist::check bgr_r [altered no_m [case good_r] {^(XR1_1 .*) m=1 b=0$} {\1 b=0}] $small
} -returnCodes error -match glob -result {*no_m.spice line 5: XR1_1 has no m}

test netlist-r-garbled-parameter {an rppd unit whose width is no number} -body {
    hydsize::netlist::check bgr_r [altered garbled_w [case good_r] {^(XR1_1 vx vq2 vss rppd) w=0\.5e-6} {\1 w=unit}] $small
} -returnCodes error -match glob -result {*garbled_w.spice line 5: XR1_1 w: 'unit' is not a number}

test netlist-r-extra-parameter {an rppd unit with a parameter the sizing does not set} -body {
    hydsize::netlist::check bgr_r [altered extra_p [case good_r] {^(XR1_1 .* b=0)$} {\1 nf=2}] $small
} -returnCodes error -match glob -result {*extra_p.spice line 5: XR1_1 sets nf, which the sizing does not}

test netlist-r-ports {a bgr_r whose ports come in another order} -body {
    hydsize::netlist::check bgr_r [altered ports [case good_r] {^\.subckt bgr_r vx vy vq2 vo vss$} {.subckt bgr_r vx vy vo vq2 vss}] $small
} -returnCodes error -match glob -result {*ports.spice line 2: .subckt bgr_r has ports 'vx vy vo vq2 vss', not 'vx vy vq2 vo vss'}

test netlist-r-chain-order {two units of one chain in the wrong order} -body {
    set path [file join $folder chain.tcl]
    set handle [open $path w]
    puts $handle "set sizing(q_side) 1\nset sizing(r_pattern) {{d r1 r1 d}}\nset sizing(unit_w) 0.5\nset sizing(unit_l) 9.05"
    close $handle
    set good [altered chain_good [case good_r] {^XROUT_1 vo vss vss} {XR1_2 r1_1 vq2 vss}]
    set good [altered chain_good [file join $folder chain_good.spice] {^XR1_1 vx vq2 vss} {XR1_1 vx r1_1 vss}]
    catch {hydsize::netlist::check bgr_r $good $path} first
    set bad [altered chain_bad $good {^XR1_2 r1_1 vq2 vss} {XR1_2 vq2 r1_1 vss}]
    catch {hydsize::netlist::check bgr_r $bad $path} second
    list $first [string match {*chain_bad.spice line 6: XR1_2 joins 'vq2 r1_1 vss', the device table joins 'r1_1 vq2 vss'} $second]
} -result {{rppd 4} 1}

test netlist-number {SPICE numbers with and without scale letters} -body {
    lmap text {8u 0.5e-6 9.05E-6 1meg 2.5k 3 .5n 4U} {format %.6g [hydsize::netlist::number $text]}
} -result {8e-06 5e-07 9.05e-06 1e+06 2500 3 5e-10 4e-06}

test netlist-number-garbled {a value that is no number} -body {
    lmap text {8e 4um {} u} {catch {hydsize::netlist::number $text}}
} -result {1 1 1 1}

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

# With the bgr_q symbol's pins at half their pitch, as a write.tcl with the
# pitch halved makes it, xschem joins xq's pins to the labels it finds and
# writes 'xq vy net1 vq2 bgr_q' with status 0.
test netlist-make-pin-pitch {a bgr_q symbol at half its pin pitch fails the block's rule and leaves no netlist} -body {
    set copy [tree netlist-pitch]
    lassign [run_make $copy build/netlist/bgr.spice] status output
    if {$status} {error "the committed block did not build in $copy:\n$output"}
    foreach path [files [file join $copy build]] {file mtime $path $::base}
    set path [file join $copy design bgr bgr_q.sym]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach {old new} {20 10 40 20} {
        set low [expr {$old - 2.5}]
        set high [expr {$old + 2.5}]
        set text [string map [list "-62.5 $low -57.5 $high" "-62.5 [expr {$new - 2.5}] -57.5 [expr {$new + 2.5}]" \
            "-60 $old -40 $old" "-60 $new -40 $new"] $text]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    file mtime $path [expr {$::base + 50}]
    lassign [run_make $copy build/netlist/bgr.spice] status output
    list [expr {$status != 0}] [lsearch -inline -glob [split $output \n] {hydsize: *}] \
        [file exists [file join $copy build netlist bgr.spice]]
} -match glob -result {1 {hydsize: build/netlist/bgr.spice line *: xq joins 'vy net1 vq2', the device table joins 'vy vq2 vss'} 0}

# The same for a cell of the block, whose symbol is written from the
# partition in block.tcl.
test netlist-make-cell-pin-pitch {a bgr_mirror symbol at half its pin pitch fails the block's rule and leaves no netlist} -body {
    set copy [tree netlist-cell-pitch]
    lassign [run_make $copy build/netlist/bgr.spice] status output
    if {$status} {error "the committed block did not build in $copy:\n$output"}
    foreach path [files [file join $copy build]] {file mtime $path $::base}
    set path [file join $copy design bgr bgr_mirror.sym]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pairs {}
    for {set old 20} {$old <= 140} {incr old 20} {
        set new [expr {$old / 2}]
        lappend pairs "-62.5 [expr {$old - 2.5}] -57.5 [expr {$old + 2.5}]" "-62.5 [expr {$new - 2.5}] -57.5 [expr {$new + 2.5}]" \
            "-60 $old -40 $old" "-60 $new -40 $new"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map $pairs $text]
    close $handle
    file mtime $path [expr {$::base + 50}]
    lassign [run_make $copy build/netlist/bgr.spice] status output
    list [expr {$status != 0}] [lsearch -inline -glob [split $output \n] {hydsize: *}] \
        [file exists [file join $copy build netlist bgr.spice]]
} -match glob -result {1 {hydsize: build/netlist/bgr.spice line *: xmirror joins 'vdd * pg *', the device table joins 'vdd pg pc g vx vy vref vss'} 0}

cleanupTests
