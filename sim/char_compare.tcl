# Compare the tables of two characterizations of one cell (sim/char.tcl
# output), the library's step control against the fine-step reference
# (CHAR_REFERENCE=1):
#   tclsh sim/char_compare.tcl RUN.dat REFERENCE.dat
# Prints, per input (arc), quantity and edge, the largest difference and
# where, then a RESULT line, char_accuracy_CORNER: every entry within its
# stated error.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen files.tcl]
namespace eval cmp {
    # stated error per quantity of the Liberty: delays and transitions
    # relative to the reference entry, internal energy (which passes through
    # zero) relative to the largest entry of its table, and input charge
    # where the pin capacitance is read (the middle slew at the smallest
    # load, gen/liberty.tcl) relative to the entry.  At tt the library's
    # runs (make char-accuracy) came within 0.29% (delay), 0.37%
    # (transition), 0.18% (energy) and 0.11% (input charge) of the
    # reference on dls_inv_1, within 0.18%, 0.30%, 0.44%, 0.08% on
    # dls_buf_8, inv_1 and buf_16; with a third of the breakpoints per edge
    # dls_inv_1 came 2.0% and 5.2% off (tests/damage_char.tcl), with half
    # 0.9% and 1.7%.
    variable stated {delay 0.015 transition 0.03 energy 0.03 qin 0.03}
    variable relative_to_entry {delay transition qin}
}

# Largest |entry| of quantity q, edge e over a table (the scale).
proc cmp::scale {tables q e} {
    set m 0.0
    dict for {i row} $tables {
        dict for {j pt} $row {set m [expr {max($m, abs([dict get $pt $e $q]))}]}
    }
    return $m
}

# Error of x against reference y in a table of scale s.
proc cmp::error_of {q x y s} {
    variable relative_to_entry
    set den [expr {$q in $relative_to_entry ? abs($y) : $s}]
    return [expr {abs($x - $y) / max($den, 1e-30)}]
}

# The table points a quantity is judged at: every one, or for the input
# charge the pin capacitance's, {i j}.
proc cmp::points {ref q} {
    if {$q eq "qin"} {return [list [list [expr {([dict size $ref] - 1) / 2}] 0]]}
    set pts {}
    dict for {i row} $ref {dict for {j pt} $row {lappend pts [list $i $j]}}
    return $pts
}

# {worst where over} of quantity q, edge e: the largest error, its entry,
# and the entries beyond the stated error.
proc cmp::worst {run ref q e} {
    set lim [dict get $cmp::stated $q]
    set s [scale $ref $q $e]
    set worst 0.0
    set at ""
    set over {}
    foreach ij [points $ref $q] {
        lassign $ij i j
        set x [dict get $run $i $j $e $q]
        set y [dict get $ref $i $j $e $q]
        set err [error_of $q $x $y $s]
        set where "($i,$j) [format %.4g $x] vs [format %.4g $y]"
        if {$err > $worst} {set worst $err; set at $where}
        if {$err > $lim} {lappend over "$q $e $where [format %.2f%% [expr {100 * $err}]]"}
    }
    return [list $worst $at $over]
}

# Main (sourced for its procs by tests/damage_char.tcl) ----------------------
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    lassign $argv run ref
    set a [lasso::read_file $run]
    set b [lasso::read_file $ref]
    if {[dict get $a index] ne [dict get $b index]} {error "compare: $run and $ref have different indexes"}
    set cell [dict get $b name]
    set corner [dict get $b corner]
    puts "$cell $corner: $run against $ref"
    set over {}
    set figs {}
    dict for {pin arc} [dict get $b arcs] {
        puts " input $pin:"
        set tables [dict get $a arcs $pin tables]
        foreach q {delay transition energy qin} {
            set qw 0.0
            foreach e {rise fall} {
                lassign [cmp::worst $tables [dict get $arc tables] $q $e] w at o
                puts [format "  %-10s %-4s max %6.2f%% at %s" $q $e [expr {100 * $w}] $at]
                lappend over {*}[lmap x $o {string cat "$pin " $x}]
                set qw [expr {max($qw, $w)}]
            }
            dict set figs $q [expr {max([expr {[dict exists $figs $q] ? [dict get $figs $q] : 0.0}], $qw)}]
        }
    }
    set limits [join [lmap {q l} $cmp::stated {format "%s %.1f%%" $q [expr {100 * $l}]}] ", "]
    set worst [join [lmap {q w} $figs {format "%s %.2f%%" $q [expr {100 * $w}]}] ", "]
    set n [llength $over]
    puts "RESULT [expr {$n ? "FAIL" : "PASS"}] $cell char_accuracy_$corner against the fine-step reference, worst $worst (stated $limits)[expr {$n ? "; $n entries beyond: [join [lrange $over 0 3] {; }][expr {$n > 4 ? "; ..." : ""}]" : ""}]"
}
