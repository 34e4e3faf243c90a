source [file join [file dirname [info script]] common.tcl]
source [file join $root tests fixtures lookups_81481eb.tcl]

set folder [scratch speed_cache]
set real [hydsize::tech::load [file join $root hydsize tech sg13g2.tcl] ihp-sg13g2]

# tech_linear.tcl with the MOS tables of mos_small.tcl, with optional text
# replacements
proc small {name args} {
    set text {}
    foreach file {tech_linear.tcl mos_small.tcl} {
        set handle [open [file join $::cases $file] r]
        append text [read $handle] \n
        close $handle
    }
    set path [file join $::folder $name.tcl]
    set handle [open $path w]
    puts $handle [string map $args $text]
    close $handle
    hydsize::tech::load $path ihp-sg13g2
}
set tech [small good]
# the nmos currents of the first two drain rows at -40 C twice as large,
# and VBE 10 mV lower
set other [small other {5e-10 5e-09 5e-08 5e-07 5e-06} {1e-09 1e-08 1e-07 1e-06 1e-05} \
    {8e-10 8e-09 8e-08 8e-07 8e-06} {1.6e-09 1.6e-08 1.6e-07 1.6e-06 1.6e-05}]
dict set other vbe,typ [lmap row [dict get $tech vbe,typ] {lmap value $row {expr {$value - 0.01}}}]

# Empties every cache of mos, model and predict, so that the next call
# works its answer out.
proc forget {} {
    hydsize::mos::use {}
    hydsize::model::use {}
    set hydsize::predict::cached_tech {}
}

