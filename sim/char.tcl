# Characterization for the Liberty views, two ngspice processes (the runs'
# deck and the leakage deck, char::leak_deck) per call, on the extracted
# netlists:
#   tclsh sim/char.tcl FAMILY CORNER_TAG OUTFILE CELL...
# CORNER_TAG is process and temperature as in the file names (tt_025C,
# ff_n05C).  One logic cell: NLDM tables (delay, transition, internal energy)
# over input slew x load, input charge, leakage per input state, output
# levels and switch points.  Support cells (any number): leakage and tie
# levels.  Env: EXTDIR, PDK_ROOT.  Writes OUTFILE, a Tcl dict in SI units
# read by gen/liberty.tcl; prints one progress line.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval char {
    # Table index per family: input slew 20-80% in the family time unit, and
    # load in fF.  DLS edges run from ms (fastest cell, no load) to seconds
    # (ss, 100 fF); CMOS from ps to ns.
    variable index {
        dls  {slew {1 4 15 60 250 500} load {0.5 1.5 5 15 40 100}}
        cmos {slew {0.01 0.03 0.1 0.3 0.8 1.5} load {0.5 1.5 5 15 40 100}}
    }
    # Each arc (an input, the others held where it controls the output) is
    # characterized in turn.  Each table point is a transient per input
    # edge, each from the operating point of the input state before it: the
    # state a block holds when that input has been still, where a max-delay
    # table must start.  A node that settles through devices in series or
    # off creeps for microseconds (CMOS nor2's s1) to seconds (a DLS cell's
    # inner nodes at ss) after an edge, and an edge run after another, or
    # after a hold from all nodes at 0, came out fast: nor2_2's rise
    # through A by up to 12%, dls_nand2_1's fall through B by 4% at ss.
    # Each DLS cell's operating point, each input and state, tt and ss, is
    # within 0.3 mV on every node of where a transient settles 30 s after
    # an edge (sim/settle.tcl; dls_buf_4 with A high at ss: 0.12 mV).
    # Step control per edge, from the same edge at the
    # point before (the next smaller load, or at the smallest load the next
    # smaller slew; a coarse pilot before the first point):
    # - the output is expected to move in a window around the crossing there
    #   (scaled by the slew step, widened by 2 transitions and 5%; in a cell
    #   with an inner stage also ahead by the delay at the smallest slew and
    #   load, in which that stage moves before the output: 4.6% off in
    #   dls_buf_8's fall otherwise); in it a train of breakpoints every
    #   spacing/edge_steps of that output transition holds the step down (in
    #   a cell with an inner stage, up to the output crossing, every
    #   spacing/edge_steps of the faster edge at the row's smallest load,
    #   which that stage's own edges follow: 2% off in dls_buf_8's rise at
    #   100 fF otherwise); outside it the step is a fiftieth of the run; the
    #   input ramp carries edge_steps collinear breakpoints;
    # - if the output's 10%-90% swing falls outside its window, the point is
    #   run again with breakpoints throughout and the tails twice as long
    #   (counted in the progress line);
    # - each edge's part ends out_settle output transitions (scaled by the
    #   load step) past its window or past the end of the input ramp,
    #   whichever is later: near its settled level (checked) and past the
    #   energy window (an output that crosses early in a slow ramp left the
    #   rest of the ramp out: inv_4's energy at ss, 1.5 ns, came 5% low and
    #   its input charge 9%).
    # Against the reference (CHAR_REFERENCE=1, make char-accuracy:
    # breakpoints five times denser over the whole run, three times the
    # tail) dls_inv_1's delays are within 0.9% and its transitions within
    # 2.3% at tt; char_accuracy (sim/char_compare.tcl) holds each entry to
    # its stated error.
    variable edge_steps 10
    # Breakpoint spacing in output transitions per edge_steps: after each
    # breakpoint ngspice takes a tenth of the gap and grows, about four
    # steps a gap.  Against the reference on dls_inv_1, transitions: 0.3
    # transition 1.8% off, 0.5 transition 5.3% off; on dls_nor2_1 at ss,
    # delays 1.6% off at 0.3 transition, 0.7% at 0.2 (20% more time).
    variable spacing 2
    variable out_settle 6
    variable settle_scale 1
    variable full_window 0
    if {[info exists ::env(CHAR_REFERENCE)] && $::env(CHAR_REFERENCE)} {
        set edge_steps 50
        set settle_scale 3
        set full_window 1
    }
    # supply and input charge are integrated until this many output
    # transitions past the output crossing
    variable energy_slews 5
    # an input pin of a support cell (the diode's) ramps to VDD in this
    # time, seconds: a junction and wires, no transistor to wait for
    variable pin_ramp 1e-9
    # the thresholds the tables are measured at, as fractions of VDD
    variable delay_at 0.5
    variable slew_lo 0.2
    variable slew_hi 0.8
    # the leakage deck's output within this fraction of VDD of the level
    # a transient run settled to in its state (settled_leakage)
    variable op_within 0.05
    # Where Newton and gmin stepping find no operating point (DLS cells at
    # ss, -5 C, whose nodes move on femtoamps), ngspice's transient op runs
    # this many holds in steps of a hundredth of one: its default 10 us left
    # dls_inv_8's output at 0.046 V with A high, against 0.0048 V where a
    # transient settles.  Source stepping is off: after it ngspice ran the
    # next transient from uic with its sources scaled down (that
    # dls_inv_8's output settled high at 0.29 V, 0.72 VDD, its switch
    # points 0.69 times those of the same run without it).
    variable optran_holds 10
}

proc char::unit_seconds {unit} {
    return [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12} $unit]
}

