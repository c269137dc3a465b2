#!/usr/bin/env bash
# damage_clkcmp.sh EXTDIR DIR
# Plants a lasso__clkbuf_4 whose output stage has no pull-up (the pfets gated
# by X removed from its extracted netlist), runs the 1.80 V tt comparison
# with it as the cell under test (fanout copies from the healthy C-only
# netlists) and prints one RESULT line: PASS only when the clkcmp check fails.
ext=$1 dir=$2
here=$(cd "$(dirname "$0")/.." && pwd)
cell=lasso__clkbuf_4 check=clkcmp_cmos_tt
set -o pipefail
die() { echo "damage_clkcmp: $*" >&2; exit 1; }
rm -rf "$dir" && mkdir -p "$dir"
for c in $(tclsh "$here/sim/clkcmp.tcl" ours); do cp "$ext/$c.spice" "$dir/"; done
# device lines: X d g s b model ...; the gate is the third field
awk '!($1 ~ /^X/ && $3 ~ /^X(\.|$)/ && $6 ~ /pfet/)' "$ext/$cell.spice" > "$dir/$cell.spice"
removed=$(( $(grep -c '^X' "$ext/$cell.spice") - $(grep -c '^X' "$dir/$cell.spice") ))
[ "$removed" -gt 0 ] || die "nothing planted: no pfet gated by X in $ext/$cell.spice"
what="its $removed output pull-up pfets removed"
out=$(EXTDIR=$dir LOADDIR=$ext/c tclsh "$here/sim/clkcmp.tcl" run cmos tt "$dir" 2>&1 | tee "$dir/run.log") \
    || die "the comparison stopped (see $dir/run.log)"
line=$(grep "^RESULT [A-Z]* clkcmp $check " <<< "$out" | head -1)
if grep -q "^RESULT FAIL" <<< "$line"; then
    echo "RESULT PASS $cell damage_clkcmp planted $what; caught by $check: ${line#RESULT FAIL clkcmp $check }"
else
    echo "RESULT FAIL $cell damage_clkcmp planted $what; $check said: ${line:-nothing}"
fi
