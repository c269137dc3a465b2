# Planted faults in a CDL's text, each given as data (an edit):
#   {}                          unchanged
#   {swap CELL P Q}             ports P and Q exchanged on CELL's .subckt line,
#                               and the nets at their places on every line
#                               instantiating CELL (as a netlister reading the
#                               planted line by position writes them)
#   {set CELL ROLE KEY V [OFF]} device X<ROLE> of CELL given KEY=V (w, l ...);
#                               OFF, the offset the value was chosen to sit at
#                               from the CDL's own (+1.03%), is checked: a
#                               value that sits elsewhere is a stale plant
# Sourced by tests/lvs_cdl.tcl; as a script,
#   tclsh tests/cdl_plant.tcl IN OUT NAME EDIT...
# writes the planted copy of IN to OUT and prints "PLANTED NAME what".

source [file join [file dirname [file dirname [file normalize [info script]]]] gen files.tcl]
namespace eval cdl_plant {}

# The records of a CDL: a line with its "+" continuation lines, as written
# (a record left alone is written back unchanged).
proc cdl_plant::lines {text} {
    return [split [regsub -all {\n(?=\+)} [string trimright $text \n] \x01] \n]
}

# A record's words, its continuations joined.
proc cdl_plant::words {rec} {
    return [regexp -all -inline {[^\s\x01+][^\s\x01]*} $rec]
}

proc cdl_plant::text {recs} {
    return "[string map {\x01 \n} [join $recs \n]]\n"
}

# {text what stale}: the planted text, what was planted and, for a value
# that no longer sits where it was meant to, why ("" otherwise); an edit that
# cannot land raises.
proc cdl_plant::apply {text edit} {
    if {![llength $edit]} {return [list $text "unchanged" ""]}
    set args [lassign $edit kind cell]
    switch $kind {
        swap {return [swap $text $cell {*}$args]}
        set  {return [set_param $text $cell {*}$args]}
        default {error "cdl_plant: edit '$kind' is unknown (allowed: swap, set, or none)"}
    }
}

proc cdl_plant::swap {text cell p q} {
    set out {}
    set line ""
    set pending {}
    foreach l [lines $text] {
        set toks [words $l]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [lindex $toks 1] eq $cell} {
            set ports [lrange $toks 2 end]
            set i [lsearch -exact $ports $p]
            set j [lsearch -exact $ports $q]
            if {$i < 0 || $j < 0} {error "cdl_plant: $cell has no port $p or $q (its ports: $ports)"}
            set toks [lreplace [lreplace $toks [expr {$i + 2}] [expr {$i + 2}] $q] [expr {$j + 2}] [expr {$j + 2}] $p]
            set l [join $toks]
            set line $l
        } elseif {[string match -nocase x* [lindex $toks 0]] && [lindex [lsearch -all -inline -not $toks *=*] end] eq $cell} {
            # nets follow the instance name, in the subckt's port order
            lappend pending [llength $out]
        }
        lappend out $l
    }
    if {$line eq ""} {error "cdl_plant: no .subckt $cell"}
    foreach k $pending {
        set toks [words [lindex $out $k]]
        set a [lindex $toks [expr {$i + 1}]]
        set toks [lreplace [lreplace $toks [expr {$i + 1}] [expr {$i + 1}] [lindex $toks [expr {$j + 1}]]] [expr {$j + 1}] [expr {$j + 1}] $a]
        lset out $k [join $toks]
    }
    set what "$p and $q swapped on the subckt line ($line)"
    if {[llength $pending]} {append what ", their nets on its [llength $pending] instance line(s) too"}
    return [list [text $out] $what ""]
}

proc cdl_plant::set_param {text cell role key value {off ""}} {
    set out {}
    set in 0
    set old ""
    foreach l [lines $text] {
        set toks [words $l]
        if {[string equal -nocase [lindex $toks 0] .subckt]} {set in [expr {[lindex $toks 1] eq $cell}]}
        if {$in && [lindex $toks 0] eq "X$role"} {
            if {![regexp "\\m$key=(\\S+)" $l -> old]} {error "cdl_plant: X$role of $cell has no $key= ($l)"}
            set l [regsub "\\m$key=\\S+" $l "$key=$value"]
        }
        lappend out $l
    }
    if {$old eq ""} {error "cdl_plant: no device X$role in $cell"}
    set at [format %+.2f%% [expr {($value / double($old) - 1) * 100}]]
    set what "$role's $key $old -> $value ($at)"
    set stale ""
    if {$off ne "" && $at ne $off} {
        set stale "$value was chosen to sit at $off of $role's $key, which is $old now ($at): derive the plant's value again"
    }
    return [list [text $out] $what $stale]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv in path name
    lassign [cdl_plant::apply [lasso::read_file $in] [lrange $argv 3 end]] text what stale
    if {$stale ne ""} {error "cdl_plant: $stale"}
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    puts "PLANTED $name $what"
}
