# The routed block is complete and clean (openroad script):
#   env BLOCK ODB DRT_RPT FLOW_RPT CFG OUT  openroad -no_init -exit tests/block_route.tcl
# Counts the violations detailed_route left (its report DRT_RPT), runs the
# router's checker again on the final database (drt::check_drc, after fill),
# lists signal nets with pins but no wire, takes the row cells flipped
# left-right in the final DEF (FLOW_RPT, flow/block.tcl's report: taps aside,
# optimize_mirroring must have flipped some and they must have stayed so
# through antenna repair) and counts the nets check_antennas finds on the
# final db (none may be left).  Prints RESULT ... block_route with the
# instance counts, the clock buffers (the netlist's and CTS's), and the
# antenna nets before repair and the diodes the flow put in (FLOW_RPT).
set block $env(BLOCK)
source $env(CFG)
read_db $env(ODB)
set blk [ord::get_db_block]

proc count_violations {rpt} {
    set f [open $rpt]
    set n [regexp -all -line {^\s*violation type:} [read $f]]
    close $f
    return $n
}
set n_drt [count_violations $env(DRT_RPT)]
set rpt [file join $env(OUT) check_drc.rpt]
file mkdir $env(OUT)
file delete $rpt
drt::check_drc -output_file $rpt
set n_chk [count_violations $rpt]

set unrouted {}
foreach net [$blk getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        lappend unrouted [$net getName]
    }
}
set antennas [check_antennas]
set f [open $env(FLOW_RPT)]
set flow [read $f]
close $f
set flipped [dict get $flow flipped]
set counts {}
set nbufs 0
foreach inst [$blk getInsts] {
    set m [[$inst getMaster] getName]
    dict incr counts $m
    if {$m in [dict get $cfg clock_bufs]} {incr nbufs}
}
puts "CELLS [lsort -stride 2 -index 0 $counts]"
set die [$blk getDieArea]
set ok [expr {$n_drt == 0 && $n_chk == 0 && [llength $unrouted] == 0 && $flipped > 0 && $antennas == 0}]
set open_txt [expr {[llength $unrouted] ? "[llength $unrouted] unrouted nets ([join $unrouted])" : "0 unrouted nets"}]
set size [format "%.2f x %.2f um" [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}]]
puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $block block_route $n_drt violations left by detailed_route,\
 $n_chk found by check_drc on the final db, $open_txt; [llength [$blk getInsts]] instances\
 ($nbufs clock buffers, $flipped row cells flipped left-right in the final DEF) on $size; antenna nets [dict get $flow antenna_nets_groute]\
 after global routing, [dict get $flow diodes] diodes inserted, $antennas left"
