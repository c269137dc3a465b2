# sta_read: OpenSTA reads a Liberty file without error or warning and times
# a path through a chain of the library's cells (tests/cases/CASE.v; its SDC
# written from the flow spec in the library's units, WORKDIR/CASE.sdc): every
# cell of the chain on the worst path or on the worst path through one of
# its input pins, and a finite, positive data arrival on the worst path and
# through every input pin of every instance (each input of a two-input gate
# has its own arc).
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
    "read_sdc $sdc" "report_checks -path_delay max -digits 4" \
    "foreach pin \[get_pins -of_objects \[get_cells *\] -filter \"direction == input\"\] \{" \
    "  puts \"THROUGH \[get_full_name \$pin\]\"" \
    "  report_checks -through \$pin -path_delay max -digits 4" "\}"] \n]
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
# the worst path's arrival, then each input pin's ("THROUGH PIN" heads its report)
proc arrival_of {text} {
    set t ""
    regexp -line {^\s*([-0-9.eE+]+)\s+data arrival time} $text -> t
    return $t
}
proc timed {t} {
    return [expr {[string is double -strict $t] && $t > 0 && $t < 1e30}]
}
set parts [regsub -all -line {^THROUGH (\S+)$} $out "\x01\\1\x02"]
set arrival [arrival_of [lindex [split $parts \x01] 0]]
set pins {}
set untimed {}
foreach part [lrange [split $parts \x01] 1 end] {
    lassign [split $part \x02] pin text
    set t [arrival_of $text]
    lappend pins "$pin $t"
    if {![timed $t]} {lappend untimed $pin}
}
set ok [expr {![llength $bad] && ![llength $missing] && [timed $arrival] && [llength $pins] && ![llength $untimed]}]
set fig [expr {$ok ? "arrival $arrival (library units) through [join $cells {, }]; through each input pin: [join $pins {, }]; no warning or error" \
    : "[llength $bad] warnings/errors [join [lrange $bad 0 2] {; }]; not on the path: [join $missing {, }]; arrival '$arrival'; input pins without a timed path: [expr {[llength $pins] ? [join $untimed {, }] : "none reported"}]"}]
puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name sta_read $fig"
