# Benches on extracted netlists (ngspice), one process per cell, family and corner:
#   tclsh sim/bench.tcl NAME FAMILY CORNER OUTDIR
# Env: EXTDIR (extracted netlist of the cell), DRVDIR (healthy netlists of the
# driver and the loads; default EXTDIR), VDIR (Verilog models), PDK_ROOT.
# Logic cells: a driver of the family, the cell, a fanout of four copies of
# itself; every input vector from the Verilog model held until settled, at
# the family supply and (DLS) the supply range; levels, inner nodes and delays
# from one transient, leakage from an operating point on the C-only netlist,
# a slow ramp for the switch points.  Cells without logic: tie levels, decap capacitance, the
# current between the rails of fill and tap, the diode's forward and reverse
# current.
# Prints RESULT lines (checks) and writes OUTDIR/NAME.FAMILY_CORNER.dat.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval sim {
    # function_<V><corner>: each output switches within this fraction of the
    # hold after its input; inner_<corner>: inner nodes within the rails
    # widened by this fraction of VDD (tests/limits.tcl plants both limits)
    variable switch_within 0.2
    variable inner_beyond 0.05
}

# PWL text of an ideal source stepping through values (deck tokens), one per hold.
proc sim::pwl {values hold edge} {
    set pts [list 0 [lindex $values 0]]
    set k 0
    foreach v [lrange $values 1 end] {
        incr k
        lappend pts [num [expr {$k * $hold}]] [lindex $values $k-1] [num [expr {$k * $hold + $edge}]] $v
    }
    return "pwl([join $pts])"
}

# Inner nets the table names (n1, n2, X ...): neither a rail nor a pin.
proc sim::inner_nets {cell} {
    set pins [dict get $cell spec pins]
    set out {}
    dict for {role dev} [dict get $cell devices] {
        foreach t {d s g} {
            set n [dict get $dev $t]
            if {$n in {VPWR VGND VPB VNB} || [dict exists $pins $n] || $n in $out} continue
            lappend out $n
        }
    }
    return [lsort $out]
}

# Those of them the netlist carries.
proc sim::inner_nodes {cell netlist} {
    set text [lasso::read_file $netlist]
    return [lmap n [inner_nets $cell] {expr {[regexp "\\s$n\\s" $text] ? $n : [continue]}}]
}

