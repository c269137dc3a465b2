# OpenSTA on a routed block at one corner of the flow spec:
#   env BLOCK CORNER LIB NETLIST SDC SPEF CFG  sta -no_init -exit tests/block_sta.tcl
# Reads the corner's Liberty, the routed netlist and the SPEF of the corner's
# RC corner; reports the critical path, the clock skew (report_clock_skew)
# and, as the replica's tree ends in delay lines rather than registers, the
# latency spread of the tree's leaves; checks that timing is met, that every
# output port the netlist feeds from an input port is timed, that there is
# no unconstrained endpoint and no net without parasitics, and that no pin
# passes the transition, capacitance and fanout limits OpenSTA applies (the
# SDC's, or a pin's own in the Liberty where tighter).  Prints RESULT
# PASS|FAIL BLOCK block_sta_CORNER ... with the figures.
set block $env(BLOCK)
set check block_sta_$env(CORNER)
source [file join [file dirname [file normalize [info script]]] sta_lib.tcl]
source $env(CFG)
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design $block
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]

proc t {seconds} {sta::format_time $seconds 3}
set unit [unit_of time]
set fails {}

puts "== units"
report_units
puts "== critical path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pin} -digits 3
puts "== every endpoint"
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint -format end -digits 3
puts "== hold"
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 3

# the worst path and its slack
set pe [find_timing_paths -path_delay max -group_path_count 1]
if {$pe eq ""} {
    lappend fails "no timed path"
    set slack_txt "none"
} else {
    set slack [$pe slack]
    set path [$pe path]
    set from [get_full_name [[$path start_path] pin]]
    set to [get_full_name [$pe pin]]
    set slack_txt "worst slack [t $slack] $unit ($from -> $to)"
    if {$slack < 0} {lappend fails "negative slack"}
}

# The endpoints the design holds: every output port whose fan-in in the
# routed netlist (through every instance from its input pins to its outputs,
# whatever its Liberty function says) reaches an input port.  A side input
# is held where it sensitizes the path, so each must be timed; a Liberty
# function that makes a tied gate constant drops its paths, which OpenSTA
# does not list as unconstrained.  An output fed only by ties (`held`) is
# constant by design.
proc inputs_feeding {port} {
    set todo [list [[sta::top_instance] find_pin $port]]
    set seen {}
    set found {}
    while {[llength $todo]} {
        set todo [lassign $todo load]
        set it [$load connected_pin_iterator]
        while {[$it has_next]} {
            set p [$it next]
            set name [get_full_name $p]
            if {![$p is_driver] || $name in $seen} continue
            lappend seen $name
            if {[$p is_top_level_port]} {
                lappend found $name
            } else {
                lappend todo {*}[get_pins -of_objects [$p instance] -filter "direction == input"]
            }
        }
        $it finish
    }
    return [lsort $found]
}
puts "== expected endpoints"
set expected {}
set untimed {}
foreach port [lsort [lmap p [get_ports -filter "direction == output" *] {get_full_name $p}]] {
    set from [inputs_feeding $port]
    if {![llength $from]} {
        puts "$port: fed by no input port, not expected"
        continue
    }
    lappend expected $port
    set timed [llength [find_timing_paths -to [get_ports $port] -path_delay max]]
    puts "$port: fed from [join $from], [expr {$timed ? "timed" : "NOT TIMED"}]"
    if {!$timed} {lappend untimed $port}
}
set ends [expr {[llength $expected] - [llength $untimed]}]
if {![llength $expected]} {lappend fails "no output port fed from an input port"}
if {[llength $untimed]} {lappend fails "expected endpoints not timed: [join $untimed]"}

# endpoints without a constraint.  The supply ports (VPWR, VGND) are ports of
# the routed netlist whose nets reach no pin (the rails carry them): they are
# listed apart; any other name check_setup lists fails the check.
puts "== check_setup"
set setup [report_text check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
               -no_input_delay -no_output_delay -loops -generated_clocks]
