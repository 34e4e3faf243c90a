namespace eval hydsize::mos {
    variable logs
    array set logs {}
    variable vds_limit 1.5   ;# the models' maximum drain-source voltage, V
    variable step 1e-3       ;# finite differences for gm and gds, V
    variable tolerance 1e-6  ;# gate voltage found to, V
}

# Tables are read by the key type,W,L,corner; the geometry must be one the
# tech file lists, with W and L in um for one finger.
proc hydsize::mos::key {tech type width length corner} {
    if {$type ni {nmos pmos}} {error "MOS type '$type' is neither nmos nor pmos"}
    hydsize::numbers::positive "width" $width
    hydsize::numbers::positive "length" $length
    if {![dict exists $tech mos,corners]} {
        error "tech file has no MOS tables; run 'hydsize characterise'"
    }
    if {$corner ni [dict get $tech mos,corners]} {
        error "MOS corner '$corner' is not one of [dict get $tech mos,corners]"
    }
    set geometry [list [format %g $width] [format %g $length]]
    if {$geometry ni [dict get $tech mos,$type]} {
        error "tech file has no $type [lindex $geometry 0] x [lindex $geometry 1] um; run 'hydsize characterise'"
    }
    return [join [list $type {*}$geometry $corner] ,]
}

# The characterised temperatures either side of celsius, and the fraction
# of the way from the lower to the upper one. Arguments to locate are made
# doubles because it divides them as given, and integers would truncate.
proc hydsize::mos::bracket {tech celsius} {
    set temps [dict get $tech mos,temps]
    if {![hydsize::numbers::finite $celsius]} {error "temperature '$celsius' is not a number"}
    if {[catch {hydsize::numbers::locate $temps [expr {double($celsius)}]} found]} {
        error "$celsius C lies outside the characterised [lindex $temps 0] to [lindex $temps end] C"
    }
    lassign $found index fraction
    list [lindex $temps $index] [lindex $temps [expr {$index + 1}]] $fraction
}

# MONOTONE CUBIC
# Piecewise cubic Hermite with the knot slopes of Fritsch and Butland (as
# in pchip): a weighted harmonic mean of the two secants, zero at a local
# extreme. The slope of a knot is the same on both of its intervals, so gm
# and gds stay continuous across the rows, and the cubic never overshoots.
proc hydsize::mos::knot_slope {xs ys k} {
    set last [expr {[llength $xs] - 1}]
    if {$last == 1} {
        return [expr {([lindex $ys 1] - [lindex $ys 0]) / double([lindex $xs 1] - [lindex $xs 0])}]
    }
    if {$k == 0 || $k == $last} {
        # second-order one-sided slope, zeroed if it turns against the end
        # interval and held within three times its secant
        set sign [expr {$k == 0 ? 1 : -1}]
        set a $k
        set b [expr {$k + $sign}]
        set c [expr {$k + 2 * $sign}]
        set h0 [expr {double([lindex $xs $b] - [lindex $xs $a])}]
        set h1 [expr {double([lindex $xs $c] - [lindex $xs $b])}]
        set d0 [expr {([lindex $ys $b] - [lindex $ys $a]) / $h0}]
        set d1 [expr {([lindex $ys $c] - [lindex $ys $b]) / $h1}]
        set slope [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
        if {$slope * $d0 <= 0} {return 0.0}
        if {$d0 * $d1 < 0 && abs($slope) > abs(3 * $d0)} {return [expr {3 * $d0}]}
        return $slope
    }
    set h0 [expr {double([lindex $xs $k] - [lindex $xs $k-1])}]
    set h1 [expr {double([lindex $xs $k+1] - [lindex $xs $k])}]
    set d0 [expr {([lindex $ys $k] - [lindex $ys $k-1]) / $h0}]
    set d1 [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $h1}]
    if {$d0 * $d1 <= 0} {return 0.0}
    expr {3.0 * ($h0 + $h1) / ((2 * $h1 + $h0) / $d0 + ($h1 + 2 * $h0) / $d1)}
}

