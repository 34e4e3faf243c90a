namespace eval hydsize::compare {
    variable header {row where value unit netlist}
    variable benches {op tempco line psrr noise startup}

    # rows of signoff/bgr.toml that hydsize does not predict, with their units
    variable unpredicted {ringing uV supply_peak dB}

    # row, measure, limit; a prediction further off than the limit is over
    variable goals {
        vref           {percent 1}
        drift          {error 5}
        supply_current {percent 5}
        noise_10k      {percent 20}
    }
}

# READING VALUES.CSV
# One values.csv written by signoff, as a list of dicts. Every line must
# name a row of the specification or an unpredicted row of the project and a
# corner of the specification, and carry a finite number in the row's unit.
proc hydsize::compare::values {path spec} {
    variable header
    variable unpredicted
    if {![file exists $path]} {error "$path: no values file"}
    if {![file readable $path]} {error "$path: cannot read the values file"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq {}} {error "$path: the values file is empty"}
    if {[catch {fields [lindex $lines 0]} found] || $found ne $header} {
        error "$path:1: the header is '[lindex $lines 0]', not '[join $header ,]'"
    }

    set units [dict create]
    foreach row [dict get $spec rows] {dict set units [dict get $row name] [dict get $row unit]}
    dict for {row unit} $unpredicted {
        if {![dict exists $units $row]} {dict set units $row $unit}
    }
    set corners [lmap corner [dict get $spec corners] {dict get $corner name}]

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {value_line $line $units $corners} value]} {error "$path:$number: $value"}
        dict set value source $path:$number
        lappend values $value
    }
    if {![llength $values]} {error "$path: the values file holds a header and no value"}
    return $values
}

proc hydsize::compare::value_line {line units corners} {
    set found [fields $line]
    if {[llength $found] != 5} {
        error "[llength $found] fields where a line holds 5 (row,where,value,unit,netlist): '$line'"
    }
    lassign $found row where value unit netlist
    if {![dict exists $units $row]} {error "row '$row' is not a row of the specification or of the project"}
    if {![decimal $value]} {error "row $row at '$where': '$value' is not a finite number"}
    if {$unit ne [dict get $units $row]} {
        error "row $row is in '$unit' here and in '[dict get $units $row]' in the specification"
    }
    if {$netlist ni {schematic layout configured}} {error "row $row at '$where': netlist '$netlist' is unknown"}
    set place [where $where $corners]
    dict create row $row corner [dict get $place corner] at [dict get $place at] value $value unit $unit \
        netlist $netlist sample [dict get $place sample] statistic [dict get $place statistic] where $where
}

# Python's csv writer quotes a field only where it holds a comma, a quote
# or a line break, and doubles a quote inside one.
proc hydsize::compare::fields {line} {
    set line [string trimright $line \r]
    set fields {}
    set length [string length $line]
    set i 0
    while 1 {
        if {[string index $line $i] eq "\""} {
            set field {}
            set start $i
            incr i
            while 1 {
                if {$i >= $length} {error "unterminated quote in '[string range $line $start end]'"}
                set char [string index $line $i]
                if {$char eq "\""} {
                    if {[string index $line [expr {$i + 1}]] ne "\""} break
                    incr i
                }
                append field $char
                incr i
            }
            incr i
            if {$i < $length && [string index $line $i] ne ","} {
                error "text after a quoted field: '[string range $line $start end]'"
            }
        } else {
            set end [string first , $line $i]
            if {$end < 0} {set end $length}
            set field [string range $line $i [expr {$end - 1}]]
            if {[string first "\"" $field] >= 0} {error "stray quote in '$field'"}
            set i $end
        }
        lappend fields $field
        if {$i >= $length} break
        incr i
        if {$i == $length} {
            lappend fields {}
            break
        }
    }
    return $fields
}

# Plain decimals and exponents only, so nan, inf, hex and octal never pass.
proc hydsize::compare::decimal {text} {
    expr {[regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]+)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
          && [hydsize::numbers::finite [expr {double($text)}]]}
}

# A 'where' of signoff: the corner, NAME=VALUE for each condition of the
# row's at, and 'sample N' for a mismatch run, or ', STATISTIC of N
# samples' after them. A size row has 'the bounding box of CELL'.
proc hydsize::compare::where {text corners} {
    set place [dict create corner {} at {} sample {} statistic {}]
    if {[regexp {^the bounding box of \S+$} $text]} {return $place}
    if {[regexp {^(.*), (\S+) of ([0-9]+) samples$} $text -> text statistic count]} {
        dict set place statistic "$statistic of $count"
    }
    set words [split $text " "]
    set words [lassign $words corner]
    if {$corner eq {}} {error "cannot read the place '$text'"}
    if {$corner ni $corners} {error "'$text' names corner '$corner', which the specification does not hold"}
    set at [dict create]
    while {[llength $words]} {
        set words [lassign $words word]
        if {$word eq "sample" && [llength $words] == 1 && [regexp {^[1-9][0-9]*$} [lindex $words 0]]} {
            dict set place sample [lindex $words 0]
            break
        }
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value] || [dict exists $at $name]} {
            error "cannot read the place '$text' at '$word'"
        }
        dict set at $name $value
    }
    dict set place corner $corner
    dict set place at $at
    return $place
}

