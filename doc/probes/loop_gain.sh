#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
probes=$root/doc/probes
program=loop_gain.sh
deck=${LOOP_DECK:-$probes/loop_gain.sp}
jobs=3
[ -f "$probes/probe_common.sh" ] || { echo "$program: no $probes/probe_common.sh" >&2; exit 1; }
source "$probes/probe_common.sh"

# LOOPS
# loop  cut net  load side (devices whose gates leave the net)
loop_table="
main pg XM1 XM2 XM3 XM3B XML XMPCS
reg  g  XMC3
"

# The phase at 1 Hz of a loop in negative feedback lies within this many
# degrees of zero. A sign slip in the cut or the injection puts it near 180.
phase_1hz_limit=90

usage() {
    fail "usage: $0 [--loop main|reg] [--corner NAME] [--temp C] [--cload F] [--jobs N] [--run NAME] [--work DIR] [NETLIST]"
}

# OPTIONS
loops=()
cloads=()
probe_option() {
    case $1 in
        --loop) loops+=("$2") ;;
        --cload) cloads+=("$2") ;;
        *) return 1 ;;
    esac
}
parse_options "$@"
[ ${#loops[@]} -gt 0 ] || loops=(main reg)
[ ${#cloads[@]} -gt 0 ] || cloads=(1p 100p)

for cload in "${cloads[@]}"; do
    [[ $cload =~ ^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?(f|p|n|u)?$ ]] || fail "--cload takes a capacitance such as 100p, not $cload"
done
for loop in "${loops[@]}"; do
    grep -qE "^$loop " <<< "$loop_table" || fail "no loop $loop; there are main and reg"
done

# SET-UP
set_up loop_gain "$probes/loop_gain.py"
read_corners "$program"
bench_nodesets "$work/nodeset.spice"

# CUT COPIES
# The cut net's nodeset is moved to the two sides of the cut.
for loop in "${loops[@]}"; do
    read -r _ net devices <<< "$(grep -E "^$loop " <<< "$loop_table")"
    python3 "$probes/loop_gain.py" "$netlist" "$work/$loop.spice" $net $devices > "$work/$loop.cut" \
        || fail "can't cut loop $loop at $net in $netlist"
    sed -E "s/v\(xdut\.$net\)=([^ ]+)/v(drive)=\1 v(load)=\1/I" "$work/nodeset.spice" > "$work/$loop.nodeset"
done

# ONE POINT
problems() {
    grep -E '(^|[^A-Za-z])(Error|ERROR|Fatal|FATAL)\b|error:|aborted|failed!|Timestep too small|no such (command|variable|vector)|is not available|Can.t evaluate|RHS .* invalid|Undefined parameter|Unable to open|Too (few|many) parameters|non-existent node|(upper|lower) limit' "$1"
}

# Prints "ok PM GM UGF FALLS GAIN_1HZ" with - for a gain margin that the
# sweep does not reach, or "FAIL" and the reason.
judge() {
    local log=$1 status=$2
    local -A value count
    local name number line

    if [ "$status" -ne 0 ]; then
        echo "FAIL ngspice ended with status $status"
        return
    fi
    line=$(problems "$log" | head -n 1)
    if [ -n "$line" ]; then
        echo "FAIL log: $line"
        return
    fi
    while read -r name number; do
        [ -n "$name" ] || continue
        value[$name]=$number
        count[$name]=$(( ${count[$name]:-0} + 1 ))
    done < <(sed -nE 's/^[[:space:]]*([A-Za-z_][A-Za-z0-9_]*)[[:space:]]*=[[:space:]]*([^[:space:]]*).*/\1 \2/p' "$log")

    local -a expected=(vref_mv ctrl2_mv live)
    local -A wanted=()
    local index=0
    while [ $index -lt ${#expected[@]} ]; do
        name=${expected[$index]}
        wanted[$name]=1
        index=$((index + 1))
        if [ "${count[$name]:-0}" -eq 0 ]; then
            echo "FAIL printed no $name"
            return
        elif [ "${count[$name]}" -gt 1 ]; then
            echo "FAIL printed $name ${count[$name]} times"
            return
        fi
        number=${value[$name]}
        if ! [[ $number =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
            echo "FAIL printed $name = $number, which is no number"
            return
        fi
        case $name in
            live|crossed|turns)
                [[ $number =~ ^[01]$ ]] || { echo "FAIL printed $name = $number, not 0 or 1"; return; }
                [ "$number" -eq 1 ] || continue ;;
            falls)
                [[ $number =~ ^[1-9][0-9]*$ ]] || { echo "FAIL printed falls = $number, not a count above 0"; return; } ;;
        esac
        case $name in
            live) expected+=(gain_1hz_db phase_1hz_deg gain_1ghz_db crossed) ;;
            crossed) expected+=(falls ugf_hz phase_ugf_deg pm_deg turns) ;;
            turns) expected+=(f180_hz gain_180 gm_db) ;;
        esac
    done
    for name in "${!count[@]}"; do
        [ -n "${wanted[$name]:-}" ] || { echo "FAIL printed $name = ${value[$name]}, which it must not"; return; }
    done

    if [ "${value[live]}" -ne 1 ]; then
        echo "FAIL off the live operating point: vref ${value[vref_mv]} mV, ctrl2 ${value[ctrl2_mv]} mV"
    elif awk -v phase="${value[phase_1hz_deg]}" -v limit=$phase_1hz_limit 'BEGIN {exit !(phase > limit || phase < -limit)}'; then
        echo "FAIL the phase at 1 Hz is ${value[phase_1hz_deg]} deg, more than $phase_1hz_limit deg from negative feedback"
    elif [ "${value[crossed]}" -ne 1 ]; then
        echo "FAIL |T| does not fall through 1 from 1 Hz to 1 GHz: ${value[gain_1hz_db]} dB at 1 Hz, ${value[gain_1ghz_db]} dB at 1 GHz"
    else
        echo "ok ${value[pm_deg]} ${value[gm_db]:--} ${value[ugf_hz]} ${value[falls]} ${value[gain_1hz_db]}"
    fi
}

run_point() {
    local loop=$1 corner=$2 temp=$3 cload=$4
    local folder=$work/$loop/${corner}_${temp}_$cload
    rm -rf "$folder"
    mkdir -p "$folder"
    run_deck "$folder" "$deck" "$work/$loop.spice" "$work/$loop.nodeset" "$corner" "$temp" ".param cload=$cload"
    judge "$folder/run.log" $? > "$folder/row"
}

# STUDY
points=()
for loop in "${loops[@]}"; do
    for cload in "${cloads[@]}"; do
        for corner in "${corners[@]}"; do
            for temp in "${temps[@]}"; do
                points+=("$loop $corner $temp $cload")
            done
        done
    done
done
run_points

# TABLE
written_by
for loop in "${loops[@]}"; do
    echo "# loop $loop cut at $(cat "$work/$loop.cut")"
done
echo "# loop corner temp cload pm_deg gm_db ugf_hz falls gain_1hz_db"
failed=0
rows=""
for point in "${points[@]}"; do
    read -r loop corner temp cload <<< "$point"
    row=$work/$loop/${corner}_${temp}_$cload/row
    verdict=""
    rest=""
    [ -s "$row" ] && read -r verdict rest < "$row"
    if [ "$verdict" = ok ]; then
        echo "$point $rest"
        rows+="$point $rest"$'\n'
    else
        echo "$point FAIL ${rest:-no verdict}, see ${row%/row}/run.log"
        failed=$((failed + 1))
    fi
done

# LEAST MARGINS
# Over the points that gave figures; the first of equal values is kept.
groups=("${cloads[@]}")
[ ${#cloads[@]} -eq 1 ] || groups+=(all)
echo "# least loop cload figure value corner temp"
for loop in "${loops[@]}"; do
    for cload in "${groups[@]}"; do
        awk -v loop="$loop" -v cload="$cload" '
            $1 == loop && (cload == "all" || $4 == cload) {
                if (!pm_seen || $5 < pm) { pm = $5; pm_at = $2 " " $3 (cload == "all" ? " " $4 : ""); pm_seen = 1 }
                if ($6 != "-" && (!gm_seen || $6 < gm)) { gm = $6; gm_at = $2 " " $3 (cload == "all" ? " " $4 : ""); gm_seen = 1 }
            }
            END {
                printf "least %s %s pm_deg %s\n", loop, cload, pm_seen ? pm " " pm_at : "none"
                printf "least %s %s gm_db %s\n", loop, cload, gm_seen ? gm " " gm_at : "none"
            }' <<< "$rows"
    done
done

if [ $failed -gt 0 ]; then
    echo "FAIL: $failed of ${#points[@]} points gave no figures"
    exit 1
fi
echo "ok: ${#points[@]} points"
