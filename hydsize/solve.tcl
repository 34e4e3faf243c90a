namespace eval hydsize::solve {
    variable sizes_n {8 24}
    variable q_side {8 3 24 5}
    # rppd array as drawn by layout/bgr_r.tcl, um
    variable pitch_x 1.32          ;# unit pitch across a row
    variable pitch_y_base 0.56     ;# row pitch beyond the unit length
    variable pitch_y_group 1.26    ;# and per group, for its tracks
    variable margin_x 8.8          ;# edge columns
    variable margin_y 4.1
    variable ratio_tolerance 0.001   ;# 0.1% of k tilts vref by about 1.3 ppm/C
}

# Branch currents and resistors of the core for one N, at 27 C and the
# typical corners. The diode current is dVBE/R1, which R1 itself sets, so
# the loop runs until R1 and Rout move by less than the smallest unit.
proc hydsize::solve::core {targets tech n} {
    set tmin [dict get $targets tmin]
    set tmax [dict get $targets tmax]
    set middle [expr {($tmin + $tmax) / 2.0}]
    set branch [expr {[dict get $targets i_branch] * 1e-6}]
    set vref [expr {[dict get $targets vref] * 1e-3}]
    set alpha [dict get $targets alpha]
    set smallest [hydsize::model::unit $tech typ 27 [dict get $targets unit_l_min]]

    set dvbe27 [hydsize::model::dvbe $tech typ 27 $n]
    set dvbe0 [hydsize::model::dvbe $tech typ $middle $n]
    set ptat0 [ptat_slope $tech $n $middle]
    set grow [expr {[hydsize::model::unit $tech typ 27 10.0] / [hydsize::model::unit $tech typ $middle 10.0]}]
    set ic1 [expr {0.4 * $branch}]
    set r1 0.0
    set rout 0.0
    for {set pass 1} {$pass <= 100} {incr pass} {
        set ic1Middle [expr {$ic1 * $dvbe0 / $dvbe27 * $grow}]
        set vbe0 [hydsize::model::vbe $tech typ $middle $ic1Middle]
        lassign [hydsize::model::bandgap_fit $tech typ $ic1Middle $tmin $tmax] vbg0 eta
        set delta [delta $tech $n $middle]
        set k [hydsize::model::eq318 $vbg0 $vbe0 $eta $delta \
            [hydsize::model::kelvins $middle] $ptat0]
        set vbe27 [hydsize::model::vbe $tech typ 27 $ic1]
        set newR1 [expr {($dvbe27 + $vbe27 / $k) / $branch}]
        set newRout [expr {$vref * $k * $newR1 / ($alpha * ($vbe27 + $k * $dvbe27))}]   ;# Eq. 3.24
        set moved [expr {abs($newR1 - $r1) < $smallest && abs($newRout - $rout) < $smallest}]
        set r1 $newR1
        set rout $newRout
        set ic1 [expr {$dvbe27 / $r1}]
        if {$moved} break
    }
    if {$pass > 100} {error "R1 did not settle within one unit in 100 passes (N = $n)"}
    dict create n $n k $k vbg0 $vbg0 eta $eta delta $delta vbe0 $vbe0 ic1 $ic1 \
        r1 $r1 r2 [expr {$k * $r1}] rout $rout passes $pass
}

# k for the least worst-corner box drift. The core is held at the unit
# length and R1 count of the rounding and R2 takes any count; a scan of
# +-10% around Eq. 3.18 is refined twice around its best.
proc hydsize::solve::refine {sizes tech pairs tmin tmax} {
    set k0 [dict get $sizes k]
    set best $k0
    foreach {span step} {0.10 0.01 0.01 0.001 0.001 0.0001} {
        set centre $best
        set candidates {}
        for {set x [expr {-$span}]} {$x <= $span + 1e-12} {set x [expr {$x + $step}]} {
            lappend candidates [expr {$centre * (1.0 + $x)}]
        }
        set best [hydsize::numbers::least $candidates [list hydsize::solve::worst_drift $sizes $tech $pairs $tmin $tmax]]
    }
    return $best
}

# The greatest box drift over the hbt and res corners for a ratio k.
proc hydsize::solve::worst_drift {sizes tech pairs tmin tmax k} {
    if {![llength $pairs]} {error "no hbt and res corner to take the drift at"}
    set trial [dict replace $sizes r2a_units 0 r2b_units [expr {$k * [dict get $sizes r1_units]}]]
    set drifts {}
    foreach pair $pairs {
        lassign $pair hbt res
        lappend drifts [hydsize::model::drift $tech $trial $hbt $res $tmin $tmax]
    }
    hydsize::numbers::greatest $drifts
}