# ngspice's order for the operating point of every run of a deck: the
# initial iteration, gmin stepping, no source stepping, then the transient
# op over optran_holds holds (see above).
proc char::optran_line {hold} {
    set step [expr {$hold / 100}]
    return "optran 1 1 0 [sim::num $step] [sim::num [expr {$char::optran_holds * $hold}]] 0"
}

# The family's settling hold at a process corner; a corner the family does
# not list (ff) takes the longest listed, which is the safe side.
proc char::hold_of {fam corner} {
    set holds [dict get $fam hold]
    if {[dict exists $holds $corner]} {return [dict get $holds $corner]}
    return [tcl::mathfunc::max {*}[dict values $holds]]
}

# The family frame at this corner's temperature, its solver on the
# trapezoidal rule: ngspice's gear (the family's method, which the benches
# keep) holds these runs near first order, where an output lags by about
# half a step: dls_nand2_1's fall through B at ss (1 ms slew, 0.5 fF) came
# out 19.00 ms against 19.90 ms at steps fine enough for either rule
# (tests/arc_resim.tcl), 19.77 ms on the trapezoidal rule with the same
# breakpoints.  The rule damped a little (xmu 0.49 for 0.5): undamped, its
# ringing on a source that drives capacitors alone stopped buf_16's
# fine-step reference run (time step too small at vinc_a's branch).
proc char::frame {family tag} {
    lassign [lasso::parse_corner_tag $tag] corner temp
    set fam [lasso::family_spec $family]
    dict set fam temp $temp
    dict set fam spice [regsub {method=\S+} [dict get $fam spice] "method=trap xmu=0.49"]
    return [list $corner $fam]
}

# The RC netlist (every table: delay, transition, energy, input charge; the
# levels and switch points) and the C-only netlist of the same extraction
# (leakage alone, settled in the leakage deck, char::leak_deck).  The RC
# netlist's capacitors are the C-only one's and its sub-ohm resistors are
# shorted (sim/rccap.tcl), so its femtoamp supply currents are as steady
# as the C-only netlist's (DLS energy agrees within about 1%, where wiring
# resistance limits no current), while a CMOS cell's crowbar current at
# slow input edges is limited by that resistance, which the C-only netlist
# leaves out (README: The RC netlist's capacitance).
proc char::netlist {name} {
    global env
    return [file join [file normalize $env(EXTDIR)] $name.spice]
}

proc char::cnetlist {name} {
    global env
    return [file join [file normalize $env(EXTDIR)] c $name.spice]
}

# The arcs of a logic cell (sim::arcs: one per input, the others at the
# values that let it control the output), each with the deck's names of
# its input: node and source of the cell under test (node: the pin's name
# in lower case).  One output: the deck has one load.
proc char::arcs {cell} {
    set outs [lasso::pins_of $cell output]
    if {[llength $outs] != 1} {
        error "char: [dict get $cell name] has outputs {$outs}; the characterizer handles one output"
    }
    return [lmap arc [sim::arcs $cell] {
        set n [string tolower [dict get $arc pin]]
        dict merge $arc [dict create node $n src vin_$n]
    }]
}

# Whether the cell has a stage inside (a gate on a net other than its pins).
proc char::staged {cell} {
    set pins [dict keys [dict get $cell spec pins]]
    dict for {role dev} [dict get $cell devices] {
        if {[dict get $dev g] ni $pins} {return 1}
    }
    return 0
}

proc char::other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# The output edge an input edge causes.
proc char::out_edge {sense in} {
    return [expr {$sense eq "positive_unate" ? $in : [other $in]}]
}

proc char::ramp_of {slew family} {
    set s [unit_seconds [dict get [lasso::family_spec $family] unit]]
    return [expr {$slew * $s / ($char::slew_hi - $char::slew_lo)}]
}

# The fastest ramp of the table (the start of every run lies past it) and a
# time beyond every run, near enough that breakpoints there are still
# distinct time points (a train that is off starts there).
proc char::start_ramp {family} {
    return [ramp_of [lindex [dict get $char::index $family slew] 0] $family]
}

proc char::far {family} {
    return [sim::num [expr {1e6 * [start_ramp $family]}]]
}

# The input of a run, set with `alter` (no deck reload per run): from the
# level before its first edge, a ramp over r at ta (and, for a second
# edge, back at tb), each ramp with edge_steps - 1 collinear breakpoints
# between its ends (see above).  ta, tb and r let.  src: the source of the
# input that moves; edges: the input edges in order (rise, fall).
proc char::input_lines {v src edges} {
    set n $char::edge_steps
    set v0 [expr {[lindex $edges 0] eq "rise" ? 0 : $v}]
    set lines [list "let pw = vector([expr {2 * (1 + [llength $edges] * ($n + 1))}])" "let pw\[0\] = 0" "let pw\[1\] = [sim::num $v0]"]
    set k 2
    foreach in $edges t0 [lrange {ta tb} 0 [llength $edges]-1] {
        lassign [expr {$in eq "rise" ? [list 0 $v] : [list $v 0]}] a b
        for {set m 0} {$m <= $n} {incr m} {
            set f [sim::num [expr {double($m) / $n}]]
            lappend lines "let pw\[$k\] = $t0 + $f * r" "let pw\[[expr {$k + 1}]\] = [sim::num [expr {$a + ($b - $a) * double($m) / $n}]]"
            incr k 2
        }
    }
    lappend lines "alter @$src\[pwl\] = \[ \$&pw \]"
    return $lines
}

# The other inputs of an arc held at their side values for its runs.
proc char::side_lines {arcs arc v far} {
    set lines {}
    foreach a $arcs {
        set p [dict get $a pin]
        if {$p eq [dict get $arc pin]} continue
        set x [expr {[dict get $arc side $p] ? $v : 0}]
        lappend lines "alter @[dict get $a src]\[pwl\] = \[ 0 $x $far $x \]"
    }
    return $lines
}

