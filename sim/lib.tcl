# Shared pieces of the ngspice benches: tables, extracted netlists, vectors
# from the Verilog model, deck fragments and running ngspice.

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl gen/place.tcl sim/rccap.tcl} {source [file join $sim::root $f]}
lasso::load_tables [file join $sim::root tables]


# The record of a library cell, or of a variant whose CDL lies in $CELLDIR.
proc sim::cell {name} {
    global env
    return [lasso::record $name [expr {[info exists env(CELLDIR)] ? $env(CELLDIR) : ""}]]
}

# A file of the kit's hd library in the PDK, read at run time.
proc sim::kit_path {what} {
    global env
    set r [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    return [dict get [dict create \
        spice [file join $r spice sky130_fd_sc_hd.spice] \
        lib [file join $r lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
        tlef [file join $r techlef sky130_fd_sc_hd__nom.tlef] \
        lef [file join $r lef sky130_fd_sc_hd.lef]] $what]
}

# Ports of the first .subckt in a netlist, or of the one named, in order.
proc sim::ports {netlist {name ""}} {
    foreach line [split [lasso::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> sub ports] && $name in [list "" $sub]} {
            return [string trim $ports]
        }
    }
    error "sim: no .subckt [expr {$name eq "" ? "" : "$name "}]in $netlist"
}

# A copy of a netlist in $dir with its subckt renamed, so the driver and the
# loads of a bench can come from healthy netlists while the cell under test
# is a planted copy of the same cell; its capacitors in the canonical order
# (rccap::canonical), as sim/extract.tcl writes them, whatever a plant did.
proc sim::renamed_copy {netlist newname dir} {
    set path [file join [file normalize $dir] $newname.spice]
    lasso::write_file $path [rccap::canonical [regsub -line -nocase {^\.subckt\s+\S+} [lasso::read_file $netlist] ".subckt $newname"]]
    return $path
}

# Instance line: ports mapped by name, rails by their role.  named: take the
# ports of the subckt of that name in a library netlist (the kit's), not of
# the first one.
proc sim::inst {iname netlist subckt map {named ""}} {
    set nodes {}
    foreach p [ports $netlist $named] {
        if {![dict exists $map $p]} {error "sim: port $p of $subckt is not connected"}
        lappend nodes [dict get $map $p]
    }
    return "X$iname [join $nodes] $subckt"
}

proc sim::rails {pos neg} {
    return [dict create VPWR $pos VPB $pos VGND $neg VNB $neg]
}

# Input vectors: a walk from all inputs low through every arc of the input
# cube (each single-input change, in both directions) and back, so every
# input vector is held and every input switches from every state of the
# others; for one input 0, 1, 0.  Hierholzer's circuit on the cube, each
# vertex leaving by its lowest unused input first.  A cell without inputs
# has one vector.
proc sim::vectors {n} {
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set todo($v) {}
        for {set i 0} {$i < $n} {incr i} {lappend todo($v) $i}
    }
    set stack {0}
    set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $todo($v)]} {
            set i [lindex $todo($v) 0]
            set todo($v) [lrange $todo($v) 1 end]
            lappend stack [expr {$v ^ (1 << $i)}]
        } else {
            set walk [linsert $walk 0 $v]
            set stack [lrange $stack 0 end-1]
        }
    }
    return $walk
}

proc sim::bit {vec i} {
    return [expr {($vec >> $i) & 1}]
}

# The input that changes between two vectors one step apart.
proc sim::changed {ins a b} {
    set d [expr {$a ^ $b}]
    for {set i 0} {$i < [llength $ins]} {incr i} {
        if {$d == (1 << $i)} {return [lindex $ins $i]}
    }
    error "sim: vectors $a and $b differ in other than one input"
}

# Pin values of a vector (input i is bit i): a dict pin -> 0 or 1.
proc sim::values {ins vec} {
    set out {}
    set i 0
    foreach p $ins {dict set out $p [bit $vec $i]; incr i}
    return $out
}

# The vector of pin values vals (a dict over the inputs ins).
proc sim::vector_of {ins vals} {
    set vec 0
    set i 0
    foreach p $ins {
        if {[dict get $vals $p]} {set vec [expr {$vec | (1 << $i)}]}
        incr i
    }
    return $vec
}

