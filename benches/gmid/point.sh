#!/usr/bin/env bash
set -euo pipefail

if [[ $# != 9 ]]; then
    echo "usage: point.sh nmos|pmos tt|ss|ff|sf|fs TEMP_C L_UM W_UM VDS_V VGS_V VSB_V FOLDER, with VDS_V, VGS_V and VSB_V as magnitudes" >&2
    exit 1
fi
device=$1 corner=$2 temperature=$3 length=$4 width=$5 drain=$6 gate=$7 body=$8 folder=$9
here=$(dirname "$0")
source "$here/kit.sh"
name=$(device_name "$device")
check_corner "$corner"

prepare "$folder"
sed -e "s#MODELS#$models#" -e "s#CORNER#$corner#g" -e "s#TEMPERATURE#$temperature#g" \
    -e "s#DEVICE#$name#g" -e "s#POLARITY#$(device_polarity "$device")#g" \
    -e "s#LENGTH#$length#g" -e "s#WIDTH#$width#g" -e "s#DRAIN#$drain#g" -e "s#GATE#$gate#g" -e "s#BODY#$body#g" \
    "$here/point.cir" > "$folder/deck.cir"
status=0
simulate "$folder" || status=$?
message=$(fault "$folder" "$status")
if [[ -n $message ]]; then
    echo "gmid: $message" >&2
    exit 1
fi

lines=$(grep "^point " "$folder/ngspice.out" || true)
for quantity in id gm gds gmb cgg; do
    if ! grep -q -E "^point $quantity -?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$" <<< "$lines"; then
        echo "gmid: $folder/ngspice.out printed no finite $quantity" >&2
        exit 1
    fi
done
echo "$lines"
