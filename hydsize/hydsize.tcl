package require Tcl 8.6
package provide hydsize 0.1

namespace eval hydsize {
    variable here [file dirname [file normalize [info script]]]
}

foreach part {numbers targets spec compare tech characterise model mos solve pattern block write netlist predict} {
    source [file join $hydsize::here $part.tcl]
}

# Kit names map to their tech file in hydsize/tech.
proc hydsize::tech_name {kit} {
    switch -- $kit {
        ihp-sg13g2 {return sg13g2}
    }
    error "kit $kit is not one that hydsize knows (known: ihp-sg13g2)"
}

# PDK_ROOT defaults to /opt/pdk, as in the Makefile.
proc hydsize::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc hydsize::kit_models {kit} {
    set models [file join [pdk_root] $kit libs.tech ngspice]
    if {![file isdirectory [file join $models models]]} {
        error "kit $kit is not on this machine: no [file join $models models]"
    }
    return $models
}

# A generated file of 'set name(key) value' lines, read in a safe child
# interpreter so that it can only set values, as a dict.
proc hydsize::read_array {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set child [interp create -safe]
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "$path: $message"
    }
    set values [dict create]
    foreach key [$child eval [list array names $name]] {
        dict set values $key [$child eval [list set ${name}($key)]]
    }
    interp delete $child
    return $values
}

# Written whole or not at all.
proc hydsize::save_lines {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
    puts "hydsize: wrote $path"
}

proc hydsize::usage {} {
    return "usage: hydsize characterise ?--kit KIT? ?--out FILE?
       hydsize size TARGETS ?--kit KIT? ?--tech FILE? ?--limits FILE? ?--out FILE?
       hydsize write ?--sizing FILE? ?--out DIR? ?--benches DIR?
       hydsize netlist CELL NETLIST ?--sizing FILE?
       hydsize predict ?--sizing FILE? ?--limits FILE? ?--noise ?CORNER,TEMP?? ?--margins least|all?
       hydsize compare ?--config FILE? ?--limits FILE? ?--netlist schematic|extracted? ?--values FILE\[,FILE...\]?"
}

# Options of the form --name value, with defaults.
proc hydsize::options {words defaults} {
    set options $defaults
    set rest {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {[string match --* $word]} {
            set name [string range $word 2 end]
            if {![dict exists $defaults $name]} {error "unknown option $word"}
            if {![llength $words]} {error "option $word needs a value"}
            set words [lassign $words value]
            dict set options $name $value
        } else {
            lappend rest $word
        }
    }
    list $options $rest
}

proc hydsize::main {root argv} {
    if {[catch {hydsize::dispatch $root $argv} message]} {
        puts stderr "hydsize: $message"
        return 1
    }
    return 0
}

