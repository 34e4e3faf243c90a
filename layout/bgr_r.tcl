set root [pwd]
foreach {name default} {
    SIZING   design/bgr/sizing.tcl
    UNIT_GDS build/devices/rppd_unit.gds
    OUT_GDS  build/layout/bgr_r.gds
} {
    if {[info exists ::env($name)]} {
        set path($name) $::env($name)
    } else {
        set path($name) $default
    }
    set path($name) [file normalize [file join $root $path($name)]]
}
source $path(SIZING)

# GROUPS AND PORTS
# Track order in every channel follows this list. Each chain runs from its
# first port at the left edge to its second port at the right edge.
set group_ports {
    r1   {vx vq2}
    r2x  {vx vss}
    r2xa {vx vtx}
    r2xb {vtx vss}
    r2y  {vy vss}
    r2ya {vy vty}
    r2yb {vty vss}
    rout {vo vss}
}
set port_order {vx vy vq2 vo vss vtx vty}

set rows [llength $sizing(r_pattern)]
set cols [llength [lindex $sizing(r_pattern) 0]]
if {$rows != $sizing(r_rows) || $cols != $sizing(r_cols) + 2} {
    error "r_pattern is $rows by $cols, sizing gives $sizing(r_rows) rows of $sizing(r_cols) units and two dummies"
}
set present {}
foreach row $sizing(r_pattern) {
    if {[llength $row] != $cols} {error "rows of r_pattern differ in length"}
    if {[lindex $row 0] ne "d" || [lindex $row end] ne "d"} {
        error "every row of r_pattern must begin and end with d"
    }
    foreach label $row {
        if {$label eq "d"} continue
        if {![dict exists $group_ports $label]} {error "unknown label $label in r_pattern"}
        if {$label ni $present} {lappend present $label}
    }
}
set groups {}
dict for {group ports} $group_ports {
    if {$group in $present} {lappend groups $group}
}
set group_count [llength $groups]
set tap_groups [expr {$sizing(tap) < 1 ? {r2xa r2xb r2ya r2yb} : {r2x r2y}}]
foreach group $groups {
    if {[string match r2* $group] && $group ni $tap_groups} {
        error "label $group does not fit sizing(tap) = $sizing(tap)"
    }
}

# GRID AND PITCH
# Offsets of the kit rppd PCell with no bends: Metal1 pads are 0.30 um tall
# and sit 0.13 um beyond the body, pSD and EXTBlock reach 0.18 um beyond the
# pads and 0.20 um beside the body. The x pitch keeps SalBlock (Sal.b) apart.
set width $sizing(unit_w)
set length $sizing(unit_l)
set track 0.42
set side_margin 0.20
set salblock_space 0.42
proc snap {value} {expr {round($value / 0.005) * 0.005}}
set pitch_x [snap [expr {$width + 2 * $side_margin + $salblock_space}]]
set pad_top [expr {$length + 0.28}]
set pad_bottom -0.28
set pitch_y [snap [expr {$pad_top - $pad_bottom + 3 * $group_count * $track}]]
set half_groups [expr {$group_count / 2}]
set vss_slot [expr {$group_count + $half_groups}]

proc unit_x {col} {expr {$::origin_x + $col * $::pitch_x}}
proc unit_y {row} {expr {$::origin_y + ($::rows - 1 - $row) * $::pitch_y}}
proc stub_x {col} {expr {[unit_x $col] + $::width / 2.0}}
proc pad_y {row side} {
    if {$side eq "top"} {
        expr {[unit_y $row] + $::pad_top}
    } else {
        expr {[unit_y $row] + $::pad_bottom}
    }
}
proc channel_y {row side group} {
    set index [lsearch $::groups $group]
    if {$side eq "top"} {
        expr {[pad_y $row top] + $index * $::track}
    } else {
        expr {[pad_y $row bottom] - $index * $::track}
    }
}

# Middle band below a row: return tracks for every group with the vss track
# in the middle, so stubs from either row stay clear of each other. Returns
# go in reverse group order, which keeps each one at least a track away from
# the same group's track in the next row's top channel on the link column.
proc band_slot {group} {
    set index [expr {$::group_count - 1 - [lsearch $::groups $group]}]
    if {$index >= $::half_groups} {incr index}
    expr {$::group_count + $index}
}
proc return_y {row group} {expr {[pad_y $row bottom] - [band_slot $group] * $::track}}
proc vss_y_below {row} {expr {[pad_y $row bottom] - $::vss_slot * $::track}}
proc vss_y_above {row} {expr {[pad_y $row top] + $::vss_slot * $::track}}

