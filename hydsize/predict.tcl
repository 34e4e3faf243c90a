namespace eval hydsize::predict {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable noise_frequency 10e3
    variable psrr_frequency 1e3
    variable settle_constants 4.6   ;# ln(100), linear settling to 1%
    variable guess_vds 0.2          ;# first drain voltage of every device
    variable passes 3               ;# operating-point passes over the drain voltages
    variable mos_corners {tt ss ff sf fs}

    # the MOS type of every device of typed_devices, a copy of block::devices
    variable typed_devices {}
    variable types {}

    # operating points of the tech table in cached_tech, by every other input
    variable cached_tech {}
    variable points
    array set points {}
}

# CORNERS
proc hydsize::predict::corner_of {corner} {
    variable mos_corners
    set process [dict get $corner process]
    if {$process ni $mos_corners} {error "corner [dict get $corner name]: no MOS corner '$process'"}
    foreach key {res hbt cap} {
        if {[dict get $corner $key] ni {typ bcs wcs}} {
            error "corner [dict get $corner name]: $key is '[dict get $corner $key]'"
        }
    }
    return $corner
}

# DEVICES
proc hydsize::predict::device_type {name} {
    variable typed_devices
    variable types
    if {$hydsize::block::devices ne $typed_devices} {
        set types [dict create]
        foreach {device symbol nets class} $hydsize::block::devices {
            if {[dict exists $types $device]} continue
            switch -- $symbol {
                sg13_lv_pmos {dict set types $device pmos}
                sg13_lv_nmos {dict set types $device nmos}
                default {dict set types $device {}}
            }
        }
        set typed_devices $hydsize::block::devices
    }
    if {[dict exists $types $name] && [dict get $types $name] ne {}} {return [dict get $types $name]}
    device_type_of $name
}

proc hydsize::predict::device_type_of {name} {
    foreach {device symbol nets class} $hydsize::block::devices {
        if {$device ne $name} continue
        switch -- $symbol {
            sg13_lv_pmos {return pmos}
            sg13_lv_nmos {return nmos}
        }
        error "$name is a $symbol, not a MOS device"
    }
    error "the block has no device $name"
}

proc hydsize::predict::geometry {sizes name} {
    set mos [dict get $sizes mos]
    if {![dict exists $mos $name]} {error "the sizing has no MOS device $name"}
    dict get $mos $name
}

# Width over length of a whole device against another, multiplicity included.
proc hydsize::predict::ratio {sizes name reference} {
    lassign [geometry $sizes $name] w1 l1 m1
    lassign [geometry $sizes $reference] w2 l2 m2
    expr {($m1 * double($w1) / $l1) / ($m2 * double($w2) / $l2)}
}

# One device at its whole current and drain voltage; gm, gds, sid and cgg
# are for all of its fingers together.
proc hydsize::predict::device {tech sizes corner celsius name current vds} {
    lassign [geometry $sizes $name] width length count
    # a device pressed below 10 mV is looked up at 10 mV and keeps its own
    # drain voltage for the margin
    set point [hydsize::mos::point $tech [device_type $name] $width $length \
        [dict get $corner process] $celsius [expr {$current / $count}] [expr {max($vds, 0.01)}]]
    foreach key {gm gds sid cgg} {
        dict set point $key [expr {[dict get $point $key] * $count}]
    }
    dict set point id $current
    dict set point vds $vds
    dict set point margin [expr {$vds - [dict get $point vdsat]}]
    return $point
}

proc hydsize::predict::gate {tech sizes corner celsius name current vds} {
    dict get [device $tech $sizes $corner $celsius $name $current $vds] vgs
}

# BIAS CURRENTS
# Constant-gm pair: VGS of the diode equals VGS of the wide device plus the
# drop on the bias resistor (Eq. 3.52). The body effect of the wide device
# is left out.
proc hydsize::predict::bias_current {tech sizes corner celsius} {
    set rb [expr {[dict get $sizes rb_units] * [hydsize::model::unit $tech [dict get $corner res] $celsius [dict get $sizes unit_l]]}]
    set low 1e-9
    set high 2e-6
    for {set step 0} {$step < 32} {incr step} {
        set current [expr {sqrt($low * $high)}]
        if {[below_leakage {bias_balance $tech $sizes $corner $celsius $rb $current} balance]} {
            set low $current
            continue
        }
        if {$balance > 0} {set low $current} else {set high $current}
    }
    set current [expr {sqrt($low * $high)}]
    solved "the constant-gm pair" $current [bias_balance $tech $sizes $corner $celsius $rb $current] 1e-3 1e-9 2e-6
}

# VGS of the diode less VGS of the wide device and the resistor's drop.
proc hydsize::predict::bias_balance {tech sizes corner celsius rb current} {
    set vdd [dict get $corner vdd]
    set diode [gate $tech $sizes $corner $celsius xbn1 $current 0.4]
    set vpbias [expr {$vdd - [gate $tech $sizes $corner $celsius xbp2 $current 0.4]}]
    set wide [gate $tech $sizes $corner $celsius xbn2 $current [expr {$vpbias - $current * $rb}]]
    expr {$diode - $wide - $current * $rb}
}

# Runs a lookup; true where the current lies below what the tables hold at
# any gate voltage (the leakage floor), which a bisection treats as too
# small. Every other error goes on.
proc hydsize::predict::below_leakage {script resultVariable} {
    upvar 1 $resultVariable result
    if {![catch {uplevel 1 $script} result]} {return 0}
    if {[regexp {carries \S+ A to \S+ A at \|VDS\| \S+ V; (\S+) A lies outside} $result -> asked]} {return 1}
    return -code error -errorinfo $::errorInfo $result
}

