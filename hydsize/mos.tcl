namespace eval hydsize::mos {
    variable vds_limit 1.5   ;# the models' maximum drain-source voltage, V
    variable step 1e-3       ;# finite differences for gm and gds, V
    variable tolerance 1e-6  ;# gate voltage found to, V

    # CACHES
    # Rows and axes are kept by their content, for any tech table. The rest
    # hold results for the tech table in cached_tech only, by every other
    # input including the settings above, and are emptied when another tech
    # table is asked for. A whole predict keeps about 400 MB of them.
    variable rows
    array set rows {}
    variable rising
    array set rising {}
    variable cached_tech {}
    variable drain_plans {}
    variable caches {keys brackets places currents gates points grids trees tables cuts
                     drain_points gate_points noise_rows}
    foreach cache $caches {
        variable $cache
        array set $cache {}
    }
}

# The caches are kept while the same tech table comes back. That is the
# same value, which a string compare finds at once without reading it.
# The caches are keyed by the string forms of their arguments, which tell
# every two doubles apart only at the default tcl_precision of 0.
proc hydsize::mos::use {tech} {
    variable cached_tech
    variable caches
    if {$::tcl_precision != 0} {error "the MOS lookups need tcl_precision 0, not $::tcl_precision"}
    if {$tech eq $cached_tech} return
    foreach cache $caches {
        variable $cache
        array unset $cache
        array set $cache {}
    }
    variable drain_plans {}
    set cached_tech $tech
}

# Tables are read by the key type,W,L,corner; the geometry must be one the
# tech file lists, with W and L in um for one finger.
proc hydsize::mos::key {tech type width length corner} {
    variable cached_tech
    variable keys
    if {$tech ne $cached_tech} {use $tech}
    set call [list $type $width $length $corner]
    if {[info exists keys($call)]} {return $keys($call)}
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
    set keys($call) [join [list $type {*}$geometry $corner] ,]
}

# The characterised temperatures either side of celsius, and the fraction
# of the way from the lower to the upper one. Arguments to locate are made
# doubles because it divides them as given, and integers would truncate.
proc hydsize::mos::bracket {tech celsius} {
    variable cached_tech
    variable brackets
    if {$tech ne $cached_tech} {use $tech}
    if {[info exists brackets($celsius)]} {return $brackets($celsius)}
    set temps [dict get $tech mos,temps]
    if {![hydsize::numbers::finite $celsius]} {error "temperature '$celsius' is not a number"}
    if {[catch {hydsize::numbers::locate $temps [expr {double($celsius)}]} found]} {
        error "$celsius C lies outside the characterised [lindex $temps 0] to [lindex $temps end] C"
    }
    lassign $found index fraction
    set brackets($celsius) [list [lindex $temps $index] [lindex $temps [expr {$index + 1}]] $fraction]
}

# MONOTONE CUBIC
# Piecewise cubic Hermite with the knot slopes of Fritsch and Butland (as
# in pchip): a weighted harmonic mean of the two secants, zero at a local
# extreme. The slope of a knot is the same on both of its intervals, so gm
# and gds stay continuous across the rows, and the cubic never overshoots.
proc hydsize::mos::knot_slope {xs ys k} {
    planned_slope [knot_plan $xs $k] $ys
}

# The part of a knot slope that depends on the knots alone: its kind, the
# three knots it reads and the weights of their intervals.
proc hydsize::mos::knot_plan {xs k} {
    set last [expr {[llength $xs] - 1}]
    if {$last == 1} {
        return [list secant 0 1 1 [expr {double([lindex $xs 1] - [lindex $xs 0])}]]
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
        return [list end $a $b $c $h0 $h1 [expr {2 * $h0 + $h1}] [expr {$h0 + $h1}]]
    }
    set h0 [expr {double([lindex $xs $k] - [lindex $xs $k-1])}]
    set h1 [expr {double([lindex $xs $k+1] - [lindex $xs $k])}]
    list inner [expr {$k - 1}] $k [expr {$k + 1}] $h0 $h1 \
        [expr {3.0 * ($h0 + $h1)}] [expr {2 * $h1 + $h0}] [expr {$h1 + 2 * $h0}]
}

proc hydsize::mos::planned_slope {plan ys} {
    lassign $plan kind a b c h0 h1 u v w
    if {$kind eq "secant"} {
        return [expr {([lindex $ys 1] - [lindex $ys 0]) / $h0}]
    }
    set d0 [expr {([lindex $ys $b] - [lindex $ys $a]) / $h0}]
    set d1 [expr {([lindex $ys $c] - [lindex $ys $b]) / $h1}]
    if {$kind eq "end"} {
        set slope [expr {($u * $d0 - $h0 * $d1) / $v}]
        if {$slope * $d0 <= 0} {return 0.0}
        if {$d0 * $d1 < 0 && abs($slope) > abs(3 * $d0)} {return [expr {3 * $d0}]}
        return $slope
    }
    if {$d0 * $d1 <= 0} {return 0.0}
    expr {$u / ($v / $d0 + $w / $d1)}
}

