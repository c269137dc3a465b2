# tclsh gen/list.tcl cells     -> library cell names, one per line
# tclsh gen/list.tcl template  -> "key value" lines of the template, for scripts
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root gen tables.tcl]
lasso::load_tables [file join $root tables]
switch [lindex $argv 0] {
    cells {
        foreach c [lasso::library_cells] {puts [lasso::cell_name {*}$c]}
    }
    template {
        dict for {k v} $lasso::template {puts "$k $v"}
    }
    default {
        puts stderr "usage: tclsh gen/list.tcl cells|template"
        exit 2
    }
}
