# Netlist plants shared by the electrical damage tests (tests/damage_skew.tcl,
# tests/limits.tcl); sourced after sim/lib.tcl.
namespace eval plants {}

# A behavioural offset: the gate the expression's volts above its old node
# (an offset that follows other nodes of the cell).
proc plants::behavioural {expr g} {
    return [list B "V=$expr"]
}

# A copy of a netlist (written to outpath) in which each device that the
# command prefix pick accepts, called with its drain, gate, source, bulk (nets
# without an extraction subnode's suffix .tN or .nN) and model, sees its gate
# apart from its net: the gate moved to a new subnode of the net (NET.t9K)
# fed by a source from the old one, the element the command prefix source
# gives for the old node ({letter value}: plants::dc, plants::behavioural,
# plants::toward).
# Returns how many gates were moved.
proc plants::offset_gates {netlist outpath pick source} {
    set lines {}
    set extra {}
    set k 0
    foreach line [split [lasso::read_file $netlist] \n] {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*)$} $line -> inst d g s b model params]
            && [{*}$pick {*}[lmap n [list $d $g $s $b] {regsub {\.[tn]\d+$} $n {}}] $model]} {
            incr k
            set net [regsub {\.[tn]\d+$} $g {}]
            lassign [{*}$source $g] letter value
            lappend extra "${letter}plant$k $net.t9$k $g $value"
            set line "$inst $d $net.t9$k $s $b $model $params"
        }
        if {[regexp -nocase {^\.ends} $line]} {lappend lines {*}$extra}
        lappend lines $line
    }
    file mkdir [file dirname $outpath]
    lasso::write_file $outpath [join $lines \n]
    return $k
}

# A fixed offset: the gate volts above its old node.
proc plants::dc {volts g} {
    return [list V "dc [format %.6g $volts]"]
}

# A gate fed share of the way from its old node toward net (a bridge to
# net through an ideal divider): (1 - share) of the old node plus share of net.
proc plants::toward {net share g} {
    return [behavioural [format "%.6g*(V(%s)-V(%s))" $share $net $g] $g]
}
