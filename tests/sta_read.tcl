# sta_read: OpenSTA reads a Liberty file without error or warning and times
# a path through a chain of the library's cells (tests/cases/CASE.v; its SDC
# written from the flow spec in the library's units, WORKDIR/CASE.sdc): every
# cell of the chain on the path and a finite, positive data arrival.
#   tclsh tests/sta_read.tcl LIB CASE WORKDIR
# Prints one RESULT line named after the library.
lassign $argv lib case workdir
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow spec.tcl]
set cases [file join $here cases]
file mkdir $workdir
set sdc [file join $workdir $case.sdc]
flow::write_sdc $case $lib $sdc
set name [file rootname [file tail $lib]]
set vfile [file join $cases $case.v]
set f [open $vfile]
set verilog [read $f]
close $f
if {![regexp {module\s+(\w+)} $verilog -> top]} {error "sta_read: no module in $vfile"}
set cells [lsort -unique [regexp -all -inline {lasso__\w+} $verilog]]
set script [file join $workdir $name.sta.tcl]
set f [open $script w]
puts $f [join [list "read_liberty [file normalize $lib]" "read_verilog $vfile" "link_design $top" \
    "read_sdc $sdc" "report_checks -path_delay max -digits 4"] \n]
close $f
catch {exec sta -no_init -exit $script 2>@1} out
set f [open [file join $workdir $name.sta.log] w]
puts $f $out
close $f
set bad {}
foreach line [split $out \n] {
    if {[regexp -nocase {warning|error} $line]} {lappend bad [string trim $line]}
}
set missing [lmap c $cells {expr {[regexp "\\($c\\)" $out] ? [continue] : $c}}]
set arrival ""
regexp -line {^\s*([-0-9.eE+]+)\s+data arrival time} $out -> arrival
set ok [expr {![llength $bad] && ![llength $missing] && [string is double -strict $arrival] && $arrival > 0 && $arrival < 1e30}]
set fig [expr {$ok ? "arrival $arrival (library units) through [join $cells {, }]; no warning or error" \
    : "[llength $bad] warnings/errors [join [lrange $bad 0 2] {; }]; not on the path: [join $missing {, }]; arrival '$arrival'"}]
puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name sta_read $fig"
