source [file join [file dirname [info script]] common.tcl]

set folder [scratch tech]
set source [file join $cases tech_linear.tcl]

proc broken {name from to} {
    set handle [open $::source r]
    set text [read $handle]
    close $handle
    set path [file join $::folder $name.tcl]
    set handle [open $path w]
    puts $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

test tech-good {the test tech file loads} -body {
    llength [dict get [hydsize::tech::load $source ihp-sg13g2] temps]
} -result 8

test tech-kit {a tech file of another kit is refused} -body {
    hydsize::tech::load $source nokit
} -returnCodes error -match glob -result {*holds kit ihp-sg13g2, not nokit}

test tech-nan {a value that is not a number is refused} -body {
    hydsize::tech::load [broken nan 0.665000000 NaN] ihp-sg13g2
} -returnCodes error -match glob -result {*tech(vbe,typ) holds 'NaN'}

test tech-missing {a missing table is refused} -body {
    hydsize::tech::load [broken missing {set tech(rppd,heads,wcs)} {set tech(other)}] ihp-sg13g2
} -returnCodes error -match glob -result {*tech(rppd,heads,wcs) is missing}

test tech-axis {a temperature axis that does not rise is refused} -body {
    hydsize::tech::load [broken axis "-40 0 20 27" "0 -40 20 27"] ihp-sg13g2
} -returnCodes error -match glob -result {*tech(temps) does not rise}

test tech-none {no tech file at all is refused} -body {
    hydsize::tech::load [file join $folder none.tcl] ihp-sg13g2
} -returnCodes error -match glob -result {*no tech file*}

test outside {a temperature outside the characterised range is refused} -body {
    set tech [hydsize::tech::load $source ihp-sg13g2]
    hydsize::model::vbe $tech typ 101 1e-6
} -returnCodes error -result {101 lies outside -40 to 100}

# KIT FOLDER
test pdk-root-default {without PDK_ROOT the kit is looked for under /opt/pdk, as make does} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    list [hydsize::pdk_root] [catch {hydsize::kit_models nokit} message] $message
} -cleanup {
    array set ::env $saved
} -result {/opt/pdk 1 {kit nokit is not on this machine: no /opt/pdk/nokit/libs.tech/ngspice/models}}

test pdk-root-set {PDK_ROOT, where set, is the kit folder} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) /nowhere
} -body {
    list [hydsize::pdk_root] [catch {hydsize::kit_models ihp-sg13g2} message] $message
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
} -result {/nowhere 1 {kit ihp-sg13g2 is not on this machine: no /nowhere/ihp-sg13g2/libs.tech/ngspice/models}}

cleanupTests
