# A case of Liberty entries against values simulated outside the project
# (tests/fixtures/c-nor2-settled/cases.tsv): each row's entry, read from the
# library it names, within the row's tolerance of its expected value.
#   tclsh tests/lib_cases.tcl CASES.tsv NAME
# Rows (tab-separated): library, cell, related_pin, side, table, index_1 and
# index_2 positions, expected value (the library's time unit), tolerance
# "max(P%,ABS)".  Prints one RESULT line per row, check NAME.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
lassign $argv cases name

proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

set libs [dict create]
set n 0
foreach line [split [read_text $cases] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    incr n
    lassign [split $line \t] libpath cell pin side table i j want tol
    if {![regexp {^max\(([0-9.]+)%,([0-9.]+)\)$} $tol -> pct abs]} {error "lib_cases: row $n: tolerance '$tol'"}
    if {![dict exists $libs $libpath]} {dict set libs $libpath [liberty::parse [read_text $libpath]]}
    set lib [dict get $libs $libpath]
    set x ""
    foreach p [liberty::children [liberty::child $lib cell $cell] pin] {
        foreach timing [liberty::children $p timing] {
            if {[liberty::attr $timing related_pin] ne $pin} continue
            set x [lindex [dict get [liberty::table $lib [liberty::child $timing $table]] values] $i $j]
        }
    }
    if {$x eq ""} {
        puts "RESULT FAIL $cell $name row $n: no $table of the arc from $pin in [file tail $libpath]"
        continue
    }
    set lim [expr {max($pct / 100.0 * $want, $abs)}]
    set ok [expr {abs($x - $want) <= $lim}]
    puts [format "RESULT %s %s %s row %d: %s %s (%s) %s \[%d\]\[%d\] %.4g against %.4g (%+.1f%%, limit %s)" \
        [expr {$ok ? "PASS" : "FAIL"}] $cell $name $n [file rootname [file tail $libpath]] $pin $side $table $i $j \
        $x $want [expr {100.0 * ($x - $want) / $want}] $tol]
}
