# ext_caps: an RC netlist's total capacitance per net against the C-only
# netlist of the same extraction, within `limit`: no net counted twice
# (extresist's coupling, Magic issue #550) and none lost (a killed node).
#   tclsh tests/ext_caps.tcl CELL RC.spice C.spice
# Prints one RESULT line naming the nets off the limit.
source [file join [file dirname [file dirname [file normalize [info script]]]] sim rccap.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gen files.tcl]

set limit 0.01

lassign $argv cell rcpath cpath
set c [rccap::parse [lasso::read_file $cpath]]
set rc [rccap::parse [lasso::read_file $rcpath]]
set nets [rccap::nets $c]
set want [rccap::totals $c $nets]
set have [rccap::totals $rc $nets]
set bad {}
set sum_c 0.0
set sum_rc 0.0
foreach n $nets {
    set a [dict get $want $n]
    set b [dict get $have $n]
    set sum_c [expr {$sum_c + $a}]
    set sum_rc [expr {$sum_rc + $b}]
    if {abs($b - $a) > $limit * $a} {
        lappend bad [format "%s %.3f fF against %.3f fF (%+.2f%%)" $n [expr {$b * 1e15}] [expr {$a * 1e15}] [expr {$a > 0 ? 100 * ($b - $a) / $a : 100}]]
    }
}
# each capacitor counts at both of its nets
set fig [format "%.3f fF in all against the C-only netlist's %.3f fF over %d nets" [expr {$sum_rc / 2e-15}] [expr {$sum_c / 2e-15}] [llength $nets]]
if {[llength $bad]} {
    puts "RESULT FAIL $cell ext_caps $fig; off by more than [format %.0f [expr {100 * $limit}]]%: [join $bad {; }]"
} else {
    puts "RESULT PASS $cell ext_caps $fig; every net within [format %.0f [expr {100 * $limit}]]%"
}
