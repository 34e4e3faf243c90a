#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
probes=$root/doc/probes
deck=${LOOP_DECK:-$probes/loop_gain.sp}
limits=$root/signoff/bgr.limits.toml
config=$root/signoff/bgr.toml
op_bench=$root/benches/op.sp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice

# LOOPS
# loop  cut net  load side (devices whose gates leave the net)
loop_table="
main pg XM1 XM2 XM3 XM3B XML XMPCS
reg  g  XMC3
"

# The phase at 1 Hz of a loop in negative feedback lies within this many
# degrees of zero. A sign slip in the cut or the injection puts it near 180.
phase_1hz_limit=90

fail() { echo "loop_gain.sh: $*" >&2; exit 1; }

usage() {
    fail "usage: $0 [--loop main|reg] [--corner NAME] [--temp C] [--cload F] [--jobs N] [--run NAME] [--work DIR] [NETLIST]"
}

# OPTIONS
loops=()
corners=()
temps=()
cloads=()
jobs=3
run_name=""
work=""
netlist=""
while [ $# -gt 0 ]; do
    case $1 in
        --loop|--corner|--temp|--cload|--jobs|--run|--work)
            [ $# -ge 2 ] || usage
            case $1 in
                --loop) loops+=("$2") ;;
                --corner) corners+=("$2") ;;
                --temp) temps+=("$2") ;;
                --cload) cloads+=("$2") ;;
                --jobs) jobs=$2 ;;
                --run) run_name=$2 ;;
                --work) work=$2 ;;
            esac
            shift 2 ;;
        -*) usage ;;
        *)
            [ -z "$netlist" ] || usage
            netlist=$1
            shift ;;
    esac
done
[ ${#loops[@]} -gt 0 ] || loops=(main reg)
[ ${#temps[@]} -gt 0 ] || temps=(-40 27 100)
[ ${#cloads[@]} -gt 0 ] || cloads=(1p 100p)
netlist=${netlist:-$root/build/netlist/bgr.spice}

[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "--jobs takes a whole number above 0, not $jobs"
for temp in "${temps[@]}"; do
    [[ $temp =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "--temp takes degrees C, not $temp"
done
for cload in "${cloads[@]}"; do
    [[ $cload =~ ^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?(f|p|n|u)?$ ]] || fail "--cload takes a capacitance such as 100p, not $cload"
done
for loop in "${loops[@]}"; do
    grep -qE "^$loop " <<< "$loop_table" || fail "no loop $loop; there are main and reg"
done

# SET-UP
for tool in ngspice python3; do
    command -v $tool > /dev/null || fail "no $tool on PATH"
done
for file in "$limits" "$config" "$op_bench" "$deck" "$probes/loop_gain.py"; do
    [ -f "$file" ] || fail "no $file"
done
[ -d "$kit/models" ] || fail "no kit models in $kit/models"
compgen -G "$kit/osdi/*.osdi" > /dev/null || fail "no osdi models in $kit/osdi"
[ -f "$netlist" ] || fail "no netlist $netlist"
netlist=$(realpath "$netlist")
work=${work:-$root/build/loop_gain/$(basename "$netlist" .spice)}
mkdir -p "$work/corners" || fail "can't make $work"
work=$(realpath "$work")

# Same start-up file as signoff writes: one thread, every osdi model of the kit.
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    for model in "$kit"/osdi/*.osdi; do
        echo "osdi '$model'"
    done
} > "$work/.spiceinit"
export SPICE_USERINIT_DIR=$work

# CORNERS
# Models and .params of every corner from the limits file, in its order, and
# the [spice] options of the sign-off configuration.
corner_list=$(python3 - "$limits" "$config" "$work" "$kit/models" "${corners[@]}" <<'PYTHON'
import sys, tomllib
limits, config, work, models, *wanted = sys.argv[1:]
try:
    found = tomllib.load(open(limits, "rb")).get("corner", [])
    options = tomllib.load(open(config, "rb")).get("spice", {}).get("options", "")
except (OSError, tomllib.TOMLDecodeError) as error:
    sys.exit(f"loop_gain.sh: can't read the corners: {error}")
corners = {corner["name"]: corner for corner in found}
if not corners:
    sys.exit(f"loop_gain.sh: no [[corner]] in {limits}")
for name in wanted:
    if name not in corners:
        sys.exit(f"loop_gain.sh: no corner {name} in {limits}; there are {', '.join(corners)}")
for name in wanted or corners:
    corner = corners[name]
    with open(f"{work}/corners/{name}.lib", "w") as lib:
        lib.write(f".lib {models}/cornerMOSlv.lib mos_{corner['process']}\n")
        for part, file in (("res", "RES"), ("cap", "CAP"), ("hbt", "HBT")):
            lib.write(f".lib {models}/corner{file}.lib {part}_{corner[part]}\n")
    with open(f"{work}/corners/{name}.params", "w") as params:
        params.write(f".param vdd={corner['vdd']}\n")
        for key, value in corner.get("params", {}).items():
            params.write(f".param {key}={value}\n")
    print(name)
with open(f"{work}/options.spice", "w") as file:
    file.write(f".options {options}\n" if options else "")
PYTHON
) || exit 1
read -r -a corners <<< "$(tr '\n' ' ' <<< "$corner_list")"

# CUT COPIES
# The operating point bench's nodesets follow the design, and the cut net's
# own line is moved to the two sides of the cut. A netlist that brings its own
# nodesets goes without them, because ngspice stops at a nodeset expression on
# a net that the netlist lacks.
for loop in "${loops[@]}"; do
    read -r _ net devices <<< "$(grep -E "^$loop " <<< "$loop_table")"
    python3 "$probes/loop_gain.py" "$netlist" "$work/$loop.spice" $net $devices > "$work/$loop.cut" \
        || fail "can't cut loop $loop at $net in $netlist"
    if grep -qi '^\.nodeset' "$netlist"; then
        : > "$work/$loop.nodeset"
    else
        sed -n '/^\* PARAMETERS$/,/^\* END PARAMETERS$/p' "$op_bench" | grep -i '^\.nodeset' \
            | sed -E "s/v\(xdut\.$net\)=([^ ]+)/v(drive)=\1 v(load)=\1/I" > "$work/$loop.nodeset"
    fi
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
    {
        head -n 1 "$deck"
        cat "$work/corners/$corner.lib"
        echo ".temp $temp"
        cat "$work/options.spice"
        echo ".include $work/$loop.spice"
        tail -n +2 "$deck" | grep -vi '^\.end[[:space:]]*$'
        cat "$work/$loop.nodeset"
        cat "$work/corners/$corner.params"
        echo ".param cload=$cload"
        echo ".end"
    } > "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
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
for point in "${points[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
        wait -n
    done
    run_point $point &
done
wait

# TABLE
echo "# Written by doc/probes/loop_gain.sh on ${netlist#"$root"/}${run_name:+, run \"$run_name\"}."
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
