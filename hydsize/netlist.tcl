namespace eval hydsize::netlist {
    variable models {bgr_q npn13G2 bgr_r rppd}  ;# cell, kit model of its devices
    variable scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
}

proc hydsize::netlist::known {} {
    concat bgr bgr_q bgr_r [hydsize::block::cell_names]
}

# Devices the sizing puts in a cell.
proc hydsize::netlist::expected {cell sizingPath} {
    if {![file readable $sizingPath]} {error "$sizingPath: no sizing file"}
    set sizing [hydsize::read_array $sizingPath sizing]
    switch -- $cell {
        bgr_q {
            set side [q_side $sizing $sizingPath]
            return [expr {($side + 2) ** 2}]
        }
        bgr_r {
            set count 0
            foreach row [r_pattern $sizing $sizingPath] {incr count [llength $row]}
            if {$count == 0} {error "$sizingPath: sizing(r_pattern) holds no unit"}
            return $count
        }
    }
    error "cell $cell is not one the netlist check knows (known: [known])"
}

proc hydsize::netlist::q_side {sizing sizingPath} {
    if {![dict exists $sizing q_side]} {error "$sizingPath: sizing(q_side) is missing"}
    set side [dict get $sizing q_side]
    if {![string is entier -strict $side] || $side < 1} {
        error "$sizingPath: sizing(q_side) is '$side', not a positive whole number"
    }
    return $side
}

proc hydsize::netlist::r_pattern {sizing sizingPath} {
    if {![dict exists $sizing r_pattern]} {error "$sizingPath: sizing(r_pattern) is missing"}
    set pattern [dict get $sizing r_pattern]
    if {[catch {foreach row $pattern {llength $row}}]} {
        error "$sizingPath: sizing(r_pattern) is not a list of rows"
    }
    return $pattern
}

# A sizing value in um, as metres.
proc hydsize::netlist::metres {sizing sizingPath key} {
    if {![dict exists $sizing $key]} {error "$sizingPath: sizing($key) is missing"}
    set value [dict get $sizing $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$sizingPath: sizing($key) is '$value', not a positive number"
    }
    expr {$value * 1e-6}
}

