namespace eval hydsize::write {
    variable header "v {xschem version=3.4.6 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}"
    # group: first net, last net
    variable chains {
        r1   {vx vq2}
        r2x  {vx vss}
        r2y  {vy vss}
        r2xa {vx vtx}
        r2xb {vtx vss}
        r2ya {vy vty}
        r2yb {vty vss}
        rout {vo vss}
    }
}

proc hydsize::write::load_sizing {path} {
    if {![file readable $path]} {error "$path: no sizing file; run 'hydsize size' first"}
    set sizing [hydsize::read_array $path sizing]
    foreach key {n q_side tap unit_w unit_l r1_units r2a_units r2b_units rout_units r_rows r_cols r_pattern} {
        if {![dict exists $sizing $key]} {error "$path: sizing($key) is missing"}
    }
    foreach key {unit_w unit_l} {
        hydsize::numbers::positive sizing($key) [dict get $sizing $key]
    }
    return $sizing
}

proc hydsize::write::label {x y net} {
    variable labels
    incr labels
    return "C {lab_pin.sym} $x $y 0 0 {name=l$labels sig_type=std_logic lab=$net}"
}

proc hydsize::write::ports {names} {
    set lines {}
    set y -200
    set index 0
    foreach name $names {
        incr index
        lappend lines "C {iopin.sym} -200 $y 0 0 {name=p$index lab=$name}"
        incr y 20
    }
    return $lines
}

proc hydsize::write::save {path lines} {
    variable header
    hydsize::save_lines $path [linsert $lines 0 $header]
}

# Q1 at the centre of the array, Q2 around it, one ring of dummies outside.
proc hydsize::write::bgr_q {sizing path} {
    variable labels 0
    set side [dict get $sizing q_side]
    set n [dict get $sizing n]
    if {$side * $side != $n + 1} {error "a $side x $side array cannot hold Q1 and N = $n"}
    set lines [ports {vy vq2 vss}]
    set outer [expr {$side + 2}]
    set centre [expr {$outer / 2}]
    set q2 0
    set dummy 0
    for {set row 0} {$row < $outer} {incr row} {
        for {set col 0} {$col < $outer} {incr col} {
            set x [expr {$col * 160}]
            set y [expr {$row * 120}]
            if {$row == $centre && $col == $centre} {
                set name Q1
                set node vy
            } elseif {$row == 0 || $col == 0 || $row == $outer - 1 || $col == $outer - 1} {
                set name QD[incr dummy]
                set node vss
            } else {
                set name Q2_[incr q2]
                set node vq2
            }
            lappend lines "C {sg13g2_pr/npn13G2.sym} $x $y 0 0 {name=$name model=npn13G2 spiceprefix=X Nx=1}"
            lappend lines [label [expr {$x + 20}] [expr {$y - 30}] $node]
            lappend lines [label [expr {$x - 20}] $y $node]
            lappend lines [label [expr {$x + 20}] [expr {$y + 30}] vss]
            lappend lines [label [expr {$x + 20}] $y vss]
        }
    }
    save $path $lines
}

# Every unit where the pattern puts it; each group's units in series in
# pattern order, row by row.
proc hydsize::write::bgr_r {sizing path} {
    variable chains
    variable labels 0
    set w [format %.4ge-6 [dict get $sizing unit_w]]
    set l [format %.4ge-6 [dict get $sizing unit_l]]
    set pattern [dict get $sizing r_pattern]
    set groups [hydsize::solve::groups [dict create tap [dict get $sizing tap] \
        r1_units [dict get $sizing r1_units] r2a_units [dict get $sizing r2a_units] \
        r2b_units [dict get $sizing r2b_units] rout_units [dict get $sizing rout_units]]]
    set placed [dict create]
    set total 0
    foreach row $pattern {
        foreach group $row {
            if {$group ne "d" && ![dict exists $groups $group]} {error "pattern holds an unknown group '$group'"}
            dict incr placed $group
            incr total
        }
    }
    dict for {group count} $groups {
        if {![dict exists $placed $group] || [dict get $placed $group] != $count} {
            error "pattern places [expr {[dict exists $placed $group] ? [dict get $placed $group] : 0}] units of $group, sizing asks for $count"
        }
    }

    set names [expr {[dict get $sizing tap] == 1 ? {vx vy vq2 vo vss} : {vx vy vq2 vo vtx vty vss}}]
    set lines [ports $names]
    set done [dict create]
    set dummy 0
    set y 0
    foreach row $pattern {
        set x 0
        foreach group $row {
            if {$group eq "d"} {
                set name RD[incr dummy]
                set top vss
                set bottom vss
            } else {
                dict incr done $group
                set index [dict get $done $group]
                set count [dict get $groups $group]
                lassign [dict get $chains $group] first last
                set name [string toupper $group]_$index
                set top [expr {$index == 1 ? $first : "${group}_[expr {$index - 1}]"}]
                set bottom [expr {$index == $count ? $last : "${group}_$index"}]
            }
            lappend lines "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=$w l=$l model=rppd body=vss spiceprefix=X b=0 m=1}"
            lappend lines [label $x [expr {$y - 30}] $top]
            lappend lines [label $x [expr {$y + 30}] $bottom]
            incr x 80
        }
        incr y 120
    }
    save $path $lines
}

