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