proc hydsize::mos::cubic {xs ys x} {
    lassign [hydsize::numbers::locate $xs [expr {double($x)}]] k t
    set h [expr {double([lindex $xs $k+1] - [lindex $xs $k])}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    set m0 [knot_slope $xs $ys $k]
    set m1 [knot_slope $xs $ys [expr {$k + 1}]]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $h * $m0
          + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $h * $m1}
}

# On a knot the stored value itself, which exp(log) would not give back to
# the last bit. The logs of a row are kept once they are taken.
proc hydsize::mos::log_cubic {xs values x} {
    variable logs
    set knot [lsearch -exact -real $xs $x]
    if {$knot >= 0} {return [expr {double([lindex $values $knot])}]}
    if {![info exists logs($values)]} {
        set logs($values) [lmap value $values {expr {log($value)}}]
    }
    expr {exp([cubic $xs $logs($values) $x])}
}

# CURRENT
# |id| at one characterised temperature: a cubic in log |id| along the gate,
# and a monotone cubic along the drain through the rows and zero current at
# zero drain voltage, so that the knee keeps its shape and gds there is not
# the slope of a whole interval. Above the last row it goes on with the
# slope of the last two rows.
proc hydsize::mos::table_current {tech key celsius vgs vds} {
    set table [dict get $tech mos,id,$key,$celsius]
    set gates [dict get $tech mos,vgs]
    set drains [dict get $tech mos,vds]
    set last [expr {[llength $drains] - 1}]
    if {$vds >= [lindex $drains $last]} {
        set low [log_cubic $gates [lindex $table $last-1] $vgs]
        set high [log_cubic $gates [lindex $table $last] $vgs]
        set d0 [lindex $drains $last-1]
        set d1 [lindex $drains $last]
        return [expr {$high + ($vds - $d1) * ($high - $low) / ($d1 - $d0)}]
    }
    # only the rows that the knot slopes of its interval use
    set xs [list 0.0 {*}$drains]
    set k [lindex [hydsize::numbers::locate $xs [expr {double($vds)}]] 0]
    set ys [list 0.0]
    set index 1
    foreach row $table {
        if {$index >= $k - 1 && $index <= $k + 2} {
            lappend ys [log_cubic $gates $row $vgs]
        } else {
            lappend ys 0.0
        }
        incr index
    }
    cubic $xs $ys $vds
}

proc hydsize::mos::check_gate {tech vgs} {
    set gates [dict get $tech mos,vgs]
    if {![hydsize::numbers::finite $vgs] || $vgs < [lindex $gates 0] || $vgs > [lindex $gates end]} {
        error "|VGS| of $vgs V lies outside the characterised [lindex $gates 0] to [lindex $gates end] V"
    }
}

proc hydsize::mos::check_drain {vds} {
    variable vds_limit
    if {![hydsize::numbers::finite $vds] || $vds < 0 || $vds > $vds_limit} {
        error "|VDS| of $vds V lies outside 0 to $vds_limit V"
    }
}

# Between characterised temperatures log |id| is taken as linear in
# temperature.
proc hydsize::mos::current {tech type width length corner celsius vgs vds} {
    set key [key $tech $type $width $length $corner]
    check_gate $tech $vgs
    check_drain $vds
    lassign [bracket $tech $celsius] low high fraction
    surface $tech $key $low $high $fraction $vgs $vds
}

proc hydsize::mos::surface {tech key low high fraction vgs vds} {
    if {$vds == 0} {return 0.0}
    set atLow [table_current $tech $key $low $vgs $vds]
    if {$fraction == 0} {return $atLow}
    set atHigh [table_current $tech $key $high $vgs $vds]
    if {$atLow <= 0 || $atHigh <= 0} {
        error "the tables of $key give no positive current at |VGS| $vgs V and |VDS| $vds V"
    }
    expr {exp(log($atLow) + $fraction * (log($atHigh) - log($atLow)))}
}

