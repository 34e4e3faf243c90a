namespace eval hydsize::netlist {
    variable models {bgr_q npn13G2 bgr_r rppd}  ;# cell, kit model of its devices
}

# Devices the sizing puts in a cell.
proc hydsize::netlist::expected {cell sizingPath} {
    if {![file readable $sizingPath]} {error "$sizingPath: no sizing file"}
    set sizing [hydsize::read_array $sizingPath sizing]
    switch -- $cell {
        bgr_q {
            if {![dict exists $sizing q_side]} {error "$sizingPath: sizing(q_side) is missing"}
            set side [dict get $sizing q_side]
            if {![string is entier -strict $side] || $side < 1} {
                error "$sizingPath: sizing(q_side) is '$side', not a positive whole number"
            }
            return [expr {($side + 2) ** 2}]
        }
        bgr_r {
            if {![dict exists $sizing r_pattern]} {error "$sizingPath: sizing(r_pattern) is missing"}
            set pattern [dict get $sizing r_pattern]
            if {[catch {
                set count 0
                foreach row $pattern {incr count [llength $row]}
            }]} {
                error "$sizingPath: sizing(r_pattern) is not a list of rows"
            }
            if {$count == 0} {error "$sizingPath: sizing(r_pattern) holds no unit"}
            return $count
        }
    }
    error "cell $cell is not one the netlist check knows (known: bgr_q bgr_r)"
}

# Device count of a cell's netlist by kit model, checked against the sizing.
proc hydsize::netlist::check {cell path sizingPath} {
    variable models
    if {$cell eq "bgr"} {return [check_block $path $sizingPath]}
    if {![dict exists $models $cell]} {
        error "cell $cell is not one the netlist check knows (known: [dict keys $models])"
    }
    set model [dict get $models $cell]
    if {![file readable $path]} {error "$path: no netlist"}
    set expected [expected $cell $sizingPath]

    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    # xschem writes a comment for a symbol it cannot find and goes on
    set number 0
    foreach line $lines {
        incr number
        if {[string match {*IS MISSING*} $line]} {
            set what [regsub -all {\s+} [string trim $line { *!}] { }]
            error "$path line $number: xschem found no symbol ($what)"
        }
    }

    # WHERE THE CELL STANDS
    set first {}
    set last {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$first ne {}} {error "$path line $number: a second .subckt $cell"}
            set first $number
        } elseif {$keyword eq ".ends" && $first ne {} && $last eq {}} {
            set last $number
        }
    }
    if {$first eq {}} {error "$path: no .subckt $cell"}
    if {$last eq {}} {error "$path: .subckt $cell has no .ends"}

    # DEVICES
    set count 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq {} || [string index $text 0] eq "*" || $number == $first || $number == $last} {
            continue
        }
        if {$number < $first || $number > $last} {
            if {[string equal -nocase $text .end]} {continue}
            error "$path line $number: '$text' stands outside .subckt $cell"
        }
        set words [regexp -all -inline {\S+} $text]
        if {![string match -nocase {[a-z]*} [lindex $words 0]]} {
            error "$path line $number: '$text' is not a device line"
        }
        if {![string match -nocase x* [lindex $words 0]]} {
            error "$path line $number: [lindex $words 0] is not an instance of $model, the only device of $cell"
        }

        # the model is the last word that is not a parameter
        set name {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} {set name $word}
        }
        if {$name eq {} || [string first = [lindex $words 1]] >= 0} {
            error "$path line $number: '$text' names no subcircuit"
        }
        if {![string equal -nocase $name $model]} {
            error "$path line $number: [lindex $words 0] is a $name, but $cell holds only $model"
        }
        incr count
    }

    if {$count == 0} {error "$path: .subckt $cell is empty"}
    if {$count != $expected} {
        error "$path: .subckt $cell holds $count $model, $sizingPath asks for $expected"
    }
    return [dict create $model $count]
}

# Device count of the whole block by model, from the sizing and the block's
# device table. Its own cells stand as one instance each.
proc hydsize::netlist::block_expected {sizingPath} {
    if {![file readable $sizingPath]} {error "$sizingPath: no sizing file"}
    set sizing [hydsize::read_array $sizingPath sizing]
    foreach key {mos rb_units re_units} {
        if {![dict exists $sizing $key]} {error "$sizingPath: sizing($key) is missing"}
    }
    set expected [dict create]
    foreach {name symbol nets class} $hydsize::block::devices {
        if {$symbol eq "rppd"} {
            set units [dict get $sizing [string range $name 1 end]_units]
            if {![string is entier -strict $units] || $units < 1} {
                error "$sizingPath: sizing([string range $name 1 end]_units) is '$units', not a positive whole number"
            }
            dict incr expected rppd $units
        } else {
            dict incr expected $symbol
        }
    }
    return $expected
}

proc hydsize::netlist::check_block {path sizingPath} {
    set expected [block_expected $sizingPath]
    if {![file readable $path]} {error "$path: no netlist"}
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set found [dict create]
    set inside {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[string match {*IS MISSING*} $text]} {error "$path line $number: xschem found no symbol"}
        if {$text eq {} || [string index $text 0] in {* +}} continue
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside ne {}} {error "$path line $number: .subckt inside .subckt $inside"}
            set inside [lindex $words 1]
            if {$inside ni {bgr bgr_q bgr_r}} {error "$path line $number: an unknown cell $inside"}
            if {$inside in $seen} {error "$path line $number: a second .subckt $inside"}
            lappend seen $inside
            continue
        }
        if {$keyword eq ".ends"} {set inside {}; continue}
        if {$keyword in {.end .global}} continue
        if {$inside eq {}} {error "$path line $number: '$text' stands outside every .subckt"}
        if {$inside ne "bgr"} continue
        if {![string match -nocase x* [lindex $words 0]]} {
            error "$path line $number: [lindex $words 0] is not an instance of a kit device or a cell"
        }
        set model {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} {set model $word}
        }
        if {![dict exists $expected $model]} {error "$path line $number: '$model' has no place in bgr"}
        dict incr found $model
    }
    if {$inside ne {}} {error "$path: .subckt $inside has no .ends"}
    if {"bgr" ni $seen} {error "$path: no .subckt bgr"}
    dict for {model count} $expected {
        set have [expr {[dict exists $found $model] ? [dict get $found $model] : 0}]
        if {$have != $count} {error "$path: .subckt bgr holds $have $model, $sizingPath asks for $count"}
    }
    return $found
}
