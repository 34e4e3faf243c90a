namespace eval hydsize::targets {
    # name unit lowest highest; a bound in parentheses is excluded
    variable rows {
        vref        mV    (600      1000)
        vdd_min     V     (0.8      2.0)
        i_branch    uA    (0        5]
        alpha       ratio (0        1]
        tmin        C     [-40      125]
        tmax        C     [-40      125]
        unit_l_min  um    [0.5      100]
        unit_l_max  um    [0.5      100]
        pair_vgs    V     (0        1)
        tail_knee   V     (0        0.5)
        pmos_vsg    V     (0        1)
    }
}

proc hydsize::targets::schema {} {
    variable rows
    set schema [dict create]
    foreach {name unit low high} $rows {
        dict set schema $name [list $unit $low $high]
    }
    return $schema
}

proc hydsize::targets::check_range {name value low high} {
    set lowOpen [string match (* $low]
    set highOpen [string match *) $high]
    set lowValue [string trim $low {([}]
    set highValue [string trim $high {)]}]
    if {($lowOpen && $value <= $lowValue) || (!$lowOpen && $value < $lowValue)} {
        error "$name = $value is below its range $low, $high"
    }
    if {($highOpen && $value >= $highValue) || (!$highOpen && $value > $highValue)} {
        error "$name = $value is above its range $low, $high"
    }
}

# Reads a target table. Every error names the file and line, and nothing
# is returned unless every row is present, known, in range and consistent.
proc hydsize::targets::read {path} {
    if {![file readable $path]} {error "$path: cannot read the target table"}
    set schema [schema]
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set values [dict create]
    set where [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq {}} continue
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 3} {
            error "$path:$number: a row is 'name value unit', not '$text'"
        }
        lassign $fields name value unit
        if {![dict exists $schema $name]} {
            error "$path:$number: unknown target '$name'"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: target '$name' repeats line [dict get $where $name]"
        }
        lassign [dict get $schema $name] wanted low high
        if {$unit ne $wanted} {
            error "$path:$number: target '$name' is in $wanted, not '$unit'"
        }
        if {[catch {hydsize::numbers::plain $value} parsed]} {
            error "$path:$number: target '$name': $parsed"
        }
        if {[catch {check_range $name $parsed $low $high} message]} {
            error "$path:$number: $message"
        }
        dict set values $name $parsed
        dict set where $name $number
    }

    foreach name [dict keys $schema] {
        if {![dict exists $values $name]} {error "$path: target '$name' is missing"}
    }
    if {[dict get $values tmin] >= [dict get $values tmax]} {
        error "$path:[dict get $where tmax]: tmin [dict get $values tmin] is not below tmax [dict get $values tmax]"
    }
    if {[dict get $values unit_l_min] > [dict get $values unit_l_max]} {
        error "$path:[dict get $where unit_l_max]: unit_l_min is above unit_l_max"
    }
    return $values
}
