# tclsh gen/list.tcl cells     -> library cell names, one per line
# tclsh gen/list.tcl template  -> "key value" lines of the template, for scripts
# tclsh gen/list.tcl benches CELL...  -> CELL.FAMILY_CORNER for each bench a
#     cell gets: logic cells in their family, support cells in both
# tclsh gen/list.tcl logic CELL...  -> the logic cells among them (not support)
# tclsh gen/list.tcl outputs CELL... -> the cells among them with an output pin
# tclsh gen/list.tcl balance CELL    -> the balance target make balance gives it
# tclsh gen/list.tcl limit CELL      -> its family's rise/fall limit
# tclsh gen/list.tcl family CELL [CELLDIR] -> its family
# tclsh gen/list.tcl kit CELL...     -> "CELL KITCELL" for each CMOS cell with a
#     kit hd cell of the same function and drive (its twin in comparisons)
# tclsh gen/list.tcl corners         -> the corner tags make corners writes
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
    benches {
        foreach name [lrange $argv 1 end] {
            regexp {^lasso__(.+)_(\d+)$} $name -> type drive
            set fam [dict get [lasso::type_spec $type] family]
            set fams [expr {$fam eq "support" ? [dict keys $lasso::families] : [list $fam]}]
            foreach f $fams {
                foreach corner [dict get [lasso::family_spec $f] corners] {puts $name.${f}_$corner}
            }
        }
    }
    logic {
        foreach name [lrange $argv 1 end] {
            regexp {^lasso__(.+)_(\d+)$} $name -> type drive
            if {[lasso::is_logic [lasso::type_spec $type]]} {puts $name}
        }
    }
    outputs {
        foreach name [lrange $argv 1 end] {
            regexp {^lasso__(.+)_(\d+)$} $name -> type drive
            if {[llength [lasso::pins_of [lasso::resolve $type $drive] output]]} {puts $name}
        }
    }
    family {
        # the family a cell is characterized in (a variant read by its CDL in CELLDIR)
        puts [dict get [lasso::record [lindex $argv 1] [lindex $argv 2]] spec family]
    }
    balance - limit {
        # the family's rise/fall limit; make balance's target is half of it
        regexp {^lasso__(.+)_(\d+)$} [lindex $argv 1] -> type drive
        set limit [dict get [lasso::family_spec [dict get [lasso::type_spec $type] family]] balance]
        puts [expr {[lindex $argv 0] eq "balance" ? $limit / 2.0 : $limit}]
    }
    kit {
        global env
        set mag [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
        foreach name [lrange $argv 1 end] {
            regexp {^lasso__(.+)_(\d+)$} $name -> type drive
            set spec [lasso::type_spec $type]
            if {[dict get $spec family] ne "cmos" || ![lasso::is_logic $spec]} continue
            set twin sky130_fd_sc_hd__${type}_$drive
            if {[file exists [file join $mag $twin.mag]]} {puts "$name $twin"}
        }
    }
    corners {
        puts [join [lasso::sweep_tags] \n]
    }
    default {
        puts stderr "usage: tclsh gen/list.tcl cells|template|benches CELL..|logic CELL..|outputs CELL..|balance CELL|limit CELL|family CELL [CELLDIR]|kit CELL..|corners"
        exit 2
    }
}
