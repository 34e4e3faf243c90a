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

# CELLS OF THE BLOCK
# A partition changed for one test and put back after it.
proc with_cells {edit body} {
    set saved $hydsize::block::cells
    set hydsize::block::cells [apply [list cells $edit] $saved]
    catch {uplevel 1 $body} result options
    set hydsize::block::cells $saved
    return -options $options $result
}

test block-cells {every device of the table stands in exactly one of bgr and its four cells} -body {
    set names {}
    foreach cell {bgr bgr_mirror bgr_ea bgr_bias bgr_start} {
        foreach {name symbol nets class} [hydsize::block::members $cell] {
            if {$class ne "cell"} {lappend names $name}
        }
    }
    set table {}
    foreach {name symbol nets class} $hydsize::block::devices {lappend table $name}
    list [llength $names] [expr {[lsort $names] eq [lsort $table]}] \
        [lmap {name symbol nets class} [hydsize::block::members bgr] {set name}]
} -result {65 1 {xq xr xbias xstart xmirror xea xcea xccg}}

test block-cells-twice {a device in two cells is refused} -body {
    with_cells {string map {{xsu2b xsk} {xsu2b xsk xm1}} $cells} {hydsize::block::members bgr}
} -returnCodes error -result {xm1 is in bgr_mirror and in bgr_start}

test block-cells-unknown {a cell that holds a device the table lacks is refused} -body {
    with_cells {string map {{xbp1 xbp2} {xbp1 xbp9}} $cells} {hydsize::block::members bgr_bias}
} -returnCodes error -result {cell bgr_bias holds xbp9, which the device table lacks}

test block-cells-leak {a net that a cell keeps inside but a device outside joins is refused} -body {
    with_cells {string map {{vdd pg pc g vx} {vdd pg pc vx}} $cells} {hydsize::block::members bgr}
} -returnCodes error -result {cell bgr_mirror: net g is not a port, but xccg outside the cell joins it}

test block-cells-idle-port {a port that joins no device of its cell is refused} -body {
    with_cells {string map {{vdd nbias pbias vss} {vdd nbias pbias vss vref}} $cells} {hydsize::block::members bgr}
} -returnCodes error -result {cell bgr_bias: port vref joins no device of the cell}

test block-cells-instance {an instance name that a device already has is refused} -body {
    with_cells {string map {{bgr_ea xea} {bgr_ea xa1}} $cells} {hydsize::block::members bgr}
} -returnCodes error -result {cell bgr_ea: instance name xa1 is taken}

# The order of bgr, changed for one test and put back after it.
proc with_top {top body} {
    set saved $hydsize::block::top
    set hydsize::block::top $top
    catch {uplevel 1 $body} result options
    set hydsize::block::top $saved
    return -options $options $result
}

test block-top-short {an order of bgr without one of its capacitors is refused} -body {
    with_top {xq xr xbias xstart xmirror xea xcea} {hydsize::block::members bgr}
} -returnCodes error -result {the order of bgr lists 'xq xr xbias xstart xmirror xea xcea', not every one of 'xq xr xcea xccg xmirror xea xbias xstart' once}

test block-top-inner {an order of bgr that names a device inside a cell is refused} -body {
    with_top {xq xr xbias xstart xmirror xea xcea xm1} {hydsize::block::members bgr_mirror}
} -returnCodes error -match glob -result {the order of bgr lists '* xcea xm1', not every one of *}

test block-top-twice {an order of bgr with an instance twice is refused} -body {
    with_top {xq xr xbias xstart xmirror xea xcea xccg xea} {hydsize::block::members bgr}
} -returnCodes error -match glob -result {the order of bgr lists *}

test block-cells-no-cell {a cell the block lacks is refused} -body {
    hydsize::block::members bgr_nosuch
} -returnCodes error -result {the block has no cell bgr_nosuch}

# NODES AS THE BENCHES NAME THEM
test block-node {a net at the top by its name, a net inside a cell by its instance} -body {
    lmap net {pg vq2 xmirror.ax xstart.ctrl1 xbias.rb} {hydsize::block::node $net}
} -result {pg vq2 xmirror.ax xstart.ctrl1 xbias.rb}

