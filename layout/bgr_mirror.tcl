source design/bgr/sizing.tcl
source layout/units.tcl
source layout/mos.tcl
read_devices build/devices/mos.gds
load bgr_mirror -silent
snap internal

set output_gds [expr {[info exists ::env(OUT_GDS)] ? $::env(OUT_GDS) : "build/layout/bgr_mirror.gds"}]
set port_order {vdd pg pc g vx vy vref vss}

proc fail {message} {
    puts stderr "bgr_mirror: $message"
    exit 1
}

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# DEVICES
# Schematic name, sizing key, kind, drain gate source. The bulk is the net
# of the ring that the device sits in.
set device_table {
    M1    xm1   pmos {ax pg vdd}
    M2    xm2   pmos {ay pg vdd}
    M3    xm3   pmos {ao pg vdd}
    M3B   xm3b  pmos {ao pg vdd}
    MC1   xc1   pmos {vx pc ax}
    MC2   xc2   pmos {vy pc ay}
    MC3   xc3   pmos {vref g ao}
    MB    xb    pmos {nb pc ao}
    MN1C  xn1c  nmos {nb nb sn1}
    MN1   xn1   nmos {sn1 sn1 vss}
    MN2C  xn2c  nmos {g nb sn2}
    MN2   xn2   nmos {sn2 sn1 vss}
    ML    xl    pmos {gl pg vdd}
    MLC   xlc   pmos {g pc gl}
    MPC   xpc   pmos {pc pc vdd}
    MPCS  xpcs  pmos {pcn pg vdd}
    MPCN  xpcn  nmos {pcn pcn vss}
    MNPC  xnpc  nmos {pc pcn vss}
}
foreach {name key kind nets} $device_table {
    set device_kind($name) $kind
    set device_nets($name) $nets
    set device_size($name) [units_of $key]
    set placed($name) 0
}

# MATCHED GROUPS
# Both patterns have every member's centroid on the array centre. The
# mirror rows are listed from the top; each row gets a dummy at both ends.
# The cascode row has a dummy in the middle because five and five units
# have no common centroid on ten places.
set mirror_pattern {
    {M1 M2 M1 M3 M2}
    {DM M3 M2 M1 DM}
    {M2 M1 M3 M2 M1}
}
set cascode_pattern {MC1 MC2 MC1 MC2 MC2 DC MC1 MC1 MC2 MC2 MC1}

proc check_pattern {group rows members} {
    global device_size
    set size [lrange $device_size([lindex $members 0]) 0 1]
    set height [llength $rows]
    set width [llength [lindex $rows 0]]
    foreach member $members {
        if {[lrange $device_size($member) 0 1] ne $size} {
            fail "$group members differ in size, the pattern assumes one unit size"
        }
        set count($member) 0
        set sum_x($member) 0
        set sum_y($member) 0
    }
    for {set row 0} {$row < $height} {incr row} {
        set labels [lindex $rows $row]
        if {[llength $labels] != $width} {fail "$group pattern rows differ in length"}
        for {set column 0} {$column < $width} {incr column} {
            set label [lindex $labels $column]
            if {![info exists count($label)]} continue
            incr count($label)
            incr sum_x($label) [expr {2 * $column - ($width - 1)}]
            incr sum_y($label) [expr {2 * $row - ($height - 1)}]
        }
    }
    foreach member $members {
        set needed [lindex $device_size($member) 2]
        if {$count($member) != $needed} {
            fail "$group pattern has $count($member) units of $member, sizing gives $needed"
        }
        if {$sum_x($member) != 0 || $sum_y($member) != 0} {
            fail "$group pattern puts $member off the array centre"
        }
    }
}
check_pattern mirror $mirror_pattern {M1 M2 M3}
check_pattern cascode [list $cascode_pattern] {MC1 MC2}

# GEOMETRY
set device_gap 0.70          ;# Activ to Activ, keeps pSD apart
set ring_gap 0.35            ;# Activ to the inner edge of a ring
set ring_width 0.50
set well_margin 0.31         ;# NWell beyond an ntap ring, as ring draws it
set gate_clearance 0.25      ;# poly contact to the top of a ring
set group_gap 1.80           ;# NWells of different nets (NW.b1)
set track_pitch 0.62
set track_half 0.19          ;# Metal2 tracks 0.38 um wide, 0.24 um apart (M2.e)
set track_clearance 0.41     ;# pad edge to the centre of a track
set track_separation 1.00    ;# two nets sharing one track
set trunk_start -1.00
set trunk_pitch 0.62
set wire_half 0.15           ;# Metal3 drops and trunks

