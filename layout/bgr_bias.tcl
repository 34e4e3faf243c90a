source design/bgr/sizing.tcl
source layout/units.tcl
source layout/mos.tcl
source layout/chain.tcl
read_devices build/devices/mos.gds
chain_read_unit build/devices/rppd_unit.gds
load bgr_bias -silent
snap internal

# SIZES
lassign [units_of xbn1] n_width n_length n1_count
lassign [units_of xbn2] width length n2_count
if {$width != $n_width || $length != $n_length} {
    error "xbn1 and xbn2 differ in unit size, the ratio row needs one unit"
}
lassign [units_of xbp1] p_width p_length p1_count
lassign [units_of xbp2] width length p2_count
if {$width != $p_width || $length != $p_length || $p1_count != 1 || $p2_count != 1} {
    error "xbp1 and xbp2 must be single devices of one size"
}
set n_cell [mos_cell nmos $n_width $n_length]
set p_cell [mos_cell pmos $p_width $p_length]
set n_pitch [expr {$n_length + 0.68 + 0.70}]
set p_pitch [expr {$p_length + 0.68 + 0.70}]
set rb_count $sizing(rb_units)

# RATIO ROW
# MBN1 goes in the middle with MBN2 split evenly around it, or the other way
# round, so both centroids fall on the row centre.
proc copies {name count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {lappend names $name}
    return $names
}
if {$n2_count % 2 == 0} {
    set half [copies MBN2 [expr {$n2_count / 2}]]
    set order [concat $half [copies MBN1 $n1_count] $half]
} elseif {$n1_count % 2 == 0} {
    set half [copies MBN1 [expr {$n1_count / 2}]]
    set order [concat $half [copies MBN2 $n2_count] $half]
} else {
    error "xbn1 m=$n1_count and xbn2 m=$n2_count are both odd, no common centroid row"
}
set n_names {DB1}
set used [dict create MBN1 0 MBN2 0]
foreach device $order {
    dict incr used $device
    set total [expr {$device eq "MBN1" ? $n1_count : $n2_count}]
    lappend n_names [expr {$total == 1 ? $device : "${device}_[dict get $used $device]"}]
}
lappend n_names DB2
set p_names {DBP1 MBP1 MBP2 DBP2}

# drain gate source of every device, dummies have all three on the supply
set terminals {
    MBN1 {nbias nbias vss}
    MBN2 {pbias nbias rb}
    DB   {vss vss vss}
    MBP1 {nbias pbias vdd}
    MBP2 {pbias pbias vdd}
    DBP  {vdd vdd vdd}
}
proc nets_of {name} {
    if {![dict exists $::terminals $name]} {
        regsub {(_[0-9]+|[0-9]+)$} $name {} name
    }
    dict get $::terminals $name
}

# FLOORPLAN
# Heights are measured from the Activ bottom of each row. Buses below a row
# are 1 um apart in Metal2, nearest first.
set n_buses {pbias vss rb}
set p_buses {vdd nbias}
set gap 0.60
set ring_width 0.50
set well_edge 0.31
set n_right [expr {([llength $n_names] - 1) * $n_pitch + $n_length + 0.68}]
set p_right [expr {([llength $p_names] - 1) * $p_pitch + $p_length + 0.68}]
set n_top [expr {$n_width + 0.66 + $gap}]
set p_top [expr {$p_width + 0.66 + $gap}]
set n_bus_bottom [expr {-1.0 * [llength $n_buses] - 0.2}]
set p_bottom [expr {-1.0 * [llength $p_buses] - 0.2 - $gap}]
set chain_gap 0.80

# Rows of the rb chain are chosen for the smallest cell: the chain shares the
# ptap ring of the ratio row and sets its width when it is the wider one.
set fixed_height [expr {$p_top - $p_bottom + 2 * $ring_width + 2 * $well_edge + $gap \
                      + $n_top - $n_bus_bottom + $chain_gap + $gap + 2 * $ring_width}]
set best {}
for {set rows 1} {$rows <= $rb_count} {incr rows} {
    set per_row [expr {($rb_count + $rows - 1) / $rows}]
    if {($rows - 1) * $per_row >= $rb_count} continue
    lassign [chain_size $rb_count $per_row] chain_width chain_height
    set inner [expr {max($n_right + 2.0, $chain_width + 2 * $gap)}]
    set area [expr {($inner + 2 * $ring_width + 3.0) * ($fixed_height + $chain_height)}]
    if {$best eq {} || $area < [lindex $best 0]} {
        set best [list $area $per_row]
    }
}
set per_row [lindex $best 1]
lassign [chain_size $rb_count $per_row] chain_width chain_height

