# liberty_function: what a Liberty states of each cell's logic against the
# cell as simulated.  For every output: its `function`, evaluated here in
# every input state, equals the level the benches settled to in that state
# (sim/bench.tcl: the transient over sim::vectors, the settled s<k>_<out>
# after each step at the library's supply, judged against the family's VOH
# and VOL as sim::judge_logic does; a cell without inputs: its operating
# point); every input the simulated output depends on has a timing arc to
# it whose timing_sense (or, unstated, the one the function implies, as
# OpenSTA reads it) is the input's unateness in the simulated truth table,
# and no other input has one.  The truth is the simulation, never the
# table's function the Liberty writer and the Verilog model are made from.
#   tclsh tests/liberty_function.tcl LIB CHECK BENCH.dat...
# BENCH.dat: build/sim/CELL.FAMILY_PROCESS.dat, one per cell to check.
# Prints a RESULT line per cell with an output, and a FAIL for each cell of
# the library with an output pin but no bench given.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

# ---- the Liberty boolean syntax, compiled to a Tcl expression over the
# array `in` (pin -> 0 or 1).  Precedence as OpenSTA's parser: ! and the
# postfix ' bind closest, then ^, then & * and juxtaposition ("A B"),
# then | +.
namespace eval fn {}

proc fn::compile {text} {
    set toks [regexp -all -inline {[A-Za-z_]\w*|[01]|\S} $text]
    set i 0
    set code [or_ $toks i]
    if {$i < [llength $toks]} {error "liberty_function: '[lindex $toks $i]' unexpected in \"$text\""}
    return $code
}

proc fn::or_ {toks iv} {
    upvar $iv i
    set e [and_ $toks i]
    while {[lindex $toks $i] in {| +}} {
        incr i
        set e "($e || [and_ $toks i])"
    }
    return $e
}

