# Planted damage for gate_r, in Magic (env OUTDIR, TYPE, DRIVE): the cell
# drawn with no strapped bar, every gate bar fed by one poly contact at its
# end, into OUTDIR (views only, unchecked: a gate_r check on its extraction
# must fail).  Prints "PLANTED <cell> <what>".
source [file join [file dirname [file dirname [file normalize [info script]]]] gen lasso.tcl]
locking disable
proc lasso::strappable {cell col} {return 0}
set cell [lasso::resolve $env(TYPE) $env(DRIVE)]
file mkdir $env(OUTDIR)
lasso::draw_cell $cell [lasso::cell_geometry $cell] $env(OUTDIR)
puts "PLANTED [dict get $cell name] its gate bars unstrapped, each fed by one poly contact at its end"
quit -noprompt
