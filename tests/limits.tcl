# The logic-cell gates of sim/bench.tcl planted just past and just inside
# their limits (the rows of tests/cases/logic_limits.tcl), and the bench's
# time step against the balance figure:
#   tclsh tests/limits.tcl rows                       NAME:CELL:GATE of every row
#   tclsh tests/limits.tcl plant NAME EXTDIR VDIR DIR  one RESULT line
#   tclsh tests/limits.tcl steps CELL EXTDIR VDIR DIR [NETDIR]  the step study
# plant: the row's planted copies of the cell's netlists (RC and C-only) in
# DIR, the real bench (sim/bench.tcl) on them beside the healthy driver and
# loads (EXTDIR/c), and a verdict: PASS only when the check fails just past
# the limit, or passes just inside it, at the level or skew planted, and
# every other line of that check passes.  steps: each input's rise, fall and
# balance figure at tt, the family supply, at 1500 (the bench's), 3000, 6000
# and 15000 time points per hold, and at 1500 with the cell's capacitors in
# reverse order (ngspice's rounding follows the element order); the cell's
# netlist from NETDIR (a row's planted copy, DIR/planted) or EXTDIR.
set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here sim bench.tcl]
source [file join $here tests plants.tcl]

namespace eval limits {
    variable rows {}
    variable margins {}
    variable limits {}
}
proc limits::limit {gate x} {dict set limits::limits $gate $x}
proc limits::inner {name cell net rail side corner} {
    dict set limits::rows $name [dict create gate inner cell $cell net $net rail $rail side $side corner $corner]
}
proc limits::switching {name cell side corner} {
    dict set limits::rows $name [dict create gate switch cell $cell side $side corner $corner]
}
proc limits::margin {gate x} {dict set limits::margins $gate $x}
proc limits::level {name cell level side where {vector all}} {
    dict set limits::rows $name [dict create gate level cell $cell level $level side $side where $where vector $vector]
}
proc limits::balance {name cell pin edge side} {
    dict set limits::rows $name [dict create gate balance cell $cell pin $pin edge $edge side $side]
}
proc limits::hysteresis {name cell pin side} {
    dict set limits::rows $name [dict create gate hysteresis cell $cell pin $pin side $side]
}
namespace eval limits {source [file join $::here tests cases logic_limits.tcl]}

# The function line's name at a supply and corner, as sim::judge_logic
# names it.
proc limits::function_check {v corner} {
    return function_[string map {. v} [format %.2f $v]]$corner
}

# Run the real bench; its RESULT lines as {status check figure} and its .dat.
proc limits::bench {name family corner ext drv vdir dir} {
    global here
    file mkdir $dir
    set out [exec env EXTDIR=$ext DRVDIR=$drv VDIR=$vdir \
                 tclsh [file join $here sim bench.tcl] $name $family $corner $dir 2>@1]
    set lines {}
    foreach l [split $out \n] {
        if {[regexp "^RESULT (PASS|FAIL) $name (\\S+) (.*)\$" $l -> st check fig]} {lappend lines [list $st $check $fig]}
    }
    set dat [string trim [lasso::read_file [file join $dir $name.${family}_$corner.dat]]]
    return [list $lines $dat]
}

# Level plant: a copy of each netlist with an ideal clamp on every output,
# a current of 1 A/V of the output beyond frac of VDD (above it for the
# high level, below it for the low one), switched by gate (B-source factors,
# each "(...)*": "" always on).  The clamp holds the settled level there to
# microvolts.
proc limits::plant_clamp {cell ext dir level frac gate} {
    set extra [lmap o [lasso::pins_of $cell output] {
        set beyond [expr {$level eq "high" ? "V($o,VGND)-$frac*V(VPWR,VGND)" : "$frac*V(VPWR,VGND)-V($o,VGND)"}]
        set sign [expr {$level eq "high" ? "" : "-"}]
        string cat "Bplant_$o $o VGND I=$sign${gate}max($beyond,0)"
    }]
    foreach sub {. c} {write_planted $cell $ext $dir $sub $extra}
}

