# The skew check's planted damage, each plant a gate offset on the output
# stage's feedback devices in a copy of the cell's RC netlist, run through
# sim/skew.tcl beside the healthy driver, loads and nominal delays, against
# the healthy cell's skew result (SIMDIR/CELL.skew_CORNER.dat: each
# transition passes at pass_mv and fails at fail_mv).  Each prints one
# RESULT line, PASS only when the check says what the plant must make it say.
#
#   tclsh tests/damage_skew.tcl limit CELL CORNER EXTDIR SIMDIR DIR
#     the no-margin side, the first input's rise: its pull-up feedback nfets'
#     gates lowered by fail_mv + 2 steps (skew must FAIL, the rise failing
#     with no offset) and by pass_mv - 2 steps (skew must PASS, the rise's
#     fail point moved by the offset planted, within one step); one line
#   tclsh tests/damage_skew.tcl ceiling CELL CORNER EDGE SIDE EXTDIR SIMDIR DIR
#     the search's ceiling (400 mV, the README's): the first input's EDGE's feedback
#     devices (rise: the pull-up nfets; fall: the pull-down pfets) made to
#     see a fraction of the sweep's offset, so that its fail point lies
#     ceiling_mv above the ceiling (SIDE past: skew must FAIL, that edge
#     still passing there, and nothing else) or below it (inside: skew must
#     PASS, the edge failing where the fraction puts the healthy fail point,
#     within one step).  A fixed offset that strong (over 300 mV at 0.40 V)
#     stops the cell switching at all.
#   tclsh tests/damage_skew.tcl input CELL CORNER PIN SIDE EXTDIR SIMDIR DIR OTHER
#     one input of several: the pull-up feedback nfets' gates lowered only
#     while PIN is low (an offset following PIN: full below VDD/2, none
#     above), so of the rises only PIN's sees it, by fail_mv + 2 steps of
#     PIN's rise (past: skew must FAIL on PIN alone, its rise failing with no
#     offset, the other inputs' fail points as the healthy cell's within a
#     step) or pass_mv - 2 steps (inside: must PASS, PIN's rise moved by the
#     offset, every other edge as healthy); OTHER is the cell's own skew result
#     at its other corner (a results file), which must pass: the plant is
#     at CORNER only
set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here sim lib.tcl]
source [file join $here tests plants.tcl]
namespace eval damage_skew {
    # the search's ceiling as the README states it, not read from
    # sim/skew.tcl: a ceiling moved there must fail the ceiling plants
    variable max_mv 400
    # how far past or short of it a ceiling plant puts the fail point
    variable ceiling_mv 10.0
}

# A copy of NETLIST in which the feedback devices of edge dir on output out
# (rise: nfets with a drain or source on VPWR; fall: pfets on VGND, as
# sim/skew.tcl finds them) see their gate weakened by mv millivolts
# (strengthened when negative), or by the expression expr (volts) when given.
proc damage_skew::plant {netlist outpath out dir mv {expr ""}} {
    lassign [dict get {rise {nfet VPWR -1} fall {pfet VGND 1}} $dir] pol rail sign
    set source [expr {$expr ne "" ? [list plants::behavioural $expr] : [list plants::dc [expr {$sign * $mv / 1000.0}]]}]
    set k [plants::offset_gates $netlist $outpath [list apply {{out pol rail d g s b model} {
        expr {[string match *$pol* $model] && $g eq $out && $rail in [list $d $s]}
    }} $out $pol $rail] $source]
    if {!$k} {error "damage_skew: no $dir feedback ${pol} on $out in $netlist"}
    return $k
}

# sim/skew.tcl on the copy in d: {line dat}.
proc damage_skew::run {name corner ext simdir d} {
    set res [exec env EXTDIR=$d DRVDIR=[file join $ext c] SIMDIR=$simdir \
                 tclsh [file join $::here sim skew.tcl] $name $corner $d 2>@1]
    set line [lindex [regexp -all -inline -line "^RESULT \[A-Z\]+ $name skew_$corner .*\$" $res] 0]
    return [list $line [string trim [lasso::read_file [file join $d $name.skew_$corner.dat]]]]
}

