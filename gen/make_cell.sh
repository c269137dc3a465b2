#!/usr/bin/env bash
# make_cell.sh OUTDIR CORNER EXTDIR TYPE DRIVE [ARGS...]: one generator call
# (any variant) made into a finished cell with every view (make cell):
#   OUTDIR/cells/   the call's views (.mag .gds .lef .cdl .v .check), the .v
#                   then rewritten with specify delays from its own Liberty
#   OUTDIR/lib/     its Liberty at CORNER (the cell alone, in the family's
#                   library file name) from sim/char.tcl
#   OUTDIR/sim/     its benches at tt (and the skew tolerance for DLS)
#   OUTDIR/NAME.md  its datasheet, its figures (layout, transfer curve) in OUTDIR/img
# EXTDIR holds the family drivers' netlists (make's build/ext).  Prints a
# progress line per step; stops at the first failure.
set -eo pipefail
out=$1 corner=$2 ext=$3; shift 3
here=$(cd "$(dirname "$0")/.." && pwd)
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
step() { echo "make cell: $*"; }
mkdir -p "$out"/{cells,ext,char,lib,sim,img}
step "generating $*"
"$here/bin/lasso" -o "$out/cells" "$@" | tee "$out/call.log" | grep '^RESULT\|^lasso:\|^balance:'
name=$(sed -n 's/^lasso: wrote \([^ ]*\) .*/\1/p' "$out/call.log")
family=$(tclsh "$here/gen/list.tcl" family "$name" "$out/cells")
step "extracting $name"
env CELLDIR="$out/cells" CELL="$name" OUTDIR="$out/ext" $magic "$here/sim/extract.tcl" </dev/null > "$out/ext/$name.log" 2>&1
step "characterizing $name ($family, $corner)"
env CELLDIR="$out/cells" EXTDIR="$out/ext" tclsh "$here/sim/char.tcl" "$family" "$corner" "$out/char/$name.dat" "$name"
lib=$(tclsh "$here/gen/liberty.tcl" name "$family" "$corner")
tclsh "$here/gen/liberty.tcl" write "$family" "$corner" "$out/cells" "$out/lib/$lib.lib" "$out/char/$name.dat"
tclsh "$here/gen/views.tcl" verilog "$name" "$out/cells/$name.v" "$out/lib" "$out/cells"
step "benches at tt"
# the bench's driver beside the cell's own C netlist (its loads are copies of it)
cp "$ext"/c/*.spice "$out/ext/c/"
env CELLDIR="$out/cells" EXTDIR="$out/ext" DRVDIR="$out/ext/c" VDIR="$out/cells" \
    tclsh "$here/sim/bench.tcl" "$name" "$family" tt "$out/sim" | tee "$out/sim/$name.results"
if [ "$family" = dls ]; then
    step "threshold-skew tolerance at tt"
    env CELLDIR="$out/cells" EXTDIR="$out/ext" DRVDIR="$out/ext/c" SIMDIR="$out/sim" \
        tclsh "$here/sim/skew.tcl" "$name" tt "$out/sim" | tee "$out/sim/$name.skew_tt.results"
fi
step "datasheet"
klayout -b -r "$here/gen/layout_svg.py" -rd gds="$out/cells/$name.gds" -rd out="$out/img/$name.svg"
tclsh "$here/gen/datasheet.tcl" vtc "$name" "$out/sim/$name.${family}_tt.ramp.data" "$out/img/$name.vtc.svg" "$out/cells"
tclsh "$here/gen/datasheet.tcl" page "$name" "$out/$name.md" "$out/lib" "$out/sim" "$out/img" "$out/cells"
step "done: $name in $out (Liberty $out/lib/$lib.lib, datasheet $out/$name.md)"
