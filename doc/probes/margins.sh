#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
probes=$root/doc/probes
deck=${MARGINS_DECK:-$probes/margins.sp}
limits=$root/signoff/bgr.limits.toml
config=$root/signoff/bgr.toml
op_bench=$root/benches/op.sp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice

# SIGNAL PATH
# Start-up and self-bias devices are switches or loads and are left out.
signal_path="
XM1 XM2 XM3 XM3B XML XMPCS
XMC1 XMC2 XMC3 XMLC
XMB XMN1 XMN1C XMN2 XMN2C
XMPC XMPCN XMNPC
XMA1 XMA2 XMA3 XMA4 XMA5 XMA6 XMA7 XMA8 XMA5C XMA6C XMA7C XMA8C XMAT
"

fail() { echo "margins.sh: $*" >&2; exit 1; }

usage() {
    fail "usage: $0 [--device NAME] [--corner NAME] [--temp C] [--jobs N] [--run NAME] [--work DIR] [NETLIST]"
}

# OPTIONS
devices=()
corners=()
temps=()
jobs=2
run_name=""
work=""
netlist=""
while [ $# -gt 0 ]; do
    case $1 in
        --device|--corner|--temp|--jobs|--run|--work)
            [ $# -ge 2 ] || usage
            case $1 in
                --device) devices+=("$2") ;;
                --corner) corners+=("$2") ;;
                --temp) temps+=("$2") ;;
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
[ ${#devices[@]} -gt 0 ] || read -r -a devices <<< "$(tr '\n' ' ' <<< "$signal_path")"
[ ${#temps[@]} -gt 0 ] || temps=(-40 27 100)
netlist=${netlist:-$root/build/netlist/bgr.spice}

[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "--jobs takes a whole number above 0, not $jobs"
for temp in "${temps[@]}"; do
    [[ $temp =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "--temp takes degrees C, not $temp"
done
for device in "${devices[@]}"; do
    [[ $device =~ ^[A-Za-z][A-Za-z0-9_]*$ ]] || fail "--device takes an instance name, not $device"
done

# SET-UP
for tool in ngspice python3; do
    command -v $tool > /dev/null || fail "no $tool on PATH"
done
for file in "$limits" "$config" "$op_bench" "$deck" "$probes/margins.py"; do
    [ -f "$file" ] || fail "no $file"
done
[ -d "$kit/models" ] || fail "no kit models in $kit/models"
compgen -G "$kit/osdi/*.osdi" > /dev/null || fail "no osdi models in $kit/osdi"
[ -f "$netlist" ] || fail "no netlist $netlist"
netlist=$(realpath "$netlist")
work=${work:-$root/build/margins/$(basename "$netlist" .spice)}
mkdir -p "$work/corners" || fail "can't make $work"
work=$(realpath "$work")
rm -rf "$work/points"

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
corner_list=$(python3 "$probes/margins.py" corners "$limits" "$config" "$work" "$kit/models" "${corners[@]}") || exit 1
read -r -a corners <<< "$(tr '\n' ' ' <<< "$corner_list")"

# DEVICES AND NODESETS
# A netlist that brings its own nodesets goes without those of the operating
# point bench, because ngspice stops at a nodeset on a net that it lacks.
python3 "$probes/margins.py" devices "$netlist" "$deck" "$work" "${devices[@]}" || exit 1
if grep -qi '^\.nodeset' "$netlist"; then
    : > "$work/nodeset.spice"
else
    sed -n '/^\* PARAMETERS$/,/^\* END PARAMETERS$/p' "$op_bench" | grep -i '^\.nodeset' > "$work/nodeset.spice"
    [ -s "$work/nodeset.spice" ] || fail "no .nodeset lines in the parameter block of $op_bench"
fi

# ONE POINT
run_point() {
    local corner=$1 temp=$2
    local folder=$work/points/${corner}_$temp
    mkdir -p "$folder"
    {
        head -n 1 "$work/deck.sp"
        cat "$work/corners/$corner.lib"
        echo ".temp $temp"
        cat "$work/options.spice"
        echo ".include $netlist"
        tail -n +2 "$work/deck.sp" | grep -vi '^\.end[[:space:]]*$'
        cat "$work/nodeset.spice"
        cat "$work/corners/$corner.params"
        echo ".end"
    } > "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
    python3 "$probes/margins.py" judge "$folder/run.log" $? "$work/devices" > "$folder/row" 2>&1
}

# STUDY
points=()
for corner in "${corners[@]}"; do
    for temp in "${temps[@]}"; do
        points+=("$corner $temp")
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
echo "# Written by doc/probes/margins.sh on ${netlist#"$root"/}${run_name:+, run \"$run_name\"}."
echo "# margin is vds - vdss of the PSP model at the operating point, diode marks drain on gate"
table=()
for point in "${points[@]}"; do
    read -r corner temp <<< "$point"
    table+=("$corner" "$temp" "$work/points/${corner}_$temp")
done
python3 "$probes/margins.py" table "$work/devices" "${table[@]}"
