#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
script=$root/doc/probes/loop_gain.sh
deck=$root/doc/probes/loop_gain.sp
work=$root/build/probes/tests
study_options=(--corner tt --cload 1p)
[ -f "$root/tests/probes/common.sh" ] || { echo "no $root/tests/probes/common.sh" >&2; exit 1; }
source "$root/tests/probes/common.sh"

# HELPERS
column() {
    case $1 in
        pm_deg) echo 5 ;;
        gm_db) echo 6 ;;
        ugf_hz) echo 7 ;;
        falls) echo 8 ;;
        gain_1hz_db) echo 9 ;;
        *) fail "no column $1" ;;
    esac
}

# loop corner temp cload figure low high, or figure - for a figure printed as -
expect_value() {
    local loop=$1 corner=$2 temp=$3 cload=$4 figure=$5 low=$6 high=${7:-}
    local value
    value=$(awk -v point="$loop $corner $temp $cload" -v field="$(column "$figure")" \
        '$1 " " $2 " " $3 " " $4 == point && $5 != "FAIL" {print $field}' <<< "$output")
    if [ -z "$value" ]; then
        errors+=("no row for $loop $corner $temp $cload")
    elif [ "$low" = - ]; then
        [ "$value" = - ] || errors+=("$figure of $loop $corner $temp $cload is $value, not -")
    elif ! awk -v value="$value" -v low="$low" -v high="$high" 'BEGIN {exit !(value + 0 >= low && value + 0 <= high)}'; then
        errors+=("$figure of $loop $corner $temp $cload is $value, outside $low to $high")
    fi
}

# loop cload figure corner temp: the least line names that point, gives its
# figure, and every other point of the loop and load has a greater one.
expect_least() {
    local loop=$1 cload=$2 figure=$3 corner=$4 temp=$5
    local value at_corner at_temp
    read -r _ _ _ _ value at_corner at_temp < <(awk -v loop="$loop" -v cload="$cload" -v figure="$figure" \
        '$1 == "least" && $2 == loop && $3 == cload && $4 == figure' <<< "$output")
    if [ "${at_corner:-} ${at_temp:-}" != "$corner $temp" ]; then
        errors+=("least $figure of $loop at $cload is at ${at_corner:-nowhere} ${at_temp:-}, not $corner $temp")
        return
    fi
    awk -v loop="$loop" -v cload="$cload" -v point="$corner $temp" -v value="$value" -v field="$(column "$figure")" '
        $1 == loop && $4 == cload && $5 != "FAIL" {
            if ($2 " " $3 == point) own = $field
            else if ($field + 0 <= value + 0) lower = 1
            rows++
        }
        END {exit !(rows >= 2 && own != "" && own + 0 == value + 0 && !lower)}' <<< "$output" \
        || errors+=("least $figure of $loop at $cload is $value, not below every other point")
}

# CLOSED-FORM RESULT
# The case file works out PM 90.573 deg at 99.97 kHz and T0 = 50.
expect_two_pole() {
    for loop in main reg; do
        expect_value $loop tt 27 1p pm_deg 89.573 91.573
        expect_value $loop tt 27 1p ugf_hz 98970 100970
        expect_value $loop tt 27 1p gain_1hz_db 33.88 34.08
        expect_value $loop tt 27 1p gm_db -
        expect_value $loop tt 27 1p falls 1 1
    done
}

study two_pole --loop main --loop reg --temp 27 "$cases/loop_two_pole.spice"
expect_status 0
expect_two_pole
finish

# The same loops with their load sides in a cell that bgr places once.
study cells --loop main --loop reg --temp 27 "$cases/loop_cells.spice"
expect_status 0
expect_two_pole
expect_text "loop reg cut at g: driver side xmirror.r1b gdrive2 c1b; load side xmirror.XMC3"
finish

# The last of two falls through 1 sets PM and the unity-gain frequency.
study two_falls --loop reg --temp 27 "$cases/loop_two_falls.spice"
expect_status 0
expect_value reg tt 27 1p falls 2 2
expect_value reg tt 27 1p pm_deg -44.49 -42.49
expect_value reg tt 27 1p ugf_hz 3.265e6 3.331e6
finish