# A vector's name in figures: "A=1,B=0".
proc sim::state_name {ins vec} {
    return [join [lmap {p x} [values $ins $vec] {string cat $p = $x}] ,]
}

# A vector as a Liberty `when` condition: "A&!B".
proc sim::when {ins vec} {
    return [join [lmap {p x} [values $ins $vec] {expr {$x ? $p : "!$p"}}] &]
}

# The vector a `when` condition names, or "" when it is not one full state
# of the inputs ins, each named once.
proc sim::vector_of_when {ins w} {
    set vals {}
    foreach term [split $w &] {
        if {![regexp {^(!?)(\w+)$} [string trim $term] -> neg p] || $p ni $ins || [dict exists $vals $p]} {return ""}
        dict set vals $p [expr {$neg eq "" ? 1 : 0}]
    }
    if {[dict size $vals] != [llength $ins]} {return ""}
    return [vector_of $ins $vals]
}

# The value, 0 or 1, of a table function term ("!(A&B)", "A", "1") at pin
# values vals: the term is a Tcl expression over its pins' 0 and 1 (!, &, |,
# ^ and parentheses mean there what they mean in Liberty and Verilog).
proc sim::logic_value {term vals} {
    if {![regexp {^[A-Za-z0-9_!&|^()\s]+$} $term]} {error "sim: function '$term' is not understood"}
    set e [regsub -all {\m[A-Za-z_]\w*\M} $term {[dict get $vals &]}]
    return [expr $e]
}

# The timing arcs of a logic cell from its function, in pin order: for each
# input an output depends on, {pin P out O sense S side {Q value ...}}.
# side holds the other inputs at the first of their vectors (in the order
# of sim::values) at which P controls O; sense is positive_unate or
# negative_unate (an output that rises with P at one side and falls at
# another is refused).
proc sim::arcs {cell} {
    set ins [lasso::pins_of $cell input]
    set out {}
    foreach {o term} [dict get $cell spec function] {
        foreach p $ins {
            set others [lsearch -all -inline -exact -not $ins $p]
            set sides {}
            set senses {}
            for {set v 0} {$v < (1 << [llength $others])} {incr v} {
                set vals [values $others $v]
                set lo [logic_value $term [dict merge $vals [dict create $p 0]]]
                set hi [logic_value $term [dict merge $vals [dict create $p 1]]]
                if {$lo == $hi} continue
                lappend sides $vals
                lappend senses [expr {$hi ? "positive_unate" : "negative_unate"}]
            }
            if {![llength $senses]} continue
            if {[llength [lsort -unique $senses]] > 1} {
                error "sim: $o of [dict get $cell name] is not unate in $p ($term); the benches and the characterizer handle unate arcs"
            }
            lappend out [dict create pin $p out $o sense [lindex $senses 0] side [lindex $sides 0]]
        }
    }
    return $out
}

# Whether a cell's leakage is compared with a two-stack hvt reference of
# the same function (sim/bench.tcl two_stack_subckt): every DLS logic cell
# of one or two inputs, the combinational cells, whose feedback pairs leave
# a plain CMOS gate when taken out.
proc sim::has_two_stack {cell} {
    return [expr {[dict get $cell spec family] eq "dls" && [llength [lasso::pins_of $cell input]] <= 2}]
}

# The reference's name in figures: "two-stack hvt inverter", "... NAND2".
proc sim::two_stack_name {cell} {
    set base [string map {dls_ ""} [lasso::spec_get [dict get $cell spec] topology [dict get $cell type]]]
    set words [dict create inv inverter buf buffer]
    return "two-stack hvt [expr {[dict exists $words $base] ? [dict get $words $base] : [string toupper $base]}]"
}

