# Magic-side checks of one cell, in one Magic process:
#  - full-style DRC of tap | cell | tap, counted from `drc listall why`;
#  - extraction of the cell for LVS.
# Env: CELLDIR (cells to check), TAPDIR (where lasso__tap_1 lies), CELL, OUTDIR.
# Writes $OUTDIR/tt_$CELL.{mag,gds} and $OUTDIR/$CELL.spice; prints RESULT lines.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cell $env(CELL)
set out $env(OUTDIR)
file mkdir $out
addpath $env(CELLDIR)
addpath $env(TAPDIR)
set top tt_$cell
load $top -silent
set x 0.0
foreach c [list lasso__tap_1 $cell lasso__tap_1] {
    set x [place_at $c $x 0 N]
}
property FIXED_BBOX "0um 0um [lasso_um $x] [lasso_um [lasso::t cell_h]]"
write_views $top $out
report_result $cell drc_magic [count_drc $top]
extract_lvs $cell $out
quit -noprompt