# The distinct hbt and res pairs of the specification's corners.
proc hydsize::solve::drift_pairs {spec} {
    set pairs {}
    foreach corner [dict get $spec corners] {
        set pair [list [dict get $corner hbt] [dict get $corner res]]
        if {$pair ni $pairs} {lappend pairs $pair}
    }
    return $pairs
}

# The PTAT term of Eq. 3.18 is VT0 ln N for an ideal diode pair. The
# characterised correction rises with temperature, so the term is taken as
# T0 times the slope of the dVBE model at T0, which equals VT0 ln N when the
# correction is constant.
proc hydsize::solve::ptat_slope {tech n celsius} {
    set low [expr {$celsius - 10.0}]
    set high [expr {$celsius + 10.0}]
    expr {[hydsize::model::kelvins $celsius] *
          ([hydsize::model::dvbe $tech typ $high $n] - [hydsize::model::dvbe $tech typ $low $n]) / 20.0}
}

# delta of Eq. 3.12 for the diode current dVBE/R1(T): d ln Ic / d ln T.
proc hydsize::solve::delta {tech n celsius} {
    set low [expr {$celsius - 10.0}]
    set high [expr {$celsius + 10.0}]
    set iLow [expr {[hydsize::model::dvbe $tech typ $low $n] / [hydsize::model::unit $tech typ $low 10.0]}]
    set iHigh [expr {[hydsize::model::dvbe $tech typ $high $n] / [hydsize::model::unit $tech typ $high 10.0]}]
    expr {log($iHigh / $iLow) / log([hydsize::model::kelvins $high] / [hydsize::model::kelvins $low])}
}

# Tap ratio: the nmos pair reads vx and vy directly (t = 1) when the lowest
# VBE over the hbt corners at tmax still holds its VGS and the tail's knee
# (Eq. 3.26); otherwise a pmos pair reads taps at t = 0.5, which must fit
# under vdd_min at tmin (Eq. 3.30).
proc hydsize::solve::tap {targets tech core} {
    set tmin [dict get $targets tmin]
    set tmax [dict get $targets tmax]
    set lows {}
    set highs {}
    foreach hbt {typ bcs wcs} {
        lappend lows [hydsize::model::vbe $tech $hbt $tmax [dict get $core ic1]]
        lappend highs [hydsize::model::vbe $tech $hbt $tmin [dict get $core ic1]]
    }
    set knee [dict get $targets tail_knee]
    if {[hydsize::numbers::smallest $lows] >= [dict get $targets pair_vgs] + $knee} {
        return 1
    }
    set need [expr {0.5 * [hydsize::numbers::greatest $highs] + [dict get $targets pmos_vsg] + $knee}]
    if {$need <= [dict get $targets vdd_min]} {return 0.5}
    error "neither input pair fits: VBE falls to [format %.3f [hydsize::numbers::smallest $lows]] V at tmax, and taps at t = 0.5 need [format %.3f $need] V"
}

proc hydsize::solve::even {value} {
    expr {2 * int(round($value / 2.0))}
}

# Whole-unit counts. R1 takes the fewest even units within the unit length
# range whose R2/R1 lies within the ratio tolerance of k (else the nearest),
# and the unit is cut to fit R1, so k keeps its accuracy.
proc hydsize::solve::units {targets tech core tap} {
    variable ratio_tolerance
    set r1 [dict get $core r1]
    set k [dict get $core k]
    set large [hydsize::model::unit $tech typ 27 [dict get $targets unit_l_max]]
    set small [hydsize::model::unit $tech typ 27 [dict get $targets unit_l_min]]
    set candidates {}
    for {set count [expr {2 * int(ceil($r1 / $large / 2.0))}]} {$count * $small <= $r1} {incr count 2} {
        if {$count >= 2} {lappend candidates $count}
    }
    if {![llength $candidates]} {
        error "no even unit count fits R1 = [format %.0f $r1] ohm within the unit length range"
    }
    set best {}
    foreach count $candidates {
        if {[ratio_error $k $tap $count] <= $ratio_tolerance} {
            set best $count
            break
        }
    }
    if {$best eq {}} {
        set best [hydsize::numbers::least $candidates [list hydsize::solve::ratio_error $k $tap]]
    }
    lassign [split_r2 $k $tap $best] r2a r2b

    set length [expr {round(100.0 * [hydsize::model::length_for $tech [expr {$r1 / $best}]]) / 100.0}]
    set unit [hydsize::model::unit $tech typ 27 $length]
    set rout [expr {int(round([dict get $core rout] / $unit))}]
    dict create unit_l $length unit_ohm $unit r1_units $best r2a_units $r2a r2b_units $r2b rout_units $rout
}

proc hydsize::solve::split_r2 {k tap r1Units} {
    if {$tap == 1} {return [list 0 [even [expr {$k * $r1Units}]]]}
    set upper [even [expr {(1.0 - $tap) * $k * $r1Units}]]
    set lower [even [expr {$tap * $k * $r1Units}]]
    list $upper $lower
}