# EDGE COLUMNS
set left_ports {}
set right_ports {}
foreach group $groups {
    lassign [dict get $group_ports $group] from to
    if {$from ne "vss" && $from ni $left_ports} {lappend left_ports $from}
    if {$to ne "vss" && $to ni $right_ports} {lappend right_ports $to}
}
set both_sides {}
foreach port $left_ports {
    if {$port in $right_ports} {lappend both_sides $port}
}
set column_gap 0.60
set ring_width 0.80
set ring_gap 0.60
proc column_x {side slot} {
    if {$side eq "left"} {
        expr {$::array_left - $::column_gap - $slot * $::track}
    } else {
        expr {$::array_right + $::column_gap + $slot * $::track}
    }
}
proc link_column {side group} {column_x $side [lsearch $::groups $group]}
proc port_column {side port} {
    if {$port eq "vss"} {
        set slot [expr {$::group_count + [llength [set ::${side}_ports]]}]
    } else {
        set slot [expr {$::group_count + [lsearch [set ::${side}_ports] $port]}]
    }
    column_x $side $slot
}
proc ring_center {side} {
    if {$side eq "left"} {
        expr {$::ring_left + $::ring_width / 2.0}
    } else {
        expr {$::ring_right - $::ring_width / 2.0}
    }
}
proc strap_y {port} {
    expr {$::bottom_vss - (1 + [lsearch $::both_sides $port]) * $::track}
}

# Edges of the array, columns and ring for a given origin
proc frame {} {
    global origin_x origin_y cols pitch_x width side_margin track rows both_sides
    global array_left array_right ring_left ring_right ring_gap ring_width
    global top_vss bottom_vss column_top column_bottom ring_top ring_bottom
    set array_left [expr {$origin_x - $side_margin}]
    set array_right [expr {$origin_x + ($cols - 1) * $pitch_x + $width + $side_margin}]
    set ring_left [expr {[port_column left vss] - 0.10 - $ring_gap - $ring_width}]
    set ring_right [expr {[port_column right vss] + 0.10 + $ring_gap + $ring_width}]
    set top_vss [vss_y_above 0]
    set bottom_vss [vss_y_below [expr {$rows - 1}]]
    set column_top [expr {$top_vss + 2 * $track}]
    set column_bottom [expr {$bottom_vss - (1 + [llength $both_sides]) * $track}]
    set ring_top [expr {$column_top + $ring_gap + $ring_width}]
    set ring_bottom [expr {$column_bottom - $ring_gap - $ring_width}]
}

# The ring's lower left corner goes to the origin of the cell.
set origin_x 0.0
set origin_y 0.0
frame
set origin_x [snap [expr {-$ring_left}]]
set origin_y [snap [expr {-$ring_bottom}]]
frame

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc via {layer x y} {rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# Metal1 stub from a unit pad to a Metal2 track, with Via1 on the track
proc stub {row col side y} {
    set x [stub_x $col]
    set pad [pad_y $row $side]
    if {abs($y - $pad) > 0.001} {
        rect metal1 [expr {$x - 0.105}] $pad [expr {$x + 0.105}] \
            [expr {$y + ($y > $pad ? 0.15 : -0.15)}]
    }
    via via1 $x $y
}

# Metal2 from a track point to an edge column, with Via2 there
proc to_column {x y column} {
    hwire metal2 $y $x $column
    via via2 $column $y
}
proc to_vss {side x y} {
    to_column $x $y [port_column $side vss]
    hwire metal2 $y $x [ring_center $side]
    via via1 [ring_center $side] $y
}

# LOAD UNIT
gds readonly true
gds flatten false
gds read $path(UNIT_GDS)
load rppd_unit
select top cell
set expected [list 0 -0.43 $width [expr {$length + 0.43}]]
foreach have [box values] want $expected {
    if {abs($have - $want) > 0.001} {
        error "rppd_unit spans [box values], the offsets here assume $expected"
    }
}
cellname create bgr_r
load bgr_r

# ARRAY
# The first row of r_pattern is the top row. Use ids count each group in
# pattern order, as the schematic names its units (R1_1, ROUT_1, RD1).
set positions [dict create]
set unit_count [dict create]
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    set labels [lindex $sizing(r_pattern) $row]
    for {set col 0} {$col < $cols} {incr col} {
        set x [snap [unit_x $col]]
        set y [snap [unit_y $row]]
        getcell rppd_unit child 0 0 parent ${x}um ${y}um
        set label [lindex $labels $col]
        if {$label eq "d"} {
            identify RD[incr dummies]
            set above [expr {$row == 0 ? $top_vss : [vss_y_below [expr {$row - 1}]]}]
            set below [vss_y_below $row]
            stub $row $col top $above
            stub $row $col bottom $below
        } else {
            dict incr unit_count $label
            identify [string toupper $label]_[dict get $unit_count $label]
            dict lappend positions $label [list $row $col]
        }
    }
}

