#!/usr/bin/env bash
# damage_sim.sh NAME CELLDIR EXTDIR DIR
# Electrical damage: plants NAME on a copy (layout through tests/damage.tcl
# and re-extraction, or the extracted netlist edited), runs the bench on it
# and prints one RESULT line: PASS only when the check meant for it fails.
name=$1 cells=$2 ext=$3 dir=$4
here=$(cd "$(dirname "$0")/.." && pwd)
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $here/gen/magic_run.tcl"
set -o pipefail
rm -rf "$dir" && mkdir -p "$dir"
die() { echo "damage_sim: $name: $*" >&2; exit 1; }

layout() {  # DAMAGE: plant with tests/damage.tcl, then extract the copy
    planted=$(DAMAGE=$1 CELLDIR=$cells OUTDIR=$dir $magic "$here/tests/damage.tcl" </dev/null 2>&1 \
              | tee "$dir/plant.log" | sed -n 's/^PLANTED //p') && [ -n "$planted" ] || die "could not plant (see $dir/plant.log)"
    cell=${planted%% *} what=${planted#* }
    CELLDIR=$dir CELL=$cell OUTDIR=$dir $magic "$here/sim/extract.tcl" </dev/null > "$dir/extract.log" 2>&1 \
        || die "the extraction stopped (see $dir/extract.log)"
}
netlist() {  # CELL SED WHAT: the cell's C-only netlist (what a support cell's bench reads) edited by SED
    cell=$1 what=$3
    mkdir -p "$dir/c"
    sed "$2" "$ext/c/$cell.spice" > "$dir/c/$cell.spice" || die "no netlist $ext/c/$cell.spice"
}

drvdir=$ext/c
want=""
case $name in
    hyst_gate_y_to_a)  layout gate_y_to_a;  fam=dls; check=hysteresis_tt ;;
    func_n2_cut)       layout n2_cut;       fam=dls; check=function_0v40tt ;;
    hyst_dls_nor2_gate_y_to_a) layout dls_nor2_gate_y_to_a; fam=dls; check=hysteresis_tt ;;
    func_dls_nand2_n2_cut)     layout dls_nand2_n2_cut;     fam=dls; check=function_0v40tt ;;
    unbalanced)
        cell=lasso__dls_inv_2_unbalanced what="dls_inv_2 with MNT widened to 0.84 um and MPB narrowed to 0.42 um"
        "$here/bin/lasso" -o "$dir" dls_inv 2 w MNT=0.84 MPB=0.42 name=$cell > "$dir/gen.log" 2>&1 \
            || die "the generator stopped (see $dir/gen.log)"
        CELLDIR=$dir CELL=$cell OUTDIR=$dir $magic "$here/sim/extract.tcl" </dev/null > "$dir/extract.log" 2>&1 \
            || die "the extraction stopped (see $dir/extract.log)"
        # its loads are copies of itself, beside the healthy drivers
        cp "$ext"/c/*.spice "$dir/c/"
        drvdir=$dir/c
        fam=dls; check=balance_tt ;;
    unbalanced_b)
        # the narrowest width the models bin, as the template's narrowest device
        cell=lasso__nand2_1 what="nand2_1 with its B pull-up (the pfets gated by B) at 0.42 um in its netlists, A's left alone"
        mkdir -p "$dir/c"
        for n in $cell.spice c/$cell.spice; do
            perl -pe 's{\bw=[0-9.]+}{w=0.42} if /^X\S+ \S+ B(\.\S+)? \S+ \S+ sky130_fd_pr__pfet/' "$ext/$n" > "$dir/$n"
        done
        # judged on the worst input, which must be B
        want="worst B"
        fam=cmos; check=balance_tt ;;
    inner_lost)
        cell=lasso__dls_inv_2 what="its inner net n1 renamed in the netlists, so no node n1 is there to read"
        mkdir -p "$dir/c"
        sed 's/\bn1\b/n1x/g' "$ext/$cell.spice" > "$dir/$cell.spice"
        sed 's/\bn1\b/n1x/g' "$ext/c/$cell.spice" > "$dir/c/$cell.spice"
        fam=dls; check=inner_tt ;;
    fill_short)  netlist lasso__fill_1 '/^\.ends/i Rshort VPWR VGND 1e9' "a 1 Gohm resistor between the rails"
                 fam=dls; check=rails_0v40tt ;;
    decap_open)  netlist lasso__decap_4 '/^X/d' "its devices removed"
                 fam=dls; check=decap_0v40tt ;;
    tie_open)    netlist lasso__tie_1 '/pfet/d' "the pfet holding HI removed"
                 fam=dls; check=function_0v40tt ;;
    diode_open)  netlist lasso__diode_2 '/^X.*sky130_fd_pr__diode/d' "its junction removed"
                 fam=dls; check=diode_0v40tt ;;
    *) die "unknown damage (allowed: the names in this script's case)" ;;
esac
tclsh "$here/gen/views.tcl" verilog "$cell" "$dir/$cell.v" "$here/lib" "$dir" || die "no Verilog model of $cell"
# driver and loads from the healthy netlists; the planted copy is the cell under test
out=$(CELLDIR=$dir EXTDIR=$dir DRVDIR=$drvdir VDIR=$dir tclsh "$here/sim/bench.tcl" "$cell" $fam tt "$dir" 2>&1 | tee "$dir/bench.log") \
    || die "the bench stopped on $cell (see $dir/bench.log)"
line=$(grep "^RESULT [A-Z]* $cell $check " <<< "$out" | head -1)
fig=${line#RESULT FAIL $cell $check }
if grep -q "^RESULT FAIL" <<< "$line" && [[ $fig =~ $want ]]; then
    echo "RESULT PASS $cell damage_$name planted $what; caught by $check: ${line#RESULT FAIL $cell $check }"
else
    echo "RESULT FAIL $cell damage_$name planted $what; $check said: ${line:-nothing}"
fi
