# arc_resim: every Liberty entry of a logic cell's arcs against a simulation
# of its own, built apart from the characterizer (sim/char.tcl) and its
# writer (gen/liberty.tcl).  Two steps:
#   tclsh tests/arc_resim.tcl measure LIB CELL CORNER_TAG OUT WORKDIR
#   tclsh tests/arc_resim.tcl judge LIB CELL CORNER_TAG OUT
# measure: each arc (one per input, the other inputs on the rails where it
# controls the output, from the cell's function: sim::arcs) at six points of
# the library's index (its four corners, its middle and the point its
# header states the pin capacitance at), each input edge a transient of its
# own from the operating point of the state before it; writes OUT, a Tcl
# dict of what it measured.  It reads from LIB only the conditions the
# tables are stated at (units, thresholds, supply, index, that point), not
# a table value.  judge: LIB's cell_rise, cell_fall, rise_transition,
# fall_transition, rise_power and fall_power at those points, and its
# rise_capacitance, fall_capacitance and capacitance, against OUT; prints
# one RESULT line that fails naming each entry off by more than its limit.
# Which input edge makes the output rise is what the simulation shows.
# The netlist: the RC netlist's devices and resistors with the C-only
# netlist's capacitors, each lumped on the node that bears its net's name
# (the characterizer's spreads them over the subnodes, sim/rccap.tcl), so
# that a fault in the characterizer's netlist shows as a disagreement.
# Env: EXTDIR (the RC netlists, C-only ones in EXTDIR/c), PDK_ROOT.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

namespace eval resim {
    # Limits: a delay, transition or capacitance within this fraction of
    # the simulated value; an energy within `energy` of the largest the
    # simulation gives the arc (either edge: an inverter's fall energy
    # crosses zero) and `gross` of the supply's energy over the edge, which
    # the internal energy is taken from, less the load's and the leakage's:
    # a DLS buffer's rise at ss into 100 fF is 2.9 fJ of 34 fJ, and the
    # characterizer's own fine-step reference moves it 0.13 fJ.  Measured
    # (every logic cell, tt and ss): delays within 0.9%, transitions 0.7%,
    # capacitances 0.4%, energies at most 0.52 of their limit.
    variable limit {delay 0.02 transition 0.03 energy 0.05 gross 0.01 capacitance 0.02}
    # steps per the shorter of the output transition and the delay (each
    # fine run): ngspice's gear, the family's method, holds
    # these runs near first order, where a crossing lags by about half a
    # step (dls_nand2_1's fall through B at ss, 1 ms slew: 18.90, 19.41,
    # 19.72, 19.89, 19.90 ms at steps of 2.5, 0.83, 0.4, 0.083, 0.0083 ms)
    variable steps 200
    # the energy and the input charge are taken over the edge as the
    # library defines it: until this many output transitions past the
    # output's crossing or the end of the input ramp, whichever is later
    variable energy_slews 5
    # the run past the output crossing or the end of the input ramp,
    # whichever is later, in output transitions: settled for the energy and
    # the input charge
    variable settle 12
}

# "1ms" -> 1e-3; "1ff" with base "f" (farad)
proc resim::unit_value {s base} {
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]*)$} $s -> n u]} {error "arc_resim: unit '$s'"}
    set prefix [string range $u 0 end-[string length $base]]
    set scale [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $prefix]]
    return [expr {$n * $scale}]
}