proc hydsize::mos::cubic {xs ys x} {
    lassign [hydsize::numbers::locate $xs [expr {double($x)}]] k t
    hermite $xs $ys [knot_slope $xs $ys $k] [knot_slope $xs $ys [expr {$k + 1}]] $k $t
}

# The cubic on interval k at the fraction t, given its two knot slopes.
proc hydsize::mos::hermite {xs ys m0 m1 k t} {
    set h [expr {double([lindex $xs $k+1] - [lindex $xs $k])}]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $h * $m0
          + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $h * $m1}
}

# The logs of a row and their knot slopes, taken once for each row.
proc hydsize::mos::log_row {xs values} {
    variable rows
    set row [list $xs $values]
    if {![info exists rows($row)]} {
        set logs [lmap value $values {expr {log($value)}}]
        set slopes {}
        for {set k 0} {$k < [llength $xs]} {incr k} {
            lappend slopes [knot_slope $xs $logs $k]
        }
        set rows($row) [list $logs $slopes]
    }
    return $rows($row)
}

# CURRENT
# |id| at one characterised temperature: a cubic in log |id| along the gate,
# and a monotone cubic along the drain through the rows and zero current at
# zero drain voltage, so that the knee keeps its shape and gds there is not
# the slope of a whole interval. Above the last row it goes on with the
# slope of the last two rows.
proc hydsize::mos::table_current {tech key celsius vgs vds} {
    variable cached_tech
    variable cuts
    variable drain_points
    variable drain_plans
    if {$tech ne $cached_tech} {use $tech}
    set cut $key,$celsius,$vgs
    if {![info exists cuts($cut)]} {cut $tech $key $celsius $vgs}
    if {![info exists drain_points($vds)]} {drain_point $tech $vds}
    set record $cuts($cut)
    set ys [lindex $record 0]
    lassign $drain_points($vds) k next a b c d
    if {$k eq "above"} {
        set low [lindex $ys end-1]
        set high [lindex $ys end]
        return [expr {$high + ($vds - $b) * ($high - $low) / ($b - $a)}]
    }

    lassign $record ys slopes known
    set wanted [expr {(1 << $k) | (1 << $next)}]
    if {($known & $wanted) == $wanted} {
        set m0 [lindex $slopes $k]
        set m1 [lindex $slopes $next]
    } else {
        set m0 [planned_slope [lindex $drain_plans $k] $ys]
        set m1 [planned_slope [lindex $drain_plans $next] $ys]
        lset slopes $k $m0
        lset slopes $next $m1
        set cuts($cut) [list $ys $slopes [expr {$known | $wanted}]]
    }
    expr {$a * [lindex $ys $k] + $b * $m0 + $c * [lindex $ys $next] + $d * $m1}
}

