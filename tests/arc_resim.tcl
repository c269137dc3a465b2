# arc_resim: every timing arc of a logic cell (one per input), both edges,
# re-simulated at two points of its Liberty tables (points) by a bench of its
# own (not the characterizer's: a pulse source held long in one transient,
# one copy of the cell per arc with the other inputs on the rails where
# that input controls the output, crossings found with `when`, a fixed
# step) on a netlist of its own, and compared with the table values read
# back from the .lib; it fails when any arc is off.  The netlist: the RC
# netlist's devices and resistors with the C-only netlist's capacitors,
# each lumped on the node that bears its net's name (the characterizer's
# spreads them over the subnodes, sim/rccap.tcl), so that a fault in the
# characterizer's netlist shows here as a disagreement.
#   tclsh tests/arc_resim.tcl LIB CELL CORNER_TAG WORKDIR
# Env: EXTDIR (the RC netlists, C-only ones in EXTDIR/c), PDK_ROOT.  Prints
# one RESULT line.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

# within this fraction of the table value
set limit 0.10

proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# "1ms" -> 1e-3
proc unit_value {s base} {
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]*)$} $s -> n u]} {error "arc_resim: unit '$s'"}
    set prefix [string range $u 0 end-[string length $base]]
    set scale [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $prefix]]
    return [expr {$n * $scale}]
}

# The bench's netlist of cell in workdir: every line of the RC netlist but
# its capacitors, then the C-only netlist's capacitors; each of their nodes
# must be a node of the RC netlist.
proc assemble {cell workdir} {
    global env
    set ext [file normalize $env(EXTDIR)]
    set rc [read_text [file join $ext $cell.spice]]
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
    foreach line [split [read_text [file join $ext c $cell.spice]] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+\S+\s*$} $line -> a b]} continue
        foreach n [list $a $b] {
            if {$n ni $nodes} {error "arc_resim: net $n of the C-only netlist has no node of its name in the RC netlist of $cell"}
        }
        lappend keep $line
    }
    set path [file join [file normalize $workdir] arc_$cell.spice]
    sim::write_file $path "[join [lreplace $keep 0 0 "* arc_resim: RC netlist's resistors, C-only netlist's capacitors"] \n]\n.ends\n"
    return $path
}

# The table points re-simulated, {i j} into index_1 (slew) and index_2
# (load): the middle of the tables, and their first point, the fastest
# slew on the least load, where the cell's own capacitance weighs most and
# a two-input gate's inputs differ most (nand2_1's A and B by 16%).
proc points {tab} {
    set mid [list [expr {([llength [dict get $tab index_1]] - 1) / 2}] [expr {([llength [dict get $tab index_2]] - 1) / 2}]]
    return [list $mid {0 0}]
}

# The arcs of the cell's output as the library states them: one per related
# pin, in the library's order, each with its four tables.
proc lib_arcs {lib cell} {
    set out {}
    foreach pin [liberty::children [liberty::child $lib cell $cell] pin] {
        foreach timing [liberty::children $pin timing] {
            set arc [dict create pin [liberty::attr $timing related_pin] out [lindex [dict get $pin args] 0] \
                sense [liberty::attr $timing timing_sense]]
            foreach t {cell_rise cell_fall rise_transition fall_transition} {
                dict set arc $t [liberty::table $lib [liberty::child $timing $t]]
            }
            lappend out $arc
        }
    }
    if {![llength $out]} {error "arc_resim: $cell has no timing arc in the library"}
    return $out
}

# An arc's slew, load and four table values at point {i j}.
proc at_point {arc pt} {
    lassign $pt i j
    set tab [dict get $arc cell_rise]
    set out [dict create slew [lindex [dict get $tab index_1] $i] load [lindex [dict get $tab index_2] $j]]
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        dict set out $t [lindex [dict get $arc $t values] $i $j]
    }
    return $out
}

lassign $argv libpath cell tag workdir
file mkdir $workdir
set lib [liberty::parse [read_text $libpath]]
set tu [unit_value [liberty::attr $lib time_unit] s]
lassign [lindex [dict get $lib calls capacitive_load_unit] 0] cn cu
set cu [expr {$cn * [unit_value 1$cu f]}]
set v [liberty::attr $lib nom_voltage]
set vth [expr {$v * [liberty::attr $lib input_threshold_pct_rise] / 100.0}]
set vout [expr {$v * [liberty::attr $lib output_threshold_pct_rise] / 100.0}]
set span [expr {([liberty::attr $lib slew_upper_threshold_pct_rise] - [liberty::attr $lib slew_lower_threshold_pct_rise]) / 100.0}]
set arcs [lib_arcs $lib $cell]
set pts [points [dict get [lindex $arcs 0] cell_rise]]
# the other inputs of each arc at the values that let its input control the
# output, from the cell's function (sim::arcs)
set cellrec [sim::cell $cell]
set sides [dict create]
foreach a [sim::arcs $cellrec] {dict set sides "[dict get $a pin] [dict get $a out]" [dict get $a side]}

