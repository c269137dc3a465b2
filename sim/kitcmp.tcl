# Our CMOS cells against the kit's hd cells of the same function and drive
# (gen/list.tcl kit), both extracted from their layout by sim/extract.tcl, in
# one ngspice deck per pair and corner in the CMOS frame (1.80 V); a cell of
# several inputs is measured from each input, the others held at values that
# let it move the output (sim::arcs, from the table's function):
#   tclsh sim/kitcmp.tcl run CELL CORNER OUTDIR -> OUTDIR/kitcmp.dat and its RESULT line
#   tclsh sim/kitcmp.tcl judge DAT              -> the RESULT line of a finished run
#   tclsh sim/kitcmp.tcl report OUT.md DAT...   -> the report
#   tclsh sim/kitcmp.tcl corners                -> the corners of the frame
# Env: EXTDIR (our RC netlists, C-only ones in EXTDIR/c), LOADDIR (C-only
# netlists of our FO4 driver and loads; default EXTDIR/c, so a planted copy
# under test can sit beside healthy neighbours), KITDIR (the kit's, laid out
# as EXTDIR), CELLDIR (our LEF macros), PDK_ROOT (the kit's LEF).
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval kit {
    variable family cmos
    # input edge of the fixed-load benches and of the FO4 drivers, 0-100%
    variable ramp 50e-12
    variable loads {10e-15 50e-15}
    # Time steps by count: after each input edge, a train of breakpoints
    # (ngspice takes about four steps from one to the next) hold/`first`
    # apart at first, each gap `growth` times the one before, over the whole
    # hold: a step about a hundredth of the time since the edge, fine for
    # fast edges and in proportion for slow ones, whatever their speed.
    # Elsewhere (before the first edge) at most hold/`coarse`.
    variable first 500
    variable growth 1.03
    variable coarse 50
    variable rails {VGND VNB VPB VPWR}
    # Current tolerance of the leakage op (its own deck), finer than the
    # frame's abstol (1e-14 A, kept for the benches): two off nfets in
    # series leak a few fA at ss, below the frame's.
    variable op_abstol 1e-17
    # report units
    variable units {ps 1e-12 fJ 1e-15 fF 1e-15 pW 1e-12 um2 1}
}

# fo4, then one bench per fixed load (c10 for 10 fF ...)
proc kit::benches {} {
    return [concat fo4 [lmap c $kit::loads {format c%g [expr {$c * 1e15}]}]]
}

proc kit::bench_label {b} {
    if {$b eq "fo4"} {return FO4}
    return "[string range $b 1 end] fF"
}

# How each input is measured (sim::arcs, from the table's function): the
# other inputs held at the first values that let it alone move the output,
# and whether the output then inverts it.  pin -> {inv 0|1 tie {pin value
# ...}}, in pin order.
proc kit::sensitize {cell} {
    set out [dict create]
    foreach arc [sim::arcs $cell] {
        dict set out [dict get $arc pin] [dict create inv [expr {[dict get $arc sense] eq "negative_unate"}] \
            tie [dict get $arc side]]
    }
    return $out
}

# Names of the figures, benches and nodes of input p: a one-input cell's
# carry no pin (so its deck, figures and rows read as they always have).
proc kit::tag {sense p} {
    return [expr {[dict size $sense] > 1 ? "${p}_" : ""}]
}

# " from A (B=1)" where a cell has several inputs: the input and its ties.
proc kit::from_text {sense p} {
    if {[dict size $sense] < 2} {return ""}
    return " from $p ([join [lmap {q v} [dict get $sense $p tie] {string cat $q = $v}] { }])"
}

# " A" where a cell has several inputs
proc kit::pin_text {sense p} {
    return [expr {[dict size $sense] > 1 ? " $p" : ""}]
}

# Every input state, each {bits text}: bits the pins' values in pin order
# ("01": A=0, B=1), text "A=0 B=1".
proc kit::states {sense} {
    set pins [dict keys $sense]
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set vals {}
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {lappend vals [expr {($k >> $i) & 1}]}
        lappend out [list [join $vals ""] [join [lmap p $pins x $vals {string cat $p = $x}] { }]]
    }
    return $out
}

# The state bits with input p at value x and the others at their ties.
proc kit::bits {sense p x} {
    set vals [dict merge [dict get $sense $p tie] [dict create $p $x]]
    return [join [lmap q [dict keys $sense] {dict get $vals $q}] ""]
}

