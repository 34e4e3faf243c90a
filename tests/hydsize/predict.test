source [file join [file dirname [info script]] common.tcl]

# PREDICTED VREF AGAINST NGSPICE
# The core cells as netlisted from the committed schematics, with an ideal
# amplifier and mirror, against hydsize's own prediction from the same sizes.
set folder [scratch predict]
set netlist [file join $root build netlist]
testConstraint netlist [expr {[file exists [file join $netlist bgr_q.spice]] && [file exists [file join $netlist bgr_r.spice]]}]
set tech [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]
set sizes [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]

proc deck {hbt res celsius control} {
    global netlist sizes
    set handle [open [file join $::cases core_ideal.sp] r]
    set deck [read $handle]
    close $handle
    string map [list @MODELS@ [hydsize::kit_models ihp-sg13g2] @HBT@ $hbt @RES@ $res \
        @NETLIST@ $netlist @TEMP@ $celsius @ALPHA@ [dict get $sizes alpha] @CONTROL@ $control] $deck
}

# The loop must close and the point must be the live one.
proc live {where vref offset} {
    if {abs($offset) > 1e-4} {error "the ideal loop did not close at $where: vx - vy = $offset V"}
    if {$vref < 0.6 || $vref > 1.0} {error "not the live operating point at $where: vref = $vref V"}
}

proc simulated {hbt res celsius} {
    global folder
    set control "op\nlet vref = v(vo)\nlet offset = v(vx) - v(vy)\necho \"core \$&vref \$&offset\""
    set models [hydsize::kit_models ihp-sg13g2]
    set output [hydsize::characterise::simulate $models [file join $folder $hbt-$res-$celsius] \
        [deck $hbt $res $celsius $control]]
    set rows [hydsize::characterise::parse $output core 2 $folder]
    if {[llength $rows] != 1} {error "no operating point at $hbt, $res, $celsius C"}
    lassign [lindex $rows 0] vref offset
    live "$hbt, $res, $celsius C" $vref $offset
    return $vref
}

# vref at whole temperatures, by a sweep in 1 C steps from a live operating
# point at the middle out to each end, so that the live branch is followed.
# Every point of both sweeps must be live, and each sweep must reach its end,
# because ngspice answers an index past the end with the last point and a
# warning.
proc swept {hbt res middle low high points} {
    global folder
    set control "op\n"
    foreach {end step} [list $high 1 $low -1] {
        append control "dc temp $middle $end $step\n"
        append control "let vref = v(vo)\nlet offset = abs(v(vx) - v(vy))\n"
        append control "let least = minimum(vref)\nlet most = maximum(vref)\nlet worst = maximum(offset)\n"
        append control "let count = length(vref)\n"
        append control "echo \"sweep $step \$&count \$&least \$&most \$&worst\"\n"
        foreach celsius $points {
            if {($celsius - $middle) * $step < 0} continue
            set index [expr {int(abs($celsius - $middle))}]
            append control "let at = vref\[$index\]\necho \"core $celsius \$&at\"\n"
        }
    }
    set models [hydsize::kit_models ihp-sg13g2]
    set output [hydsize::characterise::simulate $models [file join $folder $hbt-$res-sweep] \
        [deck $hbt $res $middle $control]]
    set sweeps [hydsize::characterise::parse $output sweep 5 $folder]
    if {[lsort [lmap row $sweeps {lindex $row 0}]] ne {-1 1}} {error "the sweeps at $hbt, $res did not both run"}
    foreach row $sweeps {
        lassign $row step count least most worst
        set end [expr {$step > 0 ? $high : $low}]
        if {$count != abs($end - $middle) + 1} {
            error "the sweep from $middle to $end C at $hbt, $res stopped after [expr {int($count)}] points"
        }
        live "$hbt, $res, sweep [lsort -integer [list $middle $low $high]]" $least $worst
        live "$hbt, $res, sweep [lsort -integer [list $middle $low $high]]" $most $worst
    }
    set values [dict create]
    foreach row [hydsize::characterise::parse $output core 2 $folder] {
        lassign $row celsius vref
        dict set values [expr {int($celsius)}] $vref
    }
    foreach celsius $points {
        if {![dict exists $values $celsius]} {error "no vref at $celsius C from the sweep at $hbt, $res"}
    }
    return $values
}

