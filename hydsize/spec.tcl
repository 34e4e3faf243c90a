namespace eval hydsize::spec {
    # key kind; kinds are string, number, integer, boolean, strings, table
    variable fields {
        corner {
            name string  process string  res string  cap string  hbt string
            vdd number  temp number  params table
        }
        spec {
            name string  figure string  min number  max number  unit string
            about string  reason string  cell string  stretch boolean
            samples integer  statistic string  corners strings  at table
            out_of_reach strings
        }
    }
}

# Reads the specification file, which is TOML. Only the part of TOML that
# the file uses is read: top-level keys, [[corner]] and [[spec]] tables,
# and one-line values. Anything else is an error naming the file and line.
proc hydsize::spec::read {path} {
    if {![file readable $path]} {error "$path: cannot read the specification"}
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set top [dict create]
    set tables {}
    set table {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {line $line} parsed]} {error "$path:$number: $parsed"}
        switch -- [lindex $parsed 0] {
            blank {}
            header {
                if {$table ne {}} {lappend tables $table}
                set table [dict create kind [lindex $parsed 1] line $number entries {}]
            }
            key {
                lassign $parsed -> key value
                if {$table eq {}} {
                    if {[dict exists $top $key]} {error "$path:$number: '$key' is set twice"}
                    dict set top $key [plain $value]
                } else {
                    if {[dict exists $table entries $key]} {error "$path:$number: '$key' is set twice in this table"}
                    dict set table entries $key [list $number $value]
                }
            }
        }
    }
    if {$table ne {}} {lappend tables $table}

    set corners {}
    set rows {}
    foreach table $tables {
        set kind [dict get $table kind]
        set record [record $path $table]
        if {$kind eq "corner"} {
            lappend corners $record
        } else {
            lappend rows $record
        }
    }
    check_names $path corner $corners
    check_names $path spec $rows

    # Corners that a row names
    set known [lmap corner $corners {dict get $corner name}]
    foreach row $rows {
        foreach name [dict get $row corners] {
            if {$name ni $known} {
                error "$path:[dict get $row line]: row [dict get $row name] names corner '$name', which is not a \[\[corner\]\]"
            }
        }
    }
    dict create top $top corners $corners rows $rows
}

# One table as a flat dict, with every field present.
proc hydsize::spec::record {path table} {
    variable fields
    set kind [dict get $table kind]
    set schema [dict get $fields $kind]
    set start [dict get $table line]

    set record [dict create]
    foreach {key wanted} $schema {
        dict set record $key [empty $wanted]
    }
    dict for {key entry} [dict get $table entries] {
        lassign $entry number value
        if {![dict exists $schema $key]} {
            error "$path:$number: '$key' is not a key of \[\[$kind\]\] (known: [join [dict keys $schema] {, }])"
        }
        if {[catch {take $key [dict get $schema $key] $value} taken]} {
            error "$path:$number: $taken"
        }
        dict set record $key $taken
    }
    if {[dict get $record name] eq {}} {error "$path:$start: this \[\[$kind\]\] has no name"}
    dict set record line $start

    if {$kind eq "spec"} {
        set figure [dict get $record figure]
        set bench {}
        set measure {}
        if {$figure ne {} && ![regexp {^(\w[\w-]*)\.(\w+)$} $figure -> bench measure]} {
            set number [lindex [dict get $table entries figure] 0]
            error "$path:$number: figure '$figure' is not BENCH.MEASURE"
        }
        dict set record bench $bench
        dict set record measure $measure
    }
    return $record
}

proc hydsize::spec::empty {kind} {
    switch -- $kind {
        boolean {return 0}
        strings - table {return {}}
        default {return ""}
    }
}

proc hydsize::spec::check_names {path kind records} {
    set seen [dict create]
    foreach record $records {
        set name [dict get $record name]
        if {[dict exists $seen $name]} {
            error "$path:[dict get $record line]: \[\[$kind\]\] $name repeats line [dict get $seen $name]"
        }
        dict set seen $name [dict get $record line]
    }
}

