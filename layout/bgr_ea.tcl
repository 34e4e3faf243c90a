source design/bgr/sizing.tcl
source layout/units.tcl
source layout/mos.tcl
read_devices build/devices/mos.gds
load bgr_ea -silent
snap internal

# GEOMETRY
set gap(pmos) 0.70      ;# Activ to Activ in a row, pSD space
set gap(nmos) 0.45
set track 0.70          ;# Metal2 track pitch
set margin 0.60         ;# row end to the inner edge of its ring
set clear 0.60          ;# outer track to the inner edge of a ring
set ring_width 0.50
set well_margin 0.31    ;# NWell beyond an ntap ring, as the ring procedure draws it
set well_space 1.00     ;# NWell to the ptap ring
set well_apart 1.80     ;# NWell to NWell of another net (NW.b1)

proc snap {value} {expr {round($value / 0.005) * 0.005}}

# Width of a row of devices given as {width length} pairs
proc row_width {kind sizes} {
    set gap $::gap($kind)
    set total [expr {-$gap}]
    foreach size $sizes {
        set total [expr {$total + [lindex $size 1] + 0.68 + $gap}]
    }
    return $total
}

proc widest {sizes} {
    set most 0
    foreach size $sizes {set most [expr {max($most, [lindex $size 0])}]}
    return $most
}

# PLACEMENT
# Each device keeps its strip and gate nets. side 1 puts the gate contact
# above the Activ and the source and drain stubs below, side -1 the reverse.
set devices [dict create]

proc place {name kind width length x y side left right gate} {
    global devices
    set x [snap $x]
    set y [snap $y]
    device $name [mos_cell $kind $width $length] $x $y
    set contact [gate_contact $x $y $width $length $side]
    strip [source_x $x] $y $width
    strip [drain_x $x $length] $y $width
    dict set devices $name [dict create x $x y $y w $width l $length side $side \
        left $left right $right gate $gate contact $contact]
    return [expr {$x + $length + 0.68 + $::gap($kind)}]
}

proc field {name key} {dict get [dict get $::devices $name] $key}
proc strip_x {name which} {
    if {$which eq "left"} {return [source_x [field $name x]]}
    return [drain_x [field $name x] [field $name l]]
}
proc gate_x {name} {expr {[field $name x] + 0.34 + [field $name l] / 2.0}}

# Strip end on the side away from the gate
proc strip_end {name} {
    set y [field $name y]
    if {[field $name side] > 0} {return $y}
    return [expr {$y + [field $name w]}]
}

# TRACKS
# A track is a Metal2 line at a fixed height. Its ends follow the points
# hooked on it, so a drop or a port only has to add its x.
proc track {key y} {
    set ::track_y($key) [snap $y]
    set ::track_x($key) {}
}
proc hook {key x} {lappend ::track_x($key) $x}

# Tracks that share a height must stay a via pad and a space apart.
proc draw_tracks {} {
    set spans {}
    foreach key [array names ::track_y] {
        set xs $::track_x($key)
        if {[llength $xs] < 2} {error "track $key has [llength $xs] points"}
        set y $::track_y($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        foreach {other y2 a b} $spans {
            if {abs($y2 - $y) < 0.001 && $x1 < $b + 0.80 && $a < $x2 + 0.80} {
                error "tracks $key and $other overlap at y $y"
            }
        }
        lappend spans $key $y $x1 $x2
        rect m2 [expr {$x1 - 0.19}] [expr {$y - 0.20}] [expr {$x2 + 0.19}] [expr {$y + 0.20}]
    }
}

# Metal1 from y1 to a via on a track
proc stub {x y1 key} {
    set y $::track_y($key)
    rect m1 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y
    via1 $x $y
    hook $key $x
}

# Metal3 between tracks, with Via2 on each
proc drop {x keys} {
    set ys {}
    foreach key $keys {
        via2 $x $::track_y($key)
        hook $key $x
        lappend ys $::track_y($key)
    }
    rect m3 [expr {$x - 0.19}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.19}] [tcl::mathfunc::max {*}$ys]
}

