source design/bgr/sizing.tcl
source layout/units.tcl
source layout/mos.tcl
source layout/chain.tcl
read_devices build/devices/mos.gds
chain_read_unit build/devices/rppd_unit.gds
if {![file exists build/devices/npn13G2.gds]} {
    puts stderr "build/devices/npn13G2.gds is missing, run layout/npn_pcell.py first"
    exit 1
}
gds read build/devices/npn13G2.gds
if {[lsearch -exact [cellname list allcells] npn13G2] < 0} {
    puts stderr "build/devices/npn13G2.gds holds no cell npn13G2"
    exit 1
}
load bgr_start -silent
snap internal

# DEVICES
# Each entry is name, sizing key, left strip, gate, right strip. A device of
# count m becomes m units, every second one with its strips swapped so that
# neighbours meet on the same net.
set rs_row {
    {MRS1 xrs1 vdd vss rs1}
    {MRS2 xrs2 rs2 vss rs1}
    {MRS3 xrs3 rs2 vss rs3}
    {MRS4 xrs4 sn  vss rs3}
}
set p_row {
    {MSELF1 xself1 vdd sp sp}
    {MSELF2 xself2 vdd sp ctrl1}
    {MSELF3 xself3 vdd sp ctrl2}
    {MSD    xsd    vdd qc qc}
    {MSM    xsm    vdd qc ok}
    {MCL    xcl    vdd cl cl}
}
set n1_row {
    {MSN xsn vss sn sn}
    {MSK xsk vss sn ck}
    {MSP xsp vss sn sp}
}
set n2_row {
    {MSR      xsr      vss sn    ok}
    {MSU1K    xsu1k    vss sn    su1}
    {MSU1     xsu1     su1 ctrl1 pbias}
    {MCLAMP1  xclamp1  vss nbias ctrl1}
    {MCLAMP2B xclamp2b vss nbias cb}
    {MCLAMP2  xclamp2  cb  ok    ctrl2}
    {MSU2     xsu2     pg  ctrl2 cl}
    {MSU2B    xsu2b    cl  ctrl2 ck}
}
set n2_bridges {su1 cb cl}
set re_count $sizing(re_units)

# Metal2 tracks of every channel, lowest first
set channel_nets {
    p  {vdd cl ok qc ctrl2 ctrl1 sp sn}
    n0 {sp ck}
    n1 {ctrl2 ctrl1 ok nbias}
    n2 {vss ck cl pg pbias ctrl2 ctrl1 ok}
}

set track 0.42
set margin 0.45
set gap 0.60
set ring_width 0.50
set well_edge 0.31
set device_gap 0.70
set rs_space 1.20

# Offsets of the kit's npn13G2 (Nx=1) from its emitter centre, as in bgr_q.tcl
set q_ring {-3.15 -3.13 3.15 3.58}
set q_implant {-3.35 -3.33 3.35 3.78}
set q_collector {1.01 1.41}
set q_base {-1.42 -1.02}
set q_via 1.70
set q_column 2.15

proc expand {row} {
    set units {}
    foreach entry $row {
        lassign $entry name key left gate right
        lassign [units_of $key] width length count
        for {set k 1} {$k <= $count} {incr k} {
            set unit [expr {$count == 1 ? $name : "${name}_$k"}]
            if {$k % 2 == 0} {
                lappend units [list $unit $width $length $right $gate $left]
            } else {
                lappend units [list $unit $width $length $left $gate $right]
            }
        }
    }
    return $units
}

# Adds the x of every unit and returns the units and the row's right end
proc lay_out {units x0} {
    global device_gap
    set x $x0
    set placed {}
    foreach unit $units {
        lassign $unit name width length
        lappend placed [linsert $unit 1 $x]
        set x [expr {$x + $length + 0.68 + $device_gap}]
    }
    return [list $placed [expr {$x - $device_gap}]]
}

proc widest {units} {
    set most 0
    foreach unit $units {set most [expr {max($most, [lindex $unit 2])}]}
    return $most
}

# DRAWING
proc cut1 {x y} {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc cut2 {x y} {rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc m1_line {x y1 y2} {
    rect m1 [expr {$x - 0.105}] [expr {min($y1, $y2)}] [expr {$x + 0.105}] [expr {max($y1, $y2)}]
}

# Metal1 from y_from to a Metal2 track, with Via1 on the track
proc stub {x y_from y_track} {
    set end [expr {$y_track + ($y_track > $y_from ? 0.15 : -0.15)}]
    m1_line $x $y_from $end
    cut1 $x $y_track
}

# Metal3 down to Metal1 beside it, where a column ends on a ring or bus
proc drop {x y} {
    cut2 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.1}]
    cut1 [expr {$x + 0.45}] $y
}

