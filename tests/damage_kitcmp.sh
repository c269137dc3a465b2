#!/usr/bin/env bash
# damage_kitcmp.sh DAMAGE CELL EXTDIR KITDIR CELLDIR KITCMPDIR DIR
# Plants DAMAGE on copies of CELL's extracted netlists in DIR/ext, runs the kit
# comparison with them as our cell (its FO4 driver and loads from the healthy
# C-only netlist) and prints one RESULT line: PASS only when it is caught.
#   pullup_lvt   every pfet_01v8_hvt back on pfet_01v8 (RC and C-only netlists):
#                the figures list of the planted runs (sim/figures.tcl, every
#                corner) must hold CELL's leakage with its output low (pull-up
#                off) at each corner, and one the healthy runs in KITCMPDIR
#                do not list (else the damage shows nothing)
#                (env GATEDIR: the gate resistances the list also reads)
#   output_open  the output port cut from the cell in its RC netlist: the
#                kitcmp_tt check must fail
#   input_open   input PIN (env) of a cell of several inputs cut from the cell
#                in its RC netlist: kitcmp_tt must fail on the figures from PIN
damage=$1 cell=$2 ext=$3 kit=$4 cells=$5 healthy=$6 dir=$7
here=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "damage_kitcmp: $damage: $*" >&2; exit 1; }
rm -rf "$dir" && mkdir -p "$dir/ext/c"
run() {  # CORNER: the comparison on the planted copy; its RESULT line
    env EXTDIR="$dir/ext" LOADDIR="$ext/c" KITDIR="$kit" CELLDIR="$cells" \
        tclsh "$here/sim/kitcmp.tcl" run "$cell" "$1" "$dir/$cell.$1" > "$dir/$cell.$1.out" 2>&1 \
        || die "the comparison stopped (see $dir/$cell.$1.out)"
    grep "^RESULT [A-Z]* $cell kitcmp_$1 " "$dir/$cell.$1.out"
}
case $damage in
    pullup_lvt)
        for f in "$cell.spice" "c/$cell.spice"; do
            sed 's/sky130_fd_pr__pfet_01v8_hvt /sky130_fd_pr__pfet_01v8 /' "$ext/$f" > "$dir/ext/$f"
        done
        n=$(grep -c 'sky130_fd_pr__pfet_01v8 ' "$dir/ext/$cell.spice")
        what="its $n pfet_01v8_hvt on pfet_01v8"
        [ "$n" -gt 0 ] || die "nothing planted: no pfet_01v8_hvt in $ext/$cell.spice"
        corners=$(tclsh "$here/sim/kitcmp.tcl" corners) || die "no corners"
        for c in $corners; do run "$c" > /dev/null || exit 1; done
        list() {  # KITCMPDIR OUT: CELL's leakage rows of that list, "figure measured" each
            KITCMPDIR=$1 tclsh "$here/sim/figures.tcl" "$dir" "$2" "$cell" > "$2.log" 2>&1 \
                || die "the figures list stopped (see $2.log)"  # GATEDIR from the caller
            grep "^| $cell leakage " "$2" | awk -F' [|] ' '{print $1 " | " $3}' | sed 's/^| //'
        }
        # the output is low with A high in an inverter, with A low in a buffer
        low=$(printf 'puts [expr {[dict get [read [open %s]] sense A inv] ? 1 : 0}]' "$dir/$cell.tt/kitcmp.dat" | tclsh)
        rows=$(list "$dir" "$dir/FIGURES.md" | grep ", A=$low, ")
        before=$(list "$healthy" "$dir/FIGURES.healthy.md" | grep ", A=$low, ")
        missing="" new=""
        for c in $corners; do
            fig=$(grep ", $c " <<< "$rows" | sed 's/ | .*//')
            if [ -z "$fig" ]; then
                missing+=" $c"
            elif ! sed 's/ | .*//' <<< "$before" | grep -qxF "$fig"; then
                new+=" $c"
            fi
        done
        if [ -n "$rows" ] && [ -z "$missing" ] && [ -n "$new" ]; then
            echo "RESULT PASS $cell damage_kitcmp_$damage planted $what; the figures list holds $(tr '\n' ';' <<< "$rows")" \
                "(healthy: ${before:-none}; new at$new)"
        else
            echo "RESULT FAIL $cell damage_kitcmp_$damage planted $what; leakage rows with A=$low: ${rows:-none}" \
                "${missing:+(none at$missing)} ${new:-(every one listed by the healthy runs too)}"
        fi ;;
    output_open)
        cp "$ext/c/$cell.spice" "$dir/ext/c/"
        # the output: the port that is neither A nor a rail
        awk '/^\.subckt/ {for (i = 3; i <= NF; i++) if ($i !~ /^(A|VGND|VNB|VPB|VPWR)$/) out = $i; print; next}
             {for (i = 2; i <= NF; i++) if ($i == out) $i = out "_open"; print}' "$ext/$cell.spice" > "$dir/ext/$cell.spice"
        n=$(grep -c '_open' "$dir/ext/$cell.spice")
        what="its output port cut from $n elements"
        [ "$n" -gt 0 ] || die "nothing planted in $ext/$cell.spice"
        line=$(run tt) || exit 1
        if grep -q "^RESULT FAIL" <<< "$line"; then
            echo "RESULT PASS $cell damage_kitcmp_$damage planted $what; caught by kitcmp_tt: ${line#RESULT FAIL $cell kitcmp_tt }"
        else
            echo "RESULT FAIL $cell damage_kitcmp_$damage planted $what; kitcmp_tt said: ${line:-nothing}"
        fi ;;
    input_open)
        cp "$ext/c/$cell.spice" "$dir/ext/c/"
        awk -v pin="$PIN" '/^\.subckt/ {print; next} {for (i = 2; i <= NF; i++) if ($i == pin || index($i, pin ".") == 1) $i = $i "_open"; print}' \
            "$ext/$cell.spice" > "$dir/ext/$cell.spice"
        n=$(grep -c '_open' "$dir/ext/$cell.spice")
        what="its input $PIN cut from $n elements"
        [ -n "$PIN" ] && [ "$n" -gt 0 ] || die "nothing planted in $ext/$cell.spice (PIN '$PIN')"
        line=$(run tt) || exit 1
        if grep -q "^RESULT FAIL .* from $PIN " <<< "$line"; then
            echo "RESULT PASS $cell damage_kitcmp_$damage planted $what; caught by kitcmp_tt: $(cut -c1-300 <<< "${line#RESULT FAIL $cell kitcmp_tt }")"
        else
            echo "RESULT FAIL $cell damage_kitcmp_$damage planted $what; kitcmp_tt said: $(cut -c1-300 <<< "${line:-nothing}")"
        fi ;;
    *) die "unknown damage (allowed: pullup_lvt output_open input_open)" ;;
esac
