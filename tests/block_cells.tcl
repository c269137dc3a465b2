# block_cells: the routed block is built from every cell it must use, read
# from the COMPONENTS of its routed DEF:
#   tclsh tests/block_cells.tcl BLOCK DEF CELL...
# Prints one RESULT line: each cell with its count; it fails on a cell that
# has no instance.
lassign $argv block def
set want [lrange $argv 2 end]
set f [open $def]
set text [read $f]
close $f
if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> comps]} {error "block_cells: no COMPONENTS in $def"}
set count [dict create]
foreach {- master} [regexp -all -inline -line {^\s*- \S+ (\S+)} $comps] {dict incr count $master}
set missing [lmap c $want {expr {[dict exists $count $c] ? [continue] : $c}}]
set have [lmap c $want {expr {[dict exists $count $c] ? "$c [dict get $count $c]" : [continue]}}]
if {![llength $want]} {set missing "(no cell named to look for)"}
puts [format "RESULT %s %s block_cells %d of %d cells placed and routed: %s%s" \
    [expr {[llength $missing] ? "FAIL" : "PASS"}] $block [llength $have] [llength $want] [join $have {, }] \
    [expr {[llength $missing] ? "; none of [join $missing {, }]" : ""}]]
