source [file join [file dirname [info script]] common.tcl]

set folder [scratch smallsignal]

# A small-signal model built by hand. The core has R1 = R2 = rd = 150 k
# except R2 = 300 k, so Zx = 300 k || 300 k = 150 k, Zy = 300 k || 150 k
# = 100 k and Zx - Zy = 50 k. Core mirrors of 20 uS and an amplifier of
# 1 uS close the loop with G = 1 uS * 20 uS * 50 k = 1 uS. C_pg is
# 15.915 pF, so w C_pg = 1 uS at 10 kHz. The output device of 1 uS drives
# Rout = 600 k, and nothing else leaks to vdd.
proc model {args} {
    set cpg [expr {1e-6 / (2.0 * acos(-1) * 10e3)}]
    dict merge [dict create r1 150e3 r2 300e3 rout 600e3 rd 150e3 ic1 0.4e-6 tap 1 \
        gm_x 20e-6 gm_y 20e-6 gm_o 1e-6 gc 0.0 go 0.0 boost 0.0 gm_ea 1e-6 \
        g_up 0.0 g_down 0.0 c_ea $cpg c_gates 0.0 c_pg $cpg cload 0.0 \
        track 0.0 gds_x 0.0 gds_y 0.0 gds_o 0.0] $args
}

proc complex {value} {
    lmap part $value {format %.4f $part}
}

# SUPPLY INTO THE GATE NODE
# Every conductance at zero but C_EA, so pg follows vdd exactly and the
# output device sees no VSG change: pg = 1, vref = 0. With the supply
# entering pg through C_EA with the wrong sign, pg = -1 and vref = 1.2.
test supply-cea-alone {vdd reaches pg through C_EA alone} -body {
    set p [model gm_x 0.0 gm_y 0.0 gm_ea 0.0 c_ea 10e-12 c_pg 10e-12]
    set v [hydsize::predict::solve $p 2e5 1.0 {}]
    list [complex [dict get $v pg]] [complex [dict get $v vref]]
} -result {{1.0000 0.0000} {0.0000 0.0000}}

# The loop against a leak of 1 uS from pg to vss, at w = 2e5 rad/s with
# C_pg = 10 pF (w C_pg = 2 uS). With u = vdd - pg the gate node gives
#   g_down vdd = (g_down + G + j w C_pg) u,  u = 1 / (2 + 2j) = 0.25 - 0.25j
# so pg = 0.75 + 0.25j, and vref = gm_o Rout u = 0.6 u = 0.15 - 0.15j.
# The wrong sign gives u = (1 + 4j) / (2 + 2j) and pg = -0.25 - 0.75j.
test supply-cea-loop {the supply through C_EA against the loop and a leak} -body {
    set p [model g_down 1e-6 c_ea 10e-12 c_pg 10e-12]
    set v [hydsize::predict::solve $p 2e5 1.0 {}]
    list [complex [dict get $v pg]] [complex [dict get $v vref]] \
        [format %.3f [hydsize::predict::cabs [dict get $v pg]]]
} -result {{0.7500 0.2500} {0.1500 -0.1500} 0.791}

# GAINS AT 10 KHZ
# A unit current into pg sees G + j w C_pg = (1 + j) uS, and the output
# device passes gm_o Rout = 0.6 of the gate swing:
#   pg   0.6 / (1.4142 uS)              = 424.26 k
#   vx   0.6 * gm_ea Zx / (1.4142 uS)   =  63.640 k
#   vy   0.6 * gm_ea Zy / (1.4142 uS)   =  42.426 k
#   vref Rout                           = 600.00 k
# At 0 Hz the first three would be 600 k, 90 k and 60 k.
test gain-10k {the transfer of each node to vref at 10 kHz with C_pg} -body {
    lmap node {pg vx vy vref} {
        format %.5g [hydsize::predict::gain [model] 10e3 $node]
    }
} -result {4.2426e+05 63640 42426 6e+05}

# A current into vy: pg = -gm_ea Zy / ((1 + j) uS) = -50 k + 50 k j, and
# vref = -gm_o Rout pg.
test gain-vy-phase {the sign and phase of a current into vy at 10 kHz} -body {
    set w [expr {2.0 * acos(-1) * 10e3}]
    set v [hydsize::predict::solve [model] $w 0.0 {vy {1.0 0.0}}]
    list [lmap part [dict get $v pg] {format %.1f [expr {$part / 1e3}]}] \
        [lmap part [dict get $v vref] {format %.1f [expr {$part / 1e3}]}]
} -result {{-50.0 50.0} {30.0 -30.0}}

test gain-no-node {a current into a node the model does not hold fails} -body {
    hydsize::predict::gain [model] 10e3 pc
} -returnCodes error -match glob -result {*pc*}

