# Extraction for simulation: flat, with parasitic capacitance and junction
# geometry (ad as pd ps), plus resistance from extresist where it works.
# extresist fails on cells without devices, so those get capacitance only.
# Env: CELLDIR, CELL, OUTDIR.  Writes $OUTDIR/$CELL.spice, whose first line
# states which extraction was used, and $OUTDIR/c/$CELL.spice with
# capacitance only: the lighter netlist for a bench's drivers and loads and
# for leakage.  The RC netlist's capacitors are the C-only netlist's, spread
# over extresist's subnodes (extresist double-counts coupling), and its
# resistors below a fraction of an ohm are shorted (sim/rccap.tcl);
# EXTRESIST_CAPS=raw keeps extresist's own netlist, for the damage twin.
# Both netlists hold their capacitors in one order (rccap::canonical), so a
# simulation of either repeats from one extraction to the next.
locking disable
source [file join [file dirname [file normalize [info script]]] rccap.tcl]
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
# .ext files here, not beside the .mag (the kit's cells lie in PDK_ROOT)
extract do local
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
# Magic writes a diode's area and perim in um2 x 1e12 and um x 1e6 (as the
# kit's netlists do); the models take um2 and um (at um2, 0.43 um2 of ndiode
# leaks 2 fA at 1.8 V, the transistors' junction leakage per area)
proc diode_units {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+ \S+ \S+ sky130_fd_pr__diode_\S+) perim=(\S+) area=(\S+)$} $line -> head p a]} {
            set line [format "%s perim=%.6g area=%.6g" $head [expr {$p * 1e-6}] [expr {$a * 1e-12}]]
        }
        lappend out $line
    }
    return [join $out \n]
}
set text [diode_units [slurp [file join $out $cell.tmp]]]
set ctext [diode_units [slurp [file join $out c $cell.tmp]]]
# say which extraction the netlist holds, from what it holds
set nr [regexp -all -line {^R} $text]
if {$nr && [info exists env(EXTRESIST_CAPS)] && $env(EXTRESIST_CAPS) eq "raw"} {
    set kind "RC: extresist, $nr resistors, extresist's own capacitors (raw, double-counted)"
} elseif {$nr} {
    lassign [rccap::short [rccap::repair $text $ctext] $rccap::rmin] text shorted
    set kind "RC: extresist, $nr resistors, $shorted below $rccap::rmin ohm shorted; capacitors of the C-only extraction (sim/rccap.tcl)"
} elseif {$devices} {
    set kind "C: extresist added no resistor"
} else {
    set kind "C: no devices, extresist does not run on such cells"
}
foreach {path head body} [list [file join $out $cell.spice] $kind $text \
        [file join $out c $cell.spice] "C only, for drivers and loads" $ctext] {
    set f [open $path w]
    puts -nonewline $f "* extraction: $head\n[rccap::canonical $body]"
    close $f
}
quit -noprompt