proc fn::and_ {toks iv} {
    upvar $iv i
    set e [xor_ $toks i]
    while 1 {
        set t [lindex $toks $i]
        if {$t in {& *}} {
            incr i
        } elseif {![regexp {^([A-Za-z_]\w*|[01(!])$} $t]} {
            break
        }
        set e "($e && [xor_ $toks i])"
    }
    return $e
}

proc fn::xor_ {toks iv} {
    upvar $iv i
    set e [unary $toks i]
    while {[lindex $toks $i] eq "^"} {
        incr i
        set e "($e ^ [unary $toks i])"
    }
    return $e
}

proc fn::unary {toks iv} {
    upvar $iv i
    if {[lindex $toks $i] eq "!"} {
        incr i
        return "(![unary $toks i])"
    }
    set e [primary $toks i]
    while {[lindex $toks $i] eq "'"} {
        incr i
        set e "(!$e)"
    }
    return $e
}

proc fn::primary {toks iv} {
    upvar $iv i
    set t [lindex $toks $i]
    incr i
    if {$t eq "("} {
        set e [or_ $toks i]
        if {[lindex $toks $i] ne ")"} {error "liberty_function: no ')' closes a '(' in \"[join $toks]\""}
        incr i
        return $e
    }
    if {$t in {0 1}} {return $t}
    if {[regexp {^[A-Za-z_]\w*$} $t]} {return "\$in($t)"}
    error "liberty_function: '$t' where a pin, 0, 1, ! or ( belongs in \"[join $toks]\""
}

proc fn::value {code vals} {
    array set in $vals
    return [expr $code]
}

# ---- truth tables: vector -> output -> 0 or 1 ----------------------------

# The simulated one, and a list of what keeps it from being one (an output
# that settled to neither level, or to both in the same state).
proc sim_truth {cell dat family v} {
    set fam [lasso::family_spec $family]
    set outs [lasso::pins_of $cell output]
    set seen {}
    if {[dict exists $dat tran]} {
        set tr {}
        foreach row [dict get $dat tran] {
            if {abs([dict get $row vdd] - $v) < 1e-9} {set tr $row}
        }
        if {$tr eq ""} {error "liberty_function: no transient bench at $v V for [dict get $cell name]"}
        set vecs [sim::vectors [llength [lasso::pins_of $cell input]]]
        # step 0 is the starting state, not judged; the walk ends there
        for {set k 1} {$k < [llength $vecs]} {incr k} {
            foreach o $outs {dict lappend seen [lindex $vecs $k] $o [sim::val $tr s${k}_$o]}
        }
    } else {
        # a support cell's bench: one operating point (sim::judge_support)
        foreach o $outs {dict lappend seen 0 $o [sim::val [dict get $dat op] $o]}
    }
    set truth {}
    set bad {}
    set ins [lasso::pins_of $cell input]
    for {set vec 0} {$vec < (1 << [llength $ins])} {incr vec} {
        if {![dict exists $seen $vec]} {
            lappend bad "no simulated state[at $ins $vec]"
            continue
        }
        foreach {o x} [dict get $seen $vec] {
            set level [expr {[sim::level_ok $x 1 $v $fam] ? 1 : [sim::level_ok $x 0 $v $fam] ? 0 : ""}]
            if {$level eq ""} {
                lappend bad "simulated $o[at $ins $vec] [sim::fmt_v $x], neither VOH nor VOL"
            } elseif {[dict exists $truth $vec $o] && [dict get $truth $vec $o] != $level} {
                lappend bad "simulated $o[at $ins $vec] settles both high and low"
            } else {
                dict set truth $vec $o $level
            }
        }
    }
    return [list $truth $bad]
}

# " at A=1,B=0", or "" for a cell without inputs
proc at {ins vec} {
    return [expr {[llength $ins] ? " at [sim::state_name $ins $vec]" : ""}]
}

# The Liberty's: each output's function in every state of the inputs.
proc lib_truth {ins codes} {
    set truth {}
    for {set vec 0} {$vec < (1 << [llength $ins])} {incr vec} {
        dict for {o code} $codes {dict set truth $vec $o [fn::value $code [sim::values $ins $vec]]}
    }
    return $truth
}

# Unateness of output o in input p over a truth table: positive_unate,
# negative_unate, non_unate, or "" where o does not depend on p.
proc unate {ins truth o p} {
    set bit [expr {1 << [lsearch -exact $ins $p]}]
    set up 0
    set down 0
    dict for {vec row} $truth {
        if {$vec & $bit} continue
        set d [expr {[dict get $truth [expr {$vec | $bit}] $o] - [dict get $row $o]}]
        if {$d > 0} {set up 1}
        if {$d < 0} {set down 1}
    }
    return [lindex {"" positive_unate negative_unate non_unate} [expr {$up + 2 * $down}]]
}

# ---- one cell --------------------------------------------------------------
proc check_cell {lib check name dat family bench} {
    set cell [sim::cell $name]
    set ins [lasso::pins_of $cell input]
    set outs [lasso::pins_of $cell output]
    set groups [liberty::children $lib cell $name]
    if {[llength $groups] != 1} {return [sim::result 0 $name $check "[llength $groups] cell groups in the library"]}
    set g [lindex $groups 0]
    set pins {}
    foreach p [liberty::children $g pin] {dict set pins [lindex [dict get $p args] 0] $p}
    set lins [lsort [lmap {n p} $pins {expr {[dict get $p attrs direction] eq "input" ? $n : [continue]}}]]
    set louts [lsort [lmap {n p} $pins {expr {[dict get $p attrs direction] eq "output" ? $n : [continue]}}]]
    if {$lins ne [lsort $ins] || $louts ne [lsort $outs]} {
        return [sim::result 0 $name $check "the library's inputs {$lins} and outputs {$louts}, the cell's {$ins} and {$outs}"]
    }
    # no output, no logic to state (tap, fill, decap, the antenna diode)
    if {![llength $outs]} {return ""}
    lassign [sim_truth $cell $dat $family [liberty::attr $lib nom_voltage]] truth bad
    if {[llength $bad]} {return [sim::result 0 $name $check "no simulated truth table: [join $bad {; }]"]}
    set codes {}
    foreach o $outs {
        set pin [dict get $pins $o]
        if {![dict exists $pin attrs function]} {
            lappend bad "$o states no function"
            continue
        }
        set f [dict get $pin attrs function]
        set strange [lmap n [regexp -all -inline {[A-Za-z_]\w*} $f] {expr {$n in $ins ? [continue] : $n}}]
        if {[llength $strange]} {
            lappend bad "$o function \"$f\" names [join $strange], not an input"
            continue
        }
        dict set codes $o [fn::compile $f]
    }
    if {[llength $bad]} {return [sim::result 0 $name $check [join $bad {; }]]}
    set stated [lib_truth $ins $codes]
    set figs {}
    foreach o $outs {
        set f [dict get $pins $o attrs function]
        set table {}
        dict for {vec row} $truth {
            set s [dict get $row $o]
            set l [dict get $stated $vec $o]
            lappend table [string trim "[sim::state_name $ins $vec] $s"]
            if {$s != $l} {lappend bad "$o function \"$f\" gives $l[at $ins $vec], simulated $s"}
        }
        lappend figs "$o simulated ([join $table {, }]), stated \"$f\""
        # arcs into o: input -> the senses its timing groups state
        set arcs {}
        foreach t [liberty::children [dict get $pins $o] timing] {
            set sense [expr {[dict exists $t attrs timing_sense] ? [dict get $t attrs timing_sense] : ""}]
            foreach p [dict get $t attrs related_pin] {
                if {$p ni $ins} {
                    lappend bad "an arc to $o from $p, not an input"
                    continue
                }
                dict lappend arcs $p [expr {$sense ne "" ? $sense : [unate $ins $stated $o $p]}]
            }
        }
        foreach p $ins {
            set want [unate $ins $truth $o $p]
            set have [expr {[dict exists $arcs $p] ? [dict get $arcs $p] : {}}]
            if {$want eq ""} {
                if {[llength $have]} {lappend bad "an arc $p->$o, though the simulated $o does not depend on $p"}
                continue
            }
            if {![llength $have]} {lappend bad "no arc $p->$o (simulated $want)"}
            foreach s [lsort -unique $have] {
                if {$s ne $want} {lappend bad "$p->$o timing_sense $s, simulated $want"}
            }
            lappend figs "simulated $p->$o $want"
        }
    }
    set v [liberty::attr $lib nom_voltage]
    set fam [lasso::family_spec $family]
    set fig "[join $figs {; }] (bench $bench at [format %.2f $v] V, levels against VOH/VOL [dict get $fam voh]/[dict get $fam vol] VDD)"
    return [sim::result [expr {![llength $bad]}] $name $check [join [concat $bad [list $fig]] {; }]]
}

lassign $argv libpath check
set lib [liberty::parse [lasso::read_file $libpath]]
set benched {}
foreach datpath [lrange $argv 2 end] {
    if {![regexp {^(lasso__\w+)\.(\w+)_(\w+)\.dat$} [file tail $datpath] -> name family -]} {
        error "liberty_function: '$datpath' is not a bench's CELL.FAMILY_PROCESS.dat"
    }
    lappend benched $name
    set line [check_cell $lib $check $name [string trim [lasso::read_file $datpath]] $family [file rootname [file tail $datpath]]]
    if {$line ne ""} {puts $line}
}
foreach g [liberty::children $lib cell] {
    set name [lindex [dict get $g args] 0]
    set outs [lmap p [liberty::children $g pin] {expr {[dict get $p attrs direction] eq "output" ? $p : [continue]}}]
    if {$name ni $benched && [llength $outs]} {puts [sim::result 0 $name $check "states an output, and no bench was given to check it"]}
}
