namespace eval hydsize::characterise {
    variable temps {-40 -30 -20 -10 0 10 20 27 30 40 50 60 70 80 90 100}
    variable currents {
        1e-8 1.5e-8 2e-8 3e-8 5e-8 7e-8
        1e-7 1.5e-7 2e-7 3e-7 5e-7 7e-7
        1e-6 1.5e-6 2e-6 3e-6
    }
    variable corners {typ bcs wcs}
    variable width 0.5
    variable lengths {5 10 20}
    variable bias 0.1

    # MOS GRID
    # Gate and drain voltages are magnitudes; the pmos sources hang from the
    # supply, so the same numbers serve both types. The gate steps by 50 mV
    # through weak and moderate inversion, where a cubic in log |id| came
    # within 0.4% in current and 2.5% in gm of a 5 mV sweep, and by 100 mV
    # above.
    variable mos_corners {tt ss ff sf fs}
    variable mos_temps {-40 27 100}
    variable supply 1.2
    variable gates {
        0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6
        0.65 0.7 0.75 0.8 0.9 1 1.1 1.2
    }
    variable drains {0.05 0.1 0.15 0.2 0.3 0.6}
    variable noise_drain 0.2
    variable noise_gates {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1 1.2}
    variable noise_hz 10e3
    variable cgg_hz 1e6
    variable parallel 3   ;# ngspice runs at once

    # RPPD FLICKER AND CMIM
    variable noise_temps {-40 27 100}
    variable cap_sides {10 40}   ;# square cap_cmim, um
}

proc hydsize::characterise::npn_deck {models corner} {
    variable temps
    variable currents
    return [string map [list @MODELS@ $models @CORNER@ $corner @TEMPS@ $temps @CURRENTS@ [join $currents]] {hydsize npn13G2 characterisation, hbt @CORNER@
.lib @MODELS@/models/cornerHBT.lib hbt_@CORNER@
Xq c c 0 0 npn13G2 Nx=1
Ic 0 c 1u
.control
foreach t @TEMPS@
  set temp = $t
  foreach i @CURRENTS@
    alter Ic $i
    op
    let v = v(c)
    echo "vbe $t $i $&v"
  end
end
.endc
.end
}]
}

proc hydsize::characterise::rppd_deck {models corner} {
    variable temps
    variable width
    variable lengths
    variable bias
    set body {}
    set names {}
    foreach length $lengths {
        append body "V$length t$length 0 $bias\n"
        append body "XR$length t$length 0 0 rppd w=${width}e-6 l=${length}e-6 m=1 b=0\n"
    }
    set echo {}
    foreach length $lengths {
        append echo "    let r = $bias / abs(i(V$length))\n"
        append echo "    echo \"rppd \$t $length \$&r\"\n"
    }
    return [string map [list @MODELS@ $models @CORNER@ $corner @TEMPS@ $temps @BODY@ $body @ECHO@ $echo] {hydsize rppd characterisation, res @CORNER@
.lib @MODELS@/models/cornerRES.lib res_@CORNER@
@BODY@.control
foreach t @TEMPS@
  set temp = $t
  op
@ECHO@end
.endc
.end
}]
}

# One folder and one ngspice thread a run, with every osdi model of the kit
# loaded as signoff does. The HBT's self-heating node makes fresh operating
# points above 80 C fall back to gmin stepping, which gives a true operating
# point; the transient-op fallback does not and stops the run.
proc hydsize::characterise::prepare {models folder deck} {
    set osdi [lsort [glob -nocomplain -directory [file join $models osdi] *.osdi]]
    foreach needed {psp103.osdi r3_cmc.osdi} {
        if {[file join $models osdi $needed] ni $osdi} {error "the kit has no [file join $models osdi $needed]"}
    }
    file delete -force $folder
    file mkdir $folder
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit "set num_threads=1"
    puts $spiceinit "set rndseed=1"
    foreach model $osdi {puts $spiceinit "osdi '$model'"}
    close $spiceinit
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle
}

proc hydsize::characterise::simulate {models folder deck} {
    prepare $models $folder $deck
    set here [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b run.sp > run.out 2>@1} message]
    cd $here
    check $folder $status $message
}