# The cell's netlist EXT/SUB/NAME.spice written to DIR/SUB with the lines
# extra before its .ends, each line first through the command prefix edit
# (when given).
proc limits::write_planted {cell ext dir sub extra {edit ""}} {
    set name [dict get $cell name]
    set text [lasso::read_file [file join $ext $sub $name.spice]]
    if {$edit ne ""} {set text [join [lmap l [split $text \n] {{*}$edit $l}] \n]}
    if {![regsub -line -nocase {^\.ends} $text "[join $extra \n]\n.ends" text]} {error "limits: no .ends in $name's netlist"}
    file mkdir [file join $dir $sub]
    lasso::write_file [file join $dir $sub $name.spice] $text
}

# Inner plant: net held at frac of VDD in both netlists by an ideal
# conductance of 1 S to that level (the cell's femtoamps to nanoamps move it
# by nanovolts).
proc limits::plant_hold {cell ext dir net frac} {
    set extra [list "Bplant_$net $net VGND I=V($net,VGND)-$frac*V(VPWR,VGND)"]
    foreach sub {. c} {write_planted $cell $ext $dir $sub $extra}
}

# Switch plant: the RC netlist's output o moved to an inner net ${o}_late,
# and o driven by an ideal copy of it delayed by td seconds (a matched
# lossless line between ideal sources): each switch of the output comes td
# later than the cell's own, which no longer carries the load.  The C-only
# netlist (leakage) is the cell's.
proc limits::plant_delay {cell ext dir o td} {
    set extra [list "Eplant_send ${o}_s VGND ${o}_late VGND 1" "Rplant_send ${o}_s ${o}_l 50" \
        "Tplant ${o}_l VGND ${o}_r VGND Z0=50 TD=[sim::num $td]" "Rplant_end ${o}_r VGND 50" \
        "Eplant_out $o VGND ${o}_r VGND 2"]
    set rename [list apply {{o l} {
        if {[regexp -nocase {^\.subckt} $l]} {return $l}
        regsub -all "(^|\\s)${o}(\\.\[tn\]\[0-9\]+)?(?=\\s|\$)" $l "\\1${o}_late\\2"
    }} $o]
    write_planted $cell $ext $dir . $extra $rename
    file mkdir [file join $dir c]
    file copy -force [file join $ext c [dict get $cell name].spice] [file join $dir c]
}

# Where a one-element level row's clamp acts: {gate complaint what}, the
# gate's factors, the start of the one complaint the function line must make
# and the words for the plant.  which: first or last, of the vectors of the
# walk after its first edge whose output settles at level (the clamp on
# only in the second half of that vector's hold, where the bench reads it),
# or op_first, op_last, of the input states whose operating point's output
# is at level (on at time 0 only, with the cell's inputs in that state).
proc limits::one_element {cell vdir dir hold level which} {
    set ins [lasso::pins_of $cell input]
    set o [lindex [lasso::pins_of $cell output] 0]
    set vecs [sim::vectors [llength $ins]]
    set expect [sim::expect $cell [file join $vdir [dict get $cell name].v] $vecs $dir]
    set want [expr {$level eq "high"}]
    set ks {}
    if {[string match op_* $which]} {
        foreach st [lsort -integer -unique $vecs] {
            if {[dict get [lindex $expect [lsearch -exact $vecs $st]] $o] == $want} {lappend ks $st}
        }
        set at [dict get {op_first 0 op_last end} $which]
    } else {
        for {set k 1} {$k < [llength $vecs]} {incr k} {
            if {[dict get [lindex $expect $k] $o] == $want} {lappend ks $k}
        }
        set at [dict get {first 0 last end} $which]
    }
    if {[llength $ks] < 2} {error "limits: [dict get $cell name] is $level in one [expr {[string match op_* $which] ? "input state" : "vector"}] at most: no first and last to plant apart"}
    set k [lindex $ks $at]
    if {[string match op_* $which]} {
        set gate "(time<=0)*"
        set i 0
        foreach p $ins {
            append gate "(V($p,VGND)[expr {[sim::bit $k $i] ? ">" : "<"}]0.5*V(VPWR,VGND))*"
            incr i
        }
        return [list $gate "operating point, inputs $k: " ", in the operating point of the [string range $which 3 end] input state whose output is $level ([sim::state_name $ins $k]) only"]
    }
    return [list [format "(time>=%.6g)*(time<%.6g)*" [expr {($k + 0.5) * $hold}] [expr {($k + 1) * $hold}]] \
                "vec $k " ", in the $which vector whose output settles $level (vec $k) only"]
}