# Expected outputs per vector, from the Verilog model run in Icarus.
proc sim::expect {cell vfile vecs workdir} {
    set name [dict get $cell name]
    set ins [lasso::pins_of $cell input]
    set outs [lasso::pins_of $cell output]
    set conns [lmap p [concat $ins $outs] {format ".%s(%s)" $p $p}]
    set tb [list "module tb;"]
    foreach p $ins {lappend tb "  reg $p;"}
    foreach p $outs {lappend tb "  wire $p;"}
    lappend tb "  $name dut([join $conns {, }]);" "  initial begin"
    foreach vec $vecs {
        set i 0
        foreach p $ins {lappend tb "    $p = 1'b[bit $vec $i];"; incr i}
        lappend tb "    #1000;" "    \$display(\"V[join [lmap p $outs {string cat { %b}}] {}]\"[join [lmap p $outs {string cat {, } $p}] {}]);"
    }
    lappend tb "    \$finish;" "  end" "endmodule"
    # per process: benches of one cell at two corners share the folder
    set stem [file join $workdir tb_$name.[pid]]
    lasso::write_file $stem.v "[join $tb \n]\n"
    exec iverilog -o $stem.vvp $stem.v $vfile
    set run [exec vvp -n $stem.vvp]
    file delete $stem.v $stem.vvp
    set out {}
    foreach line [split $run \n] {
        if {[regexp {^V(.*)$} $line -> bits]} {
            set d {}
            foreach p $outs b $bits {dict set d $p $b}
            lappend out $d
        }
    }
    if {[llength $out] != [llength $vecs]} {error "sim: Verilog model of $name gave [llength $out] results for [llength $vecs] vectors"}
    return $out
}

# Run a deck; return its "DATA KIND key=value ..." lines as a list of dicts
# (KIND under the key "kind").
proc sim::run_deck {deck log} {
    catch {exec ngspice -b $deck > $log 2>@1}
    set rows [read_rows $log]
    if {![llength $rows]} {error "sim: ngspice gave no results for $deck (see $log)"}
    return $rows
}

# The DATA lines of an ngspice log as run_deck returns them.
proc sim::read_rows {log} {
    set rows {}
    foreach line [split [lasso::read_file $log] \n] {
        if {![regexp {^DATA (\S+) (.*)$} $line -> kind rest]} continue
        set row [dict create kind $kind]
        foreach kv $rest {
            regexp {^([^=]+)=(.*)$} $kv -> k v
            dict set row $k $v
        }
        lappend rows $row
    }
    return $rows
}

# ngspice settings for every bench: nf against W as the kit's combined models
# expect (BSIM behaviour), faster model loading, and one thread, since make
# runs the benches side by side.
proc sim::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# The kit's models at a process corner: the lines of the `.lib CORNER`
# section of its combined sky130.lib.spice, each .include made absolute.
# The same files in the same order as `.lib FILE CORNER`, which ngspice
# takes about 7 s to read (it reads every section's includes, not only the
# one asked for), against 0.1-0.3 s for the section's own.
proc sim::model_lines {corner} {
    global env
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set dir [file dirname $lib]
    set lines {}
    set in 0
    foreach line [split [lasso::read_file $lib] \n] {
        if {[regexp {^\.lib\s+(\S+)\s*$} $line -> name]} {
            set in [expr {$name eq $corner}]
        } elseif {$in && [regexp {^\.endl} $line]} {
            return $lines
        } elseif {$in && [regexp {^\.include\s+(\S+)} $line -> f]} {
            lappend lines ".include \"[file join $dir $f]\""
        } elseif {$in && [regexp {^\.param} $line]} {
            lappend lines $line
        } elseif {$in && ![regexp {^\s*(\*.*)?$} $line]} {
            error "sim: '$line' in corner $corner of $lib is neither .param nor .include"
        }
    }
    error "sim: corner '$corner' has no section in $lib"
}

# A solver option of a family's frame (tables/families.tcl): gmin, abstol.
proc sim::spice_option {fam name} {
    if {![regexp "(?:^|\\s)$name=(\\S+)" [dict get $fam spice] -> x]} {error "sim: no $name in the family's solver options"}
    return $x
}

