# The list of figures not yet met, from the benches of this run:
#   [env KITCMPDIR=DIR GATEDIR=DIR] tclsh sim/figures.tcl SIMDIR OUT.md CELL...
# Each goal is measured for each named cell it applies to; a row is written
# for every measurement that misses its goal, with the command that measures
# it again.  Goals:
#   DLS leakage against the two-stack hvt gate of the same function and
#   input size, each input state, each corner of the family: DLS /
#   two-stack <= 1.00 (the operating-point bench of every DLS cell with a
#   reference holds both, sim/bench.tcl op_deck, sim::has_two_stack).
#   A CMOS cell against the kit's hd cell of the same function and drive,
#   each corner (sim/kitcmp.tcl, runs in KITCMPDIR): ours / kit of the delay
#   and of the energy per transition at 50 fF (means of rise and fall) from
#   each input <= 1.00, of the leakage in each input state <= 1.00, of the
#   area <= 1.50;
#   its gate nets' resistance to their gates (sim/gate_r.tcl, in GATEDIR)
#   against the kit's, mean and max <= 1.00.
#   A DLS logic cell's threshold-skew tolerance (sim/skew.tcl, in SIMDIR):
#   each transition through each input, each corner of the family, fails
#   at no less than the goal in sigma-VTH of the devices swept (4).
# A goal whose measurement is missing is an error: no row may vanish because
# its bench did not run.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
# the comparison's figure names and labels (kit::tag, kit::states ...)
source [file join $sim::root sim kitcmp.tcl]

proc row {cells} {return "| [join $cells { | }] |"}

# Rows {figure goal measured command} of the leakage goal for cell $name:
# each input state against the two-stack reference in the same operating
# point (ileak_s / iref_s, state s as sim::vectors number it).
proc leakage_rows {name simdir} {
    set cell [sim::cell $name]
    set family [dict get $cell spec family]
    set fam [lasso::family_spec $family]
    set vdd [dict get $fam vdd]
    set ins [lasso::pins_of $cell input]
    set out {}
    foreach corner [dict get $fam corners] {
        set path [file join $simdir $name.${family}_$corner.dat]
        if {![file exists $path]} {error "figures: no bench result $path (make $path)"}
        set r [lindex [dict get [lasso::read_file $path] op] 0]
        for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
            set a [sim::val $r ileak_$s]
            set b [sim::val $r iref_$s]
            if {$a eq "" || $b eq ""} {error "figures: $path has no leakage of state $s beside its reference (make $path)"}
            set ratio [expr {abs($a) / abs($b)}]
            if {$ratio <= 1.0} continue
            lappend out [list "$name leakage / [sim::two_stack_name $cell], [sim::state_name $ins $s], $corner [dict get $fam temp] C $vdd V" \
                             "<= 1.00" [format %.2f $ratio] "make figures CELLS=$name"]
        }
    }
    return $out
}

# Rows of the kit goals for CMOS cell $name from its comparison runs in
# $kcdir, one per corner; the area, the same at every corner, from the first.
proc kit_rows {name kcdir} {
    set corners [dict get [lasso::family_spec cmos] corners]
    set out {}
    foreach corner $corners {
        set path [file join $kcdir $name.$corner kitcmp.dat]
        if {![file exists $path]} {error "figures: no kit comparison $path (make $path)"}
        set d [string trim [lasso::read_file $path]]
        set at "$corner [dict get $d temp] C [format %.2f [dict get $d vdd]] V"
        set sense [dict get $d sense]
        set goals {}
        dict for {p -} $sense {
            set t [kit::tag $sense $p]
            set from [kit::from_text $sense $p]
            lappend goals ${t}c50_dmean "delay at 50 fF$from" ", mean of rise and fall, $at" 1.00 \
                          ${t}c50_emean "energy per transition at 50 fF$from" ", mean of rise and fall, $at" 1.00
        }
        foreach st [kit::states $sense] {
            lappend goals leak[lindex $st 0] leakage ", [lindex $st 1], $at" 1.00
        }
        if {$corner eq [lindex $corners 0]} {lappend goals area area "" 1.50}
        foreach {key what where goal} $goals {
            set ratio [dict get $d ratio $key]
            if {$ratio eq ""} {error "figures: $path has no ratio $key (make $path)"}
            if {$ratio <= $goal} continue
            # digits enough to show the miss
            set shown [format %.2f $ratio]
            if {$shown <= $goal} {set shown [format %.4f $ratio]}
            lappend out [list "$name $what / [dict get $d kit]$where" "<= [format %.2f $goal]" \
                             $shown "make figures CELLS=$name"]
        }
    }
    return $out
}

