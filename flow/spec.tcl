# The flow spec (flow/constraints.tcl): its loader, its accessors, and the
# SDC written from it.  Sourced by flow/block.tcl (openroad), the block
# checks (sta) and tests/sta_read.tcl; from the shell:
#   tclsh flow/spec.tcl sdc DESIGN LIB OUT.sdc  -> the design's SDC in LIB's units
#   tclsh flow/spec.tcl make                    -> corners and families as make assignments
# Values are SI; an SDC carries them in the units of the Liberty the tools
# read first (OpenROAD and OpenSTA read SDC numbers in that library's units).
namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rc_pattern ""
    variable corners [dict create]
    variable families [dict create]
    variable designs [dict create]
}
source [file join $flow::root tech template.tcl]
source [file join $flow::root gen tables.tcl]
source [file join $flow::root gen libparse.tcl]
lasso::load_tables [file join $flow::root tables]

# ---- the spec's entries -------------------------------------------------------------
proc flow::rc_rules {pattern} {
    variable rc_pattern $pattern
}
proc flow::corner {name spec} {
    variable corners
    dict set corners $name $spec
}
proc flow::family {name spec} {
    variable families
    dict set families $name $spec
}
proc flow::design {name spec} {
    variable designs
    dict set designs $name $spec
}
source [file join $flow::root flow constraints.tcl]

# ---- accessors ----------------------------------------------------------------------
proc flow::corners {} {
    variable corners
    return [dict keys $corners]
}
proc flow::corner_spec {name} {
    variable corners
    if {![dict exists $corners $name]} {error "flow: no corner '$name' (the spec has: [dict keys $corners])"}
    return [dict get $corners $name]
}
# the Liberty tag of a corner, as the library files name it: tt_025C, ff_n05C
proc flow::corner_tag {name} {
    set c [corner_spec $name]
    return [lasso::corner_tag [dict get $c process] [dict get $c temp]]
}
# the RC corners the spec names, each once
proc flow::rcs {} {
    return [lsort -unique [lmap c [corners] {dict get [corner_spec $c] rc}]]
}
proc flow::rc_file {rc} {
    variable rc_pattern
    global env
    if {![info exists env(PDK_ROOT)]} {error "flow: PDK_ROOT is not set (the RC rules lie under it)"}
    set f [file join $env(PDK_ROOT) [format $rc_pattern $rc]]
    if {![file readable $f]} {error "flow: no RC rules for corner $rc: $f"}
    return $f
}
# where flow/block.tcl writes the parasitics of an RC corner
proc flow::spef_file {dir rc} {
    return [file join $dir route.$rc.spef]
}
# a design's constraints: its own and its family's
proc flow::design_spec {name} {
    variable designs
    variable families
    if {![dict exists $designs $name]} {error "flow: no design '$name' (the spec has: [dict keys $designs])"}
    set d [dict get $designs $name]
    return [dict merge [dict get $families [dict get $d family]] $d]
}
# the supply of a design at a corner, V
proc flow::supply {design corner} {
    set fam [lasso::family_spec [dict get [design_spec $design] family]]
    return [expr {[dict get $fam vdd] * [dict get [corner_spec $corner] supply]}]
}
# the name of the library a design is timed with at a corner (gen/liberty.tcl
# names it; the supply must be the one the library is characterized at)
proc flow::liberty_name {design corner} {
    set family [dict get [design_spec $design] family]
    set vdd [dict get [lasso::family_spec $family] vdd]
    if {abs([supply $design $corner] - $vdd) > 1e-9} {
        error "flow: corner $corner asks [supply $design $corner] V; $family libraries exist at $vdd V only"
    }
    return [exec tclsh [file join $flow::root gen liberty.tcl] name $family [corner_tag $corner]]
}

# ---- SDC --------------------------------------------------------------------------------
# SI seconds and farads per unit of a Liberty: its time_unit and capacitive_load_unit
proc flow::liberty_units {lib} {
    set f [open $lib]
    set top [liberty::parse [read $f]]
    close $f
    set scale {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 ff 1e-15 pf 1e-12}
    if {![regexp {^(\d+)(ms|us|ns|ps|s)$} [liberty::attr $top time_unit] -> n t]} {
        error "flow: $lib: time_unit '[liberty::attr $top time_unit]'"
    }
    lassign [lindex [dict get $top calls capacitive_load_unit] 0] cn cu
    set cu [string tolower $cu]
    if {![dict exists $scale $cu]} {error "flow: $lib: capacitive_load_unit ($cn, $cu)"}
    return [dict create time [expr {$n * [dict get $scale $t]}] cap [expr {$cn * [dict get $scale $cu]}]]
}

# a spec value in a unit (1 for a plain number), as the SDC writes it: six
# significant digits, exact for the spec's values, which hold fewer
proc flow::in {d key unit} {
    return [format %.6g [expr {[dict get $d $key] / $unit}]]
}

proc flow::sdc_text {design lib} {
    set d [design_spec $design]
    set u [liberty_units $lib]
    set t [dict get $u time]
    set c [dict get $u cap]
    set clk [dict get $d clock]
    set port [dict get $d port]
    set source [expr {$port eq "" ? "" : " \[get_ports $port\]"}]
    set derate [dict get $d derate]
    return [join [list \
        "# $design: written by flow/spec.tcl from flow/constraints.tcl, in the units of" \
        "# [file tail $lib]: time [format %g $t] s, capacitance [format %g $c] F" \
        "create_clock -name $clk -period [in $d period $t]$source" \
        "set_clock_uncertainty -setup [in $d uncertainty $t] \[get_clocks $clk\]" \
        "set_input_delay [in $d input_delay $t] -clock $clk \[all_inputs -no_clocks\]" \
        "set_output_delay [in $d output_delay $t] -clock $clk \[all_outputs\]" \
        "set_input_transition [in $d input_transition $t] \[all_inputs\]" \
        "set_load [in $d load $c] \[all_outputs\]" \
        "set_timing_derate -early [in $derate early 1]" \
        "set_timing_derate -late [in $derate late 1]" \
        "set_max_transition [in $d max_transition $t] \[current_design\]" \
        "set_max_capacitance [in $d max_capacitance $c] \[current_design\]" \
        "set_max_fanout [in $d max_fanout 1] \[current_design\]"] \n]
}

proc flow::write_sdc {design lib out} {
    set text [sdc_text $design $lib]
    set f [open $out w]
    puts $f $text
    close $f
}

# ---- make ---------------------------------------------------------------------------------
# FLOW_CORNERS in the spec's order, per corner its Liberty tag and RC corner,
# per design its family
proc flow::make_text {} {
    variable designs
    set out {}
    foreach c [corners] {
        lappend out FLOW_CORNERS+=$c corner_lib_$c:=[corner_tag $c] corner_rc_$c:=[dict get [corner_spec $c] rc]
    }
    foreach d [dict keys $designs] {
        lappend out family_$d:=[dict get [design_spec $d] family]
    }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch [lindex $argv 0] {
        sdc {flow::write_sdc {*}[lrange $argv 1 end]}
        make {puts [flow::make_text]}
        default {
            puts stderr "usage: tclsh flow/spec.tcl sdc DESIGN LIB OUT.sdc | make"
            exit 2
        }
    }
}
