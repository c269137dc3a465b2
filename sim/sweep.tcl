# Feedback-pair sweep of a DLS logic cell (make sweep):
#   tclsh sim/sweep.tcl grid CELL             the grid's point ids, UP_DOWN (um)
#   tclsh sim/sweep.tcl axis                  the widths along each axis (um)
#   tclsh sim/sweep.tcl base CELL OUT         the table row the points start from,
#                                             written only when it changed
#   tclsh sim/sweep.tcl point CELL ID DIR     one point, in its own run folder
# (sim/sweep_report.tcl chooses among the points and writes the report.)
# Env (point): EXTDIR, the family drivers' C netlists (EXTDIR/c).
#
# The output stage's feedback pair (gen/balance.tcl's first lever: the
# pull-up lvt nfet MNT against the pull-down pfet MPB, with the devices
# sharing their diffusions) on a grid of widths.  Each point is drawn by the
# generator with width overrides (its self-check: DRC, KLayout, LVS),
# extracted (sim/extract.tcl), benched (sim/bench.tcl) and its threshold-skew
# tolerance measured (sim/skew.tcl), at every corner of the family.
# The choice: a point is valid when it was drawn and every check of its
# benches and skew runs passes but balance_tt; balanced when balance_tt
# passes too (rise and fall at tt within the family's limit, worst input).
# Its margins: dLH, the least rise fail point over inputs and corners, and
# dHL the least fall fail point, each in sigma-VTH of the devices swept; its
# score sqrt(dLH dHL).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $sim::root gen balance.tcl]

namespace eval sweep {
    # points per axis, each from the rule's narrowest to the widest below
    # w_hi on the table's 0.01 um grid: the lvt pull-up nfet up to the
    # template's widest nfet (1.29 um), past the 1.2 um where the schematic
    # study found the stage bistable (tables/dls.tcl; the function bench
    # marks the points that are); the pull-down pfet over the same range
    # (wider, it only loads the output more)
    variable points 6
    variable w_hi 1.29
}

# The feedback pair's roles {up down}, each the list of roles drawn at its width.
proc sweep::pair {cell} {
    set levers [lasso::balance_levers $cell]
    if {![llength $levers] || [dict get $cell spec family] ne "dls"} {
        error "sweep: '[dict get $cell name]' has no feedback pair (allowed: a DLS logic cell)"
    }
    return [lindex $levers 0]
}

proc sweep::axis {} {
    variable points
    variable w_hi
    set lo [lasso::t w_min]
    set step [expr {floor(($w_hi - $lo) / ($points - 1) * 100 + 1e-9) / 100.0}]
    set out {}
    for {set k 0} {$k < $points} {incr k} {lappend out [format %.2f [expr {$lo + $k * $step}]]}
    return $out
}

proc sweep::grid {} {
    set out {}
    foreach u [axis] {
        foreach d [axis] {lappend out ${u}_$d}
    }
    return $out
}

# The library cell's table row without the swept roles' widths: what a
# point takes from the tables.
proc sweep::base {cell} {
    lassign [pair $cell] up down
    set row {}
    dict for {role dev} [dict get $cell devices] {
        lappend row $role [dict get $dev type] [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev nf] \
            [expr {$role in [concat $up $down] ? "swept" : [dict get $dev w]}]
    }
    return $row
}

# Run a tool of a point: its output, or the error it ended with; the log
# keeps either.
proc sweep::run {log args} {
    set ok [expr {![catch {exec {*}$args 2>@1} out]}]
    lasso::write_file $log "$out\n"
    return [list $ok $out]
}

# One point: drawn, extracted, benched and swept in DIR; writes DIR/point.dat
# and prints a progress line.
proc sweep::point {name id dir} {
    global env
    set t0 [clock milliseconds]
    set cell [sim::cell $name]
    lassign [pair $cell] up down
    lassign [split $id _] wu wd
    set var ${name}_sweep
    set ws {}
    foreach r $up {lappend ws $r=$wu}
    foreach r $down {lappend ws $r=$wd}
    file delete -force $dir
    file mkdir [file join $dir c]
    set dat [dict create cell $name id $id variant $var widths [dict create {*}[concat {*}[lmap r [concat $up $down] w [concat [lrepeat [llength $up] $wu] [lrepeat [llength $down] $wd]] {list $r $w}]]] \
                 up $up down $down results {} bench {} skew {}]
    lassign [run [file join $dir lasso.log] [file join $sim::root bin lasso] -o $dir \
                 [dict get $cell type] [dict get $cell drive] w {*}$ws name=$var] ok out
    dict set dat drawn $ok
    if {!$ok} {
        dict set dat why [lindex [split [string trim $out] \n] end]
    } else {
        lasso::magic_script [file join $sim::root sim extract.tcl] [list CELLDIR=$dir CELL=$var OUTDIR=$dir]
        file copy -force [file join $env(EXTDIR) c [lasso::driver_of $cell].spice] [file join $dir c]
        set family [dict get $cell spec family]
        foreach corner [dict get [lasso::family_spec $family] corners] {
            lassign [run [file join $dir bench_$corner.log] env CELLDIR=$dir EXTDIR=$dir DRVDIR=[file join $dir c] VDIR=$dir \
                         tclsh [file join $sim::root sim bench.tcl] $var $family $corner $dir] ok out
            dict lappend dat results {*}[result_lines $out $ok bench_$corner]
            set bdat [file join $dir $var.${family}_$corner.dat]
            if {[file exists $bdat]} {dict set dat bench $corner [dict get [string trim [lasso::read_file $bdat]] summary]}
            lassign [run [file join $dir skew_$corner.log] env CELLDIR=$dir EXTDIR=$dir DRVDIR=[file join $dir c] SIMDIR=$dir \
                         tclsh [file join $sim::root sim skew.tcl] $var $corner $dir] ok out
            dict lappend dat results {*}[result_lines $out $ok skew_$corner]
            set sdat [file join $dir $var.skew_$corner.dat]
            if {$ok && [file exists $sdat]} {dict set dat skew $corner [string trim [lasso::read_file $sdat]]}
        }
    }
    dict set dat seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    lasso::write_file [file join $dir point.dat] "$dat\n"
    puts "sweep: $name [progress $dat]"
}

