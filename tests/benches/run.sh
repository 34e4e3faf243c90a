#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/benchwork/tests
benches=${BENCHES:-$root/benches}
limits=$root/signoff/bgr.limits.toml
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# CASES
# case  bench[@corner]  figures that must be printed (name, or name=min:max)
# A row without figures means that the deck must print none. The live bands
# are set around run "bench cases 2026-12-23 live bands", which printed
# vref_mv 806.758, iq_ua 7.22984, drift_ppm 17.7909, vref at -40, 27 and
# 100 C 805.903, 806.758 and 807.904 mV, line_mv_per_v 1.26886, psrr_1k_db
# -58.0341, noise_10k_uv 0.910082 and settle_us 11.9882. The stability
# bands are set around run "stability cases 2026-12-23 40 us".
# At slow the supply sweep leaves the live branch at 10 of its 25 points, so
# line@slow covers the points that are solved again.
cases="
live     op       vref_mv=806.5:807.0 iq_ua=7.15:7.3
live     tempco   drift_ppm=17.3:18.3 vref_tmin_mv=805.6:806.2 vref_27c_mv=806.5:807.0 vref_tmax_mv=807.6:808.2
live     line     line_mv_per_v=1.24:1.3
live     line@slow line_mv_per_v=1.1:1.3
live     psrr     psrr_1k_db=-58.3:-57.8
live     noise    noise_10k_uv=0.89:0.93
live     startup  settle_us=11.8:12.2
dead     op
dead     tempco
dead     line
dead     psrr
dead     noise
dead     startup
nostart  startup
stuck    op
stuck    tempco
stuck    line
stuck    psrr
stuck    noise
stuck    startup
high     op
high     tempco
high     line
high     psrr
high     noise
high     startup
high     stability
hot_low  tempco
cold_high tempco
cold_held tempco
sag_low  line
top_high line
sag_held line
late     startup  settle_us=124:125.2
collapse startup
ringdown startup  settle_us=59.04:61.04
oscillate startup
live     stability ring_pp_uv=0:0.1 supply_peak_db=-12.5:-12.3
nostart  stability ring_pp_uv=0:0.1 supply_peak_db=-12.5:-12.3
dead     stability
stuck    stability
unstable stability@slow_rlow ring_pp_uv=19500:20300 supply_peak_db=18.9:19.3
ringing  stability ring_pp_uv=20.3:20.5 supply_peak_db=-50.5:-50.4
peak_low stability ring_pp_uv=7.8:8.1 supply_peak_db=-10.85:-10.75
peak_high stability ring_pp_uv=0.85:0.9 supply_peak_db=-10.85:-10.75
dropout  stability supply_peak_db=-3.6:-3.5
"

# SET-UP
fail() { echo "$*" >&2; exit 1; }

for tool in ngspice python3 stdbuf; do
    command -v $tool > /dev/null || fail "no $tool on PATH"
done
[ -f "$limits" ] || fail "no $limits"
mkdir -p "$work" || fail "can't make $work"

# Same start-up file as signoff writes: one thread, every osdi model of the kit.
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    for model in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi '$model'"
    done
} > "$work/.spiceinit"
export SPICE_USERINIT_DIR=$work

# Models and temperature of a corner, then its .params, read from the limits file.
corner_files() {
    python3 - "$limits" "$1" "$2" <<'PYTHON'
import os, sys, tomllib
limits, name, folder = sys.argv[1:]
corners = {corner["name"]: corner for corner in tomllib.load(open(limits, "rb"))["corner"]}
if name not in corners:
    sys.exit(f"no corner {name} in {limits}; there are {', '.join(corners)}")
corner = corners[name]
models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
with open(f"{folder}/header.spice", "w") as header:
    header.write(f".lib {models}/cornerMOSlv.lib mos_{corner['process']}\n")
    for part, file in (("res", "RES"), ("cap", "CAP"), ("hbt", "HBT")):
        header.write(f".lib {models}/corner{file}.lib {part}_{corner[part]}\n")
    header.write(f".temp {corner['temp']}\n")
with open(f"{folder}/params.spice", "w") as params:
    params.write(f".param vdd={corner['vdd']}\n")
    for key, value in corner.get("params", {}).items():
        params.write(f".param {key}={value}\n")
PYTHON
}

# One run, in the way that signoff composes it: the deck's title, the corner's
# models, the netlist, the deck, and the corner's .params last.
run_deck() {
    local deck=$1 netlist=$2 corner=$3 folder=$4
    shift 4
    mkdir -p "$folder"
    corner_files "$corner" "$folder" || return 1
    {
        head -n 1 "$deck"
        cat "$folder/header.spice"
        echo ".include $netlist"
        tail -n +2 "$deck" | grep -vi '^\.end[[:space:]]*$' | sed "$block_filter"
        cat "$folder/params.spice"
        for setting in "$@"; do
            echo ".param $setting"
        done
        echo ".end"
    } > "$folder/run.sp"
    (cd "$folder" && stdbuf -oL ngspice -b run.sp > run.log 2>&1)
}

