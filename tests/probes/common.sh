# Sourced by a probe test after it sets root, script, deck, work and
# study_options.

cases=$root/tests/cases
passed=0
failed=0

fail() { echo "$*" >&2; exit 1; }

[ -x "$script" ] || fail "no $script"
[ -f "$deck" ] || fail "no $deck"
rm -rf "$work"
mkdir -p "$work/decks" "$work/bin" || fail "can't make $work"

# HELPERS
# Each case runs the script once, then checks its status and output.
run() {
    local name=$1
    shift
    label=$name
    errors=()
    output=$("$@" 2>&1)
    status=$?
    printf '%s\n' "$output" > "$work/$name.out"
}

study() {
    local name=$1
    shift
    run "$name" "$script" "${study_options[@]}" --work "$work/$name" "$@"
}

expect_status() {
    [ "$status" -eq "$1" ] || errors+=("ended with status $status, not $1")
}

expect_text() {
    grep -qF -- "$1" <<< "$output" || errors+=("did not say \"$1\"")
}

finish() {
    if [ ${#errors[@]} -eq 0 ]; then
        echo "ok    $label"
        passed=$((passed + 1))
    else
        for error in "${errors[@]}"; do
            echo "FAIL  $label: $error"
        done
        echo "      see $work/$label.out"
        failed=$((failed + 1))
    fi
}

# name, text, then the options and netlist of a case that must fail saying text
study_failure() {
    local name=$1 text=$2
    shift 2
    study "$name" "$@"
    expect_status 1
    expect_text "$text"
    finish
}

# DECK COPIES
# Every copy in decks/ must differ from the deck in one line.
check_copies() {
    local name
    for name in "$@"; do
        [ "$(diff "$deck" "$work/decks/$name.sp" | grep -c '^<')" -eq 1 ] || fail "the $name deck does not differ from $deck in one line"
    done
}

# SET-UP FAULTS
# A corner that the limits file lacks, no kit and no ngspice, each run with
# the given options and netlist.
setup_faults() {
    local tool
    study_failure corner "no corner nocorner" --corner nocorner "$@"
    PDK_ROOT=$work/nokit study_failure kit "no kit models" "$@"

    # Only what the script needs before it looks for ngspice.
    for tool in bash dirname grep python3; do
        ln -sf "$(command -v $tool)" "$work/bin/$tool"
    done
    PATH=$work/bin study no_ngspice "$@"
    expect_status 1
    expect_text "no ngspice on PATH"
    finish
}

summary() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
}