proc hydsize::characterise::check {folder status message} {
    set handle [open [file join $folder run.out] r]
    set output [::read $handle]
    close $handle
    if {$status} {error "ngspice failed in $folder: $message"}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|transient op|could not be simulated|iteration limit|too small} $line]} {
            error "ngspice in $folder: $line"
        }
    }
    return $output
}

# Runs given as {folder deck} pairs, $parallel at a time; the outputs come
# back in the order of the runs. After a failure no new run starts, the
# running ones end, and the first failure is raised.
proc hydsize::characterise::simulate_all {models runs} {
    variable parallel
    variable ended {}
    set running 0
    set outputs [dict create]
    set failure {}
    set next 0
    while {$next < [llength $runs] || $running} {
        while {$failure eq {} && $next < [llength $runs] && $running < $parallel} {
            lassign [lindex $runs $next] folder deck
            incr next
            if {[catch {start $models $folder $deck} message]} {
                set failure $message
            } else {
                incr running
            }
        }
        if {!$running} break
        if {![llength $ended]} {vwait [namespace current]::ended}
        set ended [lassign $ended item]
        lassign $item folder status message
        incr running -1
        if {[catch {check $folder $status $message} output]} {
            if {$failure eq {}} {set failure $output}
        } else {
            dict set outputs $folder $output
        }
    }
    if {$failure ne {}} {error $failure}
    lmap run $runs {dict get $outputs [lindex $run 0]}
}

proc hydsize::characterise::start {models folder deck} {
    variable text
    prepare $models $folder $deck
    set here [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {open "|ngspice -b run.sp 2>@1" r} channel]
    cd $here
    if {$status} {error "ngspice did not start in $folder: $channel"}
    set text($folder) {}
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $folder]
}

proc hydsize::characterise::collect {channel folder} {
    variable text
    variable ended
    append text($folder) [::read $channel]
    if {![eof $channel]} return
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set handle [open [file join $folder run.out] w]
    puts -nonewline $handle $text($folder)
    close $handle
    unset text($folder)
    lappend ended [list $folder $status $message]
}

# Lines 'tag field...' of a run, each field a finite number; any other line
# that starts with the tag stops the characterisation.
proc hydsize::characterise::parse {output tag fields folder} {
    set rows {}
    foreach line [split $output \n] {
        if {![string match "$tag *" $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] != $fields} {error "$folder: cannot parse '$line'"}
        foreach word $words {
            if {![hydsize::numbers::finite $word]} {error "$folder: cannot parse '$line'"}
        }
        lappend rows $words
    }
    return $rows
}

proc hydsize::characterise::npn {models corner work} {
    set folder [file join $work npn_$corner]
    npn_table [parse [simulate $models $folder [npn_deck $models $corner]] vbe 3 $folder] $folder
}

# The rows of a run as a table over temperature and current. Every point
# must be there, in the order of the grid, with VBE in range and rising
# with current.
proc hydsize::characterise::npn_table {rows folder} {
    variable temps
    variable currents
    if {[llength $rows] != [llength $temps] * [llength $currents]} {
        error "$folder: [llength $rows] operating points, expected [expr {[llength $temps] * [llength $currents]}]"
    }
    set table {}
    set index 0
    foreach t $temps {
        set line {}
        foreach i $currents {
            lassign [lindex $rows $index] rowT rowI vbe
            if {$rowT != $t || abs($rowI - $i) > 1e-3 * $i} {
                error "$folder: point $index is at $rowT C and $rowI A, expected $t C and $i A"
            }
            if {$vbe <= 0 || $vbe >= 1.2} {error "$folder: VBE of $vbe V at $t C and $i A"}
            if {[llength $line] && $vbe <= [lindex $line end]} {
                error "$folder: VBE does not rise with current at $t C and $i A"
            }
            lappend line $vbe
            incr index
        }
        lappend table $line
    }
    return $table
}

proc hydsize::characterise::rppd {models corner work} {
    set folder [file join $work rppd_$corner]
    rppd_table [parse [simulate $models $folder [rppd_deck $models $corner]] rppd 3 $folder] $folder
}