# A bisection's result must balance within the tolerance and lie inside
# its bracket; otherwise the branch has no operating point there.
proc hydsize::predict::solved {what current residual tolerance low high} {
    if {abs($residual) > $tolerance || $current < 1.01 * $low || $current > 0.99 * $high} {
        error [format "%s has no operating point between %.3g and %.3g A (left %.3g V at %.3g A)" \
            $what $low $high $residual $current]
    }
    return $current
}

# Self-bias branch: four long pmos in series, gates at vss, into the nmos
# diode xsn. The current is found by bisection on the voltage it leaves at
# the bottom of the chain.
proc hydsize::predict::self_current {tech sizes corner celsius} {
    set low 1e-11
    set high 1e-6
    for {set step 0} {$step < 32} {incr step} {
        set current [expr {sqrt($low * $high)}]
        if {[below_leakage {self_balance $tech $sizes $corner $celsius $current} balance]} {
            set low $current
            continue
        }
        if {$balance > 0} {set low $current} else {set high $current}
    }
    set current [expr {sqrt($low * $high)}]
    solved "the self-bias branch" $current [self_balance $tech $sizes $corner $celsius $current] 5e-3 1e-11 1e-6
}

# The node under the chain less VGS of the diode; a chain that cannot carry
# the current leaves -1 V.
proc hydsize::predict::self_balance {tech sizes corner celsius current} {
    set node [chain_bottom $tech $sizes $corner $celsius {xrs1 xrs2 xrs3 xrs4} $current [dict get $corner vdd]]
    expr {$node - [gate $tech $sizes $corner $celsius xsn $current 0.3]}
}

# The node under a chain of gate-grounded pmos for a current, or -1 where
# the chain cannot carry it.
proc hydsize::predict::chain_bottom {tech sizes corner celsius chain current vdd} {
    set source $vdd
    # the tables end at a gate voltage of 1.2 V, so the top device at 1.32 V
    # is taken at 1.2 V, which underestimates the chain's current a little
    set top [lindex [dict get $tech mos,vgs] end]
    set process [dict get $corner process]
    foreach name $chain {
        lassign [geometry $sizes $name] width length count
        set gateVoltage [expr {min($source, $top)}]
        set full [hydsize::mos::current $tech pmos $width $length $process $celsius $gateVoltage $source]
        if {$full * $count < $current} {return -1}
        set low 0.0
        set high $source
        for {set step 0} {$step < 24} {incr step} {
            set vds [expr {($low + $high) / 2.0}]
            set carried [expr {$count * [hydsize::mos::current $tech pmos $width $length $process $celsius $gateVoltage $vds]}]
            if {$carried < $current} {set low $vds} else {set high $vds}
        }
        set source [expr {$source - $high}]
    }
    return $source
}

# Release sensor: an npn13G2 with its base on vy and its emitter on Re.
proc hydsize::predict::sense_current {tech sizes corner celsius vbe1} {
    set re [expr {[dict get $sizes re_units] * [hydsize::model::unit $tech [dict get $corner res] $celsius [dict get $sizes unit_l]]}]
    set low 1e-11
    set high [lindex [dict get $tech currents] end]
    set floor [lindex [dict get $tech currents] 0]
    set top $high
    for {set step 0} {$step < 32} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set vbe [hydsize::model::vbe $tech [dict get $corner hbt] $celsius [expr {max($current, $floor)}]]
        if {$vbe + $current * $re < $vbe1} {set low $current} else {set high $current}
    }
    # below the characterised currents VBE is held at the lowest column, so
    # the sensor must come out inside the table
    set current [expr {sqrt($low * $high)}]
    set vbe [hydsize::model::vbe $tech [dict get $corner hbt] $celsius [expr {max($current, $floor)}]]
    solved "the release sensor" $current [expr {$vbe + $current * $re - $vbe1}] 1e-3 $floor $top
}

# OPERATING POINT
# Currents from the core model and the ratios of the block; node voltages
# from the gate voltages of the characterised devices. The drain voltages
# start at a guess and are refined over a few passes.
proc hydsize::predict::point {tech sizes corner celsius} {
    variable cached_tech
    variable points
    variable guess_vds
    variable passes
    if {$tech ne $cached_tech} {
        array unset points
        set cached_tech $tech
    }
    set call [list $sizes $corner $celsius $guess_vds $passes $hydsize::block::devices \
        $hydsize::mos::vds_limit $hydsize::mos::step $hydsize::mos::tolerance]
    if {![info exists points($call)]} {
        set points($call) [point_at $tech $sizes $corner $celsius]
    }
    return $points($call)
}