# ngspice control-language min and max of two expressions.
proc char::cmin {a b} {return "(($a) + ($b) - abs(($a) - ($b))) / 2"}
proc char::cmax {a b} {return "(($a) + ($b) + abs(($a) - ($b))) / 2"}

# Measurements of edge k of a point run: the input moves at t0 over r and
# the output edge `out` follows; the edge's part of the run ends at t1.
# Supply and input charge are integrated until energy_slews output
# transitions past the output's crossing or the end of the input ramp,
# whichever is later; the supply's and the input's currents at the start
# (the operating point) are the state's before the edge.  w10_k and w90_k (10% and 90% of the output
# swing) keep their "missed" values when the output does not get there.
proc char::edge_meas {k v arc in t0 t1} {
    set out [out_edge [dict get $arc sense] $in]
    set a [dict get $arc node]
    set vh [sim::num [expr {$v * $char::delay_at}]]
    set lo [sim::num [expr {$v * $char::slew_lo}]]
    set hi [sim::num [expr {$v * $char::slew_hi}]]
    lassign [expr {$out eq "rise" ? [list $lo $hi] : [list $hi $lo]}] from to
    lassign [expr {$out eq "rise" ? {0.1 0.9} : {0.9 0.1}}] f10 f90
    return [list \
        "meas tran d$k trig v($a) val=$vh $in=1 td=\$&$t0 targ v(y) val=$vh $out=1 td=\$&$t0" \
        "meas tran t$k trig v(y) val=$from $out=1 td=\$&$t0 targ v(y) val=$to $out=1 td=\$&$t0" \
        "let e$k = [cmin "[cmax "$t0 + r / 2 + d$k" "$t0 + r"] + $char::energy_slews * t$k" $t1]" \
        "meas tran id$k find i(vdut) at=0" "meas tran ia$k find i([dict get $arc src]) at=0" \
        "meas tran q$k integ i(vdut) from=\$&$t0 to=\$&e$k" \
        "meas tran qa$k integ i([dict get $arc src]) from=\$&$t0 to=\$&e$k" \
        "meas tran ql$k integ i(vl) from=\$&$t0 to=\$&e$k" \
        "meas tran vs$k find v(y) at=\$&$t0" "meas tran ve$k find v(y) at=\$&$t1" \
        "let w10_$k = 0" "let w90_$k = 1e30" \
        "meas tran w10_$k when v(y)=[sim::num [expr {$f10 * $v}]] $out=1 td=\$&$t0" \
        "meas tran w90_$k when v(y)=[sim::num [expr {$f90 * $v}]] $out=1 td=\$&$t0"]
}

# The sources and the transient of a run, from r, the edges' times
# (edge_times), tm and each window's wa, ws, np already let (in the const
# plot, where a later plot still finds them).  edges: the input edges it
# moves, in order; the trains of an edge it does not move are off.  A run of
# both edges (the pilot) starts from all nodes at 0 (uic), a run of one from
# the operating point.
proc char::run_lines {v arc edges far} {
    set lines [input_lines $v [dict get $arc src] $edges]
    foreach in {rise fall} {
        set k [edge_k $in]
        foreach x {"" i} {
            if {$in in $edges} {
                lappend lines "let p4 = 4 * ws$x$k" \
                    "alter @vb$x$k\[pulse\] = \[ 0 1 \$&wa$x$k \$&ws$x$k \$&ws$x$k \$&ws$x$k \$&p4 \$&np$x$k \]"
            } else {
                lappend lines "alter @vb$x$k\[pulse\] = \[ 0 1 $far 1 1 1 4 1 \]"
            }
        }
    }
    lappend lines "let tstop = [lindex [edge_times $edges] end end] + tm" \
        [string trim "tran \$&tm \$&tstop 0 \$&tm [expr {[llength $edges] > 1 ? "uic" : ""}]"]
    return $lines
}

# The number of an input edge in the deck's names (trains, measurements).
proc char::edge_k {in} {
    return [dict get {rise 1 fall 2} $in]
}

# The start and end of each edge's part of a run, by its place in the run:
# {ta tb} and {tb te}.
proc char::edge_times {edges} {
    return [lrange {{ta tb} {tb te}} 0 [llength $edges]-1]
}

# The load of a run.
proc char::load_lines {load} {
    set c [sim::num [expr {$load * 1e-15}]]
    return [list "alter cl = $c"]
}

# The window of edge k, from the estimates in shell variables SRC_c and
# SRC_t, starting at t0: lets wa_k, wb_k and its breakpoint train (ws_k,
# np_k); in a cell with an inner stage also a denser train over the part
# where that stage moves, up to the output crossing and three of its edges
# past it (wai_k, wsi_k, npi_k; else that train is off, far away).
proc char::window_lines {k t0 src q rho in staged far} {
    variable edge_steps
    set lines [list "let c = \$${src}_c" "let t = \$${src}_t" "let c2 = [sim::num $rho] * c" \
        "let wa$k = $t0 + [cmax 0 "[cmin c c2] - 2 * t[expr {$staged ? " - abs(\$d0_$in)" : ""}] - 0.05 * [cmax c c2]"]" \
        "let wb$k = $t0 + 1.05 * [cmax c c2] + 2 * [sim::num $q] * t" \
        "let ws$k = $char::spacing * t / $edge_steps" "let np$k = ceil((wb$k - wa$k) / (4 * ws$k))"]
    if {$staged} {
        set ti [cmin t [cmin \$row_rise_t \$row_fall_t]]
        lappend lines "let wsi$k = $char::spacing * $ti / $edge_steps" "let wai$k = wa$k" \
            "let npi$k = ceil(($t0 + 1.05 * [cmax c c2] + 3 * $ti - wa$k) / (4 * wsi$k))"
    } else {
        lappend lines "let wsi$k = ws$k" "let wai$k = $far" "let npi$k = 1"
    }
    return $lines
}

