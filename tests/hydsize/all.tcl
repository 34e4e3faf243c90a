# Runs every hydsize test file and ends on 'N passed, N failed'. Tests named
# in misses.txt are known misses: they are run and listed, and do not fail
# the suite.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses.txt]]} {
    set handle [open [file join $here misses.txt] r]
    foreach line [split [read $handle] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line ne {}} {lappend misses [lindex $line 0]}
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test file in $here"
    incr failed
}
foreach file $files {
    set output [file join [file dirname $here] .. build tests [file rootname [file tail $file]].out]
    file mkdir [file dirname $output]
    catch {exec [info nameofexecutable] $file -verbose e >& $output}
    set handle [open $output r]
    set text [read $handle]
    close $handle
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, the file did not run through"
        puts $text
        incr failed
        lappend broken [file tail $file]
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: ran no test"
        incr failed
        lappend broken [file tail $file]
    }
    if {$skip} {
        puts "[file tail $file]: $skip skipped, which the suite does not allow"
        incr failed $skip
    }
    incr passed $pass
    foreach {-> name} [regexp -all -line -inline {^==== (\S+) .* FAILED$} $text] {
        if {$name in $misses} {
            lappend missed $name
        } else {
            incr failed
            lappend broken $name
            puts "---- $name failed in [file tail $file]"
        }
    }
    if {$fail != [llength [regexp -all -line -inline {^==== (\S+) .* FAILED$} $text]]} {
        puts [string trim $text]
    }
}
foreach name $misses {
    if {$name ni $missed} {puts "known miss $name now passes; take it off misses.txt"}
}
if {[llength $missed]} {puts "known misses: [join $missed {, }]"}
if {[llength $broken]} {
    puts "failing: [join $broken {, }]"
    # the failing tests' output
    foreach file [glob -nocomplain [file join [file dirname $here] .. build tests *.out]] {
        set handle [open $file r]
        set text [read $handle]
        close $handle
        if {[string match *FAILED* $text]} {puts $text}
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