# Frame with the ratio row's first Activ at 0 0, shifted at the end of the
# arithmetic so that the cell starts at 0 0.
set chain_left [chain_grid [expr {($n_right - $chain_width) / 2.0}]]
set n_inner_left [expr {min(-1.0, $chain_left - $gap)}]
set n_inner_right [expr {max($n_right + 1.0, $chain_left + $chain_width + $gap)}]
set chain_top [expr {$n_bus_bottom - $chain_gap}]
set chain_bottom [expr {$chain_top - $chain_height}]
set n_inner_bottom [expr {$chain_bottom - $gap}]
set n_inner_top $n_top
set p_x [chain_grid [expr {($n_right - $p_right) / 2.0}]]
set p_y [expr {$n_inner_top + $ring_width + $gap + $well_edge + $ring_width - $p_bottom}]
set p_inner_left [expr {$p_x - 1.0}]
set p_inner_right [expr {$p_x + $p_right + 1.0}]
set p_inner_bottom [expr {$p_y + $p_bottom}]
set p_inner_top [expr {$p_y + $p_top}]
set well_right [expr {$p_inner_right + $ring_width + $well_edge}]
set well_left [expr {$p_inner_left - $ring_width - $well_edge}]
set column_nbias [expr {max($n_inner_right + $ring_width, $well_right) + 0.80}]
set column_pbias [expr {$column_nbias + 0.90}]

set shift_x [expr {-min($n_inner_left - $ring_width, $well_left)}]
set shift_y [expr {-($n_inner_bottom - $ring_width)}]
foreach name {n_inner_left n_inner_right chain_left column_nbias column_pbias p_x p_inner_left p_inner_right} {
    set $name [chain_grid [expr {[set $name] + $shift_x}]]
}
foreach name {chain_top chain_bottom n_inner_bottom n_inner_top p_y p_inner_bottom p_inner_top} {
    set $name [chain_grid [expr {[set $name] + $shift_y}]]
}
set n_x [chain_grid $shift_x]
set n_y [chain_grid $shift_y]

# ROW DRAWING
# Devices side by side with gate contacts above, joined by one Metal1 gate
# bus over the active devices. A diode takes its drain strip up into that
# bus. A dummy has its gate and both strips joined at the top and both strips
# taken down to the supply bus. Returns the gate bus as x1 x2 y.
proc draw_row {cell names x0 y0 width length pitch buses gate_net} {
    set bus_y [dict create]
    set index 0
    foreach net $buses {
        dict set bus_y $net [expr {$y0 - 1.0 * [incr index]}]
    }
    set drops [dict create]
    set gate_x {}
    set top [expr {$y0 + $width + 0.66}]
    foreach name $names {
        set x [expr {$x0 + [lsearch $names $name] * $pitch}]
        device $name $cell $x $y0
        gate_contact $x $y0 $width $length 1
        set source [source_x $x]
        set drain [drain_x $x $length]
        strip $source $y0 $width
        strip $drain $y0 $width
        lassign [nets_of $name] drain_net gate source_net
        if {$gate ne $gate_net} {
            rect m1 [expr {$source - 0.19}] $y0 [expr {$source + 0.19}] $top
            rect m1 [expr {$drain - 0.19}] $y0 [expr {$drain + 0.19}] $top
            rect m1 [expr {$source - 0.19}] [expr {$top - 0.36}] [expr {$drain + 0.19}] $top
        } else {
            lappend gate_x [gate_left $x] [gate_right $x $length]
        }
        if {$drain_net eq $gate_net} {
            rect m1 [expr {$drain - 0.19}] $y0 [expr {$drain + 0.19}] $top
        } else {
            dict lappend drops $drain_net $drain
        }
        dict lappend drops $source_net $source
    }
    dict for {net xs} $drops {
        set y [dict get $bus_y $net]
        foreach x $xs {
            rect m1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] $y0
            via1 $x $y
        }
    }
    set gate_left [tcl::mathfunc::min {*}$gate_x]
    set gate_right [tcl::mathfunc::max {*}$gate_x]
    rect m1 $gate_left [expr {$top - 0.36}] $gate_right $top
    return [list $gate_left $gate_right [expr {$top - 0.18}] $bus_y $drops]
}