# Strip to its own gate contact in Metal1
proc tie {name which} {
    set x [field $name x]
    set y [field $name y]
    set w [field $name w]
    set l [field $name l]
    if {[field $name side] > 0} {
        set y1 $y
        set y2 [expr {$y + $w + 0.66}]
    } else {
        set y1 [expr {$y - 0.66}]
        set y2 [expr {$y + $w}]
    }
    if {$which eq "left"} {
        rect m1 [expr {[source_x $x] - 0.19}] $y1 [expr {[gate_left $x] + 0.30}] $y2
    } else {
        rect m1 [expr {[gate_right $x $l] - 0.30}] $y1 [expr {[drain_x $x $l] + 0.19}] $y2
    }
}

# Facing strips of two neighbours, joined in Metal1 over the gap
proc bridge {left_device right_device} {
    set y [field $left_device y]
    set w [expr {min([field $left_device w], [field $right_device w])}]
    rect m1 [expr {[strip_x $left_device right] - 0.19}] $y \
        [expr {[strip_x $right_device left] + 0.19}] [expr {$y + $w}]
}

# Gate contacts of two neighbours, joined in Metal1 past the strips
proc gate_bridge {left_device right_device} {
    set y [field $left_device contact]
    rect m1 [expr {[gate_right [field $left_device x] [field $left_device l]] - 0.30}] [expr {$y - 0.18}] \
        [expr {[gate_left [field $right_device x]] + 0.30}] [expr {$y + 0.18}]
}

# Strips and gate of one device. Strip nets found in sd_tracks go to their
# track, the ring net goes straight to the ring edge, a strip on the gate
# net is tied to the gate, and any other net needs a bridge in the list.
proc wire {name sd_tracks gate_tracks ring_net ring_edge bridged} {
    set gate [field $name gate]
    set end [strip_end $name]
    foreach which {left right} {
        set net [field $name $which]
        set x [strip_x $name $which]
        if {$net eq $gate} {tie $name $which}
        if {[dict exists $sd_tracks $net]} {
            stub $x $end [dict get $sd_tracks $net]
        } elseif {$net eq $ring_net} {
            set reach [expr {$ring_edge + ($ring_edge < $end ? -0.25 : 0.25)}]
            rect m1 [expr {$x - 0.19}] $end [expr {$x + 0.19}] $reach
        } elseif {$net ne $gate && "$name.$which" ni $bridged} {
            error "strip $which of $name on $net has no connection"
        }
    }
    if {[dict exists $gate_tracks $gate]} {
        stub [gate_x $name] [field $name contact] [dict get $gate_tracks $gate]
    } elseif {$gate ne [field $name left] && $gate ne [field $name right] && "$name.gate" ni $bridged} {
        error "gate of $name on $gate has no connection"
    }
}

# SIZES
lassign [units_of xa1] pair_w pair_l pair_n
lassign [units_of xa3] load_w load_l load_n
foreach name {xa4 xa5 xa6} {
    if {[units_of $name] ne [units_of xa3]} {error "$name differs from xa3 in size"}
}
if {[units_of xa2] ne [units_of xa1]} {error "xa2 differs from xa1 in size"}
lassign [units_of xat] tail_w tail_l tail_n
lassign [units_of xbt] boost_tail_w boost_tail_l boost_tail_n
lassign [units_of xboost] boost_w boost_l boost_n
lassign [units_of xa7] mirror_w mirror_l mirror_n
if {[units_of xa8] ne [units_of xa7]} {error "xa8 differs from xa7 in size"}
lassign [units_of xa7c] mirror_c7_w mirror_c7_l mirror_c7_n
lassign [units_of xa8c] mirror_c8_w mirror_c8_l mirror_c8_n
lassign [units_of xa5c] cascode_w cascode_l cascode_n
if {[units_of xa6c] ne [units_of xa5c]} {error "xa6c differs from xa5c in size"}
foreach {name count} [list xa7 $mirror_n xa7c $mirror_c7_n xa8c $mirror_c8_n xa5c $cascode_n xboost $boost_n] {
    if {$count != 1} {error "$name is drawn as one unit, sizing gives $count"}
}

# ROW CONTENTS
# Both groups are a half row followed by its mirror image, with a dummy
# at each end: DP MA1 MA2 MA2 MA1 DP and DL MA3 .. MA6 MA6 .. MA3 DL.
if {$pair_n % 2} {error "xa1 needs an even unit count for the common centroid"}
if {$load_n % 2} {error "xa3 needs an even unit count for the common centroid"}
set pair_half {}
for {set k 1} {$k <= $pair_n / 2} {incr k} {lappend pair_half MA1 MA2}
set pair_order [concat $pair_half [lreverse $pair_half]]
set load_half {}
for {set k 1} {$k <= $load_n / 2} {incr k} {lappend load_half MA3 MA4 MA5 MA6}
set load_order [concat $load_half [lreverse $load_half]]

