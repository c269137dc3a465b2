# A check's input garbled part way through the cells it is given (the case
# tests/fixtures/c-crash-midway, rows in tests/cases/crash_midway.plants):
#   tclsh tests/midway_plant.tcl NAME PLANTS DIR
# Row NAME of PLANTS (NAME CHECK LIB FILE AT EDIT) names the FILE the check
# reads; its copy DIR/<FILE's name> is written garbled by EDIT, and DIR/folder
# holds FILE's folder as a check reading the whole folder sees it (every
# other entry linked, the copy in FILE's place):
#   {after ANCHOR OLD NEW}  the first OLD from the first line holding ANCHOR
#                           on, written NEW (an unparsable line, a cell
#                           that does not exist)
#   cut                     the first half of the file's characters (a
#                           truncated table)
#   drop                    no copy: the file is missing
# Prints "PLANTED AT what": AT the cell (CELL or CELL:CHECK) of the first
# line the garble must fail.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen files.tcl]
lassign $argv name plants dir

set row ""
foreach line [split [lasso::read_file $plants] \n] {
    if {![regexp {^\s*(#|$)} $line] && [lindex $line 0] eq $name} {set row $line}
}
if {$row eq ""} {error "midway_plant: no row $name in $plants"}
lassign $row - check lib file at edit
set copy [file join $dir [file tail $file]]
set text [lasso::read_file $file]
switch -- [lindex $edit 0] {
    after {
        lassign $edit - anchor old new
        set a [string first $anchor $text]
        if {$a < 0} {error "midway_plant: $name: no '$anchor' in $file"}
        set a [expr {[string last \n $text $a] + 1}]
        set k [string first $old $text $a]
        if {$k < 0} {error "midway_plant: $name: no '$old' after '$anchor' in $file"}
        lasso::write_file $copy [string replace $text $k [expr {$k + [string length $old] - 1}] $new]
        set what "'$old' written '$new' after '$anchor'"
    }
    cut {
        set n [expr {[string length $text] / 2}]
        lasso::write_file $copy [string range $text 0 $n-1]
        set what "cut after $n of its [string length $text] characters"
    }
    drop {
        set what "missing"
    }
    default {error "midway_plant: $name: edit '[lindex $edit 0]' is unknown (allowed: after cut drop)"}
}
set folder [file join $dir folder]
file mkdir $folder
foreach f [glob -nocomplain -directory [file dirname $file] *] {
    if {[file tail $f] ne [file tail $file]} {file link -symbolic [file join $folder [file tail $f]] [file normalize $f]}
}
if {[file exists $copy]} {file link -symbolic [file join $folder [file tail $file]] [file normalize $copy]}
puts "PLANTED $at [file tail $file] $what, in a copy read by $check"
