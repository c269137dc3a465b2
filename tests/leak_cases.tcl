# A case of Liberty leakage against values simulated outside the project
# (tests/fixtures/c-dls-leak-gmin/cases.tsv): each row's `when` state of a
# cell, read from the library it names, within the row's tolerance of its
# expected value.
#   tclsh tests/leak_cases.tcl CASES.tsv NAME
# Rows (tab-separated): library, cell, when, expected leakage in fW,
# tolerance "P%".  Prints one RESULT line per row, check
# NAME_<process>_<state> (the state as in check_state).
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

# A `when` state in a check name: "!A&B" -> "nA_B" (tests/cases/issue_cases.tcl
# names the rows' checks the same way).
proc check_state {w} {return [string map {! n & _} $w]}

lassign $argv cases name
set libs [dict create]
set n 0
foreach line [split [lasso::read_file $cases] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    incr n
    lassign [split $line \t] libpath cell w want tol
    if {![regexp {^([0-9.]+)%$} $tol -> pct]} {error "leak_cases: row $n: tolerance '$tol' (allowed: P%)"}
    if {![regexp {__([a-z]{2})_} [file tail $libpath] -> proc]} {error "leak_cases: row $n: library '$libpath' names no process corner"}
    if {![dict exists $libs $libpath]} {dict set libs $libpath [liberty::parse [lasso::read_file $libpath]]}
    set lib [dict get $libs $libpath]
    if {[liberty::attr $lib leakage_power_unit] ne "1fW"} {error "leak_cases: $libpath states leakage in [liberty::attr $lib leakage_power_unit], the case in fW"}
    set x ""
    foreach g [liberty::children [liberty::child $lib cell $cell] leakage_power] {
        if {[liberty::attr $g when] eq $w} {set x [liberty::attr $g value]}
    }
    set check ${name}_${proc}_[check_state $w]
    set where "row $n, [file rootname [file tail $libpath]] \"$w\""
    if {$x eq ""} {
        puts "RESULT FAIL $cell $check $where: no leakage_power of that state in the library"
        continue
    }
    set ok [expr {abs($x - $want) <= $pct / 100.0 * $want}]
    puts [format "RESULT %s %s %s %s: %.4g fW against %.4g fW settled outside the project (%+.1f%%, tolerance %s)" \
        [expr {$ok ? "PASS" : "FAIL"}] $cell $check $where $x $want [expr {100 * ($x - $want) / $want}] $tol]
}
if {!$n} {error "leak_cases: no rows in $cases"}