proc hydsize::predict::point_at {tech sizes corner celsius} {
    variable guess_vds
    variable passes
    set vdd [dict get $corner vdd]
    set core [hydsize::model::core $tech $sizes [dict get $corner hbt] [dict get $corner res] $celsius]
    set branch [dict get $core branch]
    set vbe1 [dict get $core vbe1]
    set vref [dict get $core vref]
    set unit [expr {$branch / [dict get $sizes mirror_units]}]
    set output [expr {[dict get $sizes output_units] * $unit}]

    set bias [bias_current $tech $sizes $corner $celsius]
    set self [self_current $tech $sizes $corner $celsius]
    set sense [sense_current $tech $sizes $corner $celsius $vbe1]

    # branch currents
    set I [dict create]
    foreach name {xm1 xm2 xc1 xc2} {dict set I $name $branch}
    dict set I xm3 $output
    dict set I xc3 $output
    dict set I xm3b [expr {[ratio $sizes xm3b xm1] * $branch}]
    foreach name {xl xb xlc xn1 xn1c xn2 xn2c} {
        dict set I $name [expr {[ratio $sizes xl xm1] * $branch}]
    }
    dict set I xpcs [expr {[ratio $sizes xpcs xm1] * $branch}]
    dict set I xpcn [dict get $I xpcs]
    dict set I xnpc [expr {[ratio $sizes xnpc xpcn] * [dict get $I xpcs]}]
    dict set I xpc [dict get $I xnpc]
    set tail [expr {[ratio $sizes xat xbn1] * $bias}]
    dict set I xat $tail
    foreach name {xa1 xa2 xa3 xa4 xa5 xa5c xa6 xa6c xa7 xa7c xa8 xa8c} {
        dict set I $name [expr {$tail / 2.0}]
    }
    foreach name {xbp1 xbp2 xbn1 xbn2} {dict set I $name $bias}
    dict set I xsn $self
    dict set I xsp [expr {[ratio $sizes xsp xsn] * $self}]
    dict set I xself1 [dict get $I xsp]
    # after release ctrl1 and ctrl2 sit low, so the self-bias copies flow
    # into the clamps, and the sensor copy fights the release reference
    dict set I xself2 [expr {min([ratio $sizes xself2 xself1] * [dict get $I xsp], [ratio $sizes xclamp1 xbn1] * $bias)}]
    dict set I xself3 [expr {min([ratio $sizes xself3 xself1] * [dict get $I xsp], [ratio $sizes xclamp2b xbn1] * $bias)}]
    dict set I xsd $sense
    dict set I xsm [expr {min([ratio $sizes xsm xsd] * $sense, [ratio $sizes xsr xsn] * $self)}]

    set vds [dict create]
    foreach name {xm1 xpc xc1 xb xc3 xlc xn1 xn1c xn2c xpcn xa1 xa3 xa4 xa5c xa6c xa7 xa7c xa8c xbp2 xbn1 xsn xself1} {
        dict set vds $name $guess_vds
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set v [nodes $tech $sizes $corner $celsius $I $vds $vbe1 $vref]
        set vds [dict get $v vds]
        set I [copies $tech $sizes $corner $celsius $I [dict get $v nodes]]
    }
    set v [nodes $tech $sizes $corner $celsius $I $vds $vbe1 $vref]
    set vds [dict get $v vds]
    set devices [dict create]
    foreach name {xm1 xm2 xm3 xm3b xc1 xc2 xc3 xb xlc xl xn1 xn1c xn2 xn2c xpc xpcs xpcn xnpc
                  xa1 xa2 xat xa3 xa4 xa5 xa5c xa6 xa6c xa7 xa7c xa8 xa8c} {
        dict set devices $name [device $tech $sizes $corner $celsius $name [dict get $I $name] [dict get $vds $name]]
    }
    set supply [supply_current $I]
    dict create core $core corner $corner celsius $celsius unit $unit bias $bias self $self sense $sense \
        currents $I nodes [dict get $v nodes] devices $devices supply $supply
}

# Current of a whole device at its gate and drain voltages.
proc hydsize::predict::copy {tech sizes corner celsius name vgs vds} {
    lassign [geometry $sizes $name] width length count
    expr {$count * [hydsize::mos::current $tech [device_type $name] $width $length \
        [dict get $corner process] $celsius $vgs [expr {max($vds, 0.0)}]]}
}

# The mirror copies again, each at its own drain voltage, from the nodes of
# the last pass. The copies that feed a diode change that diode's voltage
# for the next pass.
proc hydsize::predict::copies {tech sizes corner celsius I nodes} {
    set vdd [dict get $corner vdd]
    set n $nodes
    set vsg [expr {$vdd - [dict get $n pg]}]
    foreach name {xm3b xl} drain {ao gl} {
        dict set I $name [copy $tech $sizes $corner $celsius $name $vsg [expr {$vdd - [dict get $n $drain]}]]
    }
    # the regulation loop holds xb, and so the nmos mirror, at the current of xl
    foreach name {xb xlc xn1 xn1c xn2 xn2c} {dict set I $name [dict get $I xl]}
    dict set I xpcs [copy $tech $sizes $corner $celsius xpcs $vsg [expr {$vdd - [dict get $n pcn]}]]
    dict set I xpcn [dict get $I xpcs]
    dict set I xnpc [copy $tech $sizes $corner $celsius xnpc [dict get $n pcn] [dict get $n pc]]
    dict set I xpc [dict get $I xnpc]
    set tail [copy $tech $sizes $corner $celsius xat [dict get $n nbias] [dict get $n t]]
    dict set I xat $tail
    foreach name {xa1 xa2 xa3 xa4 xa5 xa5c xa6 xa6c xa7 xa7c xa8 xa8c} {
        dict set I $name [expr {$tail / 2.0}]
    }
    dict set I xsp [copy $tech $sizes $corner $celsius xsp [dict get $n sn] [dict get $n sp]]
    dict set I xself1 [dict get $I xsp]
    set vself [expr {$vdd - [dict get $n sp]}]
    dict set I xself2 [expr {min([copy $tech $sizes $corner $celsius xself2 $vself $vdd], [dict get $I xbn1])}]
    dict set I xself3 [expr {min([copy $tech $sizes $corner $celsius xself3 $vself $vdd], [dict get $I xbn1])}]
    dict set I xsm [expr {min([dict get $I xsd], [copy $tech $sizes $corner $celsius xsr [dict get $n sn] $vdd])}]
    return $I
}