# "PASS|FAIL check figure" lines of a tool's output; a tool that ended in an
# error is one FAIL line.
proc sweep::result_lines {out ok what} {
    set lines [lmap l [split $out \n] {expr {[regexp {^RESULT (PASS|FAIL) \S+ (.*)$} $l -> st rest] ? "$st $rest" : [continue]}}]
    if {!$ok} {lappend lines "FAIL $what ended: [lindex [split [string trim $out] \n] end]"}
    return $lines
}

# A point's figures: {valid balanced skew dLH dHL score worst}: skew the
# tt rise/fall difference of the worst input; dLH, dHL in sigma ("" when not
# measured), worst "INPUT CORNER" of each.
proc sweep::figures {dat} {
    set valid [expr {[dict get $dat drawn] && [llength [dict get $dat results]]}]
    set balanced 0
    foreach l [dict get $dat results] {
        lassign $l st check
        if {$check eq "balance_tt"} {
            set balanced [expr {$st eq "PASS"}]
        } elseif {$st ne "PASS"} {
            set valid 0
        }
    }
    set skew ""
    if {[dict exists $dat bench tt trise]} {
        lassign [list [dict get $dat bench tt trise] [dict get $dat bench tt tfall]] tr tf
        if {$tr ne "" && $tf ne ""} {set skew [expr {max($tr, $tf) / min($tr, $tf) - 1}]}
    }
    set m [dict create rise {} fall {}]
    dict for {corner s} [dict get $dat skew] {
        dict for {p dirs} [dict get $s inputs] {
            foreach dir {rise fall} {
                set f [dict get $dirs $dir fail_mv]
                if {$f eq ""} {set f [dict get $s max_mv]}
                set sig [expr {$f / [dict get $s devices $dir sigma_mv]}]
                set cur [dict get $m $dir]
                if {$cur eq "" || $sig < [lindex $cur 0]} {dict set m $dir [list $sig "$p $corner"]}
            }
        }
    }
    set lh [lindex [dict get $m rise] 0]
    set hl [lindex [dict get $m fall] 0]
    set score [expr {$lh eq "" || $hl eq "" ? "" : sqrt($lh * $hl)}]
    return [dict create valid $valid balanced [expr {$valid && $balanced}] skew $skew lh $lh hl $hl score $score \
                worst_lh [lindex [dict get $m rise] 1] worst_hl [lindex [dict get $m fall] 1]]
}

proc sweep::widths_text {dat} {
    return [join [lmap r [list [lindex [dict get $dat up] 0] [lindex [dict get $dat down] 0]] {format %s=%s $r [dict get $dat widths $r]}]]
}

proc sweep::progress {dat} {
    set f [figures $dat]
    set txt "[widths_text $dat]: "
    if {![dict get $dat drawn]} {return "$txt not drawn ([dict get $dat why])"}
    set fails [lmap l [dict get $dat results] {expr {[lindex $l 0] eq "FAIL" ? [lindex $l 1] : [continue]}}]
    append txt [expr {[llength $fails] ? "FAILS [join $fails {, }]" : "every check passes"}]
    if {[dict get $f skew] ne ""} {append txt [format ", rise/fall at tt %.0f%%" [expr {100 * [dict get $f skew]}]]}
    if {[dict get $f score] ne ""} {
        append txt [format ", dLH %.2f sigma (%s), dHL %.2f sigma (%s), score %.2f" [dict get $f lh] [dict get $f worst_lh] \
                        [dict get $f hl] [dict get $f worst_hl] [dict get $f score]]
    }
    return "$txt ([format %.0f [dict get $dat seconds]] s)"
}

# Main (when run, not sourced by sim/sweep_report.tcl) ------------------------------
if {[file normalize [info script]] ne [file normalize $argv0]} return
switch [lindex $argv 0] {
    axis {
        puts [join [sweep::axis]]
    }
    grid {
        sweep::pair [sim::cell [lindex $argv 1]]
        puts [join [sweep::grid]]
    }
    base {
        lassign [lrange $argv 1 end] name out
        set row [sweep::base [sim::cell $name]]
        if {![file exists $out] || [string trim [lasso::read_file $out]] ne $row} {
            file mkdir [file dirname $out]
            lasso::write_file $out "$row\n"
        }
    }
    point {
        sweep::point {*}[lrange $argv 1 end]
    }
    default {
        puts stderr "usage: tclsh sim/sweep.tcl axis | grid CELL | base CELL OUT | point CELL ID DIR"
        exit 2
    }
}
