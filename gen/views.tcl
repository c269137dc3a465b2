# Views written from the tables without Magic:
#   tclsh gen/views.tcl verilog NAME OUT.v LIBDIR [CELLDIR]
# NAME: a library cell, or a variant whose CDL is in CELLDIR.  The specify
# delays of a logic cell are its tt Liberty's (in LIBDIR) at the middle point
# of the tables (input transition and load), in the family's time unit.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl gen/libparse.tcl gen/verilog.tcl} {source [file join $root $f]}
lasso::load_tables [file join $root tables]

lassign $argv view name out libdir celldir
set cell [lasso::record $name $celldir]
switch $view {
    verilog {lasso::write_file $out [lasso::verilog_text $cell [lasso::liberty_delays $cell $libdir]]}
    default {error "view: '$view' is unknown (allowed: verilog)"}
}
