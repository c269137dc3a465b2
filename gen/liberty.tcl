# Liberty writer: one library per family and corner from the characterization
# results (sim/char.tcl) and the cell widths of the layout.
#   tclsh gen/liberty.tcl write FAMILY CORNER_TAG CELLDIR OUT.lib DAT...
# (the family's library, or a variant's own with its cell alone: make cell;
# a variant is read by its CDL in CELLDIR)
#   tclsh gen/liberty.tcl name FAMILY CORNER_TAG    -> the library's file name
# Output is deterministic: fixed number formats, no paths, no date.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl} {source [file join $root $f]}
lasso::load_tables [file join $root tables]

namespace eval lib {
    # leakage at DLS is femtowatts; 1fW is the smallest unit OpenSTA reads
    variable units {time_unit "1%s" voltage_unit "1V" current_unit "1uA"
        pulling_resistance_unit "1kohm" leakage_power_unit "1fW"}
}

# 0.40 -> 0v40
proc lib::volt_tag {v} {
    return [string map {. v} [format %.2f $v]]
}

proc lib::name {family tag} {
    lasso::parse_corner_tag $tag
    set fam [lasso::family_spec $family]
    set prefix [expr {$family eq "cmos" ? "lasso" : "lasso_$family"}]
    return ${prefix}__${tag}_[volt_tag [dict get $fam vdd]]
}

# Four significant digits: finer than the characterization's accuracy, so the
# regenerated library matches the committed one.
proc lib::num {x} {
    set s [format %.4g $x]
    # no exponent on large values (leakage in fW of a CMOS cell)
    if {[string first e $s] >= 0 && abs($x) >= 1} {set s [format %.0f $s]}
    if {$s eq "-0"} {set s 0}
    return $s
}

proc lib::num_list {xs} {
    return "\"[join [lmap x $xs {num $x}] {, }]\""
}

# Width and height of a cell from its layout's FIXED_BBOX (Magic internal
# units: 0.01 um lambda scaled by magscale).
proc lib::cell_area {celldir name} {
    set text [lasso::read_file [file join $celldir $name.mag]]
    if {![regexp -line {^magscale (\d+) (\d+)} $text -> mn md]} {set mn 1; set md 1}
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x0 y0 x1 y1]} {
        error "liberty: $name.mag has no FIXED_BBOX"
    }
    set u [expr {0.01 * $mn / $md}]
    return [expr {($x1 - $x0) * $u * ($y1 - $y0) * $u}]
}