# Node voltages and drain voltages for one pass.
proc hydsize::predict::nodes {tech sizes corner celsius I vds vbe1 vref} {
    set vdd [dict get $corner vdd]
    foreach name {xm1 xpc xc1 xb xc3 xlc xn1 xn1c xn2c xpcn xa1 xa3 xa4 xa5c xa6c xa7 xa7c xa8c xbp2 xbn1 xsn xself1} {
        set G($name) [gate $tech $sizes $corner $celsius $name [dict get $I $name] [dict get $vds $name]]
    }
    set n(vx) $vbe1
    set n(vy) $vbe1
    set n(vref) $vref
    set n(pg) [expr {$vdd - $G(xm1)}]
    set n(pc) [expr {$vdd - $G(xpc)}]
    set n(ax) [expr {$n(pc) + $G(xc1)}]
    set n(ao) [expr {$n(pc) + $G(xb)}]
    set n(g) [expr {$n(ao) - $G(xc3)}]
    set n(gl) [expr {$n(pc) + $G(xlc)}]
    set n(pcn) $G(xpcn)

    # The upper diodes xn1c and xa7c stand on a raised source, and the
    # tables hold no body effect, so nb and e2 come out some tens of mV low.
    set n(sn1) $G(xn1)
    set n(nb) [expr {$n(sn1) + $G(xn1c)}]
    set n(sn2) [expr {$n(nb) - $G(xn2c)}]
    set n(t) [expr {$vbe1 - $G(xa1)}]
    set n(d1) [expr {$vdd - $G(xa3)}]
    set n(s5) [expr {$n(pc) + $G(xa5c)}]
    set n(s6) [expr {$n(pc) + $G(xa6c)}]
    set n(s7) $G(xa7)
    set n(e2) [expr {$n(s7) + $G(xa7c)}]
    set n(s8) [expr {$n(e2) - $G(xa8c)}]

    set n(pbias) [expr {$vdd - $G(xbp2)}]
    set n(nbias) $G(xbn1)
    set n(sn) $G(xsn)
    set n(sp) [expr {$vdd - $G(xself1)}]

    set d [dict create \
        xm1 [expr {$vdd - $n(ax)}] xm2 [expr {$vdd - $n(ax)}] \
        xc1 [expr {$n(ax) - $n(vx)}] xc2 [expr {$n(ax) - $n(vy)}] \
        xm3 [expr {$vdd - $n(ao)}] xm3b [expr {$vdd - $n(ao)}] \
        xc3 [expr {$n(ao) - $n(vref)}] xb [expr {$n(ao) - $n(nb)}] \
        xl [expr {$vdd - $n(gl)}] xlc [expr {$n(gl) - $n(g)}] \
        xn1 $n(sn1) xn1c [expr {$n(nb) - $n(sn1)}] xn2 $n(sn2) xn2c [expr {$n(g) - $n(sn2)}] \
        xpc $G(xpc) xpcs [expr {$vdd - $n(pcn)}] xpcn $n(pcn) xnpc [expr {$n(pc)}] \
        xa1 [expr {$n(d1) - $n(t)}] xa2 [expr {$n(d1) - $n(t)}] xat $n(t) \
        xa3 $G(xa3) xa4 $G(xa4) xa5 [expr {$vdd - $n(s5)}] xa6 [expr {$vdd - $n(s6)}] \
        xa5c [expr {$n(s5) - $n(pg)}] xa6c [expr {$n(s6) - $n(e2)}] \
        xa7 $n(s7) xa8 $n(s8) xa7c [expr {$n(e2) - $n(s7)}] xa8c [expr {$n(pg) - $n(s8)}] \
        xsn $G(xsn) xself1 $G(xself1) \
        xbp1 [expr {$vdd - $n(nbias)}] xbp2 $G(xbp2) xbn1 $G(xbn1) xbn2 $n(pbias) \
        ]
    dict create nodes [array get n] vds $d
}

# Everything that flows from vdd after release.
proc hydsize::predict::supply_current {I} {
    set total 0.0
    foreach name {xm1 xm2 xm3 xm3b xl xpcs xpc xa3 xa4 xa5 xa6 xbp1 xbp2
                  xsn xself1 xself2 xself3 xsd xsm} {
        set total [expr {$total + [dict get $I $name]}]
    }
    return $total
}

# SMALL-SIGNAL MODEL
# Four nodes: the mirror gate pg, the core nodes vx and vy and vref. The
# amplifier drives pg with gm (vx - vy) times the tap ratio; the mirror
# devices turn vdd - pg into current; cascoded branches leak to vdd through
# their output conductance; C_EA and the mirror gates tie pg to vdd.
proc hydsize::predict::linear {tech sizes op} {
    set corner [dict get $op corner]
    set celsius [dict get $op celsius]
    set core [dict get $op core]
    set D [dict get $op devices]
    set res [dict get $corner res]
    set unit [hydsize::model::unit $tech $res $celsius [dict get $sizes unit_l]]
    set r1 [expr {[dict get $sizes r1_units] * $unit}]
    set r2 [expr {([dict get $sizes r2a_units] + [dict get $sizes r2b_units]) * $unit}]
    set rout [expr {[dict get $sizes rout_units] * $unit}]
    set ic1 [dict get $core ic1]
    set slope [expr {[hydsize::model::emission $tech [dict get $corner hbt] $celsius] * [hydsize::model::vt [hydsize::model::kelvins $celsius]]}]
    set rd [expr {$slope / $ic1}]

    set gm(m) [dict get $D xm1 gm]
    set gm(o) [dict get $D xm3 gm]
    set gc [cascoded [dict get $D xm1] [dict get $D xc1]]
    set rg [expr {1.0 / ([cascoded [dict get $D xn2] [dict get $D xn2c]] + [cascoded [dict get $D xl] [dict get $D xlc]])}]
    set boost [expr {[dict get $D xb gm] * $rg}]
    set go [expr {[cascoded [dict get $D xm3] [dict get $D xc3]] / (1.0 + $boost)}]
    # pc is vdd less the gate voltage of xpc, whose current comes through
    # xnpc (drain on pc) and xpcs (drain on pcn); both drain voltages grow
    # with vdd, so pc falls behind vdd and every mirror drain voltage grows
    # by this share of a supply step
    set copy [expr {[dict get $D xnpc gm] / [dict get $D xpcn gm]}]
    set track [expr {([dict get $D xnpc gds] + $copy * [dict get $D xpcs gds]) / [dict get $D xpc gm]}]
    # xa5c and xa6c take their gate from pc as well, and the share reaches
    # pg once through xa5 and once, mirrored the other way, through xa6, so
    # it is left out
    set up [cascoded [dict get $D xa5] [dict get $D xa5c]]
    set down [cascoded [dict get $D xa8] [dict get $D xa8c]]

    set cea [dict get $sizes cea]
    set cap [dict get $corner cap]
    set cpg [expr {[dict get $tech cmim,area,$cap] * [lindex $cea 0] * [lindex $cea 1]
                   + [dict get $tech cmim,perimeter,$cap] * 2.0 * ([lindex $cea 0] + [lindex $cea 1])}]
    set gates 0.0
    foreach name {xm1 xm2 xm3 xm3b xl xpcs} {
        lassign [geometry $sizes $name] width length count
        set vsg [expr {[dict get $corner vdd] - [dict get $op nodes pg]}]
        set current [dict get $op currents $name]
        set point [hydsize::mos::point $tech pmos $width $length [dict get $corner process] $celsius [expr {$current / $count}] 0.2]
        set gates [expr {$gates + $count * [dict get $point cgg]}]
    }
    set cload 1e-12
    if {[dict exists $corner params cload]} {set cload [dict get $corner params cload]}

    dict create r1 $r1 r2 $r2 rout $rout rd $rd ic1 $ic1 tap [dict get $sizes tap] \
        gm_x $gm(m) gm_y [dict get $D xm2 gm] gm_o $gm(o) gc $gc go $go boost $boost track $track \
        gds_x [dict get $D xm1 gds] gds_y [dict get $D xm2 gds] gds_o [dict get $D xm3 gds] \
        gm_ea [dict get $D xa1 gm] g_up $up g_down $down \
        c_ea $cpg c_gates $gates c_pg [expr {$cpg + $gates}] cload $cload
}

