namespace eval hydsize::numbers {}

# Tcl's own number check accepts Inf, NaN, 1e400 and 0x10, and expr reads 010
# as octal, so table values are matched as plain decimals first.
proc hydsize::numbers::plain {text} {
    if {![regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?$} $text]} {
        error "'$text' is not a plain decimal number"
    }
    if {[catch {expr {double($text)}} value] || ![finite $value]} {
        error "'$text' is too large"
    }
    return $value
}

proc hydsize::numbers::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && $value < Inf && $value > -Inf}
}

proc hydsize::numbers::positive {name value} {
    if {![finite $value] || $value <= 0} {
        error "$name came out as $value, not a finite positive number"
    }
    return $value
}

# The candidate whose cost is least; the first one wins a tie.
proc hydsize::numbers::least {candidates costProc} {
    set best {}
    set bestCost {}
    foreach candidate $candidates {
        set cost [{*}$costProc $candidate]
        if {![finite $cost]} {error "cost of $candidate is $cost"}
        if {$best eq {} || $cost < $bestCost} {
            set best $candidate
            set bestCost $cost
        }
    }
    if {$best eq {}} {error "no candidate to choose from"}
    return $best
}

# Both refuse a value that is not a finite number, whatever its place, so a
# NaN or a word never wins by the order of comparison.
proc hydsize::numbers::greatest {values} {
    extreme $values greatest
}

proc hydsize::numbers::smallest {values} {
    extreme $values least
}

proc hydsize::numbers::extreme {values which} {
    if {![llength $values]} {error "no value to take the $which of"}
    foreach value $values {
        if {![finite $value]} {error "'$value' is not a finite number, so there is no $which"}
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {($which eq "greatest" && $value > $pick) || ($which eq "least" && $value < $pick)} {
            set pick $value
        }
    }
    return $pick
}

# Linear interpolation in a sorted axis; outside it is an error, never a
# quiet extrapolation.
proc hydsize::numbers::locate {axis x} {
    set last [expr {[llength $axis] - 1}]
    if {$x < [lindex $axis 0] - 1e-9 || $x > [lindex $axis $last] + 1e-9} {
        error "$x lies outside [lindex $axis 0] to [lindex $axis $last]"
    }
    set i 0
    foreach upper [lrange $axis 1 end-1] {
        if {$x <= $upper} break
        incr i
    }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i + 1}]]
    list $i [expr {double($x - $x0) / ($x1 - $x0)}]
}

proc hydsize::numbers::interpolate {axis values x} {
    lassign [locate $axis $x] i f
    set y0 [lindex $values $i]
    set y1 [lindex $values [expr {$i + 1}]]
    expr {$y0 + $f * ($y1 - $y0)}
}
