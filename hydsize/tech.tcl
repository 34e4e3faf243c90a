namespace eval hydsize::tech {}

# The tech file is read in a child interpreter, so it can only set values.
proc hydsize::tech::load {path kit} {
    if {![file readable $path]} {
        error "$path: no tech file; run 'hydsize characterise --kit $kit' first"
    }
    set tech [hydsize::read_array $path tech]

    foreach key {kit temps currents rppd,w} {
        if {![dict exists $tech $key]} {error "$path: tech($key) is missing"}
    }
    if {[dict get $tech kit] ne $kit} {
        error "$path holds kit [dict get $tech kit], not $kit"
    }
    set temps [dict get $tech temps]
    set currents [dict get $tech currents]
    check_axis $path temps $temps
    check_axis $path currents $currents
    foreach corner {typ bcs wcs} {
        set table [dict get $tech vbe,$corner]
        if {[llength $table] != [llength $temps]} {error "$path: tech(vbe,$corner) has [llength $table] rows"}
        foreach row $table {
            if {[llength $row] != [llength $currents]} {error "$path: tech(vbe,$corner) has a short row"}
            foreach value $row {check_number $path vbe,$corner $value}
        }
        foreach key [list rppd,per_um,$corner rppd,heads,$corner] {
            if {![dict exists $tech $key]} {error "$path: tech($key) is missing"}
            if {[llength [dict get $tech $key]] != [llength $temps]} {error "$path: tech($key) has the wrong length"}
            foreach value [dict get $tech $key] {check_number $path $key $value}
        }
        foreach key [list rppd,kf,$corner cmim,area,$corner cmim,perimeter,$corner] {
            if {[dict exists $tech $key]} {check_size $path $key [dict get $tech $key]}
        }
    }
    if {[llength [dict keys $tech mos,*]]} {check_mos $path $tech}
    return $tech
}

# Every MOS table must belong to a listed geometry, corner and temperature,
# be there for each of them, and match the axes in shape.
proc hydsize::tech::check_mos {path tech} {
    foreach key {mos,corners mos,temps mos,vgs mos,vds mos,noise_vds mos,noise_vgs mos,nmos mos,pmos} {
        if {![dict exists $tech $key]} {error "$path: tech($key) is missing"}
    }
    foreach key {mos,temps mos,vgs mos,vds mos,noise_vgs} {
        check_axis $path $key [dict get $tech $key]
    }
    if {[lindex [dict get $tech mos,vgs] 0] < 0} {error "$path: tech(mos,vgs) starts below 0 V"}
    if {[lindex [dict get $tech mos,vds] 0] <= 0} {error "$path: tech(mos,vds) starts at or below 0 V"}
    check_size $path mos,noise_vds [dict get $tech mos,noise_vds]
    set corners [dict get $tech mos,corners]
    if {![llength $corners]} {error "$path: tech(mos,corners) is empty"}
    set rows [llength [dict get $tech mos,vds]]
    set columns [llength [dict get $tech mos,vgs]]
    set noiseColumns [llength [dict get $tech mos,noise_vgs]]

    set expected [dict create]
    foreach key {mos,corners mos,temps mos,vgs mos,vds mos,noise_vds mos,noise_vgs mos,nmos mos,pmos} {
        dict set expected $key 1
    }
    foreach type {nmos pmos} {
        set geometries [dict get $tech mos,$type]
        foreach geometry $geometries {
            if {[llength $geometry] != 2} {error "$path: tech(mos,$type) lists '$geometry', not {W L}"}
            foreach value $geometry {check_size $path mos,$type $value}
            set plain [lmap value $geometry {format %g $value}]
            if {$plain ne $geometry} {error "$path: tech(mos,$type) lists '$geometry', not '$plain' as the table keys need"}
            if {[lsearch -exact $geometries $geometry] != [lsearch -exact -all $geometries $geometry]} {
                error "$path: tech(mos,$type) lists $geometry twice"
            }
            foreach corner $corners {
                foreach celsius [dict get $tech mos,temps] {
                    set suffix [join [list $type {*}$geometry $corner $celsius] ,]
                    set key mos,id,$suffix
                    if {![dict exists $tech $key]} {error "$path: tech($key) is missing"}
                    set table [dict get $tech $key]
                    if {[llength $table] != $rows} {error "$path: tech($key) has [llength $table] rows, not $rows"}
                    foreach row $table {
                        if {[llength $row] != $columns} {error "$path: tech($key) has a row of [llength $row], not $columns"}
                        check_row $path $key $row
                    }
                    dict set expected $key 1
                    foreach key [list mos,sid,$suffix mos,cgg,$suffix] {
                        if {![dict exists $tech $key]} {error "$path: tech($key) is missing"}
                        set row [dict get $tech $key]
                        if {[llength $row] != $noiseColumns} {error "$path: tech($key) has [llength $row] values, not $noiseColumns"}
                        check_row $path $key $row
                        dict set expected $key 1
                    }
                }
            }
        }
    }
    foreach key [dict keys $tech mos,*] {
        if {![dict exists $expected $key]} {
            error "$path: tech($key) is no table of a listed geometry, corner and temperature"
        }
    }
}

# A kit without resistor flicker or cap fringe would give a true zero.
proc hydsize::tech::check_size {path key value} {
    check_number $path $key $value
    if {$value < 0 || ($value == 0 && ![string match rppd,kf,* $key] && ![string match cmim,perimeter,* $key])} {
        error "$path: tech($key) holds '$value', not a positive number"
    }
}

# check_size on every value of a row. A finite positive number passes
# check_size, so only the others are taken to it, for its message.
proc hydsize::tech::check_row {path key row} {
    foreach value $row {
        if {!([string is double -strict $value] && $value > 0 && $value < Inf)} {
            check_size $path $key $value
        }
    }
}

proc hydsize::tech::check_number {path key value} {
    if {![hydsize::numbers::finite $value]} {error "$path: tech($key) holds '$value'"}
}

proc hydsize::tech::check_axis {path key values} {
    if {[llength $values] < 2} {error "$path: tech($key) needs two points or more"}
    set previous {}
    foreach value $values {
        check_number $path $key $value
        if {$previous ne {} && $value <= $previous} {error "$path: tech($key) does not rise"}
        set previous $value
    }
}
