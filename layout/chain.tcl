# UNIT GEOMETRY
# Offsets of the kit rppd PCell with no bends, from the lower left of its
# body. Metal1 pads are 0.30 um tall, 0.13 um beyond the body. pSD and
# EXTBlock reach 0.61 um beyond the body ends and 0.20 um beside it, so rows
# pitched at length + 1.22 abut there. The x pitch keeps SalBlock (Sal.b)
# apart.
set chain_pad_near 0.13
set chain_pad_far 0.43
set chain_implant_end 0.61
set chain_side_margin 0.20
set chain_salblock_space 0.42

proc chain_grid {value} {
    expr {round($value / 0.005) * 0.005}
}

proc chain_rect {layer x1 y1 x2 y2} {
    set xa [chain_grid [expr {min($x1, $x2)}]]
    set xb [chain_grid [expr {max($x1, $x2)}]]
    set ya [chain_grid [expr {min($y1, $y2)}]]
    set yb [chain_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc chain_via {x y} {
    chain_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc chain_read_unit {path} {
    if {![file exists $path]} {
        puts stderr "$path is missing, run layout/rppd_pcell.py first"
        exit 1
    }
    gds readonly true
    gds read $path
}

# Width and height of the implant box that rppd_chain draws for COUNT units
# in rows of PER_ROW.
proc chain_size {count per_row} {
    global sizing chain_implant_end chain_side_margin chain_salblock_space
    set pitch_x [chain_grid [expr {$sizing(unit_w) + 2 * $chain_side_margin + $chain_salblock_space}]]
    set pitch_y [chain_grid [expr {$sizing(unit_l) + 2 * $chain_implant_end}]]
    set rows [expr {($count + $per_row - 1) / $per_row}]
    set width [expr {($per_row + 1) * $pitch_x + $sizing(unit_w) + 2 * $chain_side_margin}]
    return [list [chain_grid $width] [chain_grid [expr {$rows * $pitch_y}]]]
}

# rppd_chain PREFIX COUNT PER_ROW LEFT BOTTOM DUMMY
#
# Draws COUNT units of the cell rppd_unit (read by chain_read_unit, sized by
# sizing(unit_w) and sizing(unit_l)) in series, in rows of PER_ROW units with
# a dummy unit at both ends of every row. The top row runs left to right, the
# next right to left, and so on. A short last row is filled up with dummies.
# Units are named PREFIX_1 .. PREFIX_COUNT in chain order and dummies DUMMY1,
# DUMMY2 ... LEFT BOTTOM is the lower left corner of the array's implant (pSD and
# EXTBlock), which nothing else may come within 0.31 um of.
#
# Inside the array, joins in a row are Metal1 bars between pads. A row that
# ends on a top pad is linked to the next row by Metal2 over its last unit,
# and one that ends on a bottom pad by Metal1. The dummy pads of every row end
# are joined by one Metal1 column over the dummies, which the caller ties to
# its vss.
#
# Returns a dict:
#   entry      x y of the free top pad of PREFIX_1 (Metal1, pad centre)
#   exit       x y of the free pad of PREFIX_COUNT (Metal1, pad centre)
#   exit_side  top or bottom, the end of PREFIX_COUNT that is free
#   box        x1 y1 x2 y2 of the implant of the array
#   vss        two Metal1 boxes x1 y1 x2 y2 of the left and right dummy columns
#   pitch      x and y pitch of the units
#   rows       number of rows
proc rppd_chain {prefix count per_row array_left array_bottom dummy} {
    global sizing chain_pad_near chain_pad_far chain_implant_end
    global chain_side_margin chain_salblock_space
    if {$count < 1 || $per_row < 1} {
        error "rppd_chain $prefix: needs at least one unit and one unit a row"
    }
    set width $sizing(unit_w)
    set length $sizing(unit_l)
    set pitch_x [chain_grid [expr {$width + 2 * $chain_side_margin + $chain_salblock_space}]]
    set pitch_y [chain_grid [expr {$length + 2 * $chain_implant_end}]]
    set rows [expr {($count + $per_row - 1) / $per_row}]
    set cols [expr {$per_row + 2}]
    set origin_x [chain_grid [expr {$array_left + $chain_side_margin}]]
    set origin_y [chain_grid [expr {$array_bottom + $chain_implant_end}]]
    set pad_half [expr {($chain_pad_far - $chain_pad_near) / 2.0}]
    set pad_middle [expr {($chain_pad_far + $chain_pad_near) / 2.0}]

    # PLACEMENT
    # Unit k of the chain sits in row (k-1)/per_row, in column order that
    # turns at every row.
    set dummies 0
    set slots [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set unit_y [expr {$origin_y + ($rows - 1 - $row) * $pitch_y}]
        for {set col 0} {$col < $cols} {incr col} {
            set unit_x [expr {$origin_x + $col * $pitch_x}]
            box 0 0 0 0
            getcell rppd_unit child 0 0 parent [chain_grid $unit_x]um [chain_grid $unit_y]um
            set have [box values]
            set want [list $unit_x [expr {$unit_y - $chain_pad_far}] \
                          [expr {$unit_x + $width}] [expr {$unit_y + $length + $chain_pad_far}]]
            foreach a $have b $want {
                if {abs($a - $b) > 0.003} {
                    error "rppd_unit placed at $unit_x $unit_y spans $have, rppd_chain expects $want"
                }
            }
            set place [expr {$row % 2 ? $per_row - $col : $col - 1}]
            set number [expr {$row * $per_row + $place + 1}]
            if {$col == 0 || $col == $cols - 1 || $number > $count} {
                identify $dummy[incr dummies]
                dict set slots $row $col dummy
            } else {
                identify ${prefix}_$number
                dict set slots $row $col $number
            }
        }
    }

    # PAD POSITIONS
    set centre_x [dict create]
    for {set col 0} {$col < $cols} {incr col} {
        dict set centre_x $col [expr {$origin_x + $col * $pitch_x + $width / 2.0}]
    }
    set pad_y [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set unit_y [expr {$origin_y + ($rows - 1 - $row) * $pitch_y}]
        dict set pad_y $row top [expr {$unit_y + $length + $pad_middle}]
        dict set pad_y $row bottom [expr {$unit_y - $pad_middle}]
    }
    set column_of [dict create]
    dict for {row by_col} $slots {
        dict for {col what} $by_col {
            if {$what ne "dummy"} {dict set column_of $what [list $row $col]}
        }
    }

    # JOINS IN A ROW
    # Unit k enters on its top pad when k is the first of its row, and joins
    # alternate between the bottom and the top pads.
    set side_of [dict create]
    for {set number 1} {$number <= $count} {incr number} {
        set place [expr {($number - 1) % $per_row}]
        set enter [expr {$place % 2 ? "bottom" : "top"}]
        set leave [expr {$enter eq "top" ? "bottom" : "top"}]
        dict set side_of $number [list $enter $leave]
        if {$number == $count || $place == $per_row - 1} continue
        lassign [dict get $column_of $number] row col
        lassign [dict get $column_of [expr {$number + 1}]] next_row next_col
        set y [dict get $pad_y $row $leave]
        set left [expr {min($col, $next_col)}]
        set right [expr {max($col, $next_col)}]
        chain_rect metal1 [expr {[dict get $centre_x $left] - $width / 2.0 + 0.02}] [expr {$y - $pad_half}] \
            [expr {[dict get $centre_x $right] + $width / 2.0 - 0.02}] [expr {$y + $pad_half}]
    }

    # LINKS BETWEEN ROWS
    for {set number $per_row} {$number < $count} {incr number $per_row} {
        lassign [dict get $column_of $number] row col
        set leave [lindex [dict get $side_of $number] 1]
        set x_pad [dict get $centre_x $col]
        set from [dict get $pad_y $row $leave]
        set to [dict get $pad_y [expr {$row + 1}] top]
        if {$leave eq "bottom"} {
            chain_rect metal1 [expr {$x_pad - $width / 2.0 + 0.02}] [expr {$to - $pad_half}] \
                [expr {$x_pad + $width / 2.0 - 0.02}] [expr {$from + $pad_half}]
        } else {
            chain_via $x_pad $from
            chain_via $x_pad $to
            chain_rect metal2 [expr {$x_pad - 0.1}] [expr {$to - 0.25}] [expr {$x_pad + 0.1}] [expr {$from + 0.25}]
        }
    }

    # DUMMIES
    # Pads of the end columns are joined over the dummies. Fill dummies of a
    # short last row are joined at both ends to the end column beside them.
    set bottom_pad [expr {[dict get $pad_y [expr {$rows - 1}] bottom] - $pad_half}]
    set top_pad [expr {[dict get $pad_y 0 top] + $pad_half}]
    set vss {}
    foreach col [list 0 [expr {$cols - 1}]] {
        set x_pad [dict get $centre_x $col]
        set column [list [expr {$x_pad - $width / 2.0 + 0.02}] $bottom_pad \
                        [expr {$x_pad + $width / 2.0 - 0.02}] $top_pad]
        chain_rect metal1 {*}$column
        lappend vss $column
    }
    set last_row [expr {$rows - 1}]
    set fill {}
    dict for {col what} [dict get $slots $last_row] {
        if {$what eq "dummy" && $col != 0 && $col != $cols - 1} {lappend fill $col}
    }
    if {[llength $fill] > 0} {
        set fill [lsort -integer $fill]
        set end_col [expr {$last_row % 2 ? 0 : $cols - 1}]
        set left [expr {min([lindex $fill 0], $end_col)}]
        set right [expr {max([lindex $fill end], $end_col)}]
        foreach side {top bottom} {
            set y [dict get $pad_y $last_row $side]
            chain_rect metal1 [expr {[dict get $centre_x $left] - $width / 2.0 + 0.02}] [expr {$y - $pad_half}] \
                [expr {[dict get $centre_x $right] + $width / 2.0 - 0.02}] [expr {$y + $pad_half}]
        }
    }

    # ENDS
    lassign [dict get $column_of 1] row col
    set entry [list [dict get $centre_x $col] [dict get $pad_y $row top]]
    lassign [dict get $column_of $count] row col
    set exit_side [lindex [dict get $side_of $count] 1]
    set exit [list [dict get $centre_x $col] [dict get $pad_y $row $exit_side]]
    set box [list $array_left $array_bottom [expr {$origin_x + ($cols - 1) * $pitch_x + $width + $chain_side_margin}] \
                 [expr {$origin_y + ($rows - 1) * $pitch_y + $length + $chain_implant_end}]]
    return [dict create entry $entry exit $exit exit_side $exit_side box $box vss $vss \
                pitch [list $pitch_x $pitch_y] rows $rows]
}
