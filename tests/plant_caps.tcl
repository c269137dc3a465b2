# Plant a capacitance fault in a copy of an RC netlist:
#   tclsh tests/plant_caps.tcl IN OUT NET FACTOR
# every capacitor on a node of NET (the net's own node or its subnodes
# NET.tK / NET.nK, a trailing # of a generated name aside) scaled by
# FACTOR: 0 drops the net's capacitance as a killed node would, 1.02 and
# 0.98 put the net just past ext_caps's 1% on either side.  Prints
# "PLANTED CELL what".
lassign $argv in out net factor
set f [open $in]
set text [read $f]
close $f
set base [string trimright $net #]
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
            set line [format "%s %s %s %.6gf" $name $a $b [expr {$v * $factor}]]
        }
    }
    lappend lines $line
}
if {!$n} {error "plant_caps: no capacitor on net $net in $in"}
set f [open $out w]
puts -nonewline $f [join $lines \n]
close $f
regexp -line {^\.subckt\s+(\S+)} $text -> cell
puts "PLANTED $cell the $n capacitors on net $net scaled by $factor"
