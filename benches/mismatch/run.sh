#!/usr/bin/env bash
set -euo pipefail

deck=benches/mismatch/monte_carlo.cir
table=${1:-tables/mismatch.csv}
run=$(realpath -m "${RUN:-build/tables/mismatch_runs}")
samples=200
first_seed=1
kit=${PDK_ROOT:?PDK_ROOT is not set, so the models cannot be found}/ihp-sg13g2
models=$kit/libs.tech/ngspice/models/cornerMOSlv.lib
test -f "$models" || { echo "mismatch: the kit's models are not at $models" >&2; exit 1; }

# Width and length in um
sizes="1 0.13
2 0.5
4 1
16 1"

rm -rf "$run"
mkdir -p "$run"

# RUNS
# Each run has its own seed. With one seed the runs would draw the same
# normal numbers, and their sigmas would scale exactly as 1/sqrt(WL).
simulate() {
    local device=$1 width=$2 length=$3 seed=$4
    local name=${device}_${width}x${length}
    local folder=$run/$name
    local sign source sweep_end sweep_step
    case $device in
        sg13_lv_nmos) sign=1 source=0 sweep_end=1.2 sweep_step=1m ;;
        sg13_lv_pmos) sign=-1 source=1.2 sweep_end=-1.2 sweep_step=-1m ;;
    esac
    local target
    target=$(awk -v w="$width" -v l="$length" 'BEGIN { printf "%.6e", 100e-9 * w / l }')
    mkdir -p "$folder"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    sed -e "s#MODELS#$models#" -e "s#DEVICE#$device#" -e "s#WIDTH#$width#" -e "s#LENGTH#$length#" \
        -e "s#SAMPLES#$samples#" -e "s#SEED#$seed#" -e "s#SOURCE#$source#" -e "s#SIGN#$sign#" \
        -e "s#SWEEP_END#$sweep_end#" -e "s#SWEEP_STEP#$sweep_step#" -e "s#TARGET#$target#" \
        "$deck" > "$folder/deck.cir"
    (cd "$folder" && PDK_ROOT=$PDK_ROOT PDK=ihp-sg13g2 ngspice -b deck.cir > ngspice.out 2>&1) \
        || { echo "mismatch: ngspice failed on $folder/deck.cir" >&2; exit 1; }
    if grep -q -i "error" "$folder/ngspice.out"; then
        echo "mismatch: $folder/ngspice.out holds an error: $(grep -i -m1 error "$folder/ngspice.out")" >&2
        exit 1
    fi

    # Sample statistics
    awk -v name="$name" -v samples="$samples" -v device="$device" -v width="$width" -v gate_length="$length" '
        BEGIN { number = "^[-+]?[0-9]*[.]?[0-9]+([eE][-+]?[0-9]+)?$" }
        $1 == "sample" {
            if (NF != 4 || $3 !~ number || $4 !~ number || $4 + 0 <= 0) {
                bad = $0
                exit
            }
            count++
            vt[count] = $3
            id[count] = $4
        }
        END {
            if (bad != "") { print "mismatch: " name " printed a sample without a finite threshold and a positive current: " bad > "/dev/stderr"; exit 1 }
            if (count != samples) { print "mismatch: " name " printed " count " of " samples " samples" > "/dev/stderr"; exit 1 }
            for (i = 1; i <= count; i++) { vt_mean += vt[i] / count; id_mean += id[i] / count }
            for (i = 1; i <= count; i++) { vt_deviation += (vt[i] - vt_mean) ^ 2; id_deviation += (id[i] - id_mean) ^ 2 }
            printf "%s,%s,%s,%d,%.3f,%.4f\n", device, width, gate_length, count,
                1e3 * sqrt(vt_deviation / (count - 1)), 100 * sqrt(id_deviation / (count - 1)) / id_mean
        }' "$folder/ngspice.out"
}

seed=$first_seed
rows=$run/rows.csv
: > "$rows"
for device in sg13_lv_nmos sg13_lv_pmos; do
    while read -r width length; do
        simulate "$device" "$width" "$length" "$seed" >> "$rows"
        seed=$((seed + 1))
    done <<< "$sizes"
done
last_seed=$((seed - 1))

# PELGROM FIT
# Least squares through the origin on 1/sqrt(WL), one fit for each device
mkdir -p "$(dirname "$table")"
trap 'rm -f "$table.partial"' EXIT
{
    echo "# Written by benches/mismatch/run.sh from $deck with the kit's mismatch models, $samples samples, seeds $first_seed to $last_seed, one for each row. Do not edit by hand."
    echo "device,w_um,l_um,samples,sigma_vt_mv,sigma_beta_pct,a_vt_mv_um,a_beta_pct_um"
    awk -F, '
        {
            inverse_root = 1 / sqrt($2 * $3)
            square_sum[$1] += inverse_root ^ 2
            vt_sum[$1] += inverse_root * $5
            beta_sum[$1] += inverse_root * $6
            row[NR] = $0
            device[NR] = $1
        }
        END {
            for (i = 1; i <= NR; i++) {
                name = device[i]
                printf "%s,%.3f,%.4f\n", row[i], vt_sum[name] / square_sum[name], beta_sum[name] / square_sum[name]
            }
        }' "$rows"
} > "$table.partial"
mv "$table.partial" "$table"