test vref-typ {predicted vref at 27 C within 0.1% of the simulated core} -constraints netlist -body {
    set predicted [hydsize::model::vref $tech $sizes typ typ 27]
    set value [simulated typ typ 27]
    if {abs($predicted - $value) > 1e-3 * $value} {
        return "predicted [format %.5f $predicted] V, simulated [format %.5f $value] V"
    }
    return ok
} -result ok

# The corner with the steepest predicted tilt: the sign and size of the
# change from tmin to tmax must agree within 20%.
test tilt-corner {predicted tilt from -40 to 100 C at hbt wcs, res bcs} -constraints netlist -body {
    set predicted [expr {[hydsize::model::vref $tech $sizes wcs bcs 100] - [hydsize::model::vref $tech $sizes wcs bcs -40]}]
    set value [expr {[simulated wcs bcs 100] - [simulated wcs bcs -40]}]
    if {$predicted * $value <= 0 || abs($predicted - $value) > 0.2 * abs($value)} {
        return "predicted [format %.3f [expr {1e3 * $predicted}]] mV, simulated [format %.3f [expr {1e3 * $value}]] mV"
    }
    return ok
} -result ok

# Five temperatures from tmin to tmax at typ. Each point within 0.1% of the
# prediction, and the spread (greatest less least) within 0.2 mV of the
# predicted one. The typical spread is near 1 mV, and R2 off by 10% gives
# about 14 mV.
test spread-typ {predicted vref over five temperatures at typ against the simulated core} -constraints netlist -body {
    set targets [hydsize::targets::read [file join $root targets bgr.targets]]
    set tmin [expr {int([dict get $targets tmin])}]
    set tmax [expr {int([dict get $targets tmax])}]
    set points [lmap step {0 1 2 3 4} {expr {$tmin + $step * ($tmax - $tmin) / 4}}]
    set simulated [swept typ typ [lindex $points 2] $tmin $tmax $points]
    set predicted {}
    set values {}
    set misses {}
    foreach celsius $points {
        set p [hydsize::model::vref $tech $sizes typ typ $celsius]
        set v [dict get $simulated $celsius]
        lappend predicted $p
        lappend values $v
        if {abs($p - $v) > 1e-3 * $v} {
            lappend misses [format "%d C: predicted %.5f V, simulated %.5f V" $celsius $p $v]
        }
    }
    set spreadP [expr {[hydsize::numbers::greatest $predicted] - [hydsize::numbers::smallest $predicted]}]
    set spreadV [expr {[hydsize::numbers::greatest $values] - [hydsize::numbers::smallest $values]}]
    if {abs($spreadP - $spreadV) > 0.2e-3} {
        lappend misses [format "spread predicted %.3f mV, simulated %.3f mV" [expr {1e3 * $spreadP}] [expr {1e3 * $spreadV}]]
    }
    puts [format "spread-typ at %s C: predicted %s mV, simulated %s mV" [join $points /] \
        [join [lmap x $predicted {format %.3f [expr {1e3 * $x}]}] /] [join [lmap x $values {format %.3f [expr {1e3 * $x}]}] /]]
    if {[llength $misses]} {return [join $misses "; "]}
    return ok
} -result ok

# PREDICTED FIGURES AGAINST SCHEMATIC RUN 6
# tests/fixtures/schematic_run_6_values.csv is the values.csv of "schematic
# run 6", the signoff run of signoff/bgr.toml on the committed sizing, as
# written. At tt, 27 C it gave 0.83634 uV/rtHz and 7.49736 uA, and
# -66.5249 dB of supply rejection at tt, -40 C.
set run6 [file join $root tests fixtures schematic_run_6_values.csv]
set spec [hydsize::spec::read [file join $root signoff bgr.limits.toml]]

