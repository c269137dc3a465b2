# The skew check's planted damage, just past its limit and just short of it:
#   tclsh tests/damage_skew.tcl CELL CORNER EXTDIR SIMDIR DIR
# Reads the healthy cell's skew result (SIMDIR/CELL.skew_CORNER.dat): the
# rise through its first input passes at pass_mv and fails at fail_mv.  Two
# copies of its RC netlist get a fixed source in series with each gate of the
# pull-up feedback nfets, lowering them by
#   past:  fail_mv + 2 steps: the rise must fail with no offset, skew FAILS;
#   short: pass_mv - 2 steps: skew must PASS, its rise failing at the healthy
#          fail point less the offset planted, within one step.
# Each copy runs sim/skew.tcl beside the healthy driver, loads and nominal
# delays.  Prints one RESULT line: PASS only when both hold.
set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here sim lib.tcl]
source [file join $here tests plants.tcl]
lassign $argv name corner ext simdir dir

# A copy of NETLIST whose pull-up feedback nfets (gate on out, drain or
# source on VPWR) see their gate mv millivolts below the net.
proc plant {netlist outpath out mv} {
    set k [plants::offset_gates $netlist $outpath [list apply {{out d g s b model} {
        expr {[string match *nfet* $model] && $g eq $out && "VPWR" in [list $d $s]}
    }} $out] [list plants::dc [expr {-$mv / 1000.0}]]]
    if {!$k} {error "damage_skew: no pull-up feedback nfet on $out in $netlist"}
    return $k
}

file delete -force $dir
file mkdir $dir
set cell [sim::cell $name]
set out [lindex [lasso::pins_of $cell output] 0]
set healthy [string trim [lasso::read_file [file join $simdir $name.skew_$corner.dat]]]
set step [dict get $healthy resolution_mv]
set p [lindex [dict keys [dict get $healthy inputs]] 0]
set r [dict get $healthy inputs $p rise]
set pass [dict get $r pass_mv]
set fail [dict get $r fail_mv]
if {$pass eq "" || $fail eq ""} {
    error "damage_skew: the healthy $p rise has no pass and fail point to plant beside ($simdir/$name.skew_$corner.dat)"
}
set said {}
set ok 1
foreach {kind mv} [list past [expr {$fail + 2 * $step}] short [expr {$pass - 2 * $step}]] {
    set d [file join $dir $kind]
    plant [file join $ext $name.spice] [file join $d $name.spice] $out $mv
    set res [exec env EXTDIR=$d DRVDIR=[file join $ext c] SIMDIR=$simdir \
                 tclsh [file join $here sim skew.tcl] $name $corner $d 2>@1]
    set line [lindex [regexp -all -inline -line "^RESULT \[A-Z\]+ $name skew_$corner .*\$" $res] 0]
    set got [string trim [lasso::read_file [file join $d $name.skew_$corner.dat]]]
    set f [dict get $got inputs $p rise fail_mv]
    if {$kind eq "past"} {
        set good [expr {[string match "RESULT FAIL*" $line] && [string match "*$p rise fails with no offset*" $line]}]
        lappend said [format "%.1f mV (2 steps past the rise's fail point %.1f mV): skew_%s %s" $mv $fail $corner \
            [expr {$good ? "fails, $p rise fails with no offset" : "says: $line"}]]
    } else {
        set want [expr {$fail - $mv}]
        set good [expr {[string match "RESULT PASS*" $line] && $f ne "" && abs($f - $want) <= $step + 1e-6}]
        lappend said [format "%.1f mV (2 steps short of %.1f mV): skew_%s %s" $mv $pass $corner \
            [expr {$good ? [format "passes, the rise failing at %.1f mV (healthy less planted: %.1f)" $f $want] : "says: $line"}]]
    }
    set ok [expr {$ok && $good}]
}
puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name damage_skew_limit planted a gate offset on the pull-up feedback nfets of $p's rise, [join $said {; }]"