# UNITS OF A ROW
# A unit is a list of instance name, device or "dummy", cell, W, L, drain,
# gate and source. Dummies have every terminal on the ring's net.
set dummy_count(DM) 0
set dummy_count(DC) 0

proc unit {device} {
    global device_size device_kind device_nets placed
    lassign $device_size($device) width length count
    incr placed($device)
    if {$placed($device) > $count} {fail "more units of $device placed than sizing gives"}
    set name [expr {$count > 1 ? "${device}_$placed($device)" : $device}]
    return [list $name $device [mos_cell $device_kind($device) $width $length] $width $length {*}$device_nets($device)]
}

proc dummy {prefix like net} {
    global device_size device_kind dummy_count
    lassign $device_size($like) width length
    incr dummy_count($prefix)
    return [list $prefix$dummy_count($prefix) dummy [mos_cell $device_kind($like) $width $length] $width $length $net $net $net]
}

proc units {devices} {
    global device_size
    set result {}
    foreach device $devices {
        for {set k 0} {$k < [lindex $device_size($device) 2]} {incr k} {
            lappend result [unit $device]
        }
    }
    return $result
}

# ROWS
# Rows are listed from the bottom. A group is a ring kind, the ring's net
# and its units placed left to right. Rows of one band share a track count
# so the matched rows keep one pitch.
set rows {}
set bands {}

set nmos_group [list p vss [units {MN1C MN1 MN2C MN2 MPCN MNPC}]]
set output_group [list n ao [units {MC3 MB}]]
set load_group [list n gl [units {MLC}]]
lappend rows [list $output_group $load_group $nmos_group]
lappend bands {}

set cascode_row {}
foreach label [concat DC $cascode_pattern DC] {
    if {$label eq "DC"} {
        lappend cascode_row [list n vdd [list [dummy DC MC1 vdd]]]
    } else {
        set member [unit $label]
        lappend cascode_row [list n [lindex $member 7] [list $member]]
    }
}
lappend rows $cascode_row
lappend bands {}

lappend rows [list [list n vdd [units {M3B ML MPCS MPC}]]]
lappend bands {}

foreach labels [lreverse $mirror_pattern] {
    set row_units [list [dummy DM M1 vdd]]
    foreach label $labels {
        lappend row_units [expr {$label eq "DM" ? [dummy DM M1 vdd] : [unit $label]}]
    }
    lappend row_units [dummy DM M1 vdd]
    lappend rows [list [list n vdd $row_units]]
    lappend bands mirror
}

foreach {name key kind nets} $device_table {
    if {$placed($name) != [lindex $device_size($name) 2]} {
        fail "$name has $placed($name) units placed, sizing gives [lindex $device_size($name) 2]"
    }
}

# PLACEMENT IN X
# Terminals are kept per row as net, x and the height above the row's
# Activ bottom of the via stack that a Metal3 drop starts from. A source on
# the ring's net is joined to the ring in Metal1 and needs no drop. The
# first ring of a row, when its net is a port, runs in Metal1 straight to
# its trunk; any other ring takes one drop.
proc group_margin {kind} {
    global ring_gap ring_width well_margin
    expr {$ring_gap + $ring_width + ($kind eq "n" ? $well_margin : 0.0)}
}

set row_terminals {}
set row_groups {}
set direct_ties {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set x 0.0
    set terminals {}
    set groups {}
    foreach group [lindex $rows $row] {
        lassign $group kind net group_units
        set x [expr {$x + [group_margin $kind]}]
        set left $x
        set height 0.0
        set placed_units {}
        foreach item $group_units {
            lassign $item name device cell width length drain gate source
            set tied [expr {$source eq $net}]
            lappend placed_units [list $name $device $cell $width $length $x $tied]
            if {$device ne "dummy"} {
                if {!$tied} {lappend terminals [list $source [source_x $x] 0.19]}
                lappend terminals [list $drain [drain_x $x $length] 0.19]
                lappend terminals [list $gate [grid [expr {$x + 0.34 + $length / 2.0}]] [expr {$width + 0.48}]]
            }
            set height [expr {max($height, $width)}]
            set x [expr {$x + $length + 0.68 + $::device_gap}]
        }
        set right [expr {$x - $::device_gap}]
        if {[llength $groups] == 0 && $net in $port_order} {
            lappend direct_ties [list $row $net [expr {$left - $ring_gap - $ring_width}]]
        } else {
            lappend terminals [list $net [expr {$left - $ring_gap - $ring_width / 2.0}] 0.19]
        }
        lappend groups [list $kind $net $left $right $height $placed_units]
        set x [expr {$right + [group_margin $kind] + $group_gap}]
    }
    lappend row_terminals $terminals
    lappend row_groups $groups
}