# RUNNING THE BENCHES
# signoff is the only runner. The output folder follows signoff's own rule:
# the config's name, or its file name, and .sim.BENCH.
proc hydsize::compare::simulate {root config benches netlist {cores 3}} {
    switch -- $netlist {
        schematic {set flags --schematic}
        extracted {set flags {}}
        default {error "netlist '$netlist' is neither schematic nor extracted"}
    }
    set config [file join $root $config]
    set name [output_name $config]

    set paths {}
    foreach bench $benches {
        set folder [file join $root build signoff $name.sim.$bench]
        set path [file join $folder spec values.csv]
        file delete $path
        puts "hydsize: signoff sim $config $bench"
        set here [pwd]
        cd $root
        set failed [catch {exec signoff sim $config $bench --samples 0 -j $cores {*}$flags 2>@1} output options]
        cd $here
        if {$failed} {
            # exec adds its own line after the output of a failed child
            regsub {\n?child process exited abnormally$} $output {} output
            set tail [join [lrange [split [string trim $output] \n] end-14 end] \n]
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "signoff sim $bench did not run: $output"
            }
            # Status 1 with values written is a row outside its limits; a
            # void run leaves its figure out and is caught as missing.
            if {[lindex $code 2] != 1 || ![file exists $path]} {
                error "signoff sim $bench exited [lindex $code 2]:\n$tail"
            }
            puts "hydsize: signoff sim $bench exited 1, a row is outside its limits; its values are compared as written"
        }
        if {[regexp {runs in (\S+)\s*$} $output -> ran]
            && [file normalize [file join $root $ran]] ne [file normalize [file join $folder spec]]} {
            error "signoff sim $bench ran in $ran, not in [file join $folder spec]"
        }
        if {![file exists $path]} {error "signoff sim $bench left no $path"}
        lappend paths $path
    }
    return $paths
}