# GATE CONTACT
# The contact stops 0.3 um inside the gate ends, so that strips and jumpers
# pass beside it. Magic sets the cuts flush with the contact's ends, so the
# poly is widened 0.10 um past them (Cnt.d). Returns the Metal1 centre and
# the contact's x range.
proc gate_pad {x y width length side} {
    set left [gate_left $x]
    set right [gate_right $x $length]
    set pad_left [expr {$left + 0.30}]
    set pad_right [expr {$right - 0.30}]
    if {$side eq "top"} {
        set edge [expr {$y + $width}]
        set near [expr {$edge + 0.30}]
        set far [expr {$edge + 0.66}]
        rect poly $left [expr {$edge + 0.18}] $right $near
    } else {
        set edge $y
        set near [expr {$edge - 0.30}]
        set far [expr {$edge - 0.66}]
        rect poly $left [expr {$edge - 0.18}] $right $near
    }
    rect poly [expr {$pad_left - 0.10}] $near [expr {$pad_right + 0.10}] $far
    rect pc $pad_left $near $pad_right $far
    return [list [expr {($near + $far) / 2.0}] $pad_left $pad_right]
}

# TRACKS
set track_y [dict create]
set track_xs [dict create]
proc track {channel net} {
    global track_y
    if {![dict exists $track_y $channel $net]} {
        error "bgr_start: no track for $net in channel $channel"
    }
    dict get $track_y $channel $net
}
proc to_track {channel net x y_from} {
    global track_xs
    stub $x $y_from [track $channel $net]
    dict lappend track_xs "$channel $net" $x
}
proc place_tracks {channel first} {
    global track_y channel_nets track
    set y $first
    foreach net [dict get $channel_nets $channel] {
        dict set track_y $channel $net $y
        set y [expr {$y + $track}]
    }
    return [expr {$y - $track}]
}

# ROW
# Units with their gates on one side (top or bottom). align is the Activ
# edge the row shares, its top or bottom as anchor says. Neighbours on one
# gate net and one gate height share a
# Metal1 gate bus, and a diode takes its right strip into it. Returns the
# strips as net x edge, with edge where the strip leaves away from the gates,
# and the gate groups as net x1 x2 y.
proc draw_row {kind units align anchor side} {
    set strips {}
    set groups {}
    set group {}
    foreach unit $units {
        lassign $unit name x width length left gate right
        set y [expr {$anchor eq "bottom" ? $align : $align - $width}]
        device $name [mos_cell $kind $width $length] $x $y
        lassign [gate_pad $x $y $width $length $side] pad_y pad_left pad_right
        if {$group ne {} && [lindex $group 0] eq $gate && abs([lindex $group 3] - $pad_y) < 0.001} {
            lset group 2 $pad_right
        } else {
            if {$group ne {}} {lappend groups $group}
            set group [list $gate $pad_left $pad_right $pad_y]
        }
        set drain [drain_x $x $length]
        if {$right eq $gate} {
            set edge [expr {$side eq "bottom" ? $y : $y + $width}]
            m1_line $drain $edge [expr {$pad_y + ($side eq "bottom" ? -0.18 : 0.18)}]
            rect m1 $pad_right [expr {$pad_y - 0.18}] [expr {$drain + 0.105}] [expr {$pad_y + 0.18}]
        }
        set leave [expr {$side eq "bottom" ? $y + $width : $y}]
        lappend strips [list $left [source_x $x] $leave] [list $right $drain $leave]
    }
    lappend groups $group
    foreach group $groups {
        lassign $group net x1 x2 y
        rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }
    return [list $strips $groups]
}

# FLOORPLAN
# x0 is the first Activ of every row. The NWell's left edge is at 0 and the
# ptap ring's bottom edge at 0.
set x0 [expr {$well_edge + $ring_width + 1.0}]
set rs_units {}
foreach unit [expand $rs_row] {
    lassign [lay_out [list $unit] $x0] placed rs_right
    lappend rs_units {*}$placed
}
lassign [lay_out [expand $p_row] $x0] p_units p_right
lassign [lay_out [expand $n1_row] $x0] n1_units n1_right
lassign [lay_out [expand $n2_row] $x0] n2_units n2_right
set rs_width [widest $rs_units]
set p_width [widest $p_units]
set n1_width [widest $n1_units]
set n2_width [widest $n2_units]
foreach unit $rs_units {
    if {[lindex $unit 3] != [lindex [lindex $rs_units 0] 3]} {
        error "bgr_start: the xrs devices differ in length, their end strips would not line up"
    }
}

