# Compare the tables of two characterizations of one cell (sim/char.tcl
# output), e.g. the library's step control against a fine-step reference:
#   tclsh sim/char_compare.tcl RUN.dat REFERENCE.dat
# Prints, per input (arc), quantity and edge, the largest relative
# difference and where.
proc read_dat {path} {
    set f [open $path]
    set d [read $f]
    close $f
    return $d
}

lassign $argv run ref
set a [read_dat $run]
set b [read_dat $ref]
if {[dict get $a index] ne [dict get $b index]} {error "compare: $run and $ref have different indexes"}
puts "[dict get $a name] [dict get $a corner]: $run against $ref"
# the point the Liberty input capacitance is read at (gen/liberty.tcl)
set mid [expr {([llength [dict get $b index slew]] - 1) / 2}]
dict for {pin arc} [dict get $b arcs] {
    puts " input $pin:"
    set tables [dict get $a arcs $pin tables]
    foreach q {delay transition energy qin} {
        foreach e {rise fall} {
            set worst 0.0
            set at ""
            dict for {i row} [dict get $arc tables] {
                dict for {j pt} $row {
                    set x [dict get $tables $i $j $e $q]
                    set y [dict get $pt $e $q]
                    # energies can pass through zero: relative to the table's scale
                    set err [expr {abs($x - $y) / max(abs($y), 1e-30)}]
                    if {$err > $worst} {set worst $err; set at "($i,$j) [format %.4g $x] vs [format %.4g $y]"}
                }
            }
            puts [format "  %-10s %-4s max %6.2f%% at %s" $q $e [expr {100 * $worst}] $at]
        }
    }
    foreach e {rise fall} {
        set x [dict get $tables $mid 0 $e qin]
        set y [dict get $arc tables $mid 0 $e qin]
        puts [format "  %-10s %-4s at (%d,0), the input capacitance point: %.2f%%" qin $e $mid [expr {100 * abs($x - $y) / abs($y)}]]
    }
}
