# Write the sizes chosen by the balance loop into the topology tables:
#   tclsh sim/write_sizes.tcl FILE.size...
# Each FILE.size holds one "lasso::size TYPE DRIVE {...}" row; the row of the
# same TYPE and DRIVE in tables/*.tcl is replaced in place.
set root [file dirname [file dirname [file normalize [info script]]]]
set rows [dict create]
foreach f $argv {
    set fh [open $f]
    set row [string trim [read $fh]]
    close $fh
    if {![regexp {^lasso::size (\S+) (\d+) } $row -> type drive]} {error "write_sizes: $f holds no size row"}
    dict set rows "$type $drive" $row
}
foreach table [glob -directory [file join $root tables] *.tcl] {
    set fh [open $table]
    set lines [split [read $fh] \n]
    close $fh
    set changed 0
    set out [lmap line $lines {
        if {[regexp {^lasso::size (\S+) (\d+) } $line -> type drive] && [dict exists $rows "$type $drive"]} {
            set new [dict get $rows "$type $drive"]
            if {$new ne $line} {incr changed}
            dict unset rows "$type $drive"
            set new
        } else {
            set line
        }
    }]
    if {$changed} {
        set fh [open $table w]
        puts -nonewline $fh [join $out \n]
        close $fh
        puts "write_sizes: $changed rows of [file tail $table] changed"
    }
}
if {[dict size $rows]} {error "write_sizes: no table row for [dict keys $rows]"}
