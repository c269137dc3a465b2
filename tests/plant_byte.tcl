# tclsh tests/plant_byte.tcl SRC DST CELL
# A copy of a figure with one byte changed: the first digit of its first
# polyline's points, one up (9 to 0).  Prints "PLANTED CELL what".
lassign $argv src dst cell
set f [open $src rb]
set data [read $f]
close $f
if {![regexp -indices {points="[^0-9]*([0-9])} $data -> at]} {error "plant_byte: no polyline points in $src"}
set i [lindex $at 0]
set old [string index $data $i]
set new [expr {($old + 1) % 10}]
set f [open $dst wb]
puts -nonewline $f [string replace $data $i $i $new]
close $f
puts "PLANTED $cell byte [expr {$i + 1}] of [file tail $src] changed from '$old' to '$new' in a copy"