# A train over the whole of edge k's part, [t0, t1], at the finer spacing
# (the reference, and the run again after a miss), the inner train off.
proc char::whole_window_lines {k t0 t1 far} {
    return [list "let ws$k = [cmin ws$k wsi$k]" "let wa$k = $t0" "let wb$k = $t1" \
        "let np$k = ceil(($t1 - $t0) / (4 * ws$k))" "let wai$k = $far" "let npi$k = 1"]
}

# Control lines of table point (i, j) of an arc: a run per input edge,
# each from the operating point of the input state before it (see above),
# the edge, the output settling.  Estimates come in shell variables per
# input edge: est_* from the point before in the row, row_* from the row's
# first point (c: the output crossing after the start of the ramp; t: the
# output transition); q is the load step, rho the slew step.
proc char::point_lines {i j slew load family arc v staged} {
    set idx [dict get $char::index $family]
    set q [expr {$j == 0 ? 1.0 : $load / [lindex [dict get $idx load] $j-1]}]
    set rho [expr {$j == 0 && $i > 0 ? $slew / [lindex [dict get $idx slew] $i-1] : 1.0}]
    set lines [list "* point $i $j: slew $slew, load $load fF" "setplot const" \
        {*}[load_lines $load] "let r = [sim::num [ramp_of $slew $family]]"]
    foreach in {rise fall} {
        lappend lines {*}[point_edge_lines $i $j $q $rho $in $family $arc $v $staged]
    }
    lappend lines "destroy all"
    return $lines
}

# The run of one input edge at a point: its window, the transient, its
# measurements (run again with breakpoints throughout and its part twice as
# long when the output swing fell outside the window), the estimates for
# the next point and its DATA line.
proc char::point_edge_lines {i j q rho in family arc v staged} {
    variable out_settle
    variable settle_scale
    set far [far $family]
    set src [expr {$j == 0 ? "row" : "est"}]
    set k [edge_k $in]
    set meas [edge_meas $k $v $arc $in ta tb]
    set whole [whole_window_lines $k ta tb $far]
    set lines [list "setplot const" "let ta = [sim::num [start_ramp $family]] + r / 10" \
        {*}[window_lines $k ta ${src}_$in $q $rho $in $staged $far] \
        "let tb = [cmax wb$k "ta + r"] + $settle_scale * $out_settle * [sim::num $q] * t" "let tm = tb / 50"]
    if {$char::full_window} {lappend lines {*}$whole}
    lappend lines {*}[run_lines $v $arc $in $far] {*}$meas \
        "let miss = (w10_$k lt wa$k) + (w90_$k gt wb$k)" "set missed = \$&miss" \
        "if miss > 0" "setplot const" "let tb = ta + 2 * (tb - ta)" "let tm = tb / 50" {*}$whole \
        {*}[run_lines $v $arc $in $far] {*}$meas "end" \
        "let c = r / 2 + d$k" "set est_${in}_c = \$&c" "set est_${in}_t = \$&t$k"
    if {$j == 0} {lappend lines "set row_${in}_c = \$&c" "set row_${in}_t = \$&t$k"}
    if {$i == 0 && $j == 0} {lappend lines "set d0_$in = \$&d$k"}
    set keys {d t q qa ql vs ve e id ia}
    lappend lines "echo DATA edge arc=[dict get $arc pin] i=$i j=$j in=$in [join [lmap x $keys {string cat $x = \$& $x$k}]] r=\$&r ta=\$&ta te=\$&tb wa=\$&wa$k wb=\$&wb$k miss=\$missed"
    return $lines
}

# A coarse first look at both edges, for the estimates of the first point:
# a step of 1/400 of the family's hold, the hold before each edge.
proc char::pilot_lines {slew load family arc v hold} {
    set lines [list "* pilot" "setplot const" \
        {*}[load_lines $load] "let r = [sim::num [ramp_of $slew $family]]" \
        "let ta = [sim::num [expr {[start_ramp $family] + $hold}]] + r / 10" \
        "let tb = ta + r + [sim::num $hold]" "let te = tb + r + [sim::num $hold]" \
        "let tm = [sim::num [expr {$hold / 400}]]"]
    foreach k {1 2} {
        foreach w {wa wai} {lappend lines "let $w$k = [far $family]"}
        lappend lines "let ws$k = 1" "let np$k = 1" "let wsi$k = 1" "let npi$k = 1"
    }
    lappend lines {*}[run_lines $v $arc {rise fall} [far $family]]
    foreach k {1 2} in {rise fall} t0 {ta tb} t1 {tb te} {
        lappend lines {*}[edge_meas $k $v $arc $in $t0 $t1] \
            "let c = r / 2 + d$k" "set row_${in}_c = \$&c" "set row_${in}_t = \$&t$k" "set d0_$in = \$&d$k"
    }
    lappend lines "destroy all"
    return $lines
}