# {key label unit signed} of every figure of a cell; each must be measured
# and positive, but for the energy of one edge, which is signed: on an edge
# where the input rises, the input's charge through the gates' capacitance
# to VPWR flows into the supply (the inverters' fall_power in our Liberty,
# same convention, is negative too); the mean of the two edges is positive.
proc kit::figures {sense} {
    set out {}
    dict for {p -} $sense {
        set t [tag $sense $p]
        set from [from_text $sense $p]
        foreach b [benches] {
            set l [bench_label $b]
            foreach {k what u} {d delay ps t "slew 20-80%" ps e energy fJ} {
                foreach dir {rise fall mean} {
                    lappend out [list $t${b}_$k$dir "$l $what$from, $dir" $u [expr {$k eq "e" && $dir ne "mean"}]]
                }
            }
        }
    }
    dict for {p -} $sense {
        lappend out [list [tag $sense $p]cin "input capacitance[pin_text $sense $p]" fF 0]
    }
    foreach st [states $sense] {
        lassign $st bits text
        lappend out [list leak$bits "leakage, $text" pW 0]
    }
    lappend out {area area um2 0}
    return $out
}

proc kit::twin {name} {
    set line [exec tclsh [file join $sim::root gen list.tcl] kit $name]
    if {[llength $line] != 2} {error "kitcmp: $name has no kit twin (gen/list.tcl kit)"}
    return [lindex $line 1]
}

# Width and height (um) of MACRO in a LEF file.
proc kit::lef_size {lef macro} {
    set text [lasso::read_file $lef]
    if {![regexp -line -indices "^MACRO $macro\\s*$" $text at] ||
        [set end [string first "\nEND $macro" $text [lindex $at 1]]] < 0 ||
        ![regexp {\sSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text [lindex $at 1] $end] -> w h]} {
        error "kitcmp: no SIZE of $macro in $lef"
    }
    return [list $w $h]
}

# One cell of a pair: renamed copies (canonical, sim::renamed_copy) of its
# RC netlist, its C-only netlist (leakage) and the one for its FO4 driver
# and loads; its ports (the input pins, one output and the rails) and size.
proc kit::cell_info {name pins outdir} {
    global env
    set ours [string match lasso__* $name]
    set dir [file normalize [expr {$ours ? $env(EXTDIR) : $env(KITDIR)}]]
    set net [sim::renamed_copy [file join $dir $name.spice] rc_$name $outdir]
    set cfile [file join $dir c $name.spice]
    set ldir [file join $dir c]
    if {$ours && [info exists env(LOADDIR)]} {set ldir [file normalize $env(LOADDIR)]}
    set lfile [file join $ldir $name.spice]
    set cnet [sim::renamed_copy $cfile c_$name $outdir]
    set lnet [expr {$lfile eq $cfile ? $cnet : [sim::renamed_copy $lfile l_$name $outdir]}]
    set ports [sim::ports $net]
    set outs [lmap p $ports {expr {$p in [concat $pins $kit::rails] ? [continue] : $p}}]
    set missing [lmap p $pins {expr {$p in $ports ? [continue] : $p}}]
    if {[llength $missing] || [llength $outs] != 1} {
        error "kitcmp: $name has ports '$ports', not [join $pins {, }], one output and the rails"
    }
    set lef [expr {$ours ? [file join $env(CELLDIR) $name.lef] : [sim::kit_path lef]}]
    return [dict create name $name net $net sub rc_$name cnet $cnet csub [file rootname [file tail $cnet]] \
        lnet $lnet lsub [file rootname [file tail $lnet]] out [lindex $outs 0] size [lef_size $lef $name]]
}

proc kit::other {dir} {return [expr {$dir eq "rise" ? "fall" : "rise"}]}

# When the edge that makes bench b's output move in dir starts: the ideal
# input rises at t1 and falls at t2.  At fanout 4 the driver is a copy of
# the cell, so an inverter's input is inverted once more.
proc kit::edge_at {b dir inv t1 t2} {
    set on_rise [expr {$dir eq "rise" ? !$inv || $b eq "fo4" : $inv && $b ne "fo4"}]
    return [expr {$on_rise ? $t1 : $t2}]
}

# An instance per input state of side s's C-only netlist, each on its own
# supply, each input tied to ground or to that supply through a 0 V meter
# (the input's own static current).
proc kit::state_insts {s info sense} {
    set lines {}
    foreach st [states $sense] {
        set z ${s}_z[lindex $st 0]
        set map [dict merge [sim::rails $z 0] [dict create [dict get $info out] ${z}_y]]
        set meters {}
        foreach p [dict keys $sense] x [split [lindex $st 0] ""] {
            set a ${z}_[string tolower $p]
            dict set map $p $a
            lappend meters "V$a $a [expr {$x ? $z : 0}] 0"
        }
        lappend lines [sim::inst $z [dict get $info cnet] [dict get $info csub] $map] "V$z $z 0 {vdd}" {*}$meters
    }
    return $lines
}