puts $setup
set bare {}
set listed {}
foreach line [split $setup \n] {
    if {![regexp {^\s+(\S+)$} $line -> name] || $name in $bare || $name in $listed} continue
    set port [get_ports -quiet $name]
    if {$port ne "" && [llength [get_pins -quiet -of_objects [get_nets -quiet $name]]] == 0} {
        lappend bare $name
    } else {
        lappend listed $name
    }
}
set nunc [llength $listed]
if {$nunc} {lappend fails "check_setup lists [join $listed]"}
# every driver has parasitics but the bare supply ports and outputs that
# drive nothing (a tie's unused output)
puts "== parasitics"
set ann [report_text report_parasitic_annotation -report_unannotated]
puts $ann
set in_list 0
foreach line [split $ann \n] {
    if {[regexp {^Found} $line]} {
        set in_list [regexp {unannotated drivers} $line]
        continue
    }
    if {!$in_list || ![regexp {^\s+(\S+)$} $line -> name]} continue
    if {$name in $bare} continue
    set pin [get_pins -quiet $name]
    if {$pin ne ""} {
        set net [get_nets -quiet -of_objects $pin]
        if {$net in {"" NULL} || [llength [get_pins -of_objects $net]] <= 1} continue
    }
    lappend fails "no parasitics on $name"
}

# clock skew between registers, if OpenSTA finds any
puts "== report_clock_skew"
set skew [report_text report_clock_skew -digits 3]
puts $skew
set skew_txt [expr {[regexp {No launch/capture paths found} $skew] ? "report_clock_skew: no launch/capture paths" : [string trim $skew]}]

# the tree's leaves: clock buffers driving any cell that is not a clock buffer;
# a leaf's latency, per edge at its output, is its latest arrival less the
# arrival at the path's start (the clock port's edge)
puts "== leaf latencies"
set bufs [dict get $cfg clock_bufs]
set lat {}
foreach inst [get_cells *] {
    if {[get_property $inst ref_name] ni $bufs} continue
    set y [get_pins -of_objects $inst -filter "direction == output"]
    set loads [get_pins -of_objects [get_nets -of_objects $y] -filter "direction == input"]
    set leaf 0
    foreach l $loads {
        if {[get_property [get_cells -of_objects $l] ref_name] ni $bufs} {set leaf 1}
    }
    if {!$leaf} continue
    set name [get_full_name $y]
    foreach rf {rise fall} {
        set p [sta::vertex_worst_arrival_path_rf [lindex [$y vertices] 0] $rf max]
        if {$p eq "NULL"} {error "block_sta: no $rf arrival at $name"}
        set l [expr {[$p arrival] - [[$p start_path] arrival]}]
        dict lappend lat $rf $l
        puts "leaf $name $rf latency [t $l] $unit"
    }
}
set spread_txt {}
set nleaves 0
foreach rf {rise fall} {
    if {![dict exists $lat $rf]} continue
    set v [lsort -real [dict get $lat $rf]]
    set nleaves [llength $v]
    lappend spread_txt "$rf [t [expr {[lindex $v end] - [lindex $v 0]}]] $unit"
}
if {$nleaves == 0} {lappend fails "no clock tree leaves timed"}

# design rules: the worst pin of each, as limit less slack (report units)
puts "== limits"
report_check_types -max_slew -max_capacitance -max_fanout -verbose
set limits_txt {}
foreach {rule kind unit} [list slew max_transition [unit_of time] capacitance max_capacitance [unit_of capacitance] \
                              fanout max_fanout ""] {
    set limit [sta::max_${rule}_check_limit]
    set worst [expr {$limit - [sta::max_${rule}_check_slack]}]
    lappend limits_txt [string trim "$kind [format %.4g $worst] of [format %.4g $limit] $unit"]
    set n [sta::max_${rule}_violation_count]
    if {$n} {lappend fails "$n pins past $kind"}
}

set st [expr {[llength $fails] ? "FAIL" : "PASS"}]
puts "RESULT $st $block $check $slack_txt; $ends of [llength $expected] expected endpoints timed (output ports fed from an input port), $nunc unconstrained\
 (bare supply ports: [expr {[llength $bare] ? [join $bare] : "none"}]); $skew_txt; leaf latency spread over $nleaves leaves: [join $spread_txt {, }];\
 [join $limits_txt {, }][expr {[llength $fails] ? "; [join $fails {; }]" : ""}]"
