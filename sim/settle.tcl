# Where a DLS cell settles after an input edge against its operating point:
#   tclsh sim/settle.tcl CELL CORNER PIN LEVEL DIR     (env EXTDIR, PDK_ROOT)
# The cell on its RC netlist, its other inputs where PIN controls the output
# (sim::arcs), PIN from the other level to LEVEL at 1 s (from all nodes at
# 0), then held 30 s; prints the output and every inner net of the table
# 1, 3 and 30 s after the edge and at the operating point with PIN at LEVEL,
# and the largest difference between the 30 s values and the operating point.
# sim::inner_nets: bench.tcl, its procs alone when sourced
source [file join [file dirname [file normalize [info script]]] bench.tcl]
lassign $argv name corner pin level dir
if {$dir eq ""} {error "usage: tclsh sim/settle.tcl CELL CORNER PIN LEVEL DIR"}
set cell [sim::cell $name]
set fam [lasso::family_spec [dict get $cell spec family]]
set v [dict get $fam vdd]
set net [file join [file normalize $env(EXTDIR)] $name.spice]
set arc [lindex [lmap a [sim::arcs $cell] {expr {[dict get $a pin] eq $pin ? $a : [continue]}}] 0]
if {$arc eq ""} {error "settle: $name has no input $pin"}
set map [sim::rails vdd 0]
dict for {q x} [dict get $arc side] {dict set map $q [expr {$x ? "vdd" : 0}]}
dict set map $pin a
dict set map [dict get $arc out] y
set nets [concat y [lmap n [sim::inner_nets $cell] {string cat x_settle.$n}]]
set x0 [expr {$level ? 0 : $v}]
set x1 [expr {$level ? $v : 0}]
set lines [sim::header "settle $name $corner" $corner $fam]
lappend lines ".include \"$net\"" "Vdd vdd 0 $v" "Va a 0 pwl(0 $x0 1 $x0 1.001 $x1)" [sim::inst _settle $net $name $map] \
    ".control" "set noaskquit" "tran 1m 31 0 0.1 uic"
foreach t {2 4 31} {
    foreach n $nets {lappend lines "meas tran s${t}_[string map {. _} $n] find v($n) at=$t"}
    lappend lines "echo DATA t$t [join [lmap n $nets {string cat [string map {. _} $n] = \$& s${t}_[string map {. _} $n]}]]"
}
lappend lines "alter va dc $x1" "op" "echo DATA op [join [lmap n $nets {string cat [string map {. _} $n] = \$&v($n)}]]" \
    "quit" ".endc" ".end"
file mkdir $dir
cd $dir
lasso::write_file .spiceinit [sim::spiceinit]
lasso::write_file $name.settle.sp "[join $lines \n]\n"
set rows [sim::run_deck $name.settle.sp $name.settle.log]
set op [lindex $rows end]
set worst 0.0
foreach row $rows {
    puts [join [lmap k [dict keys $row] {expr {$k eq "kind" ? [dict get $row $k] : "$k [dict get $row $k]"}}] {, }]
}
foreach k [dict keys $op] {
    if {$k eq "kind"} continue
    set worst [expr {max($worst, abs([dict get [lindex $rows 2] $k] - [dict get $op $k]))}]
}
puts [format "%s %s %s=%s: 30 s after the edge within %.3g mV of the operating point" $name $corner $pin $level [expr {1000 * $worst}]]