# A top-level name before the first table overrides the file name. TOML
# allows it as a basic or a literal string.
proc hydsize::compare::output_name {config} {
    set name [file rootname [file tail $config]]
    if {$name eq "signoff"} {set name main}
    if {[file readable $config]} {
        set handle [open $config r]
        foreach line [split [read $handle] \n] {
            if {[string match {\[*} [string trim $line]]} break
            if {[regexp {^\s*name\s*=\s*(?:"([^"]*)"|'([^']*)')} $line -> basic literal]} {
                set name $basic$literal
            }
        }
        close $handle
    }
    return $name
}

# JOINING
# Each prediction beside the simulated value of the same row, corner and
# conditions on the chosen netlist. Mismatch and statistic lines are never
# joined.
proc hydsize::compare::table {predictions values {netlist schematic}} {
    switch -- $netlist {
        schematic {set word schematic}
        extracted {set word layout}
        default {error "netlist '$netlist' is neither schematic nor extracted"}
    }
    set candidates [dict create]
    foreach value $values {
        if {[dict get $value netlist] ne $word || [dict get $value sample] ne {}
            || [dict get $value statistic] ne {} || [dict get $value corner] eq {}} continue
        dict lappend candidates [dict get $value row],[dict get $value corner] $value
    }

    set results {}
    foreach prediction $predictions {
        foreach key {row figure corner at value unit} {
            if {![dict exists $prediction $key]} {error "a prediction has no $key: $prediction"}
            set $key [dict get $prediction $key]
        }
        set place [describe $corner $at]
        if {![hydsize::numbers::finite $value]} {error "prediction of $row at $place is '$value', not a finite number"}

        set matches {}
        if {[dict exists $candidates $row,$corner]} {
            foreach candidate [dict get $candidates $row,$corner] {
                if {[same_at $at [dict get $candidate at]]} {lappend matches $candidate}
            }
        }
        if {[llength $matches] > 1} {
            error "$row at $place has [llength $matches] simulated values ([join [lmap match $matches {dict get $match source}] {, }])"
        }

        set result [dict create row $row figure $figure corner $corner at $at unit $unit predicted $value \
            simulated missing error {} percent {} goal {}]
        if {[llength $matches] == 1} {
            set match [lindex $matches 0]
            if {[dict get $match unit] ne $unit} {
                error "$row at $place is predicted in '$unit' and simulated in '[dict get $match unit]' ([dict get $match source])"
            }
            set simulated [dict get $match value]
            set difference [expr {$simulated - $value}]
            set percent [expr {$simulated == 0 ? "" : 100.0 * $difference / abs($simulated)}]
            dict set result simulated $simulated
            dict set result error $difference
            dict set result percent $percent
            dict set result goal [goal $row $difference $percent]
        }
        lappend results $result
    }
    return $results
}

# Conditions match by name, and by number where both are numbers, so that
# 1e-06 and 1e-6 are the same ramp.
proc hydsize::compare::same_at {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {return 0}
    dict for {name value} $first {
        set other [dict get $second $name]
        if {[hydsize::numbers::finite $value] && [hydsize::numbers::finite $other]} {
            if {$value != $other} {return 0}
        } elseif {$value ne $other} {
            return 0
        }
    }
    return 1
}

# With a simulated value of zero the percentage is undefined, so any error
# there misses a percentage goal.
proc hydsize::compare::goal {row difference percent} {
    variable goals
    if {![dict exists $goals $row]} {return {}}
    lassign [dict get $goals $row] measure limit
    if {$measure eq "error"} {
        set amount $difference
    } elseif {$percent eq {}} {
        return [expr {$difference == 0 ? "" : "over"}]
    } else {
        set amount $percent
    }
    expr {abs($amount) > $limit ? "over" : ""}
}

# REPORT
# The result whose error is largest in magnitude; the first one wins a tie.
proc hydsize::compare::largest {results} {
    set worst {}
    foreach result $results {
        if {[dict get $result simulated] eq "missing"} continue
        if {$worst eq {} || abs([dict get $result error]) > abs([dict get $worst error])} {set worst $result}
    }
    return $worst
}

proc hydsize::compare::describe {corner at} {
    set words [list $corner]
    if {[dict exists $at temp]} {lappend words "[dict get $at temp] C"}
    dict for {name value} $at {
        if {$name ne "temp"} {lappend words $name=$value}
    }
    join $words " "
}

proc hydsize::compare::report {results} {
    variable goals
    set table [list {row corner at predicted simulated error percent goal}]
    foreach result $results {
        dict with result {}
        set conditions [lrange [split [describe $corner $at] " "] 1 end]
        if {![llength $conditions]} {set conditions -}
        if {$simulated eq "missing"} {
            set shown [list missing missing missing]
        } else {
            set shown [list [format %.6g $simulated] [format %.4g $error] undefined]
            if {$percent ne {}} {lset shown 2 [format %.2f $percent]}
        }
        lappend table [list $row $corner [join $conditions " "] [format %.6g $predicted] {*}$shown $goal]
    }

    # Column widths
    set widths {}
    foreach line $table {
        set index 0
        foreach cell $line {
            set size [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $size
            } elseif {$size > [lindex $widths $index]} {
                lset widths $index $size
            }
            incr index
        }
    }
    foreach line $table {
        set out {}
        foreach cell $line width $widths {lappend out [format %-*s $width $cell]}
        puts [string trimright [join $out "  "]]
    }
    puts ""

    # Summary a row
    set order {}
    foreach result $results {
        if {[dict get $result row] ni $order} {lappend order [dict get $result row]}
    }
    set missing 0
    foreach row $order {
        set over 0
        set count 0
        set absent 0
        set mine {}
        foreach result $results {
            if {[dict get $result row] ne $row} continue
            lappend mine $result
            incr count
            if {[dict get $result simulated] eq "missing"} {incr absent}
            if {[dict get $result goal] eq "over"} {incr over}
        }
        incr missing $absent
        set worst [largest $mine]
        if {$worst eq {}} {
            puts "$row: no simulated value, all $count missing"
            continue
        }
        set unit [dict get $worst unit]
        set line "$row: largest |error| [format %.4g [dict get $worst error]] $unit at [describe [dict get $worst corner] [dict get $worst at]]"
        if {[dict exists $goals $row]} {
            lassign [dict get $goals $row] measure limit
            set bound [expr {$measure eq "error" ? "|error| > $limit $unit" : "|percent| > $limit"}]
            append line ", $over of [expr {$count - $absent}] over the goal ($bound)"
        } else {
            append line ", no goal"
        }
        if {$absent} {append line ", $absent missing"}
        puts $line
    }
    if {$missing} {puts "$missing predicted figures have no simulated value"}
    return $missing
}

# Simulated values of the rows that hydsize does not predict, a count a row.
proc hydsize::compare::unpredicted_counts {values} {
    variable unpredicted
    set counts [dict create]
    foreach value $values {
        set row [dict get $value row]
        if {[dict exists $unpredicted $row]} {dict incr counts $row}
    }
    return $counts
}