# VSS TRACKS
set vss_tracks [list $top_vss]
for {set row 0} {$row < $rows} {incr row} {lappend vss_tracks [vss_y_below $row]}
foreach y $vss_tracks {
    hwire metal2 $y [ring_center left] [ring_center right]
    foreach side {left right} {
        via via2 [port_column $side vss] $y
        via via1 [ring_center $side] $y
    }
}

# CHAINS
# Units of a group in one row are linked in pattern order, alternating
# between the channel below and the channel above. The first unit keeps its
# top end free, which leaves the last unit's free end on the top for an even
# count and on the bottom for an odd one.
proc opposite {side} {expr {$side eq "top" ? "bottom" : "top"}}
foreach group $groups {
    lassign [dict get $group_ports $group] from to
    set by_row [dict create]
    foreach position [dict get $positions $group] {
        dict lappend by_row [lindex $position 0] [lindex $position 1]
    }
    set row_list [lsort -integer [dict keys $by_row]]
    set previous {}
    foreach row $row_list {
        set units [dict get $by_row $row]
        set count [llength $units]
        set link_side bottom
        for {set k 0} {$k < $count - 1} {incr k} {
            set a [lindex $units $k]
            set b [lindex $units [expr {$k + 1}]]
            set y [channel_y $row $link_side $group]
            stub $row $a $link_side $y
            stub $row $b $link_side $y
            hwire metal2 $y [stub_x $a] [stub_x $b]
            set link_side [opposite $link_side]
        }
        set first [lindex $units 0]
        set last [lindex $units end]
        set first_y [channel_y $row top $group]
        set last_side [expr {$count % 2 ? "bottom" : "top"}]
        set last_y [channel_y $row $last_side $group]
        stub $row $first top $first_y
        stub $row $last $last_side $last_y

        if {$previous eq {}} {
            to_column [stub_x $first] $first_y [port_column left $from]
        } else {
            set column [link_column left $group]
            to_column [stub_x $first] $first_y $column
            vwire metal3 $column $first_y [return_y $previous $group]
        }

        if {$row == [lindex $row_list end]} {
            if {$to eq "vss"} {
                to_vss right [stub_x $last] $last_y
            } else {
                to_column [stub_x $last] $last_y [port_column right $to]
            }
        } else {
            set column [link_column right $group]
            set y [return_y $row $group]
            to_column [stub_x $last] $last_y $column
            vwire metal3 $column $last_y $y
            set column_left [link_column left $group]
            hwire metal2 $y $column_left $column
            via via2 $column_left $y
            via via2 $column $y
        }
        set previous $row
    }
}

# PORT COLUMNS
foreach side {left right} {
    foreach port [concat [set ${side}_ports] vss] {
        vwire metal3 [port_column $side $port] $column_bottom $column_top
    }
}
foreach port $both_sides {
    set y [strap_y $port]
    hwire metal2 $y [port_column left $port] [port_column right $port]
    via via2 [port_column left $port] $y
    via via2 [port_column right $port] $y
}

# GUARD RING
set inset [expr {($ring_width - 0.50) / 2.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top \
        [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}] \
        $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# LABELS
set index 0
foreach port $port_order {
    if {$port eq "vss"} {
        set x [port_column left vss]
    } elseif {$port in $left_ports} {
        set x [port_column left $port]
    } elseif {$port in $right_ports} {
        set x [port_column right $port]
    } else {
        continue
    }
    set x [snap $x]
    set y [snap [expr {$column_top - 0.3}]]
    box values [expr {$x - 0.1}]um ${y}um [expr {$x + 0.1}]um [expr {$y + 0.2}]um
    label $port c metal3
    port make [incr index]
}

# WRITE
select top cell
set box [box values]
puts [format "bgr_r pitch %.3f x %.3f um, bounding box %s" $pitch_x $pitch_y $box]
file mkdir [file dirname $path(OUT_GDS)]
gds write $path(OUT_GDS)
quit -noprompt