# Copies of each netlist whose devices the command prefix pick accepts
# (plants::offset_gates) have their gates fed by the element source gives.
proc limits::plant_gates {cell ext dir pick source what} {
    set name [dict get $cell name]
    foreach sub {. c} {
        if {![plants::offset_gates [file join $ext $sub $name.spice] [file join $dir $sub $name.spice] $pick $source]} {
            error "limits: no $what in $name's netlist"
        }
    }
}

# Balance plant: copies of each netlist whose devices of polarity pol
# gated by pin see their gate volts weaker (a pfet's raised, an nfet's
# lowered).
proc limits::plant_offset {cell ext dir pin pol volts} {
    set pick [list apply {{pin pol d g s b model} {expr {$g eq $pin && [string match *__${pol}fet* $model]}}} $pin $pol]
    plant_gates $cell $ext $dir $pick [list plants::dc [expr {$pol eq "p" ? $volts : -$volts}]] "${pol}fet gated by $pin"
}

# Hysteresis plant: copies of each netlist whose devices gated by pin see
# share of the way from pin to the output (a bridge to it): the output's
# feedback through pin's own gates narrows pin's hysteresis alone.
proc limits::plant_feed {cell ext dir pin share} {
    set o [lindex [lasso::pins_of $cell output] 0]
    plant_gates $cell $ext $dir [list apply {{pin d g s b model} {expr {$g eq $pin}}} $pin] \
        [list plants::toward $o $share] "device gated by $pin"
}

# A reduced bench run: the transient of the walk's first steps (up to the
# last that pin's balance reads) at the family supply and tt, points per
# hold; pin's {rise fall}.
proc limits::rise_fall {cell family pin ext drv dir {points 1500}} {
    global env
    set ins [lasso::pins_of $cell input]
    set o [lindex [lasso::pins_of $cell output] 0]
    set vecs [sim::vectors [llength $ins]]
    set expect [sim::expect $cell [file join $env(VDIR) [dict get $cell name].v] $vecs $dir]
    set kmax [tcl::mathfunc::max {*}[sim::switch_steps $vecs $ins $expect $o $pin]]
    set vecs [lrange $vecs 0 $kmax]
    set expect [lrange $expect 0 $kmax]
    set env(EXTDIR) $ext
    set env(DRVDIR) $drv
    set deck [sim::logic_deck $cell $family tt $vecs $expect $dir [dict get [lasso::family_spec $family] vdd] $points]
    set cwd [pwd]
    cd $dir
    lasso::write_file .spiceinit [sim::spiceinit]
    lasso::write_file reduced.sp $deck
    set tr [lsearch -inline -index 1 [sim::run_deck reduced.sp reduced.log] tran]
    cd $cwd
    return [sim::rise_fall $tr $vecs $ins $expect $o $pin]
}

# How far pin's planted edge exceeds its other edge (the slower over the
# faster less 1 when the planted one is slower; negative when it is faster).
proc limits::excess {rf edge} {
    lassign $rf r f
    if {$r eq "" || $f eq ""} {error "limits: an edge not measured ($rf)"}
    return [expr {$edge eq "rise" ? $r / $f - 1 : $f / $r - 1}]
}

