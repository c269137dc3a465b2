# Extraction for simulation: flat, with parasitic capacitance and junction
# geometry (ad as pd ps), plus resistance from extresist where it works.
# extresist fails on cells without devices, so those get capacitance only.
# Env: CELLDIR, CELL, OUTDIR.  Writes $OUTDIR/$CELL.spice, whose first line
# states which extraction was used, and $OUTDIR/c/$CELL.spice with
# capacitance only: the lighter netlist for a bench's drivers and loads.
locking disable
set cell $env(CELL)
set out [file normalize $env(OUTDIR)]
file mkdir $out
addpath [file normalize $env(CELLDIR)]
load $cell -silent
select top cell
set f [open [file join $env(CELLDIR) $cell.mag]]
set devices [regexp {<< (sc)?[np]mos} [read $f]]
close $f
set here [pwd]
cd $out
extract all
# `ext2spice lvs` resets the thresholds and extresist, so it comes first
ext2spice lvs
ext2spice cthresh 0
if {$devices} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    select top cell
    extresist all
    ext2spice extresist on
    ext2spice rthresh 0
}
ext2spice -o $cell.tmp
ext2spice extresist off
file mkdir c
ext2spice -o [file join c $cell.tmp]
cd $here
proc slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    file delete $path
    return $t
}
set text [slurp [file join $out $cell.tmp]]
# say which extraction the netlist holds, from what it holds
set nr [regexp -all -line {^R} $text]
if {$nr} {
    set kind "RC: extresist, $nr resistors"
} elseif {$devices} {
    set kind "C: extresist added no resistor"
} else {
    set kind "C: no devices, extresist does not run on such cells"
}
foreach {path head body} [list [file join $out $cell.spice] $kind $text \
        [file join $out c $cell.spice] "C only, for drivers and loads" [slurp [file join $out c $cell.tmp]]] {
    set f [open $path w]
    puts -nonewline $f "* extraction: $head\n$body"
    close $f
}
quit -noprompt
