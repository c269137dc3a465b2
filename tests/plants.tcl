# Netlist plants shared by the electrical damage tests (tests/damage_skew.tcl,
# tests/limits.tcl); sourced after sim/lib.tcl.
namespace eval plants {}

# A copy of a netlist (written to outpath) in which each device that the
# command prefix pick accepts, called with its drain, gate, source, bulk (nets
# without an extraction subnode's suffix .tN or .nN) and model, sees its gate
# volts above its net: the gate moved to a new subnode of the net (NET.t9K)
# fed by a source from the old one: a fixed one when volts is a number, else
# a behavioural source of that expression (an offset that follows other
# nodes of the cell).  Returns how many gates were moved.
proc plants::offset_gates {netlist outpath pick volts} {
    set lines {}
    set extra {}
    set k 0
    foreach line [split [lasso::read_file $netlist] \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*)$} $line -> inst d g s b model params]
            && [{*}$pick {*}[lmap n [list $d $g $s $b] {regsub {\.[tn]\d+$} $n {}}] $model]} {
            incr k
            set net [regsub {\.[tn]\d+$} $g {}]
            lappend extra [expr {[string is double -strict $volts] ? "Vplant$k $net.t9$k $g dc [format %.6g $volts]"
                                 : "Bplant$k $net.t9$k $g V=$volts"}]
            set line "$inst $d $net.t9$k $s $b $model $params"
        }
        if {[regexp -nocase {^\.ends} $line]} {lappend lines {*}$extra}
        lappend lines $line
    }
    file mkdir [file dirname $outpath]
    lasso::write_file $outpath [join $lines \n]
    return $k
}
