#!/bin/bash
# usage: mos_generator.sh
# Draws one pmos 8/16 and one nmos 4/4 with Magic's own device generator, with
# and without its guard rings, and runs signoff's DRC on each.
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/mos_generator
rm -rf "$work"; mkdir -p "$work/build" "$work/signoff" && cd "$work" || exit 1
cat > signoff/trial.toml <<EOT
kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["generator_trial"]
layout = "build/{cell}.gds"
schematic = "build/{cell}.spice"
EOT
printf '.subckt generator_trial\n.ends\n' > build/generator_trial.spice

for guard in 1 0; do
    cat > trial.tcl <<EOT
load generator_trial -silent
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos M1 w 8 l 16 nf 1 m 1 guard $guard
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos M2 w 4 l 4 nf 1 m 1 guard $guard
select cell M2
move e 30um
gds write build/generator_trial.gds
quit -noprompt
EOT
    rm -f build/generator_trial.gds
    magic -dnull -noconsole -rcfile "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" trial.tcl < /dev/null > magic_$guard.out 2>&1
    [ -s build/generator_trial.gds ] || { echo "guard $guard: Magic wrote no GDS"; exit 1; }
    echo "== guard $guard"
    signoff run signoff/trial.toml --only drc -v | grep -E '^(PASS|FAIL) +drc|pass generator|fail generator'
done