# The x at which the figure the command prefix measure gives for x (it
# plants x and measures) lies within tol of target, searched on the command
# prefix scale's view of the figure, which must grow with x: from 0 and
# first, the next x interpolated through the last points (inverse quadratic
# through three, a secant through two) and kept inside the bracket once the
# target is bracketed (halving it when the interpolation leaves it), never
# past most; what names the plant.  Returns {x figure runs}.
proc limits::search {measure scale target tol first most what} {
    set goal [{*}$scale $target]
    set pts {}
    set x 0.0
    for {set n 1} {$n <= 10} {incr n} {
        set q [{*}$measure $x]
        puts stderr "limits: $what [format %.6g $x]: [format %.4f $q]"
        if {abs($q - $target) <= $tol} {return [list $x $q $n]}
        lappend pts [list $x [{*}$scale $q]]
        if {$n == 1} {
            set x $first
            continue
        }
        lassign [lindex $pts end-1] x0 y0
        lassign [lindex $pts end] x1 y1
        set lo [lindex [lsort -real -index 0 [lmap p $pts {expr {[lindex $p 1] < $goal ? $p : [continue]}}]] end 0]
        set hi [lindex [lsort -real -index 0 [lmap p $pts {expr {[lindex $p 1] > $goal ? $p : [continue]}}]] 0 0]
        set x [interpolate [lrange $pts end-2 end] $goal]
        if {$hi eq ""} {
            if {$y1 <= $y0 || $x eq ""} {error "limits: a larger $what does not move its figure toward $target ($pts)"}
            set x [expr {min($x, 4 * $x1)}]
        } elseif {$x eq "" || !($x > $lo && $x < $hi)} {
            set x [expr {($lo + $hi) / 2}]
        }
        if {$x > $most} {error "limits: the $what needed for $target is more than $most ($pts)"}
    }
    error "limits: no $what gives $target within $tol in 10 runs ($pts)"
}

# Balance search's figure: pin's planted edge's excess at a gate offset of volts.
proc limits::balance_figure {cell family pin edge ext drv dir volts} {
    plant_offset $cell $ext $dir $pin [dict get {rise p fall n} $edge] $volts
    return [excess [rise_fall $cell $family $pin $dir $drv $dir] $edge]
}

# Hysteresis search's figure: pin's hysteresis at tt (the bench's own ramp
# deck, sim::ramp_deck) with its gates fed share of the way to the output.
proc limits::hysteresis_figure {cell pin ext dir share} {
    global env
    plant_feed $cell $ext $dir $pin $share
    set env(EXTDIR) $dir
    foreach a [sim::arcs $cell] {if {[dict get $a pin] eq $pin} {set arc $a}}
    set cwd [pwd]
    cd $dir
    lasso::write_file .spiceinit [sim::spiceinit]
    lasso::write_file ramp.sp [sim::ramp_deck $cell dls tt $dir $arc]
    set h [sim::hysteresis_of [lsearch -inline -index 1 [sim::run_deck ramp.sp ramp.log] ramp]]
    cd $cwd
    if {$h eq ""} {error "limits: no switch point on $pin's ramp with its gates fed $share of the way to the output"}
    return $h
}

# x where y reaches goal through the points {x y}: Lagrange in y (the inverse
# interpolation), "" when two share a y.
proc limits::interpolate {pts goal} {
    set x 0.0
    foreach pi $pts {
        lassign $pi xi yi
        set w 1.0
        foreach pj $pts {
            if {$pj eq $pi} continue
            set yj [lindex $pj 1]
            if {$yi == $yj} {return ""}
            set w [expr {$w * ($goal - $yj) / ($yi - $yj)}]
        }
        set x [expr {$x + $w * $xi}]
    }
    return $x
}

proc limits::pct {x} {format %.1f%% [expr {100 * $x}]}

# A row's cell, its family and the family's frame, the benches pointed at
# the Verilog models in vdir.
proc limits::row_cell {row vdir} {
    global env
    set env(VDIR) $vdir
    set cell [sim::cell [dict get $row cell]]
    set family [dict get $cell spec family]
    return [list $cell $family [lasso::family_spec $family]]
}

