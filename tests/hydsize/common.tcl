package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root hydsize]
package require hydsize

# A scratch folder a test file, under build/.
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A target table from the good one with rows replaced, or dropped where a
# row is a name alone.
proc table {folder name args} {
    set handle [open [file join $::cases good.targets] r]
    set lines [split [read $handle] \n]
    close $handle
    set rows [dict create]
    foreach row $args {dict set rows [lindex $row 0] $row}
    set out {}
    foreach line $lines {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $rows $key]} {
            set row [dict get $rows $key]
            if {[llength $row] > 1} {lappend out $row}
        } else {
            lappend out $line
        }
    }
    set path [file join $folder $name.targets]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