proc hydsize::solve::ratio_error {k tap r1Units} {
    lassign [split_r2 $k $tap $r1Units] r2a r2b
    expr {abs(double($r2a + $r2b) / $r1Units - $k) / $k}
}

# Gain from the amplifier input to vref: offset and input noise reach vref
# through it, so the N that makes it least is kept.
proc hydsize::solve::input_gain {solutions n} {
    set solution [dict get $solutions $n]
    expr {[dict get $solution alpha] * [dict get $solution rout_units] / double([dict get $solution r1_units]) / [dict get $solution tap]}
}

# Rows of the resistor array for the squarest outline; a group of odd count
# needs an odd number of rows.
proc hydsize::solve::rows {counts length} {
    set odd 0
    dict for {group count} $counts {if {$count % 2} {set odd 1}}
    set total 0
    dict for {group count} $counts {incr total $count}
    set options {}
    for {set rows 1} {$rows <= 15 && $rows <= $total} {incr rows} {
        if {$odd && $rows % 2 == 0} continue
        lappend options $rows
    }
    hydsize::numbers::least $options [list hydsize::solve::aspect $counts $length]
}

proc hydsize::solve::aspect {counts length rows} {
    variable pitch_x
    variable pitch_y_base
    variable pitch_y_group
    variable margin_x
    variable margin_y
    lassign [hydsize::pattern::shape $counts $rows] rows cols
    set pitch_y [expr {$length + $pitch_y_base + $pitch_y_group * [dict size $counts]}]
    set ratio [expr {(($cols + 2) * $pitch_x + $margin_x) / ($rows * $pitch_y + $margin_y)}]
    expr {abs(log($ratio))}
}

proc hydsize::solve::groups {sizes} {
    if {[dict get $sizes tap] == 1} {
        return [dict create rout [dict get $sizes rout_units] r2x [dict get $sizes r2b_units] \
            r1 [dict get $sizes r1_units] r2y [dict get $sizes r2b_units]]
    }
    dict create rout [dict get $sizes rout_units] \
        r2xa [dict get $sizes r2a_units] r2xb [dict get $sizes r2b_units] \
        r1 [dict get $sizes r1_units] \
        r2ya [dict get $sizes r2a_units] r2yb [dict get $sizes r2b_units]
}

proc hydsize::solve::size {targets tech {pairs {}}} {
    variable sizes_n
    variable q_side
    set temps [dict get $tech temps]
    foreach name {tmin tmax} {
        set value [dict get $targets $name]
        if {$value < [lindex $temps 0] || $value > [lindex $temps end]} {
            error "$name = $value C lies outside the characterised [lindex $temps 0] to [lindex $temps end] C"
        }
    }

    set solutions [dict create]
    foreach n $sizes_n {
        set core [core $targets $tech $n]
        set tap [tap $targets $tech $core]
        set sizes [dict merge $core [units $targets $tech $core $tap]]
        dict set sizes tap $tap
        dict set sizes alpha [dict get $targets alpha]
        # The least worst-corner k is reported beside Eq. 3.18's and not
        # taken, because the core-only drift model misses the MOS part of the
        # drift (doc/hydsize.md, Sizing).
        if {[llength $pairs]} {
            set tmin [dict get $targets tmin]
            set tmax [dict get $targets tmax]
            set least [refine $sizes $tech $pairs $tmin $tmax]
            set rounded [expr {double([dict get $sizes r2a_units] + [dict get $sizes r2b_units]) / [dict get $sizes r1_units]}]
            dict set sizes k_least $least
            dict set sizes drift_least [worst_drift $sizes $tech $pairs $tmin $tmax $least]
            dict set sizes drift_rounded [worst_drift $sizes $tech $pairs $tmin $tmax $rounded]
        }
        dict set solutions $n $sizes
    }
    set n [hydsize::numbers::least $sizes_n [list hydsize::solve::input_gain $solutions]]
    set sizes [dict get $solutions $n]
    dict set sizes q_side [dict get $q_side $n]
    dict set sizes kit [dict get $tech kit]
    dict set sizes unit_w [dict get $tech rppd,w]
    dict set sizes tmin [dict get $targets tmin]
    dict set sizes tmax [dict get $targets tmax]

    set counts [groups $sizes]
    set rows [rows $counts [dict get $sizes unit_l]]
    lassign [hydsize::pattern::shape $counts $rows] rows cols
    dict set sizes r_rows $rows
    dict set sizes r_cols $cols
    dict set sizes r_pattern [hydsize::pattern::place $counts $rows $cols]

    foreach key {k r1 r2 rout ic1 unit_l unit_ohm r1_units r2b_units rout_units} {
        hydsize::numbers::positive $key [dict get $sizes $key]
    }
    if {[dict get $sizes r2a_units] < 0} {error "r2a_units came out negative"}

    # PREDICTED OPERATING POINT FOR THE BENCHES
    dict set sizes op_vref [hydsize::model::vref $tech $sizes typ typ 27]
    dict set sizes op_vbe [hydsize::model::vbe $tech typ 27 [dict get $sizes ic1]]

    # MIRROR, AMPLIFIER, BIAS AND START-UP
    dict set sizes branch [expr {[dict get $targets i_branch] * 1e-6}]
    set sizes [dict merge $sizes [hydsize::block::size $sizes]]
    dict for {name size} [dict get $sizes mos] {
        foreach value $size {hydsize::numbers::positive "$name size" $value}
    }
    return $sizes
}