# The deck for a logic cell.  Every level and inner node is read at
# the end of a hold after an edge: a DLS starting point drifts, and an
# unsteered .op may settle a DLS chain into a state no transient reaches.
# supplies: those to run ("" the family's: its supply and, DLS, its
# range); points: time points per hold (the step's bound).  A reduced run
# (tests/damage_limits.tcl: a plant's search, the step study) sets them.
proc sim::logic_deck {cell family corner vecs expect outdir {supplies ""} {points 1500}} {
    global env
    set name [dict get $cell name]
    set fam [lasso::family_spec $family]
    set vnom [dict get $fam vdd]
    set hold [dict get $fam hold $corner]
    set edge [expr {$hold / 1000.0}]
    set ext [file normalize $env(EXTDIR)]
    set hdir [expr {[info exists env(DRVDIR)] ? $env(DRVDIR) : $ext}]
    set drv [lasso::driver_of $cell]
    set net [file join $ext $name.spice]
    set dnet [renamed_copy [file join $hdir $drv.spice] drv_$drv $outdir]
    set lnet [renamed_copy [file join $hdir $name.spice] load_$name $outdir]
    set ins [lasso::pins_of $cell input]
    set outs [lasso::pins_of $cell output]
    set inner [inner_nodes $cell $net]
    set lines [header "lasso bench: $name $family $corner, driver $drv" $corner $fam]
    foreach f [list $net $dnet $lnet] {lappend lines ".include \"$f\""}
    lappend lines ".param vdd=$vnom" "Vdd vdd 0 {vdd}" "Vdut vdut 0 {vdd}"
    # ideal sources drive family inverters, so the cell sees real edges
    set i 0
    foreach p $ins {
        set vals [lmap vec $vecs {expr {[bit $vec $i] ? 0 : "{vdd}"}}]
        set v0 [expr {[bit [lindex $vecs 0] $i] ? 0 : $vnom}]
        lappend lines "Vs_$p s_$p 0 dc $v0 [pwl $vals $hold $edge]"
        lappend lines [inst drv_$p $dnet drv_$drv [dict merge [rails vdd 0] [dict create A s_$p Y d_$p]]]
        incr i
    }
    set map [rails vdut 0]
    foreach p $ins {dict set map $p d_$p}
    foreach p $outs {dict set map $p o_$p}
    lappend lines [inst dut $net $name $map]
    # fanout of four: copies of the cell with their first input on each output
    foreach p $outs {
        for {set k 1} {$k <= 4} {incr k} {
            set lmap [rails vdd 0]
            foreach q $ins {dict set lmap $q 0}
            dict set lmap [lindex $ins 0] o_$p
            foreach q $outs {dict set lmap $q l${k}_${p}_$q}
            lappend lines [inst load${k}_$p $lnet load_$name $lmap]
        }
    }
    if {$supplies eq ""} {set supplies [concat $vnom [expr {$family eq "dls" ? [dict get $fam supplies] : {}}]]}
    set stop [expr {[llength $vecs] * $hold}]
    set step [expr {$hold / double($points)}]
    lappend lines ".control" "set noaskquit"
    foreach v $supplies {
        lappend lines "alterparam vdd=$v" "reset"
        lappend lines "tran [num $step] [num $stop] 0 [num $step]"
        set probes [list "vdd=$v"]
        for {set k 1} {$k < [llength $vecs]} {incr k} {
            set t0 [expr {$k * $hold}]
            set tend [num [expr {$t0 + $hold * 0.99}]]
            set p [changed $ins [lindex $vecs $k-1] [lindex $vecs $k]]
            foreach o $outs {
                lappend lines "meas tran s${k}_$o find v(o_$o) at=$tend"
                lappend probes "s${k}_$o=\$&s${k}_$o"
                # delay and transition where the model says the output switches
                if {[dict get [lindex $expect $k] $o] == [dict get [lindex $expect $k-1] $o]} continue
                lappend lines "meas tran d${k}_$o trig v(d_$p) val=[num [expr {$v / 2}]] td=[num $t0] cross=1 targ v(o_$o) val=[num [expr {$v / 2}]] td=[num $t0] cross=1" \
                    "meas tran t${k}_$o trig v(o_$o) val=[num [expr {$v * 0.2}]] td=[num $t0] cross=1 targ v(o_$o) val=[num [expr {$v * 0.8}]] td=[num $t0] cross=1"
                lappend probes "d${k}_$o=\$&d${k}_$o" "t${k}_$o=\$&t${k}_$o"
            }
            foreach n $inner {
                lappend lines "meas tran ${n}_$k find v(xdut.$n) at=$tend"
                lappend probes "${n}_$k=\$&${n}_$k"
            }
        }
        lappend lines "echo DATA tran [join $probes]"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Switch points of one arc's input: the cell alone with a slow triangular
# ramp on that input (quasi-static; a .dc sweep misplaces DLS switch
# points), held at the top and at the end, the other inputs on the rails
# where it controls the output (the arc's side, sim::arcs: their
# non-controlling values).  One deck per input, so each input's ramp runs as
# a one-input cell's does.  The first input's transfer curve is written for
# the datasheet (as its Liberty's switch points are the first arc's); the
# cell is read from a canonical copy (renamed_copy), so that curve is the
# same from one extraction to the next.
proc sim::ramp_deck {cell family corner outdir arc} {
    global env
    set name [dict get $cell name]
    set fam [lasso::family_spec $family]
    set v [dict get $fam vdd]
    set hold [dict get $fam hold $corner]
    set ramp [expr {40 * $hold}]
    set net [renamed_copy [file join [file normalize $env(EXTDIR)] $name.spice] ramp_$name $outdir]
    set pin [dict get $arc pin]
    set o [dict get $arc out]
    set map [rails vdd 0]
    dict for {q x} [dict get $arc side] {dict set map $q [expr {$x ? "vdd" : 0}]}
    dict set map $pin r_in
    foreach q [lasso::pins_of $cell output] {dict set map $q r_$q}
    set t1 $ramp
    set t2 [expr {$t1 + $hold}]
    set t3 [expr {$t2 + $ramp}]
    set t4 [expr {$t3 + $hold}]
    set lines [header "lasso switch points: $name $family $corner, input $pin" $corner $fam]
    lappend lines ".include \"$net\"" ".param vdd=$v" "Vdd vdd 0 {vdd}" \
        "Vr r_in 0 pwl(0 0 [num $t1] {vdd} [num $t2] {vdd} [num $t3] 0 [num $t4] 0)" [inst ramp $net ramp_$name $map]
    set probes [list "pin=$pin" "vdd=$v" "sw_up=\$&sw_up" "sw_dn=\$&sw_dn"]
    lappend lines ".control" "set noaskquit" \
        "tran [num [expr {$ramp / 2000}]] [num $t4] 0 [num [expr {$ramp / 2000}]]"
    if {$pin eq [dict get [lindex [arcs $cell] 0] pin]} {
        lappend lines "* the transfer curve, for the datasheet" \
            "wrdata $name.${family}_$corner.ramp.data v(r_in) v(r_$o)"
    }
    lappend lines \
        "meas tran sw_up find v(r_in) when v(r_$o)=[num [expr {$v / 2}]] cross=1" \
        "meas tran sw_dn find v(r_in) when v(r_$o)=[num [expr {$v / 2}]] td=[num $t2] cross=1" \
        "echo DATA ramp [join $probes]" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Reference for leakage (sim::has_two_stack): the plain static CMOS cell of
# the same function and input size with every device two in series.  The
# table's devices without the DLS feedback pairs (an nfet on VPWR or a pfet
# on VGND: a wire in plain CMOS, its inner net joined to that rail); each
# other device two series pfet_01v8_hvt or nfet_01v8 at minimum L, of as
# many 0.42 um single-stripe fingers as ours has (the drive, or a buffer's
# first stage), with junction geometry like ours (0.145 um of diffusion
# beyond each contact stripe).  A subckt with the cell's pins, VPWR and VGND.
proc sim::two_stack_subckt {cell subname} {
    set w 0.42
    set geo [format "ad=%s as=%s pd=%s ps=%s" [num [expr {$w * 0.29}]] [num [expr {$w * 0.29}]] \
                 [num [expr {2 * ($w + 0.29)}]] [num [expr {2 * ($w + 0.29)}]]]
    set rails {n VPWR p VGND}
    set join [dict create]
    set keep {}
    dict for {role dev} [dict get $cell devices] {
        set pol [lasso::polarity [dict get $dev type]]
        set rail [dict get $rails $pol]
        if {$rail in [list [dict get $dev d] [dict get $dev s]]} {
            foreach t {d s} {if {[dict get $dev $t] ne $rail} {dict set join [dict get $dev $t] $rail}}
        } else {
            lappend keep $role $dev
        }
    }
    set lines [list "* two-stack hvt reference of [dict get $cell name]" \
        ".subckt $subname [join [dict keys [dict get $cell spec pins]]] VPWR VGND"]
    foreach {role dev} $keep {
        set pol [lasso::polarity [dict get $dev type]]
        set type [dict get {p pfet_01v8_hvt n nfet_01v8} $pol]
        set body [dict get {p VPWR n VGND} $pol]
        lassign [lmap t {d s} {
            set n [dict get $dev $t]
            expr {[dict exists $join $n] ? [dict get $join $n] : $n}
        }] d s
        set g [dict get $dev g]
        for {set f 1} {$f <= [dict get $dev nf]} {incr f} {
            lappend lines "X${role}_${f}a $d $g m_$role $body sky130_fd_pr__$type w=$w l=0.15 $geo" \
                "X${role}_${f}b m_$role $g $s $body sky130_fd_pr__$type w=$w l=0.15 $geo"
        }
    }
    lappend lines ".ends"
    return $lines
}

# Leakage: an operating point on the C-only netlist at each gmin step
# (sim::leak_op_lines, the last step's read: sim::op_row; a DC current of
# femtoamps to nanoamps drops nothing across the wiring, so it needs no
# resistor; before the RC netlist's sub-ohm resistors were shorted its
# supply current was off by up to 50%, sim/rccap.tcl), one copy of the cell per static input vector, each on its own supply
# with its inputs on the rails and its outputs set towards the Verilog
# model's levels; the two-stack reference beside each (sim::has_two_stack).
proc sim::op_deck {cell family corner vecs expect outdir} {
    global env
    set name [dict get $cell name]
    set fam [lasso::family_spec $family]
    set v [dict get $fam vdd]
    set net [renamed_copy [file join [file normalize $env(EXTDIR)] c $name.spice] op_$name $outdir]
    set ins [lasso::pins_of $cell input]
    set ref [has_two_stack $cell]
    set lines [header "lasso leakage: $name $family $corner" $corner $fam]
    lappend lines ".include \"$net\"" ".param vdd=$v" "Vhi hi 0 {vdd}"
    if {$ref} {lappend lines {*}[two_stack_subckt $cell ref_$name]}
    set probes [list "vdd=$v"]
    set expect0 [lindex $expect 0]
    for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
        set map [rails vop$s 0]
        set i 0
        foreach p $ins {dict set map $p [expr {[bit $s $i] ? "hi" : 0}]; incr i}
        dict for {o want} [lindex $expect [lsearch -exact $vecs $s]] {
            dict set map $o op${s}_$o
            lappend lines ".nodeset v(op${s}_$o)=[expr {$want ? $v : 0}]"
            lappend probes "${o}_$s=\$&v(op${s}_$o)"
        }
        lappend lines "Vop$s vop$s 0 {vdd}" [inst op$s $net op_$name $map]
        lappend probes "ileak_$s=\$&i(vop$s)"
        if {$ref} {
            # the reference's outputs free on nodes of their own
            set rmap [dict merge $map [dict create VPWR vref$s VGND 0]]
            foreach o [dict keys $expect0] {dict set rmap $o ref${s}_$o}
            lappend lines "Vref$s vref$s 0 {vdd}" \
                "Xref$s [join [lmap p [concat [dict keys [dict get $cell spec pins]] VPWR VGND] {dict get $rmap $p}]] ref_$name"
            lappend probes "iref_$s=\$&i(vref$s)" {*}[lmap o [dict keys $expect0] {string cat "ref${o}_$s=\$&v(ref${s}_$o)"}]
        }
    }
    lappend lines ".control" "set noaskquit" {*}[leak_op_lines $fam [list "echo DATA op [join $probes]"]] "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The op deck's row: its last gmin step (sim::leak_row), every supply
# current checked against the step before.
proc sim::op_row {rows family} {
    set fam [lasso::family_spec $family]
    return [leak_row [lsearch -all -inline -index 1 -exact $rows op] [spice_option $fam abstol] {ileak_* iref_*}]
}

# The operating point's output levels against the model, the cell's and
# the two-stack reference's where it has one: "" or what is wrong.
proc sim::op_levels {op vecs expect fam} {
    set bad {}
    set v [dict get $op vdd]
    for {set s 0} {[dict exists $op ileak_$s]} {incr s} {
        dict for {o want} [lindex $expect [lsearch -exact $vecs $s]] {
            set keys [list ${o}_$s "operating point"]
            if {[dict exists $op iref_$s]} {lappend keys ref${o}_$s "two-stack reference"}
            foreach {key what} $keys {
                set x [val $op $key]
                if {![level_ok $x $want $v $fam]} {lappend bad "$what, inputs $s: $o=[fmt_level $x $v] want $want"}
            }
        }
    }
    return $bad
}

# Judge a logic cell's results: returns RESULT lines and the .dat dict.
proc sim::judge_logic {cell family corner vecs expect rows} {
    set name [dict get $cell name]
    set fam [lasso::family_spec $family]
    set vnom [dict get $fam vdd]
    set outs [lasso::pins_of $cell output]
    set hold [dict get $fam hold $corner]
    set res {}
    set dat [dict create]
    foreach row $rows {dict lappend dat [dict get $row kind] $row}
    foreach tr [dict get $dat tran] {
        set v [dict get $tr vdd]
        set bad {}
        set voh ""
        set vol ""
        for {set k 1} {$k < [llength $vecs]} {incr k} {
            foreach o $outs {
                set x [val $tr s${k}_$o]
                set want [dict get [lindex $expect $k] $o]
                if {$x ne "" && $want} {set voh [expr {$voh eq "" ? $x : min($voh, $x)}]}
                if {$x ne "" && !$want} {set vol [expr {$vol eq "" ? $x : max($vol, $x)}]}
                if {![level_ok $x $want $v $fam]} {lappend bad "vec $k $o=[fmt_level $x $v] want $want"}
                set d [val $tr d${k}_$o]
                if {$want != [dict get [lindex $expect $k-1] $o] && ($d eq "" || $d > $sim::switch_within * $hold)} {
                    lappend bad "vec $k $o did not switch within [fmt_t [expr {$sim::switch_within * $hold}] $fam]"
                }
            }
        }
        set fig "[expr {[llength $vecs] - 1}] vectors after the first edge against the Verilog model; VOH [fmt_level $voh $v], VOL [fmt_level $vol $v] (limits [dict get $fam voh]/[dict get $fam vol] VDD)"
        if {$v == $vnom} {
            lappend bad {*}[op_levels [lindex [dict get $dat op] 0] $vecs $expect $fam]
            append fig "; every input vector's operating point at the model's levels[expr {[has_two_stack $cell] ? ", and its two-stack reference's" : ""}]"
        }
        set check function_[string map {. v} [format %.2f $v]]
        lappend res [result [expr {![llength $bad]}] $name $check$corner [expr {[llength $bad] ? [join $bad {; }] : $fig}]]
    }
    # rise/fall balance and switch points at the family supply
    set summary [balance_summary $cell $vecs $expect [lindex [dict get $dat tran] 0]]
    dict set dat summary $summary
    if {$corner eq "tt"} {lappend res [balance_result $name $summary $fam]}
    if {$family eq "dls" && $corner eq "tt"} {lappend res [hysteresis_result $name [dict get $dat ramp] $fam]}
    if {$family eq "dls"} {
        lappend res [inner_result $cell $corner $vecs [lindex [dict get $dat tran] 0] $vnom]
        dict set dat inner [inner_levels $cell $vecs [lindex [dict get $dat tran] 0]]
    }
    return [list $res $dat]
}

# hysteresis_tt: every input's ramp (one row each, sim::ramp_deck) shows a
# rising and a falling switch point at least the family's hysteresis_min
# apart; the figure names each input's (with its name when there are
# several) and the line fails on any input that misses.
proc sim::hysteresis_result {name ramps fam} {
    set min [dict get $fam hysteresis_min]
    set figs {}
    set ok [expr {[llength $ramps] > 0}]
    foreach r $ramps {
        set h [hysteresis_of $r]
        if {$h eq ""} {
            set ok 0
            set fig "no switch point found on the ramp"
        } else {
            if {$h < $min} {set ok 0}
            set fig "switch points [fmt_v [val $r sw_up]] up, [fmt_v [val $r sw_dn]] down: [format %.0f [expr {1000 * $h}]] mV"
        }
        lappend figs [expr {[llength $ramps] > 1 ? "[dict get $r pin] $fig" : $fig}]
    }
    return [result $ok $name hysteresis_tt "[join $figs {; }] (limit [format %.0f [expr {1000 * $min}]] mV)"]
}

# One ramp's hysteresis: its switch points apart, "" when one is missing.
proc sim::hysteresis_of {ramp} {
    set up [val $ramp sw_up]
    set dn [val $ramp sw_dn]
    return [expr {$up eq "" || $dn eq "" ? "" : abs($up - $dn)}]
}

# Rise and fall delays of the first output per input that controls it (the
# first vectors where that input's change makes it rise and fall), and the
# worst input: the one whose rise and fall differ most, or one with an edge
# not measured.  Its rise and fall are the cell's (trise, tfall: the balance
# loop and the skew sweep read them).
proc sim::balance_summary {cell vecs expect tr} {
    set ins [lasso::pins_of $cell input]
    set o [lindex [lasso::pins_of $cell output] 0]
    set inputs [dict create]
    set worst ""
    foreach arc [arcs $cell] {
        if {[dict get $arc out] ne $o} continue
        set p [dict get $arc pin]
        set rf [rise_fall $tr $vecs $ins $expect $o $p]
        dict set inputs $p $rf
        set skew [skew_of {*}$rf]
        if {$worst eq "" || ($worst_skew ne "" && ($skew eq "" || $skew > $worst_skew))} {
            set worst $p
            set worst_skew $skew
        }
    }
    lassign [dict get $inputs $worst] trise tfall
    return [dict create trise $trise tfall $tfall worst $worst inputs $inputs]
}

# How far rise and fall differ (the larger over the smaller, less 1); ""
# when one is not measured.
proc sim::skew_of {trise tfall} {
    if {$trise eq "" || $tfall eq ""} {return ""}
    return [expr {max($trise, $tfall) / min($trise, $tfall) - 1}]
}

# balance_tt, judged on the worst input; the figure names every input's
# rise and fall (with its name when there are several).
proc sim::balance_result {name summary fam} {
    set inputs [dict get $summary inputs]
    set figs {}
    dict for {p rf} $inputs {
        lassign $rf trise tfall
        set skew [skew_of $trise $tfall]
        set fig "rise [fmt_t $trise $fam], fall [fmt_t $tfall $fam]"
        append fig [expr {$skew eq "" ? ": not both measured" : ", differ by [format %.1f [expr {100 * $skew}]]%"}]
        lappend figs [expr {[dict size $inputs] > 1 ? "$p $fig" : $fig}]
    }
    set worst [dict get $summary worst]
    set skew [skew_of [dict get $summary trise] [dict get $summary tfall]]
    set limit [dict get $fam balance]
    set fig [join $figs {; }]
    if {[dict size $inputs] > 1} {append fig "; worst $worst"}
    if {$skew ne ""} {append fig " (limit [format %.0f [expr {100 * $limit}]]%)"}
    return [result [expr {$skew ne "" && $skew <= $limit}] $name balance_tt $fig]
}

# Every inner net of the table at each static input (end of its hold, the
# family supply), reported; it fails when one is not measured or lies
# outside the rails (more than inner_beyond, 5% of VDD, beyond them).
proc sim::inner_result {cell corner vecs tr v} {
    set ins [lasso::pins_of $cell input]
    set nets [inner_nets $cell]
    set figs {}
    set bad {}
    for {set k 1} {$k < [llength $vecs]} {incr k} {
        set state [state_name $ins [lindex $vecs $k]]
        set vals {}
        foreach n $nets {
            set x [val $tr ${n}_$k]
            if {$x eq "" || $x < -$sim::inner_beyond * $v || $x > (1 + $sim::inner_beyond) * $v} {lappend bad "$n at $state: [fmt_v $x]"}
            lappend vals "$n [fmt_v $x]"
        }
        lappend figs "$state: [join $vals {, }]"
    }
    if {![llength $nets]} {lappend bad "no inner net in the table"}
    set fig "inner nodes at static input, VDD $v V: [join $figs {; }]"
    return [result [expr {![llength $bad]}] [dict get $cell name] inner_$corner \
        [expr {[llength $bad] ? "[join $bad {; }] ($fig)" : $fig}]]
}

# The inner nets at each input vector, in vector order, from its first hold
# at the family supply, for reports and datasheets: {state {net V ...} ...}
# (state as sim::state_name; a net not measured is "").
proc sim::inner_levels {cell vecs tr} {
    set ins [lasso::pins_of $cell input]
    set out {}
    foreach vec [lsort -integer -unique $vecs] {
        # holds are read after the first edge: the first hold is step 1
        set k [expr {[lsearch -exact [lrange $vecs 1 end] $vec] + 1}]
        dict set out [state_name $ins $vec] [concat {*}[lmap n [inner_nets $cell] {list $n [val $tr ${n}_$k]}]]
    }
    return $out
}

# A level in volts and as a fraction of the supply v, as the limits are.
proc sim::fmt_level {x v} {
    if {$x eq ""} {return "n/a"}
    return "[fmt_v $x] ([format %.3f [expr {$x / $v}]] VDD)"
}

proc sim::fmt_t {x fam} {
    if {$x eq ""} {return "n/a"}
    set u [dict get $fam unit]
    set s [dict get {ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12} $u]
    return [format "%.4g %s" [expr {$x / $s}] $u]
}

# Cells without logic ------------------------------------------------------------

# Current allowed between the rails of a cell with no devices, and the least
# capacitance a decap must hold between them per site: twice what a fill
# cell's rails and wells give (0.32 fF per site measured on fill_1).
set sim::rail_current_max 1e-15
set sim::decap_min_per_site 0.64e-15
# The antenna diode: forward current at diode_forward volts on its pin, at
# least a tenth of what 0.4355 um2 of ndiode conducts at tt (0.12 uA); at
# most 0.1 pA reverse at VDD (2 fA at 1.8 V tt: the transistors' junction
# leakage per area)
set sim::diode_forward -0.6
set sim::diode_fwd_min 1e-8
set sim::diode_rev_max 1e-13

proc sim::support_deck {cell family corner} {
    global env
    set name [dict get $cell name]
    set fam [lasso::family_spec $family]
    set v [dict get $fam vdd]
    # C only, as the leakage of logic cells (op_deck); no figure here depends on wiring resistance
    set net [file join [file normalize $env(EXTDIR)] c $name.spice]
    set lines [header "lasso bench: $name $family $corner" $corner $fam]
    lappend lines ".include \"$net\"" "Vdut vdut 0 dc $v ac 1"
    set map [rails vdut 0]
    foreach p [lasso::pins_of $cell output] {dict set map $p o_$p}
    # an input of a support cell (the diode's) is held at 0 by its own source
    foreach p [lasso::pins_of $cell input] {
        dict set map $p i_$p
        lappend lines "Vi_$p i_$p 0 dc 0"
    }
    lappend lines [inst dut $net $name $map] ".control" "set noaskquit" "op"
    set probes [list "vdd=$v" "idc=\$&i(vdut)"]
    foreach p [lasso::pins_of $cell output] {lappend probes "$p=\$&v(o_$p)"}
    lappend lines "echo DATA op [join $probes]"
    # capacitance between the rails from the current at 1 MHz
    lappend lines "ac lin 1 1e6 1e6" "let c=abs(imag(i(vdut)))/(2*pi*1e6)" "echo DATA ac c=\$&c"
    # a diode pin forward biased (below VNB) and reversed to VDD
    foreach p [lasso::pins_of $cell input] {
        lappend lines "dc vi_$p $sim::diode_forward $v [expr {$v - $sim::diode_forward}]" \
            "let fwd=i(vi_$p)\[0\]" "let rev=-i(vi_$p)\[1\]" "echo DATA dc vfwd=$sim::diode_forward fwd=\$&fwd rev=\$&rev"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Sites a cell spans.
proc sim::sites {cell} {
    return [expr {round([dict get [lasso::place_cell $cell] width] / [lasso::t site_w])}]
}

# The gates on a support cell's figures, by name: the check whose line
# judges it, "min" or "max" and the limit (tests/damage_support.tcl plants
# just past and just inside each).
proc sim::support_gates {cell} {
    switch [dict get $cell type] {
        decap {return [dict create decap [list decap min [expr {[sites $cell] * $sim::decap_min_per_site}]]]}
        diode {return [dict create diode_fwd [list diode min $sim::diode_fwd_min] diode_rev [list diode max $sim::diode_rev_max]]}
        fill - tap {return [dict create rails [list rails max $sim::rail_current_max]]}
    }
    return {}
}

# A gate's figure from the bench's rows by kind (op, ac, dc); "" where not measured.
proc sim::support_figure {dat gate} {
    lassign [dict get {rails {op idc} decap {ac c} diode_fwd {dc fwd} diode_rev {dc rev}} $gate] kind key
    set x [val [dict get $dat $kind] $key]
    # the supply's current is negative (it flows out): the rails' figure is its size
    return [expr {$x ne "" && $gate eq "rails" ? abs($x) : $x}]
}

proc sim::within {x bound limit} {
    return [expr {$x ne "" && ($bound eq "min" ? $x >= $limit : $x <= $limit)}]
}

proc sim::judge_support {cell family corner expect rows} {
    set name [dict get $cell name]
    set fam [lasso::family_spec $family]
    set dat [dict create]
    foreach row $rows {dict set dat [dict get $row kind] $row}
    set v [dict get $dat op vdd]
    set i [expr {abs([val [dict get $dat op] idc])}]
    set c [val [dict get $dat ac] c]
    set ok [dict map {g gate} [support_gates $cell] {within [support_figure $dat $g] {*}[lrange $gate 1 2]}]
    set res {}
    set type [dict get $cell type]
    set tag [string map {. v} [format %.2f $v]]$corner
    if {[llength [lasso::pins_of $cell output]]} {
        set bad {}
        set figs {}
        foreach o [lasso::pins_of $cell output] {
            set x [val [dict get $dat op] $o]
            set want [dict get [lindex $expect 0] $o]
            lappend figs "$o [fmt_v $x]"
            if {![level_ok $x $want $v $fam]} {lappend bad "$o=[fmt_v $x] want $want"}
        }
        lappend res [result [expr {![llength $bad]}] $name function_$tag \
            [expr {[llength $bad] ? [join $bad {; }] : "[join $figs {, }] at VDD $v (limits [dict get $fam voh]/[dict get $fam vol] VDD)"}]]
    }
    if {$type eq "decap"} {
        set sites [sites $cell]
        lappend res [result [dict get $ok decap] $name decap_$tag \
            [format "%.2f fF between the rails, %.3f fF per site over %d sites (at least %.2f fF per site), leakage %.3g A" \
                [expr {$c * 1e15}] [expr {$c * 1e15 / $sites}] $sites [expr {$sim::decap_min_per_site * 1e15}] $i]]
    }
    if {$type eq "diode"} {
        lappend res [result [expr {[dict get $ok diode_fwd] && [dict get $ok diode_rev]}] \
            $name diode_$tag [format "%.3g A forward at %.1f V (at least %.0e), %.3g A reverse at %.2f V (at most %.0e)" \
                [support_figure $dat diode_fwd] $sim::diode_forward $sim::diode_fwd_min [support_figure $dat diode_rev] $v $sim::diode_rev_max]]
    }
    if {$type in {fill tap}} {
        lappend res [result [dict get $ok rails] $name rails_$tag \
            [format "%.3g A between the rails (at most %.0e A), %.3f fF" $i $sim::rail_current_max [expr {$c * 1e15}]]]
    }
    return [list $res $dat]
}

# Main (the procs and limits alone when sourced: tests/damage_support.tcl, tests/limits.tcl) --
if {[file normalize [info script]] ne [file normalize $argv0]} return
lassign $argv name family corner outdir
file mkdir $outdir
set cell [sim::cell $name]
set ins [lasso::pins_of $cell input]
set vecs [sim::vectors [llength $ins]]
set expect [sim::expect $cell [file join $env(VDIR) $name.v] $vecs $outdir]
set tag $name.${family}_$corner
lasso::write_file [file join $outdir .spiceinit] \
    [sim::spiceinit]
set logic [lasso::is_logic [dict get $cell spec]]
set decks [dict create $tag [expr {$logic ? [sim::logic_deck $cell $family $corner $vecs $expect $outdir] : [sim::support_deck $cell $family $corner]}]]
if {$logic} {
    foreach arc [sim::arcs $cell] {
        dict set decks $tag.ramp_[dict get $arc pin] [sim::ramp_deck $cell $family $corner $outdir $arc]
    }
    dict set decks $tag.op [sim::op_deck $cell $family $corner $vecs $expect $outdir]
}
set rows {}
set here [pwd]
cd $outdir
dict for {t deck} $decks {
    lasso::write_file $t.sp $deck
    set r [sim::run_deck $t.sp $t.log]
    lappend rows {*}[expr {$t eq "$tag.op" ? [list [sim::op_row $r $family]] : $r}]
}
cd $here
if {$logic} {
    lassign [sim::judge_logic $cell $family $corner $vecs $expect $rows] res dat
} else {
    lassign [sim::judge_support $cell $family $corner $expect $rows] res dat
}
lasso::write_file [file join $outdir $tag.dat] "$dat\n"
puts [join $res \n]