# The sensing npn stands right of the lower nmos row, clear of its tracks.
set q_x [expr {$n2_right + 1.0 - [lindex $q_implant 0]}]
set n_inner_left [expr {$x0 - 1.0}]
set n_inner_right [expr {max($n1_right + 1.0, $q_x + [lindex $q_implant 2] + $gap)}]
set p_inner_left $n_inner_left
set p_inner_right [expr {max($p_right, $rs_right) + 1.0}]

# Fewest chain rows that fit between the ring sides
set chain_left [expr {$n_inner_left + $gap}]
set per_row {}
for {set rows 1} {$rows <= $re_count} {incr rows} {
    set count [expr {($re_count + $rows - 1) / $rows}]
    if {($rows - 1) * $count >= $re_count} continue
    lassign [chain_size $re_count $count] chain_width chain_height
    if {$chain_left + $chain_width + $gap <= $n_inner_right} {
        set per_row $count
        break
    }
}
if {$per_row eq {}} {error "bgr_start: no row count fits the chain of $re_count units"}
lassign [chain_size $re_count $per_row] chain_width chain_height

# N REGION, from the bottom
set n_inner_bottom $ring_width
set chain_bottom [expr {$n_inner_bottom + $gap}]
set chain_top [expr {$chain_bottom + $chain_height}]
set qe_y [expr {$chain_top + 0.45}]
set n2_last [place_tracks n2 [expr {$qe_y + 0.50}]]
set bridge_y [expr {$n2_last + $margin}]
set n2_align [expr {$bridge_y + 0.405 + $n2_width}]
set n1_last [place_tracks n1 [expr {$n2_align + 0.66 + $margin}]]
set n1_align [expr {$n1_last + $margin + 0.66}]
set n0_last [place_tracks n0 [expr {$n1_align + $n1_width + $margin}]]
set n_inner_top [expr {$n0_last + $margin}]
set q_y [expr {$qe_y + 0.40 - [lindex $q_implant 1]}]
if {$q_y + [lindex $q_implant 3] > $n1_align - 0.66 - 0.40} {
    error "bgr_start: the npn does not fit under the upper nmos row"
}

# P REGION, from the bottom
set well_bottom [expr {$n_inner_top + $ring_width + $gap}]
set p_inner_bottom [expr {$well_bottom + $well_edge + $ring_width}]
set p_align [expr {$p_inner_bottom + 0.50 + 0.66 + $p_width}]
set p_last [place_tracks p [expr {$p_align + $margin}]]
set rs_pitch [expr {$rs_width + $rs_space}]
set rs4_y [expr {$p_last + $margin}]
set rs_count [llength $rs_units]
set rs1_y [expr {$rs4_y + ($rs_count - 1) * $rs_pitch}]
set p_inner_top [expr {$rs1_y + $rs_width + 0.66 + 0.50}]
set top [expr {$p_inner_top + $ring_width + $well_edge}]

# RINGS
ring p $n_inner_left $n_inner_bottom $n_inner_right $n_inner_top $ring_width
ring n $p_inner_left $p_inner_bottom $p_inner_right $p_inner_top $ring_width

# SERIES PMOS
# Stacked rows, top row first, gates on top. A strip net shared with the row
# below is a Metal1 jumper, the supply strip goes to the ring, and the bottom
# row's other strip goes down to its track.
set rs_pads {}
set previous {}
set index 0
foreach unit $rs_units {
    set y [expr {$rs1_y - $index * $rs_pitch}]
    lassign [draw_row pmos [list $unit] $y bottom top] strips groups
    lappend rs_pads [lindex $groups 0]
    if {$previous ne {}} {
        foreach strip $strips above $previous {
            lassign $strip net x edge
            lassign $above above_net above_x above_edge
            if {$net eq $above_net} {
                m1_line $x [expr {$y + [lindex $unit 2]}] $above_edge
            }
        }
    }
    set previous $strips
    set rows_strips($index) $strips
    incr index
}
set last [expr {$rs_count - 1}]
for {set index 0} {$index < $rs_count} {incr index} {
    foreach strip $rows_strips($index) side {left right} {
        lassign $strip net x edge
        set joined 0
        foreach other [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$other < 0 || $other > $last} continue
            set other_strip [lindex $rows_strips($other) [expr {$side eq "left" ? 0 : 1}]]
            if {[lindex $other_strip 0] eq $net} {set joined 1}
        }
        if {$joined} continue
        if {$net eq "vdd" && $side eq "left"} {
            set y [expr {$rs1_y - $index * $rs_pitch}]
            rect m1 $p_inner_left $y [expr {$x + 0.105}] [expr {$y + $rs_width}]
        } elseif {$index == $last} {
            to_track p $net $x $edge
        } else {
            error "bgr_start: strip $net of series row $index has no way out"
        }
    }
}

