source [file join [file dirname [info script]] common.tcl]

# Centroid of each group in position units, against the array centre.
proc centroids {pattern} {
    set sums [dict create]
    set row 0
    foreach line $pattern {
        set col 0
        foreach group $line {
            dict lappend sums $group [list $row $col]
            incr col
        }
        incr row
    }
    set rows [llength $pattern]
    set cols [llength [lindex $pattern 0]]
    set centre [list [expr {($rows - 1) / 2.0}] [expr {($cols - 1) / 2.0}]]
    set offsets {}
    dict for {group points} $sums {
        set r 0.0; set c 0.0
        foreach point $points {
            set r [expr {$r + [lindex $point 0]}]
            set c [expr {$c + [lindex $point 1]}]
        }
        set n [llength $points]
        lappend offsets $group [format %.6f [expr {hypot($r / $n - [lindex $centre 0], $c / $n - [lindex $centre 1])}]]
    }
    return $offsets
}

proc counts_of {pattern} {
    set counts [dict create]
    foreach line $pattern {foreach group $line {dict incr counts $group}}
    return $counts
}

test centroid-tap1 {every group shares the centre, one odd group included} -body {
    set counts {rout 141 r2x 110 r1 24 r2y 110}
    lassign [hydsize::pattern::shape $counts 7] rows cols
    set pattern [hydsize::pattern::place $counts $rows $cols]
    set offsets [centroids $pattern]
    list [lsort -unique [dict values $offsets]] [dict get [counts_of $pattern] r1] [dict get [counts_of $pattern] rout]
} -result {0.000000 24 141}

test centroid-taps {the six groups of a tapped R2 share the centre} -body {
    set counts {rout 140 r2xa 56 r2xb 56 r1 24 r2ya 56 r2yb 56}
    lassign [hydsize::pattern::shape $counts 6] rows cols
    lsort -unique [dict values [centroids [hydsize::pattern::place $counts $rows $cols]]]
} -result 0.000000

test row-ends {every row begins and ends with a dummy} -body {
    set counts {rout 141 r2x 110 r1 24 r2y 110}
    lassign [hydsize::pattern::shape $counts 7] rows cols
    set ends {}
    foreach line [hydsize::pattern::place $counts $rows $cols] {
        lappend ends [lindex $line 0][lindex $line end]
    }
    lsort -unique $ends
} -result dd

test two-odd {two groups of odd count cannot share the centre} -body {
    hydsize::pattern::shape {r1 23 rout 141} 7
} -returnCodes error -match glob -result {*all have odd unit counts*}

test odd-even-rows {an odd group needs an odd number of rows} -body {
    hydsize::pattern::shape {r1 24 rout 141} 6
} -returnCodes error -match glob -result {*needs an odd number of rows*}

cleanupTests