# GATE VOLTAGE
# The lowest gate voltage that carries id: the first grid interval whose
# current reaches id, then bisection inside it. The current need not rise
# everywhere (leakage floor, high-drive roll-off), so the scan comes first.
# A current within 1e-9 of a table end counts as inside, because exp(log)
# does not give the stored value back to the last bit.
proc hydsize::mos::vgs {tech type width length corner celsius id vds} {
    set key [key $tech $type $width $length $corner]
    hydsize::numbers::positive "drain current" $id
    check_drain $vds
    lassign [bracket $tech $celsius] low high fraction
    find_gate $tech $key $low $high $fraction $id $vds \
        "$type $width x $length um at $corner and $celsius C"
}

proc hydsize::mos::find_gate {tech key low high fraction id vds device} {
    variable tolerance
    set gates [dict get $tech mos,vgs]
    set below {}
    foreach gate $gates {
        set value [surface $tech $key $low $high $fraction $gate $vds]
        if {$value >= $id * (1 - 1e-9)} {
            if {$below eq {}} {
                if {$value <= $id * (1 + 1e-9)} {return $gate}
                break
            }
            set top $gate
            while {$top - $below > $tolerance} {
                set middle [expr {($below + $top) / 2.0}]
                if {[surface $tech $key $low $high $fraction $middle $vds] < $id} {
                    set below $middle
                } else {
                    set top $middle
                }
            }
            return [expr {($below + $top) / 2.0}]
        }
        set below $gate
    }
    set currents [lmap gate $gates {surface $tech $key $low $high $fraction $gate $vds}]
    error [format "%s carries %.4g A to %.4g A at |VDS| %s V; %.4g A lies outside" $device \
        [lindex $currents 0] [tcl::mathfunc::max {*}$currents] $vds $id]
}

# SMALL-SIGNAL POINT
proc hydsize::mos::point {tech type width length corner celsius id vds} {
    variable step
    variable vds_limit
    set key [key $tech $type $width $length $corner]
    hydsize::numbers::positive "drain current" $id
    check_drain $vds
    lassign [bracket $tech $celsius] low high fraction
    set gate [find_gate $tech $key $low $high $fraction $id $vds \
        "$type $width x $length um at $corner and $celsius C"]

    set gates [dict get $tech mos,vgs]
    set below [expr {max($gate - $step, [lindex $gates 0])}]
    set above [expr {min($gate + $step, [lindex $gates end])}]
    set gm [expr {([surface $tech $key $low $high $fraction $above $vds]
                   - [surface $tech $key $low $high $fraction $below $vds]) / ($above - $below)}]
    set below [expr {max($vds - $step, 0.0)}]
    set above [expr {min($vds + $step, $vds_limit)}]
    set gds [expr {([surface $tech $key $low $high $fraction $gate $above]
                    - [surface $tech $key $low $high $fraction $gate $below]) / ($above - $below)}]
    hydsize::numbers::positive "gm of $key at $id A" $gm

    # noise and capacitance rows, log-linear and linear in temperature
    set noiseGates [dict get $tech mos,noise_vgs]
    if {$gate < [lindex $noiseGates 0] || $gate > [lindex $noiseGates end]} {
        error "|VGS| of $gate V lies outside the noise rows' [lindex $noiseGates 0] to [lindex $noiseGates end] V"
    }
    set sidLow [log_cubic $noiseGates [dict get $tech mos,sid,$key,$low] $gate]
    set cggLow [cubic $noiseGates [dict get $tech mos,cgg,$key,$low] $gate]
    set sid $sidLow
    set cgg $cggLow
    if {$fraction > 0} {
        set sidHigh [log_cubic $noiseGates [dict get $tech mos,sid,$key,$high] $gate]
        set cggHigh [cubic $noiseGates [dict get $tech mos,cgg,$key,$high] $gate]
        set sid [expr {exp(log($sidLow) + $fraction * (log($sidHigh) - log($sidLow)))}]
        set cgg [expr {$cggLow + $fraction * ($cggHigh - $cggLow)}]
    }

    # vdsat is the gm/ID estimate 2 ID / gm
    dict create vgs $gate gm $gm gds $gds vdsat [expr {2.0 * $id / $gm}] sid $sid cgg $cgg
}
