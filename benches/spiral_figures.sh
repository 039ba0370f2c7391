#!/usr/bin/env bash
set -euo pipefail

# Runs the lumped network of one spiral in ngspice, one port with LB on ground
# and differentially, and writes its figures to OUT. Rs depends on frequency,
# so each figure is taken from a network whose Rs is taken at that figure's
# frequency, the peak of Q after one refinement.
cell=$1
out=$2
piploom=${PIPLOOM:-target/release/piploom}
run=$(realpath -m "${RUN:-build/figures/$cell}")
rm -rf "$run"
mkdir -p "$run"

simulate() {
    local mode=$1 rs_frequency=$2 figure_frequency=$3 name=$4
    local folder=$run/$name
    "$piploom" extracted --rs-frequency "$rs_frequency" "cells/$cell.toml" "$folder"
    local drive
    case $mode in
        single) drive="Idrive 0 la dc 0 ac 1\nVlb lb 0 0" ;;
        # A teraohm gives the floating port a DC level and nothing at AC
        differential) drive="Idrive lb la dc 0 ac 1\nRlevel lb 0 1e12" ;;
    esac
    sed -e "s#MODEL#$PWD/models/inductor2.spice#" -e "s#NETLIST#$folder/$cell.spice#" \
        -e "s#CELL#$cell#" -e "s#DRIVE_LINES#$drive#" -e "s#DRIVE#$mode#" \
        -e "s#RS_FREQUENCY#$rs_frequency#" -e "s#FIGURE_FREQUENCY#$figure_frequency#" \
        benches/spiral_ac.cir > "$folder/deck.cir"
    (cd "$folder" && ngspice -b deck.cir > ngspice.out 2>&1) || { echo "spiral_figures: ngspice failed on $folder/deck.cir" >&2; exit 1; }
    if grep -q -i "error" "$folder/ngspice.out"; then
        echo "spiral_figures: $folder/ngspice.out holds an error: $(grep -i -m1 error "$folder/ngspice.out")" >&2
        exit 1
    fi
    grep "^figure " "$folder/ngspice.out" | sed "s#^figure #$mode $name #"
}

{
    for mode in single differential; do
        simulate "$mode" 1e9 1e8 at_1g | grep -E " (l_100m_nh|srf_hz) "
        peak=$(simulate "$mode" 1e9 1e8 peak_first | awk '$3 == "f_peak_hz" { print $4 }')
        simulate "$mode" "$peak" 1e8 peak | grep -E " (q_peak|f_peak_hz) "
        simulate "$mode" 2.4e9 2.4e9 at_2g4 | grep -E " q_at "
        simulate "$mode" 5.8e9 5.8e9 at_5g8 | grep -E " q_at "
    done
} > "$out.partial"
mv "$out.partial" "$out"