# Resistance at each length and temperature, then a straight line in length:
# the slope is the body's ohms per um, the intercept the two heads.
proc hydsize::characterise::rppd_table {rows folder} {
    variable temps
    variable lengths
    if {[llength $rows] != [llength $temps] * [llength $lengths]} {
        error "$folder: [llength $rows] resistances, expected [expr {[llength $temps] * [llength $lengths]}]"
    }
    set perUm {}
    set heads {}
    set index 0
    foreach t $temps {
        set xs {}
        set ys {}
        foreach length $lengths {
            lassign [lindex $rows $index] rowT rowL r
            if {$rowT != $t || $rowL != $length || $r <= 0} {
                error "$folder: point $index reads '[lindex $rows $index]'"
            }
            lappend xs $length
            lappend ys $r
            incr index
        }
        lassign [line_fit $xs $ys] slope intercept
        if {$slope <= 0} {error "$folder: rppd does not grow with length at $t C"}
        lappend perUm $slope
        lappend heads $intercept
    }
    list $perUm $heads
}

proc hydsize::characterise::line_fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    list $slope [expr {($sy - $slope * $sx) / $n}]
}

# MOS
# Every distinct one-finger geometry of a type in the block, {W L} in um,
# by width and then length.
proc hydsize::characterise::mos_geometries {type} {
    set found {}
    foreach {name symbol nets class} $hydsize::block::devices {
        if {$symbol ne "sg13_lv_$type"} continue
        lassign [dict get $hydsize::block::geometry $class] width length
        set geometry [list [format %g $width] [format %g $length]]
        if {$geometry ni $found} {lappend found $geometry}
    }
    lsort -real -index 0 [lsort -real -index 1 $found]
}

# Every geometry hangs from the shared gate and drain sources through its
# own 0 V sources, so each drain current and gate current is read alone and
# H copies the drain current to a node for .noise. cgg comes from the AC
# gate current with drain, source and bulk held, so it holds every
# capacitance the gate sees; PSP's own cgg op value read 3% lower on
# nmos 20 x 4 um at 0.5 V.
proc hydsize::characterise::mos_deck {models type corner celsius geometries} {
    variable supply
    variable gates
    variable drains
    variable noise_drain
    variable noise_gates
    variable noise_hz
    variable cgg_hz
    if {$type eq "nmos"} {
        set body "Vg g 0 0 ac 1\nVd d 0 $noise_drain\n"
        set source 0
    } else {
        set body "Vs s 0 $supply\nVg s g 0 ac 1\nVd s d $noise_drain\n"
        set source s
    }
    set currents {}
    set currentValues {}
    set caps {}
    set capValues {}
    set noise {}
    set index 0
    foreach geometry $geometries {
        incr index
        lassign $geometry width length
        append body "Vg$index g g$index 0\nVd$index d d$index 0\n"
        append body "X$index d$index g$index $source $source sg13_lv_$type w=${width}u l=${length}u ng=1 m=1\n"
        append body "H$index n$index 0 Vd$index 1\n"
        append currents "    let i$index = abs(i(Vd$index))\n"
        append currentValues " \$&i$index"
        append caps "  let c$index = abs(imag(i(Vg$index))) / (2 * pi * $cgg_hz)\n"
        append capValues " \$&c$index"
        append noise "  noise v(n$index) Vg lin 1 $noise_hz $noise_hz\n"
        append noise "  let s = onoise_spectrum ^ 2\n"
        append noise "  echo \"mossid $index \$gate \$&s\"\n"
        append noise "  destroy all\n"
    }
    return [string map [list @TYPE@ $type @MODELS@ $models @CORNER@ $corner @CELSIUS@ $celsius @BODY@ $body \
        @DRAINS@ $drains @GATES@ [join $gates] @CURRENTS@ $currents @CURRENTVALUES@ $currentValues \
        @NOISEDRAIN@ $noise_drain @NOISEGATES@ [join $noise_gates] @CGGHZ@ $cgg_hz \
        @CAPS@ $caps @CAPVALUES@ $capValues @NOISE@ $noise] {hydsize sg13_lv_@TYPE@ characterisation, mos_@CORNER@ at @CELSIUS@ C
.lib @MODELS@/models/cornerMOSlv.lib mos_@CORNER@
@BODY@.control
set temp = @CELSIUS@
foreach drain @DRAINS@
  alter Vd $drain
  foreach gate @GATES@
    alter Vg $gate
    op
@CURRENTS@    echo "mosid $drain $gate@CURRENTVALUES@"
    destroy all
  end
end
alter Vd @NOISEDRAIN@
foreach gate @NOISEGATES@
  alter Vg $gate
  ac lin 1 @CGGHZ@ @CGGHZ@
@CAPS@  echo "moscgg $gate@CAPVALUES@"
  destroy all
@NOISE@end
.endc
.end
}]
}