# Quasi-static ramp up and down of an arc's input with holds (as the
# benches), at the smallest load: switch points, and per state of that input
# the output level at the end of its hold.
proc char::static_lines {family corner v arc} {
    set a [dict get $arc node]
    set src [dict get $arc src]
    set fam [lasso::family_spec $family]
    set hold [hold_of $fam $corner]
    set ramp [expr {40 * $hold}]
    set load [lindex [dict get $char::index $family load] 0]
    set vh [sim::num [expr {$v / 2}]]
    set ta $hold
    set tb [expr {$ta + $ramp + $hold}]
    set te [expr {$tb + $ramp + $hold}]
    set step [sim::num [expr {$ramp / 2000}]]
    set lines [list "* static: ramps of [sim::num $ramp] s, holds of [sim::num $hold] s" "setplot const" \
        "let r = [sim::num $ramp]" "let ta = [sim::num $ta]" "let tb = [sim::num $tb]" \
        {*}[load_lines $load] {*}[input_lines $v $src {rise fall}] "tran $step [sim::num $te] 0 $step uic" \
        "meas tran sw_up find v($a) when v(y)=$vh td=[sim::num $ta] cross=1" \
        "meas tran sw_dn find v($a) when v(y)=$vh td=[sim::num $tb] cross=1"]
    foreach k {1 0} t [list $tb $te] {
        lappend lines "meas tran vy_$k find v(y) at=[sim::num $t]"
    }
    lappend lines "echo DATA static arc=[dict get $arc pin] [join [lmap k {sw_up sw_dn vy_1 vy_0} {string cat $k = \$& $k}]]" \
        "destroy all"
    return $lines
}