# TRUNKS
# A net that reaches more than one row, or a port, gets a Metal3 trunk.
# Nets that reach the matched rows have theirs on the left; the others run
# right of the lower rows, below the wider mirror rows. Port trunks run
# down to the bottom edge.
set net_rows [dict create]
proc note_row {net row} {
    global net_rows
    if {![dict exists $net_rows $net] || $row ni [dict get $net_rows $net]} {
        dict lappend net_rows $net $row
    }
}
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach terminal [lindex $row_terminals $row] {note_row [lindex $terminal 0] $row}
}
foreach tie $direct_ties {note_row [lindex $tie 1] [lindex $tie 0]}
foreach net $port_order {
    if {![dict exists $net_rows $net]} {fail "port $net has no device terminal"}
}

set first_band [lsearch -not -exact $bands {}]
set left_trunks {}
set right_trunks {}
set right_reach -1
foreach net [concat $port_order [dict keys $net_rows]] {
    set net_row_list [dict get $net_rows $net]
    if {$net ni $port_order && [llength $net_row_list] < 2} continue
    if {$net in $left_trunks || $net in $right_trunks} continue
    set top_row [tcl::mathfunc::max {*}$net_row_list]
    if {$top_row >= $first_band || $net in [lmap tie $direct_ties {lindex $tie 1}]} {
        lappend left_trunks $net
    } else {
        lappend right_trunks $net
        set right_reach [expr {max($right_reach, $top_row)}]
    }
}
set trunks [concat $left_trunks $right_trunks]

set right_start 0.0
for {set row 0} {$row <= $right_reach} {incr row} {
    foreach group [lindex $row_groups $row] {
        lassign $group kind net left right
        set right_start [expr {max($right_start, $right + [group_margin $kind] - $trunk_start)}]
    }
}
proc trunk_x {net} {
    global left_trunks right_trunks trunk_start trunk_pitch right_start
    set index [lsearch $left_trunks $net]
    if {$index >= 0} {return [expr {$trunk_start - $index * $trunk_pitch}]}
    expr {$right_start + [lsearch $right_trunks $net] * $trunk_pitch}
}