# Predicted figures from the rounded sizes.
proc hydsize::solve::report {sizes tech} {
    set tmin [dict get $sizes tmin]
    set tmax [dict get $sizes tmax]
    puts [format "N = %d, tap t = %g, k = R2/R1 = %.4f (Eq. 3.18, VBG0 %.4f V, eta %.3f, delta %.3f), %d passes" \
        [dict get $sizes n] [dict get $sizes tap] [dict get $sizes k] [dict get $sizes vbg0] [dict get $sizes eta] \
        [dict get $sizes delta] [dict get $sizes passes]]
    if {[dict exists $sizes k_least]} {
        puts [format "least worst-corner k = %.4f (worst core drift %.2f ppm/C), not taken; the rounded k of %.4f gives %.2f ppm/C" \
            [dict get $sizes k_least] [dict get $sizes drift_least] \
            [expr {double([dict get $sizes r2a_units] + [dict get $sizes r2b_units]) / [dict get $sizes r1_units]}] \
            [dict get $sizes drift_rounded]]
    }
    set unit [dict get $sizes unit_ohm]
    puts [format "unit rppd %.2f x %.2f um, %.1f ohm at 27 C" [dict get $sizes unit_w] [dict get $sizes unit_l] $unit]
    foreach {name key} {R1 r1_units R2a r2a_units R2b r2b_units Rout rout_units} {
        set count [dict get $sizes $key]
        puts [format "%-5s %4d units  %9.1f kohm" $name $count [expr {$count * $unit / 1e3}]]
    }
    set core [hydsize::model::core $tech $sizes typ typ 27]
    puts [format "Q1 current %.3f uA, core branch %.3f uA at 27 C" \
        [expr {[dict get $core ic1] * 1e6}] [expr {[dict get $core branch] * 1e6}]]
    puts [format "predicted vref (hbt typ, res typ): %.2f mV at %g C, %.2f mV at 27 C, %.2f mV at %g C" \
        [expr {1e3 * [hydsize::model::vref $tech $sizes typ typ $tmin]}] $tmin \
        [expr {1e3 * [hydsize::model::vref $tech $sizes typ typ 27]}] \
        [expr {1e3 * [hydsize::model::vref $tech $sizes typ typ $tmax]}] $tmax]
    puts "predicted box drift, ppm/C:"
    puts [format "%-10s %8s %8s %8s" hbt\\res typ bcs wcs]
    foreach hbt {typ bcs wcs} {
        set row [list]
        foreach res {typ bcs wcs} {
            lappend row [format %8.2f [hydsize::model::drift $tech $sizes $hbt $res $tmin $tmax]]
        }
        puts [format "%-10s %s" $hbt [join $row " "]]
    }
}

proc hydsize::solve::save {sizes path targetsFile techFile} {
    set lines {}
    lappend lines "# Generated by bin/hydsize size from [file tail $targetsFile] and [file tail $techFile]. Do not edit."
    foreach key {kit n q_side tap unit_w unit_l r1_units r2a_units r2b_units rout_units r_rows r_cols} {
        lappend lines "set sizing($key) [dict get $sizes $key]"
    }
    foreach key {k alpha unit_ohm r1 r2 rout ic1 op_vref op_vbe} {
        lappend lines [format "set sizing(%s) %.6g" $key [dict get $sizes $key]]
    }
    lappend lines "set sizing(r_pattern) \{"
    foreach row [dict get $sizes r_pattern] {lappend lines "    \{$row\}"}
    lappend lines "\}"
    foreach key {mirror_units output_units rb_units re_units} {
        lappend lines "set sizing($key) [dict get $sizes $key]"
    }
    lappend lines "set sizing(cea) \{[dict get $sizes cea]\}"
    lappend lines "set sizing(comp) \{[dict get $sizes comp]\}"
    lappend lines "set sizing(mos) \{"
    dict for {name size} [dict get $sizes mos] {lappend lines [format "    %-9s \{%s\}" $name $size]}
    lappend lines "\}"
    hydsize::save_lines $path $lines
}
