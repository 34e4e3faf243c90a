# Deliberate test bug: both R2 of the copy are made 20% longer than hydsize
# solved them, by scaling the R2 unit counts of design/bgr/sizing.tcl by 1.2
# and placing the array again. The schematics and netlists are then rebuilt,
# so spec:drift must fail on the schematic.
lappend auto_path [file join [pwd] hydsize]
package require hydsize

set path design/bgr/sizing.tcl
set sizes [hydsize::read_array $path sizing]
foreach key {r2a_units r2b_units} {
    set units [dict get $sizes $key]
    dict set sizes $key [expr {2 * round($units * 1.2 / 2.0)}]
}
set counts [hydsize::solve::groups $sizes]
set rows [hydsize::solve::rows $counts [dict get $sizes unit_l]]
lassign [hydsize::pattern::shape $counts $rows] rows cols
dict set sizes r_rows $rows
dict set sizes r_cols $cols
dict set sizes r_pattern [hydsize::pattern::place $counts $rows $cols]
hydsize::solve::save $sizes $path targets/bgr.targets hydsize/tech/sg13g2.tcl

# sizing.tcl is now newer than its inputs, so make keeps it and rebuilds
# the schematics and netlists from it
exec make netlist >@ stdout 2>@ stderr
