# CDL written from the topology table, never from the layout.

namespace eval lasso {}

# A variant's header states its overrides and the call that makes it again
# (lasso::record reads it back); notes add lines (a balance's result).
proc lasso::cdl_text {cell {notes {}}} {
    set name [dict get $cell name]
    set lines [list "* $name: written from tables/[dict get $cell spec family].tcl by gen/cdl.tcl"]
    if {![is_library $name]} {
        set opts [dict merge [dict get $cell opts] [dict create name $name balance {}]]
        set over [dict get $cell overrides]
        if {$over eq ""} {
            set over [expr {$name eq [cell_name [dict get $cell type] [dict get $cell drive]] ? "its table row, outside the library" : "named $name"}]
        }
        lappend lines "* variant of [dict get $cell type] [dict get $cell drive]: $over" \
            "* call: [list [dict get $cell type] [dict get $cell drive] [dict remove $opts balance]]"
    }
    foreach n $notes {lappend lines "* $n"}
    lappend lines ".subckt $name [join [cell_ports $cell]]"
    dict for {role dev} [dict get $cell devices] {
        if {[is_junction $dev]} {
            # area and perim in the units Magic extracts and the kit's netlists
            # carry for diodes (um2 x 1e12, um x 1e6), which LVS compares
            lassign [list [dict get $dev w] [dict get $dev l]] w l
            lappend lines [format "X%s %s %s sky130_fd_pr__%s area=%.4g perim=%.4g" $role \
                [dict get $dev a] [dict get $dev c] [dict get $dev type] [expr {$w * $l * 1e12}] [expr {2 * ($w + $l) * 1e6}]]
            continue
        }
        set nf [dict get $dev nf]
        set w [format %.3f [expr {[dict get $dev w] * $nf}]]
        lappend lines [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s nf=%d" $role \
            [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] \
            [dict get $dev type] $w [dict get $dev l] $nf]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
