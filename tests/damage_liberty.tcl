# Plant damage in a copy of a Liberty file (text edits, so the damaged file is
# the library exactly as shipped but for the one change):
#   tclsh tests/damage_liberty.tcl KIND IN.lib OUT.lib [BENCH.dat FACTOR]
# delay_halved: lasso__dls_inv_2's cell_rise table, every value halved
# delay_halved_b: lasso__nand2_1's cell_rise table of its B arc halved
# stale:        lasso__dls_inv_1's area changed by one in the last digit place
# arc_removed:  lasso__dls_buf_2's timing group removed
# when_swapped: lasso__nand2_1's `when` conditions of its most and least
#               leaking states swapped
# leak_over, leak_under: lasso__nand2_1's first `when` state's value set
#               FACTOR times the leakage check's tolerance above or below
#               the bench's value at that state (BENCH.dat, CMOS);
#               leak_over_last, leak_under_last: its last state's
#               leak_over_dls, leak_under_dls: the same (first state) on
#               lasso__dls_nand2_1 (a DLS library, its bench)
# scale, swap, entry: tclsh tests/damage_liberty.tcl KIND IN.lib OUT.lib CELL ...
#               (below): attributes or tables scaled, two tables
#               exchanged, one entry set (tests/damage_entries.tcl)
# set:          tclsh tests/damage_liberty.tcl set IN.lib OUT.lib CELL PIN ATTR FROM TO
#               CELL's output PIN (PIN/INPUT: its timing group from INPUT)
#               stating ATTR as TO where it stated FROM (a function or a
#               timing_sense; tests/damage_liberty_function.sh)
# Prints "PLANTED CELL what".
set here [file dirname [file normalize [info script]]]
lassign $argv kind in out bench factor
set f [open $in]
set lines [split [read $f] \n]
close $f

# Index range of the group opened on line `from` (by brace count).
proc group_end {lines from} {
    set depth 0
    for {set k $from} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        incr depth [expr {[regexp -all {\{} $l] - [regexp -all {\}} $l]}]
        if {$depth == 0} {return $k}
    }
    error "damage_liberty: group at line $from is not closed"
}

proc find_line {lines pattern from to} {
    for {set k $from} {$k <= $to} {incr k} {
        if {[regexp $pattern [lindex $lines $k]]} {return $k}
    }
    error "damage_liberty: no line matching '$pattern'"
}

proc cell_range {lines cell} {
    set a [find_line $lines "^\\s*cell \\($cell\\) \\\{" 0 [expr {[llength $lines] - 1}]]
    return [list $a [group_end $lines $a]]
}

