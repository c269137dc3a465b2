# The widths README.md's Cells table states against the LEF macros.
#   tclsh tests/readme_sites.tcl check README LEF...  -> one RESULT line (readme_sites)
#   tclsh tests/readme_sites.tcl plant README OUT     -> OUT: README with the first
#       count one higher; prints "PLANTED CELL what"
# A row's cells are the `lasso__TYPE_D, _D2` names it gives, in order; its
# phrase "(N and M sites" gives theirs in that order, "against the kit's P and
# Q" their kit twins' (gen/list.tcl kit).  Widths are in sites of the template
# (tech/template.tcl); each macro's SIZE comes from the LEF files given (the
# library's, and those of generator calls for a cell outside it) and, for the
# kit, from its sky130_fd_sc_hd.lef.  A count that disagrees fails the check
# naming its cell, and so does a row whose counts do not match its cells.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root gen files.tcl]

# The Cells table's rows with site counts: {line_index cells counts kit_counts}
proc rows {text} {
    set out {}
    set in 0
    set i -1
    foreach line [split $text \n] {
        incr i
        if {[string match "## *" $line]} {set in [expr {$line eq "## Cells"}]}
        if {!$in || ![regexp {\(([0-9]+(?:(?:, | and )[0-9]+)*) sites} $line -> counts]} continue
        set cells {}
        foreach {- base drives} [regexp -all -inline {`lasso__([a-z0-9_]+?)_([0-9]+(?:, _[0-9]+)*)`} $line] {
            foreach d [regexp -all -inline {[0-9]+} $drives] {lappend cells lasso__${base}_$d}
        }
        set kit {}
        regexp {against the kit's ([0-9]+(?:(?:, | and )[0-9]+)*)} $line -> kit
        lappend out [list $i $cells [regexp -all -inline {[0-9]+} $counts] [regexp -all -inline {[0-9]+} $kit]]
    }
    return $out
}

# SIZE width of every MACRO in a LEF file, into the array named by var
proc lef_widths {path var} {
    upvar $var w
    set m ""
    foreach line [split [lasso::read_file $path] \n] {
        if {[regexp {^MACRO (\S+)} $line -> m]} continue
        if {$m ne "" && [regexp {^\s+SIZE ([0-9.]+) BY} $line -> x]} {set w($m) $x; set m ""}
    }
}

proc sites {w} {
    return [expr {round($w / [lasso::t site_w])}]
}

lassign $argv mode readme
set rows [rows [lasso::read_file $readme]]
switch -- $mode {
    check {
        foreach lef [lrange $argv 2 end] {lef_widths $lef width}
        lef_widths [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] width
        set bad {}
        set ok {}
        foreach r $rows {
            lassign $r i cells counts kit
            set twins {}
            if {[llength $kit]} {
                set twins [lmap p [split [exec tclsh [file join $root gen list.tcl] kit {*}$cells] \n] {lindex $p 1}]
            }
            foreach names [list $cells $twins] stated [list $counts $kit] {
                if {![llength $stated]} continue
                if {[llength $names] != [llength $stated]} {
                    lappend bad "line [expr {$i + 1}]: [llength $stated] counts ([join $stated {, }]) for [llength $names] cells ([join $names {, }])"
                    continue
                }
                foreach c $names n $stated {
                    if {![info exists width($c)]} {
                        lappend bad "$c: README $n sites, no LEF macro"
                    } elseif {[sites $width($c)] != $n} {
                        lappend bad "$c: README $n sites, LEF [sites $width($c)] ($width($c) um)"
                    } else {
                        lappend ok "$c $n"
                    }
                }
            }
        }
        if {![llength $rows]} {lappend bad "no site counts found in the Cells table of $readme"}
        puts "RESULT [expr {[llength $bad] ? "FAIL" : "PASS"}] - readme_sites [expr {[llength $bad]
            ? [join $bad {; }] : "the Cells table's site counts equal the LEF macros' SIZE: [join $ok {, }]"}]"
    }
    plant {
        set out [lindex $argv 2]
        lassign [lindex $rows 0] i cells counts
        set lines [split [lasso::read_file $readme] \n]
        set line [lindex $lines $i]
        regexp -indices {\(([0-9]+)(?:(?:, | and )[0-9]+)* sites} $line -> at
        set new [expr {[lindex $counts 0] + 1}]
        lset lines $i [string replace $line {*}$at $new]
        set f [open $out w]
        puts -nonewline $f [join $lines \n]
        close $f
        puts "PLANTED [lindex $cells 0] README's Cells table giving it $new sites, not [lindex $counts 0], in a copy"
    }
    default {error "usage: tclsh tests/readme_sites.tcl check README LEF... | plant README OUT"}
}