# RESISTOR NOISE
# kT = 4e-21 J, 10 k of rppd holding 0.8 V, kf = 1e-14, a unit of 5 um^2:
#   thermal       4 kT R              = 1.6e-16 V^2/Hz
#   one unit      kf V^2 / A          = 1.28e-15
#   four units    kf V^2 / (4 A)      = 3.2e-16
test resistor-noise-units {the flicker of several units adds up as one unit of their total area} -body {
    lmap units {1 4} {
        format %.4e [hydsize::predict::resistor_noise 4e-21 10e3 1e-14 0.8 $units 5.0]
    }
} -result {1.4400e-15 4.8000e-16}

test resistor-noise-thermal {without flicker the units do not matter} -body {
    lmap units {1 4} {
        format %.4e [hydsize::predict::resistor_noise 4e-21 10e3 0.0 0.8 $units 5.0]
    }
} -result {1.6000e-16 1.6000e-16}

# NOISE TERMS AT 10 KHZ
# The model above at 27 C (4 kT = 1.6576e-20 J) with kf = 1e-12, units of
# 0.5 x 10 um, R1 of 3 units holding ic1 R1 = 60 mV and Rout of 12 units
# holding 0.8 V:
#   R1    2.4864e-15 + 1e-12 * 0.06^2 / 15 = 2.7264e-15 V^2/Hz,
#         over (R1 + rd)^2 = 9e10: 3.0293e-26 A^2/Hz, times 63.640 k
#         gives 0.011076 uV/rtHz
#   Rout  9.9456e-15 + 1e-12 * 0.8^2 / 60 = 2.0612e-14 V^2/Hz,
#         over Rout^2: 5.7256e-26 A^2/Hz, times 600 k gives 0.14357 uV/rtHz
proc noise_case {args} {
    set devices [dict create]
    foreach name {xm1 xm2 xm3 xm3b xl xn1 xn2 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8} {
        dict set devices $name {sid 0.0}
    }
    set op [dict create corner {name tt process tt res typ hbt typ cap typ vdd 1.2} celsius 27 \
        core {vbe1 0.66 ic1 0.4e-6 vref 0.8} devices $devices]
    set sizes [dict create unit_w 0.5 unit_l 10 r1_units 3 r2a_units 0 r2b_units 6 rout_units 12 tap 1]
    hydsize::predict::noise_terms [dict create rppd,kf,typ 1e-12] $sizes $op [model {*}$args] 10e3
}

proc term {terms name} {
    foreach term $terms {
        if {[dict get $term name] eq $name} {return $term}
    }
    error "no term $name"
}

test noise-terms-10k {R1 and Rout with flicker over several units, at 10 kHz} -body {
    set terms [noise_case]
    lmap name {R1 Rout} {
        set term [term $terms $name]
        list $name [dict get $term node] [format %.4e [dict get $term density]] \
            [format %.5g [dict get $term gain]] [format %.5g [expr {1e6 * sqrt([dict get $term output])}]]
    }
} -result {{R1 vx 3.0293e-26 63640 0.011076} {Rout vref 5.7256e-26 6e+05 0.14357}}

# NOISE TOTAL
test noise-total-hand {two outputs of 9 and 16 add up to 5} -body {
    hydsize::predict::noise_total [list [dict create name a output 9.0] [dict create name b output 16.0]]
} -result 5.0

test noise-total-order {the total does not depend on the order of the terms} -body {
    hydsize::predict::noise_total [list [dict create name b output 16.0] [dict create name a output 9.0]]
} -result 5.0

test noise-total-garbled {a term whose output is not a number fails} -body {
    hydsize::predict::noise_total [list [dict create name a output 9.0] [dict create name b output n/a]]
} -returnCodes error -result {noise term 2 has an output of 'n/a', not a finite density of zero or more}

test noise-total-negative {a negative output fails, in either place} -body {
    list [catch {hydsize::predict::noise_total [list [dict create output -1.0] [dict create output 16.0]]} first] $first \
        [catch {hydsize::predict::noise_total [list [dict create output 16.0] [dict create output -1.0]]} second] $second
} -result {1 {noise term 1 has an output of '-1.0', not a finite density of zero or more} 1 {noise term 2 has an output of '-1.0', not a finite density of zero or more}}

test noise-total-missing {a term without an output fails} -body {
    hydsize::predict::noise_total [list [dict create name a output 9.0] [dict create name b]]
} -returnCodes error -result {noise term 2 has no output}

test noise-total-none {no term at all fails rather than giving zero noise} -body {
    hydsize::predict::noise_total {}
} -returnCodes error -result {no noise term to add up}

