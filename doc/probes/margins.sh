#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
probes=$root/doc/probes
program=margins.sh
deck=${MARGINS_DECK:-$probes/margins.sp}
jobs=2
[ -f "$probes/probe_common.sh" ] || { echo "$program: no $probes/probe_common.sh" >&2; exit 1; }
source "$probes/probe_common.sh"

# SIGNAL PATH
# Start-up and self-bias devices are switches or loads and are left out.
signal_path="
XM1 XM2 XM3 XM3B XML XMPCS
XMC1 XMC2 XMC3 XMLC
XMB XMN1 XMN1C XMN2 XMN2C
XMPC XMPCN XMNPC
XMA1 XMA2 XMA3 XMA4 XMA5 XMA6 XMA7 XMA8 XMA5C XMA6C XMA7C XMA8C XMAT
"

usage() {
    fail "usage: $0 [--device NAME] [--corner NAME] [--temp C] [--jobs N] [--run NAME] [--work DIR] [NETLIST]"
}

# OPTIONS
devices=()
probe_option() {
    case $1 in
        --device) devices+=("$2") ;;
        *) return 1 ;;
    esac
}
parse_options "$@"
[ ${#devices[@]} -gt 0 ] || read -r -a devices <<< "$(tr '\n' ' ' <<< "$signal_path")"

for device in "${devices[@]}"; do
    [[ $device =~ ^[A-Za-z][A-Za-z0-9_]*$ ]] || fail "--device takes an instance name, not $device"
done

# SET-UP
set_up margins "$probes/margins.py"
rm -rf "$work/points"

# Corner errors begin with margins.py, not margins.sh.
read_corners margins.py

# DEVICES AND NODESETS
python3 "$probes/margins.py" devices "$netlist" "$deck" "$work" "${devices[@]}" || exit 1
bench_nodesets "$work/nodeset.spice"

# ONE POINT
run_point() {
    local corner=$1 temp=$2
    local folder=$work/points/${corner}_$temp
    mkdir -p "$folder"
    run_deck "$folder" "$work/deck.sp" "$netlist" "$work/nodeset.spice" "$corner" "$temp"
    python3 "$probes/margins.py" judge "$folder/run.log" $? "$work/devices" > "$folder/row" 2>&1
}

# STUDY
points=()
for corner in "${corners[@]}"; do
    for temp in "${temps[@]}"; do
        points+=("$corner $temp")
    done
done
run_points

# TABLE
written_by
echo "# margin is vds - vdss of the PSP model at the operating point, diode marks drain on gate"
table=()
for point in "${points[@]}"; do
    read -r corner temp <<< "$point"
    table+=("$corner" "$temp" "$work/points/${corner}_$temp")
done
python3 "$probes/margins.py" table "$work/devices" "${table[@]}"
