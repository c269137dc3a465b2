# Views written from the tables without Magic:
#   tclsh gen/views.tcl verilog NAME OUT.v     (NAME: lasso__TYPE_DRIVE)
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {tech/template.tcl gen/tables.tcl gen/verilog.tcl} {source [file join $root $f]}
lasso::load_tables [file join $root tables]

# lasso__dls_inv_2 -> {dls_inv 2}
proc lasso::parse_name {name} {
    if {![regexp {^lasso__(.+)_(\d+)$} $name -> type drive]} {
        error "name: '$name' is not a library cell name (lasso__TYPE_DRIVE)"
    }
    return [list $type $drive]
}

proc lasso::write_file {path text} {
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

lassign $argv view name out
set cell [lasso::resolve {*}[lasso::parse_name $name]]
switch $view {
    verilog {lasso::write_file $out [lasso::verilog_text $cell]}
    default {error "view: '$view' is unknown (allowed: verilog)"}
}