# Output conductance of a device under a cascode.
proc hydsize::predict::cascoded {lower upper} {
    set g1 [dict get $lower gds]
    set g2 [dict get $upper gds]
    set gm2 [dict get $upper gm]
    expr {$g1 * $g2 / ($gm2 + $g1 + $g2)}
}

# Admittance of each core node to vss.
proc hydsize::predict::core_admittance {p} {
    set yx [expr {1.0 / [dict get $p r2] + 1.0 / ([dict get $p r1] + [dict get $p rd])}]
    set yy [expr {1.0 / [dict get $p r2] + 1.0 / [dict get $p rd]}]
    list $yx $yy
}

# Node voltages for a supply excitation and current injections, at angular
# frequency w. Injections are a dict node -> complex current into the node.
proc hydsize::predict::solve {p w supply injections} {
    lassign [core_admittance $p] yx yy
    set gmea [expr {[dict get $p gm_ea] * [dict get $p tap]}]
    set yup [list [dict get $p g_up] [expr {$w * [dict get $p c_pg]}]]
    set yout [list [expr {1.0 / [dict get $p rout] + [dict get $p go]}] [expr {$w * [dict get $p cload]}]]
    set gx [dict get $p gm_x]
    set gy [dict get $p gm_y]
    set gmo [dict get $p gm_o]
    set gc [dict get $p gc]
    # rows: pg vx vy vref
    set A [list \
        [list [cadd $yup [list [dict get $p g_down] 0.0]] [list [expr {-$gmea}] 0.0] [list $gmea 0.0] {0.0 0.0}] \
        [list [list $gx 0.0] [list [expr {$yx + $gc}] 0.0] {0.0 0.0} {0.0 0.0}] \
        [list [list $gy 0.0] {0.0 0.0} [list [expr {$yy + $gc}] 0.0] {0.0 0.0}] \
        [list [list $gmo 0.0] {0.0 0.0} {0.0 0.0} $yout]]
    set s [list $supply 0.0]
    set track [dict get $p track]
    set b [list \
        [cmul $yup $s] \
        [cmul [list [expr {$gc + $gx + $track * [dict get $p gds_x]}] 0.0] $s] \
        [cmul [list [expr {$gc + $gy + $track * [dict get $p gds_y]}] 0.0] $s] \
        [cmul [list [expr {[dict get $p go] + $gmo + $track * [dict get $p gds_o]}] 0.0] $s]]
    set index {pg 0 vx 1 vy 2 vref 3}
    dict for {node current} $injections {
        set row [dict get $index $node]
        lset b $row [cadd [lindex $b $row] $current]
    }
    set x [gauss $A $b]
    dict create pg [lindex $x 0] vx [lindex $x 1] vy [lindex $x 2] vref [lindex $x 3]
}

# COMPLEX ARITHMETIC
proc hydsize::predict::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc hydsize::predict::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc hydsize::predict::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc hydsize::predict::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {error "singular small-signal system"}
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc hydsize::predict::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Gaussian elimination with partial pivoting on complex entries.
proc hydsize::predict::gauss {A b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs [lindex $A $i $k]] > [cabs [lindex $A $pivot $k]]} {set pivot $i}
        }
        if {[cabs [lindex $A $pivot $k]] == 0} {error "singular small-signal system"}
        if {$pivot != $k} {
            set row [lindex $A $k]; lset A $k [lindex $A $pivot]; lset A $pivot $row
            set value [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [cdiv [lindex $A $i $k] [lindex $A $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset A $i $j [csub [lindex $A $i $j] [cmul $f [lindex $A $k $j]]]
            }
            lset b $i [csub [lindex $b $i] [cmul $f [lindex $b $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $A $i $j] [lindex $x $j]]]
        }
        lset x $i [cdiv $sum [lindex $A $i $i]]
    }
    return $x
}