# EXPECTED INSTANCES
# name -> {nets model parameters} of every device a cell must hold, with the
# nets in the symbol's pin order and the parameters in SI units.
proc hydsize::netlist::instances {cell sizing sizingPath} {
    set result [dict create]
    switch -- $cell {
        bgr_q {
            set outer [expr {[q_side $sizing $sizingPath] + 2}]
            set centre [expr {$outer / 2}]
            set q2 0
            set dummy 0
            for {set row 0} {$row < $outer} {incr row} {
                for {set column 0} {$column < $outer} {incr column} {
                    if {$row == $centre && $column == $centre} {
                        set name XQ1
                        set node vy
                    } elseif {$row == 0 || $column == 0 || $row == $outer - 1 || $column == $outer - 1} {
                        set name XQD[incr dummy]
                        set node vss
                    } else {
                        set name XQ2_[incr q2]
                        set node vq2
                    }
                    dict set result $name [list [list $node $node vss vss] npn13G2 {Nx 1}]
                }
            }
        }
        bgr_r {
            set unit [unit $sizing $sizingPath]
            set pattern [r_pattern $sizing $sizingPath]
            set counts [dict create]
            foreach row $pattern {
                foreach group $row {
                    if {$group eq "d"} continue
                    if {![dict exists $hydsize::write::chains $group]} {
                        error "$sizingPath: sizing(r_pattern) holds an unknown group '$group'"
                    }
                    dict incr counts $group
                }
            }
            set done [dict create]
            set dummy 0
            foreach row $pattern {
                foreach group $row {
                    if {$group eq "d"} {
                        dict set result XRD[incr dummy] [list {vss vss vss} rppd $unit]
                        continue
                    }
                    dict incr done $group
                    set index [dict get $done $group]
                    lassign [dict get $hydsize::write::chains $group] first last
                    set top [expr {$index == 1 ? $first : "${group}_[expr {$index - 1}]"}]
                    set bottom [expr {$index == [dict get $counts $group] ? $last : "${group}_$index"}]
                    dict set result X[string toupper $group]_$index [list [list $top $bottom vss] rppd $unit]
                }
            }
        }
        default {
            if {$cell ne "bgr" && $cell ni [hydsize::block::cell_names]} {
                error "cell $cell is not one the netlist check knows (known: [known])"
            }
            foreach key {mos rb_units re_units} {
                if {![dict exists $sizing $key]} {error "$sizingPath: sizing($key) is missing"}
            }
            set mos [dict get $sizing mos]
            set unit [unit $sizing $sizingPath]
            foreach {name symbol nets class} [hydsize::block::members $cell] {
                set id [hydsize::write::instance $name $symbol]
                switch -- $symbol {
                    sg13_lv_pmos - sg13_lv_nmos {
                        if {![dict exists $mos $name] || [llength [dict get $mos $name]] != 3} {
                            error "$sizingPath: sizing(mos) gives no width, length and count for $name"
                        }
                        lassign [dict get $mos $name] width length count
                        dict set result X$id [list $nets $symbol \
                            [list w [expr {$width * 1e-6}] l [expr {$length * 1e-6}] ng 1 m $count]]
                    }
                    npn13G2 {
                        dict set result X$id [list $nets $symbol {Nx 1}]
                    }
                    cap_cmim {
                        if {![dict exists $sizing $class] || [llength [dict get $sizing $class]] != 2} {
                            error "$sizingPath: sizing($class) gives no width and length"
                        }
                        lassign [dict get $sizing $class] width length
                        dict set result X$id [list $nets $symbol \
                            [list w [expr {$width * 1e-6}] l [expr {$length * 1e-6}] m 1]]
                    }
                    rppd {
                        set key [string range $name 1 end]_units
                        set count [dict get $sizing $key]
                        if {![string is entier -strict $count] || $count < 1} {
                            error "$sizingPath: sizing($key) is '$count', not a positive whole number"
                        }
                        lassign $nets first last
                        set chain [string tolower $id]
                        for {set index 1} {$index <= $count} {incr index} {
                            set top [expr {$index == 1 ? $first : "${chain}_[expr {$index - 1}]"}]
                            set bottom [expr {$index == $count ? $last : "${chain}_$index"}]
                            dict set result X${id}_$index [list [list $top $bottom vss] rppd $unit]
                        }
                    }
                    default {
                        dict set result $id [list $nets $symbol {}]
                    }
                }
            }
        }
    }
    return $result
}

proc hydsize::netlist::unit {sizing sizingPath} {
    list w [metres $sizing $sizingPath unit_w] l [metres $sizing $sizingPath unit_l] m 1 b 0
}

proc hydsize::netlist::ports {cell sizing} {
    switch -- $cell {
        bgr_q {return {vy vq2 vss}}
        bgr_r {
            if {[dict exists $sizing tap] && [dict get $sizing tap] != 1} {return {vx vy vq2 vo vtx vty vss}}
            return {vx vy vq2 vo vss}
        }
    }
    return [hydsize::block::cell_ports $cell]
}

# A SPICE number with its scale letter, in SI units.
proc hydsize::netlist::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne {}} {set value [expr {$value * [dict get $scales [string tolower $scale]]}]}
    return $value
}

