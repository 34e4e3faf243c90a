namespace eval hydsize::block {
    # DEVICES OF THE BLOCK
    # name, kit symbol, nets in the symbol's pin order, size class. The
    # class names the row of the geometry table below; "mirror" and "output"
    # take their multiplicity from the current budget.
    variable devices {
        xq      bgr_q        {vy vq2 vss}                core
        xr      bgr_r        {vx vy vq2 vref vss}        core

        xm1     sg13_lv_pmos {ax pg vdd vdd}             mirror
        xm2     sg13_lv_pmos {ay pg vdd vdd}             mirror
        xm3     sg13_lv_pmos {ao pg vdd vdd}             output
        xm3b    sg13_lv_pmos {ao pg vdd vdd}             eighth
        xc1     sg13_lv_pmos {vx pc ax ax}               cascode
        xc2     sg13_lv_pmos {vy pc ay ay}               cascode
        xc3     sg13_lv_pmos {vref g ao ao}              cascode_out
        xb      sg13_lv_pmos {nb pc ao ao}               sense
        xn1c    sg13_lv_nmos {nb nb sn1 vss}             boost_cascode
        xn1     sg13_lv_nmos {sn1 sn1 vss vss}           boost_mirror
        xn2c    sg13_lv_nmos {g nb sn2 vss}              boost_cascode
        xn2     sg13_lv_nmos {sn2 sn1 vss vss}           boost_mirror
        xl      sg13_lv_pmos {gl pg vdd vdd}             eighth
        xlc     sg13_lv_pmos {g pc gl gl}                pull_cascode
        xpc     sg13_lv_pmos {pc pc vdd vdd}             pc_replica
        xpcs    sg13_lv_pmos {pcn pg vdd vdd}            eighth
        xpcn    sg13_lv_nmos {pcn pcn vss vss}           pc_mirror
        xnpc    sg13_lv_nmos {pc pcn vss vss}            pc_sink

        xa1     sg13_lv_nmos {d1 vx t vss}               pair
        xa2     sg13_lv_nmos {d2 vy t vss}               pair
        xat     sg13_lv_nmos {t nbias vss vss}           tail
        xa3     sg13_lv_pmos {d1 d1 vdd vdd}             load
        xa4     sg13_lv_pmos {d2 d2 vdd vdd}             load
        xa5     sg13_lv_pmos {s5 d1 vdd vdd}             load
        xa5c    sg13_lv_pmos {pg pc s5 s5}               amp_pcascode
        xa6     sg13_lv_pmos {s6 d2 vdd vdd}             load
        xa6c    sg13_lv_pmos {e2 pc s6 s6}               amp_pcascode
        xa7c    sg13_lv_nmos {e2 e2 s7 vss}              amp_ncascode
        xa7     sg13_lv_nmos {s7 s7 vss vss}             amp_nmirror
        xa8     sg13_lv_nmos {s8 s7 vss vss}             amp_nmirror
        xa8c    sg13_lv_nmos {pg e2 s8 vss}              amp_ncascode
        xcea    cap_cmim     {pg vdd}                    cea
        xccg    cap_cmim     {g vdd}                     comp

        xbp1    sg13_lv_pmos {nbias pbias vdd vdd}       bias_p
        xbp2    sg13_lv_pmos {pbias pbias vdd vdd}       bias_p
        xbn1    sg13_lv_nmos {nbias nbias vss vss}       bias_n
        xbn2    sg13_lv_nmos {pbias nbias rb vss}        bias_nk
        xrb     rppd         {rb vss}                    rb_chain

        xrs1    sg13_lv_pmos {rs1 vss vdd vdd}           self_load
        xrs2    sg13_lv_pmos {rs2 vss rs1 vdd}           self_load
        xrs3    sg13_lv_pmos {rs3 vss rs2 vdd}           self_load
        xrs4    sg13_lv_pmos {sn vss rs3 vdd}            self_load
        xsn     sg13_lv_nmos {sn sn vss vss}             self_n
        xsp     sg13_lv_nmos {sp sn vss vss}             self_nsmall
        xself1  sg13_lv_pmos {sp sp vdd vdd}             self_p
        xself2  sg13_lv_pmos {ctrl1 sp vdd vdd}          self_p
        xclamp1 sg13_lv_nmos {ctrl1 nbias vss vss}       bias_n
        xsu1    sg13_lv_nmos {pbias ctrl1 su1 vss}       switch
        xsu1k   sg13_lv_nmos {su1 sn vss vss}            self_sink
        xqs     npn13G2      {qc vy qe vss}              sense_npn
        xre     rppd         {qe vss}                    re_chain
        xsd     sg13_lv_pmos {qc qc vdd vdd}             sense_diode
        xsm     sg13_lv_pmos {ok qc vdd vdd}             sense_diode
        xsr     sg13_lv_nmos {ok sn vss vss}             release_ref
        xself3  sg13_lv_pmos {ctrl2 sp vdd vdd}          self_p
        xclamp2 sg13_lv_nmos {ctrl2 ok cb vss}           clamp_switch
        xclamp2b sg13_lv_nmos {cb nbias vss vss}         bias_n
        xsu2    sg13_lv_nmos {pg ctrl2 cl vss}           switch
        xcl     sg13_lv_pmos {cl cl vdd vdd}             clamp_replica
        xsu2b   sg13_lv_nmos {cl ctrl2 ck vss}           switch
        xsk     sg13_lv_nmos {ck sn vss vss}             pulldown
        xboost  sg13_lv_nmos {t ctrl2 tb vss}            switch
        xbt     sg13_lv_nmos {tb nbias vss vss}          boost_tail
    }

    # GEOMETRY
    # class: width um, length um, multiplicity (0: from the budget)
    variable geometry {
        mirror        {8    16  0}
        output        {8    16  0}
        eighth        {2    32  1}
        cascode       {10   2   0}
        cascode_out   {5    1   0}
        sense         {2.3  4   1}
        pull_cascode  {5    4   1}
        boost_cascode {0.5  4   1}
        boost_mirror  {0.4  10  1}
        pc_mirror     {2    16  1}
        pc_replica    {0.5  8   1}
        pc_sink       {3    16  1}
        pair          {20   4   1}
        tail          {4    4   4}
        load          {8    8   1}
        amp_pcascode  {10   2   1}
        amp_ncascode  {4    4   1}
        amp_nmirror   {2    32  1}
        bias_p        {4    4   1}
        bias_n        {4    4   1}
        bias_nk       {4    4   4}
        self_load     {0.5  50  1}
        self_n        {1    8   1}
        self_nsmall   {0.5  16  1}
        self_p        {1    8   1}
        self_sink     {2    8   1}
        sense_diode   {2    8   1}
        release_ref   {0.5  16  1}
        clamp_switch  {1    4   1}
        switch        {1    2   1}
        clamp_replica {4    8   1}
        pulldown      {4    8   3}
        boost_tail    {4    4   6}
    }

    # BUDGET
    variable unit_current 0.4e-6   ;# one mirror device, 27 C, tt
    variable bias_current 0.142e-6 ;# constant-gm branch, Eq. 3.52
    variable bias_ratio 4          ;# K of the constant-gm pair
    variable slope 1.5             ;# subthreshold slope factor of the pair
    variable sense_current 0.12e-6 ;# release sensor at the final point
    variable cea {44 44}           ;# C_EA, um; 44 x 44 um is about 2.9 pF
    variable comp {16 16}          ;# output cascode gate to vdd, about 0.4 pF

    # CELLS
    # cell, instance in bgr, ports in order, devices. The layout scripts are
    # drawn to these ports, so their order must not change. A device in no
    # cell stands at the top of bgr.
    variable ports {vdd vss vref}

    # Order of the instances at the top of bgr. It sets the node order of the
    # netlist, and two transients stop on "Timestep too small" at Q1 in some
    # orders: the start-up at fast, -40 C with a 1 us ramp when the capacitors
    # follow the cells (run "spec split 2026-12-23 capacitors last", and the
    # flat netlist with its lines in that order), and tests/benches/restart.sh
    # at tt when they come first or between xea and xbias. This order got
    # both through (run "spec split 2026-12-23 bias first").
    variable top {xq xr xbias xstart xmirror xea xcea xccg}
    variable cells {
        bgr_mirror xmirror {vdd pg pc g vx vy vref vss} {
            xm1 xm2 xm3 xm3b xc1 xc2 xc3 xb xn1c xn1 xn2c xn2 xl xlc xpc xpcs xpcn xnpc
        }
        bgr_ea xea {vdd vx vy pg pc ctrl2 nbias vss} {
            xa1 xa2 xat xa3 xa4 xa5 xa5c xa6 xa6c xa7c xa7 xa8 xa8c xboost xbt
        }
        bgr_bias xbias {vdd nbias pbias vss} {
            xbp1 xbp2 xbn1 xbn2 xrb
        }
        bgr_start xstart {vdd vy nbias pbias pg ctrl2 vss} {
            xrs1 xrs2 xrs3 xrs4 xsn xsp xself1 xself2 xclamp1 xsu1 xsu1k xqs xre
            xsd xsm xsr xself3 xclamp2 xclamp2b xsu2 xcl xsu2b xsk
        }
    }

    # NODESET VALUES BELOW VDD
    # Drops from vdd in the block's simulated operating point at tt and
    # 27 C. The MOS tables in predict.tcl could give them too, but they hold
    # no body effect, and a nodeset only has to land near the live point.
    # The core nodes and vref are predicted. A net inside a cell is named by
    # its instance, as ngspice names the node (xmirror.ax).
    variable below_vdd {pg 0.47 pc 0.52 xmirror.ax 0.17 xmirror.ay 0.17 xmirror.ao 0.18 g 0.53 xstart.ok 0}
}

