#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=${1:-$root/build/netlist/bgr.spice}
work=$root/build/crossings
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$work"
{
    echo "set num_threads=1"
    for model in "${PDK_ROOT:-/opt/pdk}"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi '$model'"; done
} > "$work/.spiceinit"
export SPICE_USERINIT_DIR=$work

run() {
    local mos=$1 res=$2 hbt=$3 vdd=$4 temp=$5
    local name=${mos}_${res}_${hbt}_${vdd}_${temp}
    {
        head -n 1 "$root/benches/op.sp"
        echo ".lib $models/cornerMOSlv.lib mos_$mos"
        echo ".lib $models/cornerRES.lib res_$res"
        echo ".lib $models/cornerCAP.lib cap_typ"
        echo ".lib $models/cornerHBT.lib hbt_$hbt"
        echo ".temp $temp"
        echo ".options method=gear reltol=1e-4 rshunt=1e12"
        echo ".include $netlist"
        tail -n +2 "$root/benches/op.sp" | grep -vi '^\.end[[:space:]]*$'
        echo ".param vdd=$vdd"
        echo ".end"
    } > "$work/$name.sp"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
    local figures
    figures=$(sed -nE 's/^(vref_mv|iq_ua) = ([-+0-9.eE]+)$/\1=\2/p' "$work/$name.log" | tr '\n' ' ')
    echo "$mos $res $hbt $vdd $temp ${figures:-dead}"
}

for mos in tt ss ff sf fs; do
    for res in typ bcs wcs; do
        for hbt in typ bcs wcs; do
            for vdd in 1.08 1.32; do
                for temp in -40 100; do
                    run $mos $res $hbt $vdd $temp &
                    while [ "$(jobs -r | wc -l)" -ge "${JOBS:-4}" ]; do sleep 0.2; done
                done
            done
        done
    done
done
wait