set bottom_sizes {}
for {set k 0} {$k < 2 + [llength $pair_order]} {incr k} {lappend bottom_sizes [list $pair_w $pair_l]}
for {set k 0} {$k < $tail_n} {incr k} {lappend bottom_sizes [list $tail_w $tail_l]}
lappend bottom_sizes [list $boost_w $boost_l]
for {set k 0} {$k < $boost_tail_n} {incr k} {lappend bottom_sizes [list $boost_tail_w $boost_tail_l]}
set mirror_sizes [list [list $mirror_c8_w $mirror_c8_l] [list $mirror_w $mirror_l] \
    [list $mirror_w $mirror_l] [list $mirror_c7_w $mirror_c7_l]]
set load_sizes {}
for {set k 0} {$k < 2 + [llength $load_order]} {incr k} {lappend load_sizes [list $load_w $load_l]}

set bottom_width [row_width nmos $bottom_sizes]
set mirror_width [row_width nmos $mirror_sizes]
set load_width [row_width pmos $load_sizes]

# HEIGHTS
# nmos ring from y = 0: bottom row with its gates up, mirror row with its
# gates down, so both rows' gate tracks share the middle band.
set nring_bottom [expr {$ring_width}]
track d2 [expr {$nring_bottom + $clear}]
track d1 [expr {$nring_bottom + $clear + $track}]
track tb [expr {$nring_bottom + $clear + $track}]
track t [expr {$nring_bottom + $clear + 2 * $track}]
set bottom_y [snap [expr {$track_y(t) + $clear}]]
set bottom_top [expr {$bottom_y + [widest $bottom_sizes] + 0.48}]
track vx [expr {$bottom_top + $track}]
track ctrl2 [expr {$bottom_top + $track}]
track vy [expr {$bottom_top + 2 * $track}]
track nbias [expr {$bottom_top + 3 * $track}]
track e2 [expr {$bottom_top + 4 * $track}]
track pg_low [expr {$bottom_top + 4 * $track}]
set mirror_y [snap [expr {$track_y(e2) + $track + 0.48}]]
track pg [expr {$mirror_y + [widest $mirror_sizes] + $clear}]
set nring_top [expr {$track_y(pg) + $clear}]

# Cascode rings beside the nmos ring. Their drains meet e2 at its height,
# and the shared gate track runs across the bottom row's Activ, where
# the nmos ring has no Metal2.
set cascode_y [snap [expr {$track_y(e2) - $clear - $cascode_w}]]
track pc [expr {$cascode_y - 0.48 - $track}]
if {$track_y(pc) < $track_y(t) + $track || $track_y(pc) > $track_y(vx) - $track} {
    error "pc track at $track_y(pc) falls on a track of the nmos ring"
}
set cascode_bottom [expr {$track_y(pc) - $clear}]
set cascode_top [expr {$track_y(e2) + $clear}]

# Load ring above both
set load_well_bottom [expr {$nring_top + $ring_width + $well_space}]
set cascode_well_top [expr {$cascode_top + $ring_width + $well_margin}]
if {$load_well_bottom - $cascode_well_top < $well_apart} {
    set load_well_bottom [expr {$cascode_well_top + $well_apart}]
}
set lring_bottom [expr {$load_well_bottom + $well_margin + $ring_width}]
track s6 [expr {$lring_bottom + $clear}]
track s5 [expr {$lring_bottom + $clear + $track}]
set load_y [snap [expr {$track_y(s5) + $clear}]]
set load_top [expr {$load_y + $load_w + 0.48}]
track d1_load [expr {$load_top + $track}]
track d2_load [expr {$load_top + 2 * $track}]
set lring_top [expr {$track_y(d2_load) + $clear}]