proc hydsize::characterise::same {value expected} {
    expr {abs($value - $expected) <= 1e-9 + 1e-6 * abs($expected)}
}

# The rows of one run as a table set a geometry: |id| over drain (rows) and
# gate voltage (columns), then S_id and cgg over the noise gate grid. Every
# point must be there in grid order and positive, and every device must turn
# on. |id| need not rise everywhere with the gate: below about 10 pA the
# pmos sits on its leakage floor, and the long nmos at 0.1 V or less fall
# at high gate drive (0.5 x 96 um at ff and 100 C peaks at 0.85 V).
proc hydsize::characterise::mos_table {geometries idRows cggRows sidRows folder} {
    variable gates
    variable drains
    variable noise_gates
    set count [llength $geometries]

    # CURRENT
    set expected [expr {[llength $drains] * [llength $gates]}]
    if {[llength $idRows] != $expected} {
        error "$folder: [llength $idRows] current rows, expected $expected"
    }
    set index 0
    foreach drain $drains {
        array unset line
        foreach gate $gates {
            set values [lassign [lindex $idRows $index] rowDrain rowGate]
            if {[llength $values] != $count} {
                error "$folder: current row $index holds [llength $values] devices, expected $count"
            }
            if {![same $rowDrain $drain] || ![same $rowGate $gate]} {
                error "$folder: current row $index is at drain $rowDrain V and gate $rowGate V, expected $drain V and $gate V"
            }
            set device 0
            foreach value $values geometry $geometries {
                if {$value <= 0} {error "$folder: [join $geometry { x }] um carries $value A at drain $drain V and gate $gate V"}
                lappend line($device) $value
                incr device
            }
            incr index
        }
        set device 0
        foreach geometry $geometries {
            if {[tcl::mathfunc::max {*}$line($device)] < 100 * [lindex $line($device) 0]} {
                error "$folder: [join $geometry { x }] um does not turn on at drain $drain V"
            }
            lappend id($device) $line($device)
            incr device
        }
    }

    # GATE CAPACITANCE
    if {[llength $cggRows] != [llength $noise_gates]} {
        error "$folder: [llength $cggRows] capacitance rows, expected [llength $noise_gates]"
    }
    foreach row $cggRows gate $noise_gates {
        set values [lassign $row rowGate]
        if {[llength $values] != $count || ![same $rowGate $gate]} {
            error "$folder: capacitance row '$row', expected gate $gate V and $count devices"
        }
        set device 0
        foreach value $values geometry $geometries {
            if {$value <= 0} {error "$folder: cgg of [join $geometry { x }] um is $value F at gate $gate V"}
            lappend cgg($device) $value
            incr device
        }
    }

    # NOISE
    set expected [expr {[llength $noise_gates] * $count}]
    if {[llength $sidRows] != $expected} {
        error "$folder: [llength $sidRows] noise rows, expected $expected"
    }
    set index 0
    foreach gate $noise_gates {
        for {set device 0} {$device < $count} {incr device} {
            lassign [lindex $sidRows $index] rowDevice rowGate value
            if {$rowDevice != $device + 1 || ![same $rowGate $gate] || $value <= 0} {
                error "$folder: noise row $index reads '[lindex $sidRows $index]', expected device [expr {$device + 1}] at gate $gate V"
            }
            lappend sid($device) $value
            incr index
        }
    }

    set tables {}
    for {set device 0} {$device < $count} {incr device} {
        lappend tables [list $id($device) $sid($device) $cgg($device)]
    }
    return $tables
}

