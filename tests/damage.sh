#!/usr/bin/env bash
# damage.sh NAME CELLDIR DIR CHECK[:RULE|=PASS]...   (env TEMPLATE: build/template.txt)
# Plants damage NAME (tests/damage.tcl) on a copy in DIR, runs every cell check
# on the copy and prints one RESULT line: PASS only when each listed check
# fails on it (naming RULE, when given), or passes on it where written
# CHECK=PASS (a plant just inside the check's limit); the line ends with what
# each listed check said.
name=$1 cells=$2 dir=$3
shift 3
here=$(cd "$(dirname "$0")" && pwd)
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $here/../gen/magic_run.tcl"
set -o pipefail
rm -rf "$dir" && mkdir -p "$dir"
planted=$(DAMAGE=$name CELLDIR=$cells OUTDIR=$dir $magic "$here/damage.tcl" </dev/null 2>&1 \
          | tee "$dir/plant.log" | sed -n 's/^PLANTED //p') || { echo "damage.sh: $name could not plant (see $dir/plant.log)" >&2; exit 1; }
cell=${planted%% *} what=${planted#* }
[ -n "$planted" ] && [ -f "$dir/$cell.mag" ] || { echo "damage.sh: $name planted no cell (see $dir/plant.log)" >&2; exit 1; }
CELLDIR=$dir TAPDIR=$cells CELL=$cell OUTDIR=$dir/check CDL=$cells/$cell.cdl \
    $magic "$here/../gen/check_cell.tcl" </dev/null > "$dir/magic.log" 2>&1 \
    || { echo "damage.sh: the self-check stopped on $cell (see $dir/magic.log)" >&2; exit 1; }
results=$(sed -n 's/^RESULT //p' "$dir/magic.log"
          klayout -b -r "$here/invariants.py" -rd gds="$dir/$cell.gds" -rd template="$TEMPLATE" \
              2>&1 | sed -n 's/^RESULT //p') || { echo "damage.sh: the invariants stopped on $cell" >&2; exit 1; }
echo "$results" > "$dir/results.txt"
ok=() bad=() said=()
for want in "$@"; do
    check=${want%%[:=]*} rule=${want#*:}
    [ "$rule" = "$want" ] && rule=""
    line=$(grep "^[A-Z]* $cell $check " <<< "$results")
    said+=("$check says ${line:+${line%% *}: ${line#* $cell $check }}")
    if [ "$want" = "$check=PASS" ]; then
        if [[ $line == PASS* ]]; then ok+=("$check passed"); else bad+=("$check did not pass"); fi
    elif [[ $line == FAIL* ]] && { [ -z "$rule" ] || grep -qF "$rule" <<< "$line"; }; then
        ok+=("caught by $check${rule:+ ($rule)}")
    else
        bad+=("not caught by $check${rule:+ ($rule)}")
    fi
done
if [ ${#bad[@]} -eq 0 ]; then st=PASS verdict=$(printf '%s, ' "${ok[@]}")
else st=FAIL verdict=$(printf '%s, ' "${bad[@]}"); fi
figures=$(printf '%s; ' "${said[@]}")
echo "RESULT $st $cell damage_$name planted $what; ${verdict%, }; ${figures%; }"