# PARTITION
proc hydsize::block::cell_names {} {
    variable cells
    set names {}
    foreach {cell instance ports devices} $cells {lappend names $cell}
    return $names
}

proc hydsize::block::cell_ports {cell} {
    variable cells
    variable ports
    if {$cell eq "bgr"} {return $ports}
    foreach {name instance cellPorts devices} $cells {
        if {$name eq $cell} {return $cellPorts}
    }
    error "the block has no cell $cell"
}

# Rows of the device table that a cell holds, in the table's order, and for
# bgr its own devices and one instance a cell, in the order of top.
proc hydsize::block::members {cell} {
    variable cells
    variable devices
    variable top
    set owner [partition]
    if {$cell ne "bgr" && $cell ni [cell_names]} {error "the block has no cell $cell"}

    set rows {}
    set placed [dict create]
    foreach {name symbol nets class} $devices {
        set home [expr {[dict exists $owner $name] ? [dict get $owner $name] : "bgr"}]
        if {$home ne $cell} continue
        lappend rows $name $symbol $nets $class
        dict set placed $name [list $name $symbol $nets $class]
    }
    if {$cell ne "bgr"} {return $rows}

    foreach {name instance ports names} $cells {dict set placed $instance [list $instance $name $ports cell]}
    set rows {}
    foreach name $top {lappend rows {*}[dict get $placed $name]}
    return $rows
}