# One deck a type, corner and temperature, run $parallel at a time. The
# tables come back as a dict keyed by {type W L corner celsius}.
proc hydsize::characterise::mos {models work} {
    variable mos_corners
    variable mos_temps
    set runs {}
    set cases {}
    foreach type {nmos pmos} {
        set geometries [mos_geometries $type]
        foreach corner $mos_corners {
            foreach celsius $mos_temps {
                set folder [file join $work ${type}_${corner}_$celsius]
                lappend runs [list $folder [mos_deck $models $type $corner $celsius $geometries]]
                lappend cases [list $type $corner $celsius $geometries $folder]
            }
        }
    }
    set tables [dict create]
    foreach case $cases output [simulate_all $models $runs] {
        lassign $case type corner celsius geometries folder
        set count [llength $geometries]
        set found [mos_table $geometries [parse $output mosid [expr {$count + 2}] $folder] \
            [parse $output moscgg [expr {$count + 1}] $folder] [parse $output mossid 3 $folder] $folder]
        foreach geometry $geometries table $found {
            dict set tables [list $type {*}$geometry $corner $celsius] $table
        }
    }
    return $tables
}

# RPPD FLICKER
# One unit of each length carries the bias current; its drain-side source
# current, copied to a node by H, gives the current noise at 10 kHz.
proc hydsize::characterise::rppd_noise_deck {models corner} {
    variable noise_temps
    variable width
    variable lengths
    variable bias
    variable noise_hz
    set body {}
    set runs {}
    foreach length $lengths {
        append body "V$length t$length 0 $bias ac 1\n"
        append body "XR$length t$length 0 0 rppd w=${width}e-6 l=${length}e-6 m=1 b=0\n"
        append body "H$length n$length 0 V$length 1\n"
        append runs "  op\n"
        append runs "  let r = $bias / abs(i(V$length))\n"
        append runs "  echo \"rppdr \$t $length \$&r\"\n"
        append runs "  destroy all\n"
        append runs "  noise v(n$length) V$length lin 1 $noise_hz $noise_hz\n"
        append runs "  let s = onoise_spectrum ^ 2\n"
        append runs "  echo \"rppdsi \$t $length \$&s\"\n"
        append runs "  destroy all\n"
    }
    return [string map [list @MODELS@ $models @CORNER@ $corner @TEMPS@ $noise_temps @BODY@ $body @RUNS@ $runs] {hydsize rppd flicker noise, res @CORNER@
.lib @MODELS@/models/cornerRES.lib res_@CORNER@
@BODY@.control
foreach t @TEMPS@
  set temp = $t
@RUNS@end
.endc
.end
}]
}

# kf of each length and temperature: the unit's voltage noise less its
# thermal 4kTR, times W L over V^2. Rows are {celsius length ohms} and
# {celsius length A^2/Hz}, temperature-major.
proc hydsize::characterise::rppd_flicker {resistances noises folder} {
    variable noise_temps
    variable width
    variable lengths
    variable bias
    set expected [expr {[llength $noise_temps] * [llength $lengths]}]
    foreach rows [list $resistances $noises] {
        if {[llength $rows] != $expected} {error "$folder: [llength $rows] rows, expected $expected"}
    }
    set table {}
    set index 0
    foreach celsius $noise_temps {
        set line {}
        foreach length $lengths {
            lassign [lindex $resistances $index] rowT rowL ohms
            lassign [lindex $noises $index] noiseT noiseL current
            if {$rowT != $celsius || $rowL != $length || $ohms <= 0} {
                error "$folder: resistance row $index reads '[lindex $resistances $index]'"
            }
            if {$noiseT != $celsius || $noiseL != $length || $current <= 0} {
                error "$folder: noise row $index reads '[lindex $noises $index]'"
            }
            set thermal [expr {4 * $hydsize::model::boltzmann * [hydsize::model::kelvins $celsius] * $ohms}]
            set excess [expr {$current * $ohms * $ohms - $thermal}]
            if {$excess < 0} {
                error "$folder: the noise of rppd $length um at $celsius C is below its thermal noise"
            }
            lappend line [expr {$excess * $width * $length / ($bias * $bias)}]
            incr index
        }
        lappend table $line
    }
    return $table
}

