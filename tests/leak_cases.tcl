# A case of Liberty leakage against values simulated outside the project
# (tests/fixtures/c-dls-leak-gmin/cases.tsv): each row's `when` state of a
# cell, read from the library it names, within the row's tolerance of its
# expected value.
#   tclsh tests/leak_cases.tcl CASES.tsv NAME
#   tclsh tests/leak_cases.tcl wants CASES.tsv NAME  -> CELL:CHECK of each row
# Rows (tab-separated): library, cell, when, expected leakage in fW,
# tolerance "P%".  Prints one RESULT line per row, check
# NAME_<process>_<state> (the state as in check_state); `wants` prints the
# cell and check each row's line must name (tests/run_check, the brief's
# checklist).
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

# The rows of a case file: each {number library cell when expected tolerance}.
proc rows {cases} {
    set out {}
    set n 0
    foreach line [split [lasso::read_file $cases] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend out [list [incr n] {*}[split $line \t]]
    }
    if {!$n} {error "leak_cases: no rows in $cases"}
    return $out
}

# A row's check: NAME_<process>_<state>, the state's `when` with "!" as n
# and "&" as _ ("!A&B" -> nA_B).
proc check_of {name libpath w} {
    if {![regexp {__([a-z]{2})_} [file tail $libpath] -> proc]} {error "leak_cases: library '$libpath' names no process corner"}
    return ${name}_${proc}_[string map {! n & _} $w]
}

if {[lindex $argv 0] eq "wants"} {
    lassign $argv - cases name
    puts [join [lmap r [rows $cases] {lassign $r - libpath cell w; string cat $cell : [check_of $name $libpath $w]}]]
    exit
}
lassign $argv cases name
set libs [dict create]
foreach r [rows $cases] {
    lassign $r n libpath cell w want tol
    if {![regexp {^([0-9.]+)%$} $tol -> pct]} {error "leak_cases: row $n: tolerance '$tol' (allowed: P%)"}
    if {![dict exists $libs $libpath]} {dict set libs $libpath [liberty::parse [lasso::read_file $libpath]]}
    set lib [dict get $libs $libpath]
    if {[liberty::attr $lib leakage_power_unit] ne "1fW"} {error "leak_cases: $libpath states leakage in [liberty::attr $lib leakage_power_unit], the case in fW"}
    set x ""
    foreach g [liberty::children [liberty::child $lib cell $cell] leakage_power] {
        if {[liberty::attr $g when] eq $w} {set x [liberty::attr $g value]}
    }
    set check [check_of $name $libpath $w]
    set where "row $n, [file rootname [file tail $libpath]] \"$w\""
    if {$x eq ""} {
        puts "RESULT FAIL $cell $check $where: no leakage_power of that state in the library"
        continue
    }
    set ok [expr {abs($x - $want) <= $pct / 100.0 * $want}]
    puts [format "RESULT %s %s %s %s: %.4g fW against %.4g fW settled outside the project (%+.1f%%, tolerance %s)" \
        [expr {$ok ? "PASS" : "FAIL"}] $cell $check $where $x $want [expr {100 * ($x - $want) / $want}] $tol]
}