# Leakage free of the solver's gmin.  ngspice puts gmin across every
# junction, so a supply current holds gmin times the junction voltages
# beside the cell's own: at the frame's gmin the DLS Liberty's leakage
# came out 4-18% high (dls_buf_8 at ss, A low: 7.02 fW against 5.94 fW
# settled at gmin 1e-18) and the CMOS one's up to 76% (inv_16 at ss, A
# low: 120 fW against 68.2 fW).  Lowering gmin
# alone is no cure: an op at gmin 1e-18 beside the characterizer's RC copy
# found no solution by Newton's method and took ngspice's transient op,
# which ends wherever its tolerances let it, 6% high (dls_inv_8 at ss, A
# low).  Even where it converges, an op stops within Newton's voltage
# tolerance (reltol, 0.4 mV at 0.40 V), which moves a DLS cell's
# femtoamps by a few percent with whatever else the deck holds (the same
# copy 3% apart with and without a second one beside it).  Two ways:
# - settle_lines (the Liberty, sim/char.tcl): a transient from every node
#   at 0, gmin the frame's over settle_gmin and Newton's tolerance
#   settle_reltol, settle_time long at steps of at most settle_time over
#   settle_steps, on gear (the family's rule; on the characterizer's
#   trapezoidal rule dls_inv_1 settled 0.5-0.8% higher); each supply current is its mean over the last
#   settle_time/settle_mean, which must agree with the mean over the span
#   before within settle_agree plus the current floor (settled).  Measured
#   on every logic cell and state, tt and ss: settled within 0.42%
#   (dls_buf_8 at ss); at steps ten times finer within 0.9% (dls_inv_8 at
#   ss); 0.2 to 27 CPU seconds a deck, 114 s for both families at tt and
#   ss (dls_inv_8 at tt the longest).
# - leak_op_lines (the benches, the kit comparison; leakage_when's
#   reference): an op at the frame's gmin over each of leak_gmin_steps in
#   turn, the last read, checked against the one before within leak_agree
#   plus the floor (leak_row).  Measured: the last two within 1.0%.
# Extrapolating from the frame's gmin, 2 I(g) - I(2g), came out up to 8.6%
# high (dls_buf_8 at ss): at that gmin the excess is neither linear nor
# smooth.
namespace eval sim {
    variable settle_gmin 100
    variable settle_reltol 1e-5
    variable settle_time 60
    variable settle_steps 600
    variable settle_mean 60
    variable settle_agree 0.01
    variable leak_gmin_steps {100 1000}
    variable leak_agree 0.03
}

# Control lines of a settling transient (above): `echo DATA $kind` with,
# for each name -> source of currents, name= its mean over the last span
# and name:before= over the one before, and for each name -> node of
# levels, name= its voltage at the end.  The frame's gmin and tolerance
# are not set back: the transient ends a deck.
proc sim::settle_lines {fam kind currents levels} {
    variable settle_time
    set t $settle_time
    set span [expr {double($t) / $sim::settle_mean}]
    set step [num [expr {double($t) / $sim::settle_steps}]]
    set lines [list "option gmin=[num [expr {[spice_option $fam gmin] / $sim::settle_gmin}]] reltol=$sim::settle_reltol method=gear" \
        "tran $step $t 0 $step uic"]
    set probes {}
    # measurements by number: a name may hold dots
    set k 0
    dict for {name src} $currents {
        incr k
        lappend lines "meas tran s$k avg i($src) from=[num [expr {$t - $span}]] to=$t" \
            "meas tran b$k avg i($src) from=[num [expr {$t - 2 * $span}]] to=[num [expr {$t - $span}]]"
        lappend probes "$name=\$&s$k" "$name:before=\$&b$k"
    }
    dict for {name node} $levels {
        incr k
        lappend lines "meas tran l$k find v($node) at=$t"
        lappend probes "$name=\$&l$k"
    }
    # the time the transient reached: one that stops short leaves the
    # means it could not take at 0
    return [list {*}$lines "let tend = time\[length(time) - 1\]" "echo DATA $kind [join $probes] tend=\$&tend"]
}

# A settling transient's row, each current checked settled (its mean over
# the last span within settle_agree plus floor, A, of the span before's),
# without the spans before.
proc sim::settled {row floor} {
    set tend [val $row tend]
    if {$tend eq "" || $tend < $sim::settle_time * (1 - 1e-9)} {
        error "sim: the settling transient stopped at [expr {$tend eq "" ? "its start" : "[num $tend] s"}] of [num $sim::settle_time] s"
    }
    dict unset row tend
    dict for {key b} $row {
        if {![regexp {^(.*):before$} $key -> name]} continue
        set a [val $row $name]
        if {$a eq "" || ![string is double -strict $b]} {error "sim: no settled $name (ngspice measured none)"}
        if {abs($a - $b) > $sim::settle_agree * abs($a) + $floor} {
            error "sim: $name not settled in [num $sim::settle_time] s: [num $b] A, then [num $a] A\
                (limit [format %.0f [expr {100 * $sim::settle_agree}]]% + [num $floor] A)"
        }
        dict unset row $key
    }
    return $row
}

