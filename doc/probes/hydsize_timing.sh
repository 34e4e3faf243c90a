#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/hydsize_timing
mkdir -p "$work"

# Wall time of one whole run, in seconds. A run that fails stops the script,
# so that no time is printed for it.
timed() {
    local name=$1
    shift
    local start end
    start=$(date +%s.%N)
    if ! "$@" > "$work/$name.out" 2>&1; then
        echo "hydsize_timing: $name failed, see $work/$name.out" >&2
        exit 1
    fi
    end=$(date +%s.%N)
    awk -v name="$name" -v start="$start" -v end="$end" 'BEGIN {printf "%-8s %7.2f s\n", name, end - start}'
}

echo "cpu      $(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -n 1)"
echo "commit   $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)$(git -C "$root" diff --quiet 2>/dev/null || echo ' with changes')"

# hydsize runs in one Tcl thread, so each run takes one core
timed predict "$root/bin/hydsize" predict
timed size "$root/bin/hydsize" size "$root/targets/bgr.targets" --kit ihp-sg13g2 \
    --limits "$root/signoff/bgr.limits.toml" --out "$work/sizing.tcl"
