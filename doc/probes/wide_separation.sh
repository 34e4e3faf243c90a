#!/bin/bash
# usage: wide_separation.sh   (after make layout)
# Builds bgr_mirror with the planted fault tests/faults/mirror_wide_tracks.patch
# (Metal2 tracks 0.40 um wide, 0.22 um apart), then runs signoff's DRC and
# layout/wide_space.py on it, to show which of the two reports M2.e.
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/wide_separation
rm -rf "$work"; mkdir -p "$work/build" "$work/signoff" || exit 1
cp "$root/layout/bgr_mirror.tcl" "$work/bgr_mirror.tcl"
patch -s "$work/bgr_mirror.tcl" "$root/tests/faults/mirror_wide_tracks.patch" || exit 1
cd "$root" && OUT_GDS=$work/build/bgr_mirror.gds magic -dnull -noconsole \
    -rcfile "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$work/bgr_mirror.tcl" < /dev/null > "$work/magic.out" 2>&1
[ -s "$work/build/bgr_mirror.gds" ] || { echo "Magic wrote no GDS"; exit 1; }
cat > "$work/signoff/trial.toml" <<EOT
kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["bgr_mirror"]
layout = "build/{cell}.gds"
schematic = "$root/build/netlist/{cell}.spice"
EOT
cd "$work" || exit 1
echo "== signoff run --only drc"
signoff run signoff/trial.toml --only drc -v | grep -E '^(PASS|FAIL) +drc|(pass|fail) bgr_mirror'
echo "== layout/wide_space.py"
klayout -zz -r "$root/layout/wide_space.py" -rd cells=bgr_mirror -rd layout=build/{cell}.gds | grep -v -e ': clean$' -e '^    space'