# UPPER PMOS ROW
# Gates below, strips up into the channel under the series rows
lassign [draw_row pmos $p_units $p_align top bottom] strips groups
foreach strip $strips {
    lassign $strip net x edge
    to_track p $net $x $edge
}
foreach group $groups {
    set net [lindex $group 0]
    set diode 0
    foreach unit $p_units {
        if {[lindex $unit 5] eq $net && [lindex $unit 6] eq $net} {set diode 1}
    }
    if {!$diode} {error "bgr_start: pmos gate group $net has no connection"}
}

# UPPER NMOS ROW
# One gate bus below on sn, strips up, sources to the ring
lassign [draw_row nmos $n1_units $n1_align bottom bottom] strips groups
if {[llength $groups] != 1 || [lindex $groups 0 0] ne "sn"} {
    error "bgr_start: the upper nmos row must have one gate net, sn"
}
set n1_bus [lindex $groups 0]
foreach strip $strips {
    lassign $strip net x edge
    if {$net eq "vss"} {
        m1_line $x $edge [expr {$n_inner_top + 0.10}]
    } elseif {$net ne "sn"} {
        to_track n0 $net $x $edge
    }
}

# LOWER NMOS ROW
# Gates on top, strips down. Neighbour strips of a local net are bridged in
# Metal1 under the row.
lassign [draw_row nmos $n2_units $n2_align top top] strips groups
set bridged [dict create]
foreach strip $strips {
    lassign $strip net x edge
    if {$net in $n2_bridges} {
        dict lappend bridged $net $x
        m1_line $x $edge [expr {$bridge_y - 0.105}]
        if {[llength [dict get $bridged $net]] == 1 && [dict exists $track_y n2 $net]} {
            to_track n2 $net $x $edge
        }
    } else {
        to_track n2 $net $x $edge
    }
}
dict for {net xs} $bridged {
    if {[llength $xs] != 2} {error "bgr_start: bridge net $net has [llength $xs] strips"}
    rect m1 [expr {[lindex $xs 0] - 0.105}] [expr {$bridge_y - 0.105}] [expr {[lindex $xs 1] + 0.105}] [expr {$bridge_y + 0.105}]
}
foreach group $groups {
    lassign $group net x1 x2 y
    set x [expr {($x1 + $x2) / 2.0}]
    if {$net eq "sn"} {
        m1_line $x $y [lindex $n1_bus 3]
    } else {
        to_track n1 $net $x $y
    }
}

# VSS AND VDD TRACKS TO THE RINGS
set ring_left [expr {$n_inner_left - $ring_width / 2.0}]
cut1 $ring_left [track n2 vss]
dict lappend track_xs "n2 vss" $ring_left
cut1 $ring_left [track p vdd]
dict lappend track_xs "p vdd" $ring_left

# NPN
# The PCell's p+ ring gets contacts and Metal1 on all four sides as the
# substrate tie, joined to the ptap ring on the right.
box 0 0 0 0
getcell npn13G2 child 0 0 parent [um $q_x] [um $q_y]
identify QS
lassign $q_ring left bottom right ring_top
set left [expr {$q_x + $left}]
set right [expr {$q_x + $right}]
set bottom [expr {$q_y + $bottom}]
set ring_top [expr {$q_y + $ring_top}]
set inner_left [expr {$left + $ring_width}]
set inner_right [expr {$right - $ring_width}]
set inner_bottom [expr {$bottom + $ring_width}]
set inner_top [expr {$ring_top - $ring_width}]
ring p $inner_left $inner_bottom $inner_right $inner_top $ring_width
rect m1 $right [expr {$q_y - 0.50}] [expr {$n_inner_right + 0.10}] [expr {$q_y + 0.50}]

