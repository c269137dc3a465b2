# Verilog model check of one cell:
#   tclsh tests/verilog_check.tcl NAME MODEL.v LIBDIR WORKDIR
# The model compiles in Icarus (with and without USE_POWER_PINS) and reads in
# Yosys with its specify block; its ports are the table's pins (and the power
# pins under USE_POWER_PINS); its specify arcs are exactly the tt Liberty's
# timing arcs, with the Liberty's delays at the middle point of the tables.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl gen/libparse.tcl} {source [file join $root $f]}
lasso::load_tables [file join $root tables]

# Tool runs; returns "" or the first complaint.
proc tool_errors {name model work} {
    foreach defs {{} {-DUSE_POWER_PINS}} {
        if {[catch {exec iverilog {*}$defs -o [file join $work $name.vvp] $model 2>@1} msg]} {
            return "iverilog $defs: [lindex [split $msg \n] 0]"
        }
    }
    set ys "read_verilog -specify -DUSE_POWER_PINS $model; hierarchy -check -top $name"
    if {[catch {exec yosys -q -p $ys 2>@1} msg]} {return "yosys: [lindex [split $msg \n] 0]"}
    return ""
}

# Specify arcs of the model: "IN OUT" -> {rise fall}.
proc model_arcs {text} {
    set arcs {}
    foreach {- in o r f} [regexp -all -inline {\(\s*(\w+)\s*[-+]?=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)} $text] {
        dict set arcs "$in $o" [list $r $f]
    }
    return $arcs
}

proc liberty_arcs {name family libdir} {
    if {$family eq "support"} {return {}}
    set v [string map {. v} [format %.2f [dict get [lasso::family_spec $family] vdd]]]
    set prefix [expr {$family eq "dls" ? "lasso_dls" : "lasso"}]
    set lib [liberty::parse [lasso::read_file [file join $libdir ${prefix}__tt_025C_$v.lib]]]
    set out {}
    foreach pin [liberty::children [liberty::child $lib cell $name] pin] {
        foreach tim [liberty::children $pin timing] {
            set d {}
            foreach kind {cell_rise cell_fall} {
                set t [liberty::table $lib [liberty::child $tim $kind]]
                lappend d [lindex [dict get $t values] [expr {[llength [dict get $t index_1]] / 2}] \
                                                         [expr {[llength [dict get $t index_2]] / 2}]]
            }
            dict set out "[liberty::attr $tim related_pin] [lindex [dict get $pin args] 0]" $d
        }
    }
    return $out
}

lassign $argv name model libdir work
file mkdir $work
regexp {^lasso__(.+)_(\d+)$} $name -> type drive
set cell [lasso::resolve $type $drive]
set family [dict get $cell spec family]
set text [lasso::read_file $model]
set bad {}
set err [tool_errors $name $model $work]
if {$err ne ""} {lappend bad $err}
regexp "module\\s+$name\\s*\\((\[^;\]*)\\);" $text -> portlist
set ports [regexp -all -inline {\w+} [regsub -all {`\w+} [regsub -all {`ifdef USE_POWER_PINS.*?`endif} $portlist ""] ""]]
set pins [dict keys [dict get $cell spec pins]]
if {$ports ne $pins} {lappend bad "ports {$ports}, the table says {$pins}"}
set have [model_arcs $text]
set want [liberty_arcs $name $family $libdir]
if {[lsort [dict keys $have]] ne [lsort [dict keys $want]]} {
    lappend bad "specify arcs {[dict keys $have]}, the Liberty has {[dict keys $want]}"
}
dict for {arc d} $want {
    if {[dict exists $have $arc] && [dict get $have $arc] ne $d} {
        lappend bad "arc $arc delays ([join [dict get $have $arc] {, }]), the Liberty's ([join $d {, }])"
    }
}
set fig "Icarus and Yosys read it; ports {$ports}; [dict size $want] specify arc(s) [join [lmap {a d} $want {string cat [join $a ->] " ([join $d {, }])"}] {, }] = tt Liberty"
puts "RESULT [expr {[llength $bad] ? "FAIL" : "PASS"}] $name verilog [expr {[llength $bad] ? [join $bad {; }] : $fig}]"
