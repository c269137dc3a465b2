# Plant a capacitance fault in a copy of an RC netlist:
#   tclsh tests/plant_caps.tcl IN OUT NET FACTOR [C_ONLY]
# every capacitor on a node of NET (the net's own node or its subnodes
# NET.tK / NET.nK, a trailing # of a generated name aside) scaled by
# FACTOR: 0 drops the net's capacitance as a killed node would.  With
# C_ONLY (the C-only netlist of the same extraction), the scale is the one
# that makes the net's total FACTOR times the C-only netlist's: 1.0101 and
# 0.9899 put it just past ext_caps's 1%, 1.0099 and 0.9901 just inside.
# Prints "PLANTED CELL what".
source [file join [file dirname [file dirname [file normalize [info script]]]] sim rccap.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gen files.tcl]

lassign $argv in out net factor conly
set text [lasso::read_file $in]
set base [string trimright $net #]
# every capacitor on the net scales the net's total by the same factor
set scale $factor
if {$conly ne ""} {
    set c [rccap::parse [lasso::read_file $conly]]
    set nets [rccap::nets $c]
    if {$net ni $nets} {error "plant_caps: no net $net in $conly"}
    set want [dict get [rccap::totals $c $nets] $net]
    set have [dict get [rccap::totals [rccap::parse $text] $nets] $net]
    set scale [expr {$factor * $want / $have}]
}
set n 0
set lines {}
foreach line [split $text \n] {
    if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$} $line -> name a b v]} {
        set on 0
        foreach x [list $a $b] {
            if {$x eq $net || $x eq $base || [regexp "^[string map {. \\.} $base]\\.\[tn\]\[0-9\]+\$" $x]} {set on 1}
        }
        if {$on} {
            incr n
            set line [format "%s %s %s %.9gf" $name $a $b [expr {$v * $scale}]]
        }
    }
    lappend lines $line
}
if {!$n} {error "plant_caps: no capacitor on net $net in $in"}
lasso::write_file $out [join $lines \n]
regexp -line {^\.subckt\s+(\S+)} $text -> cell
puts "PLANTED $cell the $n capacitors on net $net scaled by [format %.6g $scale][expr {$conly eq "" ? "" :
    [format " (its total %.4f times the C-only netlist's %.4f fF)" $factor [expr {$want * 1e15}]]}]"
