# The leakage measurement's own limits (sim/lib.tcl), each planted just past
# (must be refused) and just inside (must be taken), above and below:
# a settling transient's last span against the span before (settle_agree
# plus the floor), the last gmin step against the one before (leak_agree
# plus the floor), and a transient that stopped one step short.
#   tclsh tests/damage_leak_limits.tcl
# The rows are what ngspice's DATA lines give (sim::run_deck); one RESULT
# line per plant, PASS when the measurement refused (past) or took (inside)
# the plant.
source [file join [file dirname [file dirname [file normalize [info script]]]] sim lib.tcl]

set floor 1e-16
set i -1.2e-14
set t $sim::settle_time
foreach {plant factor side} {past_up 1.02 1 past_down 1.02 -1 inside_up 0.98 1 inside_down 0.98 -1} {
    set past [string match past* $plant]
    # settled: the span before off by factor times the limit
    set b [expr {$i + $side * $factor * ($sim::settle_agree * abs($i) + $floor)}]
    set row [dict create kind leak s1.idd $i s1.idd:before $b tend $t]
    set refused [catch {sim::settled $row $floor} msg]
    puts [format "RESULT %s - damage_leak_settle_%s planted: %.6g A after %.6g A, %s times the limit (%g%% + %g A): %s" \
        [expr {$refused == $past ? "PASS" : "FAIL"}] $plant $i $b $factor [expr {100 * $sim::settle_agree}] $floor \
        [expr {$refused ? "refused ($msg)" : "taken"}]]
    # gmin steps: the step before off by factor times the limit
    set a [expr {$i + $side * $factor * ($sim::leak_agree * abs($i) + $floor)}]
    set gs [lmap k $sim::leak_gmin_steps {expr {1e-16 / $k}}]
    set rows [list {*}[lmap g [lrange $gs 0 end-2] {dict create kind op ileak_0 $a gmin $g}] \
        [dict create kind op ileak_0 $a gmin [lindex $gs end-1]] [dict create kind op ileak_0 $i gmin [lindex $gs end]]]
    set refused [catch {sim::leak_row $rows $floor ileak_*} msg]
    puts [format "RESULT %s - damage_leak_gmin_%s planted: %.6g A at the last gmin step, %.6g A at the one before, %s times the limit (%g%% + %g A): %s" \
        [expr {$refused == $past ? "PASS" : "FAIL"}] $plant $i $a $factor [expr {100 * $sim::leak_agree}] $floor \
        [expr {$refused ? "refused ($msg)" : "taken"}]]
}
# a transient that stopped one step short of its end, its means left at 0
set short [expr {$t - double($t) / $sim::settle_steps}]
set refused [catch {sim::settled [dict create kind leak s1.idd 0 s1.idd:before 0 tend $short] $floor} msg]
puts "RESULT [expr {$refused ? "PASS" : "FAIL"}] - damage_leak_settle_short planted: a transient ending at $short s of $t s, its means 0:\
    [expr {$refused ? "refused ($msg)" : "taken"}]"