# WIDTHS
set load_x 0.0
set lring_left [expr {$load_x - $margin}]
set lring_right [expr {$load_x + $load_width + $margin}]
set centre [expr {$load_x + $load_width / 2.0}]
set inner [expr {max($bottom_width, $mirror_width)}]
set nring_left [snap [expr {$centre - $inner / 2.0 - $margin}]]
set nring_right [snap [expr {$centre + $inner / 2.0 + $margin}]]
set bottom_x [expr {$nring_left + $margin}]
set mirror_x [snap [expr {$centre - $mirror_width / 2.0}]]
set cascode_reach [expr {$margin + $ring_width + $well_margin}]
set cascode_length [expr {$cascode_l + 0.68}]
set left_cascode_x [snap [expr {$nring_left - $ring_width - $well_space - $cascode_reach - $cascode_length}]]
set right_cascode_x [snap [expr {$nring_right + $ring_width + $well_space + $cascode_reach}]]
set cell_left [expr {min($lring_left - $ring_width - $well_margin, $left_cascode_x - $cascode_reach)}]
set cell_right [expr {max($lring_right + $ring_width + $well_margin, $right_cascode_x + $cascode_length + $cascode_reach)}]

# BOTTOM ROW
set x $bottom_x
set y $bottom_y
set x [place DP1 nmos $pair_w $pair_l $x $y 1 vss vss vss]
set count [dict create]
set pair_names {}
foreach member $pair_order {
    dict incr count $member
    set name ${member}_[dict get $count $member]
    lappend pair_names $name
    if {$member eq "MA1"} {
        set x [place $name nmos $pair_w $pair_l $x $y 1 t d1 vx]
    } else {
        set x [place $name nmos $pair_w $pair_l $x $y 1 t d2 vy]
    }
}
set x [place DP2 nmos $pair_w $pair_l $x $y 1 vss vss vss]
set tail_names {}
for {set k 1} {$k <= $tail_n} {incr k} {
    lappend tail_names MAT_$k
    set x [place MAT_$k nmos $tail_w $tail_l $x $y 1 vss t nbias]
}
set x [place MBOOST nmos $boost_w $boost_l $x $y 1 t tb ctrl2]
for {set k 1} {$k <= $boost_tail_n} {incr k} {
    lappend tail_names MBT_$k
    set x [place MBT_$k nmos $boost_tail_w $boost_tail_l $x $y 1 vss tb nbias]
}
set bottom_tracks {t t d1 d1 d2 d2 tb tb}
set bottom_gates {vx vx vy vy nbias nbias ctrl2 ctrl2}
foreach name [concat DP1 $pair_names DP2 $tail_names MBOOST] {
    wire $name $bottom_tracks $bottom_gates vss $nring_bottom {}
}

# MIRROR ROW
# MA8C MA8 MA7 MA7C, gates below. s8 and s7 join neighbouring strips, and
# the gates of MA7 and MA8 meet past their vss strips.
set x $mirror_x
set y $mirror_y
set x [place MA8C nmos $mirror_c8_w $mirror_c8_l $x $y -1 pg s8 e2]
set x [place MA8 nmos $mirror_w $mirror_l $x $y -1 s8 vss s7]
set x [place MA7 nmos $mirror_w $mirror_l $x $y -1 vss s7 s7]
set x [place MA7C nmos $mirror_c7_w $mirror_c7_l $x $y -1 s7 e2 e2]
bridge MA8C MA8
bridge MA7 MA7C
gate_bridge MA8 MA7
set bridged {MA8C.right MA8.left MA7C.left MA8.gate}
foreach name {MA8C MA8 MA7 MA7C} {
    wire $name {pg pg} {e2 e2} vss $nring_top $bridged
}

# CASCODES
# Each sits in its own NWell, tied through its ring to its source.
place MA5C pmos $cascode_w $cascode_l $left_cascode_x $cascode_y -1 s5 pg pc
place MA6C pmos $cascode_w $cascode_l $right_cascode_x $cascode_y -1 e2 s6 pc
wire MA5C {pg pg_low} {pc pc} {} 0 {MA5C.left}
wire MA6C {e2 e2} {pc pc} {} 0 {MA6C.right}
foreach {name which} {MA5C left MA6C right} {
    set x [field $name x]
    set left [expr {$x - $margin}]
    set right [expr {$x + $cascode_length + $margin}]
    ring n $left $cascode_bottom $right $cascode_top $ring_width
    set strip [strip_x $name $which]
    if {$which eq "left"} {
        rect m1 [expr {$left - 0.25}] $cascode_y [expr {$strip + 0.19}] [expr {$cascode_y + $cascode_w}]
    } else {
        rect m1 [expr {$strip - 0.19}] $cascode_y [expr {$right + 0.25}] [expr {$cascode_y + $cascode_w}]
    }
    set ring_y($name) [expr {$cascode_top + $ring_width / 2.0}]
    set ring_x($name) [expr {($left + $right) / 2.0}]
}

