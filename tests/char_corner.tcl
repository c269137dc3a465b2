# The corner sweep's probes (make corners, in part; the case
# tests/fixtures/c-corners) and their damage, one RESULT line each:
#   tclsh tests/char_corner.tcl probe DAT CELL FAMILY TAG
#       char_TAG: the characterization sim/char.tcl wrote for CELL at TAG
#       holds its tables at that corner (every arc, every point)
#   tclsh tests/char_corner.tcl unusable DAT CELL FAMILY TAG
#       damage_char_corner_unusable: nothing planted, a cell whose output
#       settles past VOH or VOL at TAG (dls_buf_2 at ss_065C): char_TAG
#       must fail naming the level
#   tclsh tests/char_corner.tcl levels LOG CELL FAMILY TAG
#       the characterizer's gates on the rows of a real run (its ngspice
#       log): a settled level at VOH and VOL less and more 0.01 VDD
#       (damage_char_voh_past, _inside, damage_char_vol_past, _inside) and
#       the leakage run's output (its log beside LOG, .leak.log) 1.02 and
#       0.98 times op_within above and below its state's settled level
#       (damage_char_op_past_above ... _inside_below)
#   tclsh tests/char_corner.tcl badtags DIR
#       bad corner tags end sim/char.tcl in one line naming the corner and
#       the allowed form, exit non-zero, nothing written (badinput_corner_*);
#       badinput_corner_twin: a good tag must be judged not refused
#   tclsh tests/char_corner.tcl plant NAME CELL FAMILY TAG DIR
#       damage_char_NAME: CELL characterized at TAG from a copy of the tree
#       with a plant (below); char_TAG must fail.  corner_parser, the
#       issue's input: the tag reader wants three digits after the n;
#       source_stepping: ngspice's default operating point, source stepping
#       on and a 10 us transient op
# Env (plant): EXTDIR.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim char.tcl]

proc result {ok cell check figure} {
    puts [sim::result $ok $cell $check $figure]
}

# "" when DAT holds CELL's tables at TAG, else what is wrong; and a figure.
proc judge_dat {dat cell family tag} {
    if {![file exists $dat]} {return [list "no characterization written ($dat)" ""]}
    set d [lasso::read_file $dat]
    foreach {k want} [list name $cell family $family corner $tag] {
        if {[dict get $d $k] ne $want} {return [list "the record is [dict get $d $k]'s, not $want's" ""]}
    }
    if {[dict exists $d unusable]} {return [list "no tables: [dict get $d unusable]" ""]}
    set idx [dict get $d index]
    set points [expr {[llength [dict get $idx slew]] * [llength [dict get $idx load]]}]
    set unit [dict get $d unit]
    set s [char::unit_seconds $unit]
    set first {}
    dict for {pin arc} [dict get $d arcs] {
        set n 0
        dict for {i row} [dict get $arc tables] {
            dict for {j edges} $row {incr n [dict size $edges]}
        }
        if {$n != 2 * $points} {return [list "input $pin has $n table entries of [expr {2 * $points}]" ""]}
        dict for {e r} [dict get $arc tables 0 0] {
            lappend first "$pin $e [format %.4g [expr {[dict get $r delay] / $s}]]"
        }
    }
    lassign [lasso::parse_corner_tag $tag] process temp
    return [list "" [format "%s at %s C: tables of %d inputs, delay at the first point %s %s; VOH %.4f V, VOL %.4f V" \
        $process $temp [dict size [dict get $d arcs]] [join $first ", "] $unit [dict get $d voh] [dict get $d vol]]]
}

proc probe {dat cell family tag} {
    lassign [judge_dat $dat $cell $family $tag] bad fig
    result [expr {$bad eq ""}] $cell char_$tag [expr {$bad eq "" ? $fig : "$tag: $bad"}]
}

proc unusable {dat cell family tag} {
    lassign [judge_dat $dat $cell $family $tag] bad
    set ok [regexp { (under VOH|over VOL) } $bad]
    result $ok $cell damage_char_corner_unusable "nothing planted: $cell at $tag, whose output settles past its levels there, must fail char_$tag naming VOH or VOL; it says: [expr {$bad eq "" ? "tables written" : $bad}]"
}

# The first input state whose function gives `want`, preferring one no
# static run holds (its level comes from a settling run).
proc state_of {cell want} {
    set ins [lasso::pins_of $cell input]
    set term [lindex [dict get $cell spec function] 1]
    set held [dict keys [char::static_states $cell]]
    set found {}
    for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
        if {[sim::logic_value $term [sim::values $ins $s]] == $want} {lappend found [expr {$s in $held}] $s}
    }
    return [lindex [lsort -stride 2 -integer -index 0 $found] 1]
}

