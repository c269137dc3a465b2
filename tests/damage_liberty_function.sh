#!/usr/bin/env bash
# damage_liberty_function.sh NAME PLANTS DIR SIMDIR
# Plants row NAME of PLANTS (tests/fixtures/c-liberty-function/plants.txt or
# tests/cases/liberty_function.plants: library, cell, pin, attribute, from,
# to) in a copy of the library under
# DIR/NAME (tests/damage_liberty.tcl set) and runs liberty_function on the
# copy against the benches of the library's family and process in SIMDIR.
# One RESULT line: PASS only when the planted cell's line FAILs on the
# planted attribute (an arc's: naming its input) and every other cell's PASSes.
name=$1 plants=$2 dir=$3/$1 simdir=$4
here=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "damage_liberty_function: $name: $*" >&2; exit 1; }
rm -rf "$dir" && mkdir -p "$dir"
read -r lib cell pin attr from to < <(awk -v n="$name" '$1 == n {$1 = ""; print}' "$plants")
[ -n "$lib" ] || die "no row $name in $plants"
base=$(basename "$lib" .lib)        # lasso_dls__tt_025C_0v40: family dls, corner tt_025C
rest=${base#*__} corner=${rest%_*}
family=$([[ $base == lasso_dls__* ]] && echo dls || echo cmos)
check=liberty_function_$corner
copy=$dir/$base.lib
tclsh "$here/tests/damage_liberty.tcl" set "$lib" "$copy" "$cell" "$pin" "$attr" "$from" "$to" > "$dir/plant.log" 2>&1 \
    || die "could not plant (see $dir/plant.log)"
planted=$(sed -n 's/^PLANTED [^ ]* //p' "$dir/plant.log")
[ -n "$planted" ] || die "nothing planted (see $dir/plant.log)"
# a check that stops part way judged only the cells before: no verdict
tclsh "$here/tests/liberty_function.tcl" "$copy" "$check" "$simdir"/*."${family}_${corner%%_*}".dat > "$dir/check.log" 2>&1 \
    || die "liberty_function stopped (see $dir/check.log)"
said=$(sed -n "s/^RESULT \([A-Z]*\) $cell $check /\1: /p" "$dir/check.log")
nothers=$(grep '^RESULT ' "$dir/check.log" | grep -vc "^RESULT [A-Z]* $cell ")
npass=$(grep '^RESULT PASS ' "$dir/check.log" | grep -vc "^RESULT [A-Z]* $cell ")
want=$attr
[[ $pin == */* ]] && want="${pin#*/}->${pin%/*} $attr"
if [[ $said == FAIL:*"$want"* ]] && [ "$nothers" -gt 0 ] && [ "$npass" -eq "$nothers" ]; then st=PASS; else st=FAIL; fi
echo "RESULT $st $cell damage_liberty_function_$name planted $planted; $check says ${said:-nothing of $cell (see $dir/check.log)}; the other cells: $npass of $nothers pass"
