# Sourced by a probe after it sets root, probes, program, deck and jobs, and
# defines usage and probe_option.

limits=$root/signoff/bgr.limits.toml
config=$root/signoff/bgr.toml
op_bench=$root/benches/op.sp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice

fail() { echo "$program: $*" >&2; exit 1; }

# OPTIONS
# An option that is not shared goes to probe_option NAME VALUE, which returns
# 1 for a name the probe does not take.
corners=()
temps=()
run_name=""
work=""
netlist=""

parse_options() {
    local temp
    while [ $# -gt 0 ]; do
        case $1 in
            --corner|--temp|--jobs|--run|--work)
                [ $# -ge 2 ] || usage
                case $1 in
                    --corner) corners+=("$2") ;;
                    --temp) temps+=("$2") ;;
                    --jobs) jobs=$2 ;;
                    --run) run_name=$2 ;;
                    --work) work=$2 ;;
                esac
                shift 2 ;;
            --*)
                [ $# -ge 2 ] && probe_option "$1" "$2" || usage
                shift 2 ;;
            -*) usage ;;
            *)
                [ -z "$netlist" ] || usage
                netlist=$1
                shift ;;
        esac
    done
    [ ${#temps[@]} -gt 0 ] || temps=(-40 27 100)
    netlist=${netlist:-$root/build/netlist/bgr.spice}

    [[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "--jobs takes a whole number above 0, not $jobs"
    for temp in "${temps[@]}"; do
        [[ $temp =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "--temp takes degrees C, not $temp"
    done
}

# SET-UP
# The first argument names the default work folder under build/, and the
# rest are the probe's own files.
set_up() {
    local folder=$1 tool file model
    shift
    for tool in ngspice python3; do
        command -v $tool > /dev/null || fail "no $tool on PATH"
    done
    for file in "$limits" "$config" "$op_bench" "$deck" "$@" "$probes/probe_common.py"; do
        [ -f "$file" ] || fail "no $file"
    done
    [ -d "$kit/models" ] || fail "no kit models in $kit/models"
    compgen -G "$kit/osdi/*.osdi" > /dev/null || fail "no osdi models in $kit/osdi"
    [ -f "$netlist" ] || fail "no netlist $netlist"
    netlist=$(realpath "$netlist")
    work=${work:-$root/build/$folder/$(basename "$netlist" .spice)}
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
}

# CORNERS
# Writes the models and parameters of each corner and the [spice] options
# under $work, and sets corners to every corner run. The argument begins each
# error message.
read_corners() {
    local list
    list=$(python3 "$probes/probe_common.py" corners "$1" "$limits" "$config" "$work" "$kit/models" "${corners[@]}") || exit 1
    read -r -a corners <<< "$(tr '\n' ' ' <<< "$list")"
}

# NODESETS
# The operating point bench's nodesets follow the design. A netlist that
# brings its own nodesets goes without them, because ngspice stops at a
# nodeset on a net that the netlist lacks.
bench_nodesets() {
    if grep -qi '^\.nodeset' "$netlist"; then
        : > "$1"
    else
        sed -n '/^\* PARAMETERS$/,/^\* END PARAMETERS$/p' "$op_bench" | grep -i '^\.nodeset' > "$1"
        [ -s "$1" ] || fail "no .nodeset lines in the parameter block of $op_bench"
    fi
}

# ONE RUN
# Arguments: folder, deck, netlist to include, nodeset file, corner and
# temperature, then any lines to add before .end. Returns the ngspice status.
run_deck() {
    local folder=$1 source=$2 include=$3 nodeset=$4 corner=$5 temp=$6 line
    shift 6
    {
        head -n 1 "$source"
        cat "$work/corners/$corner.lib"
        echo ".temp $temp"
        cat "$work/options.spice"
        echo ".include $include"
        tail -n +2 "$source" | grep -vi '^\.end[[:space:]]*$'
        cat "$nodeset"
        cat "$work/corners/$corner.params"
        for line in "$@"; do
            echo "$line"
        done
        echo ".end"
    } > "$folder/run.sp"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
}

# WORKERS
# Calls run_point with the words of each entry of points, at most jobs at a time.
run_points() {
    local point
    for point in "${points[@]}"; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
        run_point $point &
    done
    wait
}

written_by() {
    echo "# Written by doc/probes/$program on ${netlist#"$root"/}${run_name:+, run \"$run_name\"}."
}