# The timing of one point's run: {ramp hold step stop}, the hold long
# enough for every node to settle; the step (fixed) a twentieth of the
# fastest edge, but not below a 400th of the shortest delay: a crossing
# read between steps is then off by a small part of the delay measured
# (a DLS buffer's fast output edge behind its slow first stage would take
# 40,000 steps at ss otherwise).
proc run_times {arcs pt tu span} {
    set sums {}
    set edges {}
    set delays {}
    set ramps {}
    foreach arc $arcs {
        set a [at_point $arc $pt]
        lappend ramps [expr {[dict get $a slew] * $tu / $span}]
        set times [lmap k {cell_rise cell_fall rise_transition fall_transition} {expr {abs([dict get $a $k]) * $tu}}]
        lappend sums [tcl::mathop::+ {*}$times]
        lappend delays {*}[lrange $times 0 1]
        lappend edges {*}[lrange $times 2 3]
    }
    if {[llength [lsort -unique $ramps]] > 1} {error "arc_resim: the arcs' tables have different slews at point $pt"}
    set ramp [lindex $ramps 0]
    set hold [expr {4 * [tcl::mathfunc::max {*}$sums] + $ramp}]
    set step [expr {max(min($ramp, [tcl::mathfunc::min {*}$edges]) / 20, [tcl::mathfunc::min {*}$delays] / 400)}]
    return [list $ramp $hold $step [expr {3 * $hold + 2 * $ramp}]]
}

# the bench: per arc a copy of the cell on the one supply, a pulse on its
# input, the other inputs on the rails, a capacitor on its output; per
# point the pulses and loads altered and one transient
if {![regexp {^([a-z]{2})_(n?)(\d{3})C$} $tag -> corner neg deg]} {error "arc_resim: corner '$tag'"}
set fam [lasso::family_spec [dict get $cellrec spec family]]
dict set fam temp [expr {($neg eq "n" ? -1 : 1) * [scan $deg %d]}]
set net [assemble $cell $workdir]
set lines [sim::header "arc_resim $cell $tag" $corner $fam]
lappend lines ".include \"$net\"" "Vdd vdd 0 $v"
foreach arc $arcs {
    set p [dict get $arc pin]
    set o [dict get $arc out]
    set key "$p $o"
    if {![dict exists $sides $key]} {error "arc_resim: the function of $cell gives no arc $p to $o"}
    set map [sim::rails vdd 0]
    dict for {q x} [dict get $sides $key] {dict set map $q [expr {$x ? "vdd" : 0}]}
    dict set map $p a_$p
    dict set map $o y_$p
    foreach q [lasso::pins_of $cellrec output] {if {![dict exists $map $q]} {dict set map $q y_${p}_$q}}
    lappend lines "Va_$p a_$p 0 pulse(0 $v 1 1 1 1 4)" [sim::inst x_$p $net $cell $map] "Cload_$p y_$p 0 1f"
}
lappend lines ".control" "set noaskquit"
foreach pt $pts {
    lassign [run_times $arcs $pt $tu $span] ramp hold step stop
    set probes [list "point=[join $pt _]"]
    foreach arc $arcs {
        set p [dict get $arc pin]
        set pulse [lmap x [list 0 $v $hold $ramp $ramp $hold [expr {4 * $hold}]] {sim::num $x}]
        lappend lines "alter @va_$p\[pulse\] = \[ [join $pulse] \]" \
            "alter cload_$p = [sim::num [expr {[dict get [at_point $arc $pt] load] * $cu}]]"
    }
    lappend lines "tran [sim::num $step] [sim::num $stop] 0 [sim::num $step]"
    foreach arc $arcs {
        set p [dict get $arc pin]
        foreach k {1 2} edge {rise fall} {
            lappend lines "meas tran in${k}_$p when v(a_$p)=[sim::num $vth] $edge=1" \
                "meas tran out${k}_$p when v(y_$p)=[sim::num $vout] cross=1 td=[sim::num [expr {$k == 1 ? $hold : 2 * $hold + $ramp}]]"
            lappend probes "in${k}_$p=\$&in${k}_$p" "out${k}_$p=\$&out${k}_$p"
        }
    }
    lappend lines "echo DATA arc [join $probes]" "destroy all"
}
lappend lines "quit" ".endc" ".end"
set here [pwd]
cd $workdir
sim::write_file .spiceinit [sim::spiceinit]
sim::write_file $cell.$tag.sp "[join $lines \n]\n"
set rows [sim::run_deck $cell.$tag.sp $cell.$tag.log]
cd $here

set ok 1
set figs {}
# "1ms" -> "ms" in the figures
set unit [regsub {^1(\.0*)?} [liberty::attr $lib time_unit] ""]
foreach pt $pts row $rows {
    if {$row eq "" || [dict get $row point] ne [join $pt _]} {error "arc_resim: no result of point $pt"}
    set a0 [at_point [lindex $arcs 0] $pt]
    set pfigs {}
    foreach arc $arcs {
        set p [dict get $arc pin]
        set a [at_point $arc $pt]
        # input rise is edge 1; the output edge it causes depends on the sense
        set up [expr {[dict get $arc sense] eq "positive_unate" ? "cell_rise" : "cell_fall"}]
        set dn [expr {$up eq "cell_rise" ? "cell_fall" : "cell_rise"}]
        set afigs {}
        foreach k {1 2} t [list $up $dn] {
            set in [sim::val $row in${k}_$p]
            set out [sim::val $row out${k}_$p]
            set table [dict get $a $t]
            if {$in eq "" || $out eq ""} {
                set ok 0
                lappend afigs "$t: the output did not cross"
                continue
            }
            set sim [expr {($out - $in) / $tu}]
            set err [expr {($sim - $table) / $table}]
            if {abs($err) > $limit} {set ok 0}
            lappend afigs [format "%s table %.4g resim %.4g %s (%+.1f%%)" $t $table $sim $unit [expr {100 * $err}]]
        }
        lappend pfigs "$p->[dict get $arc out] [join $afigs {, }]"
    }
    lappend figs "at slew [dict get $a0 slew] $unit, load [dict get $a0 load] fF: [join $pfigs {; }]"
}
puts [format "RESULT %s %s arc_resim_%s %s (limit %.0f%%)" [expr {$ok ? "PASS" : "FAIL"}] $cell $tag [join $figs { | }] [expr {100 * $limit}]]
