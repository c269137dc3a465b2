#!/usr/bin/env bash
# balance_cell.sh CELL OUTDIR: `make balance` for one library cell.  The
# generator's balance target is half the family's limit (gen/list.tcl
# balance); a cell whose levers reach the template's bounds first (the CMOS
# inverters: the hvt pfet at its widest, the nfet at its narrowest) takes the
# closest point the generator names, if that is within the family's limit,
# drawn by a call with those widths.  Writes OUTDIR/CELL_balanced.cdl and
# the log OUTDIR/log/CELL.log; prints the balance lines.
cell=$1 out=$2
n=${cell#lasso__}
type=${n%_*} drive=${n##*_}
target=$(tclsh gen/list.tcl balance "$cell")
limit=$(tclsh gen/list.tcl limit "$cell")
log=$out/log/$cell.log
mkdir -p "$out/log"
if bin/lasso -o "$out" "$type" "$drive" balance="$target" name="${cell}_balanced" > "$log" 2>&1; then
    grep '^balance:' "$log"
    exit 0
fi
grep '^balance:' "$log"
msg=$(grep '^lasso: balance: .* not reached' "$log")
if ! [[ $msg =~ closest\ ([^,]*),\ differ\ ([0-9.]+)% ]]; then
    echo "balance: $cell: $(tail -1 "$log")" >&2
    exit 1
fi
widths=${BASH_REMATCH[1]} differ=${BASH_REMATCH[2]}
if ! awk -v d="$differ" -v l="$limit" 'BEGIN {exit !(d / 100 <= l)}'; then
    echo "balance: $cell: target $target not reached; the closest point ($widths) differs by $differ%, outside the family's limit $limit" >&2
    exit 1
fi
echo "balance: $cell: target $target not reached with the levers at their bounds; the closest point ($widths, $differ%) is within the family's limit $limit"
# shellcheck disable=SC2086 # widths: one word per role
bin/lasso -o "$out" "$type" "$drive" w $widths name="${cell}_balanced" >> "$log" 2>&1 || { tail -1 "$log" >&2; exit 1; }
