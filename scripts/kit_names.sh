#!/bin/sh
set -eu
kit="${PDK_ROOT:?PDK_ROOT names the folder of process kits}/ihp-sg13g2/libs.tech"
models="$kit/ngspice/models"
lvs="$kit/klayout/tech/lvs/rule_decks"
symbols="$kit/xschem/sg13g2_pr"
for folder in "$models" "$lvs" "$symbols"; do
    [ -d "$folder" ] || { echo "kit_names: $folder is missing" >&2; exit 1; }
done

# Subcircuits and models of the ngspice libraries, the devices the LVS deck
# extracts and the schematic symbols. Names are compared in lower case, as ngspice reads them.
{
    cat "$models"/*.lib | awk 'tolower($1) == ".subckt" || tolower($1) == ".model" { print tolower($2) }'
    cat "$lvs"/*.lvs | sed -n "s/.*extract_devices(.*(['\"]\([A-Za-z0-9_]*\)['\"].*/\1/p" | tr 'A-Z' 'a-z'
    for symbol in "$symbols"/*.sym; do basename "$symbol" .sym; done | tr 'A-Z' 'a-z'
} > "${TMPDIR:-/tmp}/kit_names.$$"

count=$(sort -u "${TMPDIR:-/tmp}/kit_names.$$" | wc -l)
[ "$count" -ge 40 ] || { echo "kit_names: only $count names found in $kit" >&2; rm -f "${TMPDIR:-/tmp}/kit_names.$$"; exit 1; }
echo "# Device and model names of ihp-sg13g2, written by scripts/kit_names.sh from the kit's ngspice libraries, LVS deck and schematic symbols."
sort -u "${TMPDIR:-/tmp}/kit_names.$$"
rm -f "${TMPDIR:-/tmp}/kit_names.$$"