# LEAST MARGINS
# The least margins fall at the last temperature run in one case and at the
# first in the other.
study least_hot --loop reg --temp -40 --temp 100 "$cases/loop_least_hot.spice"
expect_status 0
expect_value reg tt -40 1p pm_deg 70.53 72.53
expect_value reg tt 100 1p pm_deg 48.60 50.60
expect_least reg 1p pm_deg tt 100
expect_least reg 1p gm_db tt 100
finish

study least_cold --loop reg --temp -40 --temp 100 "$cases/loop_least_cold.spice"
expect_status 0
expect_value reg tt -40 1p pm_deg 49.41 51.41
expect_value reg tt 100 1p pm_deg 71.50 73.50
expect_least reg 1p pm_deg tt -40
expect_least reg 1p gm_db tt -40
finish

# LIMITS
# Each limit just past and, where the case can stay live, just inside.
for case in live_high_in live_low_in; do
    study $case --loop reg --temp 27 "$cases/loop_$case.spice"
    expect_status 0
    expect_value reg tt 27 1p pm_deg 89 91
    finish
done

for case in vref_high_out vref_low_out ctrl2_out; do
    study $case --loop reg --temp 27 "$cases/loop_$case.spice"
    expect_status 1
    expect_text "FAIL off the live operating point"
    finish
done

study phase_in --loop reg --temp 27 "$cases/loop_phase_in.spice"
expect_status 0
expect_value reg tt 27 1p pm_deg 0 1
finish

study phase_out --loop reg --temp 27 "$cases/loop_phase_out.spice"
expect_status 1
expect_text "FAIL the phase at 1 Hz is -90.4"
finish

study top_in --loop reg --temp 27 "$cases/loop_top_in.spice"
expect_status 0
expect_value reg tt 27 1p ugf_hz 0.980e9 1.0e9
finish

study top_out --loop reg --temp 27 "$cases/loop_top_out.spice"
expect_status 1
expect_text "FAIL |T| does not fall through 1"
finish

# FAULTS
study low_gain --loop reg --temp 27 "$cases/loop_low_gain.spice"
expect_status 1
expect_text "FAIL |T| does not fall through 1"
finish

study absent --loop reg --temp 27 "$cases/loop_absent.spice"
expect_status 1
expect_text "no netlist"
finish

study no_net --loop reg --temp 27 "$cases/loop_no_net.spice"
expect_status 1
expect_text "XMC3 has no g on its second node"
finish

study no_device --loop main --temp 27 "$cases/loop_no_device.spice"
expect_status 1
expect_text "no XMPCS in .subckt bgr"
finish

study extra_gate --loop reg --temp 27 "$cases/loop_extra_gate.spice"
expect_status 1
expect_text "the gate of XMX is on g"
finish

study cell_gate --loop reg --temp 27 "$cases/loop_cell_gate.spice"
expect_status 1
expect_text "the gate of xmirror.XMX is on g"
finish

study cell_twice --loop reg --temp 27 "$cases/loop_cell_twice.spice"
expect_status 1
expect_text "XMC3 is there twice"
finish

study cell_deep --loop reg --temp 27 "$cases/loop_cell_deep.spice"
expect_status 1
expect_text "xmirror.xcascode.XMC3 sits two cells below bgr"
finish

study crash --loop reg --temp 27 "$cases/loop_crash.spice"
expect_status 1
expect_text "reg tt 27 1p FAIL"
finish

# A garbled and a missing figure, from copies of the deck with one line changed.
sed 's/^\( *echo "pm_deg = \)\$&pm_deg"/\16O.1"/' "$deck" > "$work/decks/garbled.sp"
sed '/^ *echo "pm_deg = /d' "$deck" > "$work/decks/short.sp"
check_copies garbled short
LOOP_DECK=$work/decks/garbled.sp study_failure garbled "FAIL printed pm_deg = 6O.1, which is no number" \
    --loop reg --temp 27 "$cases/loop_two_pole.spice"
LOOP_DECK=$work/decks/short.sp study_failure short "FAIL printed no pm_deg" --loop reg --temp 27 "$cases/loop_two_pole.spice"

# SET-UP FAULTS
setup_faults --loop reg --temp 27 "$cases/loop_two_pole.spice"
summary