proc lib::header {family tag corner temp idx absent} {
    variable units
    set fam [lasso::family_spec $family]
    set v [dict get $fam vdd]
    set unit [dict get $fam unit]
    set name [name $family $tag]
    set opc ${tag}_[volt_tag $v]
    set what [dict get {dls "DLS (dynamic leakage suppression) family" cmos "CMOS reference family"} $family]
    set out [list "/* lasso-leak standard cells for sky130A: $what, process corner $corner, $temp C, VDD $v V." \
        " * Characterized by sim/char.tcl: ngspice on Magic RC-extracted netlists (sky130A models, corner $corner)," \
        " * an ideal input ramp and a capacitor on the output, each input edge from the operating point of the" \
        " * input state before it.  Delays from 50% of VDD at the input to 50% at the output; transitions 20%-80%" \
        " * of VDD; internal_power in fJ per edge (fF x V^2): supply energy from the start of the input ramp until" \
        " * five output transitions past the output's 50% or the ramp's end, whichever is later, less the supply" \
        " * current at the operating point of the state before the edge until the output's 50% and of the state" \
        " * after from then on (at the run's own gmin, whose junction currents the edge's supply charge holds too)," \
        " * and on a rising output less the charge put on the load." \
        " * Input capacitance: charge into the pin over an edge / VDD (slew [lindex [dict get $idx slew] [mid_slew $idx]] $unit, load [lindex [dict get $idx load] 0] fF)." \
        " * A quasi-static ramp up and down with a settling hold at each input state gives the switch points and the" \
        " * output levels; leakage per input state is the supply current of the C-only netlist settled by a transient" \
        " * from all nodes at 0, with gmin a hundredth of the runs' (sim/lib.tcl settle_lines; 0 where below the" \
        " * solver's current resolution, abstol).  Support cells: leakage settled the same way, a pin's with it at VDD."]
    # a cell whose output misses VOH or VOL here is left out, named with its levels
    dict for {cell why} $absent {lappend out " * Not in this library: $cell does not work at this corner: $why."}
    lset out end "[lindex $out end] */"
    lappend out "library ($name) \{" "  technology (cmos);" "  delay_model : table_lookup;"
    dict for {k val} $units {lappend out "  $k : \"[format $val $unit]\";"}
    lappend out "  capacitive_load_unit (1, ff);" \
        "  nom_process : 1.0;" "  nom_voltage : [num $v];" "  nom_temperature : [num $temp];" \
        "  operating_conditions ($opc) {" "    process : 1.0;" "    voltage : [num $v];" \
        "    temperature : [num $temp];" "  }" "  default_operating_conditions : $opc;"
    foreach e {rise fall} {
        lappend out "  input_threshold_pct_$e : 50.0;" "  output_threshold_pct_$e : 50.0;" \
            "  slew_lower_threshold_pct_$e : 20.0;" "  slew_upper_threshold_pct_$e : 80.0;"
    }
    lappend out "  slew_derate_from_library : 1.0;" \
        "  default_max_transition : [num [lindex [dict get $idx slew] end]];" \
        "  default_cell_leakage_power : 0.0;" "  default_fanout_load : 1.0;" \
        "  default_input_pin_cap : 0.0;" "  default_output_pin_cap : 0.0;" "  default_inout_pin_cap : 0.0;"
    foreach {p val} [list VPWR $v VGND 0 VPB $v VNB 0] {lappend out "  voltage_map ($p, [num $val]);"}
    foreach a {lasso_voh lasso_vol lasso_switch_up lasso_switch_down} {lappend out "  define ($a, cell, float);"}
    set n [llength [dict get $idx slew]]x[llength [dict get $idx load]]
    # power tables name the input axis input_transition_time (OpenSTA
    # rejects input_net_transition there)
    foreach {kind tname axis} [list lu_table_template delay_$n input_net_transition \
                                   power_lut_template energy_$n input_transition_time] {
        lappend out "  $kind ($tname) {" "    variable_1 : $axis;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([num_list [dict get $idx slew]]);" "    index_2 ([num_list [dict get $idx load]]);" "  }"
    }
    return $out
}

# the table row the input capacitance is read at
proc lib::mid_slew {idx} {
    return [expr {([llength [dict get $idx slew]] - 1) / 2}]
}

proc lib::pg_pins {} {
    return [list \
        "    pg_pin (VPWR) {" "      pg_type : primary_power;" "      voltage_name : VPWR;" "      related_bias_pin : VPB;" "    }" \
        "    pg_pin (VGND) {" "      pg_type : primary_ground;" "      voltage_name : VGND;" "      related_bias_pin : VNB;" "    }" \
        "    pg_pin (VPB) {" "      pg_type : nwell;" "      physical_connection : device_layer;" "      voltage_name : VPB;" "    }" \
        "    pg_pin (VNB) {" "      pg_type : pwell;" "      physical_connection : device_layer;" "      voltage_name : VNB;" "    }"]
}

proc lib::related_rails {} {
    return [list "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"]
}

# One table: rows over input slew, columns over load, values in `unit` seconds
# (or scale); the index comes from the template.
proc lib::table {group tname tables edge key scale} {
    set rows {}
    foreach i [lsort -integer [dict keys $tables]] {
        set row [dict get $tables $i]
        set vals [lmap j [lsort -integer [dict keys $row]] {expr {[dict get $row $j $edge $key] / $scale}}]
        lappend rows [num_list $vals]
    }
    return [list "        $group ($tname) {" "          values ([join $rows ", \\\n                  "]);" "        }"]
}