# Where a drain voltage falls on the drain axis with zero in front: its
# interval and the weights of the cubic there, with the interval's width in
# the two slope weights. Above the last row, the drain voltages of the last
# two rows.
proc hydsize::mos::drain_point {tech vds} {
    variable drain_points
    variable drain_plans
    set drains [dict get $tech mos,vds]
    if {$vds >= [lindex $drains end]} {
        return [set drain_points($vds) [list above {} [lindex $drains end-1] [lindex $drains end]]]
    }
    set xs [list 0.0 {*}$drains]
    if {![llength $drain_plans]} {
        for {set k 0} {$k < [llength $xs]} {incr k} {
            lappend drain_plans [knot_plan $xs $k]
        }
    }
    lassign [interval $xs [expr {double($vds)}]] k t
    set next [expr {$k + 1}]
    set h [expr {double([lindex $xs $next] - [lindex $xs $k])}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    set drain_points($vds) [list $k $next [expr {2 * $t3 - 3 * $t2 + 1}] [expr {($t3 - 2 * $t2 + $t) * $h}] \
        [expr {-2 * $t3 + 3 * $t2}] [expr {($t3 - $t2) * $h}]]
}

# A current table as its stored rows, and for each interval of the gate
# axis the logs and knot slopes of every row at its two ends, made once for
# each table.
proc hydsize::mos::log_table {tech key celsius} {
    variable tables
    set gates [dict get $tech mos,vgs]
    set table [dict get $tech mos,id,$key,$celsius]
    set logRows [lmap row $table {log_row $gates $row}]
    set intervals {}
    for {set k 0} {$k < [llength $gates] - 1} {incr k} {
        set ends {}
        foreach logRow $logRows {
            lassign $logRow logs slopes
            lappend ends [lindex $logs $k] [lindex $slopes $k] [lindex $logs $k+1] [lindex $slopes $k+1]
        }
        lappend intervals $ends
    }
    set tables($key,$celsius) [list $table $intervals]
}

# Every row of a table at one gate voltage, behind the zero current at zero
# drain voltage: the cubic in log |id|, or on a knot the stored value itself,
# which exp(log) would not give back to the last bit. With it go the knot
# slopes along the drain, as they are asked for, and the mask of those.
proc hydsize::mos::cut {tech key celsius vgs} {
    variable tables
    variable cuts
    variable gate_points
    if {![info exists tables($key,$celsius)]} {log_table $tech $key $celsius}
    if {![info exists gate_points($vgs)]} {gate_point $tech $vgs}
    lassign $tables($key,$celsius) table intervals
    lassign $gate_points($vgs) knot k a b c d
    set values [list 0.0]
    if {$knot ne {}} {
        foreach row $table {
            lappend values [expr {double([lindex $row $knot])}]
        }
    } else {
        foreach {y0 m0 y1 m1} [lindex $intervals $k] {
            lappend values [expr {exp($a * $y0 + $b * $m0 + $c * $y1 + $d * $m1)}]
        }
    }
    set cuts($key,$celsius,$vgs) [list $values [lrepeat [llength $values] 0.0] 0]
}

# Where a gate voltage falls on the gate axis: the knot it sits on, or its
# interval and the weights of the cubic there.
proc hydsize::mos::gate_point {tech vgs} {
    variable gate_points
    set gates [dict get $tech mos,vgs]
    set knot [lsearch -exact -real $gates $vgs]
    if {$knot >= 0} {return [set gate_points($vgs) [list $knot]]}
    lassign [interval $gates [expr {double($vgs)}]] k t
    set h [expr {double([lindex $gates $k+1] - [lindex $gates $k])}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    set gate_points($vgs) [list {} $k [expr {2 * $t3 - 3 * $t2 + 1}] [expr {($t3 - 2 * $t2 + $t) * $h}] \
        [expr {-2 * $t3 + 3 * $t2}] [expr {($t3 - $t2) * $h}]]
}

# numbers::locate on an axis, by bisection where the axis rises throughout,
# which gives the same interval. An axis that does not rise, and a point
# outside it, go to locate itself.
proc hydsize::mos::interval {axis x} {
    variable rising
    if {![info exists rising($axis)]} {
        set rising($axis) 1
        foreach lower [lrange $axis 0 end-1] upper [lrange $axis 1 end] {
            if {!([string is double -strict $lower] && [string is double -strict $upper] && $lower < $upper)} {
                set rising($axis) 0
            }
        }
    }
    set last [expr {[llength $axis] - 1}]
    if {!$rising($axis) || $last < 1 || ![string is double -strict $x]
        || !($x >= [lindex $axis 0] && $x <= [lindex $axis $last])} {
        return [hydsize::numbers::locate $axis $x]
    }
    set i [lsearch -sorted -bisect -real $axis $x]
    if {$i >= 0 && [lindex $axis $i] == $x} {incr i -1}
    if {$i < 0} {
        set i 0
    } elseif {$i > $last - 1} {
        set i [expr {$last - 1}]
    }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i + 1}]]
    list $i [expr {double($x - $x0) / ($x1 - $x0)}]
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
    variable cached_tech
    variable currents
    variable places
    variable vds_limit
    if {$tech ne $cached_tech} {use $tech}
    # the currents of a device and gate voltage by drain voltage, and its
    # table key and temperatures once it has passed its checks
    set place [list $type $width $length $corner $celsius $vgs $vds_limit]
    if {[info exists places($place)]} {
        if {[dict exists $currents($place) $vds]} {return [dict get $currents($place) $vds]}
        check_drain $vds
        lassign $places($place) key low high fraction
    } else {
        set key [key $tech $type $width $length $corner]
        check_gate $tech $vgs
        check_drain $vds
        lassign [bracket $tech $celsius] low high fraction
        set places($place) [list $key $low $high $fraction]
        set currents($place) {}
    }
    set value [surface $tech $key $low $high $fraction $vgs $vds]
    dict set currents($place) $vds $value
    return $value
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
    variable cached_tech
    variable gates
    variable vds_limit
    variable tolerance
    if {$tech ne $cached_tech} {use $tech}
    set call [list $type $width $length $corner $celsius $id $vds $vds_limit $tolerance]
    if {[info exists gates($call)]} {return $gates($call)}
    set key [key $tech $type $width $length $corner]
    hydsize::numbers::positive "drain current" $id
    check_drain $vds
    lassign [bracket $tech $celsius] low high fraction
    set gates($call) [find_gate $tech $key $low $high $fraction $id $vds \
        "$type $width x $length um at $corner and $celsius C"]
}

