# A case of Liberty entries against values simulated outside the project
# (tests/fixtures/c-nor2-settled/cases.tsv): each row's entry, read from the
# library it names, within the row's tolerance of its expected value.
#   tclsh tests/lib_cases.tcl CASES.tsv NAME
# Rows (tab-separated): library, cell, related_pin, side, table, index_1 and
# index_2 positions, expected value (the library's time unit), tolerance
# "max(P%,ABS)".  Prints one RESULT line, check NAME, naming each row off.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]
lassign $argv cases name

set libs [dict create]
set n 0
set bad {}
set worst 0.0
set worst_at ""
foreach line [split [lasso::read_file $cases] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    incr n
    lassign [split $line \t] libpath cell pin side table i j want tol
    if {![regexp {^max\(([0-9.]+)%,([0-9.]+)\)$} $tol -> pct abs]} {error "lib_cases: row $n: tolerance '$tol'"}
    if {![dict exists $libs $libpath]} {dict set libs $libpath [liberty::parse [lasso::read_file $libpath]]}
    set lib [dict get $libs $libpath]
    set x ""
    foreach p [liberty::children [liberty::child $lib cell $cell] pin] {
        foreach timing [liberty::children $p timing] {
            if {[liberty::attr $timing related_pin] ne $pin} continue
            set x [lindex [dict get [liberty::table $lib [liberty::child $timing $table]] values] $i $j]
        }
    }
    set where "row $n, [file rootname [file tail $libpath]] $cell $pin ($side) $table \[$i\]\[$j\]"
    if {$x eq ""} {
        lappend bad "$where: not in the library"
        continue
    }
    set err [expr {($x - $want) / $want}]
    if {abs($x - $want) > max($pct / 100.0 * $want, $abs)} {lappend bad [format "%s %.4g against %.4g (%+.1f%%)" $where $x $want [expr {100 * $err}]]}
    if {abs($err) > abs($worst)} {set worst $err; set worst_at $where}
}
set fig [format "%d rows within their tolerance of the simulated value, worst %+.1f%% (%s)" $n [expr {100 * $worst}] $worst_at]
puts "RESULT [expr {[llength $bad] ? "FAIL" : "PASS"}] - $name [expr {[llength $bad] ? "off: [join $bad {; }] | " : ""}]$fig"
