# The brief's checklist (tests/cases/brief.tcl) against a run of `make test`:
#   tclsh sim/brief.tcl CHECKLIST LEF RESULTDIR OUT
# reads the run's LEF and every result file in RESULTDIR (lines "PASS|FAIL
# WHO CHECK ..."), and writes OUT: one FIGURES.md row per part whose probe
# fails, "not built" and why, with the command that shows it once built.
# Prints how many parts of how many are not built.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen files.tcl]

namespace eval brief {
    variable kinds [dict create]
    variable parts {}
    variable support {fill tap tie decap diode}
}

# the checklist's two commands, read in a namespace of their own
proc brief::load {path} {
    namespace eval checklist {}
    proc checklist::kinds {class checks} {dict set brief::kinds $class $checks}
    proc checklist::part {text args} {
        if {![llength $args]} {error "brief: part '$text' has no probe"}
        lappend brief::parts [list $text $args]
    }
    namespace eval checklist [list source $path]
}

# A cell's classes: every cell is a row cell; a support type its own; a
# logic cell its family's.
proc brief::classes {name} {
    variable support
    if {![regexp {^lasso__(.+)_[0-9]+$} $name -> type]} {error "brief: '$name' is not a library cell's name"}
    if {$type in $support} {return [list row $type]}
    return [list row [expr {[string match dls_* $type] ? "dls" : "cmos"}]]
}

# {check {who status ...}} of every result line of the run
proc brief::results {dir} {
    set out [dict create]
    foreach f [glob -nocomplain -directory $dir *] {
        foreach line [split [lasso::read_file $f] \n] {
            if {[regexp {^(PASS|FAIL) (\S+) (\S+)} $line -> st who check]} {
                dict lappend out $check $who $st
            }
        }
    }
    return $out
}

proc brief::passed {res check who} {
    if {![dict exists $res $check]} {return 0}
    foreach {w st} [dict get $res $check] {
        if {($who eq "-" || $w eq $who) && $st eq "PASS"} {return 1}
    }
    return 0
}

# "" when the probe holds, else why not
proc brief::probe {p macros res} {
    variable kinds
    global root
    set args [lrange $p 1 end]
    switch [lindex $p 0] {
        cell {
            set name [lindex $args 0]
            if {$name ni $macros} {return "no macro $name in the LEF"}
            set miss {}
            foreach c [classes $name] {
                foreach k [dict get $kinds $c] {
                    if {![passed $res $k $name]} {lappend miss $k}
                }
            }
            if {[llength $miss]} {return "no PASS of [join $miss {, }]"}
        }
        check {
            lassign $args check who
            if {[lindex $who 0] eq "every"} {
                set class [lindex $who 1]
                set cells [lmap m $macros {expr {$class in [classes $m] ? $m : [continue]}}]
                if {![llength $cells]} {return "no $class cell in the LEF"}
                set miss [lmap m $cells {expr {[passed $res $check $m] ? [continue] : $m}}]
                if {[llength $miss]} {return "no PASS of $check for [join $miss {, }]"}
            } elseif {![passed $res $check $who]} {
                return "no PASS of $check[expr {$who eq "-" ? "" : " for $who"}]"
            }
        }
        damage {
            if {![passed $res [lindex $args 0] -]} {return "no PASS of [lindex $args 0]"}
        }
        target {
            set text [join [lmap f [concat [file join $root Makefile] [glob -directory [file join $root mk] *.mk]] {lasso::read_file $f}] \n]
            if {![regexp -line "^[lindex $args 0]\\s*:(\[^=\]|$)" $text]} {return "no make target [lindex $args 0]"}
        }
        timing {
            lassign $args minutes file
            # tests/timing_report.sh: "... from an empty build/ with\nJ make jobs on C cores (CPU): M min S s,"
            if {![regexp {make test` from an empty build/ with\s+(\d+) make jobs on (\d+) cores [^:]*: (\d+) min (\d+) s} \
                    [lasso::read_file [file join $root $file]] -> jobs cores m s]} {
                return "no whole-run time in $file"
            }
            if {$cores != 2} {return "$file: measured on $cores cores, not 2"}
            if {$m * 60 + $s > $minutes * 60} {return "$file: $m min $s s"}
        }
        text {
            lassign $args file pattern
            if {[string first $pattern [lasso::read_file [file join $root $file]]] < 0} {return "$file does not hold '$pattern'"}
        }
        default {error "brief: unknown probe '$p'"}
    }
    return ""
}

# the command that shows a part built
proc brief::command {probes} {
    foreach p $probes {
        switch [lindex $p 0] {
            cell {return "make test CELLS=[lindex $p 1]"}
            target {return "make [lindex $p 1]"}
            timing {return "taskset -c 0,1 tests/time_stages.sh [lindex $p 2]"}
        }
    }
    return "make test"
}

lassign $argv checklist lef resdir out
brief::load $checklist
set macros [regexp -all -inline -line {^MACRO (\S+)} [lasso::read_file $lef]]
set macros [lmap {- m} $macros {set m}]
set res [brief::results $resdir]
set rows {}
foreach part $brief::parts {
    lassign $part text probes
    set why {}
    foreach p $probes {
        set w [brief::probe $p $macros $res]
        if {$w ne ""} {lappend why $w}
    }
    if {[llength $why]} {
        lappend rows "| $text | built | not built: [join $why {; }] | [brief::command $probes] |"
    }
}
set f [open $out w]
puts -nonewline $f [join $rows \n][expr {[llength $rows] ? "\n" : ""}]
close $f
puts "brief: [llength $rows] of [llength $brief::parts] parts not built, written to $out"
