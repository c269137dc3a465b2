# Damage twins of char_accuracy (sim/char_compare.tcl), each a RESULT line
# that PASSes only when the check catches the plant:
#   tclsh tests/damage_char.tcl steps CELL FAMILY CORNER REF.dat DIR
#       a copy of sim/char.tcl with a third of the breakpoints per edge
#       (edge_steps) characterizes CELL: its tables must fail against REF
#   tclsh tests/damage_char.tcl limits RUN.dat REF.dat DIR
#       RUN with one entry (the first arc's first point, then its last:
#       plant_entry) moved to 1.02 times the stated error past the
#       reference, above and below, for each quantity and edge: each must
#       fail on that entry, and a copy at 0.98 times must pass
#   tclsh tests/damage_char.tcl names  -> the check of each limits line
# Env (steps): EXTDIR.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim lib.tcl]
source [file join $root sim char_compare.tcl]

proc compare {run ref} {
    set out [exec tclsh [file join $::root sim char_compare.tcl] $run $ref]
    if {![regexp -line {^RESULT (\S+) \S+ \S+ (.*)$} $out -> st fig]} {error "damage_char: no RESULT from char_compare"}
    return [list $st $fig]
}

proc plant_steps {cell family corner ref dir} {
    set copy [file join $dir plant]
    file mkdir [file join $copy sim]
    foreach d {tech gen tables} {file link -symbolic [file join $copy $d] [file join $::root $d]}
    # the scripts char.tcl sources, beside the planted copy
    foreach f [glob -directory [file join $::root sim] *.tcl] {
        if {[file tail $f] ne "char.tcl"} {file copy -force $f [file join $copy sim [file tail $f]]}
    }
    set text [lasso::read_file [file join $::root sim char.tcl]]
    if {![regexp {variable edge_steps (\d+)} $text all n]} {error "damage_char: no edge_steps in sim/char.tcl"}
    set cut [expr {$n / 3}]
    lasso::write_file [file join $copy sim char.tcl] [string map [list $all "variable edge_steps $cut"] $text]
    set run [file join $dir $cell.dat]
    exec tclsh [file join $copy sim char.tcl] $family $corner $run $cell
    lassign [compare $run $ref] st fig
    set ok [expr {$st eq "FAIL"}]
    puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $cell damage_char_steps_cut planted sim/char.tcl with $cut breakpoints per edge instead of $n; char_accuracy says $st: $fig"
}

# The first arc's table.
proc plant_table {ref} {
    return [dict get $ref arcs [lindex [dict keys [dict get $ref arcs]] 0] tables]
}

# The entry {i j} planted for quantity q: the first (which 0) or last (end)
# point char_compare judges it at.
proc plant_point {ref q which} {
    return [lindex [cmp::points [plant_table $ref] $q] $which]
}

# run with that entry (edge e) at f times the stated error past the
# reference's, on side (+1 above, -1 below), in char_compare's measure
proc plant_entry {run ref q e side f which} {
    set lim [dict get $cmp::stated $q]
    set pin [lindex [dict keys [dict get $ref arcs]] 0]
    set tables [plant_table $ref]
    lassign [plant_point $ref $q $which] i j
    set y [dict get $tables $i $j $e $q]
    set den [expr {$q in $cmp::relative_to_entry ? abs($y) : [cmp::scale $tables $q $e]}]
    dict set run arcs $pin tables $i $j $e $q [expr {$y + $side * $f * $lim * $den}]
    return $run
}

# The limits plants: {quantity edge side which name} each, side +1 above,
# -1 below; which the first entry judged (0), then the last (end); the input
# charge is judged at one entry (cmp::points)
proc limit_plants {} {
    set out {}
    foreach q {delay transition energy qin} {
        foreach which [expr {$q eq "qin" ? 0 : {0 end}}] {
            set tag [expr {$which eq "end" ? "_last" : ""}]
            foreach e {rise fall} {
                foreach side {1 -1} name {over under} {
                    lappend out [list $q $e $side $which damage_char_accuracy_${q}_${e}_$name$tag]
                }
            }
        }
    }
    return $out
}

proc plant_limits {runf reff dir} {
    set run [lasso::read_file $runf]
    set ref [lasso::read_file $reff]
    set cell [dict get $ref name]
    foreach plant [limit_plants] {
        lassign $plant q e side which check
        set got {}
        foreach f {1.02 0.98} {
            set copy [file join $dir $check.$f.dat]
            lasso::write_file $copy "[plant_entry $run $ref $q $e $side $f $which]\n"
            dict set got $f [compare $copy $reff]
        }
        lassign [dict get $got 1.02] st fig
        lassign [dict get $got 0.98] st_in fig_in
        set at "([join [plant_point $ref $q $which] ,])"
        set ok [expr {$st eq "FAIL" && [string match "*$q $e $at*" $fig] && $st_in eq "PASS"}]
        puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $cell $check planted $q $e at $at 1.02 times the stated error [expr {$side > 0 ? "above" : "below"}] the reference (0.98 times in a second copy); char_accuracy says $st: [lindex [split $fig ";"] end]; inside: $st_in"
    }
}

set mode [lindex $argv 0]
switch $mode {
    names {
        foreach plant [limit_plants] {puts [lindex $plant end]}
    }
    steps {
        lassign [lrange $argv 1 end] cell family corner ref dir
        file mkdir $dir
        plant_steps $cell $family $corner [file normalize $ref] [file normalize $dir]
    }
    limits {
        lassign [lrange $argv 1 end] run ref dir
        file mkdir $dir
        plant_limits $run $ref $dir
    }
    default {error "damage_char: mode '$mode' is unknown (allowed: names steps limits)"}
}
