#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
script=$root/doc/probes/margins.sh
deck=$root/doc/probes/margins.sp
work=$root/build/probes/margins_tests
study_options=(--corner tt)
[ -f "$root/tests/probes/common.sh" ] || { echo "no $root/tests/probes/common.sh" >&2; exit 1; }
source "$root/tests/probes/common.sh"

# HELPERS
# corner temp device, then the whole rest of its row
expect_row() {
    local point="$1 $2 $3" rest=$4
    local row
    row=$(awk -v point="$point" '$1 " " $2 " " $3 == point' <<< "$output")
    [ "$row" = "$point $rest" ] || errors+=("row of $point is \"$row\", not \"$point $rest\"")
}

# The least lines in the order given, each with its whole rest.
expect_least() {
    local wanted=("$@") found=()
    mapfile -t found < <(grep '^least ' <<< "$output")
    [ "${found[*]}" = "${wanted[*]}" ] || errors+=("least lines are \"${found[*]}\", not \"${wanted[*]}\"")
}

edge=(--temp 27 --device XMA1 --device XMA2 --device XM1 --device XMA7C "$cases/margin_edge.spice")

# EDGE OF SATURATION
# XMA1 sits 0.5 mV under its vdss and XMA2 0.5 mV over it. The pmos prints
# its vsd, and the diode is marked.
study edge "${edge[@]}"
expect_status 0
expect_row tt 27 XMA1 "322.2 322.7 -0.5 lin -"
expect_row tt 27 XMA2 "323.2 322.7 0.5 sat -"
expect_row tt 27 XM1 "400.0 237.9 162.1 sat -"
expect_row tt 27 XMA7C "364.6 173.3 191.3 sat diode"
expect_text "below vdss at some point: XMA1"
finish

# LEAST MARGINS
# Over points, the least falls at the last temperature run in one case and
# at the first in the other.
study least_hot --temp -40 --temp 100 --device XMN2 "$cases/margin_least_hot.spice"
expect_status 0
expect_row tt -40 XMN2 "450.0 281.7 168.3 sat -"
expect_row tt 100 XMN2 "450.0 373.0 77.0 sat -"
expect_least "least XMN2 77.0 tt 100 sat -"
expect_text "below vdss at some point: none"
finish

study least_cold --temp -40 --temp 100 --device XMN2 "$cases/margin_least_cold.spice"
expect_status 0
expect_row tt -40 XMN2 "316.0 281.7 34.3 sat -"
expect_row tt 100 XMN2 "596.0 373.0 223.0 sat -"
expect_least "least XMN2 34.3 tt -40 sat -"
finish

# Over devices, the least lines go from the least margin up, whichever order
# the list gives.
study order_forward --temp 27 --device XMA1 --device XMA2 "$cases/margin_edge.spice"
expect_status 0
expect_least "least XMA1 -0.5 tt 27 lin -" "least XMA2 0.5 tt 27 sat -"
finish

study order_reverse --temp 27 --device XMA2 --device XMA1 "$cases/margin_edge.spice"
expect_status 0
expect_least "least XMA1 -0.5 tt 27 lin -" "least XMA2 0.5 tt 27 sat -"
finish

# A device in a cell below bgr is probed by its path through the instance.
study in_cell --temp 27 --device XMN2 --device XMC3 "$cases/margin_in_cell.spice"
expect_status 0
expect_row tt 27 XMC3 "750.0 237.9 512.1 sat -"
grep -qF '@n.xdut.xcas.xmc3.nsg13_lv_pmos[vds]' "$work/in_cell/deck.sp" || errors+=("the deck does not probe xcas.xmc3")
finish

# LIVE OPERATING POINT
# Each limit just inside and just past.
for case in live_low_in live_high_in; do
    study $case --temp 27 --device XMN2 "$cases/margin_$case.spice"
    expect_status 0
    expect_row tt 27 XMN2 "450.0 322.7 127.3 sat -"
    finish
done

for case in vref_low_out vref_high_out ctrl2_out; do
    study $case --temp 27 --device XMN2 "$cases/margin_$case.spice"
    expect_status 1
    expect_text "tt 27 FAIL off the live operating point"
    finish
done

# FAULTS
study absent --temp 27 --device XMN2 "$cases/margin_absent.spice"
expect_status 1
expect_text "no netlist"
finish

study no_device --temp 27 --device XMN2 --device XMC3 "$cases/margin_no_device.spice"
expect_status 1
expect_text "no XMC3 in .subckt bgr"
finish

study cell_twice --temp 27 --device XMN2 --device XMC3 "$cases/margin_cell_twice.spice"
expect_status 1
expect_text "XMC3 is there twice"
finish

study not_mos --temp 27 --device XMN2 --device XMC3 "$cases/margin_not_mos.spice"
expect_status 1
expect_text "XMC3 is no sg13_lv or sg13_hv MOS"
finish

# The default list is the signal path of the block, and the case holds only
# four of its devices.
study default_list --temp 27 "$cases/margin_edge.spice"
expect_status 1
expect_text "no XM2 XM3 XM3B XML XMPCS XMC1 XMC2 XMC3 XMLC XMB XMN1 XMN1C XMN2 XMN2C XMPC XMPCN XMNPC XMA3 XMA4 XMA5 XMA6 XMA7 XMA8 XMA5C XMA6C XMA8C XMAT in .subckt bgr"
finish

study crash --temp 27 --device XMN2 "$cases/margin_crash.spice"
expect_status 1
expect_text "tt 27 FAIL ngspice ended with status 1"
finish

# A garbled, a short and a missing margin line, from copies of the deck with
# one line changed or taken out. Without its echo line the device block
# names no device, so the deck itself is refused before any run.
sed 's/^\( *echo "margin NAME \$&vds \)\$&vdss"/\10.1O"/' "$deck" > "$work/decks/garbled.sp"
sed 's/^\( *echo "margin NAME \$&vds\) \$&vdss"/\1"/' "$deck" > "$work/decks/short.sp"
sed 's/^\( *echo "\)margin NAME /\1margins NAME /' "$deck" > "$work/decks/renamed.sp"
sed '/^ *echo "margin NAME /d' "$deck" > "$work/decks/silent.sp"
check_copies garbled short renamed silent
MARGINS_DECK=$work/decks/garbled.sp study_failure garbled "tt 27 FAIL printed vdss = 0.1O for XMA1, which is no number" "${edge[@]}"
MARGINS_DECK=$work/decks/short.sp study_failure short "tt 27 FAIL printed no vdss for XMA1" "${edge[@]}"
MARGINS_DECK=$work/decks/renamed.sp study_failure renamed "tt 27 FAIL printed no margin line for XMA1" "${edge[@]}"
MARGINS_DECK=$work/decks/silent.sp study_failure silent "silent.sp has no device block with NAME and INSTANCE" "${edge[@]}"

# SET-UP FAULTS
setup_faults --temp 27 --device XMN2 "$cases/margin_live_low_in.spice"
summary