proc limits::plant_level {name row ext vdir dir} {
    lassign [row_cell $row $vdir] cell family fam
    set level [dict get $row level]
    set side [dict get $row side]
    set limit [dict get $fam [dict get {high voh low vol} $level]]
    # past: below VOH or above VOL
    set sign [expr {($level eq "high") == ($side eq "past") ? -1 : 1}]
    set frac [format %.3f [expr {$limit + $sign * [dict get $limits::margins level]}]]
    set where [dict get $row where]
    lassign [expr {$where eq "all" ? {"" ""} : $where}] pcorner psupply
    set vector [dict get $row vector]
    if {$vector ne "all" && $where eq "all"} {error "limits: $name plants one element: it needs one corner and supply"}
    set gate [expr {$psupply eq "" ? "" : "(abs(V(VPWR,VGND)-$psupply)<0.005)*"}]
    set on ""
    if {$vector ne "all"} {
        lassign [one_element $cell $vdir $dir [dict get $fam hold $pcorner] $level $vector] g complaint on
        append gate $g
    }
    plant_clamp $cell $ext [file join $dir planted] $level $frac $gate
    # a one-element row is judged at its own corner (the others' benches are
    # the healthy cell's, which the all-vector rows already run)
    set corners [expr {$vector eq "all" ? [dict get $fam corners] : [list $pcorner]}]
    set lines {}
    foreach corner $corners {
        set planted [expr {$where eq "all" || $corner eq $pcorner}]
        set e [expr {$planted ? [file join $dir planted] : $ext}]
        lappend lines {*}[lindex [bench [dict get $cell name] $family $corner $e [file join $ext c] $vdir [file join $dir $corner]] 0]
    }
    set supplies [concat [dict get $fam vdd] [dict get $fam supplies]]
    set tags [concat {*}[lmap c $corners {lmap v $supplies {function_check $v $c}}]]
    set hit [expr {$where eq "all" ? $tags : [list [function_check $psupply $pcorner]]}]
    set what "every output's settled $level level held at $frac VDD by an ideal clamp (limit $limit VDD), [expr {$where eq "all" ? "at every corner and supply" : "at $pcorner, $psupply V only"}]$on"
    set want "($frac VDD) want [expr {$level eq "high"}]"
    set ok 1
    set said {}
    foreach t $tags {
        set l [lsearch -inline -index 1 $lines $t]
        if {$l eq ""} {
            set ok 0
            lappend said "$t: no line"
            continue
        }
        lassign $l st check fig
        if {$t in $hit && $side eq "past"} {
            # every complaint the planted level, nothing else
            set only [expr {[llength [lmap b [split $fig ";"] {expr {[string match "*$want" [string trim $b]] ? [continue] : $b}}]] == 0}]
            if {$vector ne "all" && !([string match "$complaint*" $fig] && [llength [split $fig ";"]] == 1)} {set only 0}
            if {$st ne "FAIL" || !$only} {set ok 0}
            lappend said "$t [expr {$st eq "FAIL" ? "fails" : "PASSES"}]: $fig"
        } elseif {$t in $hit} {
            set got [regexp [format {%s [0-9.]+ V \(%.3f VDD\)} [dict get {high VOH low VOL} $level] $frac] $fig]
            if {$st ne "PASS" || !$got} {set ok 0}
            if {$st ne "PASS" || !$got || $t eq [lindex $hit 0]} {lappend said "$t [expr {$st eq "PASS" ? "passes" : "FAILS"}]: $fig"}
        } elseif {$st ne "PASS"} {
            set ok 0
            lappend said "$t FAILS: $fig"
        }
    }
    set rest [expr {[llength $tags] - ($side eq "past" ? [llength $hit] : 0)}]
    if {$ok} {lappend said [expr {$side eq "past" ? "the other $rest function line[expr {$rest > 1 ? "s pass" : " passes"}]" : "all $rest function lines pass at the planted level"}]}
    return [sim::result $ok [dict get $cell name] damage_$name "planted $what; [join $said {; }]"]
}

