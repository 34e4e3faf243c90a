source design/bgr/sizing.tcl

set device_gds build/devices/npn13G2.gds
set output_gds build/layout/bgr_q.gds

# ARRAY SIZE
set core $sizing(q_side)
if {$core % 2 == 0 || $core * $core - 1 != $sizing(n)} {
    puts stderr "bgr_q: sizing(q_side) = $core gives no odd square of sizing(n) = $sizing(n) Q2 around Q1"
    exit 1
}
set side [expr {$core + 2}]
set middle [expr {$side / 2}]

# DEVICE GEOMETRY
# Offsets in the kit's npn13G2 (Nx=1), from its emitter centre. The devices abut, so
# neighbours share the 0.5 um p+ ring that the PCell draws around each one.
set pitch_x 5.80
set pitch_y 6.21
set ring_left -3.15
set ring_right 3.15
set ring_bottom -3.13
set ring_top 3.58
set ring_width 0.50
set emitter_half 0.925

# ROUTING GEOMETRY
set collector {1.01 1.41}       ;# collector strip widened into the row track
set base {-1.42 -1.02}          ;# base strip widened into the row track
set bar {0.60 0.92}             ;# collector to base, under the emitter's Metal2
set column_track {1.30 1.70}    ;# vq2 trunk and vy track, beside the emitter bus
set row_start 1.25
set gap 0.60

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {x y {length 0.20}} {
    set half [expr {$length / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - 0.10}] [expr {$x + $half}] [expr {$y + 0.10}]
}

proc middle_of {pair} {
    return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
}

proc strips {x1 x2 y} {
    global collector base
    rect m1 $x1 [expr {$y + [lindex $collector 0]}] $x2 [expr {$y + [lindex $collector 1]}]
    rect m1 $x1 [expr {$y + [lindex $base 0]}] $x2 [expr {$y + [lindex $base 1]}]
}

proc dummy {row column} {
    global side
    expr {$row == 0 || $column == 0 || $row == $side - 1 || $column == $side - 1}
}

# DEVICES
# Magic's own npn generator gives GDS that the kit's deck refuses, so the KLayout
# PCell is read and kept as it is.
if {![file exists $device_gds]} {
    puts stderr "bgr_q: $device_gds is missing, run layout/npn_pcell.py first"
    exit 1
}
gds readonly true
gds read $device_gds
if {[lsearch -exact [cellname list allcells] npn13G2] < 0} {
    puts stderr "bgr_q: $device_gds holds no cell npn13G2"
    exit 1
}
load bgr_q -silent
snap internal

# Use ids follow the schematic's numbering, so that each device in the GDS
# carries its instance name.
set q2 0
set dummies 0
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        box 0 0 0 0
        getcell npn13G2 child 0 0 parent [um [expr {$column * $pitch_x}]] [um [expr {$row * $pitch_y}]]
        if {$row == $middle && $column == $middle} {
            identify Q1
        } elseif {[dummy $row $column]} {
            identify QD[incr dummies]
        } else {
            identify Q2_[incr q2]
        }
    }
}

set left $ring_left
set right [expr {($side - 1) * $pitch_x + $ring_right}]
set bottom $ring_bottom
set top [expr {($side - 1) * $pitch_y + $ring_top}]
set inner_left [expr {$left + $ring_width}]
set inner_right [expr {$right - $ring_width}]
set inner_bottom [expr {$bottom + $ring_width}]
set inner_top [expr {$top - $ring_width}]