# Lines that void a run, as signoff reads them, and control-script slips.
problems() {
    grep -E '(^|[^A-Za-z])(Error|ERROR|Fatal|FATAL)\b|error:|aborted|Timestep too small|no such (command|variable)|is not available|Can.t evaluate|RHS .* invalid|Undefined parameter|Unable to open|Too (few|many) parameters|non-existent node|(upper|lower) limit' "$1"
}

figures() {
    sed -nE 's/^[[:space:]]*([A-Za-z_][A-Za-z0-9_]*)[[:space:]]*=[[:space:]]*([^[:space:]]*).*/\1 \2/p' "$1"
}

# ONE RUN BY HAND
# A netlist that brings its own nodesets replaces those of the deck.
block_filter=""
if [ $# -gt 0 ]; then
    [ $# -ge 2 ] || fail "usage: $0 [BENCH NETLIST [CORNER] [NAME=VALUE ...]]"
    deck=$benches/$1.sp
    netlist=$(realpath "$2") || fail "no netlist $2"
    corner=${3:-tt}
    shift $(( $# >= 3 ? 3 : 2 ))
    [ -f "$deck" ] || fail "no bench $deck"
    if grep -qi '^\.nodeset' "$netlist"; then
        block_filter='/^\* PARAMETERS$/,/^\* END PARAMETERS$/{/^\.nodeset/d}'
    fi
    folder=$work/hand/$(basename "$deck" .sp)_$corner
    run_deck "$deck" "$netlist" "$corner" "$folder" "$@" || fail "ngspice failed, see $folder/run.log"
    problems "$folder/run.log"
    figures "$folder/run.log" | sed 's/ / = /'
    echo "log: $folder/run.log"
    exit 0
fi

# BENCH CASES
# The nodesets in each deck's parameter block follow the current design, so
# they are dropped here and every case netlist brings its own.
block_filter='/^\* PARAMETERS$/,/^\* END PARAMETERS$/{/^\.nodeset/d}'
passed=0
failed=0
while read -r case bench expected; do
    [ -n "$case" ] || continue
    label="$case $bench"
    corner=tt
    if [[ $bench == *@* ]]; then
        corner=${bench#*@}
        bench=${bench%@*}
    fi
    netlist=$root/tests/cases/bench_$case.spice
    deck=$benches/$bench.sp
    folder=$work/$case/${bench}_$corner
    rm -rf "$folder"
    errors=()

    if [ ! -f "$netlist" ] || [ ! -f "$deck" ]; then
        errors+=("missing $netlist or $deck")
    elif ! run_deck "$deck" "$netlist" "$corner" "$folder"; then
        errors+=("the run did not go through")
    else
        while read -r line; do
            errors+=("log: $line")
        done < <(problems "$folder/run.log" | head -n 3)
        printed=$(figures "$folder/run.log")
        names=" "
        for want in $expected; do
            names+="${want%%=*} "
        done
        for want in $expected; do
            name=${want%%=*}
            count=$(awk -v name="$name" '$1 == name' <<< "$printed" | wc -l)
            value=$(awk -v name="$name" '$1 == name {print $2}' <<< "$printed" | head -n 1)
            if [ "$count" -eq 0 ]; then
                errors+=("printed no $name")
            elif [ "$count" -gt 1 ]; then
                errors+=("printed $name $count times")
            elif ! awk -v value="$value" 'BEGIN {exit !(value ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)}'; then
                errors+=("printed $name = $value, which is no number")
            elif [ "$want" != "$name" ]; then
                range=${want#*=}
                if ! awk -v value="$value" -v low="${range%%:*}" -v high="${range##*:}" 'BEGIN {exit !(value >= low && value <= high)}'; then
                    errors+=("printed $name = $value, outside $range")
                fi
            fi
        done
        while read -r name value; do
            [ -n "$name" ] || continue
            if [[ $names != *" $name "* ]]; then
                errors+=("printed $name = $value, which it must not")
            fi
        done <<< "$printed"
    fi

    if [ ${#errors[@]} -eq 0 ]; then
        if [ -n "$printed" ]; then
            echo "ok    $label: $(awk '{printf "%s = %s  ", $1, $2}' <<< "$printed")"
        else
            echo "ok    $label: nothing printed"
        fi
        passed=$((passed + 1))
    else
        for error in "${errors[@]}"; do
            echo "FAIL  $label: $error"
        done
        echo "      see $folder/run.log"
        failed=$((failed + 1))
    fi
done <<< "$cases"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