# Every device in at most one cell, and no net that a cell keeps inside
# reaches a device outside it.
proc hydsize::block::partition {} {
    variable cells
    variable devices
    variable top
    set table [dict create]
    foreach {name symbol nets class} $devices {dict set table $name $nets}
    set owner [dict create]
    set instances {}
    foreach {cell instance ports names} $cells {
        if {$instance in $instances || [dict exists $table $instance]} {
            error "cell $cell: instance name $instance is taken"
        }
        lappend instances $instance
        if {[llength [lsort -unique $ports]] != [llength $ports]} {error "cell $cell names a port twice"}
        foreach device $names {
            if {![dict exists $table $device]} {error "cell $cell holds $device, which the device table lacks"}
            if {[dict exists $owner $device]} {
                error "$device is in [dict get $owner $device] and in $cell"
            }
            dict set owner $device $cell
        }
    }
    set standing {}
    foreach {name symbol nets class} $devices {
        if {![dict exists $owner $name]} {lappend standing $name}
    }
    lappend standing {*}$instances
    if {[lsort $top] ne [lsort $standing]} {
        error "the order of bgr lists '$top', not every one of '$standing' once"
    }

    foreach {cell instance ports names} $cells {
        set inside {}
        foreach device $names {lappend inside {*}[dict get $table $device]}
        foreach port $ports {
            if {$port ni $inside} {error "cell $cell: port $port joins no device of the cell"}
        }
        dict for {device nets} $table {
            if {$device in $names} continue
            foreach net $nets {
                if {$net in $inside && $net ni $ports} {
                    error "cell $cell: net $net is not a port, but $device outside the cell joins it"
                }
            }
        }
    }
    return $owner
}