# The single schematic value of a row at a corner and temperature.
proc run_value {path row corner celsius} {
    global spec
    set found {}
    foreach value [hydsize::compare::values $path $spec] {
        if {[dict get $value row] ne $row || [dict get $value corner] ne $corner} continue
        if {[dict get $value netlist] ne "schematic" || [dict get $value sample] ne {} || [dict get $value statistic] ne {}} continue
        set at [dict get $value at]
        if {[dict keys $at] ne {temp} || [dict get $at temp] != $celsius} continue
        lappend found [dict get $value value]
    }
    if {[llength $found] != 1} {error "[file tail $path] holds [llength $found] values of $row at $corner, $celsius C"}
    lindex $found 0
}

proc corner_named {name} {
    foreach corner [dict get $::spec corners] {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "the specification has no corner $name"
}

# Operating point, small-signal model and noise terms of one place, once.
proc predicted {name celsius} {
    global tech sizes
    if {![info exists ::predictions($name,$celsius)]} {
        set corner [corner_named $name]
        set op [hydsize::predict::point $tech $sizes $corner $celsius]
        set p [hydsize::predict::linear $tech $sizes $op]
        set terms [hydsize::predict::noise_terms $tech $sizes $op $p $hydsize::predict::noise_frequency]
        set ::predictions($name,$celsius) [dict create op $op p $p terms $terms]
    }
    set ::predictions($name,$celsius)
}

test run6-noise {predicted noise_10k at tt, 27 C within 20% of schematic run 6} -body {
    set value [run_value $run6 noise_10k tt 27]
    set noise [expr {1e6 * [hydsize::predict::noise_total [dict get [predicted tt 27] terms]]}]
    if {![near $noise $value 0.2]} {return "predicted [format %.4g $noise] uV/rtHz, simulated $value uV/rtHz"}
    return ok
} -result ok

# hydsize's goal for the supply current is 5%.
test run6-supply {predicted supply current at tt, 27 C within 5% of schematic run 6} -body {
    set value [run_value $run6 supply_current tt 27]
    set supply [expr {1e6 * [dict get [predicted tt 27] op supply]}]
    if {![near $supply $value 0.05]} {return "predicted [format %.4g $supply] uA, simulated $value uA"}
    return ok
} -result ok

# The supply rejection is taken at -40 C, where the model lies closest to
# the simulation. At 27 C it predicts a deeper null than the block has.
# A supply path into pg of the wrong sign gives about -20 dB.
test run6-psrr {predicted psrr_1k at tt, -40 C within 6 dB of schematic run 6} -body {
    set value [run_value $run6 psrr_1k tt -40]
    set psrr [hydsize::predict::psrr [dict get [predicted tt -40] p] $hydsize::predict::psrr_frequency]
    if {abs($psrr - $value) > 6.0} {return "predicted [format %.2f $psrr] dB, simulated $value dB"}
    return ok
} -result ok

test run6-no-value {a place the run does not hold fails} -body {
    run_value $run6 noise_10k tt 28
} -returnCodes error -result {schematic_run_6_values.csv holds 0 values of noise_10k at tt, 28 C}

# A copy of the run with one line changed.
proc altered {name from to} {
    global run6 folder
    set handle [open $run6 r]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {error "[file tail $run6] has no line '$from'"}
    set path [file join $folder $name.csv]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

test run6-garbled {a value that is not a number fails} -body {
    set path [altered garbled "noise_10k,tt temp=27,0.83634," "noise_10k,tt temp=27,0.83 634,"]
    run_value $path noise_10k tt 27
} -returnCodes error -match glob -result {*'0.83 634' is not a finite number}

test run6-twice {a place held twice fails} -body {
    set line "noise_10k,tt temp=27,0.83634,uV/rtHz,schematic\n"
    set path [altered twice $line $line$line]
    run_value $path noise_10k tt 27
} -returnCodes error -result {twice.csv holds 2 values of noise_10k at tt, 27 C}

test run6-no-file {a missing values file fails} -body {
    run_value [file join $folder none.csv] noise_10k tt 27
} -returnCodes error -match glob -result {*none.csv: no values file}

cleanupTests