# The leakage deck: copies of C netlists side by side, each {key cell
# values} (values: each input pin's 0 or 1), each on a supply of its own
# with its inputs on the rails, a pin at 1 on a source of its own, settled
# by sim::settle_lines: per copy key.idd, its supply's current, key.P the
# current into each pin P at 1 and key.O the level of each output O.  A
# deck and a process of its own: the settling transient runs at a finer
# tolerance than the other runs, and a source that ramps in nanoseconds
# stalls it.
proc char::leak_deck {family tag dir copies} {
    lassign [frame $family $tag] corner fam
    set v [dict get $fam vdd]
    set lines [sim::header "lasso characterization, leakage: $family $tag" $corner $fam]
    set nets [dict create]
    foreach name [lsort -unique [lmap c $copies {lindex $c 1}]] {
        dict set nets $name [sim::renamed_copy [cnetlist $name] c_$name $dir]
        lappend lines ".include \"[dict get $nets $name]\""
    }
    set currents [dict create]
    set levels [dict create]
    set k 0
    foreach copy $copies {
        lassign $copy key name values
        incr k
        set map [sim::rails vs$k 0]
        dict for {p x} $values {
            dict set map $p [expr {$x ? "p${k}_$p" : 0}]
            if {$x} {
                lappend lines "Vp${k}_$p p${k}_$p 0 $v"
                dict set currents $key.$p vp${k}_$p
            }
        }
        foreach o [lasso::pins_of [sim::cell $name] output] {
            dict set map $o o${k}_$o
            dict set levels $key.$o o${k}_$o
        }
        lappend lines "Vs$k vs$k 0 $v" [sim::inst s$k [dict get $nets $name] c_$name $map]
        dict set currents $key.idd vs$k
    }
    lappend lines ".control" "set noaskquit" {*}[sim::settle_lines $fam leak $currents $levels] "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The copies of a logic cell's leakage deck: one per input state (sim::
# vectors' numbering: input i is bit i), keyed by its number.
proc char::logic_copies {name} {
    set ins [lasso::pins_of [sim::cell $name] input]
    set out {}
    for {set s 0} {$s < (1 << [llength $ins])} {incr s} {lappend out [list $s $name [sim::values $ins $s]]}
    return $out
}

# The copies of the support cells' leakage deck: each cell with its input
# pins at 0, keyed by its name, and where it has any, with them at 1,
# keyed NAME.hi.
proc char::support_copies {names} {
    set out {}
    foreach name $names {
        set ins [lasso::pins_of [sim::cell $name] input]
        lappend out [list $name $name [concat {*}[lmap p $ins {list $p 0}]]]
        if {[llength $ins]} {lappend out [list $name.hi $name [concat {*}[lmap p $ins {list $p 1}]]]}
    }
    return $out
}

# The input states the arcs' static runs hold (sim::vectors' numbering),
# each with the first run holding it: {pin value}, that arc's input low or
# high, the others at its side values.
proc char::static_states {cell} {
    set ins [lasso::pins_of $cell input]
    set out [dict create]
    foreach arc [sim::arcs $cell] {
        set p [dict get $arc pin]
        foreach x {0 1} {
            set s [sim::vector_of $ins [dict merge [dict get $arc side] [dict create $p $x]]]
            if {![dict exists $out $s]} {dict set out $s [list $p $x]}
        }
    }
    return $out
}

# A transient for each input state no static run holds (nand2's !A&!B):
# from the operating point of the state one input away, that input's edge
# at the table's fastest slew, then the family's hold; the output at its
# end is the state's settled level, against which the leakage deck's
# output in that state is judged (settled_leakage; the function's rail is
# no such level: dls_nand2_1 at ss, 65 C, holds Y at 0.359 V with both
# inputs low, as the transient does).
proc char::unheld_lines {family hold v arcs held} {
    set far [far $family]
    set r [start_ramp $family]
    set te [expr {2 * $r + $hold}]
    set lines {}
    for {set s 0} {$s < (1 << [llength $arcs])} {incr s} {
        if {$s in $held} continue
        set from [expr {$s ^ 1}]
        lappend lines "* settle: state $s from state $from, a hold of [sim::num $hold] s"
        set i 0
        foreach arc $arcs {
            lassign [lmap x [list $from $s] {expr {[sim::bit $x $i] ? $v : 0}}] a b
            lappend lines "alter @[dict get $arc src]\[pwl\] = \[ 0 $a [sim::num $r] $a [sim::num [expr {2 * $r}]] $b $far $b \]"
            incr i
        }
        # run a little past the level's time: a `find at` the run's last point may miss
        lappend lines "tran [sim::num [expr {$hold / 400}]] [sim::num [expr {$te + $hold / 100}]]" \
            "meas tran vy find v(y) at=[sim::num $te]" \
            "echo DATA settle state=$s vy=\$&vy" "destroy all"
    }
    return $lines
}

# The whole deck of a logic cell: the cell on its own supply (VPWR and VPB),
# an ideal source on each input (a ramp on the input of the arc being
# run, the others held at its side values), a capacitor on the output
# through a 0 V meter (the load's charge); four pulse sources on their own
# give the breakpoint trains.  Sources and loads are set per run with
# `alter` (input_lines, side_lines).  The settling runs of the states no
# arc holds; per arc: its static run, a pilot and the table points.
proc char::logic_deck {name family tag dir} {
    lassign [frame $family $tag] corner fam
    set cell [sim::cell $name]
    set v [dict get $fam vdd]
    set net [sim::renamed_copy [netlist $name] rc_$name $dir]
    set arcs [arcs $cell]
    set out [dict get [lindex $arcs 0] out]
    set staged [staged $cell]
    set idx [dict get $char::index $family]
    set slews [dict get $idx slew]
    set hold [hold_of $fam $corner]
    set far [far $family]
    set lines [sim::header "lasso characterization: $name $family $tag" $corner $fam]
    set map [dict create $out y]
    lappend lines ".include \"$net\"" "Vdut vdut 0 $v"
    foreach arc $arcs {
        lappend lines "[dict get $arc src] [dict get $arc node] 0 pwl(0 0 $far 0)"
        dict set map [dict get $arc pin] [dict get $arc node]
    }
    lappend lines [sim::inst dut $net rc_$name [dict merge [sim::rails vdut 0] $map]] "Cl y yl 1f" "Vl yl 0 0"
    foreach k {1 2} {
        foreach x {"" i} {lappend lines "Vb$x$k b$x$k 0 pulse(0 1 $far 1 1 1 4 1)" "Rb$x$k b$x$k 0 1k"}
    }
    lappend lines ".control" "set noaskquit" [optran_line $hold] \
        {*}[unheld_lines $family $hold $v $arcs [dict keys [static_states $cell]]]
    foreach arc $arcs {
        lappend lines "* arc [dict get $arc pin] to $out" {*}[side_lines $arcs $arc $v $far] \
            {*}[static_lines $family $corner $v $arc] \
            {*}[pilot_lines [lindex $slews 0] [lindex [dict get $idx load] 0] $family $arc $v $hold]
        set i 0
        foreach slew $slews {
            set j 0
            foreach load [dict get $idx load] {
                lappend lines {*}[point_lines $i $j $slew $load $family $arc $v $staged]
                incr j
            }
            incr i
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Support cells side by side, each on its own supply, C netlists
# (canonical copies in dir); .op as the benches do, for the tie's levels.
# An input pin (the diode's) sits at 0 for the .op, then ramps to VDD in a
# transient: its capacitance is the charge it takes over the ramp and a
# settling hold, over VDD.  Their leakage, and a pin's with the pin on VDD,
# come from the leakage deck (char::support_copies).
proc char::support_deck {names family tag dir} {
    variable pin_ramp
    lassign [frame $family $tag] corner fam
    set v [dict get $fam vdd]
    set lines [sim::header "lasso characterization: support cells $family $tag" $corner $fam]
    set probes {}
    set pinprobes {}
    set meas {}
    foreach name $names {
        set net [sim::renamed_copy [cnetlist $name] $name $dir]
        set cell [sim::cell $name]
        set map [sim::rails v_$name 0]
        foreach p [lasso::pins_of $cell output] {
            dict set map $p ${name}_$p
            lappend probes "${name}.$p=\$&v(${name}_$p)"
        }
        foreach p [lasso::pins_of $cell input] {
            set src [string tolower vi_${name}_$p]
            dict set map $p ${name}_$p
            lappend lines "V$src ${name}_$p 0 pwl(0 0 $pin_ramp 0 [expr {2 * $pin_ramp}] $v)"
            lappend meas "meas tran ${src}_q integ i(v$src) from=$pin_ramp to=[expr {4 * $pin_ramp}]"
            lappend pinprobes "${name}.$p.q=\$&${src}_q"
        }
        lappend lines ".include \"$net\"" "V_$name v_$name 0 dc $v" [sim::inst $name $net $name $map]
    }
    lappend lines ".control" "set noaskquit" [optran_line [hold_of $fam $corner]] "op" "echo DATA op [join $probes]"
    if {[llength $meas]} {
        lappend lines "tran [expr {$pin_ramp / 100}] [expr {4 * $pin_ramp}]" {*}$meas "echo DATA pin [join $pinprobes]"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# A supply current as leakage power: a current below the family's abstol is
# below what the solver resolves (its sign and size are noise) and counts 0.
proc char::leakage_of {fam current} {
    if {abs($current) < [sim::spice_option $fam abstol]} {return 0.0}
    return [expr {-[dict get $fam vdd] * $current}]
}

proc char::need {row key} {
    set x [sim::val $row $key]
    if {$x eq ""} {error "char: ngspice did not measure $key ([dict get $row kind] [dict remove $row kind])"}
    return $x
}

# Results of one edge run: delay, transition, internal energy (supply energy
# less the leakage and, for a rising output, the charge put on the load) and
# the input charge.  `states` holds the settled level and currents per input
# state (0, 1); the leakage of the state before the edge counts until the
# output crosses, that of the state after from then on.
proc char::edge_result {row v sense states} {
    set in [dict get $row in]
    set out [out_edge $sense $in]
    lassign [expr {$in eq "rise" ? {0 1} : {1 0}}] was now
    set where "point [dict get $row i] [dict get $row j], input $in"
    # the run starts in the state the static run held: within 5% of VDD
    # (held after an edge or after the slow ramp, a DLS output differs by up
    # to 1.3% at ss: dls_inv_4; the wrong state an operating point can find
    # is 8% off: dls_clkbuf_4 at ss); it ends past 90% of the swing (a DLS
    # output creeps the last percent for seconds at ss)
    foreach {key state limit} [list vs $was 0.05 ve $now 0.1] {
        set x [need $row $key]
        set want [dict get $states $state level]
        if {abs($x - $want) > $limit * $v} {
            error "char: output at [sim::num $x] V, not near its settled [sim::num $want] V, at the [expr {$key eq "vs" ? "start" : "end"}] ($where)"
        }
    }
    set start [need $row ta]
    set end [need $row e]
    set cross [expr {min($end, max($start, $start + [need $row r] / 2 + [need $row d]))}]
    foreach {key q} {idd q iin qa} {
        set base [expr {[dict get $states $was $key] * ($cross - $start) + [dict get $states $now $key] * ($end - $cross)}]
        set net($key) [expr {[need $row $q] - $base}]
    }
    # a rising output's load charge, integrated on the same time points as
    # the supply's, so that the step error of the two cancels (against the
    # charge from the load's voltages: 8% off in inv_1's internal energy at
    # 100 fF, a difference of two large numbers)
    set energy [expr {-$v * $net(idd)}]
    if {$out eq "rise"} {set energy [expr {$energy - $v * [need $row ql]}]}
    return [dict create delay [need $row d] transition [need $row t] energy $energy \
        qin [expr {-$net(iin)}] in $in]
}

# The run of an arc's first table point whose input edge is `in`.
proc char::first_run {rows pin in} {
    foreach row $rows {
        if {[dict get $row kind] eq "edge" && [dict get $row arc] eq $pin && [dict get $row i] == 0
            && [dict get $row j] == 0 && [dict get $row in] eq $in} {return $row}
    }
    error "char: no run of input $pin's first point, input $in"
}

# The row of a kind for one arc (its pin), or "".
proc char::arc_row {rows kind pin} {
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [dict get $row arc] eq $pin} {return $row}
    }
    return ""
}

# The level a transient settled to in each input state (sim::vectors'
# numbering): the static runs' at the end of each hold, the settling runs'
# for the states no arc holds.
proc char::settled_levels {cell rows} {
    set ins [lasso::pins_of $cell input]
    set held [dict create]
    dict for {s px} [static_states $cell] {
        lassign $px p x
        set static [arc_row $rows static $p]
        if {$static eq ""} {error "char: no static results for [dict get $cell name], input $p"}
        dict set held $s [need $static vy_$x]
    }
    foreach row $rows {
        if {[dict get $row kind] eq "settle"} {dict set held [dict get $row state] [need $row vy]}
    }
    if {[dict size $held] != (1 << [llength $ins])} {
        error "char: [dict get $cell name] settled in [dict size $held] input states of [expr {1 << [llength $ins]}]"
    }
    return $held
}

# The settled levels that miss the family's VOH or VOL (the function
# check's limits): a cell whose output does not reach them at a corner
# does not work there, and its 20%-80% transitions may not exist
# (dls_buf_2 at ss, 65 C, settles high at 0.76 VDD).
proc char::level_faults {cell fam held} {
    set v [dict get $fam vdd]
    set ins [lasso::pins_of $cell input]
    lassign [dict get $cell spec function] o term
    set faults {}
    dict for {s y} $held {
        set want [sim::logic_value $term [sim::values $ins $s]]
        if {[sim::level_ok $y $want $v $fam]} continue
        lassign [expr {$want ? [list high VOH voh] : [list low VOL vol]}] level lim key
        lappend faults [format "%s settles %s at %s V (%.2f VDD) at %s, %s %s %.2f VDD" $o $level [sim::num $y] \
            [expr {$y / $v}] [sim::when $ins $s] [expr {$want ? "under" : "over"}] $lim [dict get $fam $key]]
    }
    return $faults
}

# Results of a logic cell: per arc its tables (keyed by the output edge)
# from its edge runs and its static run (the settled states of its input);
# the cell's output levels and switch points from its first arc; leakage
# per input state.  A cell whose settled levels miss VOH or VOL gets no
# tables: its record says so (`unusable`), and the library leaves it out,
# saying why (gen/liberty.tcl).
proc char::logic_results {name family tag rows} {
    lassign [frame $family $tag] corner fam
    set v [dict get $fam vdd]
    set cell [sim::cell $name]
    set held [settled_levels $cell $rows]
    set faults [level_faults $cell $fam $held]
    if {[llength $faults]} {
        return [dict create name $name family $family corner $tag vdd $v unusable [join $faults "; "]]
    }
    set idx [dict get $char::index $family]
    set want [expr {2 * [llength [dict get $idx slew]] * [llength [dict get $idx load]]}]
    set arcs [dict create]
    set misses 0
    foreach arc [arcs $cell] {
        set p [dict get $arc pin]
        set sense [dict get $arc sense]
        set static [arc_row $rows static $p]
        set states [dict create]
        foreach in {0 1} {
            # the state's currents: the operating point each run starts from
            set start [first_run $rows $p [expr {$in ? "fall" : "rise"}]]
            dict set states $in [dict create level [need $static vy_$in] idd [need $start id] iin [need $start ia]]
        }
        set tables [dict create]
        set n 0
        foreach row $rows {
            if {[dict get $row kind] ne "edge" || [dict get $row arc] ne $p} continue
            dict set tables [dict get $row i] [dict get $row j] [out_edge $sense [dict get $row in]] \
                [edge_result $row $v $sense $states]
            incr n
            incr misses [expr {[need $row miss] > 0}]
        }
        if {$n != $want} {error "char: $name gave $n edge runs of $want for input $p"}
        if {![dict size $arcs]} {
            set high [dict get $states [expr {$sense eq "positive_unate" ? 1 : 0}] level]
            set low [dict get $states [expr {$sense eq "positive_unate" ? 0 : 1}] level]
            set sw [list [need $static sw_up] [need $static sw_dn]]
        }
        dict set arcs $p [dict create out [dict get $arc out] sense $sense side [dict get $arc side] tables $tables]
    }
    return [dict create name $name family $family corner $tag vdd $v \
        index $idx unit [dict get $fam unit] arcs $arcs \
        thresholds [dict create delay $char::delay_at slew_lo $char::slew_lo slew_hi $char::slew_hi] \
        window_misses $misses voh $high vol $low sw_up [lindex $sw 0] sw_dn [lindex $sw 1] \
        leakage [settled_leakage $cell $fam $rows $held]]
}

# Input vectors in the order of the Liberty's `when` states: the first
# input most significant, all high first ("A&B", "A&!B", "!A&B", "!A&!B";
# for one input "A", "!A").
proc char::when_order {n} {
    set out {}
    for {set m [expr {(1 << $n) - 1}]} {$m >= 0} {incr m -1} {
        set s 0
        for {set i 0} {$i < $n} {incr i} {
            if {($m >> ($n - 1 - $i)) & 1} {set s [expr {$s | (1 << $i)}]}
        }
        lappend out $s
    }
    return $out
}

# Leakage per `when` state from the leakage deck's settled row (char::
# leak_deck, logic_copies), each state checked to hold the output within
# op_within of VDD of the level a transient run settled to in that state
# (settled_levels): a run from every node at 0 can settle in a wrong state.
proc char::settled_leakage {cell fam rows held} {
    set name [dict get $cell name]
    set v [dict get $fam vdd]
    set ins [lasso::pins_of $cell input]
    set o [lindex [dict get $cell spec function] 0]
    set row [sim::settled [lsearch -inline -index 1 -exact $rows leak] [sim::spice_option $fam abstol]]
    set leak [dict create]
    for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
        set y [need $row $s.$o]
        set want [dict get $held $s]
        if {abs($y - $want) > $char::op_within * $v} {
            error "char: $name settled at [sim::when $ins $s] holds $o at [sim::num $y] V, not near its settled [sim::num $want] V"
        }
        dict set leak $s [leakage_of $fam [need $row $s.idd]]
    }
    return [dict create {*}[concat {*}[lmap s [when_order [llength $ins]] {list [sim::when $ins $s] [dict get $leak $s]}]]]
}

proc char::support_results {names family tag rows} {
    lassign [frame $family $tag] corner fam
    set v [dict get $fam vdd]
    set op [lsearch -inline -index 1 -exact $rows op]
    set pin [lsearch -inline -index 1 -exact $rows pin]
    set leak [sim::settled [lsearch -inline -index 1 -exact $rows leak] [sim::spice_option $fam abstol]]
    set out [dict create]
    foreach name $names {
        set cell [sim::cell $name]
        set r [dict create leakage [leakage_of $fam [need $leak $name.idd]]]
        foreach p [lasso::pins_of $cell output] {dict set r level $p [need $op $name.$p]}
        # an input pin: capacitance, and leakage with the pin high (through
        # the pin) beside the rails' with it low
        foreach p [lasso::pins_of $cell input] {
            dict set r pin $p [dict create capacitance [expr {-[need $pin $name.$p.q] / $v}] \
                leakage [leakage_of $fam [need $leak $name.hi.$p]]]
        }
        dict set out $name $r
    }
    return [dict create family $family corner $tag vdd $v support $out]
}

proc char::run {family tag outfile names} {
    set dir [file dirname [file normalize $outfile]]
    file mkdir $dir
    set base [file rootname [file tail $outfile]]
    set logic [expr {[llength $names] == 1 && [lasso::is_logic [dict get [sim::cell [lindex $names 0]] spec]]}]
    set decks [dict create $base [expr {$logic ? [logic_deck [lindex $names 0] $family $tag $dir] : [support_deck $names $family $tag $dir]}]]
    dict set decks $base.leak [leak_deck $family $tag $dir [expr {$logic ? [logic_copies [lindex $names 0]] : [support_copies $names]}]]
    lasso::write_file [file join $dir .spiceinit] [sim::spiceinit]
    set here [pwd]
    cd $dir
    set rows {}
    dict for {b deck} $decks {
        lasso::write_file $b.sp $deck
        lappend rows {*}[sim::run_deck $b.sp $b.log]
    }
    cd $here
    set res [expr {$logic ? [logic_results [lindex $names 0] $family $tag $rows] : [support_results $names $family $tag $rows]}]
    lasso::write_file $outfile "$res\n"
    return $res
}

# sourced by a test for its procs: no run
if {[file normalize [info script]] ne [file normalize $argv0]} return

lassign $argv family tag outfile
set names [lrange $argv 3 end]
if {$family ni [dict keys $lasso::families] || ![llength $names]} {
    puts stderr "usage: tclsh sim/char.tcl FAMILY(dls|cmos) CORNER_TAG OUTFILE CELL..."
    exit 2
}
set bad [lasso::corner_tag_error $tag]
if {$bad ne ""} {
    puts stderr "char: $bad"
    exit 2
}
set t0 [clock milliseconds]
set res [char::run $family $tag $outfile $names]
set note ""
if {[dict exists $res window_misses]} {append note ", [dict get $res window_misses] edge runs repeated"}
if {[dict exists $res unusable]} {append note ": no tables, the cell does not work at this corner: [dict get $res unusable]"}
puts [format "characterized %s %s %s in %.1f s%s" $family $tag [join $names] [expr {([clock milliseconds] - $t0) / 1000.0}] $note]