# Every device line of one .subckt against the expected instances: its
# name, nets, model and parameters, and no instance missing or twice.
proc hydsize::netlist::match {path cell devices expected} {
    set seen [dict create]
    foreach device $devices {
        lassign $device number words
        set name [string toupper [lindex $words 0]]
        set where "$path line $number"
        set key [lsearch -inline -exact -nocase [dict keys $expected] $name]
        if {$key eq {}} {error "$where: $cell holds no instance [lindex $words 0] in the sizing"}
        if {[dict exists $seen $key]} {error "$where: a second instance [lindex $words 0]"}
        dict set seen $key $number
        lassign [dict get $expected $key] nets model parameters

        set ports {}
        set given [dict create]
        set found {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> parameter value]} {
                set parameter [string tolower $parameter]
                if {[dict exists $given $parameter]} {error "$where: [lindex $words 0] sets $parameter twice"}
                dict set given $parameter $value
            } else {
                if {[dict size $given]} {error "$where: [lindex $words 0] has a net after its parameters"}
                lappend ports $word
            }
        }
        set found [lindex $ports end]
        set ports [lrange $ports 0 end-1]
        if {![string equal -nocase $found $model]} {
            error "$where: [lindex $words 0] is a $found, the sizing makes it a $model"
        }
        if {[string tolower $ports] ne [string tolower $nets]} {
            error "$where: [lindex $words 0] joins '$ports', the device table joins '$nets'"
        }
        dict for {parameter value} $parameters {
            set lower [string tolower $parameter]
            if {![dict exists $given $lower]} {error "$where: [lindex $words 0] has no $parameter"}
            if {[catch {number [dict get $given $lower]} have]} {error "$where: [lindex $words 0] $parameter: $have"}
            if {abs($have - $value) > 1e-9 * abs($value)} {
                error "$where: [lindex $words 0] has $parameter=[dict get $given $lower], the sizing asks for [format %g $value]"
            }
            dict unset given $lower
        }
        if {[dict size $given]} {
            error "$where: [lindex $words 0] sets [join [dict keys $given] {, }], which the sizing does not"
        }
    }
    foreach name [dict keys $expected] {
        if {![dict exists $seen $name]} {error "$path: .subckt $cell has no $name"}
    }
}

# Ports of a .subckt line against the cell's own.
proc hydsize::netlist::check_ports {path number cell words sizing} {
    set want [ports $cell $sizing]
    if {[string tolower [lrange $words 2 end]] ne $want} {
        error "$path line $number: .subckt $cell has ports '[lrange $words 2 end]', not '$want'"
    }
}

# Device count of a cell's netlist by kit model, checked against the sizing,
# then every device's nets and geometry.
proc hydsize::netlist::check {cell path sizingPath} {
    variable models
    if {$cell eq "bgr"} {return [check_block $path $sizingPath]}
    if {$cell in [hydsize::block::cell_names]} {return [check_cell $cell $path $sizingPath]}
    if {![dict exists $models $cell]} {
        error "cell $cell is not one the netlist check knows (known: [known])"
    }
    set model [dict get $models $cell]
    if {![file readable $path]} {error "$path: no netlist"}
    set expected [expected $cell $sizingPath]
    set sizing [hydsize::read_array $sizingPath sizing]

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
            set header $words
        } elseif {$keyword eq ".ends" && $first ne {} && $last eq {}} {
            set last $number
        }
    }
    if {$first eq {}} {error "$path: no .subckt $cell"}
    if {$last eq {}} {error "$path: .subckt $cell has no .ends"}

    # DEVICES
    set count 0
    set number 0
    set devices {}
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
        lappend devices [list $number $words]
        incr count
    }

    if {$count == 0} {error "$path: .subckt $cell is empty"}
    if {$count != $expected} {
        error "$path: .subckt $cell holds $count $model, $sizingPath asks for $expected"
    }
    check_ports $path $first $cell $header $sizing
    match $path $cell $devices [instances $cell $sizing $sizingPath]
    return [dict create $model $count]
}

# NETLISTS OF THE BLOCK
proc hydsize::netlist::read_sizing {sizingPath} {
    if {![file readable $sizingPath]} {error "$sizingPath: no sizing file"}
    hydsize::read_array $sizingPath sizing
}