# collector and base up to Metal3 beside the emitter, emitter down in Metal2
set collector_y [expr {$q_y + ([lindex $q_collector 0] + [lindex $q_collector 1]) / 2.0}]
set base_y [expr {$q_y + ([lindex $q_base 0] + [lindex $q_base 1]) / 2.0}]
rect m1 [expr {$q_x - 0.925}] [expr {$q_y + [lindex $q_collector 0]}] [expr {$q_x + $q_via + 0.30}] [expr {$q_y + [lindex $q_collector 1]}]
rect m1 [expr {$q_x - $q_via - 0.30}] [expr {$q_y + [lindex $q_base 0]}] [expr {$q_x + 0.975}] [expr {$q_y + [lindex $q_base 1]}]
cut1 [expr {$q_x + $q_via}] $collector_y
hwire m2 $collector_y [expr {$q_x + $q_via}] [expr {$q_x + $q_column}]
cut1 [expr {$q_x - $q_via}] $base_y
hwire m2 $base_y [expr {$q_x - $q_via}] [expr {$q_x - $q_column}]
rect m2 [expr {$q_x - 0.2}] [expr {$qe_y - 0.1}] [expr {$q_x + 0.2}] [expr {$q_y - 0.5}]

# EMITTER CHAIN
set chain [rppd_chain RE $re_count $per_row $chain_left $chain_bottom DRE]
foreach column [dict get $chain vss] side {left right} {
    lassign $column x1 y1 x2 y2
    set edge [expr {$side eq "left" ? $n_inner_left : $n_inner_right}]
    rect m1 $edge $y1 $x2 [expr {$y1 + 0.30}]
    rect m1 $edge [expr {$y2 - 0.30}] $x2 $y2
    rect m1 $edge $y1 $x1 [expr {$y1 + 0.30}]
    rect m1 $edge [expr {$y2 - 0.30}] $x1 $y2
}
lassign [dict get $chain entry] entry_x entry_y
chain_via $entry_x $entry_y
chain_rect metal2 [expr {$entry_x - 0.1}] [expr {$entry_y - 0.25}] [expr {$entry_x + 0.1}] $qe_y
hwire m2 $qe_y $entry_x $q_x

# The last unit's free pad joins the pad of the dummy after it, which the
# chain ties to its vss columns.
lassign [dict get $chain exit] exit_x exit_y
lassign [dict get $chain pitch] chain_pitch_x
set rows [dict get $chain rows]
set step [expr {($rows - 1) % 2 ? -$chain_pitch_x : $chain_pitch_x}]
set next_x [expr {$exit_x + $step}]
set half [expr {$sizing(unit_w) / 2.0 - 0.02}]
chain_rect metal1 [expr {min($exit_x, $next_x) - $half}] [expr {$exit_y - 0.15}] \
    [expr {max($exit_x, $next_x) + $half}] [expr {$exit_y + 0.15}]

# COLUMNS
# Metal3 columns join the tracks of one net across the channels. Port
# columns run up to the top edge.
set top_point [expr {$top - 0.15}]
set rs_via_y [expr {$rs4_y + $rs_width + 0.66 + ($rs_pitch - $rs_width - 0.66) / 2.0}]
set rs_centre [expr {([lindex $rs_pads 0 1] + [lindex $rs_pads 0 2]) / 2.0}]
proc strip_x {units name side} {
    foreach unit $units {
        if {[lindex $unit 0] eq $name} {
            lassign $unit name x width length
            return [expr {$side eq "left" ? [source_x $x] : [drain_x $x $length]}]
        }
    }
    error "bgr_start: no unit $name"
}
proc gate_x {units name} {
    foreach unit $units {
        if {[lindex $unit 0] eq $name} {
            lassign $unit name x width length
            return [expr {$x + 0.34 + $length / 2.0}]
        }
    }
    error "bgr_start: no unit $name"
}
# net, wanted x, channels, other points, port
set column_plan [list \
    qc    [expr {$q_x + $q_column}] {p} [list $collector_y] 0 \
    vy    [expr {$q_x - $q_column}] {} [list $base_y] 1 \
    vss   $rs_centre {} [list $rs_via_y [expr {$n_inner_top + $ring_width / 2.0}]] 1 \
    sn    [expr {[strip_x $rs_units MRS4 left] + 0.45}] {p} [list [lindex $n1_bus 3]] 0 \
    vdd   [expr {$x0 + 4.0}] {} [list [expr {$p_inner_top + $ring_width / 2.0}]] 1 \
    sp    [expr {[strip_x $p_units MSELF1 right] + 0.45}] {p n0} {} 0 \
    ctrl1 [gate_x $n2_units MSU1] {p n1 n2} {} 0 \
    pbias [expr {[strip_x $n2_units MSU1 right] + 0.45}] {n2} {} 1 \
    nbias [expr {[strip_x $n2_units MCLAMP2B left] + 0.45}] {n1} {} 1 \
    ok    [gate_x $n2_units MCLAMP2] {p n1 n2} {} 0 \
    ctrl2 [expr {[strip_x $n2_units MCLAMP2 right] + 0.45}] {p n1 n2} {} 1 \
    pg    [expr {[strip_x $n2_units MSU2 left] - 0.45}] {n2} {} 1 \
    cl    [expr {[strip_x $n2_units MSU2 right] - 0.45}] {p n2} {} 0 \
    ck    [expr {[strip_x $n2_units MSU2B right] - 0.45}] {n0 n2} {} 0]