# A parsed value held to the kind that its key needs.
proc hydsize::spec::take {key wanted value} {
    lassign $value type content
    switch -- $wanted {
        string - boolean {
            if {$type ne $wanted} {error "'$key' must be a $wanted, not a $type"}
            return $content
        }
        number {
            if {$type ni {integer float}} {error "'$key' must be a number, not a $type"}
            return $content
        }
        integer {
            if {$type ne "integer"} {error "'$key' must be a whole number, not a $type"}
            return $content
        }
        strings {
            if {$type ne "array"} {error "'$key' must be an array of strings, not a $type"}
            foreach item $content {
                if {[lindex $item 0] ne "string"} {error "'$key' must hold strings only"}
            }
            return [plain $value]
        }
        table {
            if {$type ne "table"} {error "'$key' must be an inline table, not a $type"}
            set result [dict create]
            dict for {name item} $content {
                lassign $item itemType itemContent
                switch -- $itemType {
                    integer - float - string {set values [list $itemContent]}
                    array {
                        set values {}
                        foreach element $itemContent {
                            if {[lindex $element 0] ni {integer float string}} {
                                error "'$key.$name' must hold numbers or strings"
                            }
                            lappend values [lindex $element 1]
                        }
                    }
                    default {error "'$key.$name' must be a number, a string or an array of them"}
                }
                # params take a single value, at takes a list of them
                if {$key eq "params"} {
                    if {$itemType eq "array"} {error "'$key.$name' must be a single value"}
                    set values [lindex $values 0]
                }
                dict set result $name $values
            }
            return $result
        }
    }
    error "no kind $wanted"
}

# A parsed value without its type tags.
proc hydsize::spec::plain {value} {
    lassign $value type content
    switch -- $type {
        array {return [lmap item $content {plain $item}]}
        table {
            set result [dict create]
            dict for {key item} $content {dict set result $key [plain $item]}
            return $result
        }
        default {return $content}
    }
}

# LINE SCANNER
# A line is blank, a header or 'key = value', and comes back as
# {blank}, {header KIND} or {key NAME VALUE}. VALUE is tagged {type content}.
proc hydsize::spec::line {text} {
    set trimmed [string trim $text]
    if {$trimmed eq {} || [string index $trimmed 0] eq "#"} {return blank}
    if {[string index $trimmed 0] eq "\["} {
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $trimmed -> kind]} {
            if {$kind in {corner spec}} {return [list header $kind]}
            error "table \[\[$kind\]\] is not read here (only \[\[corner\]\] and \[\[spec\]\])"
        }
        error "table header '$trimmed' is not read here (only \[\[corner\]\] and \[\[spec\]\])"
    }

    set index 0
    lassign [key $text [skip $text $index]] name index
    set index [skip $text $index]
    if {[string index $text $index] ne "="} {error "expected '=' after '$name'"}
    lassign [value $text [skip $text [expr {$index + 1}]]] parsed index
    rest $text $index
    list key $name $parsed
}

proc hydsize::spec::skip {text index} {
    while {[string index $text $index] in {" " "\t" "\r"} && $index < [string length $text]} {incr index}
    return $index
}

# Only a comment may follow a value.
proc hydsize::spec::rest {text index} {
    set index [skip $text $index]
    if {$index < [string length $text] && [string index $text $index] ne "#"} {
        error "unexpected '[string range $text $index end]' after the value"
    }
}

proc hydsize::spec::key {text index} {
    set first [string index $text $index]
    if {$first eq "\"" || $first eq "'"} {
        lassign [quoted $text $index] parsed index
        set name [lindex $parsed 1]
    } elseif {[regexp -start $index -indices {\A[A-Za-z0-9_-]+} $text range]} {
        set name [string range $text {*}$range]
        set index [expr {[lindex $range 1] + 1}]
    } else {
        error "expected a key, not '[string range $text $index end]'"
    }
    if {[string index $text [skip $text $index]] eq "."} {error "dotted key '$name.' is not read here"}
    list $name $index
}