proc levels {log name family tag} {
    lassign [char::frame $family $tag] corner fam
    set v [dict get $fam vdd]
    set cell [sim::cell $name]
    set ins [lasso::pins_of $cell input]
    set rows [concat [sim::read_rows $log] [sim::read_rows "[file rootname $log].leak.log"]]
    set held [char::settled_levels $cell $rows]
    if {[llength [char::level_faults $cell $fam $held]]} {error "char_corner: $name at $tag misses its levels unplanted"}
    # the settled levels: just past and just inside VOH and VOL
    foreach {key want word} {voh 1 high vol 0 low} {
        set s [state_of $cell $want]
        set lim [dict get $fam $key]
        set step [expr {$want ? -0.01 : 0.01}]
        foreach side {past inside} f [list [expr {$lim + $step}] [expr {$lim - $step}]] {
            set faults [char::level_faults $cell $fam [dict replace $held $s [expr {$f * $v}]]]
            set named [expr {[llength $faults] == 1 && [string match "* settles $word at * at [sim::when $ins $s], *" [lindex $faults 0]]}]
            set ok [expr {$side eq "past" ? $named : ![llength $faults]}]
            result $ok $name damage_char_${key}_$side "planted the settled level at [sim::when $ins $s] at [format %.2f $f] VDD, [string toupper $key] [format %.2f $lim]: [expr {[llength $faults] ? [join $faults "; "] : "no fault"}]"
        }
    }
    # the leakage run's output just past and just inside op_within of its
    # state's settled level
    set s 0
    set o [lindex [dict get $cell spec function] 0]
    set lim [expr {$char::op_within * $v}]
    foreach {side f} {past 1.02 inside 0.98} {
        foreach dir {above below} sign {1 -1} {
            set planted [lmap row $rows {
                if {[dict get $row kind] eq "leak"} {
                    dict set row $s.$o [expr {[dict get $held $s] + $sign * $f * $lim}]
                }
                set row
            }]
            set failed [catch {char::settled_leakage $cell $fam $planted $held} msg]
            set ok [expr {$side eq "past" ? $failed && [string match "* settled at [sim::when $ins $s] holds *" $msg] : !$failed}]
            result $ok $name damage_char_op_${side}_$dir "planted the leakage run's output at [sim::when $ins $s] $f times op_within $dir its settled [sim::num [dict get $held $s]] V: [expr {$failed ? $msg : "accepted"}]"
        }
    }
}

# sim/char.tcl with a bad tag: "ok MESSAGE" when refused as required, else "bad WHY"
proc refused {tag dir} {
    set out [file join $dir $tag.dat]
    file delete -force $dir
    file mkdir $dir
    set rc [catch {exec env -u EXTDIR tclsh [file join $::root sim char.tcl] cmos $tag $out lasso__inv_1 2> $dir.stderr}]
    set msg [string trim [lasso::read_file $dir.stderr]]
    set lines [llength [split $msg \n]]
    if {!$rc} {return "bad accepted (exit 0)"}
    if {$lines != 1} {return "bad $lines lines: [lindex [split $msg \n] 0]"}
    if {![string match "char: corner: '$tag' * (allowed: *)" $msg]} {return "bad message does not name the corner and the allowed form: $msg"}
    if {[llength [glob -nocomplain -directory $dir *]]} {return "bad wrote [glob -directory $dir *]"}
    return "ok $msg"
}

proc badtags {dir} {
    foreach tag {tt_25C tt_n5C tt_n005C xx_025C tt_025 TT_025C} {
        set v [refused $tag [file join $dir $tag]]
        result [string match ok* $v] sim/char.tcl badinput_corner_$tag "'$tag': [string range $v 3 end]"
    }
    # a good tag (no EXTDIR: char stops later, on the netlist): must not be refused as a corner
    set v [refused tt_n05C [file join $dir twin]]
    result [string match bad* $v] sim/char.tcl badinput_corner_twin "'tt_n05C' must not be refused as a corner: [string range $v 4 end]"
}

# The plants, each a string of a file the characterizer reads and what it
# becomes in a copy of the tree.
set plants {
    corner_parser {gen/tables.tcl {(n\d\d|\d{3})} {(n\d{3}|\d{3})}
        "gen/tables.tcl reading three digits after the n (the reader before issue 52)"}
    source_stepping {sim/char.tcl {optran 1 1 0 [sim::num $step] [sim::num [expr {$char::optran_holds * $hold}]] 0}
        {optran 1 1 1 100n 10u 0}
        "sim/char.tcl leaving ngspice its default operating point (source stepping on, a 10 us transient op)"}
}

proc plant {name cell family tag dir} {
    lassign [dict get $::plants $name] file from to what
    set copy [file join $dir tree]
    file delete -force $copy
    file mkdir [file join $copy gen] [file join $copy sim]
    # real copies where a script finds the project's root from its own path
    foreach d {tech tables} {file link -symbolic [file join $copy $d] [file join $::root $d]}
    foreach f {lib.tcl char.tcl} {file copy [file join $::root sim $f] [file join $copy sim $f]}
    foreach f [glob -directory [file join $::root gen] *.tcl] {
        file link -symbolic [file join $copy gen [file tail $f]] $f
    }
    set text [lasso::read_file [file join $::root $file]]
    if {[string first $from $text] < 0} {error "char_corner: '$from' is not in $file"}
    file delete [file join $copy $file]
    lasso::write_file [file join $copy $file] [string map [list $from $to] $text]
    set dat [file join $dir $cell.dat]
    file delete -force $dat
    catch {exec tclsh [file join $copy sim char.tcl] $family $tag $dat $cell 2>@1} msg
    lassign [judge_dat $dat $cell $family $tag] bad
    result [expr {$bad ne ""}] $cell damage_char_$name "planted $what: char_$tag must fail; it says: [expr {$bad eq "" ? "tables written" : $bad}] (char: [lindex [split $msg \n] 0])"
}

set mode [lindex $argv 0]
switch $mode {
    probe {probe {*}[lrange $argv 1 end]}
    unusable {unusable {*}[lrange $argv 1 end]}
    levels {levels {*}[lrange $argv 1 end]}
    badtags {badtags [file normalize [lindex $argv 1]]}
    plant {
        lassign [lrange $argv 1 end] name cell family tag dir
        file mkdir $dir
        plant $name $cell $family $tag [file normalize $dir]
    }
    default {error "char_corner: mode '$mode' is unknown (allowed: probe unusable levels badtags plant)"}
}