# A net of the block as a bench names it below the instance of bgr: a net
# at the top of bgr by its name, a net inside a cell as instance.net.
proc hydsize::block::node {path} {
    variable cells
    variable devices
    variable ports
    partition
    set top $ports
    foreach {name symbol nets class} [members bgr] {lappend top {*}$nets}
    set parts [split $path .]
    if {[llength $parts] == 1} {
        if {$path in $top} {return $path}
        foreach {cell instance cellPorts names} $cells {
            foreach {name symbol nets class} [members $cell] {
                if {$path in $nets} {error "net $path lies inside $cell, so it is $instance.$path"}
            }
        }
        error "the block has no net $path"
    }
    if {[llength $parts] == 2} {
        lassign $parts instance net
        foreach {cell name cellPorts names} $cells {
            if {$name ne $instance} continue
            if {$net in $cellPorts} {error "net $net is a port of $cell, so it is $net, not $path"}
            foreach {device symbol nets class} [members $cell] {
                if {$net in $nets} {return $path}
            }
            error "$cell has no net $net"
        }
    }
    error "the block has no net $path"
}

proc hydsize::block::kt_q {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

# Device sizes of the block for a solved core.
proc hydsize::block::size {sizes} {
    variable geometry
    variable devices
    variable unit_current
    variable bias_current
    variable bias_ratio
    variable slope
    variable sense_current
    variable cea
    variable comp

    foreach key {branch alpha unit_ohm ic1} {
        if {![dict exists $sizes $key]} {error "the core solution has no $key"}
        hydsize::numbers::positive $key [dict get $sizes $key]
    }
    set branch [dict get $sizes branch]
    set mirror [expr {round($branch / $unit_current)}]
    set output [expr {round([dict get $sizes alpha] * $branch / $unit_current)}]
    if {$mirror < 1 || $output < 1} {
        error [format "a core branch of %.3g uA leaves no whole mirror unit of %.3g uA" \
            [expr {$branch * 1e6}] [expr {$unit_current * 1e6}]]
    }

    set mos [dict create]
    foreach {name symbol nets class} $devices {
        if {$symbol ni {sg13_lv_pmos sg13_lv_nmos}} continue
        lassign [dict get $geometry $class] width length count
        if {$count == 0} {
            set count [expr {$class in {output cascode_out} ? $output : $mirror}]
        }
        dict set mos $name [list $width $length $count]
    }

    # Eq. 3.52 with the weak-inversion gate-voltage difference
    set vt [kt_q 27]
    set rb [expr {$slope * $vt * log($bias_ratio) / $bias_current}]
    set rbUnits [expr {round($rb / [dict get $sizes unit_ohm])}]

    # the sensor copies Q1 with its emitter degenerated
    set ic1 [dict get $sizes ic1]
    if {$ic1 <= $sense_current} {
        error [format "Q1 carries %.3g uA, no more than the release sensor's %.3g uA" \
            [expr {$ic1 * 1e6}] [expr {$sense_current * 1e6}]]
    }
    set re [expr {$vt * log($ic1 / $sense_current) / $sense_current}]
    set reUnits [expr {round($re / [dict get $sizes unit_ohm])}]

    foreach {key value} [list rb_units $rbUnits re_units $reUnits] {
        if {$value < 1} {error "$key came out as $value"}
    }
    return [dict create mirror_units $mirror output_units $output mos $mos \
        rb_units $rbUnits re_units $reUnits cea $cea comp $comp]
}