# Rows of the gate-resistance goal: each gate net of a CMOS cell (its input
# pin, a buffer's X) against the kit twin's, mean and max <= 1.00, from
# sim/gate_r.tcl's compare in GATEDIR.
proc gate_rows {name gatedir} {
    set path [file join $gatedir $name.gate_r.dat]
    if {![file exists $path]} {error "figures: no gate resistance $path (make it through gate_r)"}
    set d [string trim [lasso::read_file $path]]
    set out {}
    dict for {net r} [dict get $d nets] {
        foreach what {mean max} o [dict get $r ours] k [dict get $r kit] {
            set ratio [expr {$o / $k}]
            if {$ratio <= 1.0} continue
            set shown [format %.2f $ratio]
            if {$shown <= 1.0} {set shown [format %.4f $ratio]}
            lappend out [list "$name $net-to-gate resistance / [dict get $d kit], $what over its gates" "<= 1.00" \
                             $shown "make figures CELLS=$name"]
        }
    }
    return $out
}

# Rows of the skew goal for DLS logic cell $name: each transition through
# each input at each corner whose fail point lies below the goal in sigma
# (one that fails with no offset: 0).
proc skew_rows {name simdir} {
    set fam [lasso::family_spec dls]
    set out {}
    foreach corner [dict get $fam corners] {
        set path [file join $simdir $name.skew_$corner.dat]
        if {![file exists $path]} {error "figures: no skew result $path (make it through skew_$corner)"}
        set d [string trim [lasso::read_file $path]]
        set goal [dict get $d goal_sigma]
        dict for {p dirs} [dict get $d inputs] {
            dict for {dir r} $dirs {
                set m [dict get $r fail_mv]
                if {$m eq ""} continue
                set sig [expr {$m / [dict get $d devices $dir sigma_mv]}]
                if {$sig >= $goal} continue
                lappend out [list "$name threshold-skew tolerance, $dir through $p, $corner [dict get $fam temp] C [format %.2f [dict get $d vdd]] V: fail point / sigma-VTH" \
                                 ">= [format %.1f $goal]" [format %.2f $sig] "make figures CELLS=$name"]
            }
        }
    }
    return $out
}

lassign $argv simdir out
set rows {}
# the brief's parts not built yet (sim/brief.tcl), when the whole library runs
set brief {}
if {[info exists env(BRIEF)]} {
    set brief [split [string trim [lasso::read_file $env(BRIEF)]] \n]
}
foreach name [lrange $argv 2 end] {
    if {[sim::has_two_stack [sim::cell $name]]} {lappend rows {*}[leakage_rows $name $simdir]}
    if {[dict get [sim::cell $name] spec family] eq "dls"} {lappend rows {*}[skew_rows $name $simdir]}
    if {[dict get [sim::cell $name] spec family] eq "cmos"} {
        lappend rows {*}[kit_rows $name $env(KITCMPDIR)] {*}[gate_rows $name $env(GATEDIR)]
    }
}
set L [list "# Figures not yet met" "" \
    "Goals that a measurement misses, one row each, written by \`make figures\` (sim/figures.tcl)" \
    "from the benches of the run, then each part of the brief not built yet, \"not built\" and why" \
    "(sim/brief.tcl: the checklist tests/cases/brief.tcl probed in the run).  CI prints the run's list" \
    "and checks that it names the same rows as the committed one (\`figures_current\`).  No release" \
    "is tagged while a row stands." "" \
    [row {figure goal measured command}] [row {--- --- --- ---}]]
foreach r $rows {lappend L [row $r]}
lappend L {*}$brief
if {![llength $rows] && ![llength $brief]} {lappend L "" "(none)"}
lasso::write_file $out "[join $L \n]\n"
puts "figures: [llength $rows] not met, [llength $brief] parts of the brief not built, written to $out"
