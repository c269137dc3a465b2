# Yosys maps a design onto a library of ours:
#   tclsh tests/synth_map.tcl check LIB DESIGN.v OUTDIR
#     synthesizes DESIGN.v (its module named as the file) with Yosys, maps it
#     with `abc -liberty LIB` and prints one RESULT line: PASS when the
#     mapping ran, no generic cell ($_...) is left, every cell is one of the
#     library's, and the mapped netlist, with the cells' Liberty functions,
#     is equivalent to the design (a miter proved by `sat`)
#   tclsh tests/synth_map.tcl plant LIB OUT.lib CELL...
#     a copy of LIB without the cells named (glob patterns) for a damage
#     twin; one PLANTED line naming those removed, an error when none is
# The cell of the RESULT line is the library's name.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen libparse.tcl]
source [file join $root gen files.tcl]

# Runs a Yosys script written to OUTDIR/NAME.ys, its log OUTDIR/NAME.log;
# "" or the first ERROR line.
proc yosys {outdir name script} {
    set ys [file join $outdir $name.ys]
    set log [file join $outdir $name.log]
    lasso::write_file $ys "[join $script \n]\n"
    if {![catch {exec yosys -q -l $log $ys 2>@1}]} {return ""}
    foreach line [split [lasso::read_file $log] \n] {
        if {[regexp {ERROR: (.*)} $line -> msg]} {return $msg}
    }
    return "yosys failed (see $log)"
}

# Cell types of the instances in a netlist written by `write_verilog
# -noexpr`, type -> count (generic gates as $_AND_ ...).
proc mapped_cells {path} {
    set out [dict create]
    foreach line [split [lasso::read_file $path] \n] {
        if {[regexp {^\s*\\?(\$?[A-Za-z_][\w$]*)\s+\S+\s*\($} $line -> type]} {dict incr out $type}
    }
    return $out
}

# The Liberty ABC maps onto, and how its times are read.  ABC reads
# time_unit 1ns, 100ps, 10ps or 1ps (any other it takes for 1ns, with a
# warning) and its mapper counts whole picoseconds.  A library in another
# unit (DLS: 1ms) goes to ABC as a copy in OUTDIR stating 1ns: every time in
# it reads 1e6 times smaller, one scale for all delays and slews, and a
# 13 ms delay is 13094 ps, where in true picoseconds (1.3e10) it would
# overflow.  The CMOS library mapped through copies at 100ps and 1ps gives
# the same cells.  Returns {path note}.
proc abc_lib {libpath outdir} {
    set text [lasso::read_file $libpath]
    if {![regexp {time_unit\s*:\s*"([^"]+)"} $text -> unit]} {error "synth_map: $libpath states no time_unit"}
    if {$unit in {1ns 100ps 10ps 1ps}} {return [list $libpath "times in $unit"]}
    set copy [file join $outdir abc_[file tail $libpath]]
    lasso::write_file $copy [regsub {time_unit\s*:\s*"[^"]+"} $text {time_unit : "1ns"}]
    return [list $copy "times in $unit read by ABC as 1ns"]
}

proc check {libpath design outdir} {
    file mkdir $outdir
    set lib [liberty::parse [lasso::read_file $libpath]]
    set libname [lindex [dict get $lib args] 0]
    set ours [lmap c [liberty::children $lib cell] {lindex [dict get $c args] 0}]
    set top [file rootname [file tail $design]]
    set mapped [file join $outdir $top.mapped.v]
    lassign [abc_lib $libpath $outdir] abclib units
    set err [yosys $outdir map [list "read_verilog $design" "synth -top $top -flatten" \
        "abc -liberty $abclib" "opt_clean" "write_verilog -noattr -noexpr $mapped"]]
    if {$err ne ""} {return [list 0 $libname "$top: the mapping failed: $err"]}
    set cells [mapped_cells $mapped]
    set counts [join [lmap t [lsort [dict keys $cells]] {string cat "$t " [dict get $cells $t]}] ", "]
    set generic [lmap t [dict keys $cells] {expr {[string match {$_*} $t] ? $t : [continue]}}]
    set foreign [lmap t [dict keys $cells] {expr {$t in $ours || $t in $generic ? [continue] : $t}}]
    if {![dict size $cells] || [llength $generic] || [llength $foreign]} {
        return [list 0 $libname "$top: [expr {[dict size $cells] ? $counts : "no cell"}];[expr {[llength $generic] ? " generic cells left: $generic;" : ""}][expr {[llength $foreign] ? " cells not in the library: $foreign" : ""}]"]
    }
    set n [tcl::mathop::+ {*}[dict values $cells]]
    # the cells' functions from the Liberty; the design against the netlist
    set err [yosys $outdir equiv [list "read_liberty -ignore_miss_func $libpath" \
        "read_verilog $design" "rename $top gold" "read_verilog $mapped" "rename $top gate" "proc" \
        "miter -equiv -flatten -make_assert gold gate miter" "hierarchy -top miter" "flatten" \
        "sat -verify -prove-asserts miter"]]
    if {$err ne ""} {return [list 0 $libname "$top: $n cells ($counts), not equivalent to the design: $err"]}
    return [list 1 $libname "$top: $n cells ($counts), none generic, all the library's; equivalent to the design (Yosys sat on a miter, the cells' Liberty functions); $units"]
}

# The text of LIB without the cell groups whose names match the patterns.
proc plant {libpath out patterns} {
    set text [lasso::read_file $libpath]
    set removed {}
    set keep ""
    set at 0
    while {[regexp -indices -start $at -line {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $text m nm]} {
        set name [string range $text {*}$nm]
        set end [group_end $text [lindex $m 1]]
        set hit 0
        foreach p $patterns {if {[string match $p $name]} {set hit 1}}
        if {$hit} {
            append keep [string range $text $at [expr {[lindex $m 0] - 1}]]
            lappend removed $name
        } else {
            append keep [string range $text $at $end]
        }
        set at [expr {$end + 1}]
    }
    append keep [string range $text $at end]
    if {![llength $removed]} {error "synth_map: no cell of $libpath matches $patterns"}
    lasso::write_file $out $keep
    puts "PLANTED $libpath without [join $removed {, }]"
}

# Index of the brace closing the group whose opening brace is at i.
proc group_end {text i} {
    set depth 0
    set n [string length $text]
    for {set j $i} {$j < $n} {incr j} {
        switch -- [string index $text $j] {
            "\{" {incr depth}
            "\}" {if {[incr depth -1] == 0} {return $j}}
        }
    }
    error "synth_map: a group opened at $i is not closed"
}

switch -- [lindex $argv 0] {
    check {
        lassign [check {*}[lrange $argv 1 end]] ok libname figure
        puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $libname synth_map $figure"
    }
    plant {plant [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]}
    default {error "usage: tclsh tests/synth_map.tcl check LIB DESIGN.v OUTDIR | plant LIB OUT.lib CELL..."}
}
