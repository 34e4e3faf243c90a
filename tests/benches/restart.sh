#!/usr/bin/env bash
set -u

# The block must settle within the startup row's 50 us after a 5 us dip to
# 0 V, with C_EA still charged, at the corners that bound the start-up.
root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=${1:-$root/build/netlist/bgr.spice}
[ -f "$netlist" ] || { echo "no $netlist"; exit 1; }

passed=0
failed=0
for corner in tt slow fast; do
    output=$(BENCHES=$root/tests/cases "$root/tests/benches/run.sh" bench_restart "$netlist" $corner 2>&1)
    settle=$(sed -n 's/^settle_us = \([-+0-9.eE]*\)$/\1/p' <<< "$output")
    problems=$(grep -v '^settle_us = \|^log: ' <<< "$output")
    if [ -n "$problems" ] || [ -z "$settle" ]; then
        echo "FAIL  restart $corner: no settle_us${problems:+ ($problems)}"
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