# GATE VOLTAGE AT THE DEVICE'S OWN DRAIN VOLTAGE
# The tables of mos_small.tcl at -40 C: xn1 as two fingers of nmos 2/4 at
# 0.2 uA carries 0.1 uA a finger, and |id| = k 1e-9 * 10^(VGS / 0.1 V)
# with k = 0.5, 1, 1.1 on the drain rows 0.05, 0.2 and 0.4 V, so
#   VGS = 0.1 log10(0.1 uA / (k 1 nA)) = 0.230103, 0.200000, 0.195861 V
proc small_tech {} {
    set text {}
    foreach file {tech_linear.tcl mos_small.tcl} {
        set handle [open [file join $::cases $file] r]
        append text [read $handle] \n
        close $handle
    }
    set path [file join $::folder small.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    hydsize::tech::load $path ihp-sg13g2
}
set small [small_tech]
set small_sizes {mos {xn1 {2 4 2}}}
set small_corner {name tt process tt res typ hbt typ cap typ vdd 1.2}

test gate-drain-hand {the gate voltage of one device at three drain voltages} -body {
    lmap vds {0.05 0.2 0.4} {
        format %.6f [hydsize::predict::gate $small $small_sizes $small_corner -40 xn1 0.2e-6 $vds]
    }
} -result {0.230103 0.200000 0.195861}

test gate-drain-table {the gate voltage follows the table at each drain voltage, in either order} -body {
    set results {}
    foreach vds {0.4 0.05 0.1} {
        set predicted [hydsize::predict::gate $small $small_sizes $small_corner -40 xn1 0.2e-6 $vds]
        set table [hydsize::mos::vgs $small nmos 2 4 tt -40 0.1e-6 $vds]
        lappend results [expr {abs($predicted - $table) < 1e-6}]
    }
    set results
} -result {1 1 1}

test gate-drain-outside {a drain voltage outside the tables fails} -body {
    hydsize::predict::gate $small $small_sizes $small_corner -40 xn1 0.2e-6 2.0
} -returnCodes error -match glob -result {*VDS*}

# MARGIN GRID
# print_margins over a grid given by hand in place of margins_at: two
# corners at two temperatures. Every margin is 0.2 V but
#   xm1  0.08 at tt -40 C, 0.05 at slow 27 C (least at the last place)
#   xm2  0.07 at tt -40 C, 0.09 elsewhere    (least at the first place)
#   xc3  0.03 at tt 27 C                     (least of all)
set grid_spec {
    rows {{name vref at {temp {-40 27}}}}
    corners {
        {name tt process tt res typ hbt typ cap typ}
        {name slow process ss res wcs hbt wcs cap wcs}
    }
}
proc hand_margins {tech sizes corner celsius} {
    set place "[dict get $corner name] $celsius"
    set margins [dict create]
    foreach name [hydsize::predict::margin_devices] {dict set margins $name 0.2}
    switch -- $place {
        {tt -40} {dict set margins xm1 0.08; dict set margins xm2 0.07}
        {tt 27} {dict set margins xm2 0.09; dict set margins xc3 0.03}
        {slow -40} {dict set margins xm2 0.09}
        {slow 27} {dict set margins xm1 0.05; dict set margins xm2 0.09}
    }
    if {[info exists ::drop] && $place eq $::drop} {set margins [dict remove $margins xm1]}
    return $margins
}

proc hand_grid {} {
    rename hydsize::predict::margins_at hydsize::predict::real_margins_at
    proc hydsize::predict::margins_at {tech sizes corner celsius} {hand_margins $tech $sizes $corner $celsius}
}
proc real_grid {} {
    rename hydsize::predict::margins_at {}
    rename hydsize::predict::real_margins_at hydsize::predict::margins_at
    unset -nocomplain ::drop
}

# What a script prints, as a string.
proc captured {script} {
    set ::printed {}
    rename ::puts ::hidden_puts
    proc ::puts {args} {append ::printed [lindex $args end] \n}
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::hidden_puts ::puts
    }
    return $::printed
}

proc line_of {text name} {
    if {![regexp -line "^$name .*\$" $text line]} {error "no line for $name in:\n$text"}
    regexp -all -inline {\S+} $line
}

test margins-least-place {each device's least margin and its place, wherever it lies in the grid} -setup hand_grid -body {
    set output [captured {hydsize::predict::print_margins {} {} $grid_spec least}]
    lmap name {xm1 xm2 xc3 xb} {line_of $output $name}
} -cleanup real_grid -result {{xm1 0.050 slow 27 C} {xm2 0.070 tt -40 C} {xc3 0.030 tt 27 C <- least of all} {xb 0.200 tt -40 C}}

test margins-all-places {the full grid prints every place} -setup hand_grid -body {
    set output [captured {hydsize::predict::print_margins {} {} $grid_spec all}]
    list [line_of $output device] [line_of $output xm1] [line_of $output xc3]
} -cleanup real_grid -result {{device tt -40 tt 27 slow -40 slow 27} {xm1 0.080 0.200 0.200 0.050} {xc3 0.200 0.030 0.200 0.200}}

test margins-missing-device {a place without a margin for xm1 fails} -setup {
    hand_grid
    set ::drop {slow -40}
} -body {
    captured {hydsize::predict::print_margins {} {} $grid_spec least}
} -cleanup real_grid -returnCodes error -match glob -result {*xm1*}

test margins-no-corner {a specification without a corner has no margin to print} -setup hand_grid -body {
    captured {hydsize::predict::print_margins {} {} [dict replace $grid_spec corners {}] least}
} -cleanup real_grid -returnCodes error -result {no margin to take the least of}

cleanupTests