# lines with the first cell_rise table from line a (up to b) halved.
proc halve_cell_rise {lines a b} {
    set t [find_line $lines {^\s*cell_rise \(} $a $b]
    set e [group_end $lines $t]
    for {set k $t} {$k <= $e} {incr k} {
        set l [lindex $lines $k]
        if {![regexp {values|^\s*"} $l]} continue
        set l [regsub -all {([0-9][0-9.eE+-]*)} $l {[expr {\1 / 2.0}]}]
        lset lines $k [subst -novariables -nobackslashes $l]
    }
    return $lines
}

# The leakage_power groups of a cell: {when value line-of-when line-of-value} each.
proc leakage_states {lines a b} {
    set out {}
    for {set k $a} {$k <= $b} {incr k} {
        if {![regexp {^\s*leakage_power \(\) \{} [lindex $lines $k]]} continue
        set e [group_end $lines $k]
        set kw [find_line $lines {^\s*when :} $k $e]
        set kv [find_line $lines {^\s*value :} $k $e]
        regexp {"([^"]*)"} [lindex $lines $kw] -> w
        regexp {value : ([-0-9.eE+]+);} [lindex $lines $kv] -> x
        lappend out [list $w $x $kw $kv]
    }
    return $out
}

# The group opened at the first line from a to b matching pattern whose
# lines hold the line `want`: {first last}.
proc group_holding {lines pattern want a b} {
    for {set k $a} {$k <= $b} {incr k} {
        if {![regexp $pattern [lindex $lines $k]]} continue
        set e [group_end $lines $k]
        if {[lsearch -exact [lmap l [lrange $lines $k $e] {string trim $l}] $want] >= 0} {return [list $k $e]}
    }
    error "damage_liberty: no group with '$want' in lines $a to $b"
}

# The table group `t` (cell_rise ... fall_power) of the arc from input pin
# in cell lines a..b: {first last}.
proc arc_table {lines a b pin t} {
    foreach g {timing internal_power} {
        for {set k $a} {$k <= $b} {incr k} {
            if {![regexp "^\\s*$g \\(\\) \\\{" [lindex $lines $k]]} continue
            set e [group_end $lines $k]
            set body [lmap l [lrange $lines $k $e] {string trim $l}]
            if {[lsearch -exact $body "related_pin : \"$pin\";"] < 0} continue
            set at [lsearch -regexp $body "^$t \\("]
            if {$at >= 0} {return [list [expr {$k + $at}] [group_end $lines [expr {$k + $at}]]]}
        }
    }
    error "damage_liberty: no $t table of the arc from $pin in lines $a to $b"
}

# The values lines of a table group, one per row.
proc table_rows {lines t e} {
    return [lmap k [lsearch -all -regexp [lrange $lines $t $e] {"}] {expr {$t + $k}}]
}

# A line with every number scaled.
proc scale_numbers {l factor} {
    return [subst -novariables -nobackslashes [regsub -all {(-?[0-9][0-9.eE+-]*)} $l "\[format %.6g \[expr {\\1 * $factor}\]\]"]]
}

# Lines a..b of where in cell: pin:P the input pin's group, arc:P the cell
# (tables are found per arc), cell the cell's own attributes.
proc scope {lines cell where} {
    lassign [cell_range $lines $cell] a b
    lassign [split $where :] kind pin
    if {$kind eq "pin"} {return [group_holding $lines "^\\s*pin \\($pin\\) \\\{" "direction : input;" $a $b]}
    return [list $a $b]
}

switch $kind {
    scale {
        # scale IN OUT CELL WHERE NAMES FACTOR: pin:P or cell attributes
        # NAMES (comma list), or arc:P tables NAMES, every value times FACTOR
        lassign [lrange $argv 3 end] cell where names factor
        lassign [scope $lines $cell $where] a b
        set pin [lindex [split $where :] 1]
        foreach n [split $names ,] {
            if {[string match arc:* $where]} {
                lassign [arc_table $lines $a $b $pin $n] t e
                foreach k [table_rows $lines $t $e] {lset lines $k [scale_numbers [lindex $lines $k] $factor]}
            } else {
                set k [find_line $lines "^\\s*$n : " $a $b]
                lset lines $k [scale_numbers [lindex $lines $k] $factor]
            }
        }
        set what "[string map {: " "} $where] $names times $factor in a copy of [file tail $in]"
    }
    swap {
        # swap IN OUT CELL arc:P T1 T2: the two tables' values exchanged
        lassign [lrange $argv 3 end] cell where t1 t2
        lassign [cell_range $lines $cell] a b
        set pin [lindex [split $where :] 1]
        set r1 [table_rows $lines {*}[arc_table $lines $a $b $pin $t1]]
        set r2 [table_rows $lines {*}[arc_table $lines $a $b $pin $t2]]
        set v1 [lmap k $r1 {lindex $lines $k}]
        foreach k1 $r1 k2 $r2 {lset lines $k1 [lindex $lines $k2]}
        foreach k2 $r2 x $v1 {lset lines $k2 $x}
        set what "arc from $pin: $t1 and $t2 exchanged in a copy of [file tail $in]"
    }
    entry {
        # entry IN OUT CELL arc:P T I J VALUE: one table entry set
        lassign [lrange $argv 3 end] cell where t i j x
        lassign [cell_range $lines $cell] a b
        set pin [lindex [split $where :] 1]
        set k [lindex [table_rows $lines {*}[arc_table $lines $a $b $pin $t]] $i]
        regexp {^([^"]*")([^"]*)(".*)$} [lindex $lines $k] -> pre vals post
        set vals [split $vals ,]
        set old [string trim [lindex $vals $j]]
        lset vals $j " $x"
        lset lines $k "$pre[string trimleft [join $vals ,]]$post"
        set what "arc from $pin: $t entry ($i, $j) $old set to $x in a copy of [file tail $in]"
    }
    set {
        lassign [lrange $argv 3 end] cell pin attr from to
        lassign [split $pin /] opin rel
        lassign [cell_range $lines $cell] a b
        lassign [group_holding $lines "^\\s*pin \\($opin\\) \\\{" "direction : output;" $a $b] a b
        if {$rel ne ""} {lassign [group_holding $lines {^\s*timing \(\) \{} "related_pin : \"$rel\";" $a $b] a b}
        # the value as the writer states it: a function quoted, a timing_sense bare
        set done 0
        for {set k $a} {$k <= $b} {incr k} {
            set l [lindex $lines $k]
            foreach q {\" ""} {
                if {[string trim $l] ne "$attr : $q$from$q;"} continue
                lset lines $k [string map [list "$q$from$q" "$q$to$q"] $l]
                incr done
            }
        }
        if {$done != 1} {error "damage_liberty: $done lines state $attr $from in $cell's pin $pin"}
        set what "$attr of $pin stated \"$to\" for \"$from\" in a copy of [file tail $in]"
    }
    delay_halved {
        set cell lasso__dls_inv_2
        lassign [cell_range $lines $cell] a b
        set lines [halve_cell_rise $lines $a $b]
        set what "cell_rise table, every value halved"
    }
    delay_halved_b {
        set cell lasso__nand2_1
        lassign [cell_range $lines $cell] a b
        set t [find_line $lines {^\s*related_pin : "B";} $a $b]
        set lines [halve_cell_rise $lines $t [group_end $lines [expr {$t - 1}]]]
        set what "cell_rise table of its B arc, every value halved (its A arc left alone)"
    }
    stale {
        set cell lasso__dls_inv_1
        lassign [cell_range $lines $cell] a b
        set k [find_line $lines {^\s*area :} $a $b]
        regexp {area : ([0-9.]+);} [lindex $lines $k] -> area
        lset lines $k [regsub {[0-9.]+} [lindex $lines $k] [format %.4g [expr {$area * 1.001}]]]
        set what "area $area changed to [format %.4g [expr {$area * 1.001}]] in the committed copy"
    }
    arc_removed {
        set cell lasso__dls_buf_2
        lassign [cell_range $lines $cell] a b
        set t [find_line $lines {^\s*timing \(\) \{} $a $b]
        set lines [lreplace $lines $t [group_end $lines $t]]
        set what "its timing group (A to Y) removed"
    }
    when_swapped {
        set cell lasso__nand2_1
        lassign [cell_range $lines $cell] a b
        set states [lsort -real -index 1 [leakage_states $lines $a $b]]
        lassign [lindex $states 0] wlo xlo klo
        lassign [lindex $states end] whi xhi khi
        lset lines $klo [string map [list "\"$wlo\"" "\"$whi\""] [lindex $lines $klo]]
        lset lines $khi [string map [list "\"$whi\"" "\"$wlo\""] [lindex $lines $khi]]
        set what "the `when` of its least leaking state \"$wlo\" ($xlo) and its most leaking \"$whi\" ($xhi) swapped"
    }
    leak_over - leak_under - leak_over_last - leak_under_last - leak_over_dls - leak_under_dls {
        source [file join [file dirname $here] sim lib.tcl]
        if {![regexp {leakage_power_unit : "1fW"} [join $lines \n]]} {error "damage_liberty: $in states leakage in other than fW"}
        set cell [expr {[string match *_dls $kind] ? "lasso__dls_nand2_1" : "lasso__nand2_1"}]
        lassign [cell_range $lines $cell] a b
        lassign [lindex [leakage_states $lines $a $b] [expr {[string match *_last $kind] ? "end" : 0}]] w x - kv
        set op [lindex [dict get [string trim [lasso::read_file $bench]] op] 0]
        set s [sim::vector_of_when [lasso::pins_of [sim::cell $cell] input] $w]
        set fw [expr {-[dict get $op vdd] * [dict get $op ileak_$s] / 1e-15}]
        set family [dict get [sim::cell $cell] spec family]
        set over [string match leak_over* $kind]
        set lim [expr {[exec tclsh [file join $here leakage_when.tcl] limit $family [expr {$fw * 1e-15}]] / 1e-15}]
        set y [expr {$fw + ($over ? 1 : -1) * $factor * $lim}]
        lset lines $kv [regsub {value : [-0-9.eE+]+;} [lindex $lines $kv] "value : [format %.6g $y];"]
        set what [format "\"%s\" %s fW set to %.6g fW, %s times the tolerance (%.4g fW) %s the bench's %.6g fW" \
            $w $x $y $factor $lim [expr {$over ? "above" : "below"}] $fw]
    }
    default {error "damage_liberty: unknown damage '$kind' (allowed: delay_halved delay_halved_b stale arc_removed when_swapped leak_over leak_under leak_over_last leak_under_last leak_over_dls leak_under_dls set scale swap entry)"}
}
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f [join $lines \n]
close $f
puts "PLANTED $cell $what"
