#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
restart=$root/tests/benches/restart.sh
cases=$root/tests/cases
deck=$cases/bench_restart.sp
work=$root/build/benchwork/tests/restart_test

fail() { echo "$*" >&2; exit 1; }

# DECK VARIANTS
# They are made from the deck itself, so that they follow it.
mkdir -p "$work" || fail "can't make $work"
echo_line='echo "settle_us = $&settle_us"'
grep -qF "$echo_line" "$deck" || fail "no settle_us line in $deck"
awk -v line="$echo_line" '{print} index($0, line) {print}' "$deck" > "$work/bench_restart_twice.sp"
awk '{sub(/= \$&settle_us"$/, "= settle_us\"")} {print}' "$deck" > "$work/bench_restart_name.sp"
[ "$(grep -cF "$echo_line" "$work/bench_restart_twice.sp")" -eq 2 ] || fail "$work/bench_restart_twice.sp was not made"
grep -qF 'echo "settle_us = settle_us"' "$work/bench_restart_name.sp" || fail "$work/bench_restart_name.sp was not made"

# ONE CASE
# Every corner must give the line of the expected verdict, and a settle_us
# that it prints must lie in the band.
passed=0
failed=0
check() {
    local label=$1 verdict=$2 band=$3
    shift 3
    local output status pattern lines value errors=()
    output=$("$restart" "$@" 2>&1)
    status=$?
    case $verdict in
        ok)      pattern='^ok    restart [a-z]+: settle_us = [^ ]+$' ;;
        over)    pattern='^FAIL  restart [a-z]+: settle_us = [^ ]+, over 50 us$' ;;
        none)    pattern='^FAIL  restart [a-z]+: no settle_us$' ;;
        twice)   pattern='^FAIL  restart [a-z]+: settle_us printed 2 times$' ;;
        garbled) pattern='^FAIL  restart [a-z]+: settle_us = .*, which is no number$' ;;
        missing) pattern='^no ' ;;
        *)       fail "unknown verdict $verdict" ;;
    esac

    if [ "$verdict" = ok ]; then
        [ "$status" -eq 0 ] || errors+=("exit status $status, not 0")
        grep -qx '3 passed, 0 failed' <<< "$output" || errors+=("no '3 passed, 0 failed'")
    else
        [ "$status" -ne 0 ] || errors+=("exit status 0")
    fi
    if [ "$verdict" = missing ]; then
        [ "$(wc -l <<< "$output")" -eq 1 ] || errors+=("more than one line")
        lines=$(grep -cE "$pattern" <<< "$output")
        [ "$lines" -eq 1 ] || errors+=("no line '$pattern'")
    else
        for corner in tt slow fast; do
            lines=$(grep -E "$pattern" <<< "$output" | grep -c "^[a-zA-Z]* *restart $corner:")
            [ "$lines" -eq 1 ] || errors+=("$corner: $lines lines '$pattern'")
        done
        [ "$verdict" = ok ] || grep -qx '0 passed, 3 failed' <<< "$output" || errors+=("no '0 passed, 3 failed'")
    fi
    if [ "$band" != - ]; then
        while read -r value; do
            awk -v value="$value" -v low="${band%%:*}" -v high="${band##*:}" \
                'BEGIN {exit !(value ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && value >= low && value <= high)}' \
                || errors+=("settle_us = $value, outside $band")
        done < <(sed -nE 's/^[a-zA-Z]+ +restart [a-z]+: settle_us = ([^ ,]+).*/\1/p' <<< "$output")
    fi

    if [ ${#errors[@]} -eq 0 ]; then
        echo "ok    $label: $(sed -nE 's/^(ok|FAIL) +restart //p; s/^(no .*)/\1/p' <<< "$output" | paste -sd ';' | sed 's/;/; /g')"
        passed=$((passed + 1))
    else
        for error in "${errors[@]}"; do
            echo "FAIL  $label: $error"
        done
        sed 's/^/      /' <<< "$output"
        failed=$((failed + 1))
    fi
}

# CASES
# The bands are set around run "restart cases 2026-12-23", in which
# bench_restart_under.spice settled at 49.7504 to 49.7505 us and
# bench_restart_over.spice at 50.6723 to 50.6724 us over tt, slow and fast.
# The block's own netlist is left out, because make test runs restart.sh on
# it already.
check under   ok      49.5:49.9 "$cases/bench_restart_under.spice"
check over    over    50.4:50.8 "$cases/bench_restart_over.spice"
check dead    none    -    "$cases/bench_dead.spice"
check twice   twice   -    "$cases/bench_restart_under.spice" "$work/bench_restart_twice.sp"
check name    garbled -    "$cases/bench_restart_under.spice" "$work/bench_restart_name.sp"
check netlist missing -    "$work/none.spice"
check deck    missing -    "$cases/bench_restart_under.spice" "$work/none.sp"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
