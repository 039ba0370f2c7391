#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/../.."
source benches/gmid/kit.sh

devices=(nmos pmos)
corners=(tt ss ff sf fs)
temperatures=(-40 27 125)
# 5 lengths and 5 drain voltages, each with 121 gate voltages at VSB = 0 and
# 61 at each of VSB = 0.2, 0.4 and 0.6 V, as sweep.cir steps them
points=7600
jobs_max=$(nproc)

# RUNS
start=$SECONDS
runs=()
for device in "${devices[@]}"; do
    for corner in "${corners[@]}"; do
        for temperature in "${temperatures[@]}"; do
            folder=build/tables/${device}_${corner}_${temperature}
            runs+=("$folder")
            prepare "$folder"
            sed -e "s#MODELS#$models#" -e "s#CORNER#$corner#g" -e "s#TEMPERATURE#$temperature#g" \
                -e "s#DEVICE#$(device_name "$device")#g" -e "s#POLARITY#$(device_polarity "$device")#g" \
                benches/gmid/sweep.cir > "$folder/deck.cir"
            while (( $(jobs -rp | wc -l) >= jobs_max )); do
                wait -n || true
            done
            { simulate "$folder" && echo 0 || echo $?; } > "$folder/status" &
        done
    done
done
wait

# CHECKS
# Each run must print every point of the grid, each a finite number.
for folder in "${runs[@]}"; do
    message=$(fault "$folder" "$(cat "$folder/status")")
    if [[ -z $message ]]; then
        message=$(awk -v points=$points -v run="$folder" '
            $1 != "point" { next }
            {
                count++
                for (field = 2; field <= NF; field++) {
                    if ($field !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) {
                        print run " printed " $field " at point " count
                        exit
                    }
                }
            }
            END { if (count != points) print run " printed " count + 0 " of " points " points" }
        ' "$folder/ngspice.out" | head -n 1)
    fi
    if [[ -n $message ]]; then
        echo "gmid: $message" >&2
        exit 1
    fi
done

# TABLES
# Runs are taken corner by corner and temperature by temperature, and each
# prints its points by length, VDS, VSB and VGS, so the rows come out sorted.
mkdir -p tables
for device in "${devices[@]}"; do
    table=tables/gmid_$device.csv
    {
        echo "# Written by benches/gmid/run.sh from benches/gmid/sweep.cir with the kit's cornerMOSlv models, W = 10 um, ng = 1, VGS in 10 mV steps at VSB = 0 and in 20 mV steps at VSB = 0.2, 0.4 and 0.6 V. Do not edit by hand."
        echo "corner,temp_c,l_um,vds_v,vsb_v,vgs_v,gm_over_id,id_over_w_ua_um,gm_over_gds,cgg_over_w_ff_um,gmb_over_gm"
        for corner in "${corners[@]}"; do
            for temperature in "${temperatures[@]}"; do
                awk -v corner="$corner" -v temperature="$temperature" '
                    $1 == "point" {
                        printf "%s,%s", corner, temperature
                        for (field = 2; field <= NF; field++) printf ",%.5g", $field
                        printf "\n"
                    }
                ' "build/tables/${device}_${corner}_${temperature}/ngspice.out"
            done
        done
    } > "$table.partial"
    mv "$table.partial" "$table"
done

echo "gmid: ${#runs[@]} runs, $(( SECONDS - start )) s, tables/gmid_nmos.csv and tables/gmid_pmos.csv written"