# Charge into the input over its `edge` at one table point (keyed by the
# output edge, each knowing the input edge that caused it).
proc lib::input_charge {pt edge} {
    foreach e {rise fall} {
        if {[dict get $pt $e in] eq $edge} {return [dict get $pt $e qin]}
    }
    error "liberty: no input $edge at this point"
}

# A logic cell: an input pin per arc with its capacitance (from its own
# arc's input charge), the output with one timing and one internal_power
# group per related pin, leakage per `when` state (the characterizer's
# order) and their mean as cell_leakage_power.
proc lib::logic_cell {d area} {
    set v [dict get $d vdd]
    set s [dict get {ms 1e-3 ns 1e-9} [dict get $d unit]]
    set idx [dict get $d index]
    set n [llength [dict get $idx slew]]x[llength [dict get $idx load]]
    set name [dict get $d name]
    set cell [lasso::record $name $::celldir]
    set arcs [dict get $d arcs]
    set leak [dict get $d leakage]
    set mean [expr {[tcl::mathop::+ {*}[dict values $leak]] / [dict size $leak] * 1e15}]
    set out [list "  /* $name: output levels VOH [format %.4f [dict get $d voh]] V, VOL [format %.4f [dict get $d vol]] V;" \
        "   * switch points on a quasi-static ramp: [format %.4f [dict get $d sw_up]] V up, [format %.4f [dict get $d sw_dn]] V down (hysteresis [format %.0f [expr {1000 * abs([dict get $d sw_up] - [dict get $d sw_dn])}]] mV). */" \
        "  cell ($name) {" "    area : [num $area];" "    cell_leakage_power : [num $mean];"]
    dict for {w x} $leak {
        lappend out "    leakage_power () {" "      when : \"$w\";" "      value : [num [expr {$x * 1e15}]];" "    }"
    }
    lappend out "    lasso_voh : [format %.4f [dict get $d voh]];" "    lasso_vol : [format %.4f [dict get $d vol]];" \
        "    lasso_switch_up : [format %.4f [dict get $d sw_up]];" "    lasso_switch_down : [format %.4f [dict get $d sw_dn]];"
    lappend out {*}[pg_pins]
    dict for {p arc} $arcs {
        set pt [dict get $arc tables [mid_slew $idx] 0]
        set crise [expr {[input_charge $pt rise] / $v * 1e15}]
        set cfall [expr {-[input_charge $pt fall] / $v * 1e15}]
        lappend out "    pin ($p) {" "      direction : input;" \
            "      capacitance : [num [expr {($crise + $cfall) / 2}]];" \
            "      rise_capacitance : [num $crise];" "      fall_capacitance : [num $cfall];" \
            "      max_transition : [num [lindex [dict get $idx slew] end]];" {*}[related_rails] "    }"
    }
    foreach {o func} [dict get $cell spec function] {
        lappend out "    pin ($o) {" "      direction : output;" "      function : \"$func\";" \
            "      max_capacitance : [num [lindex [dict get $idx load] end]];" {*}[related_rails]
        dict for {p arc} $arcs {
            if {[dict get $arc out] ne $o} continue
            lappend out "      timing () {" "        related_pin : \"$p\";" "        timing_sense : [dict get $arc sense];" \
                "        timing_type : combinational;"
            foreach {group edge key} {cell_rise rise delay rise_transition rise transition cell_fall fall delay fall_transition fall transition} {
                lappend out {*}[table $group delay_$n [dict get $arc tables] $edge $key $s]
            }
            lappend out "      }"
        }
        dict for {p arc} $arcs {
            if {[dict get $arc out] ne $o} continue
            lappend out "      internal_power () {" "        related_pin : \"$p\";"
            foreach {group edge} {rise_power rise fall_power fall} {
                lappend out {*}[table $group energy_$n [dict get $arc tables] $edge energy 1e-15]
            }
            lappend out "      }"
        }
        lappend out "    }"
    }
    lappend out "  }"
    return $out
}

