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
    }
    return $tech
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
