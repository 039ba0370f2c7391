#!/usr/bin/env bash
set -uo pipefail

fail() {
    echo "COMPARE FAIL $*"
    exit 1
}

if [ $# -ne 3 ]; then
    echo "usage: compare.sh SCHEMATIC NETLIST RUN_FOLDER" >&2
    echo "SCHEMATIC is an xschem schematic (.sch) or the SPICE netlist written from one." >&2
    exit 2
fi
schematic=$1
netlist=$2
run=$3

# KIT AND TOOLS
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/ihp-sg13g2/libs.tech
xschemrc=$kit/xschem/xschemrc
symbols=$kit/xschem/sg13g2_pr
setup=$(cd "$(dirname "$0")" && pwd)/compare_setup.tcl
for file in "$xschemrc" "$kit/netgen/ihp-sg13g2_setup.tcl" "$setup"; do
    [ -f "$file" ] || fail "no file $file"
done
for tool in xschem netgen; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

rm -rf "$run"
mkdir -p "$run" || fail "cannot make $run"
run=$(cd "$run" && pwd)

# SCHEMATIC NETLIST
[ -f "$schematic" ] || fail "no file $schematic"
case $schematic in
    *.sch)
        mkdir -p "$run/xschem" "$run/home"
        drawing=$(realpath "$schematic")
        # PDK may name another kit here, and the kit's xschemrc reads its
        # symbol path from it. HOME keeps xschem's own files in the run folder.
        if ! (cd "$run" && HOME="$run/home" PDK=ihp-sg13g2 xschem -n -s -q -x -r \
            --rcfile "$xschemrc" -o "$run/xschem" -l "$run/xschem.log" \
            --tcl "set top_is_subckt 1" "$drawing" > "$run/xschem.out" 2>&1); then
            fail "xschem failed on $schematic, see $run/xschem.out"
        fi
        written=$run/xschem/$(basename "$schematic" .sch).spice
        [ -s "$written" ] || fail "xschem wrote no netlist for $schematic"
        missing=$(grep -h -E "Symbol not found|IS MISSING" "$run/xschem.log" "$written" | head -n 1)
        [ -z "$missing" ] || fail "xschem: $missing"
        cp "$written" "$run/schematic.spice"
        ;;
    *)
        cp "$schematic" "$run/schematic.spice"
        ;;
esac

# BLOCK NETLIST AND ITS LEAVES
[ -f "$netlist" ] || fail "no file $netlist"
top=$(awk 'tolower($1) == ".subckt" { print $2; exit }' "$netlist")
[ -n "$top" ] || fail "$netlist holds no .subckt"
grep -q -i -E "^\.subckt $top( |$)" "$run/schematic.spice" || fail "$schematic holds no .subckt $top"

# Each cell that an X line calls is defined in a file read before, is a
# device of the kit or has its own netlist beside NETLIST.
calls() {
    awk '
        function flush(  count, token, i, cell) {
            count = split(line, token, /[ \t]+/)
            cell = ""
            for (i = 2; i <= count; i++) {
                if (token[i] ~ /=/) break
                cell = token[i]
            }
            if (cell != "") print cell
            line = ""
        }
        /^\+/ { line = line " " substr($0, 2); next }
        { if (line != "") flush() }
        /^[Xx]/ { line = $0 }
        END { if (line != "") flush() }
    ' "$1" | sort -u
}
folder=$(dirname "$netlist")
queue=("$netlist")
known=" "
read_files=()
while [ ${#queue[@]} -gt 0 ]; do
    file=${queue[0]}
    queue=("${queue[@]:1}")
    read_files+=("$file")
    for cell in $(awk 'tolower($1) == ".subckt" { print $2 }' "$file"); do
        known="$known$cell "
    done
    for cell in $(calls "$file"); do
        case $known in *" $cell "*) continue ;; esac
        [ -f "$symbols/$cell.sym" ] && continue
        leaf=$folder/$cell.spice
        [ -f "$leaf" ] || fail "no netlist for cell $cell, wanted $leaf"
        known="$known$cell "
        queue+=("$leaf")
    done
done
: > "$run/block.spice"
for ((i = ${#read_files[@]} - 1; i >= 0; i--)); do
    cat "${read_files[$i]}" >> "$run/block.spice"
done

# NETGEN
if ! (cd "$run" && netgen -batch lvs "schematic.spice $top" "block.spice $top" "$setup" netgen.out > netgen.log 2>&1); then
    fail "netgen failed, see $run/netgen.log"
fi
complaint=$(grep -E "Error|Missing \.ENDS|is not a parameter|No file" "$run/netgen.log" | head -n 1)
[ -z "$complaint" ] || fail "netgen: $complaint"
while read -r cell; do
    [ -f "$symbols/$cell.sym" ] || fail "netgen: call to undefined subcircuit $cell"
done < <(sed -n "s/^Call to undefined subcircuit \(.*\)$/\1/p" "$run/netgen.log" | sort -u)

# VERDICT
[ -f "$run/netgen.out" ] || fail "netgen wrote no report"
final=$(grep "^Final result:" "$run/netgen.out" | tail -n 1)
[ -n "$final" ] || fail "no final result in $run/netgen.out"
grep "^Netlists " "$run/netgen.out" | tail -n 1
awk '/with property errors\.$/ { shown = 1; next } shown && /^$/ { shown = 0 } shown' "$run/netgen.out"
echo "$final"
properties=$(grep "^Property errors were found" "$run/netgen.out" | head -n 1)
[ -z "$properties" ] || echo "$properties"
if [ "$final" = "Final result: Circuits match uniquely." ] && [ -z "$properties" ]; then
    echo "COMPARE PASS"
    exit 0
fi
fail "see $run/netgen.out"