# Control lines: an op per gmin step, each followed by the lines `after`
# (each `echo DATA ...` among them given gmin=G), then the frame's gmin.
proc sim::leak_op_lines {fam after} {
    set g [spice_option $fam gmin]
    set lines {}
    foreach k $sim::leak_gmin_steps {
        set gk [num [expr {$g / $k}]]
        lappend lines "option gmin=$gk" "op" {*}[lmap a $after {expr {[string match "echo DATA *" $a] ? "$a gmin=$gk" : $a}}]
    }
    return [list {*}$lines "option gmin=$g"]
}

# The row of one leakage measurement from its rows (one per gmin step, in
# order): the last, once every current in it whose key matches one of the
# glob patterns agrees with the step before within leak_agree plus floor, A.
proc sim::leak_row {rows floor patterns} {
    if {[llength $rows] != [llength $sim::leak_gmin_steps]} {
        error "sim: [llength $rows] leakage operating points of [llength $sim::leak_gmin_steps] gmin steps"
    }
    lassign [lrange $rows end-1 end] before last
    foreach key [concat {*}[lmap p $patterns {dict keys $last $p}]] {
        if {$key eq "gmin"} continue
        set a [val $before $key]
        set b [val $last $key]
        if {$a eq "" || $b eq ""} continue
        if {abs($a - $b) > $sim::leak_agree * abs($b) + $floor} {
            error "sim: leakage $key [num $a] A at gmin [dict get $before gmin], [num $b] A at gmin [dict get $last gmin]:\
                not free of gmin (limit [format %.0f [expr {100 * $sim::leak_agree}]]% + [num $floor] A)"
        }
    }
    return $last
}

proc sim::header {title corner fam} {
    return [list "* $title" {*}[model_lines $corner] ".temp [dict get $fam temp]" \
        ".option [dict get $fam spice]"]
}

proc sim::num {x} {
    return [format %.6g $x]
}

# A measured value, or "" where ngspice could not measure it.
proc sim::val {row key} {
    if {![dict exists $row $key]} {return ""}
    set v [dict get $row $key]
    if {![string is double -strict $v]} {return ""}
    return $v
}

# The steps (indices into vecs) where a change of input p first makes
# output o rise and first makes it fall: {krise kfall}, "" where none does.
proc sim::switch_steps {vecs ins expect o p} {
    set krise ""
    set kfall ""
    for {set k 1} {$k < [llength $vecs]} {incr k} {
        if {[changed $ins [lindex $vecs $k-1] [lindex $vecs $k]] ne $p} continue
        set a [dict get [lindex $expect $k-1] $o]
        set b [dict get [lindex $expect $k] $o]
        if {$a == $b} continue
        if {$b && $krise eq ""} {set krise $k}
        if {!$b && $kfall eq ""} {set kfall $k}
    }
    return [list $krise $kfall]
}

# Rise and fall delay of output o at those steps.
proc sim::rise_fall {tr vecs ins expect o p} {
    return [lmap k [switch_steps $vecs $ins $expect $o $p] {expr {$k eq "" ? "" : [val $tr d${k}_$o]}}]
}

# An output level against the family limits (VOH, VOL as fractions of v).
proc sim::level_ok {x want v fam} {
    if {$x eq ""} {return 0}
    if {$want} {return [expr {$x >= [dict get $fam voh] * $v}]}
    return [expr {$x <= [dict get $fam vol] * $v}]
}

proc sim::result {ok cell check figure} {
    return "RESULT [expr {$ok ? "PASS" : "FAIL"}] $cell $check $figure"
}

proc sim::fmt_v {x} {
    if {$x eq ""} {return "n/a"}
    return [format "%.4f V" $x]
}

# A figure for a report in units of scale: three significant figures,
# without exponents; n/a where it was not measured.
proc sim::fmt {x scale} {
    if {$x eq ""} {return "n/a"}
    set y [expr {$x / $scale}]
    if {abs($y) >= 1000} {return [format %.0f [format %.3g $y]]}
    return [format %.3g $y]
}