proc limits::plant_balance {name row ext vdir dir} {
    lassign [row_cell $row $vdir] cell family fam
    set pin [dict get $row pin]
    set edge [dict get $row edge]
    set side [dict get $row side]
    set sense ""
    foreach a [sim::arcs $cell] {if {[dict get $a pin] eq $pin} {set sense [dict get $a sense]}}
    if {$sense ne "negative_unate"} {
        error "limits: $pin of [dict get $cell name] is not a negative-unate input (its pfets drive the rise, its nfets the fall)"
    }
    set limit [dict get $fam balance]
    set m [dict get $limits::margins balance]
    set target [expr {$limit + ($side eq "past" ? $m : -$m)}]
    set pdir [file join $dir planted]
    file mkdir $pdir
    set pol [dict get {rise p fall n} $edge]
    lassign [search [list limits::balance_figure $cell $family $pin $edge $ext [file join $ext c] $pdir] \
                 {apply {q {expr {log(1 + $q)}}}} $target [expr {$m / 10}] [expr {0.1 * [dict get $fam vdd]}] [dict get $fam vdd] \
                 "offset (V) on $pin's ${pol}fets"] volts q runs
    lassign [bench [dict get $cell name] $family tt $pdir [file join $ext c] $vdir [file join $dir tt]] lines dat
    set l [lsearch -inline -index 1 $lines balance_tt]
    lassign $l st check fig
    set s [dict get $dat summary]
    set got [excess [dict get $s inputs $pin] $edge]
    set worst [dict get $s worst]
    set ok [expr {$l ne "" && $worst eq $pin && ($side eq "past" ?
        $st eq "FAIL" && $got > $limit && $got <= $limit + 2 * $m :
        $st eq "PASS" && $got <= $limit && $got >= $limit - 2 * $m)}]
    set what [format "%s's %s slowed: its %sfets' gates %.2f mV %s %s (searched in %d reduced runs to %s against the limit %s; the reduced run's figure %s)" \
        $pin $edge $pol [expr {1000 * $volts}] [dict get {p above n below} $pol] $pin $runs [pct $target] [pct $limit] [pct $q]]
    return [sim::result $ok [dict get $cell name] damage_$name \
        "planted $what; balance_tt [expr {$l eq "" ? "gave no line" : "[expr {$st eq "PASS" ? "passes" : "fails"}]: $fig"}]"]
}

# Hysteresis row: pin's gates fed a share of the way to the output,
# searched until pin's hysteresis is the limit less (past) or more (inside)
# the margin within a quarter of it; the full bench at tt must then fail
# (pass) hysteresis_tt with pin's figure the one searched and every other
# input's at the limit or above.
proc limits::plant_hysteresis {name row ext vdir dir} {
    lassign [row_cell $row $vdir] cell family fam
    set pin [dict get $row pin]
    set side [dict get $row side]
    set limit [dict get $fam hysteresis_min]
    set m [dict get $limits::margins hysteresis]
    set target [expr {$limit + ($side eq "past" ? -$m : $m)}]
    set tol [expr {$m / 4}]
    set pdir [file join $dir planted]
    file mkdir $pdir
    lassign [search [list limits::hysteresis_figure $cell $pin $ext $pdir] {apply {h {expr {-$h}}}} \
                 $target $tol 0.25 1.0 "share of the output on $pin's gates"] share h runs
    lassign [bench [dict get $cell name] $family tt $pdir [file join $ext c] $vdir [file join $dir tt]] lines dat
    set l [lsearch -inline -index 1 $lines hysteresis_tt]
    lassign $l st check fig
    set ok [expr {$l ne "" && $st eq ($side eq "past" ? "FAIL" : "PASS")}]
    set seen 0
    foreach r [dict get $dat ramp] {
        set x [sim::hysteresis_of $r]
        if {[dict get $r pin] eq $pin} {
            set seen 1
            if {$x eq "" || abs($x - $target) > $tol} {set ok 0}
        } elseif {$x eq "" || $x < $limit} {
            set ok 0
        }
    }
    set o [lindex [lasso::pins_of $cell output] 0]
    set what [format "%s's gates fed %.4g of %s and %.4g of %s (searched in %d ramp runs to %.1f mV against the limit %.0f mV, within %.1f; the ramp's figure %.1f mV)" \
        $pin [expr {1 - $share}] $pin $share $o $runs [expr {1000 * $target}] [expr {1000 * $limit}] [expr {1000 * $tol}] [expr {1000 * $h}]]
    return [sim::result [expr {$ok && $seen}] [dict get $cell name] damage_$name \
        "planted $what; hysteresis_tt [expr {$l eq "" ? "gave no line" : "[expr {$st eq "PASS" ? "passes" : "fails"}]: $fig"}]"]
}