proc hydsize::dispatch {root argv} {
    set argv [lassign $argv command]
    switch -- $command {
        characterise {
            lassign [options $argv [list kit ihp-sg13g2 out {} work [file join $root build characterise]]] opts rest
            if {[llength $rest]} {error "characterise takes no file: $rest"}
            set kit [dict get $opts kit]
            set out [dict get $opts out]
            if {$out eq {}} {set out [file join $root hydsize tech [tech_name $kit].tcl]}
            characterise::run $kit $out [dict get $opts work]
        }
        size {
            lassign [options $argv [list kit ihp-sg13g2 tech {} limits [file join $root signoff bgr.limits.toml] \
                out [file join $root design bgr sizing.tcl]]] opts rest
            if {[llength $rest] != 1} {error "size takes one target table\n[usage]"}
            set kit [dict get $opts kit]
            set techFile [dict get $opts tech]
            if {$techFile eq {}} {
                kit_models $kit
                set techFile [file join $root hydsize tech [tech_name $kit].tcl]
            }
            set targets [targets::read [lindex $rest 0]]
            set tech [tech::load $techFile $kit]
            set pairs [solve::drift_pairs [spec::read [dict get $opts limits]]]
            set sizes [solve::size $targets $tech $pairs]
            solve::report $sizes $tech
            solve::save $sizes [dict get $opts out] [lindex $rest 0] $techFile
        }
        write {
            lassign [options $argv [list sizing [file join $root design bgr sizing.tcl] out [file join $root design bgr] benches {}]] opts rest
            if {[llength $rest]} {error "write takes no file: $rest"}
            write::cells [dict get $opts sizing] [dict get $opts out]
            if {[dict get $opts benches] ne {}} {write::benches [dict get $opts sizing] [dict get $opts benches]}
        }
        netlist {
            lassign [options $argv [list sizing [file join $root design bgr sizing.tcl]]] opts rest
            if {[llength $rest] != 2} {error "netlist takes a cell and its netlist\n[usage]"}
            lassign $rest cell path
            set sizing [dict get $opts sizing]
            dict for {model count} [netlist::check $cell $path $sizing] {
                puts "hydsize: $path holds $count $model, as $sizing asks"
            }
        }
        predict {
            # --noise alone asks for the typical corner at 27 C
            set words {}
            foreach word $argv next [lrange $argv 1 end] {
                lappend words $word
                if {$word eq "--noise" && ($next eq {} || [string match --* $next])} {lappend words tt,27}
            }
            set argv $words
            lassign [options $argv [list sizing [file join $root design bgr sizing.tcl] \
                limits [file join $root signoff bgr.limits.toml] noise {} margins least]] opts rest
            if {[llength $rest]} {error "predict takes no file: $rest"}
            if {[dict get $opts margins] ni {least all}} {error "--margins is least or all"}
            set spec [spec::read [dict get $opts limits]]
            set kit [dict get $spec top kit]
            kit_models $kit
            set tech [tech::load [file join $root hydsize tech [tech_name $kit].tcl] $kit]
            set sizes [write::load_sizing [dict get $opts sizing]]
            if {[dict get $opts noise] ne {}} {
                lassign [split [dict get $opts noise] ,] corner celsius
                predict::print_noise $tech $sizes $spec $corner $celsius
            } else {
                predict::print_figures [predict::figures $tech $sizes $spec] $spec
                predict::print_margins $tech $sizes $spec [dict get $opts margins]
            }
        }
        compare {
            set defaults [list config [file join $root signoff bgr.toml] limits [file join $root signoff bgr.limits.toml] \
                netlist schematic values {}]
            lassign [options $argv $defaults] opts rest
            if {[llength $rest]} {error "compare takes no file: $rest"}
            set netlist [dict get $opts netlist]
            if {$netlist ni {schematic extracted}} {error "--netlist is schematic or extracted, not '$netlist'"}

            # Predictions first, so that a broken one stops before the benches run
            set spec [spec::read [dict get $opts limits]]
            set kit ihp-sg13g2
            if {[dict exists $spec top kit]} {set kit [dict get $spec top kit]}
            kit_models $kit
            set tech [tech::load [file join $root hydsize tech [tech_name $kit].tcl] $kit]
            set sizes [write::load_sizing [file join $root design bgr sizing.tcl]]
            set predictions [predict::figures $tech $sizes $spec]

            if {[dict get $opts values] ne {}} {
                set files [lmap path [split [dict get $opts values] ,] {file normalize $path}]
            } else {
                set files [compare::simulate $root [file normalize [dict get $opts config]] $compare::benches $netlist]
            }
            set simulated {}
            foreach path $files {lappend simulated {*}[compare::values $path $spec]}
            dict for {row count} [compare::unpredicted_counts $simulated] {
                puts "hydsize: $row is not predicted; its $count simulated values are left out"
            }
            set missing [compare::report [compare::table $predictions $simulated $netlist]]
            if {$missing} {error "$missing predicted figures have no simulated value"}
        }
        default {
            error [usage]
        }
    }
}