proc hydsize::characterise::rppd_noise {models corner work} {
    set folder [file join $work rppd_noise_$corner]
    set output [simulate $models $folder [rppd_noise_deck $models $corner]]
    rppd_flicker [parse $output rppdr 3 $folder] [parse $output rppdsi 3 $folder] $folder
}

# CMIM
proc hydsize::characterise::cmim_deck {models corner} {
    variable cap_sides
    set body {}
    set lets {}
    foreach side $cap_sides {
        append body "V$side t$side 0 0 ac 1\n"
        append body "XC$side t$side 0 cap_cmim w=${side}e-6 l=${side}e-6 m=1\n"
        append lets "let c = abs(imag(i(V$side))) / (2 * pi * 1e6)\n"
        append lets "echo \"cmim $side \$&c\"\n"
    }
    return [string map [list @MODELS@ $models @CORNER@ $corner @BODY@ $body @LETS@ $lets] {hydsize cap_cmim characterisation, cap @CORNER@
.lib @MODELS@/models/cornerCAP.lib cap_@CORNER@
@BODY@.control
set temp = 27
ac lin 1 1e6 1e6
@LETS@.endc
.end
}]
}

# Two square caps of different sides split the capacitance into F per um^2
# of area and F per um of perimeter.
proc hydsize::characterise::cmim_split {rows folder} {
    variable cap_sides
    if {[llength $rows] != [llength $cap_sides]} {
        error "$folder: [llength $rows] capacitances, expected [llength $cap_sides]"
    }
    set perSide {}
    foreach row $rows side $cap_sides {
        lassign $row rowSide farads
        if {$rowSide != $side || $farads <= 0} {error "$folder: capacitance row '$row', expected side $side um"}
        lappend perSide [expr {$farads / $side}]
    }
    lassign $cap_sides small large
    lassign $perSide smallPer largePer
    set area [expr {($largePer - $smallPer) / ($large - $small)}]
    set perimeter [expr {($smallPer - $area * $small) / 4.0}]
    if {$area <= 0 || $perimeter < 0} {
        error [format "%s: cap_cmim splits into %.4g F/um^2 and %.4g F/um" $folder $area $perimeter]
    }
    list $area $perimeter
}

proc hydsize::characterise::cmim {models corner work} {
    set folder [file join $work cmim_$corner]
    cmim_split [parse [simulate $models $folder [cmim_deck $models $corner]] cmim 2 $folder] $folder
}