# Returns {{type content} next-index}.
proc hydsize::spec::value {text index} {
    set first [string index $text $index]
    switch -- $first {
        "" {error "no value after '='"}
        "\"" - "'" {return [quoted $text $index]}
        "\[" {return [array_value $text $index]}
        "\{" {return [table_value $text $index]}
    }
    if {![regexp -start $index -indices {\A[^\s,\]\}#]+} $text range]} {
        error "cannot read a value at '[string range $text $index end]'"
    }
    set word [string range $text {*}$range]
    set next [expr {[lindex $range 1] + 1}]
    switch -- $word {
        true {return [list {boolean 1} $next]}
        false {return [list {boolean 0} $next]}
    }
    if {[regexp {^[+-]?(0|[1-9][0-9]*)$} $word]} {
        return [list [list integer [expr {$word + 0}]] $next]
    }
    if {[regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $word]} {
        set number [expr {double($word) * 1.0}]
        if {![hydsize::numbers::finite $number]} {error "'$word' is not a finite number"}
        return [list [list float $number] $next]
    }
    error "cannot read the value '$word'"
}

proc hydsize::spec::quoted {text index} {
    set quote [string index $text $index]
    if {[string range $text $index [expr {$index + 2}]] eq [string repeat $quote 3]} {
        error "multi-line strings are not read here"
    }
    set result {}
    set length [string length $text]
    set i [expr {$index + 1}]
    while {$i < $length} {
        set char [string index $text $i]
        if {$char eq $quote} {
            return [list [list string $result] [expr {$i + 1}]]
        }
        if {$char eq "\\" && $quote eq "\""} {
            incr i
            set code [string index $text $i]
            switch -- $code {
                b {append result \b}
                t {append result \t}
                n {append result \n}
                f {append result \f}
                r {append result \r}
                "\"" {append result "\""}
                "\\" {append result "\\"}
                u - U {
                    set size [expr {$code eq "u" ? 4 : 8}]
                    set digits [string range $text [expr {$i + 1}] [expr {$i + $size}]]
                    if {![regexp "^\[0-9A-Fa-f\]{$size}\$" $digits]} {error "bad escape \\$code$digits in a string"}
                    append result [format %c 0x$digits]
                    incr i $size
                }
                default {error "bad escape \\$code in a string"}
            }
        } else {
            append result $char
        }
        incr i
    }
    error "unterminated string [string range $text $index end]"
}

proc hydsize::spec::array_value {text index} {
    set items {}
    set start $index
    set index [expr {$index + 1}]
    while 1 {
        set index [skip $text $index]
        set char [string index $text $index]
        if {$char eq "" || $char eq "#"} {error "unterminated array [string trimright [string range $text $start end]]"}
        if {$char eq "\]"} {return [list [list array $items] [expr {$index + 1}]]}
        lassign [value $text $index] item index
        if {[lindex $item 0] in {array table}} {error "nested arrays and tables in arrays are not read here"}
        lappend items $item
        set index [skip $text $index]
        set char [string index $text $index]
        if {$char eq ","} {
            incr index
        } elseif {$char ne "\]"} {
            if {$char eq "" || $char eq "#"} {error "unterminated array [string trimright [string range $text $start end]]"}
            error "array [string trimright [string range $text $start end]] is not closed: expected ',' or '\]' at '[string range $text $index end]'"
        }
    }
}

proc hydsize::spec::table_value {text index} {
    set entries [dict create]
    set start $index
    set index [skip $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\}"} {return [list [list table $entries] [expr {$index + 1}]]}
    while 1 {
        set index [skip $text $index]
        if {[string index $text $index] in {"" "#"}} {error "unterminated inline table [string trimright [string range $text $start end]]"}
        lassign [key $text $index] name index
        set index [skip $text $index]
        if {[string index $text $index] ne "="} {error "expected '=' after '$name' in an inline table"}
        lassign [value $text [skip $text [expr {$index + 1}]]] item index
        if {[dict exists $entries $name]} {error "'$name' is set twice in an inline table"}
        dict set entries $name $item
        set index [skip $text $index]
        set char [string index $text $index]
        if {$char eq "\}"} {return [list [list table $entries] [expr {$index + 1}]]}
        if {$char ne ","} {
            if {$char in {"" "#"}} {error "unterminated inline table [string trimright [string range $text $start end]]"}
            error "expected ',' or '\}' in an inline table, not '[string range $text $index end]'"
        }
        incr index
    }
}
