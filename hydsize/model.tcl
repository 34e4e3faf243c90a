namespace eval hydsize::model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable vbg0 1.206   ;# silicon bandgap at 0 K, V

    # VBE, emission, dVBE and unit values of the tech table in cached_tech, by
    # every other input; another tech table empties them
    variable cached_tech {}
    foreach cache {vbes emissions units dvbes} {
        variable $cache
        array set $cache {}
    }
}

# As in mos, the keys tell doubles apart only at the default tcl_precision.
proc hydsize::model::use {tech} {
    variable cached_tech
    if {$::tcl_precision != 0} {error "the core lookups need tcl_precision 0, not $::tcl_precision"}
    if {$tech eq $cached_tech} return
    foreach cache {vbes emissions units dvbes} {
        variable $cache
        array unset $cache
        array set $cache {}
    }
    set cached_tech $tech
}

# The value of a command for one tech table and call, worked out once.
proc hydsize::model::kept {tech cache call command} {
    variable cached_tech
    if {$tech ne $cached_tech} {use $tech}
    upvar #0 ::hydsize::model::$cache values
    if {![info exists values($call)]} {set values($call) [{*}$command]}
    return $values($call)
}

proc hydsize::model::vt {kelvins} {
    variable boltzmann
    variable charge
    expr {$boltzmann * $kelvins / $charge}
}

proc hydsize::model::kelvins {celsius} {
    variable kelvin
    expr {$celsius + $kelvin}
}

# VBE of one npn13G2 at a collector current: linear in temperature between
# characterised rows, linear in ln(current) between columns.
proc hydsize::model::vbe {tech corner celsius current} {
    kept $tech vbes [list $corner $celsius $current] [list vbe_at $tech $corner $celsius $current]
}

proc hydsize::model::vbe_at {tech corner celsius current} {
    set logs [lmap i [dict get $tech currents] {expr {log($i)}}]
    lassign [hydsize::numbers::locate [dict get $tech temps] $celsius] row fraction
    set table [dict get $tech vbe,$corner]
    set low [hydsize::numbers::interpolate $logs [lindex $table $row] [expr {log($current)}]]
    set high [hydsize::numbers::interpolate $logs [lindex $table [expr {$row + 1}]] [expr {log($current)}]]
    expr {$low + $fraction * ($high - $low)}
}

# Emission correction: the slope of VBE over ln(current) against VT, fitted
# over the low-injection columns from 10 nA to 1 uA.
proc hydsize::model::emission {tech corner celsius} {
    kept $tech emissions [list $corner $celsius] [list emission_at $tech $corner $celsius]
}

proc hydsize::model::emission_at {tech corner celsius} {
    set xs {}
    set ys {}
    foreach current [dict get $tech currents] {
        if {$current > 1.0e-6 * 1.0001} continue
        lappend xs [expr {log($current)}]
        lappend ys [vbe $tech $corner $celsius $current]
    }
    lassign [hydsize::characterise::line_fit $xs $ys] slope
    expr {$slope / [vt [kelvins $celsius]]}
}

# The one dVBE model of hydsize: VT ln N times the characterised correction.
proc hydsize::model::dvbe_ideal {kelvins n correction} {
    expr {[vt $kelvins] * log($n) * $correction}
}

proc hydsize::model::dvbe {tech corner celsius n} {
    kept $tech dvbes [list $corner $celsius $n] [list dvbe_at $tech $corner $celsius $n]
}

proc hydsize::model::dvbe_at {tech corner celsius n} {
    dvbe_ideal [kelvins $celsius] $n [emission $tech $corner $celsius]
}

# Eq. 3.18 of the thesis, with the PTAT voltage given by the dVBE model.
proc hydsize::model::eq318 {vbg0 vbe0 eta delta kelvins dvbe0} {
    expr {($vbg0 - $vbe0 + ($eta - $delta) * [vt $kelvins]) / $dvbe0}
}

# One rppd unit of the characterised width and a length in um.
proc hydsize::model::unit {tech corner celsius length} {
    kept $tech units [list $corner $celsius $length] [list unit_at $tech $corner $celsius $length]
}