# The conditions LIB states its tables at: time and capacitance units in
# seconds and farads, supply, thresholds as fractions, the index of the
# cell's delay tables (slews in the time unit, loads in the capacitance
# unit) and the point {i j} of that index its header states the input
# capacitance at.
proc resim::conditions {libpath cell} {
    set text [lasso::read_file $libpath]
    set lib [liberty::parse $text]
    lassign [lindex [dict get $lib calls capacitive_load_unit] 0] cn cu
    set c [dict create lib $lib tu [unit_value [liberty::attr $lib time_unit] s] \
        cu [expr {$cn * [unit_value 1$cu f]}] v [liberty::attr $lib nom_voltage] \
        vth [expr {[liberty::attr $lib input_threshold_pct_rise] / 100.0}] \
        vout [expr {[liberty::attr $lib output_threshold_pct_rise] / 100.0}] \
        lo [expr {[liberty::attr $lib slew_lower_threshold_pct_rise] / 100.0}] \
        hi [expr {[liberty::attr $lib slew_upper_threshold_pct_rise] / 100.0}]]
    set arcs [lib_arcs $lib $cell]
    set tab [dict get [lindex $arcs 0] cell_rise]
    dict set c slews [dict get $tab index_1]
    dict set c loads [dict get $tab index_2]
    if {![regexp {Input capacitance:[^(]*\(slew ([0-9.eE+-]+) \S+, load ([0-9.eE+-]+) fF\)} $text -> s l]} {
        error "arc_resim: $libpath states no point for its input capacitance"
    }
    set i [lsearch -real [dict get $c slews] $s]
    set j [lsearch -real [dict get $c loads] $l]
    if {$i < 0 || $j < 0} {error "arc_resim: the input capacitance's point (slew $s, load $l) is not on the index"}
    dict set c cap_point [list $i $j]
    return $c
}

# The points measured: the index's four corners, its middle and the input
# capacitance's point.
proc resim::points {c} {
    set n [expr {[llength [dict get $c slews]] - 1}]
    set m [expr {[llength [dict get $c loads]] - 1}]
    return [lsort -unique [list {0 0} [list 0 $m] [list $n 0] [list $n $m] \
        [list [expr {$n / 2}] [expr {$m / 2}]] [dict get $c cap_point]]]
}

# The arcs of the cell's output as the library states them: one per related
# pin, in the library's order, each with its tables.
proc resim::lib_arcs {lib cell} {
    set out {}
    set cg [liberty::child $lib cell $cell]
    foreach pin [liberty::children $cg pin] {
        set o [lindex [dict get $pin args] 0]
        foreach timing [liberty::children $pin timing] {
            set arc [dict create pin [liberty::attr $timing related_pin] out $o]
            foreach t {cell_rise cell_fall rise_transition fall_transition} {
                dict set arc $t [liberty::table $lib [liberty::child $timing $t]]
            }
            foreach power [liberty::children $pin internal_power] {
                if {[liberty::attr $power related_pin] ne [dict get $arc pin]} continue
                foreach t {rise_power fall_power} {dict set arc $t [liberty::table $lib [liberty::child $power $t]]}
            }
            lappend out $arc
        }
    }
    if {![llength $out]} {error "arc_resim: $cell has no timing arc in the library"}
    return $out
}

# The bench's netlist of cell in workdir: every line of the RC netlist but
# its capacitors, then the C-only netlist's capacitors; each of their nodes
# must be a node of the RC netlist.
proc resim::assemble {cell workdir} {
    global env
    set ext [file normalize $env(EXTDIR)]
    set rc [lasso::read_file [file join $ext $cell.spice]]
    set nodes {}
    set keep {}
    foreach line [split $rc \n] {
        if {[regexp {^C} $line]} continue
        if {[regexp {^[XR]\S*\s+(.*)$} $line -> rest] || [regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            lappend nodes {*}$rest
        }
        if {[regexp -nocase {^\.ends} $line]} break
        lappend keep $line
    }
    foreach line [split [lasso::read_file [file join $ext c $cell.spice]] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+\S+\s*$} $line -> a b]} continue
        foreach n [list $a $b] {
            if {$n ni $nodes} {error "arc_resim: net $n of the C-only netlist has no node of its name in the RC netlist of $cell"}
        }
        lappend keep $line
    }
    set path [file join [file normalize $workdir] arc_$cell.spice]
    lasso::write_file $path "[join [lreplace $keep 0 0 "* arc_resim: RC netlist's resistors, C-only netlist's capacitors"] \n]\n.ends\n"
    return $path
}

