# block_sta's slack limit planted just past and just inside, at one corner:
#   env BLOCK CORNER LIB NETLIST SDC SPEF ROUTE CFG \
#       tclsh tests/damage_sta_slack.tcl past|inside MARGIN DIR
# Copies of the block's SDC with another clock period, timed by
# tests/block_sta.tcl itself on the routed results.  How the worst slack
# moves with the period is measured, not assumed (a path launched on the
# falling edge and captured on the rising one moves by half): the healthy
# run and a probe at the period less the healthy slack give the slope.  The
# plant's period sets the worst slack to MARGIN times the period below 0
# (past: block_sta must fail on negative slack) or above it (inside: it
# must pass).  The plant counts only where the slack it gave lies within
# half the margin of the one planted.  Prints one RESULT line.
lassign $argv side margin dir
set root [file dirname [file dirname [file normalize [info script]]]]
set check block_sta_$env(CORNER)
set sign [dict get {past -1 inside 1} $side]
file mkdir $dir
set fd [open $env(SDC)]
set sdc [read $fd]
close $fd
if {![regexp -line {^create_clock .*-period (\S+)} $sdc -> period0]} {error "damage_sta_slack: no clock period in $env(SDC)"}

# block_sta on a copy of the SDC with the clock's period P: {status worst-slack unit figure}
proc timed {p tag} {
    global sdc dir root env
    set copy [file join $dir $tag.sdc]
    set fd [open $copy w]
    puts -nonewline $fd [regsub -line {^(create_clock .*-period )\S+} $sdc "\\1[format %.6f $p]"]
    close $fd
    set log [file join $dir $tag.log]
    exec env SDC=$copy sta -no_init -exit [file join $root tests block_sta.tcl] > $log 2>@1
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {![regexp -line "^RESULT (\\S+) \\S+ $::check (.*)$" $text -> st fig]} {error "damage_sta_slack: no $::check result in $log"}
    if {![regexp {worst slack (\S+) (\S+)} $fig -> slack unit]} {error "damage_sta_slack: no worst slack in $log"}
    return [list $st $slack $unit $fig]
}

lassign [timed $period0 healthy] st0 slack0 unit
if {$slack0 == 0} {error "damage_sta_slack: healthy slack exactly 0, no probe period from it"}
set period1 [expr {$period0 - $slack0}]
lassign [timed $period1 probe] st1 slack1
set slope [expr {($slack0 - $slack1) / ($period0 - $period1)}]
if {$slope <= $margin} {error "damage_sta_slack: slack moves by $slope per unit of period, no plant of margin $margin"}
# slack1 + slope (P - period1) = sign margin P
set period [expr {($slope * $period1 - $slack1) / ($slope - $sign * $margin)}]
lassign [timed $period $side] st slack unit fig
set want [expr {$sign * $margin * $period}]
set near [expr {abs($slack - $want) <= $margin * $period / 2}]
set caught [expr {$side eq "past" ? $st eq "FAIL" && [string match "*negative slack*" $fig] : $st eq "PASS"}]
puts "RESULT [expr {$near && $caught ? "PASS" : "FAIL"}] $env(BLOCK) damage_$env(BLOCK)_sta_$env(CORNER)_$side planted\
 clock period [format %.3f $period] $unit for a worst slack of [format %+.3f $want] $unit, [format %+g [expr {$sign * $margin * 100}]]% of the period\
 (healthy: period [format %g $period0] $unit, slack $slack0 $unit; the slack moves [format %.4f $slope] $unit per $unit of period, measured\
 at period [format %.3f $period1] $unit, slack $slack1 $unit)[expr {$near ? "" : "; the slack it gave is not within half the margin of that"}];\
 $check says $st: $fig"