# LOAD ROW
set x $load_x
set y $load_y
set x [place DL1 pmos $load_w $load_l $x $y 1 vdd vdd vdd]
set count [dict create]
set load_names {}
foreach member $load_order {
    dict incr count $member
    set name ${member}_[dict get $count $member]
    lappend load_names $name
    switch $member {
        MA3 {set x [place $name pmos $load_w $load_l $x $y 1 vdd d1 d1]}
        MA4 {set x [place $name pmos $load_w $load_l $x $y 1 vdd d2 d2]}
        MA5 {set x [place $name pmos $load_w $load_l $x $y 1 vdd s5 d1]}
        MA6 {set x [place $name pmos $load_w $load_l $x $y 1 vdd s6 d2]}
    }
}
set x [place DL2 pmos $load_w $load_l $x $y 1 vdd vdd vdd]
foreach name [concat DL1 $load_names DL2] {
    wire $name {s5 s5 s6 s6} {d1 d1_load d2 d2_load} vdd $lring_bottom {}
}
ring n $lring_left $lring_bottom $lring_right $lring_top $ring_width

# NMOS RING
ring p $nring_left $nring_bottom $nring_right $nring_top $ring_width

# DROPS
# d1 and d2 rise from the pair to the load gates between pair units, pg
# steps up from the cascode drain to the mirror's drain track inside the
# nmos ring, s5 and s6 come down to the cascode rings.
set x_d1 [expr {([strip_x MA1_1 right] + [strip_x MA2_1 right]) / 2.0}]
set x_d2 [expr {([strip_x [lindex $pair_names end-1] right] + [strip_x [lindex $pair_names end] right]) / 2.0}]
drop [snap $x_d1] {d1 d1_load}
drop [snap $x_d2] {d2 d2_load}
set x_pg [snap [expr {$nring_left + $margin}]]
if {$x_pg + 1.0 > [gate_x MA8C]} {error "pg drop at $x_pg meets the e2 track"}
drop $x_pg {pg_low pg}
foreach {name net} {MA5C s5 MA6C s6} {
    set x $ring_x($name)
    set y $ring_y($name)
    via1 [expr {$x - 0.30}] $y
    track ${net}_ring $y
    drop [expr {$x + 0.30}] [list ${net}_ring $net]
    hook ${net}_ring [expr {$x - 0.30}]
}

# PORTS
foreach key {vx pg pc} {hook $key [expr {$cell_left + 0.19}]}
foreach key {vy nbias ctrl2} {hook $key [expr {$cell_right - 0.19}]}
draw_tracks

# Supplies along the ring sides, vdd on top and vss below
set vdd_y [expr {$lring_top + $ring_width / 2.0}]
set vss_y [expr {$nring_bottom - $ring_width / 2.0}]
rect m2 $lring_left [expr {$vdd_y - 0.19}] $lring_right [expr {$vdd_y + 0.19}]
rect m2 $nring_left [expr {$vss_y - 0.19}] $nring_right [expr {$vss_y + 0.19}]
for {set x [expr {$lring_left + 1.0}]} {$x < $lring_right - 0.5} {set x [expr {$x + 5.0}]} {via1 [snap $x] $vdd_y}
for {set x [expr {$nring_left + 1.0}]} {$x < $nring_right - 0.5} {set x [expr {$x + 5.0}]} {via1 [snap $x] $vss_y}

pin vdd m2 $centre $vdd_y
pin vx m2 [expr {$cell_left + 0.2}] $track_y(vx)
pin vy m2 [expr {$cell_right - 0.2}] $track_y(vy)
pin pg m2 [expr {$cell_left + 0.2}] $track_y(pg)
pin pc m2 [expr {$cell_left + 0.2}] $track_y(pc)
pin ctrl2 m2 [expr {$cell_right - 0.2}] $track_y(ctrl2)
pin nbias m2 [expr {$cell_right - 0.2}] $track_y(nbias)
pin vss m2 $centre $vss_y

# WRITE
select top cell
puts "bgr_ea bounding box [box values]"
gds write build/layout/bgr_ea.gds
quit -noprompt