proc hydsize::characterise::run {kit out work} {
    variable temps
    variable currents
    variable corners
    variable width
    variable lengths
    variable bias
    variable noise_temps
    variable mos_corners
    variable mos_temps
    variable gates
    variable drains
    variable noise_drain
    variable noise_gates
    set models [hydsize::kit_models $kit]
    if {[auto_execok ngspice] eq {}} {error "ngspice is not on PATH"}

    set lines {}
    lappend lines "# Generated by bin/hydsize characterise from the ngspice models of $kit. Do not edit."
    lappend lines "# npn13G2 (Nx=1, diode-connected) VBE in V over temperature (rows) and collector current (columns);"
    lappend lines "# rppd of width $width um as ohms per um of length plus the two heads, over temperature;"
    lappend lines "# rsh and tc1 summarise the body."
    set header [llength $lines]
    lappend lines "set tech(kit) $kit"
    lappend lines "set tech(temps) {$temps}"
    lappend lines "set tech(currents) {[join $currents]}"
    lappend lines "set tech(rppd,w) $width"
    foreach corner $corners {
        lappend lines "set tech(vbe,$corner) {"
        foreach row [npn $models $corner $work] {lappend lines "    {$row}"}
        lappend lines "}"
    }
    foreach corner $corners {
        lassign [rppd $models $corner $work] perUm heads
        lappend lines "set tech(rppd,per_um,$corner) {[lmap v $perUm {format %.6g $v}]}"
        lappend lines "set tech(rppd,heads,$corner) {[lmap v $heads {format %.6g $v}]}"
        lassign [sheet $perUm] sheet tc1
        lappend lines [format "set tech(rppd,rsh,%s) %.1f   ;# ohm per square at 27 C" $corner $sheet]
        lappend lines [format "set tech(rppd,tc1,%s) %.1f   ;# ppm/K, straight line from -40 to 100 C" $corner $tc1]
    }

    # RPPD FLICKER
    set drift 0.0
    foreach corner $corners {
        set table [rppd_noise $models $corner $work]
        set at27 [lindex $table [lsearch $noise_temps 27]]
        set logs [lmap k $at27 {expr {log($k)}}]
        set kf [expr {exp([::tcl::mathop::+ {*}$logs] / [llength $logs])}]
        foreach row $table {
            foreach k $row k27 $at27 {set drift [expr {max($drift, abs($k / $k27 - 1))}]}
        }
        lappend lines [format "set tech(rppd,kf,%s) %.4g   ;# %s um: %s" $corner $kf \
            [join $lengths {, }] [lmap k $at27 {format %.4g $k}]]
    }

    # CMIM
    foreach corner $corners {
        lassign [cmim $models $corner $work] area perimeter
        lappend lines [format "set tech(cmim,area,%s) %.4g" $corner $area]
        lappend lines [format "set tech(cmim,perimeter,%s) %.4g" $corner $perimeter]
    }

    # MOS
    set tables [mos $models $work]
    lappend lines "set tech(mos,corners) {$mos_corners}"
    lappend lines "set tech(mos,temps) {$mos_temps}"
    lappend lines "set tech(mos,vgs) {[join $gates]}"
    lappend lines "set tech(mos,vds) {$drains}"
    lappend lines "set tech(mos,noise_vds) $noise_drain"
    lappend lines "set tech(mos,noise_vgs) {[join $noise_gates]}"
    foreach type {nmos pmos} {
        set geometries [mos_geometries $type]
        lappend lines "set tech(mos,$type) {[lmap geometry $geometries {list {*}$geometry}]}"
        foreach geometry $geometries {
            foreach corner $mos_corners {
                foreach celsius $mos_temps {
                    lassign [dict get $tables [list $type {*}$geometry $corner $celsius]] id sid cgg
                    set key [join [list $type {*}$geometry $corner $celsius] ,]
                    lappend lines "set tech(mos,id,$key) {"
                    foreach row $id {lappend lines "    {[lmap v $row {format %.4g $v}]}"}
                    lappend lines "}"
                    lappend lines "set tech(mos,sid,$key) {[lmap v $sid {format %.4g $v}]}"
                    lappend lines "set tech(mos,cgg,$key) {[lmap v $cgg {format %.4g $v}]}"
                }
            }
        }
    }

    set lines [linsert $lines $header \
        "# rppd,kf: flicker of one unit at 10 kHz and 27 C as S_v = kf * V^2 / (W * L) in V^2/Hz, W and L in um," \
        "# with $bias V across it. kf is the geometric mean of the values per length in its comment, each of" \
        "# which moves by [format %.1f [expr {100 * $drift}]]% at most from -40 to 100 C." \
        "# cmim: F per um^2 of area and F per um of perimeter at 27 C." \
        "# MOS: one finger of each sg13_lv geometry of the block (mos,nmos, mos,pmos as {W L} in um), in magnitudes," \
        "# source and bulk tied: mos,id |ID| in A over |VDS| (rows, mos,vds) and |VGS| (columns, mos,vgs);" \
        "# mos,sid drain current noise in A^2/Hz at 10 kHz and mos,cgg gate capacitance in F, both at" \
        "# |VDS| = mos,noise_vds over mos,noise_vgs. Keys run type,W,L,corner,celsius."]
    hydsize::save_lines $out $lines
}

# Sheet resistance over the drawn width at 27 C, and the body's first-order
# temperature coefficient. Both are for the record; the solver uses the table.
proc hydsize::characterise::sheet {perUm} {
    variable temps
    variable width
    set at27 [hydsize::numbers::interpolate $temps $perUm 27]
    lassign [line_fit $temps [lmap value $perUm {expr {$value / $at27}}]] slope
    list [expr {$at27 * $width}] [expr {1e6 * $slope}]
}