# The fail points a skew line names.
proc damage_skew::points {line} {
    regexp {fail points ([^(]*)} $line -> pts
    return "fail points [string trim $pts]"
}

# The complaints of a skew line ("" when it passed): what precedes the figure.
proc damage_skew::complaints {line} {
    if {![string match "RESULT FAIL*" $line]} {return {}}
    regexp {^RESULT FAIL \S+ \S+ (.*?) \(fail points} $line -> bad
    return [lmap b [split $bad ";"] {string trim $b}]
}

proc damage_skew::limit {name corner ext simdir dir out healthy step} {
    set p [lindex [dict keys [dict get $healthy inputs]] 0]
    set r [dict get $healthy inputs $p rise]
    set pass [dict get $r pass_mv]
    set fail [dict get $r fail_mv]
    if {$pass eq "" || $fail eq ""} {
        error "damage_skew: the healthy $p rise of $name has no pass and fail point to plant beside"
    }
    set said {}
    set ok 1
    foreach {kind mv} [list past [expr {$fail + 2 * $step}] short [expr {$pass - 2 * $step}]] {
        set d [file join $dir $kind]
        plant [file join $ext $name.spice] [file join $d $name.spice] $out rise $mv
        lassign [run $name $corner $ext $simdir $d] line got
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
    return "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name damage_skew_limit planted a gate offset on the pull-up feedback nfets of $p's rise, [join $said {; }]"
}

proc damage_skew::ceiling {name corner ext simdir dir out healthy step edge side} {
    variable ceiling_mv
    variable max_mv
    set tag damage_skew_ceiling_${edge}_$side
    set p [lindex [dict keys [dict get $healthy inputs]] 0]
    set r [dict get $healthy inputs $p $edge]
    set pass [dict get $r pass_mv]
    set fail [dict get $r fail_mv]
    if {$pass eq "" || $fail eq ""} {error "damage_skew: the healthy $p $edge of $name has no pass and fail point to plant beside ($tag)"}
    # The devices see only the fraction g of the sweep's offset (a source
    # taking 1 - g of it back off, from the sweep's own control node), so the
    # fail point, between pass and fail, moves to it over g: past, the
    # ceiling passes (it is pass less ceiling_mv at the devices); inside, it
    # fails (fail plus ceiling_mv).  With no offset the cell is the healthy one.
    set g [expr {$side eq "past" ? $pass / ($max_mv + $ceiling_mv) : $fail / ($max_mv - $ceiling_mv)}]
    set ctl [dict get {rise skew_dn fall skew_dp} $edge]
    plant [file join $ext $name.spice] [file join $dir $name.spice] $out $edge 0 [format "-%.9g*V(%s)" [expr {1 - $g}] $ctl]
    lassign [run $name $corner $ext $simdir $dir] line got
    set f [dict get $got inputs $p $edge fail_mv]
    set lo [expr {$pass / $g}]
    set hi [expr {$fail / $g}]
    set bad [complaints $line]
    if {$side eq "past"} {
        set ok [expr {[llength $bad] == 1 && [lindex $bad 0] eq "$p $edge still passes at $max_mv mV"}]
        set did [expr {$ok ? "fails, $p $edge still passing at $max_mv mV, nothing else" : "says: $line"}]
    } else {
        set ok [expr {[string match "RESULT PASS*" $line] && $f ne "" && $f > $lo && $f <= $hi + $step + 1e-6}]
        set did [expr {$ok ? [format "passes, the %s failing at %.1f mV" $edge $f] : "says: $line"}]
    }
    if {$ok} {append did " ([points $line])"}
    set what [format "%s's %s feedback devices seeing %.4f of the sweep's offset (its fail point, %.1f-%.1f mV healthy, at %.1f-%.1f mV, %s the %s mV ceiling)" \
        $p $edge $g $pass $fail $lo $hi [expr {$side eq "past" ? "past" : "short of"}] $max_mv]
    return "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name $tag planted $what: skew_$corner $did"
}

proc damage_skew::input {name corner ext simdir dir out healthy step pin side other} {
    set tag damage_skew_[string tolower $pin]_rise_${side}_$corner
    set r [dict get $healthy inputs $pin rise]
    set pass [dict get $r pass_mv]
    set fail [dict get $r fail_mv]
    if {$pass eq "" || $fail eq ""} {error "damage_skew: the healthy $pin rise of $name has no pass and fail point to plant beside ($tag)"}
    set mv [expr {$side eq "past" ? $fail + 2 * $step : $pass - 2 * $step}]
    # full below VDD/2 on pin, none above, a step VDD/20 wide: the family
    # driver's levels sit a few mV inside the rails, which a linear share
    # of pin's level would carry into the other inputs' edges
    plant [file join $ext $name.spice] [file join $dir $name.spice] $out rise $mv \
        [format "-%.6g*0.5*(1-tanh((V(%s,VGND)-0.5*V(VPWR,VGND))/(0.05*V(VPWR,VGND))))" [expr {$mv / 1000.0}] $pin]
    lassign [run $name $corner $ext $simdir $dir] line got
    set bad [complaints $line]
    # the other inputs' edges (and, inside, pin's fall) as the healthy cell's
    set same 1
    dict for {q dirs} [dict get $healthy inputs] {
        dict for {e h} $dirs {
            if {$q eq $pin && ($e eq "rise" || $side eq "past")} continue
            set a [dict get $h fail_mv]
            set b [dict get $got inputs $q $e fail_mv]
            if {$a eq "" || $b eq "" || abs($a - $b) > $step + 1e-6} {set same 0}
        }
    }
    set f [dict get $got inputs $pin rise fail_mv]
    if {$side eq "past"} {
        # pin's fall starts where pin's low input holds the output: high
        # only without the plant, so it may fail with the rise
        set mine [lmap b $bad {expr {[string match "$pin *" $b] ? $b : [continue]}}]
        set ok [expr {$same && [llength $mine] == [llength $bad]
                      && [llength [lsearch -all -glob $bad "$pin rise fails with no offset*"]] == 1}]
        set did [expr {$ok ? "fails on $pin alone, its rise failing with no offset[expr {[llength $bad] > 1 ? " (and its fall, from the level the rise could not reach)" : ""}]" : "says: $line"}]
    } else {
        set want [expr {$fail - $mv}]
        set ok [expr {$same && [string match "RESULT PASS*" $line] && $f ne "" && abs($f - $want) <= $step + 1e-6}]
        set did [expr {$ok ? [format "passes, %s's rise failing at %.1f mV (healthy less planted: %.1f)" $pin $f $want] : "says: $line"}]
    }
    if {$same} {append did ", the other input's edges within a step of the healthy cell's"}
    append did " ([points $line])"
    # the results file's line: STATUS CELL CHECK FIGURE
    set own [split [lindex [split [string trim [lasso::read_file $other]] \n] 0] " "]
    if {[lindex $own 0] ne "PASS"} {set ok 0}
    set what [format "the pull-up feedback nfets' gates %.1f mV low while %s is low (%s's rise fails at %.1f mV, passes at %.1f), at %s only" \
        $mv $pin $pin $fail $pass $corner]
    return "RESULT [expr {$ok ? "PASS" : "FAIL"}] $name $tag planted $what: skew_$corner $did; the cell's own [lindex $own 2] [expr {[lindex $own 0] eq "PASS" ? "passes" : "does not pass: [join $own]"}]"
}

lassign $argv kind name corner
set args [lrange $argv 3 end]
set cell [sim::cell $name]
set out [lindex [lasso::pins_of $cell output] 0]
switch $kind {
    limit   {lassign $args ext simdir dir}
    ceiling {lassign $args edge side ext simdir dir}
    input   {lassign $args pin side ext simdir dir other}
    default {error "damage_skew: kind '$kind' is unknown (allowed: limit ceiling input)"}
}
file delete -force $dir
file mkdir $dir
set healthy [string trim [lasso::read_file [file join $simdir $name.skew_$corner.dat]]]
set step [dict get $healthy resolution_mv]
switch $kind {
    limit   {puts [damage_skew::limit $name $corner $ext $simdir $dir $out $healthy $step]}
    ceiling {puts [damage_skew::ceiling $name $corner $ext $simdir $dir $out $healthy $step $edge $side]}
    input   {puts [damage_skew::input $name $corner $ext $simdir $dir $out $healthy $step $pin $side $other]}
}