proc hydsize::model::unit_at {tech corner celsius length} {
    set temps [dict get $tech temps]
    set perUm [hydsize::numbers::interpolate $temps [dict get $tech rppd,per_um,$corner] $celsius]
    set heads [hydsize::numbers::interpolate $temps [dict get $tech rppd,heads,$corner] $celsius]
    expr {$perUm * $length + $heads}
}

proc hydsize::model::length_for {tech ohms} {
    set perUm [hydsize::numbers::interpolate [dict get $tech temps] [dict get $tech rppd,per_um,typ] 27]
    set heads [hydsize::numbers::interpolate [dict get $tech temps] [dict get $tech rppd,heads,typ] 27]
    expr {($ohms - $heads) / $perUm}
}

# VBG0 and eta of Eq. 3.7 at a constant collector current, by least squares
# over the temperature range with VBE0 taken at its middle. The SiGe base
# puts the fitted VBG0 well below silicon's 1.206 V, so both are fitted.
proc hydsize::model::bandgap_fit {tech corner current tmin tmax} {
    set middle [expr {($tmin + $tmax) / 2.0}]
    set t0 [kelvins $middle]
    set vbe0 [vbe $tech $corner $middle $current]
    set saa 0.0; set sab 0.0; set sbb 0.0; set say 0.0; set sby 0.0
    foreach celsius [dict get $tech temps] {
        if {$celsius < $tmin || $celsius > $tmax} continue
        set t [kelvins $celsius]
        set a [expr {1.0 - $t / $t0}]
        set b [expr {-[vt $t] * log($t / $t0)}]
        set y [expr {[vbe $tech $corner $celsius $current] - $vbe0 * $t / $t0}]
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set say [expr {$say + $a * $y}]
        set sby [expr {$sby + $b * $y}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det <= 0} {error "too few characterised temperatures in $tmin to $tmax C to fit VBG0 and eta"}
    list [expr {($say * $sbb - $sby * $sab) / $det}] [expr {($saa * $sby - $sab * $say) / $det}]
}

# The core at one corner and temperature. Q1 and Q2 carry only the PTAT
# share dVBE/R1; each R2 carries VBE1/R2 on top.
proc hydsize::model::core {tech sizes hbt res celsius} {
    set unit [unit $tech $res $celsius [dict get $sizes unit_l]]
    set r1 [expr {[dict get $sizes r1_units] * $unit}]
    set r2 [expr {([dict get $sizes r2a_units] + [dict get $sizes r2b_units]) * $unit}]
    set rout [expr {[dict get $sizes rout_units] * $unit}]
    set ic1 [expr {[dvbe $tech $hbt $celsius [dict get $sizes n]] / $r1}]
    set vbe1 [vbe $tech $hbt $celsius $ic1]
    set branch [expr {$ic1 + $vbe1 / $r2}]
    dict create ic1 $ic1 vbe1 $vbe1 branch $branch \
        vref [expr {[dict get $sizes alpha] * $rout * $branch}]
}

proc hydsize::model::vref {tech sizes hbt res celsius} {
    dict get [core $tech $sizes $hbt $res $celsius] vref
}

# Box drift in ppm/C over tmin to tmax in 1 C steps, against vref at 27 C.
proc hydsize::model::drift {tech sizes hbt res tmin tmax} {
    box_drift [list hydsize::model::vref $tech $sizes $hbt $res] $tmin $tmax
}

# The box method on any vref, given as a command prefix that takes a
# temperature in C.
proc hydsize::model::box_drift {vrefCommand tmin tmax} {
    set steps [expr {int(round($tmax - $tmin))}]
    if {$steps < 1 || abs($tmin + $steps - $tmax) > 1e-9} {
        error "the box from $tmin to $tmax C is not a whole number of 1 C steps"
    }
    set values {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend values [{*}$vrefCommand [expr {$tmin + $step}]]
    }
    set at27 [{*}$vrefCommand 27]
    hydsize::numbers::positive "vref at 27 C" $at27
    set spread [expr {[hydsize::numbers::greatest $values] - [hydsize::numbers::smallest $values]}]
    expr {1e6 * $spread / ($at27 * ($tmax - $tmin))}
}
