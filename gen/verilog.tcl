# Verilog model of a cell, from its table row: a functional model with a
# specify block, power pins under USE_POWER_PINS, readable by Icarus and Yosys.

namespace eval lasso {}

# Verilog expression of a table function: a constant ("1", "0") or a
# Liberty-style expression of pins with ! & | ^ and parentheses ("!A",
# "!(A&B)"), written with Verilog's operators ("~A", "~(A & B)").
proc lasso::verilog_expr {f} {
    if {[regexp {^[01]$} $f]} {return "1'b$f"}
    set tokens [regexp -all -inline {[A-Za-z_]\w*|[!&|^()]|\S} $f]
    set depth 0
    set out ""
    foreach tok $tokens {
        switch -regexp -- $tok {
            {^\w+$}    {append out $tok}
            {^!$}      {append out "~"}
            {^[&|^]$}  {append out " $tok "}
            {^\($}     {append out $tok; incr depth}
            {^\)$}     {append out $tok; if {[incr depth -1] < 0} break}
            default    {set depth -1; break}
        }
    }
    if {$out eq "" || $depth != 0} {
        error "verilog: function '$f' is not understood (allowed: pins with ! & | ^ and parentheses, or 1 or 0)"
    }
    return $out
}

# delays: dict "IN OUT" -> {rise fall} in the family's time unit; empty: no specify
proc lasso::verilog_text {cell {delays {}}} {
    set name [dict get $cell name]
    set spec [dict get $cell spec]
    set pins [dict get $spec pins]
    set sig [dict keys $pins]
    # the supplies in the library's port order (the CDL's), after the signals
    set power [lrange [cell_ports $cell] [llength $sig] end]
    set family [dict get $spec family]
    set unit [expr {$family eq "support" ? "ns" : [dict get [family_spec $family] unit]}]
    set lines [list "// $name: from tables/$family.tcl by gen/verilog.tcl" \
        "`timescale 1$unit / 1[dict get {ms us us ns ns ps} $unit]" "`celldefine" \
        "module $name ([join $sig {, }]" "`ifdef USE_POWER_PINS" \
        "    [expr {[llength $sig] ? ", " : ""}][join $power {, }]" "`endif" ");"]
    foreach {pin dir} $pins {lappend lines "    $dir $pin;"}
    lappend lines "`ifdef USE_POWER_PINS" "    inout [join $power {, }];" "`endif"
    foreach {out f} [dict get $spec function] {
        lappend lines "    assign $out = [verilog_expr $f];"
    }
    set arcs {}
    foreach {out f} [dict get $spec function] {
        foreach {in dir} $pins {
            if {$dir eq "input" && [regexp "\\m$in\\M" $f]} {lappend arcs [list $in $out]}
        }
    }
    if {[llength $arcs] && ![dict size $delays]} {
        lappend lines "    // no specify block: not characterized (make cell gives it a Liberty and delays)"
    } elseif {[llength $arcs]} {
        lappend lines "    specify"
        foreach arc $arcs {
            lassign $arc in out
            set d [dict get $delays "$in $out"]
            lappend lines [format "        (%s => %s) = (%s, %s);" $in $out {*}$d]
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# Delays {rise fall} per arc "IN OUT" from the tt library of the cell's family
# in libdir; none for a cell the library does not hold (a variant before it
# is characterized) or a support cell.
proc lasso::liberty_delays {cell libdir} {
    set family [dict get $cell spec family]
    if {$family eq "support"} {return {}}
    set v [string map {. v} [format %.2f [dict get [family_spec $family] vdd]]]
    set prefix [expr {$family eq "dls" ? "lasso_dls" : "lasso"}]
    set path [file join $libdir ${prefix}__tt_025C_$v.lib]
    if {![file exists $path]} {return {}}
    set f [open $path]
    set lib [liberty::parse [read $f]]
    close $f
    set cells [lmap c [liberty::children $lib cell] {lindex [dict get $c args] 0}]
    if {[dict get $cell name] ni $cells} {return {}}
    set c [liberty::child $lib cell [dict get $cell name]]
    set out {}
    foreach pin [liberty::children $c pin] {
        foreach tim [liberty::children $pin timing] {
            set d {}
            foreach kind {cell_rise cell_fall} {
                set t [liberty::table $lib [liberty::child $tim $kind]]
                set i [expr {[llength [dict get $t index_1]] / 2}]
                set j [expr {[llength [dict get $t index_2]] / 2}]
                lappend d [lindex [dict get $t values] $i $j]
            }
            dict set out "[liberty::attr $tim related_pin] [lindex [dict get $pin args] 0]" $d
        }
    }
    return $out
}