# Control lines that print the state instances' supply and input currents
# after an op: a "DATA KIND side=S z01=... a01=... b01=..." line per side.
proc kit::state_probes {infos sense kind} {
    set lines {}
    dict for {s i} $infos {
        set probes [list side=$s]
        foreach st [states $sense] {
            set bits [lindex $st 0]
            lappend lines "let ${s}_z$bits = i(v${s}_z$bits)"
            lappend probes "z$bits=\$&${s}_z$bits"
            foreach p [dict keys $sense] {
                set a [string tolower $p]
                lappend lines "let ${s}_$a$bits = i(v${s}_z${bits}_$a)"
                lappend probes "$a$bits=\$&${s}_$a$bits"
            }
        }
        lappend lines "echo DATA $kind [join $probes]"
    }
    return $lines
}

# The leakage deck: the state instances alone, their op solved to the fine
# current tolerance (op_abstol; the whole bench deck need not converge at
# it) at each gmin step (sim::leak_op_lines; leak_rows reads the last).
proc kit::leak_deck {infos corner sense} {
    set fam [lasso::family_spec $kit::family]
    set lines [sim::header "lasso against the kit, leakage: [dict get $infos o name] and [dict get $infos k name], $corner" $corner $fam]
    dict for {s i} $infos {lappend lines ".include \"[dict get $i cnet]\""}
    lappend lines ".param vdd=[dict get $fam vdd]"
    dict for {s i} $infos {lappend lines {*}[state_insts $s $i $sense]}
    lappend lines ".control" "set noaskquit" "option abstol=$kit::op_abstol" \
        {*}[sim::leak_op_lines $fam [state_probes $infos $sense leak]] \
        "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The leakage deck's row of each side: its last gmin step, every current
# checked against the step before (sim::leak_row).
proc kit::leak_rows {rows sides} {
    return [lmap s $sides {
        sim::leak_row [lmap r $rows {expr {[dict get $r side] eq $s ? $r : [continue]}}] $kit::op_abstol *
    }]
}

# The nodes a bench of input p ties the other inputs to: the rails.
proc kit::ties {sense p} {
    return [dict map {q x} [dict get $sense $p tie] {expr {$x ? "vdd" : "0"}}]
}

# The deck: for each cell of the pair (side o: ours, k: the kit's) and each
# input an FO4 bench and a bench per fixed load, and an instance per input
# state (its settled currents, for the energy and the input capacitance),
# each on its own supply; the output's load current through a 0 V meter.
proc kit::deck {infos corner sense} {
    variable ramp
    set fam [lasso::family_spec $kit::family]
    set v [dict get $fam vdd]
    set hold [dict get $fam hold $corner]
    lassign [list $hold [expr {2 * $hold}] [expr {3 * $hold}]] t1 t2 stop
    set lines [sim::header "lasso against the kit: [dict get $infos o name] and [dict get $infos k name], $corner" $corner $fam]
    set incs {}
    dict for {s i} $infos {
        foreach f [list [dict get $i net] [dict get $i cnet] [dict get $i lnet]] {
            if {$f ni $incs} {lappend incs $f}
        }
    }
    foreach f $incs {lappend lines ".include \"$f\""}
    set pwl "pwl(0 0 [sim::num $t1] 0 {[sim::num $t1]+sr} {vdd} [sim::num $t2] {vdd} {[sim::num $t2]+sr} 0)"
    lappend lines ".param vdd=$v sr=[sim::num $ramp]" "Vdd vdd 0 {vdd}" "Vin in 0 $pwl"
    set train {}
    foreach te [list $t1 $t2] {
        set gap [expr {$hold / $kit::first}]
        for {set t $te} {$t < $te + $hold} {set t [expr {$t + $gap}]} {
            lappend train "[sim::num $t] 0"
            set gap [expr {$gap * $kit::growth}]
        }
    }
    lappend lines "* breakpoints only" "Vbp bp 0 pwl(0 0 [join $train] [sim::num $stop] 0)" "Rbp bp 0 1k"
    dict for {s i} $infos {
        set out [dict get $i out]
        dict for {p -} $sense {
            # the driver and the loads hold the same ties as the cell
            set rails [dict merge [sim::rails vdd 0] [ties $sense $p]]
            foreach b [benches] c [concat 0 $kit::loads] {
                set n ${s}_[tag $sense $p]$b
                lappend lines "* $b[from_text $sense $p]: [dict get $i name]"
                if {$b eq "fo4"} {
                    lappend lines [sim::inst ${n}_drv [dict get $i lnet] [dict get $i lsub] \
                        [dict merge $rails [dict create $p in $out ${n}_a]]]
                    for {set j 1} {$j <= 4} {incr j} {
                        lappend lines [sim::inst ${n}_l$j [dict get $i lnet] [dict get $i lsub] \
                            [dict merge $rails [dict create $p ${n}_m $out ${n}_o$j]]]
                    }
                } else {
                    lappend lines "V${n}_i ${n}_a 0 $pwl" "C$n ${n}_m 0 [sim::num $c]"
                }
                # the cell on its own supply; a 0 V meter between its output and the load
                lappend lines [sim::inst $n [dict get $i net] [dict get $i sub] \
                    [dict merge [sim::rails ${n}_s 0] [ties $sense $p] [dict create $p ${n}_a $out ${n}_y]]] \
                    "V${n}_s ${n}_s 0 {vdd}" "V${n}_q ${n}_y ${n}_m 0"
            }
        }
        lappend lines {*}[state_insts $s $i $sense]
    }
    set step [sim::num [expr {$hold / $kit::coarse}]]
    set half [sim::num [expr {$v / 2}]]
    lappend lines ".control" "set noaskquit" "op" {*}[state_probes $infos $sense op]
    lappend lines "tran $step [sim::num $stop] 0 $step"
    dict for {s i} $infos {
        dict for {p pin} $sense {
            set inv [dict get $pin inv]
            foreach b [benches] {
                set n ${s}_[tag $sense $p]$b
                set probes [list side=$s bench=[tag $sense $p]$b]
                foreach dir {rise fall} {
                    set te [edge_at $b $dir $inv $t1 $t2]
                    set ind [expr {$inv ? [other $dir] : $dir}]
                    lassign [expr {$dir eq "rise" ? {0.2 0.8} : {0.8 0.2}}] from to
                    set m ${n}_$dir
                    lappend lines \
                        "meas tran d$m trig v(${n}_a) val=$half td=[sim::num $te] $ind=1 targ v(${n}_y) val=$half td=[sim::num $te] $dir=1" \
                        "meas tran t$m trig v(${n}_y) val=[sim::num [expr {$from * $v}]] td=[sim::num $te] $dir=1 targ v(${n}_y) val=[sim::num [expr {$to * $v}]] td=[sim::num $te] $dir=1" \
                        "meas tran x$m when v(${n}_y)=$half td=[sim::num $te] $dir=1" \
                        "meas tran q$m integ i(v${n}_s) from=[sim::num $te] to=[sim::num [expr {$te + $hold}]]" \
                        "meas tran l$m integ i(v${n}_q) from=[sim::num $te] to=[sim::num [expr {$te + $hold}]]"
                    lappend probes "d$dir=\$&d$m" "t$dir=\$&t$m" "x$dir=\$&x$m" "q$dir=\$&q$m" "l$dir=\$&l$m"
                }
                if {$b ne "fo4"} {
                    # the input's charge from its own source, over its rise and its fall
                    foreach te [list $t1 $t2] k {1 2} {
                        lappend lines "meas tran qi${k}_$n integ i(v${n}_i) from=[sim::num $te] to=[sim::num [expr {$te + $hold}]]"
                        lappend probes "qi$k=\$&qi${k}_$n"
                    }
                }
                # the output at the end of each hold
                foreach h {0 1 2} {
                    lappend lines "meas tran y${h}_$n find v(${n}_y) at=[sim::num [expr {($h + 0.99) * $hold}]]"
                    lappend probes "y$h=\$&y${h}_$n"
                }
                lappend lines "echo DATA bench [join $probes]"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The expression body of the named values of a row (each $key in it), or ""
# when any of them is unmeasured.
proc kit::from {row keys body} {
    set vals {}
    foreach k $keys {
        set x [sim::val $row $k]
        if {$x eq ""} {return ""}
        lappend vals $x
    }
    return [apply [list $keys [list expr $body]] {*}$vals]
}

# The run's row of kind op or bench (of bench b) for side s.
proc kit::row {rows kind s {b ""}} {
    foreach r $rows {
        if {[dict get $r kind] eq $kind && [dict get $r side] eq $s && ($b eq "" || [dict get $r bench] eq $b)} {return $r}
    }
    error "kitcmp: no $kind $b row of side $s in the run"
}

proc kit::mean {a b} {
    if {$a eq "" || $b eq ""} {return ""}
    return [expr {($a + $b) / 2}]
}

# The figures of side s from the run's rows.  Energy per output transition:
# the supply's charge from the input edge to the next, less the leakage
# (the op's supply current of the input state) before and after the
# output's 50% crossing times those spans, and on a rise less the charge
# through the load meter (the load's C*VDD): the energy the cell itself
# takes, the convention of sim/char.tcl.  Input capacitance from the first
# fixed load's input source (its charge over a whole edge does not depend
# on the load): the charge over the rise and over the fall less the op's
# input current of each state, split at the ramp's middle, over VDD; their
# mean.
proc kit::cell_figures {rows s info sense v hold} {
    variable ramp
    set t1 $hold
    set t2 [expr {2 * $hold}]
    set op [row $rows op $s]
    set leak [row $rows leak $s]
    set fig [dict create]
    foreach st [states $sense] {
        set bits [lindex $st 0]
        dict set fig leak$bits [from $leak z$bits "-$v * \$z$bits"]
    }
    set levels [dict create]
    dict for {p pin} $sense {
        set inv [dict get $pin inv]
        set t [tag $sense $p]
        # the op's supply and input currents with input p at 0 and at 1
        set z [lmap x {0 1} {string cat z [bits $sense $p $x]}]
        set a [lmap x {0 1} {string cat [string tolower $p] [bits $sense $p $x]}]
        foreach b [benches] {
            set r [dict merge $op [row $rows bench $s $t$b]]
            foreach dir {rise fall} {
                set te [edge_at $b $dir $inv $t1 $t2]
                # the cell's input rises at t1, behind an inverting driver at t2
                lassign [expr {($te == $t1) != ($b eq "fo4" && $inv) ? $z : [lreverse $z]}] was now
                set body "-$v * (\$q$dir - \$$was * (\$x$dir - $te) - \$$now * ($te + $hold - \$x$dir))"
                if {$dir eq "rise"} {append body " - $v * \$l$dir"}
                dict set fig $t${b}_d$dir [sim::val $r d$dir]
                dict set fig $t${b}_t$dir [sim::val $r t$dir]
                dict set fig $t${b}_e$dir [from $r [list q$dir x$dir l$dir $was $now] $body]
            }
            foreach k {d t e} {dict set fig $t${b}_${k}mean [mean [dict get $fig $t${b}_${k}rise] [dict get $fig $t${b}_${k}fall]]}
            dict set levels $t$b [lmap h {0 1 2} {sim::val $r y$h}]
            if {$b ne "fo4" && ![dict exists $fig ${t}cin]} {
                lassign $a a0 a1
                set h1 [expr {$hold - $ramp / 2}]
                set cr [from $r [list qi1 $a0 $a1] "-(\$qi1 - \$$a0 * $ramp / 2 - \$$a1 * $h1) / $v"]
                set cf [from $r [list qi2 $a0 $a1] "(\$qi2 - \$$a1 * $ramp / 2 - \$$a0 * $h1) / $v"]
                dict set fig ${t}cin [mean $cr $cf]
            }
        }
    }
    lassign [dict get $info size] w h
    dict set fig area [expr {$w * $h}]
    return [list $fig $levels]
}

# The output's level at the end of each hold, 0 or 1, per bench: the ideal
# input is low, high, low; at fanout 4 through a copy of the cell.
proc kit::want {b inv} {
    return [expr {$inv && $b ne "fo4" ? {1 0 1} : {0 1 0}}]
}

# The frame's current tolerance (its solver options).
proc kit::frame_abstol {} {
    if {![regexp {abstol=([0-9.eE+-]+)} [dict get [lasso::family_spec $kit::family] spice] -> abstol]} {
        error "kitcmp: no abstol in the frame's solver options"
    }
    return $abstol
}

# Every figure of both cells measured and positive (leakage above the
# operating point's current resolution, its abstol), outputs at the rails
# after every hold.
proc kit::judge {dat} {
    set fam [lasso::family_spec $kit::family]
    set v [dict get $dat vdd]
    set abstol [dict get $dat op_abstol]
    set bad {}
    set n 0
    foreach s {o k} name [list [dict get $dat ours] [dict get $dat kit]] {
        foreach f [figures [dict get $dat sense]] {
            lassign $f key label - signed
            set x [dict get $dat fig $s $key]
            set floor [expr {$signed ? "-Inf" : [string match leak* $key] ? $v * $abstol : 0}]
            if {$x eq "" || $x <= $floor} {
                lappend bad "$name $label [expr {$x eq "" ? "not measured" : "[format %.3g $x] (not above $floor)"}]"
            } else {
                incr n
            }
        }
        dict for {p pin} [dict get $dat sense] {
            foreach b [benches] {
                set t [tag [dict get $dat sense] $p]
                foreach h {0 1 2} x [dict get $dat levels $s $t$b] want [want $b [dict get $pin inv]] {
                    if {![sim::level_ok $x $want $v $fam]} {
                        lappend bad "$name [bench_label $b][from_text [dict get $dat sense] $p] output [sim::fmt_v $x] after hold $h, want $want"
                    }
                }
            }
        }
    }
    return [sim::result [expr {![llength $bad]}] [dict get $dat ours] kitcmp_[dict get $dat corner] \
        [expr {[llength $bad] ? [join $bad {; }] : "$n figures of [dict get $dat ours] and [dict get $dat kit] measured (positive but for one edge's energy), outputs at the rails after every hold"}]]
}

proc kit::run {name corner outdir} {
    variable family
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set fam [lasso::family_spec $family]
    if {$corner ni [dict get $fam corners]} {error "kitcmp: corner '$corner' is not one of [dict get $fam corners]"}
    set cell [sim::cell $name]
    if {[dict get $cell spec family] ne $family} {error "kitcmp: $name is not of the $family family"}
    set fn [dict get $cell spec function]
    if {[llength $fn] != 2} {error "kitcmp: $name has outputs [dict keys $fn], not one"}
    set pins [lasso::pins_of $cell input]
    set sense [sensitize $cell]
    set twin [twin $name]
    # the twin has our cell's pins and function (gen/list.tcl kit), so the
    # same ties sensitize it
    set infos [dict create o [cell_info $name $pins $outdir] k [cell_info $twin $pins $outdir]]
    set v [dict get $fam vdd]
    set hold [dict get $fam hold $corner]
    lasso::write_file [file join $outdir .spiceinit] [sim::spiceinit]
    set here [pwd]
    cd $outdir
    set t0 [clock milliseconds]
    lasso::write_file kitcmp.sp [deck $infos $corner $sense]
    lasso::write_file leak.sp [leak_deck $infos $corner $sense]
    set rows [concat [sim::run_deck kitcmp.sp kitcmp.log] [leak_rows [sim::run_deck leak.sp leak.log] [dict keys $infos]]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $here
    set figs [dict create]
    set levels [dict create]
    dict for {s i} $infos {
        lassign [cell_figures $rows $s $i $sense $v $hold] f l
        dict set figs $s $f
        dict set levels $s $l
    }
    set ratio [dict create]
    foreach f [figures $sense] {
        set key [lindex $f 0]
        set a [dict get $figs o $key]
        set b [dict get $figs k $key]
        # a ratio of signed figures of opposite or negative sign says nothing
        dict set ratio $key [expr {$a ne "" && $b ne "" && $a > 0 && $b > 0 ? $a / $b : ""}]
    }
    set dat [dict create ours $name kit $twin corner $corner vdd $v temp [dict get $fam temp] \
        ramp $kit::ramp loads $kit::loads hold $hold first $kit::first growth $kit::growth \
        coarse $kit::coarse op_abstol $kit::op_abstol sense $sense seconds $secs \
        size [dict map {s i} $infos {dict get $i size}] fig $figs ratio $ratio levels $levels]
    lasso::write_file [file join $outdir kitcmp.dat] "$dat\n"
    puts [judge $dat]
}

# Report ---------------------------------------------------------------------------
proc kit::ratio_text {x} {
    if {$x eq ""} {return "-"}
    return [format %.2f $x]
}

proc kit::scale {unit} {return [dict get $kit::units $unit]}

# the summary columns: key and heading
proc kit::summary {sense} {
    set out {}
    dict for {p -} $sense {
        set t [tag $sense $p]
        set on [pin_text $sense $p]
        lappend out ${t}fo4_dmean "FO4 delay$on" ${t}fo4_tmean "FO4 slew$on" ${t}fo4_emean "FO4 energy$on" ${t}cin "input cap$on"
    }
    foreach st [states $sense] {lappend out leak[lindex $st 0] "leakage [lindex $st 1]"}
    lappend out area area
    foreach b [lrange [benches] 1 end] {
        dict for {p -} $sense {
            set t [tag $sense $p]
            lappend out $t${b}_dmean "[bench_label $b] delay[pin_text $sense $p]" $t${b}_emean "[bench_label $b] energy[pin_text $sense $p]"
        }
    }
    return $out
}

proc kit::report {out files} {
    set fam [lasso::family_spec $kit::family]
    set corners [dict get $fam corners]
    # dats by our cell, in the order given, then by corner
    set by [dict create]
    foreach f $files {
        set d [string trim [lasso::read_file $f]]
        dict set by [dict get $d ours] [dict get $d corner] $d
    }
    set d0 [lindex [dict values [lindex [dict values $by] 0]] 0]
    lassign [dict get $d0 size o] - ho
    lassign [dict get $d0 size k] - hk
    set holds [join [lmap c $corners {
        format "%s %s ns" $c [sim::fmt [dict get $fam hold $c] 1e-9]
    }] ", "]
    set L [list "# CMOS cells against the kit" "" \
        "Regenerated by `make kitcmp` (sim/kitcmp.tcl) from the ngspice runs under build/kitcmp; nothing is typed in." \
        "" "## Method" "" \
        "Pairs: each CMOS cell and the kit's hd cell of the same function and drive (`gen/list.tcl kit`)." \
        "Both come from their layout through the same Magic extraction (sim/extract.tcl): ours from build/cells," \
        "the kit's from `\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`, read at run time (nothing of" \
        "the kit is copied into the repository); an RC netlist for the cell under test, a C-only one for" \
        "its driver, its loads and its leakage." \
        "" \
        "One ngspice deck (one process, one thread) per pair and corner holds both cells, each bench on" \
        "its own supply:" \
        "" \
        "- **FO4**: an ideal ramp drives a copy of the cell, which drives the cell, which drives four copies" \
        "  of itself (copies C-only)." \
        "- **[join [lmap b [lrange [benches] 1 end] {bench_label $b}] {, }]**: the cell alone, its input on the ideal ramp itself, a capacitor on its output." \
        "- **leakage**: `op` on a C-only instance per input state, each input tied to ground (A=0) or to the" \
        "  instance's own supply (A=1); the leakage is VDD times that supply's current.  These instances" \
        "  sit in a deck of their own whose `op` is solved to abstol $kit::op_abstol A: the frame's [frame_abstol] A lies" \
        "  above the leakage of two off nfets in series at ss.  The bench deck holds them too, at the frame's" \
        "  tolerance, for the settled currents the energy and the input capacitance subtract." \
        "- **several inputs**: the FO4 and fixed-load benches once per input, the other inputs of the cell, its" \
        "  driver and its loads tied to the rails at the first values (counted up, the first pin the lowest" \
        "  bit) that let that input alone move the output, found from the cell's function in the tables;" \
        "  each such figure names its input and ties (\"from A (B=1)\")." \
        "" \
        "The ideal input is low, high and low again, each for the CMOS frame's hold ($holds;" \
        "tables/families.tcl), its edges ramped 0-100% in [sim::fmt $kit::ramp 1e-12] ps; [format %.2f [dict get $fam vdd]] V, [dict get $fam temp] C," \
        "the kit's models (`sky130.lib.spice`) at the corner, the frame's solver options.  Time steps by" \
        "count: after each input edge a breakpoint train, 1/$kit::first of the hold apart at first, each gap" \
        "$kit::growth times the one before; elsewhere at most 1/$kit::coarse of the hold." \
        "" \
        "Delay: input 50% to output 50%; slew: output 20-80%; rise and fall name the output's edge, mean" \
        "is their mean." \
        "Energy per output transition: VDD times the supply's charge from the input edge to the next, less" \
        "the cell's settled supply current (at the end of the hold before and of the hold after) times the" \
        "time before and after the output's 50% crossing, and on a rising output less VDD times the charge" \
        "through a 0 V meter into the load: the energy the cell itself takes, without the load's C VDD^2" \
        "(internal energy, the convention of sim/char.tcl and our Liberty).  On the edge where the input" \
        "rises, the charge through the gate capacitance to VPWR flows back into the supply, so one edge's" \
        "figure may be negative; a ratio is given only where both figures are positive." \
        "Input capacitance: the charge from the [bench_label [lindex [benches] 1]] bench's input source over the input's rise and" \
        "over its fall (less the settled input current times the time), over VDD; their mean." \
        "Area: SIZE of the LEF macros (ours: build/cells/<cell>.lef; the kit's: its `sky130_fd_sc_hd.lef`);" \
        "our cells are $ho um high, the kit's hd cells $hk um." \
        "" \
        "Goals (FIGURES.md lists each miss): at tt and ss, ours/kit of the 50 fF delay (mean) <= 1.00," \
        "of the 50 fF energy (mean) <= 1.00, each from every input, of the leakage in each input state" \
        "<= 1.00, of the area <= 1.50."]
    # one summary table per set of columns (cells of one input, of two ...)
    set groups [dict create]
    dict for {name ds} $by {
        dict lappend groups [summary [dict get [lindex [dict values $ds] 0] sense]] $name
    }
    foreach c $corners {
        lappend L "" "## Ratios ours/kit, $c, [dict get $fam temp] C, [format %.2f [dict get $fam vdd]] V"
        dict for {cols names} $groups {
            lappend L "" "| cell | kit cell | [join [dict values $cols] { | }] |" \
                "| --- | --- |[string repeat " ---: |" [dict size $cols]]"
            foreach name $names {
                if {![dict exists $by $name $c]} continue
                set d [dict get $by $name $c]
                lappend L "| $name | [dict get $d kit] | [join [lmap k [dict keys $cols] {ratio_text [dict get $d ratio $k]}] { | }] |"
            }
        }
    }
    lappend L "" "## Figures per pair"
    dict for {name ds} $by {
        set have [lmap c $corners {expr {[dict exists $ds $c] ? $c : [continue]}}]
        set kitname [dict get [dict get $ds [lindex $have 0]] kit]
        set head "| figure | unit |"
        foreach c $have {append head " $c ours | $c kit | $c ours/kit |"}
        lappend L "" "### $name and $kitname" "" $head "| --- | --- |[string repeat " ---: | ---: | ---: |" [llength $have]]"
        foreach f [figures [dict get $ds [lindex $have 0] sense]] {
            lassign $f key label unit
            set row "| $label | $unit |"
            foreach c $have {
                set d [dict get $ds $c]
                append row " [sim::fmt [dict get $d fig o $key] [scale $unit]] | [sim::fmt [dict get $d fig k $key] [scale $unit]] | [ratio_text [dict get $d ratio $key]] |"
            }
            lappend L $row
        }
    }
    lasso::write_file $out "[join $L \n]\n"
}

# Main: run, judge and the report; sourcing the file only defines the procs.
if {[file normalize [info script]] ne [file normalize $argv0]} return
# Delay at 50 fF against drive, per cell type, in one corner's runs: each
# larger drive of a type must be faster (a strong cell whose gates are fed
# through kilohms of poly is not).  One RESULT line.
proc kit::drive {files} {
    set by {}
    foreach f $files {
        set d [string trim [lasso::read_file $f]]
        set corner [dict get $d corner]
        if {![regexp {^lasso__(.+)_(\d+)$} [dict get $d ours] -> type n]} {error "kitcmp: no drive in [dict get $d ours]"}
        set sense [dict get $d sense]
        dict for {p -} $sense {
            dict set by $type[pin_text $sense $p] $n [dict get $d fig o [tag $sense $p]c50_dmean]
        }
    }
    set bad {}
    set figs {}
    dict for {type ds} $by {
        set prev ""
        set line {}
        foreach n [lsort -integer [dict keys $ds]] {
            set x [dict get $ds $n]
            lappend line "$n [sim::fmt $x 1e-12]"
            if {$prev ne "" && $x >= $prev} {lappend bad "$type $n [sim::fmt $x 1e-12] ps is no faster than the drive before ([sim::fmt $prev 1e-12] ps)"}
            set prev $x
        }
        lappend figs "$type [join $line {, }]"
    }
    return [sim::result [expr {![llength $bad]}] - kitcmp_drive_$corner \
        [expr {[llength $bad] ? [join $bad {; }] : "50 fF delay (ps) falls with drive: [join $figs {; }]"}]]
}

set usage "usage: tclsh sim/kitcmp.tcl run CELL CORNER OUTDIR | judge DAT | drive DAT... | report OUT.md DAT... | corners"
switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] != 4} {error $usage}
        kit::run {*}[lrange $argv 1 end]
    }
    judge {
        if {[llength $argv] != 2} {error $usage}
        puts [kit::judge [string trim [lasso::read_file [lindex $argv 1]]]]
    }
    drive {
        if {[llength $argv] < 2} {error $usage}
        puts [kit::drive [lrange $argv 1 end]]
    }
    report {
        if {[llength $argv] < 3} {error $usage}
        kit::report [lindex $argv 1] [lrange $argv 2 end]
    }
    corners {
        puts [dict get [lasso::family_spec $kit::family] corners]
    }
    default {error $usage}
}