# Each call of the list against its plain counterpart, compared as doubles;
# a dict is compared key by key. Returns the calls that differ.
proc differing {calls} {
    set off {}
    foreach call $calls {
        set plain [lreplace $call 0 0 [string map {hydsize::mos:: plain:: hydsize::model:: plain::} [lindex $call 0]]]
        set cached [uplevel #0 $call]
        set expected [uplevel #0 $plain]
        if {![same $cached $expected]} {lappend off [list $call $cached $expected]}
    }
    return $off
}

proc same {a b} {
    if {[llength $a] > 1} {
        if {[dict keys $a] ne [dict keys $b]} {return 0}
        dict for {key value} $a {
            if {!([dict get $b $key] == $value)} {return 0}
        }
        return 1
    }
    expr {$a == $b}
}

# CACHED AGAINST PLAIN
# Knots and points between them along both axes, below the first and above
# the last drain row, zero drain voltage, and temperatures on and between
# the characterised ones.
set currents {}
foreach {type width length corner} {pmos 8 16 tt nmos 20 4 ss pmos 0.5 50 ff nmos 2 32 fs} {
    foreach celsius {-40 27 63 100} {
        foreach vgs {0.3 0.4137 0.55 0.8 1.2} {
            foreach vds {0 0.025 0.1 0.1234 0.2 0.45 0.6 0.9} {
                lappend currents [list hydsize::mos::current $real $type $width $length $corner $celsius $vgs $vds]
            }
        }
    }
}

test cached-current {current gives the plain lookup's double at every case, asked once and again} -body {
    forget
    list [differing $currents] [differing $currents]
} -result {{} {}}

test cached-current-reversed {asked in the other order, current gives the same doubles} -body {
    forget
    differing [lreverse $currents]
} -result {}

set points {}
foreach {type width length corner celsius id vds} {
    pmos 8 16 tt 27 0.4e-6 0.2
    pmos 8 16 ss -40 0.4e-6 0.47
    nmos 20 4 tt 100 0.15e-6 0.3
    nmos 0.5 4 sf 63 2e-8 0.05
    pmos 0.5 50 fs -40 1e-9 0.9
    nmos 4 4 ff 27 0.6e-6 0.7
} {
    lappend points [list hydsize::mos::point $real $type $width $length $corner $celsius $id $vds]
    lappend points [list hydsize::mos::vgs $real $type $width $length $corner $celsius $id $vds]
}

test cached-point {point and vgs give the plain lookup's doubles, in both orders} -body {
    forget
    set first [differing $points]
    forget
    list $first [differing [lreverse $points]] [differing $points]
} -result {{} {} {}}

# The scan and the bisection of find_gate are kept by device, temperatures
# and drain voltage; here one device at two currents, the smaller first and
# the larger first, and at another drain voltage.
test cached-scan {a scan cut short by one current serves the next, in both orders} -body {
    set calls [list [list hydsize::mos::vgs $real pmos 8 16 tt 27 1e-8 0.2] \
                   [list hydsize::mos::vgs $real pmos 8 16 tt 27 2e-6 0.2] \
                   [list hydsize::mos::vgs $real pmos 8 16 tt 27 1.5e-6 0.05] \
                   [list hydsize::mos::vgs $real pmos 8 16 tt 27 1.4e-6 0.05]]
    forget
    set first [differing $calls]
    forget
    list $first [differing [lreverse $calls]]
} -result {{} {}}

# GARBLED AND OUT OF RANGE
test cached-refusals {a refused lookup is refused again, with the plain message} -body {
    forget
    set messages {}
    set answered 0
    foreach call {
        {current $tech nmos 2 4 tt -40 abc 0.2}
        {current $tech nmos 2 4 tt -40 0.4001 0.2}
        {current $tech nmos 2 4 tt -40 0.1 1.5001}
        {current $tech nmos 2 4 tt 100.1 0.1 0.2}
        {current $tech nmos 2 4 ff 27 0.1 0.2}
        {vgs $tech nmos 2 4 tt -40 1.001e-5 0.2}
        {point $tech pmos 8 17 tt 27 1e-7 0.2}
    } {
        foreach namespace {hydsize::mos plain hydsize::mos} {
            if {![catch {eval ${namespace}::$call} message]} {incr answered}
            lappend messages $message
        }
    }
    set off {}
    foreach {cached plain again} $messages {
        if {$cached ne $plain || $again ne $plain} {lappend off [list $cached $plain $again]}
    }
    list [llength $messages] $answered $off
} -result {21 0 {}}

test cached-refusal-then-answer {a device that was refused at one drain voltage is answered at the next} -body {
    forget
    list [catch {hydsize::mos::current $tech nmos 2 4 tt -40 0.1 1.6}] \
        [differing [list [list hydsize::mos::current $tech nmos 2 4 tt -40 0.1 0.3]]]
} -result {1 {}}

# ANOTHER TECH TABLE, CORNER, TEMPERATURE OR SETTING
test cached-tech {a cache never answers for another tech table, in both orders} -body {
    forget
    set calls {}
    foreach table {tech other tech other} {
        lappend calls [list hydsize::mos::current [set $table] nmos 2 4 tt -40 0.15 0.3]
        lappend calls [list hydsize::mos::point [set $table] nmos 2 4 tt -40 1e-7 0.3]
    }
    set values [lmap call [lrange $calls 0 1] {uplevel #0 $call}]
    set others [lmap call [lrange $calls 2 3] {uplevel #0 $call}]
    list [differing $calls] [differing [lreverse $calls]] \
        [expr {[lindex $values 0] != [lindex $others 0]}] \
        [expr {[dict get [lindex $values 1] vgs] != [dict get [lindex $others 1] vgs]}]
} -result {{} {} 1 1}

test cached-corner-temperature {the same bias at another corner or temperature is looked up anew} -body {
    forget
    set calls {}
    foreach {corner celsius} {tt 27 ss 27 tt 100 ss 100 tt 27} {
        lappend calls [list hydsize::mos::current $real pmos 8 16 $corner $celsius 0.55 0.2]
    }
    set values [lmap call $calls {uplevel #0 $call}]
    list [differing $calls] [llength [lsort -unique -real [lrange $values 0 3]]] \
        [expr {[lindex $values 0] == [lindex $values 4]}]
} -result {{} 4 1}

test cached-settings {a changed tolerance or step is not answered from the cache} -body {
    forget
    set call [list hydsize::mos::point $real pmos 8 16 tt 27 0.4e-6 0.2]
    set before [uplevel #0 $call]
    set saved [list $hydsize::mos::tolerance $hydsize::mos::step]
    set hydsize::mos::tolerance [set plain::tolerance 1e-3]
    set hydsize::mos::step [set plain::step 2e-3]
    try {
        set after [uplevel #0 $call]
        set off [differing [list $call]]
    } finally {
        lassign $saved hydsize::mos::tolerance hydsize::mos::step
        lassign $saved plain::tolerance plain::step
    }
    list $off [expr {[dict get $before vgs] != [dict get $after vgs]}] \
        [expr {[dict get $before gm] != [dict get $after gm]}] [same [uplevel #0 $call] $before]
} -result {{} 1 1 1}

# The keys are string forms, which tell doubles apart at tcl_precision 0
# only.
test cached-precision {under another tcl_precision the cached lookups refuse to run} -body {
    forget
    set saved $::tcl_precision
    set ::tcl_precision 12
    try {
        list [catch {hydsize::mos::current $tech nmos 2 4 tt -40 0.15 0.3} message] $message \
            [catch {hydsize::model::vbe $tech typ 27 1e-6} message] $message
    } finally {
        set ::tcl_precision $saved
    }
} -result {1 {the MOS lookups need tcl_precision 0, not 12} 1 {the core lookups need tcl_precision 0, not 12}}

# CORE LOOKUPS OF MODEL
test cached-model {vbe, emission, dVBE and the unit agree with plain for two tech tables, in both orders} -body {
    set calls {}
    foreach table {tech other} {
        foreach corner {typ bcs wcs} {
            foreach celsius {-40 12.5 27 100} {
                lappend calls [list hydsize::model::vbe [set $table] $corner $celsius 0.74e-6]
                lappend calls [list hydsize::model::emission [set $table] $corner $celsius]
                lappend calls [list hydsize::model::dvbe [set $table] $corner $celsius 24]
                lappend calls [list hydsize::model::unit [set $table] $corner $celsius 9.05]
            }
        }
    }
    forget
    set first [differing $calls]
    forget
    list $first [differing [lreverse $calls]] \
        [format %.6f [expr {[hydsize::model::vbe $tech typ 27 1e-6] - [hydsize::model::vbe $other typ 27 1e-6]}]]
} -result {{} {} 0.010000}

# PREDICT
set sizes [hydsize::write::load_sizing [file join $root design bgr sizing.tcl]]
set spec [hydsize::spec::read [file join $root signoff bgr.limits.toml]]
set corner [lindex [dict get $spec corners] 0]

test cached-operating-point {the kept operating point is the one worked out, for two sizings in both orders} -body {
    set wider [dict replace $sizes rb_units [expr {[dict get $sizes rb_units] + 2}]]
    forget
    set plain [hydsize::predict::point_at $real $sizes $corner 27]
    set plainWider [hydsize::predict::point_at $real $wider $corner 27]
    forget
    set results {}
    foreach pair [list [list $sizes $plain] [list $wider $plainWider] [list $sizes $plain]] {
        lassign $pair which expected
        lappend results [expr {[hydsize::predict::point $real $which $corner 27] eq $expected}]
    }
    lappend results [expr {[dict get $plain bias] != [dict get $plainWider bias]}]
} -result {1 1 1 1}

test cached-operating-point-tech {an operating point is not kept across tech tables} -body {
    forget
    set before [hydsize::predict::point $real $sizes $corner -40]
    set stronger [dict replace $real mos,id,pmos,8,16,tt,-40 [lmap row [dict get $real mos,id,pmos,8,16,tt,-40] {
        lmap value $row {expr {2.0 * $value}}
    }]]
    set changed [hydsize::predict::point $stronger $sizes $corner -40]
    list [expr {[dict get $before devices xm1 vgs] - [dict get $changed devices xm1 vgs] > 0.005}] \
        [expr {[hydsize::predict::point $real $sizes $corner -40] eq $before}]
} -result {1 1}

# AXES
# mos::interval must place a point where numbers::locate of 81481eb does,
# on every knot, between them, at both ends, within 1e-9 outside, and on an
# axis that does not rise, and refuse what it refuses with its message.
test interval-locate {interval places every point as the plain locate does} -body {
    set off {}
    foreach axis {
        {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1 1.1 1.2}
        {0.0 0.05 0.1 0.15 0.2 0.3 0.6}
        {-40 27 100}
        {0 1}
        {0 0.2 0.1 0.3}
        {1e-8 3e-8 1e-7}
    } {
        set points {}
        foreach value $axis {lappend points $value [expr {$value + 1e-7}] [expr {$value - 1e-7}]}
        lappend points [expr {[lindex $axis 0] - 5e-10}] [expr {[lindex $axis end] + 5e-10}] \
            [expr {([lindex $axis 0] + [lindex $axis end]) / 3.0}]
        foreach x $points {
            set x [expr {double($x)}]
            set plainCode [catch {plain::locate $axis $x} plainResult]
            set code [catch {hydsize::mos::interval $axis $x} result]
            set lineCode [catch {hydsize::numbers::locate $axis $x} lineResult]
            if {$code != $plainCode || $lineCode != $plainCode
                || ($code == 0 && ![same [lindex $result 1] [lindex $plainResult 1]])
                || ($code == 0 && [lindex $result 0] != [lindex $plainResult 0])
                || ($code == 0 && $lineResult ne $plainResult)
                || ($code != 0 && ($result ne $plainResult || $lineResult ne $plainResult))} {
                lappend off [list $axis $x $result $plainResult $lineResult]
            }
        }
    }
    set off
} -result {}

test interval-outside {past 1e-9 outside an end is refused as locate refuses it, within it is taken} -body {
    set results {}
    foreach x {-2e-9 -5e-10 1.000000002 1.0000000005 abc} {
        set code [catch {hydsize::mos::interval {0 0.5 1} $x} result]
        set plainCode [catch {plain::locate {0 0.5 1} $x} plainResult]
        lappend results $code [expr {$result eq $plainResult}]
    }
    set results
} -result {1 1 0 1 1 1 0 1 1 1}

# TECH FILE
test check-row-negative {a negative current in a MOS table still fails on load} -body {
    small negative {8e-10 8e-09 8e-08 8e-07 8e-06} {8e-10 8e-09 -8e-08 8e-07 8e-06}
} -returnCodes error -match glob -result {*tech(mos,id,nmos,2,4,tt,-40) holds '-8e-08', not a positive number}

test check-row-overflow {a current too large for a double still fails on load} -body {
    small overflow {8e-10 8e-09 8e-08 8e-07 8e-06} {8e-10 8e-09 8e-08 8e-07 1e400}
} -returnCodes error -match glob -result {*tech(mos,id,nmos,2,4,tt,-40) holds '1e400'*}

cleanupTests