# The deck: per arc a copy of the cell on a supply of its own (its energy),
# a source on its input, the other inputs on the rails, a capacitor on its
# output.  Per point and input edge a coarse run (where the outputs cross
# and how fast) and a fine one (steps per the shorter of the output's
# transition and its delay, the input ramp's corners being breakpoints;
# long enough for every output to settle), each from the operating point
# with the inputs at the level before the edge.
proc resim::deck {cell tag c workdir} {
    variable steps
    variable settle
    variable energy_slews
    lassign [lasso::parse_corner_tag $tag] corner temp
    set rec [sim::cell $cell]
    set fam [lasso::family_spec [dict get $rec spec family]]
    dict set fam temp $temp
    set v [dict get $c v]
    set net [assemble $cell $workdir]
    set arcs [sim::arcs $rec]
    set lines [sim::header "arc_resim $cell $tag" $corner $fam]
    lappend lines ".include \"$net\"" "Vhi hi 0 $v"
    foreach arc $arcs {
        set p [dict get $arc pin]
        set map [sim::rails vdd_$p 0]
        # the other inputs on a source of their own: the charge their gates
        # take is their driver's, not the cell's
        dict for {q x} [dict get $arc side] {dict set map $q [expr {$x ? "hi" : 0}]}
        dict set map $p a_$p
        foreach q [lasso::pins_of $rec output] {dict set map $q [expr {$q eq [dict get $arc out] ? "y_$p" : "y_${p}_$q"}]}
        lappend lines "Vdd_$p vdd_$p 0 $v" "Va_$p a_$p 0 pwl(0 0 1 0)" [sim::inst x_$p $net $cell $map] "Cl_$p y_$p 0 1f"
    }
    # the hold of the family's benches: a settle of many delays
    set hold [tcl::mathfunc::max {*}[dict values [dict get $fam hold]]]
    lappend lines ".control" "set noaskquit"
    # each input state's settled currents (leakage), operating points
    foreach level {0 1} {
        foreach arc $arcs {
            set x [sim::num [expr {$level * $v}]]
            lappend lines "alter @va_[dict get $arc pin]\[pwl\] = \[ 0 $x 1 $x \]"
        }
        lappend lines "op" "echo DATA state level=$level [join [lmap arc $arcs {
            set p [dict get $arc pin]
            string cat "idd_$p=\$&i(vdd_$p) iin_$p=\$&i(va_$p)"
        }]]"
    }
    foreach pt [points $c] {
        lassign $pt i j
        set ramp [expr {[lindex [dict get $c slews] $i] * [dict get $c tu] / ([dict get $c hi] - [dict get $c lo])}]
        set load [expr {[lindex [dict get $c loads] $j] * [dict get $c cu]}]
        set t0 [expr {$ramp / 10}]
        foreach in {rise fall} {
            lassign [expr {$in eq "rise" ? [list 0 $v] : [list $v 0]}] v0 v1
            lappend lines "* point $i $j, input $in" "setplot const"
            foreach arc $arcs {
                set p [dict get $arc pin]
                lappend lines "alter @va_$p\[pwl\] = \[ 0 $v0 [sim::num $t0] $v0 [sim::num [expr {$t0 + $ramp}]] $v1 \]" \
                    "alter cl_$p = [sim::num $load]"
            }
            set stop [expr {$t0 + $ramp + 4 * $hold}]
            lappend lines "tran [sim::num [expr {$stop / 400}]] [sim::num $stop]"
            # from the coarse run: the fine run's end, past every output's
            # settling, and its step
            set late {}
            set short {}
            foreach arc $arcs {
                set p [dict get $arc pin]
                lappend lines {*}[crossings $c $p c_$p $t0]
                lappend late "[cmax c_${p}_out [sim::num [expr {$t0 + $ramp}]]] + $settle * c_${p}_tr"
                lappend short "c_${p}_tr" "abs(c_${p}_out - c_${p}_in) + c_${p}_tr / 4"
            }
            lappend lines "let fstop = 0" "let fstep = [lindex $short 0]"
            foreach x $late {lappend lines "let fstop = [cmax fstop $x]"}
            foreach x [lrange $short 1 end] {lappend lines "let fstep = [cmin fstep $x]"}
            lappend lines "let fstep = fstep / $steps" "set fstop = \$&fstop" "set fstep = \$&fstep" \
                "tran \$fstep \$fstop 0 \$fstep"
            # the run's last time point: where the settled values are read
            lappend lines "let tend = time\[length(time) - 1\]"
            set probes [list "i=$i" "j=$j" "in=$in" "stop=\$&tend"]
            foreach arc $arcs {
                set p [dict get $arc pin]
                lappend lines {*}[crossings $c $p f_$p $t0] \
                    "let e_$p = [cmin "[cmax f_${p}_out [sim::num [expr {$t0 + $ramp}]]] + $energy_slews * f_${p}_tr" tend]" \
                    "meas tran qdd_$p integ i(vdd_$p) from=[sim::num $t0] to=\$&e_$p" \
                    "meas tran qin_$p integ i(va_$p) from=[sim::num $t0] to=\$&e_$p" \
                    "meas tran y0_$p find v(y_$p) at=0" "let y1_$p = v(y_$p)\[length(time) - 1\]"
                foreach k {in out tr} {lappend probes "${k}_$p=\$&f_${p}_$k"}
                foreach k {e qdd qin y0 y1} {lappend probes "${k}_$p=\$&${k}_$p"}
            }
            lappend lines "echo DATA run [join $probes]" "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# ngspice control-language min and max of two expressions.
proc resim::cmin {a b} {return "(($a) + ($b) - abs(($a) - ($b))) / 2"}
proc resim::cmax {a b} {return "(($a) + ($b) + abs(($a) - ($b))) / 2"}

# Measurements of copy p's run: the input's and the output's crossing of
# their thresholds, the output's transition between the slew thresholds
# (whichever way it moves: the first crossing of each after the input
# starts), names PREFIX_in, PREFIX_out, PREFIX_tr.
proc resim::crossings {c p prefix t0} {
    set v [dict get $c v]
    set td [sim::num $t0]
    return [list \
        "meas tran ${prefix}_in when v(a_$p)=[sim::num [expr {[dict get $c vth] * $v}]] cross=1" \
        "meas tran ${prefix}_out when v(y_$p)=[sim::num [expr {[dict get $c vout] * $v}]] cross=1 td=$td" \
        "meas tran ${prefix}_lo when v(y_$p)=[sim::num [expr {[dict get $c lo] * $v}]] cross=1 td=$td" \
        "meas tran ${prefix}_hi when v(y_$p)=[sim::num [expr {[dict get $c hi] * $v}]] cross=1 td=$td" \
        "let ${prefix}_tr = abs(${prefix}_hi - ${prefix}_lo)"]
}

# measure: run the deck, write OUT.
proc resim::measure {libpath cell tag out workdir} {
    file mkdir $workdir
    set c [conditions $libpath $cell]
    set deck [deck $cell $tag $c $workdir]
    set here [pwd]
    cd $workdir
    lasso::write_file .spiceinit [sim::spiceinit]
    lasso::write_file $cell.$tag.sp $deck
    set rows [sim::run_deck $cell.$tag.sp $cell.$tag.log]
    cd $here
    set res [dict create cell $cell corner $tag v [dict get $c v] slews [dict get $c slews] loads [dict get $c loads] \
        tu [dict get $c tu] cu [dict get $c cu] cap_point [dict get $c cap_point] points [points $c]]
    set states [lmap row $rows {expr {[dict get $row kind] eq "state" ? $row : [continue]}}]
    foreach row $rows {
        if {[dict get $row kind] ne "run"} continue
        foreach arc [sim::arcs [sim::cell $cell]] {
            set p [dict get $arc pin]
            set load [expr {[lindex [dict get $c loads] [dict get $row j]] * [dict get $c cu]}]
            set before [lindex $states [expr {[dict get $row in] eq "rise" ? 0 : 1}]]
            set after [lindex $states [expr {[dict get $row in] eq "rise" ? 1 : 0}]]
            dict set res edges $p [dict get $row i] [dict get $row j] [dict get $row in] \
                [edge_result $row $p $c $load $before $after]
        }
    }
    lasso::write_file $out "$res\n"
}

proc resim::edge_result {row p c load before after} {
    set v [dict get $c v]
    foreach k {in out tr e qdd qin y0 y1} {
        set x($k) [sim::val $row ${k}_$p]
        if {$x($k) eq ""} {error "arc_resim: ngspice did not measure $k of input $p at point [dict get $row i] [dict get $row j], input [dict get $row in]"}
    }
    foreach k {idd iin} {
        set x(${k}0) [sim::val $before ${k}_$p]
        set x(${k}1) [sim::val $after ${k}_$p]
    }
    set out [expr {$x(y1) > $x(y0) ? "rise" : "fall"}]
    set stop $x(e)
    # the input's ramp starts a tenth of the ramp in: where the integrals start
    set ramp [expr {[lindex [dict get $c slews] [dict get $row i]] * [dict get $c tu] / ([dict get $c hi] - [dict get $c lo])}]
    set t0 [expr {$ramp / 10}]
    set cross [expr {max($t0, min($stop, $x(out)))}]
    set qdd [expr {$x(qdd) - $x(idd0) * ($cross - $t0) - $x(idd1) * ($stop - $cross)}]
    set qin [expr {$x(qin) - $x(iin0) * ($cross - $t0) - $x(iin1) * ($stop - $cross)}]
    set energy [expr {-$v * $qdd - ($out eq "rise" ? $v * $load * ($x(y1) - $x(y0)) : 0.0)}]
    return [dict create out $out delay [expr {$x(out) - $x(in)}] transition $x(tr) energy $energy \
        gross [expr {abs($v * $x(qdd))}] qin [expr {-$qin}]]
}

# The library's entry of table t at point {i j} of an arc.
proc resim::entry {arc t pt} {
    lassign $pt i j
    return [lindex [dict get $arc $t values] $i $j]
}

# Every entry judged: {quantity name table simulated unit allowed TARGET}
# (TARGET: where it lies, for damage_liberty.tcl: arc:P TABLE I J, or
# pin:P ATTR), and what is wrong beside them (an arc or a table missing).
proc resim::entries {libpath cell tag out} {
    variable limit
    set m [lasso::read_file $out]
    set c [conditions $libpath $cell]
    foreach k {v slews loads tu cu cap_point} {
        if {[dict get $c $k] ne [dict get $m $k]} {
            return [list {} [list "the library states $k [dict get $c $k], the simulation was run at [dict get $m $k]"]]
        }
    }
    set lib [dict get $c lib]
    if {[unit_value [liberty::attr $lib voltage_unit] V] != 1} {error "arc_resim: voltage_unit [liberty::attr $lib voltage_unit]"}
    set tu [dict get $c tu]
    set cu [dict get $c cu]
    set v [dict get $c v]
    set unit [regsub {^1(\.0*)?} [liberty::attr $lib time_unit] ""]
    set off {}
    set entries {}
    foreach arc [lib_arcs $lib $cell] {
        set p [dict get $arc pin]
        if {![dict exists $m edges $p]} {
            lappend off "$p: an arc the simulation of the cell's function has not"
            continue
        }
        set escale 0.0
        foreach pt [dict get $m points] {
            foreach in {rise fall} {set escale [expr {max($escale, abs([dict get $m edges $p {*}$pt $in energy]))}]}
        }
        foreach pt [dict get $m points] {
            lassign $pt i j
            set at "at [lindex [dict get $c slews] $i] $unit, [lindex [dict get $c loads] $j] fF"
            foreach in {rise fall} {
                set e [dict get $m edges $p {*}$pt $in]
                set o [dict get $e out]
                foreach {q t} [list delay cell_$o transition ${o}_transition] {
                    set x [expr {[dict get $e $q] / $tu}]
                    lappend entries [list $q "$p $t $at" [entry $arc $t $pt] $x $unit [expr {[dict get $limit $q] * abs($x)}] \
                        [list arc:$p $t $i $j]]
                }
                if {![dict exists $arc ${o}_power]} {
                    lappend off "$p ${o}_power: not in the library"
                    continue
                }
                set allowed [expr {([dict get $limit energy] * $escale + [dict get $limit gross] * [dict get $e gross]) / $cu}]
                lappend entries [list energy "$p ${o}_power $at" [entry $arc ${o}_power $pt] [expr {[dict get $e energy] / $cu}] fJ \
                    $allowed [list arc:$p ${o}_power $i $j]]
            }
        }
        set pin [liberty::child [liberty::child $lib cell $cell] pin $p]
        set pt [dict get $c cap_point]
        set crise [expr {[dict get $m edges $p {*}$pt rise qin] / $v / $cu}]
        set cfall [expr {-[dict get $m edges $p {*}$pt fall qin] / $v / $cu}]
        foreach {name x} [list rise_capacitance $crise fall_capacitance $cfall capacitance [expr {($crise + $cfall) / 2}]] {
            lappend entries [list capacitance "$p $name" [liberty::attr $pin $name] $x fF [expr {[dict get $limit capacitance] * abs($x)}] \
                [list pin:$p $name]]
        }
    }
    return [list $entries $off [llength [dict get $m points]]]
}

# judge: the figure of each quantity (its worst entry) and the entries off
# by more than its limit.
proc resim::judge {libpath cell tag out} {
    variable limit
    lassign [entries $libpath $cell $tag $out] entries off npoints
    # per quantity the entry nearest its limit
    set worst [dict create]
    foreach en $entries {
        lassign $en q name table sim u allowed
        set d [expr {$table - $sim}]
        set fig [format "%s table %.4g, resim %.4g %s (%+.1f%%, limit %.2g %s)" $name $table $sim $u \
            [expr {100 * $d / abs($sim)}] $allowed $u]
        if {abs($d) > $allowed} {lappend off "$q $fig"}
        set r [expr {abs($d) / $allowed}]
        if {![dict exists $worst $q] || $r > [lindex [dict get $worst $q] 0]} {dict set worst $q [list $r $fig]}
    }
    set figs [lmap q {delay transition energy capacitance} {
        expr {[dict exists $worst $q] ? "$q worst [lindex [dict get $worst $q] 1]" : [continue]}
    }]
    set what "[llength $entries] entries at $npoints points, both input edges (limits: delay\
        [pct $limit delay], transition [pct $limit transition], capacitance [pct $limit capacitance] of the resim's;\
        energy [pct $limit energy] of the arc's largest and [pct $limit gross] of the edge's supply energy)"
    if {[llength $off]} {return [list 0 "off: [join $off {; }] | $what"]}
    return [list 1 "[join $figs {; }] | $what"]
}

# A plant at the gate's limit: the damage_liberty.tcl arguments that set the
# first entry of input P's table T (t: P:T; a capacitance: pin:P ATTR) to the simulated
# value plus `times` its allowed difference (1.05 past the limit, 0.95
# inside, negative below).
proc resim::limit_plant {libpath cell tag out t times} {
    lassign [entries $libpath $cell $tag $out] entries
    lassign [split $t :] pin t
    foreach en $entries {
        lassign $en q name table sim u allowed target
        if {[lindex $target 1] ne $t || [lindex [split [lindex $target 0] :] 1] ne $pin} continue
        set x [format %.6g [expr {$sim + $times * $allowed}]]
        if {[string match pin:* [lindex $target 0]]} {
            return [list scale $cell {*}$target [format %.8g [expr {$x / $table}]]]
        }
        return [list entry $cell {*}$target $x]
    }
    error "arc_resim: no entry of $t in $cell"
}

proc resim::pct {limit q} {
    return [format %.0f%% [expr {100 * [dict get $limit $q]}]]
}

set cmd [lindex $argv 0]
switch -- $cmd {
    measure {
        lassign [lrange $argv 1 end] libpath cell tag out workdir
        resim::measure $libpath $cell $tag $out $workdir
    }
    judge {
        lassign [lrange $argv 1 end] libpath cell tag out
        lassign [resim::judge $libpath $cell $tag $out] ok fig
        puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $cell arc_resim_$tag $fig"
    }
    limit {
        puts [resim::limit_plant {*}[lrange $argv 1 end]]
    }
    default {
        puts stderr "usage: tclsh tests/arc_resim.tcl measure LIB CELL CORNER_TAG OUT WORKDIR | judge LIB CELL CORNER_TAG OUT | limit LIB CELL CORNER_TAG OUT TABLE TIMES"
        exit 2
    }
}
