# Shared pieces of the ngspice benches: tables, extracted netlists, vectors
# from the Verilog model, deck fragments and running ngspice.

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl gen/place.tcl} {source [file join $sim::root $f]}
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
# is a planted copy of the same cell.  Its capacitors are in a canonical
# order: Magic writes the same capacitors in a different order (and with
# their nodes swapped) from one extraction to the next, and ngspice's
# rounding follows the element order, enough to move the fourth digit of a
# DLS delay.
proc sim::renamed_copy {netlist newname dir} {
    set caps {}
    set out {}
    set at -1
    foreach line [split [regsub -line -nocase {^\.subckt\s+\S+} [lasso::read_file $netlist] ".subckt $newname"] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b val]} {
            if {$at < 0} {set at [llength $out]}
            lappend caps [list {*}[lsort [list $a $b]] $val]
            continue
        }
        lappend out $line
    }
    set k 0
    set sorted [lmap c [lsort $caps] {format "C%d %s %s %s" [incr k] {*}$c}]
    if {$at >= 0} {set out [linsert $out $at {*}$sorted]}
    set path [file join [file normalize $dir] $newname.spice]
    lasso::write_file $path [join $out \n]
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