proc limits::steps {name ext net vdir dir} {
    global env
    set env(VDIR) $vdir
    set cell [sim::cell $name]
    set family [dict get $cell spec family]
    set rev [file join $dir reversed]
    file mkdir $rev
    # the cell's netlist with its capacitors in reverse order
    set lines [split [lasso::read_file [file join $net $name.spice]] \n]
    set caps [lmap l $lines {expr {[string match C* $l] ? $l : [continue]}}]
    set i 0
    set caps [lreverse $caps]
    lasso::write_file [file join $rev $name.spice] [join [lmap l $lines {expr {[string match C* $l] ? [lindex $caps [incr i]-1] : $l}}] \n]
    set out {}
    foreach {points e} [list 1500 $net 3000 $net 6000 $net 15000 $net 1500 $rev] {
        set figs {}
        foreach a [sim::arcs $cell] {
            set p [dict get $a pin]
            lassign [rise_fall $cell $family $p $e [file join $ext c] $dir $points] r f
            lappend figs [format "%s rise %.6g fall %.6g differ %.3f%%" $p $r $f [expr {100 * [sim::skew_of $r $f]}]]
        }
        lappend out "$name $points points per hold[expr {$e eq $rev ? ", capacitors reversed" : ""}]: [join $figs {; }]"
    }
    return [join $out \n]
}

# The longest delay, input to output, of any switch of output o in a bench's
# .dat (every supply).
proc limits::slowest {dat o} {
    set ds {}
    foreach tr [dict get $dat tran] {
        dict for {k v} $tr {
            if {[regexp "^d\\d+_$o\$" $k] && [sim::val $tr $k] ne ""} {lappend ds $v}
        }
    }
    if {![llength $ds]} {error "limits: no switch of $o measured"}
    return [tcl::mathfunc::max {*}$ds]
}

