# What OpenSTA read for a routed block at one corner equals the flow spec
# (flow/constraints.tcl), each item read back from the tool, never from the
# SDC's text:
#   env BLOCK CORNER LIB NETLIST SDC SPEF ROUTE  sta -no_init -exit tests/flow_spec.tcl
# - the clock: its period and source (get_property), its setup uncertainty
#   as the worst setup path reports it;
# - the limits OpenSTA holds the worst pin to (transition, capacitance,
#   fanout; the spec's lie inside the Liberty's own);
# - the Liberty: the library OpenSTA holds, by its own name, and the voltage
#   and temperature of its operating conditions;
# - the derates as applied: on the worst late and the worst early path, the
#   arrival (from the launching edge) over the same arrival with the derates
#   unset;
# - the SPEF: the RC corner whose parasitics OpenSTA holds, every net's wire
#   capacitance equal to that of ROUTE/route.RC.spef, each RC corner of the
#   spec read apart.
# Prints RESULT PASS|FAIL BLOCK flow_spec_CORNER with the figures, or with
# the items that differ.
set here [file dirname [file normalize [info script]]]
source [file join $here sta_lib.tcl]
source [file join [file dirname $here] flow spec.tcl]
set block $env(BLOCK)
set corner $env(CORNER)
set spec [flow::design_spec $block]
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design $block
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]

# OpenSTA keeps times and capacitances in single precision (7 digits); a
# ten-thousandth is far above that and far below any change worth a check
set tol 1e-4
proc near {a b} {
    return [expr {abs($a - $b) <= $::tol * max(abs($a), abs($b))}]
}
set figs {}
set diffs {}
# one item: the tool's value against the spec's, as FMT shows them
proc item {name tool want fmt} {
    set shown [{*}$fmt $tool]
    if {[string is double -strict $tool] && [string is double -strict $want] ? [near $tool $want] : $tool eq $want} {
        lappend ::figs "$name $shown"
    } else {
        lappend ::diffs "$name $shown (spec [{*}$fmt $want])"
    }
}
# in the report's units, six significant digits (the spec's values hold fewer)
proc as_time {s} {return "[format %.6g [expr {$s / [sta::unit_scale time]}]] [unit_of time]"}
proc as_cap {f} {return "[format %.6g [expr {$f / [sta::unit_scale capacitance]}]] [unit_of capacitance]"}
proc as_is {x} {return $x}

# ---- the clock ------------------------------------------------------------------------
set name [dict get $spec clock]
set clk [get_clocks -quiet $name]
if {$clk eq ""} {
    lappend diffs "clock $name missing"
} else {
    item "clock $name period" [$clk period] [dict get $spec period] as_time
    set sources [lmap p [get_property $clk sources] {get_full_name $p}]
    item "clock $name source" [expr {[llength $sources] ? [join $sources] : "virtual"}] \
        [expr {[dict get $spec port] ne "" ? [dict get $spec port] : "virtual"}] as_is
    # the worst setup path's report: "-150.000000  5850.000000   clock uncertainty"
    set path [report_text report_checks -path_delay max -format full_clock_expanded -digits 6]
    set u 0
    if {[regexp -line {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+clock uncertainty\s*$} $path -> u]} {
        set u [sta::time_ui_sta [expr {-$u}]]
    }
    item "setup uncertainty" $u [dict get $spec uncertainty] as_time
}

# ---- limits: what OpenSTA holds the worst pin to ---------------------------------------------
item max_transition [sta::time_ui_sta [sta::max_slew_check_limit]] [dict get $spec max_transition] as_time
item max_capacitance [sta::capacitance_ui_sta [sta::max_capacitance_check_limit]] [dict get $spec max_capacitance] as_cap
item max_fanout [sta::max_fanout_check_limit] [dict get $spec max_fanout] [list format %g]

# ---- the Liberty ---------------------------------------------------------------------------
set libs [get_libs *]
if {[llength $libs] != 1} {
    lappend diffs "Liberty: [llength $libs] libraries held"
} else {
    set lib [lindex $libs 0]
    item Liberty [get_property $lib name] [flow::liberty_name $block $corner] as_is
    set op [$lib default_operating_conditions]
    item "Liberty voltage" [$op voltage] [flow::supply $block $corner] [list format "%.3g V"]
    item "Liberty temperature" [$op temperature] [dict get [flow::corner_spec $corner] temp] [list format "%.3g C"]
}

# ---- derates as applied ----------------------------------------------------------------------
# the arrival at the end of a path less the arrival at its start (the launching
# clock edge, or the input delay), on the worst path to PIN (or of the design)
proc span {min_max {pin ""}} {
    set pe [expr {$pin eq "" ? [find_timing_paths -path_delay $min_max]
                  : [find_timing_paths -path_delay $min_max -to $pin]}]
    set p [$pe path]
    return [list [$pe pin] [expr {[$p arrival] - [[$p start_path] arrival]}]]
}
lassign [span max] late_pin late_derated
lassign [span min] early_pin early_derated
unset_timing_derate
set derate [dict get $spec derate]
item "derate late" [expr {$late_derated / [lindex [span max $late_pin] 1]}] [dict get $derate late] [list format %.6f]
item "derate early" [expr {$early_derated / [lindex [span min $early_pin] 1]}] [dict get $derate early] [list format %.6f]

# ---- the SPEF: which RC corner's parasitics OpenSTA holds -------------------------------------
proc wire_caps {scene} {
    set caps {}
    foreach net [get_nets *] {dict set caps [get_full_name $net] [$net wire_capacitance $scene max]}
    return $caps
}
set loaded [wire_caps [sta::cmd_scene]]
set total 0
dict for {net c} $loaded {set total [expr {$total + $c}]}
set matched {}
foreach rc [flow::rcs] {
    read_spef -name rc_$rc [flow::spef_file $env(ROUTE) $rc]
    define_scene rc_$rc -liberty $env(LIB) -spef rc_$rc
    set same 1
    dict for {net c} [wire_caps [sta::find_scene rc_$rc]] {
        if {![dict exists $loaded $net] || ![near $c [dict get $loaded $net]]} {
            set same 0
        }
    }
    if {$same} {lappend matched $rc}
}
item "SPEF of RC corner" [expr {[llength $matched] ? [join $matched] : "none of [join [flow::rcs]]"}] \
    [dict get [flow::corner_spec $corner] rc] as_is

set st [expr {[llength $diffs] ? "FAIL" : "PASS"}]
set said [expr {[llength $diffs] ? "differs from the spec: [join $diffs {; }]"
                : "as the spec: [join $figs {, }] ([as_cap $total] of wire in all)"}]
puts "RESULT $st $block flow_spec_$corner $said"
