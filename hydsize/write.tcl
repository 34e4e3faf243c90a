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
}