proc limits::plant_inner {name row ext vdir dir} {
    lassign [row_cell $row $vdir] cell family fam
    set net [dict get $row net]
    set side [dict get $row side]
    set pcorner [dict get $row corner]
    if {$net ni [sim::inner_nets $cell]} {error "limits: $net is no inner net of [dict get $cell name] (allowed: [sim::inner_nets $cell])"}
    set limit [dict get $limits::limits inner]
    set beyond [expr {$limit + ($side eq "past" ? 1 : -1) * [dict get $limits::margins inner]}]
    set frac [format %.3f [expr {[dict get $row rail] eq "high" ? 1 + $beyond : -$beyond}]]
    plant_hold $cell $ext [file join $dir planted] $net $frac
    set shown [sim::fmt_v [expr {$frac * [dict get $fam vdd]}]]
    set ok 1
    set said {}
    foreach corner [dict get $fam corners] {
        set planted [expr {$corner eq $pcorner}]
        set e [expr {$planted ? [file join $dir planted] : $ext}]
        set lines [lindex [bench [dict get $cell name] $family $corner $e [file join $ext c] $vdir [file join $dir $corner]] 0]
        set l [lsearch -inline -index 1 $lines inner_$corner]
        if {$l eq ""} {
            set ok 0
            lappend said "inner_$corner: no line"
            continue
        }
        lassign $l st check fig
        if {$planted && $side eq "past"} {
            # every complaint the planted net at the planted level, at each state
            set bad [split [lindex [split $fig (] 0] ";"]
            set only [expr {[llength $bad] && ![llength [lmap b $bad {
                expr {[regexp "^$net at \\S+: [string map {. \\.} $shown]\$" [string trim $b]] ? [continue] : $b}}]]}]
            if {$st ne "FAIL" || !$only} {set ok 0}
            lappend said "$check [expr {$st eq "FAIL" ? "fails" : "PASSES"}]: $fig"
        } elseif {$planted} {
            if {$st ne "PASS" || ![string match "*$net $shown*" $fig]} {set ok 0}
            lappend said "$check [expr {$st eq "PASS" ? "passes" : "FAILS"}]: $fig"
        } elseif {$st ne "PASS"} {
            set ok 0
            lappend said "$check FAILS: $fig"
        } else {
            lappend said "$check passes"
        }
    }
    set what "$net held at $frac VDD ($shown at [dict get $fam vdd] V) by an ideal 1 S conductance at $pcorner only (limit [expr {[dict get $row rail] eq "high" ? 1 + $limit : -$limit}] VDD)"
    return [sim::result $ok [dict get $cell name] damage_$name "planted $what; [join $said {; }]"]
}

proc limits::plant_switch {name row ext vdir dir} {
    lassign [row_cell $row $vdir] cell family fam
    set side [dict get $row side]
    set corner [dict get $row corner]
    set limit [expr {[dict get $limits::limits switch] * [dict get $fam hold $corner]}]
    set target [expr {$limit * (1 + ($side eq "past" ? 1 : -1) * [dict get $limits::margins switch])}]
    set o [lindex [lasso::pins_of $cell output] 0]
    set pdir [file join $dir planted]
    set name_c [dict get $cell name]
    # the cell's own slowest switch, unloaded: a first run with half the limit's delay
    set t1 [expr {$limit / 2}]
    plant_delay $cell $ext $pdir $o $t1
    set own [expr {[slowest [lindex [bench $name_c $family $corner $pdir [file join $ext c] $vdir [file join $dir probe]] 1] $o] - $t1}]
    set td [expr {$target - $own}]
    plant_delay $cell $ext $pdir $o $td
    lassign [bench $name_c $family $corner $pdir [file join $ext c] $vdir [file join $dir $corner]] lines dat
    set got [slowest $dat $o]
    set on [expr {abs($got / $target - 1) <= [dict get $limits::margins switch] / 10}]
    set ok $on
    set fails 0
    set said {}
    foreach l $lines {
        lassign $l st check fig
        if {![string match function_* $check]} continue
        if {$st eq "FAIL"} {
            incr fails
            # a late switch and nothing else
            set other [lmap b [split $fig ";"] {expr {[string match "*did not switch within*" $b] ? [continue] : $b}}]
            if {$side eq "inside" || [llength $other]} {set ok 0}
            lappend said "$check fails: $fig"
        } else {
            lappend said "$check passes"
        }
    }
    if {$side eq "past" && !$fails} {set ok 0}
    set what [format "%s's switches delayed by %s at %s (an ideal line after the cell, its own slowest switch unloaded %s): the slowest %s, %.4f of the limit %s" \
        $o [sim::fmt_t $td $fam] $corner [sim::fmt_t $own $fam] [sim::fmt_t $got $fam] [expr {$got / $limit}] [sim::fmt_t $limit $fam]]
    return [sim::result $ok $name_c damage_$name "planted $what; [join $said {; }]"]
}

set cmd [lindex $argv 0]
switch $cmd {
    rows {puts [join [lmap {n r} $limits::rows {string cat $n : [dict get $r cell] : [dict get $r gate]}] \n]}
    plant {
        lassign [lrange $argv 1 end] name ext vdir dir
        set row [dict get $limits::rows $name]
        file delete -force $dir
        file mkdir $dir
        set ext [file normalize $ext]
        set vdir [file normalize $vdir]
        set dir [file normalize $dir]
        puts [limits::plant_[dict get $row gate] $name $row $ext $vdir $dir]
    }
    steps {
        lassign [lrange $argv 1 end] name ext vdir dir net
        file mkdir $dir
        set ext [file normalize $ext]
        puts [limits::steps $name $ext [file normalize [expr {$net eq "" ? $ext : $net}]] [file normalize $vdir] [file normalize $dir]]
    }
    default {error "limits: rows, plant NAME EXTDIR VDIR DIR, or steps CELL EXTDIR VDIR DIR \[NETDIR\]"}
}