# TRACKS
# One Metal2 track per net in each row's channel, packed from the left
set row_slots {}
set row_slot_count {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set span [dict create]
    foreach terminal [lindex $row_terminals $row] {
        lassign $terminal net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set intervals {}
    dict for {net range} $span {
        lassign $range low high
        if {$net in $left_trunks} {set low [trunk_x $net]}
        if {$net in $right_trunks} {set high [trunk_x $net]}
        lappend intervals [list $net $low $high]
    }
    set intervals [lsort -real -index 1 $intervals]
    set ends {}
    set slots [dict create]
    foreach interval $intervals {
        lassign $interval net low high
        set chosen -1
        for {set slot 0} {$slot < [llength $ends]} {incr slot} {
            if {[lindex $ends $slot] + $track_separation <= $low} {
                set chosen $slot
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set slots $net [list $chosen $low $high]
    }
    lappend row_slots $slots
    lappend row_slot_count [llength $ends]
}
set band_slots [dict create]
foreach band $bands count $row_slot_count {
    if {$band eq ""} continue
    if {![dict exists $band_slots $band] || [dict get $band_slots $band] < $count} {
        dict set band_slots $band $count
    }
}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set band [lindex $bands $row]
    if {$band ne ""} {lset row_slot_count $row [dict get $band_slots $band]}
}

# PLACEMENT IN Y
# Tracks run under the rings. The lowest clears the gate pads of the row
# below, the highest the source and drain pads of its own row. A row that
# is one ring on the same net as the row below shares its NWell, any other
# keeps NW.b1 from it.
proc row_well {row} {
    set groups [lindex $::row_groups $row]
    if {[llength $groups] != 1 || [lindex $groups 0 0] ne "n"} {return ""}
    return [lindex $groups 0 1]
}

set pad_top 0.0
set well_top -100.0
set row_base {}
set track_top {}
set well_joins {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set slots [lindex $row_slot_count $row]
    set lowest [expr {$row == 0 ? 0.40 : $pad_top + $track_clearance}]
    set highest [expr {$lowest + ($slots - 1) * $track_pitch}]
    set base [expr {$highest + $track_clearance}]
    set shared [expr {$row > 0 && [row_well $row] ne "" && [row_well $row] eq [row_well [expr {$row - 1}]]}]
    if {$shared} {
        lappend well_joins [list [expr {$row - 1}] $well_top [expr {$base - [group_margin n]}]]
    } else {
        set base [expr {max($base, $well_top + $group_gap + [group_margin n])}]
    }
    set base [grid $base]
    lappend track_top $highest
    lappend row_base $base
    set pad_top 0.0
    set well_top 0.0
    foreach group [lindex $row_groups $row] {
        lassign $group kind net left right height
        set ring_top [expr {$base + $height + 0.66 + $gate_clearance + $ring_width}]
        if {$kind eq "n"} {set ring_top [expr {$ring_top + $well_margin}]}
        set well_top [expr {max($well_top, $ring_top)}]
        set pad_top [expr {max($pad_top, $base + $height + 0.67)}]
    }
}

set band_pitch [dict create]
foreach band $bands base $row_base {
    if {$band eq ""} continue
    if {[dict exists $band_pitch $band]} {
        lassign [dict get $band_pitch $band] previous pitch
        set step [expr {$base - $previous}]
        if {$pitch ne "" && abs($step - $pitch) > 0.001} {fail "rows of band $band are not at one pitch"}
        dict set band_pitch $band [list $base $step]
    } else {
        dict set band_pitch $band [list $base ""]
    }
}

proc track_y {row net} {
    set slot [lindex [dict get [lindex $::row_slots $row] $net] 0]
    expr {[lindex $::track_top $row] - $slot * $::track_pitch}
}

# DRAWING
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc drop {x y1 y2} {
    rect m3 [expr {$x - $::wire_half}] $y1 [expr {$x + $::wire_half}] $y2
}

for {set row 0} {$row < [llength $rows]} {incr row} {
    set base [lindex $row_base $row]
    foreach group [lindex $row_groups $row] {
        lassign $group kind net left right height placed_units
        foreach item $placed_units {
            lassign $item name device cell width length x tied
            device $name $cell $x $base
            if {$tied} {
                rect m1 [expr {[source_x $x] - 0.19}] [expr {$base - $ring_gap}] [expr {[source_x $x] + 0.19}] [expr {$base + 0.38}]
            }
            gate_contact $x $base $width $length 1
            if {$device eq "dummy"} {
                set top [expr {$base + $width + 0.66}]
                rect m1 [expr {[source_x $x] - 0.19}] $base [expr {[source_x $x] + 0.19}] $top
                rect m1 [expr {[drain_x $x $length] - 0.19}] $base [expr {[drain_x $x $length] + 0.19}] $top
                rect m1 [source_x $x] [expr {$top - 0.36}] [drain_x $x $length] $top
            }
        }
        ring $kind [expr {$left - $ring_gap}] [expr {$base - $ring_gap}] \
            [expr {$right + $ring_gap}] [expr {$base + $height + 0.66 + $gate_clearance}] $ring_width
    }
    foreach terminal [lindex $row_terminals $row] {
        lassign $terminal net x height
        set y [expr {$base + $height}]
        set landing [track_y $row $net]
        stack $x $y
        drop $x $landing $y
        via2 $x $landing
    }
    dict for {net slot} [lindex $row_slots $row] {
        lassign $slot index low high
        set y [track_y $row $net]
        rect m2 [expr {$low - 0.19}] [expr {$y - $track_half}] [expr {$high + 0.19}] [expr {$y + $track_half}]
        if {$net in $trunks} {
            via2 [trunk_x $net] $y
            dict lappend trunk_rows $net $y
        }
    }
}

foreach tie $direct_ties {
    lassign $tie row net ring_left
    set y [expr {[lindex $row_base $row] + 0.19}]
    set x [trunk_x $net]
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.19}] $ring_left [expr {$y + 0.19}]
    stack $x $y
    dict lappend trunk_rows $net $y
}

# NWELL BETWEEN ROWS OF ONE WELL
proc well_span {row} {
    lassign [lindex $::row_groups $row 0] kind net left right
    list [expr {$left - [group_margin n]}] [expr {$right + [group_margin n]}]
}
foreach join $well_joins {
    lassign $join below low high
    lassign [well_span $below] left_below right_below
    lassign [well_span [expr {$below + 1}]] left_above right_above
    if {$high > $low} {
        rect nwell [expr {max($left_below, $left_above)}] $low [expr {min($right_below, $right_above)}] $high
    }
}

# TRUNKS AND PORTS
foreach net $trunks {
    set ys [lsort -real [dict get $trunk_rows $net]]
    set low [expr {$net in $port_order ? 0.0 : [lindex $ys 0]}]
    drop [trunk_x $net] $low [lindex $ys end]
}
foreach net $port_order {
    pin $net m3 [trunk_x $net] 0.20
}

# WRITE
select top cell
set bounds [box values]
puts "bgr_mirror bounding box $bounds"
file mkdir [file dirname $output_gds]
gds write $output_gds
quit -noprompt
