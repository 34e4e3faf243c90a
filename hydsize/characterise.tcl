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

# One folder and one ngspice thread a run. The HBT's self-heating node makes
# fresh operating points above 80 C fall back to gmin stepping, which gives a
# true operating point; the transient-op fallback does not and stops the run.
proc hydsize::characterise::simulate {models folder deck} {
    file delete -force $folder
    file mkdir $folder
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit "set num_threads=1"
    puts $spiceinit "set rndseed=1"
    puts $spiceinit "osdi '[file join $models osdi r3_cmc.osdi]'"
    close $spiceinit
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle

    set here [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b run.sp > run.out 2>@1} message]
    cd $here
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

proc hydsize::characterise::run {kit out work} {
    variable temps
    variable currents
    variable corners
    variable width
    set models [hydsize::kit_models $kit]
    if {[auto_execok ngspice] eq {}} {error "ngspice is not on PATH"}

    set lines {}
    lappend lines "# Generated by bin/hydsize characterise from the ngspice models of $kit. Do not edit."
    lappend lines "# npn13G2 (Nx=1, diode-connected) VBE in V over temperature (rows) and collector current (columns);"
    lappend lines "# rppd of width $width um as ohms per um of length plus the two heads, over temperature;"
    lappend lines "# rsh and tc1 summarise the body."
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
