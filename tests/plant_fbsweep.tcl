# A copy of a sweep report with its chosen point moved one grid step: the
# first role of "## Chosen" one step of the sweep's axis wider (narrower at
# the axis' end), so fbsweep must find it no longer the table's.
#   tclsh tests/plant_fbsweep.tcl REPORT OUT CELL
# Prints "PLANTED CELL what".
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv report out name
set f [open $report]
set text [read $f]
close $f
if {![regexp -line -indices {^## Chosen\s*\n\s*\n(\S+)=([0-9.]+)} $text -> r w]} {error "plant_fbsweep: no chosen point in $report"}
set role [string range $text {*}$r]
set old [string range $text {*}$w]
set axis [exec tclsh [file join $root sim sweep.tcl] axis]
set k [lsearch -exact $axis $old]
if {$k < 0} {error "plant_fbsweep: $role=$old is not on the sweep's axis ($axis)"}
set new [lindex $axis [expr {$k + 1 < [llength $axis] ? $k + 1 : $k - 1}]]
set f [open $out w]
puts -nonewline $f [string replace $text {*}$w $new]
close $f
puts "PLANTED $name the sweep report's chosen $role moved one grid step, $old to $new um"
