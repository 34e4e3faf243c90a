namespace eval hydsize::pattern {}

# Array shape for a resistor array: the interior positions of each row, with
# one dummy at both ends added by the caller. A group of odd count needs the
# centre position, so rows and columns are both odd then.
proc hydsize::pattern::shape {counts rows} {
    set total 0
    set odd {}
    dict for {group count} $counts {
        incr total $count
        if {$count % 2} {lappend odd $group}
    }
    if {[llength $odd] > 1} {
        error "resistor groups [join $odd {, }] all have odd unit counts; at most one can take the centre"
    }
    if {[llength $odd] == 1 && $rows % 2 == 0} {
        error "group $odd has an odd unit count, which needs an odd number of rows, not $rows"
    }
    set cols [expr {($total + $rows - 1) / $rows}]
    if {[llength $odd] == 1 && $cols % 2 == 0} {incr cols}
    list $rows $cols
}

# Point-symmetric placement: position i and its mirror P-1-i carry the same
# group, so every group shares the array's centre as its centroid. The first
# half is filled by the group furthest behind its even share, which spreads
# each group along the array. Spare positions become dummies at the first and
# last row ends.
proc hydsize::pattern::place {counts rows cols} {
    set positions [expr {$rows * $cols}]
    set total 0
    dict for {group count} $counts {incr total $count}
    set spare [expr {$positions - $total}]
    if {$spare < 0} {error "$total units do not fit $rows rows of $cols"}

    set half [expr {$positions / 2}]
    set slots [expr {$half - $spare / 2}]
    set centre {}
    if {$positions % 2} {
        set centre d
        dict for {group count} $counts {
            if {$count % 2} {set centre $group}
        }
    }

    set order [list]
    for {set i 0} {$i < $spare / 2} {incr i} {lappend order d}
    set placed [dict map {group count} $counts {expr {0}}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set best {}
        set bestLag 0.0
        dict for {group count} $counts {
            set share [expr {$count / 2}]
            if {[dict get $placed $group] >= $share} continue
            set lag [expr {double($share) * ($slot + 1) / $slots - [dict get $placed $group]}]
            if {$best eq {} || $lag > $bestLag + 1e-12} {
                set best $group
                set bestLag $lag
            }
        }
        lappend order $best
        dict incr placed $best
    }

    set full $order
    if {$centre ne {}} {lappend full $centre}
    lappend full {*}[lreverse $order]

    set result [list]
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$row * $cols}]
        lappend result [list d {*}[lrange $full $first [expr {$first + $cols - 1}]] d]
    }
    return $result
}