set columns {}
foreach {net wanted channels points port} $column_plan {
    set ys $points
    foreach channel $channels {lappend ys [track $channel $net]}
    if {$port} {lappend ys $top_point}
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set fixed [expr {$net in {qc vy}}]
    set x {}
    for {set k 0} {$k < 40} {incr k} {
        set try [expr {$wanted + (($k + 1) / 2) * ($k % 2 ? 1 : -1) * $track}]
        set free 1
        foreach other $columns {
            lassign $other other_net other_x other_low other_high
            if {$low < $other_high + 0.5 && $other_low < $high + 0.5 && abs($try - $other_x) < $track - 0.001} {
                set free 0
            }
        }
        if {$free} {set x $try; break}
        if {$fixed} break
    }
    if {$x eq {}} {error "bgr_start: no free column for $net"}
    set x [chain_grid $x]
    if {$high - $low < 0.50} {set low [expr {$high - 0.50}]}
    lappend columns [list $net $x $low $high]
    set column_x($net) $x
    vwire m3 $x $low $high
    foreach channel $channels {
        cut2 $x [track $channel $net]
        dict lappend track_xs "$channel $net" $x
    }
}

# COLUMN ENDS
cut2 $column_x(qc) $collector_y
cut2 $column_x(vy) $base_y
drop $column_x(vss) [expr {$n_inner_top + $ring_width / 2.0}]
drop $column_x(vdd) [expr {$p_inner_top + $ring_width / 2.0}]
drop $column_x(sn) [lindex $n1_bus 3]
cut2 $column_x(vss) $rs_via_y
foreach pad $rs_pads {
    cut1 $column_x(vss) [lindex $pad 3]
}
vwire m2 $column_x(vss) [lindex $rs_pads 0 3] [lindex $rs_pads end 3]
foreach {net x} [list vss $column_x(vss) sn [expr {$column_x(sn) + 0.45}]] {
    set pad [expr {$net eq "vss" ? [lindex $rs_pads 0] : $n1_bus}]
    if {$x < [lindex $pad 1] + 0.15 || $x > [lindex $pad 2] - 0.15} {
        error "bgr_start: the $net column misses its gate bus"
    }
}

# DRAW TRACKS
set q_clear [expr {$q_x + [lindex $q_implant 0] - 0.30}]
dict for {key xs} $track_xs {
    lassign $key channel net
    if {[llength $xs] < 2} {error "bgr_start: track $net in channel $channel has one end only"}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$channel in {n1 n2} && $x2 > $q_clear} {
        error "bgr_start: track $net in channel $channel reaches the npn"
    }
    if {$x2 - $x1 < 0.50} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.25}]
        set x2 [expr {$middle + 0.25}]
    }
    hwire m2 [track $channel $net] $x1 $x2
}
dict for {channel nets} $channel_nets {
    foreach net $nets {
        if {![dict exists $track_xs "$channel $net"]} {
            error "bgr_start: track $net in channel $channel is not used"
        }
    }
}

# PORTS
foreach net {vdd vy nbias pbias pg ctrl2 vss} {
    pin $net m3 $column_x($net) [expr {$top - 0.30}]
}

# WRITE
select top cell
set bounds [box values]
puts "bgr_start chain $per_row units a row, bounding box $bounds"
file mkdir build/layout
gds write build/layout/bgr_start.gds
quit -noprompt