# SUPPLY REJECTION AND LINE REGULATION
proc hydsize::predict::psrr {p frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set v [solve $p $w 1.0 {}]
    expr {20.0 * log10([cabs [dict get $v vref]])}
}

# DC gain from vdd to vref, in mV/V.
proc hydsize::predict::line {p} {
    set v [solve $p 0.0 1.0 {}]
    expr {1e3 * [cabs [dict get $v vref]]}
}

# Transfer from a unit current into a node to vref.
proc hydsize::predict::gain {p frequency node} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    cabs [dict get [solve $p $w 0.0 [dict create $node {1.0 0.0}]] vref]
}

# NOISE
# Every term is a current density into one node with its transfer to vref.
# Resistors get thermal noise and the flicker of the characterised rppd
# unit; diodes shot noise; the mirror devices, the regulation loop's nmos
# mirror and the amplifier's pair, loads and nmos mirror their drain
# current noise.
proc hydsize::predict::noise_terms {tech sizes op p frequency} {
    variable boltzmann
    variable charge
    set corner [dict get $op corner]
    set celsius [dict get $op celsius]
    set kt [expr {$boltzmann * [hydsize::model::kelvins $celsius]}]
    set res [dict get $corner res]
    set kf [dict get $tech rppd,kf,$res]
    set area [expr {[dict get $sizes unit_w] * [dict get $sizes unit_l]}]
    set core [dict get $op core]
    set vbe1 [dict get $core vbe1]
    set r1 [dict get $p r1]
    set r2 [dict get $p r2]
    set rout [dict get $p rout]
    set rd [dict get $p rd]
    set ic1 [dict get $p ic1]
    set dvbe [expr {$ic1 * $r1}]

    set terms {}
    # resistors: a voltage density v in series with R1 reaches vx as v/(R1 + rd)
    # each half of R2 holds its share of VBE; both halves reach their node
    # as a current v/R2
    set r2units [expr {[dict get $sizes r2a_units] + [dict get $sizes r2b_units]}]
    foreach half {r2a r2b} {
        set units [dict get $sizes ${half}_units]
        if {$units == 0} continue
        set share [expr {double($units) / $r2units}]
        set noise [resistor_noise $kt [expr {$share * $r2}] $kf [expr {$share * $vbe1}] $units $area]
        set label [expr {[dict get $sizes r2a_units] == 0 ? "R2" : [string toupper $half 0 0]}]
        foreach node {vx vy} {
            lappend terms [list "$label at $node" $node [expr {$noise / ($r2 * $r2)}]]
        }
    }
    set r1noise [resistor_noise $kt $r1 $kf $dvbe [dict get $sizes r1_units] $area]
    lappend terms [list R1 vx [expr {$r1noise / pow($r1 + $rd, 2)}]]
    set vref [dict get $core vref]
    set routnoise [resistor_noise $kt $rout $kf $vref [dict get $sizes rout_units] $area]
    lappend terms [list Rout vref [expr {$routnoise / ($rout * $rout)}]]
    if {[dict get $sizes tap] < 1} {
        set r2a [expr {[dict get $sizes r2a_units] * $r2 / $r2units}]
        set r2b [expr {[dict get $sizes r2b_units] * $r2 / $r2units}]
        set tapNoise [expr {8.0 * $kt * $r2a * $r2b / $r2}]
        lappend terms [list {tap divider} pg [expr {$tapNoise * pow([dict get $p gm_ea], 2)}]]
    }

    # diodes: Q2's shot noise divides between its own rd and R1
    lappend terms [list {Q1 shot} vy [expr {2.0 * $charge * $ic1}]]
    lappend terms [list {Q2 shot} vx [expr {2.0 * $charge * $ic1 * pow($rd / ($r1 + $rd), 2)}]]

    # mirror: the regulation loop holds xb at the current of xl through the
    # nmos mirror, so xm3b, xl, xn1 and xn2 reach vref as xm3 does
    set D [dict get $op devices]
    foreach {name node} {xm1 vx xm2 vy xm3 vref xm3b vref xl vref xn1 vref xn2 vref} {
        lappend terms [list $name $node [dict get $D $name sid]]
    }

    # amplifier: every device of the symmetric OTA with a 1:1 path to its
    # output, as a current into pg
    set amplifier 0.0
    foreach name {xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8} {
        set amplifier [expr {$amplifier + [dict get $D $name sid]}]
    }
    lappend terms [list amplifier pg $amplifier]

    set result {}
    foreach term $terms {
        lassign $term name node density
        set g [gain $p $frequency $node]
        lappend result [dict create name $name node $node density $density gain $g \
            output [expr {$density * $g * $g}]]
    }
    lsort -real -decreasing -command {apply {{a b} {
        set x [dict get $a output]; set y [dict get $b output]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}} $result
}

# Voltage density of a resistor of identical rppd units in series: thermal,
# and the characterised flicker of each unit of area W L at the voltage it
# holds, added over the units.
proc hydsize::predict::resistor_noise {kt ohms kf voltage units area} {
    expr {4.0 * $kt * $ohms + $kf * $voltage * $voltage / ($units * $area)}
}

proc hydsize::predict::noise_total {terms} {
    if {![llength $terms]} {error "no noise term to add up"}
    set sum 0.0
    set index 0
    foreach term $terms {
        incr index
        if {![dict exists $term output]} {error "noise term $index has no output"}
        set output [dict get $term output]
        if {![hydsize::numbers::finite $output] || $output < 0} {
            error "noise term $index has an output of '$output', not a finite density of zero or more"
        }
        set sum [expr {$sum + $output}]
    }
    expr {sqrt($sum)}
}

# START-UP
# Release: the self-bias branch charges the gates on its node sn, then the
# pull-down takes the mirror gate from vdd to the clamp, where Q1 passes its
# release fraction; neither can end before vdd clears the core stack (VBE
# and the mirror's VSG). Slew: the amplifier's tail current brings the
# mirror gate back from the clamp to its final value. Settling: 4.6 time
# constants of the loop's crossing. All of it is counted from the start of
# the ramp and the figure from its end, so a slow ramp hides what is done
# before it ends.
proc hydsize::predict::settle {tech sizes op p tramp} {
    variable settle_constants
    set corner [dict get $op corner]
    set celsius [dict get $op celsius]
    set vdd [dict get $corner vdd]
    set self [dict get $op self]
    set pull [expr {[ratio $sizes xsk xsn] * $self}]
    set clamp [gate $tech $sizes $corner $celsius xcl $pull [gate $tech $sizes $corner $celsius xcl $pull 0.4]]
    set final [expr {$vdd - [dict get $op nodes pg]}]
    set on [expr {[dict get $op core vbe1] + $final}]
    set start [expr {$tramp * min(1.0, $on / $vdd)}]

    set vsn [dict get $op nodes sn]
    set csn 0.0
    foreach name {xsn xsp xsu1k xsr xsk} {
        lassign [geometry $sizes $name] width length count
        set point [hydsize::mos::point $tech nmos $width $length [dict get $corner process] $celsius \
            [expr {$self * [ratio $sizes $name xsn] / $count}] 0.2]
        set csn [expr {$csn + $count * [dict get $point cgg]}]
    }
    set wake [expr {$csn * $vsn / $self}]
    set down [expr {[dict get $p c_pg] * $clamp / $pull}]
    set release [expr {$wake + $down}]

    set swing [expr {abs($final - $clamp)}]
    set slew [slew_time [dict get $p c_pg] $swing [dict get $op currents xat]]
    set loop [expr {$settle_constants * [loop_time $p]}]
    set total [expr {max(0.0, max($start, $release) + $slew + $loop - $tramp)}]
    dict create start $start wake $wake down $down release $release slew $slew settle $loop \
        total $total clamp $clamp swing $swing pull $pull
}

proc hydsize::predict::slew_time {capacitance swing current} {
    hydsize::numbers::positive "the amplifier's output current" $current
    expr {$capacitance * $swing / $current}
}

# Time constant of the loop from its unity-gain frequency: gm of the
# amplifier times gm of one core mirror times Zx - Zy, over the gate node.
proc hydsize::predict::loop_time {p} {
    lassign [core_admittance $p] yx yy
    set transfer [expr {1.0 / $yx - 1.0 / $yy}]
    set unity [expr {[dict get $p gm_ea] * [dict get $p tap] * [dict get $p gm_x] * $transfer / [dict get $p c_pg]}]
    hydsize::numbers::positive "the loop's unity-gain frequency" $unity
    expr {1.0 / $unity}
}

# MARGINS
# VDS minus VDSAT of every mirror, cascode and amplifier device.
proc hydsize::predict::margin_devices {} {
    return {xm1 xm2 xm3 xm3b xc1 xc2 xc3 xb xl xlc xn1 xn1c xn2 xn2c
            xa1 xa2 xat xa5 xa5c xa6 xa6c xa7 xa7c xa8 xa8c}
}

# The least of a dict of name -> margin, as {name margin}.
proc hydsize::predict::least_margin {margins} {
    set names [dict keys $margins]
    if {![llength $names]} {error "no margin to take the least of"}
    set name [hydsize::numbers::least $names [list dict get $margins]]
    list $name [dict get $margins $name]
}

# FIGURES
# Every predicted figure of the specification as a dict: row figure corner
# at value unit.
proc hydsize::predict::figures {tech sizes spec} {
    variable noise_frequency
    variable psrr_frequency
    set rows [dict create]
    foreach row [dict get $spec rows] {dict set rows [dict get $row name] $row}
    set result {}
    foreach corner [dict get $spec corners] {
        corner_of $corner
        set name [dict get $corner name]
        set params [dict get $corner params]
        set tmin [dict get $params tmin]
        set tmax [dict get $params tmax]
        foreach row {vref supply_current psrr_1k noise_10k line_regulation startup drift} {
            if {![dict exists $rows $row]} {error "the specification has no row $row"}
        }
        foreach celsius [dict get $rows vref at temp] {
            set op [point $tech $sizes $corner $celsius]
            set p [linear $tech $sizes $op]
            set at [dict create temp $celsius]
            lappend result [figure [dict get $rows vref] $name $at [expr {1e3 * [dict get $op core vref]}]]
            lappend result [figure [dict get $rows supply_current] $name $at [expr {1e6 * [dict get $op supply]}]]
            lappend result [figure [dict get $rows psrr_1k] $name $at [psrr $p $psrr_frequency]]
            set terms [noise_terms $tech $sizes $op $p $noise_frequency]
            lappend result [figure [dict get $rows noise_10k] $name $at [expr {1e6 * [noise_total $terms]}]]
            lappend result [figure [dict get $rows line_regulation] $name $at [line_over $tech $sizes $corner $celsius]]
            foreach tramp [dict get $rows startup at tramp] {
                set at [dict create temp $celsius tramp $tramp]
                lappend result [figure [dict get $rows startup] $name $at [expr {1e6 * [dict get [settle $tech $sizes $op $p $tramp] total]}]]
            }
        }
        set drift [hydsize::model::drift $tech $sizes [dict get $corner hbt] [dict get $corner res] $tmin $tmax]
        lappend result [figure [dict get $rows drift] $name {} $drift]
    }
    return $result
}

proc hydsize::predict::figure {row corner at value} {
    if {![hydsize::numbers::finite $value]} {error "[dict get $row name] at $corner $at came out as $value"}
    dict create row [dict get $row name] figure [dict get $row figure] corner $corner at $at \
        value $value unit [dict get $row unit]
}

# Line regulation over the bench's sweep: the mean of the DC gains at its
# two ends.
proc hydsize::predict::line_over {tech sizes corner celsius} {
    set params [dict get $corner params]
    set sum 0.0
    foreach end {vlo vhi} {
        set at [dict replace $corner vdd [dict get $params $end]]
        set op [point $tech $sizes $at $celsius]
        set sum [expr {$sum + [line [linear $tech $sizes $op]]}]
    }
    expr {$sum / 2.0}
}

# REPORTS
proc hydsize::predict::row_at {spec name key} {
    foreach row [dict get $spec rows] {
        if {[dict get $row name] eq $name && [dict exists $row at $key]} {return [dict get $row at $key]}
    }
    error "the specification's row $name has no $key"
}

proc hydsize::predict::print_figures {predictions spec} {
    set order {vref drift supply_current psrr_1k noise_10k line_regulation startup}
    set units [dict create]
    foreach row [dict get $spec rows] {dict set units [dict get $row name] [dict get $row unit]}
    set tramps [row_at $spec startup tramp]
    set value [dict create]
    foreach p $predictions {
        set at [dict get $p at]
        set temp [expr {[dict exists $at temp] ? [dict get $at temp] : "-"}]
        set key [dict get $p row]
        if {[dict exists $at tramp]} {append key @[dict get $at tramp]}
        dict set value [dict get $p corner] $temp $key [dict get $p value]
    }
    set header [format "%-11s %5s" corner temp]
    foreach row $order {
        if {$row eq "startup"} {
            foreach tramp $tramps {append header [format " %16s" "startup@[format %g $tramp]"]}
        } else {
            append header [format " %16s" $row]
        }
    }
    puts $header
    set units_line [format "%-11s %5s" "" C]
    foreach row $order {
        set count [expr {$row eq "startup" ? [llength $tramps] : 1}]
        for {set i 0} {$i < $count} {incr i} {append units_line [format " %16s" "([dict get $units $row])"]}
    }
    puts $units_line
    dict for {corner temps} $value {
        set drift [dict get $temps - drift]
        dict for {temp figures} $temps {
            if {$temp eq "-"} continue
            set line [format "%-11s %5s" $corner $temp]
            foreach row $order {
                switch -- $row {
                    drift {append line [format " %16.2f" $drift]}
                    startup {
                        foreach tramp $tramps {append line [format " %16.2f" [dict get $figures startup@$tramp]]}
                    }
                    default {append line [format " %16.4g" [dict get $figures $row]]}
                }
            }
            puts $line
        }
    }
}

proc hydsize::predict::margins_at {tech sizes corner celsius} {
    set op [point $tech $sizes $corner $celsius]
    set margins [dict create]
    foreach name [margin_devices] {
        dict set margins $name [dict get $op devices $name margin]
    }
    return $margins
}

proc hydsize::predict::print_margins {tech sizes spec mode} {
    set temps [row_at $spec vref temp]
    set grid [dict create]
    set places {}
    foreach corner [dict get $spec corners] {
        corner_of $corner
        foreach celsius $temps {
            set place "[dict get $corner name] $celsius C"
            lappend places $place
            dict set grid $place [margins_at $tech $sizes $corner $celsius]
        }
    }
    puts ""
    puts "saturation margin VDS - VDSAT (VDSAT = 2 ID/gm), V"
    if {$mode eq "all"} {
        puts [format "%-8s %s" device [join [lmap place $places {format %9s [string map {" C" ""} $place]}] " "]]
        foreach name [margin_devices] {
            puts [format "%-8s %s" $name [join [lmap place $places {format %9.3f [dict get $grid $place $name]}] " "]]
        }
    }
    set least [dict create]
    foreach name [margin_devices] {
        set byPlace [dict create]
        foreach place $places {dict set byPlace $place [dict get $grid $place $name]}
        dict set least $name [least_margin $byPlace]
    }
    set overall [least_margin [dict map {name pair} $least {lindex $pair 1}]]
    puts [format "%-8s %9s  %s" device least where]
    foreach name [margin_devices] {
        lassign [dict get $least $name] place margin
        set flag [expr {$name eq [lindex $overall 0] ? "  <- least of all" : ""}]
        puts [format "%-8s %9.3f  %s%s" $name $margin $place $flag]
    }
}

proc hydsize::predict::print_noise {tech sizes spec corner celsius} {
    variable noise_frequency
    set found {}
    foreach candidate [dict get $spec corners] {
        if {[dict get $candidate name] eq $corner} {set found $candidate}
    }
    if {$found eq {}} {error "the specification has no corner '$corner'"}
    if {![hydsize::numbers::finite $celsius]} {error "--noise takes CORNER,TEMP, not '$corner,$celsius'"}
    corner_of $found
    set op [point $tech $sizes $found $celsius]
    set p [linear $tech $sizes $op]
    set terms [noise_terms $tech $sizes $op $p $noise_frequency]
    set total [noise_total $terms]
    puts [format "noise at vref, %g kHz, %s, %g C: %.3f uV/rtHz" [expr {$noise_frequency / 1e3}] $corner $celsius [expr {1e6 * $total}]]
    puts [format "%-12s %-5s %14s %14s %12s %7s" term node "source A/rtHz" "gain V/A" "uV/rtHz" share]
    foreach term $terms {
        set output [dict get $term output]
        puts [format "%-12s %-5s %14.4g %14.4g %12.4f %6.1f%%" [dict get $term name] [dict get $term node] \
            [expr {sqrt([dict get $term density])}] [dict get $term gain] [expr {1e6 * sqrt($output)}] \
            [expr {100.0 * $output / ($total * $total)}]]
    }
}
