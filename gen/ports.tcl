# Port order of a CDL's subcircuits against the library's other views:
#   tclsh gen/ports.tcl CDL VIEW...     (VIEW: a Verilog model .v or a LEF .lef)
# netgen matches a top circuit's pins by name, so LVS alone passes a .subckt
# line whose ports are out of order; a netlister that instantiates the CDL by
# position (OpenROAD's write_cdl) then joins the wrong nets.  Each subckt that
# a view defines must list its ports as every view does (a Verilog module's
# ports with USE_POWER_PINS defined, a LEF macro's PINs in turn).  Prints
# "PASS what was compared" or "FAIL what differs"; an unreadable file raises.

source [file join [file dirname [file normalize [info script]]] files.tcl]
namespace eval ports {}

# name -> ports of each .subckt (continuation lines "+" joined; parameters
# name=value dropped)
proc ports::cdl {text} {
    set out {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            dict set out $name [lsearch -all -inline -not [regexp -all -inline {\S+} $rest] *=*]
        }
    }
    return $out
}

# name -> ports of each module, the USE_POWER_PINS ports included
proc ports::verilog {text} {
    set out {}
    foreach {- name list} [regexp -all -inline {\mmodule\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
        set list [regsub -all {`(ifdef\s+USE_POWER_PINS|endif)\M} $list ""]
        set toks [regexp -all -inline {[^\s,]+} $list]
        foreach t $toks {
            if {![regexp {^[A-Za-z_]\w*$} $t] || $t in {input output inout wire reg}} {
                error "ports: module $name: '$t' in its port list is not understood (allowed: port names, `ifdef USE_POWER_PINS)"
            }
        }
        dict set out $name $toks
    }
    return $out
}

# name -> PINs of each MACRO, in the order written
proc ports::lef {text} {
    set out {}
    set macro ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> m]} {
            set macro $m
            dict set out $macro {}
        } elseif {$macro ne "" && [regexp {^\s*PIN\s+(\S+)} $line -> p]} {
            dict lappend out $macro $p
        } elseif {$macro ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> e] && $e eq $macro} {
            set macro ""
        }
    }
    return $out
}

proc ports::view {path} {
    switch [file extension $path] {
        .v      {return [list "Verilog module" [verilog [lasso::read_file $path]]]}
        .lef    {return [list "LEF macro" [lef [lasso::read_file $path]]]}
        default {error "ports: view '$path' is not understood (allowed: .v, .lef)"}
    }
}

# The verdict line.  The subckts compared are those a view defines (a
# block's own top, in no cell view, is matched by name in netgen); each must
# be in every view.
proc ports::compare {cdlpath viewpaths} {
    set cdl [cdl [lasso::read_file $cdlpath]]
    set views {}
    foreach p $viewpaths {lappend views [list $p {*}[view $p]]}
    set names [lsort -unique [concat {*}[lmap v $views {
        lmap n [dict keys [lindex $v 2]] {if {[dict exists $cdl $n]} {set n} continue}
    }]]]
    set said [join [lmap v $views {string cat [lindex $v 1] " ([file tail [lindex $v 0]])"}] ", "]
    if {![llength $names]} {
        return "FAIL port order: no subckt of [file tail $cdlpath] is in $said"
    }
    set bad {}
    foreach n $names {
        set want [dict get $cdl $n]
        foreach v $views {
            lassign $v path kind defs
            if {![dict exists $defs $n]} {
                lappend bad "$n: no $kind in [file tail $path]"
            } elseif {[dict get $defs $n] ne $want} {
                lappend bad "$n: subckt {$want}, $kind {[dict get $defs $n]}"
            }
        }
    }
    if {[llength $bad]} {
        set more [expr {[llength $bad] > 3 ? " and [expr {[llength $bad] - 3}] more" : ""}]
        return "FAIL port order: [join [lrange $bad 0 2] {; }]$more"
    }
    set what [expr {[llength $names] == 1 ? "{[dict get $cdl $names]}" : "of [llength $names] subckts"}]
    return "PASS ports $what ordered as: $said"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {error "usage: tclsh gen/ports.tcl CDL VIEW..."}
    puts [ports::compare [lindex $argv 0] [lrange $argv 1 end]]
}
