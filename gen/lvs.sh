#!/usr/bin/env bash
# lvs.sh CELL LAYOUT_SPICE CDL LOG CHECK VIEW...: netgen LVS with the kit
# setup, and the CDL's port order against the VIEWs (gen/ports.tcl: Verilog
# models, LEF); prints one RESULT line for CHECK with the device count of the
# top circuit (compared last) and the ports compared.  Pass: unique match
# without property errors in any circuit (a cell without devices: its pin
# lists equivalent, netgen has nothing else), and every subckt a VIEW defines
# lists its ports in the VIEW's order (netgen matches a top circuit's pins by
# name, a netlister reading the CDL goes by position).
cell=$1 lay=$2 cdl=$3 log=$4 check=$5
shift 5
if [ $# -eq 0 ]; then
    echo "lvs.sh: no VIEW to compare the CDL's port order with (allowed: Verilog models .v, LEF .lef)" >&2; exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
ports=$(tclsh "$here/ports.tcl" "$cdl" "$@") || { echo "lvs.sh: gen/ports.tcl could not compare (its error above)" >&2; exit 1; }
# netgen splits its file arguments at spaces: it runs in a folder of its own
# on links with plain names
run=$(mktemp -d)
ln -s "$(realpath "$lay")" "$run/layout.spice"
ln -s "$(realpath "$cdl")" "$run/reference.cdl"
(cd "$run" && netgen -batch lvs "layout.spice $cell" "reference.cdl $cell" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" lvs.log > lvs.out 2>&1)
mv "$run/lvs.log" "$log"
mv "$run/lvs.out" "$log.out"
rm -rf "$run"
devs=$(grep -o 'Number of devices: [0-9]*' "$log" | tail -1 | grep -o '[0-9]*$')
# netgen says "Property errors were found" for the top circuit only; every
# circuit compared with property errors is listed after "had property errors"
bad=$(sed -n '/had property errors:/,/^$/p' "$log" | sed 1d | tr -s ' \n' ' ' | sed 's/^ //; s/ $//')
if [ -n "$bad" ] || grep -q 'with property errors' "$log"; then
    st=FAIL said="property errors in ${bad:-?}: $(grep -m1 -A2 'with property errors' "$log" | sed 1d | tr -s ' \n' ' ' | cut -c1-160 | sed 's/ *$//')"
elif grep -q 'Final result: Circuits match uniquely\.' "$log"; then
    st=PASS said="match uniquely, ${devs:-0} devices"
elif grep -q 'has no elements' "$log" && grep -q 'Cell pin lists are equivalent' "$log" \
        && ! grep -q 'Mismatch\|mismatch' "$log"; then
    st=PASS said="no devices, pin lists equivalent"
else
    st=FAIL said=$(grep -m1 'Final result: [A-Za-z]\|mismatch\|Mismatch' "$log" | tr -s ' ' | cut -c1-200 | sed 's/ *$//')
fi
[ "${ports%% *}" = PASS ] || st=FAIL
echo "RESULT $st $cell $check $said; ${ports#* }"