# SUBSTRATE TIE RING
# The contacts go on the outer p+ rings of the edge devices only. The inner rings
# stay without contacts, so that the row tracks can cross them on Metal1.
foreach {x1 y1 x2 y2} [list \
        $left $bottom $inner_left $top \
        $inner_right $bottom $right $top \
        $inner_left $bottom $inner_right $inner_bottom \
        $inner_left $inner_top $inner_right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
set contact_left [expr {$left + 0.17}]
set contact_right [expr {$right - 0.17}]
set contact_bottom [expr {$bottom + 0.17}]
set contact_top [expr {$top - 0.17}]
rect psc $contact_left $contact_bottom [expr {$contact_left + 0.16}] $contact_top
rect psc [expr {$contact_right - 0.16}] $contact_bottom $contact_right $contact_top
rect psc [expr {$contact_left + 0.50}] $contact_bottom [expr {$contact_right - 0.50}] [expr {$contact_bottom + 0.16}]
rect psc [expr {$contact_left + 0.50}] [expr {$contact_top - 0.16}] [expr {$contact_right - 0.50}] $contact_top

# COLLECTOR TO BASE
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        foreach sign {-1 1} {
            set x1 [expr {$x + $sign * [lindex $bar 0]}]
            set x2 [expr {$x + $sign * [lindex $bar 1]}]
            rect m1 [expr {min($x1, $x2)}] [expr {$y + [lindex $base 0]}] [expr {max($x1, $x2)}] [expr {$y + [lindex $collector 1]}]
        }
    }
}

# DUMMIES
# Each dummy ties its collector and base to its own emitter through Via1. The dummy
# rows and the stubs of the dummy columns also reach the tie ring.
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        if {![dummy $row $column]} continue
        foreach sign {-1 1} {
            via [expr {$column * $pitch_x + $sign * [middle_of $bar]}] [expr {$row * $pitch_y}]
        }
    }
}
foreach row [list 0 [expr {$side - 1}]] {
    strips $inner_left $inner_right [expr {$row * $pitch_y}]
}
for {set row 1} {$row < $side - 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    strips $inner_left $emitter_half $y
    strips [expr {($side - 1) * $pitch_x - $emitter_half}] $inner_right $y
}

# Q2 ROWS
# Every core row meets a vq2 trunk in each dummy column. The middle row is cut on
# both sides of Q1, with the gap centred between two devices.
set trunk_left [middle_of $column_track]
set trunk_right [expr {($side - 1) * $pitch_x - [middle_of $column_track]}]
set row_end [expr {($side - 1) * $pitch_x - $row_start}]
set q1_x [expr {$middle * $pitch_x}]
set q1_y [expr {$middle * $pitch_y}]
set q1_left [expr {$q1_x - ($pitch_x - $gap) / 2.0}]
set q1_right [expr {$q1_x + ($pitch_x - $gap) / 2.0}]
for {set row 1} {$row < $side - 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    if {$row == $middle} {
        strips $row_start [expr {$q1_left - $gap}] $y
        strips [expr {$q1_right + $gap}] $row_end $y
    } else {
        strips $row_start $row_end $y
    }
    foreach x [list $trunk_left $trunk_right] {
        via $x [expr {$y + [middle_of $collector]}]
        via $x [expr {$y + [middle_of $base]}]
    }
}

# Q1
set vy_left [expr {$q1_x - [middle_of $column_track]}]
set vy_right [expr {$q1_x + [middle_of $column_track]}]
strips $q1_left $q1_right $q1_y
foreach x [list $vy_left $vy_right] {
    via $x [expr {$q1_y + [middle_of $collector]}]
    via $x [expr {$q1_y + [middle_of $base]}]
}

# METAL2 COLUMNS
# The emitter buses, vq2 trunks and vy tracks all run the full height, so Q1 and the
# Q2 above and below it see the same Metal2.
set half_track [expr {([lindex $column_track 1] - [lindex $column_track 0]) / 2.0}]
foreach x [list $trunk_left $trunk_right $vy_left $vy_right] {
    rect m2 [expr {$x - $half_track}] $bottom [expr {$x + $half_track}] $top
}
for {set column 0} {$column < $side} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect m2 [expr {$x - $emitter_half}] $bottom [expr {$x + $emitter_half}] $top
    via $x [expr {$bottom + $ring_width / 2.0}] 1.40
    via $x [expr {$top - $ring_width / 2.0}] 1.40
}

# PORTS
set label_y [expr {$inner_top - 0.30}]
foreach {name x} [list vy $vy_left vq2 $trunk_left vss 0] {
    box [um $x] [um $label_y] [um $x] [um $label_y]
    label $name c metal2
}

# OUTPUT
file mkdir [file dirname $output_gds]
gds write $output_gds
quit -noprompt