test block-node-flat {a net inside a cell given by its flat name is refused} -body {
    hydsize::block::node ax
} -returnCodes error -result {net ax lies inside bgr_mirror, so it is xmirror.ax}

test block-node-port {a port of a cell given under the cell's instance is refused} -body {
    hydsize::block::node xmirror.pg
} -returnCodes error -result {net pg is a port of bgr_mirror, so it is pg, not xmirror.pg}

test block-node-missing {a net that no cell holds is refused} -body {
    lmap net {nosuch xmirror.ok xnone.ax xmirror.ax.b {}} {
        catch {hydsize::block::node $net} message
        set message
    }
} -result {{the block has no net nosuch} {bgr_mirror has no net ok} {the block has no net xnone.ax} {the block has no net xmirror.ax.b} {the block has no net }}

# SCHEMATIC OF THE BLOCK
proc schematic {name} {
    set handle [open [file join $::folder $name.sch] r]
    set text [read $handle]
    close $handle
    return $text
}

test block-write {the cells of the block hold every device of the table with its size} -body {
    hydsize::write::cells [file join $root design bgr sizing.tcl] $folder
    set text {}
    foreach cell {bgr_mirror bgr_ea bgr_bias bgr_start} {append text [schematic $cell]}
    list [regexp -all {sg13_lv_pmos.sym} $text] [regexp -all {sg13_lv_nmos.sym} $text] \
        [regexp -all {rppd.sym} $text] [regexp -all {npn13G2.sym} $text] \
        [regexp {name=M1 l=16u w=8u ng=1 m=5 } [schematic bgr_mirror]] \
        [regexp {name=MC3 l=1u w=5u ng=1 m=3 } [schematic bgr_mirror]] \
        [regexp {name=MSK l=8u w=4u ng=1 m=3 } [schematic bgr_start]]
} -result {30 28 163 1 1 1 1}

test block-write-top {bgr places the core cells, one instance a cell and the two capacitors in the order of top} -body {
    hydsize::write::cells [file join $root design bgr sizing.tcl] $folder
    set placed {}
    foreach {-> symbol name} [regexp -all -inline -line {^C \{([^\}]+)\.sym\} \S+ \S+ 0 0 \{name=([^\s\}]+)} [schematic bgr]] {
        if {$symbol ni {iopin lab_pin}} {lappend placed [file tail $symbol] $name}
    }
    set placed
} -result {bgr_q xq bgr_r xr bgr_bias xbias bgr_start xstart bgr_mirror xmirror bgr_ea xea cap_cmim CEA cap_cmim CCG}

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
} -returnCodes error -match glob -result {*.subckt bgr_ea holds 8 sg13_lv_nmos*asks for 9}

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
        [lsearch -exact $lines ".nodeset v(xdut.xmirror.ax)=\{vdd-0.17\}"] \
        [lsearch -exact $lines ".nodeset v(xdut.xstart.ok)=\{vdd-0\}"] \
        [lsearch -exact $lines ".nodeset v(xdut.xstart.ctrl1)=0"] [lindex $lines end-1]
} -result {{.param vdd=1.2} 1 -1 6 8 12 13 {xdut vdd vss vref bgr}}

test block-benches-flat-node {a nodeset drop on a flat name inside a cell is refused before any deck is written} -body {
    set benches [deck flat "title\n* PARAMETERS\n.nodeset v(vref)=0.5\n* END PARAMETERS\n"]
    set saved $hydsize::block::below_vdd
    set hydsize::block::below_vdd [string map {xmirror.ax ax} $saved]
    set status [catch {hydsize::write::benches [file join $root design bgr sizing.tcl] $benches} message]
    set hydsize::block::below_vdd $saved
    set handle [open [file join $benches a.sp] r]
    set text [read $handle]
    close $handle
    list $status $message $text
} -result [list 1 {net ax lies inside bgr_mirror, so it is xmirror.ax} "title\n* PARAMETERS\n.nodeset v(vref)=0.5\n* END PARAMETERS\n"]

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
