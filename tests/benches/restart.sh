#!/usr/bin/env bash
set -u

# The block must settle within the startup row's 50 us after a 5 us dip to
# 0 V, with C_EA still charged, at the corners that bound the start-up.
root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=${1:-$root/build/netlist/bgr.spice}
deck=${2:-$root/tests/cases/bench_restart.sp}
[ -f "$netlist" ] || { echo "no $netlist"; exit 1; }
[ -f "$deck" ] || { echo "no $deck"; exit 1; }
deck=$(realpath "$deck")

passed=0
failed=0
for corner in tt slow fast; do
    output=$(BENCHES=$(dirname "$deck") "$root/tests/benches/run.sh" "$(basename "$deck" .sp)" "$netlist" $corner 2>&1)
    settle=$(sed -n 's/^settle_us = //p' <<< "$output")
    count=$(grep -c '^settle_us = ' <<< "$output")
    problems=$(grep -v '^settle_us = \|^log: ' <<< "$output")
    if [ -n "$problems" ] || [ "$count" -eq 0 ]; then
        echo "FAIL  restart $corner: no settle_us${problems:+ ($problems)}"
        failed=$((failed + 1))
    elif [ "$count" -gt 1 ]; then
        echo "FAIL  restart $corner: settle_us printed $count times"
        failed=$((failed + 1))
    elif ! awk -v value="$settle" 'BEGIN {exit !(value ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)}'; then
        echo "FAIL  restart $corner: settle_us = $settle, which is no number"
        failed=$((failed + 1))
    elif awk -v value="$settle" 'BEGIN {exit !(value <= 50)}'; then
        echo "ok    restart $corner: settle_us = $settle"
        passed=$((passed + 1))
    else
        echo "FAIL  restart $corner: settle_us = $settle, over 50 us"
        failed=$((failed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