# Support cells: tie outputs are constants; tap, fill, decap and the diode
# carry no logic and are kept away from synthesis and optimisation (the flow
# places them by name).
proc lib::support_cell {name r area} {
    set cell [lasso::record $name $::celldir]
    set type [dict get $cell type]
    set out {}
    if {[dict exists $r level]} {
        lappend out "  /* $name: output levels [join [lmap {p x} [dict get $r level] {format "%s %.4f V" $p $x}] {, }]. */"
    }
    # an input pin (the diode's) leaks through itself when high, the rails
    # leak when it is low
    set pins [expr {[dict exists $r pin] ? [dict get $r pin] : {}}]
    set leak [dict get $r leakage]
    set states {}
    dict for {p pr} $pins {
        lappend states $p [dict get $pr leakage] !$p $leak
        set leak [expr {($leak + [dict get $pr leakage]) / 2}]
    }
    lappend out "  cell ($name) {" "    area : [num $area];" \
        "    cell_leakage_power : [num [expr {$leak * 1e15}]];"
    foreach {w x} $states {
        lappend out "    leakage_power () {" "      when : \"$w\";" "      value : [num [expr {$x * 1e15}]];" "    }"
    }
    if {$type ne "tie"} {lappend out "    dont_touch : true;" "    dont_use : true;"}
    lappend out {*}[pg_pins]
    dict for {p pr} $pins {
        lappend out "    pin ($p) {" "      direction : input;" \
            "      capacitance : [num [expr {[dict get $pr capacitance] * 1e15}]];" {*}[related_rails] "    }"
    }
    foreach {p val} [dict get $cell spec function] {
        lappend out "    pin ($p) {" "      direction : output;" "      function : \"$val\";" {*}[related_rails] "    }"
    }
    lappend out "  }"
    return $out
}

proc lib::write {family tag celldir out dats} {
    set logic {}
    set support {}
    set absent [dict create]
    foreach path $dats {
        set d [lasso::read_file $path]
        if {[dict get $d family] ne $family || [dict get $d corner] ne $tag} {
            error "liberty: $path holds [dict get $d family] [dict get $d corner], not $family $tag"
        }
        if {[dict exists $d support]} {
            set support [dict get $d support]
        } elseif {[dict exists $d unusable]} {
            dict set absent [dict get $d name] [dict get $d unusable]
        } else {
            lappend logic $d
        }
    }
    if {![llength $logic]} {error "liberty: $family $tag has no logic cell[join [lmap {c why} $absent {string cat "; $c: " $why}] {}]"}
    set idx [dict get [lindex $logic 0] index]
    lassign [lasso::parse_corner_tag $tag] corner temp
    set lines [header $family $tag $corner $temp $idx $absent]
    # cells in library order (the tables' order), as lasso::library_cells
    # gives, then any variant (make cell) by name
    set order [lmap c [lasso::library_cells] {lasso::cell_name {*}$c}]
    foreach d $logic {
        if {[dict get $d name] ni $order} {lappend order [dict get $d name]}
    }
    foreach name $order {
        foreach d $logic {
            if {[dict get $d name] eq $name} {
                if {[dict get $d index] ne $idx} {error "liberty: $name has another index"}
                lappend lines "" {*}[logic_cell $d [cell_area $celldir $name]]
            }
        }
        if {[dict exists $support $name]} {
            lappend lines "" {*}[support_cell $name [dict get $support $name] [cell_area $celldir $name]]
        }
    }
    lappend lines "\}"
    set tmp $out.tmp[pid]
    set f [open $tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $tmp $out
}

switch [lindex $argv 0] {
    write {
        lassign $argv - family tag celldir out
        lib::write $family $tag $celldir $out [lrange $argv 5 end]
    }
    name {puts [lib::name [lindex $argv 1] [lindex $argv 2]]}
    default {
        puts stderr "usage: tclsh gen/liberty.tcl write FAMILY CORNER_TAG CELLDIR OUT.lib DAT... | name FAMILY CORNER_TAG"
        exit 2
    }
}