# The currents of the scan are kept by device and drain voltage, and
# worked out in order as far as a scan goes. So are those of the
# bisection, whose first steps are the same for every current that falls
# in the same grid interval.
proc hydsize::mos::find_gate {tech key low high fraction id vds device} {
    variable cached_tech
    variable tolerance
    variable grids
    variable trees
    if {$tech ne $cached_tech} {use $tech}
    set gates [dict get $tech mos,vgs]
    set grid [list $key $low $high $fraction $vds]
    if {![info exists grids($grid)]} {set grids($grid) {}}
    set below {}
    set index 0
    foreach gate $gates {
        if {$index < [llength $grids($grid)]} {
            set value [lindex $grids($grid) $index]
        } else {
            set value [surface $tech $key $low $high $fraction $gate $vds]
            lappend grids($grid) $value
        }
        incr index
        if {$value >= $id * (1 - 1e-9)} {
            if {$below eq {}} {
                if {$value <= $id * (1 + 1e-9)} {return $gate}
                break
            }
            set top $gate
            # taken out of the array while it grows, so that dict set need
            # not copy it
            set tree {}
            if {[info exists trees($grid)]} {
                set tree $trees($grid)
                unset trees($grid)
            }
            while {$top - $below > $tolerance} {
                set middle [expr {($below + $top) / 2.0}]
                if {[dict exists $tree $middle]} {
                    set value [dict get $tree $middle]
                } else {
                    set value [surface $tech $key $low $high $fraction $middle $vds]
                    dict set tree $middle $value
                }
                if {$value < $id} {
                    set below $middle
                } else {
                    set top $middle
                }
            }
            set trees($grid) $tree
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
    variable cached_tech
    variable points
    variable vds_limit
    variable step
    variable tolerance
    if {$tech ne $cached_tech} {use $tech}
    set call [list $type $width $length $corner $celsius $id $vds $vds_limit $step $tolerance]
    if {![info exists points($call)]} {
        set points($call) [point_at $tech $type $width $length $corner $celsius $id $vds]
    }
    return $points($call)
}

proc hydsize::mos::point_at {tech type width length corner celsius id vds} {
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
    lassign [noise_at $tech $key $low $gate] sidLow cggLow
    set sid $sidLow
    set cgg $cggLow
    if {$fraction > 0} {
        lassign [noise_at $tech $key $high $gate] sidHigh cggHigh
        set sid [expr {exp(log($sidLow) + $fraction * (log($sidHigh) - log($sidLow)))}]
        set cgg [expr {$cggLow + $fraction * ($cggHigh - $cggLow)}]
    }

    # vdsat is the gm/ID estimate 2 ID / gm
    dict create vgs $gate gm $gm gds $gds vdsat [expr {2.0 * $id / $gm}] sid $sid cgg $cgg
}

# S_id and cgg at one characterised temperature: the cubic in log S_id, or
# on a knot the stored value, and the cubic in cgg, with the knot slopes of
# both rows taken once for each table.
proc hydsize::mos::noise_at {tech key celsius gate} {
    variable cached_tech
    variable noise_rows
    if {$tech ne $cached_tech} {use $tech}
    set gates [dict get $tech mos,noise_vgs]
    if {![info exists noise_rows($key,$celsius)]} {
        set sid [dict get $tech mos,sid,$key,$celsius]
        set cgg [dict get $tech mos,cgg,$key,$celsius]
        set slopes {}
        for {set k 0} {$k < [llength $gates]} {incr k} {
            lappend slopes [knot_slope $gates $cgg $k]
        }
        set noise_rows($key,$celsius) [list $sid {*}[log_row $gates $sid] $cgg $slopes]
    }
    lassign $noise_rows($key,$celsius) sid logs sidSlopes cgg cggSlopes
    lassign [interval $gates [expr {double($gate)}]] k t
    set next [expr {$k + 1}]
    set knot [lsearch -exact -real $gates $gate]
    if {$knot >= 0} {
        set noise [expr {double([lindex $sid $knot])}]
    } else {
        set noise [expr {exp([hermite $gates $logs [lindex $sidSlopes $k] [lindex $sidSlopes $next] $k $t])}]
    }
    list $noise [hermite $gates $cgg [lindex $cggSlopes $k] [lindex $cggSlopes $next] $k $t]
}
