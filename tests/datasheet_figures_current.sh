#!/usr/bin/env bash
# datasheet_figures_current.sh CELL COMMITTED_DIR BUILT_DIR FIGURE...
# One RESULT line: each committed figure of CELL's datasheet equals the one
# this build made, byte for byte, and is under 30 KB (30720 bytes).
cell=$1 have=$2 built=$3
shift 3
limit=30720
bad=() sizes=()
for f in "$@"; do
    if [ ! -f "$have/$f" ]; then
        bad+=("$have/$f is not committed (make datasheets)")
    elif [ ! -f "$built/$f" ]; then
        bad+=("$built/$f was not made")
    elif ! cmp -s "$have/$f" "$built/$f"; then
        bad+=("$have/$f differs from $built/$f (first at $(cmp "$have/$f" "$built/$f" | sed 's/.*: //'): make datasheets)")
    elif [ "$(wc -c < "$have/$f")" -ge $limit ]; then
        bad+=("$have/$f is $(wc -c < "$have/$f") bytes, at least $limit")
    else
        sizes+=("$f $(wc -c < "$have/$f") B")
    fi
done
joined() { local sep=$1 out; shift; out=$(printf "%s$sep" "$@"); echo "${out%"$sep"}"; }
if [ ${#bad[@]} -eq 0 ]; then
    echo "RESULT PASS $cell datasheet_figures_current $(joined ', ' "${sizes[@]}") equal to this build's, byte for byte"
else
    echo "RESULT FAIL $cell datasheet_figures_current $(joined '; ' "${bad[@]}")"
fi