proc hydsize::write::cells {sizingPath folder} {
    set sizing [load_sizing $sizingPath]
    bgr_q $sizing [file join $folder bgr_q.sch]
    bgr_r $sizing [file join $folder bgr_r.sch]
    symbol [file join $folder bgr_q.sym] {vy vq2 vss}
    symbol [file join $folder bgr_r.sym] {vx vy vq2 vo vss}
    foreach cell [hydsize::block::cell_names] {
        block_cell $sizing $cell [file join $folder $cell.sch]
        symbol [file join $folder $cell.sym] [hydsize::block::cell_ports $cell]
    }
    block_cell $sizing bgr [file join $folder bgr.sch]
}

proc hydsize::write::own {symbol} {
    expr {$symbol in [concat bgr_q bgr_r [hydsize::block::cell_names]]}
}

# A symbol for one of our own cells, its pins down the left side.
proc hydsize::write::symbol {path ports} {
    set lines [list "v {xschem version=3.4.6 file_version=1.2\n}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "G {}" "V {}" "S {}" "E {}"]
    set bottom [expr {20 * [llength $ports]}]
    lappend lines "B 4 -40 -20 40 $bottom {}"
    set y 0
    foreach port $ports {
        lappend lines "B 5 -62.5 [expr {$y - 2.5}] -57.5 [expr {$y + 2.5}] {name=$port dir=inout}"
        lappend lines "L 4 -60 $y -40 $y {}"
        lappend lines "T {$port} -35 [expr {$y - 6}] 0 0 0.15 0.15 {}"
        incr y 20
    }
    hydsize::save_lines $path $lines
}

# Nets of a symbol's pins, relative to the instance.
proc hydsize::write::pin_offsets {symbol} {
    switch -- $symbol {
        sg13_lv_pmos {return {{20 30} {-20 0} {20 -30} {20 0}}}
        sg13_lv_nmos {return {{20 -30} {-20 0} {20 30} {20 0}}}
        npn13G2      {return {{20 -30} {-20 0} {20 30} {20 0}}}
        cap_cmim     -
        rppd         {return {{0 -30} {0 30}}}
        bgr_q        {return {{-60 0} {-60 20} {-60 40}}}
        bgr_r        {return {{-60 0} {-60 20} {-60 40} {-60 60} {-60 80}}}
    }
    if {$symbol in [hydsize::block::cell_names]} {
        set offsets {}
        set y 0
        foreach port [hydsize::block::cell_ports $symbol] {
            lappend offsets [list -60 $y]
            incr y 20
        }
        return $offsets
    }
    error "no pin positions for symbol $symbol"
}

proc hydsize::write::place {x y symbol nets attributes} {
    set path [expr {[own $symbol] ? "$symbol.sym" : "sg13g2_pr/$symbol.sym"}]
    set lines [list "C {$path} $x $y 0 0 {$attributes}"]
    foreach offset [pin_offsets $symbol] net $nets {
        if {$net eq ""} {error "instance at $x $y has fewer nets than $symbol has pins"}
        lassign $offset dx dy
        lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $lines
}

# Name of a device of the block in the schematic. The kit's symbols add the
# prefix X in the netlist, and a chain of rppd units adds _1, _2 and so on.
proc hydsize::write::instance {name symbol} {
    if {[own $symbol]} {return $name}
    set letters {sg13_lv_pmos M sg13_lv_nmos M npn13G2 Q cap_cmim C rppd R}
    if {![dict exists $letters $symbol]} {error "the block holds an unknown symbol $symbol"}
    set id [string toupper [string range $name 1 end]]
    set letter [dict get $letters $symbol]
    if {[string index $id 0] ne $letter} {set id $letter$id}
    return $id
}

# One cell of the block, or bgr itself with the core cells, the other cells
# and the two capacitors. Every device size comes from the sizing file.
proc hydsize::write::block_cell {sizing cell path} {
    variable labels 0
    foreach key {mos rb_units re_units cea unit_w unit_l} {
        if {![dict exists $sizing $key]} {error "sizing($key) is missing; run 'hydsize size' again"}
    }
    set mos [dict get $sizing mos]
    set w [format %.4ge-6 [dict get $sizing unit_w]]
    set l [format %.4ge-6 [dict get $sizing unit_l]]
    set lines [ports [hydsize::block::cell_ports $cell]]
    set column 0
    set row 0
    foreach {name symbol nets class} [hydsize::block::members $cell] {
        set x [expr {200 + 160 * $column}]
        set y [expr {200 * $row}]
        if {[incr column] == 12} {set column 0; incr row}
        set id [instance $name $symbol]
        switch -- $symbol {
            sg13_lv_pmos - sg13_lv_nmos {
                if {![dict exists $mos $name]} {error "sizing(mos) has no size for $name"}
                set size [dict get $mos $name]
                if {[llength $size] != 3} {error "sizing(mos) gives $name '$size', not width, length and count"}
                lassign $size width length count
                foreach value $size {hydsize::numbers::positive "$name size" $value}
                if {![string is entier -strict $count]} {error "sizing(mos) gives $name a count of '$count'"}
                lappend lines {*}[place $x $y $symbol $nets \
                    "name=$id l=${length}u w=${width}u ng=1 m=$count model=$symbol spiceprefix=X"]
            }
            npn13G2 {
                lappend lines {*}[place $x $y $symbol $nets "name=$id model=npn13G2 spiceprefix=X Nx=1"]
            }
            cap_cmim {
                if {![dict exists $sizing $class]} {error "sizing($class) is missing; run 'hydsize size' again"}
                lassign [dict get $sizing $class] width length
                lappend lines {*}[place $x $y $symbol $nets \
                    "name=$id model=cap_cmim w=${width}e-6 l=${length}e-6 m=1 spiceprefix=X"]
            }
            rppd {
                # a chain of identical units in series, first net to last
                set count [dict get $sizing [string range $name 1 end]_units]
                hydsize::numbers::positive "$name units" $count
                lassign $nets first last
                for {set index 1} {$index <= $count} {incr index} {
                    set top [expr {$index == 1 ? $first : "${id}_[expr {$index - 1}]"}]
                    set bottom [expr {$index == $count ? $last : "${id}_$index"}]
                    set top [string tolower $top]
                    set bottom [string tolower $bottom]
                    set ux [expr {$x + 40 * (($index - 1) % 20)}]
                    set uy [expr {$y + 80 * (($index - 1) / 20)}]
                    lappend lines "C {sg13g2_pr/rppd.sym} $ux $uy 0 0 {name=${id}_$index w=$w l=$l model=rppd body=vss spiceprefix=X b=0 m=1}"
                    lappend lines [label $ux [expr {$uy - 30}] $top]
                    lappend lines [label $ux [expr {$uy + 30}] $bottom]
                }
                incr row 4
                set column 0
            }
            default {
                if {![own $symbol]} {error "the block holds an unknown symbol $symbol"}
                lappend lines {*}[place $x $y $symbol $nets "name=$name"]
            }
        }
    }
    save $path $lines
}

# Whether a deck runs a transient with uic. Continuation lines are joined and
# comment lines skipped.
proc hydsize::write::uic_transient {lines} {
    set cards {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    foreach card $cards {
        if {[regexp -nocase {^\.?tran\s.*\muic\M} $card]} {return 1}
    }
    return 0
}

# The parameter block of each bench: its own .param lines stay, the
# .nodeset lines are written from the predicted operating point. A deck that
# runs a uic transient gets none, because ngspice copies nodesets into the
# starting state of such a run, so the block would start at its final point.
proc hydsize::write::benches {sizingPath folder} {
    set sizing [load_sizing $sizingPath]
    foreach key {op_vref op_vbe} {
        if {![dict exists $sizing $key]} {error "$sizingPath: sizing($key) is missing; run 'hydsize size' again"}
        hydsize::numbers::positive $key [dict get $sizing $key]
    }
    set nodes [list [format ".nodeset v(vref)=%.4f" [dict get $sizing op_vref]]]
    foreach net {vx vy} {
        lappend nodes [format ".nodeset v(xdut.%s)=%.4f" [hydsize::block::node $net] [dict get $sizing op_vbe]]
    }
    foreach {net drop} $hydsize::block::below_vdd {
        lappend nodes ".nodeset v(xdut.[hydsize::block::node $net])=\{vdd-$drop\}"
    }
    foreach net {xstart.ctrl1 ctrl2} {lappend nodes ".nodeset v(xdut.[hydsize::block::node $net])=0"}

    set decks [lsort [glob -nocomplain -directory $folder *.sp]]
    if {![llength $decks]} {error "$folder holds no bench deck"}

    # every deck is read and checked before any is written
    set written [dict create]
    foreach deck $decks {
        set handle [open $deck r]
        set lines [split [read $handle] \n]
        close $handle
        set start [lsearch -exact $lines "* PARAMETERS"]
        set end [lsearch -exact $lines "* END PARAMETERS"]
        if {$start < 0 || $end < $start} {error "$deck: no '* PARAMETERS' block"}
        set keep {}
        foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
            if {![string match -nocase .nodeset* [string trim $line]]} {lappend keep $line}
        }
        set own $nodes
        if {[uic_transient $lines]} {
            set own {}
            foreach line [concat [lrange $lines 0 $start] [lrange $lines $end end]] {
                if {[string match -nocase .nodeset* [string trim $line]]} {
                    error "$deck: runs a uic transient and holds '$line' outside its parameter block"
                }
            }
        }
        if {[lindex $lines end] eq {}} {set lines [lrange $lines 0 end-1]}
        dict set written $deck [concat [lrange $lines 0 $start] $keep $own [lrange $lines $end end]]
    }
    dict for {deck lines} $written {hydsize::save_lines $deck $lines}
}
