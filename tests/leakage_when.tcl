# leakage_when: each `when` state's leakage_power of a logic cell in a
# Liberty, and its cell_leakage_power the mean of them, equals the leakage
# the benches found at that input vector (their mean): the
# operating point of sim/bench.tcl's op deck (a run of its own, apart from
# the characterizer's: every input vector's copy of the C-only netlist on
# its own supply, its output checked against the Verilog model), VDD times
# that supply's current, within the tolerance below.  The Liberty must hold
# every input state once, each a full state of the cell's inputs.
#   tclsh tests/leakage_when.tcl LIB CELL CORNER_TAG BENCH.dat
#   tclsh tests/leakage_when.tcl limit FAMILY WATTS  -> the tolerance there, W
# BENCH.dat: the cell's bench at the same process corner (build/sim/
# CELL.FAMILY_PROCESS.dat, 25 C).  Prints one RESULT line.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

# The tolerance: 5% of the bench's value, plus VDD times the family's
# abstol (tables/families.tcl), the solver's current resolution, below which
# the characterizer writes 0 (char::leakage_of; a CMOS abstol of 10 fA at
# 1.80 V is 18 fW, DLS 0.1 fA at 0.40 V is 0.04 fW).  The two operating
# points solve different circuits (the characterizer's holds its RC copy
# under test beside the C-only one), each stopping where its own Newton
# iteration meets the solver's tolerances.  Measured at tt and ss (README,
# Checks): the CMOS inverters and buffers agree within 0.05% (the Liberty's
# four digits), the DLS cells within 2.6% (dls_inv_8, A=0 at tt: 7.855 fW
# against 8.062 fW): a DLS inner node held by femtoamps alone settles within
# the solver's voltage tolerance, which moves a subthreshold current by
# about a percent at 0.40 V.  5% is twice the worst.  On the two-input
# gates' stand-in netlists (before their layout): within 0.1%, 1.5% for a
# 20 fW state at ss, and nand2_1's !A&!B at ss below the resolution (0 in
# the Liberty, 11.6 fW in the benches).
set relative 0.05

proc limit {family watts} {
    set fam [lasso::family_spec $family]
    if {![regexp {abstol=([0-9.eE+-]+)} [dict get $fam spice] -> abstol]} {error "leakage_when: no abstol in the $family solver options"}
    return [expr {$::relative * abs($watts) + [dict get $fam vdd] * $abstol}]
}

# "1fW" -> 1e-15
proc watts {unit} {
    if {![regexp {^1([munpf]?)W$} $unit -> p]} {error "leakage_when: leakage_power_unit '$unit'"}
    return [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $p]
}

# A power for the figures: four digits in nW, pW or fW.
proc power {x} {
    foreach {u k} {nW 1e-9 pW 1e-12} {
        if {abs($x) >= $k} {return [format "%.4g %s" [expr {$x / $k}] $u]}
    }
    return [format "%.4g fW" [expr {$x / 1e-15}]]
}

# the damage twins plant just past and just inside this limit
if {[lindex $argv 0] eq "limit"} {
    puts [limit {*}[lrange $argv 1 end]]
    exit
}
lassign $argv libpath name tag datpath
set lib [liberty::parse [lasso::read_file $libpath]]
set scale [watts [liberty::attr $lib leakage_power_unit]]
set v [liberty::attr $lib nom_voltage]
set cell [sim::cell $name]
set family [dict get $cell spec family]
set ins [lasso::pins_of $cell input]
set op [lindex [dict get [string trim [lasso::read_file $datpath]] op] 0]
if {abs([dict get $op vdd] - $v) > 1e-9} {error "leakage_when: the bench ran at [dict get $op vdd] V, the library is at $v V"}
set bad {}
set figs {}
set seen {}
foreach group [liberty::children [liberty::child $lib cell $name] leakage_power] {
    set w [liberty::attr $group when]
    set s [sim::vector_of_when $ins $w]
    if {$s eq "" || $s in $seen} {
        lappend bad "when \"$w\" is not a state of {$ins} the library has not named before"
        continue
    }
    lappend seen $s
    set x [expr {[liberty::attr $group value] * $scale}]
    set b [expr {-$v * [sim::val $op ileak_$s]}]
    set lim [limit $family $b]
    set fig [format "%s %s, bench %s (%+.2f%%, limit %s)" $w [power $x] [power $b] [expr {100 * ($x - $b) / $b}] [power $lim]]
    lappend figs $fig
    if {abs($x - $b) > $lim} {lappend bad "$w out of tolerance"}
}
set n [expr {1 << [llength $ins]}]
if {[llength $seen] != $n} {lappend bad "[llength $seen] states of $n"}
# cell_leakage_power: the mean of the states (as the library states it)
set sum 0.0
for {set s 0} {$s < $n} {incr s} {set sum [expr {$sum - $v * [sim::val $op ileak_$s]}]}
set b [expr {$sum / $n}]
set x [expr {[liberty::attr [liberty::child $lib cell $name] cell_leakage_power] * $scale}]
set lim [limit $family $b]
lappend figs [format "cell_leakage_power %s, the bench's mean %s (%+.2f%%, limit %s)" [power $x] [power $b] [expr {100 * ($x - $b) / $b}] [power $lim]]
if {abs($x - $b) > $lim} {lappend bad "cell_leakage_power out of tolerance"}
set fig "[join $figs {; }] (tolerance [format %.0f [expr {100 * $relative}]]% + VDD x abstol)"
puts "RESULT [expr {[llength $bad] ? "FAIL" : "PASS"}] $name leakage_when_$tag [join [concat $bad [list $fig]] {; }]"