proc m2_bus {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# Gate bus to a Metal3 column through Metal2
proc gate_out {gate column} {
    lassign $gate left right y
    set x [expr {$right - 0.3}]
    chain_via $x $y
    m2_bus $y $x $column
    via2 $column $y
}

# RATIO ROW AND RB CHAIN
set n_row [draw_row $n_cell $n_names $n_x $n_y $n_width $n_length $n_pitch $n_buses nbias]
lassign $n_row n_gate_left n_gate_right n_gate_y n_bus_y n_drops
ring p $n_inner_left $n_inner_bottom $n_inner_right $n_inner_top $ring_width

set chain [rppd_chain RB $rb_count $per_row $chain_left $chain_bottom DRB]
foreach column [dict get $chain vss] side {left right} {
    lassign $column x1 y1 x2 y2
    if {$side eq "left"} {
        set edge $n_inner_left
        set far $x2
    } else {
        set edge $n_inner_right
        set far $x1
    }
    rect m1 $edge $y1 $far [expr {$y1 + 0.30}]
    rect m1 $edge [expr {$y2 - 0.30}] $far $y2
}

set right_end [expr {$n_inner_right + $ring_width / 2.0}]
set left_end [expr {$n_inner_left - $ring_width / 2.0}]
set vss_y [dict get $n_bus_y vss]
m2_bus $vss_y $left_end $right_end
via1 $left_end $vss_y
via1 $right_end $vss_y

lassign [dict get $chain entry] entry_x entry_y
set rb_y [dict get $n_bus_y rb]
set rb_xs [concat [dict get $n_drops rb] $entry_x]
m2_bus $rb_y [tcl::mathfunc::min {*}$rb_xs] [tcl::mathfunc::max {*}$rb_xs]
chain_via $entry_x $entry_y
chain_rect metal2 [expr {$entry_x - 0.1}] [expr {$entry_y - 0.25}] [expr {$entry_x + 0.1}] $rb_y

lassign [dict get $chain exit] exit_x exit_y
set vss_pin_y [expr {$n_inner_bottom - $ring_width / 2.0}]
chain_via $exit_x $exit_y
chain_rect metal2 [expr {$exit_x - 0.1}] $vss_pin_y [expr {$exit_x + 0.1}] [expr {$exit_y + 0.25}]
via1 $exit_x $vss_pin_y

set pbias_y [dict get $n_bus_y pbias]
set pbias_xs [dict get $n_drops pbias]
m2_bus $pbias_y [tcl::mathfunc::min {*}$pbias_xs] $column_pbias
via2 $column_pbias $pbias_y
gate_out [list $n_gate_left $n_gate_right $n_gate_y] $column_nbias

# MIRROR ROW
set p_row [draw_row $p_cell $p_names $p_x $p_y $p_width $p_length $p_pitch $p_buses pbias]
lassign $p_row p_gate_left p_gate_right p_gate_y p_bus_y p_drops
ring n $p_inner_left $p_inner_bottom $p_inner_right $p_inner_top $ring_width

set vdd_y [dict get $p_bus_y vdd]
set right_end [expr {$p_inner_right + $ring_width / 2.0}]
set left_end [expr {$p_inner_left - $ring_width / 2.0}]
m2_bus $vdd_y $left_end $right_end
via1 $left_end $vdd_y
via1 $right_end $vdd_y

set nbias_y [dict get $p_bus_y nbias]
m2_bus $nbias_y [tcl::mathfunc::min {*}[dict get $p_drops nbias]] $column_nbias
via2 $column_nbias $nbias_y
gate_out [list $p_gate_left $p_gate_right $p_gate_y] $column_pbias

# COLUMNS
rect m3 [expr {$column_nbias - 0.2}] [expr {$n_gate_y - 0.4}] [expr {$column_nbias + 0.2}] [expr {$nbias_y + 0.4}]
rect m3 [expr {$column_pbias - 0.2}] [expr {$pbias_y - 0.4}] [expr {$column_pbias + 0.2}] [expr {$p_gate_y + 0.4}]

# PORTS
set vdd_x [chain_grid [expr {($p_inner_left + $p_inner_right) / 2.0}]]
set vdd_pin_y [expr {$p_inner_top + $ring_width / 2.0}]
via1 $vdd_x $vdd_pin_y
pin vdd m2 $vdd_x $vdd_pin_y
pin nbias m3 $column_nbias [chain_grid [expr {($n_gate_y + $nbias_y) / 2.0}]]
pin pbias m3 $column_pbias [chain_grid [expr {($pbias_y + $p_gate_y) / 2.0}]]
pin vss m2 $exit_x $vss_pin_y

# WRITE
select top cell
puts "bgr_bias rb chain $per_row units a row, bounding box [box values]"
file mkdir build/layout
gds write build/layout/bgr_bias.gds
quit -noprompt
