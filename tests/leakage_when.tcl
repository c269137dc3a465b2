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
# The two share no solver floor: the characterizer settles each state by a
# 60 s transient from all nodes at 0 with gmin a hundredth of the frame's
# (sim::settle_lines), the bench solves an operating point with gmin a
# hundredth and then a thousandth of it (sim::leak_op_lines); neither is
# taken at the frame's gmin, whose junction current made both 4-18% high
# when both were operating points there, where this check could not see it.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] gen libparse.tcl]
source [file join [file dirname $here] sim lib.tcl]

# The tolerance: 5% of the bench's value, plus VDD times the family's
# abstol (tables/families.tcl), the solver's current resolution, below which
# the characterizer writes 0 (char::leakage_of; a CMOS abstol of 10 fA at
# 1.80 V is 18 fW, DLS 0.1 fA at 0.40 V is 0.04 fW).  An operating point
# stops within Newton's voltage tolerance, which moves a DLS cell's
# femtoamps by a few percent with what else the deck holds (sim/lib.tcl);
# the settled transient is finer.  Measured at tt and ss: CMOS within 0.5%
# (inv_16, A=0 at ss: 68.2 fW against 67.86 fW), the DLS cells within 1.3%
# (dls_inv_2, A=0, and dls_buf_2, A=1, at ss).  5% keeps the tolerance the
# check had, nearly four times the worst.  Below the resolution: CMOS
# nand2_1's !A&!B at tt and ss, and every CMOS two-input gate's at ss (0 in
# the Liberty, 2.3 to 13.9 fW in the benches).
set relative 0.05

proc limit {family watts} {
    set fam [lasso::family_spec $family]
    return [expr {$::relative * abs($watts) + [dict get $fam vdd] * [sim::spice_option $fam abstol]}]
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