proc hydsize::netlist::read_lines {path} {
    if {![file readable $path]} {error "$path: no netlist"}
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Every .subckt of a netlist: name -> {line number, words of the .subckt
# line, device lines as {number words}}, a continuation joined to its line.
# A cell that is not in names, a line outside every .subckt and a symbol
# that xschem did not find all fail.
proc hydsize::netlist::subcircuits {path lines names} {
    set result [dict create]
    set inside {}
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[string match {*IS MISSING*} $text]} {
            set what [regsub -all {\s+} [string trim $text { *!}] { }]
            error "$path line $number: xschem found no symbol ($what)"
        }
        if {$text eq {} || [string index $text 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {[string index $text 0] eq "+"} {
            if {$inside eq {} || ![llength $devices]} {error "$path line $number: '$text' continues no device line"}
            lset devices end 1 [concat [lindex $devices end 1] [regexp -all -inline {\S+} [string range $text 1 end]]]
            continue
        }
        if {$keyword eq ".subckt"} {
            if {$inside ne {}} {error "$path line $number: .subckt inside .subckt $inside"}
            set inside [lindex $words 1]
            if {$inside ni $names} {error "$path line $number: an unknown cell $inside"}
            if {[dict exists $result $inside]} {error "$path line $number: a second .subckt $inside"}
            dict set result $inside [list $number $words]
            set devices {}
            continue
        }
        if {$keyword eq ".ends"} {
            if {$inside eq {}} {error "$path line $number: .ends outside every .subckt"}
            dict lappend result $inside $devices
            set inside {}
            continue
        }
        if {$keyword in {.end .global}} continue
        if {$inside eq {}} {error "$path line $number: '$text' stands outside every .subckt"}
        lappend devices [list $number $words]
    }
    if {$inside ne {}} {error "$path: .subckt $inside has no .ends"}
    return $result
}

# Device count of a cell of the block by model, from the sizing and the
# block's device table. A cell instance counts as one of its cell.
proc hydsize::netlist::block_counts {cell sizing sizingPath} {
    set expected [dict create]
    foreach {name symbol nets class} [hydsize::block::members $cell] {
        if {$symbol eq "rppd"} {
            set key [string range $name 1 end]_units
            if {![dict exists $sizing $key]} {error "$sizingPath: sizing($key) is missing"}
            set units [dict get $sizing $key]
            if {![string is entier -strict $units] || $units < 1} {
                error "$sizingPath: sizing($key) is '$units', not a positive whole number"
            }
            dict incr expected rppd $units
        } else {
            dict incr expected $symbol
        }
    }
    return $expected
}

# One cell of the block or bgr itself: device counts by model, then its
# ports and every instance's nets and geometry.
proc hydsize::netlist::check_members {path cell entry sizing sizingPath} {
    lassign $entry first header devices
    set expected [block_counts $cell $sizing $sizingPath]
    set found [dict create]
    foreach device $devices {
        lassign $device number words
        if {![string match -nocase x* [lindex $words 0]]} {
            error "$path line $number: [lindex $words 0] is not an instance of a kit device or a cell"
        }
        set model {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} {set model $word}
        }
        if {$model eq {}} {error "$path line $number: '[join $words]' names no model"}
        if {![dict exists $expected $model]} {error "$path line $number: '$model' has no place in $cell"}
        dict incr found $model
    }
    dict for {model count} $expected {
        set have [expr {[dict exists $found $model] ? [dict get $found $model] : 0}]
        if {$have != $count} {error "$path: .subckt $cell holds $have $model, $sizingPath asks for $count"}
    }
    check_ports $path $first $cell $header $sizing
    match $path $cell $devices [instances $cell $sizing $sizingPath]
    return $found
}

# A netlist of one cell of the block, as xschem writes it from the cell's
# own schematic.
proc hydsize::netlist::check_cell {cell path sizingPath} {
    set sizing [read_sizing $sizingPath]
    set cells [subcircuits $path [read_lines $path] [list $cell]]
    if {![dict exists $cells $cell]} {error "$path: no .subckt $cell"}
    check_members $path $cell [dict get $cells $cell] $sizing $sizingPath
}

# The block's netlist: bgr and every cell below it, bgr_q and bgr_r by
# their instances. The counts returned are those of bgr and its cells.
proc hydsize::netlist::check_block {path sizingPath} {
    set sizing [read_sizing $sizingPath]
    set cells [subcircuits $path [read_lines $path] [known]]
    foreach cell [known] {
        if {![dict exists $cells $cell]} {error "$path: no .subckt $cell"}
    }
    set total [dict create]
    foreach cell [concat bgr [hydsize::block::cell_names]] {
        dict for {model count} [check_members $path $cell [dict get $cells $cell] $sizing $sizingPath] {
            dict incr total $model $count
        }
    }
    foreach cell {bgr_q bgr_r} {
        lassign [dict get $cells $cell] number words devices
        check_ports $path $number $cell $words $sizing
        match $path $cell $devices [instances $cell $sizing $sizingPath]
    }
    return $total
}
