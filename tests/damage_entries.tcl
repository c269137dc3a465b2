# Planted Liberty entries (tests/cases/liberty_entries.plants): each row
# plants a fault in a copy of a library (tests/damage_liberty.tcl) and runs
# the check meant to catch it on the copy: arc_resim (the cell's measurement
# in ARCDIR) or leakage_when (the cell's bench in SIMDIR).
#   tclsh tests/damage_entries.tcl NAME PLANTS ARCDIR SIMDIR DIR
# Rows: NAME LIBRARY CELL PLANT CHECK NAMES
#   PLANT a damage_liberty.tcl kind and its arguments past the cell;
#         the check must FAIL on CELL, its figure matching the regexp NAMES
#   none  the library unchanged: both checks must PASS on every logic cell of
#         its family (a measurement or bench missing raises)
#   limit P:T: input P's table T (or capacitance attribute) one entry at
#         1.05 times arc_resim's allowed difference above and below the
#         simulation (each must FAIL naming T) and 0.95 times (each must PASS)
# Prints one RESULT line.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sim lib.tcl]
lassign $argv name plants arcdir simdir dir

proc run {args} {
    return [exec {*}$args 2>@1]
}

# "lib/lasso_dls__ss_025C_0v40.lib" -> {dls ss_025C ss}
proc lib_frame {lib} {
    if {![regexp {^lasso(_dls)?__(\w+?C)_\dv\d\d$} [file rootname [file tail $lib]] -> dls corner]} {
        error "damage_entries: '$lib' is not a library file name"
    }
    return [list [expr {$dls ne "" ? "dls" : "cmos"}] $corner [lindex [lasso::parse_corner_tag $corner] 0]]
}

# The RESULT line of CHECK on CELL in LIB: {verdict figure}.
proc check {check lib cell} {
    global here arcdir simdir
    lassign [lib_frame $lib] fam corner proc
    if {$check eq "arc_resim"} {
        set out [run tclsh [file join $here arc_resim.tcl] judge $lib $cell $corner [file join $arcdir $cell.$corner.resim]]
    } else {
        set out [run tclsh [file join $here leakage_when.tcl] $lib $cell $corner [file join $simdir $cell.${fam}_$proc.dat]]
    }
    if {![regexp -line "^RESULT (PASS|FAIL) $cell ${check}_$corner (.*)$" $out -> verdict fig]} {
        error "damage_entries: no $check result for $cell: $out"
    }
    return [list $verdict $fig]
}

# Plant in a copy of lib under dir (plant: a damage_liberty.tcl kind, the
# cell and the kind's arguments): {copy what}.
proc plant {lib plant tag} {
    global here dir
    set copy [file join $dir $tag [file tail $lib]]
    file mkdir [file dirname $copy]
    set kind [lindex $plant 0]
    set out [run tclsh [file join $here damage_liberty.tcl] $kind $lib $copy {*}[lrange $plant 1 end]]
    if {![regexp -line {^PLANTED \S+ (.*)$} $out -> what]} {error "damage_entries: could not plant $plant: $out"}
    return [list $copy $what]
}

set row ""
foreach line [split [lasso::read_file $plants] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {[lindex $line 0] eq $name} {set row $line}
}
if {$row eq ""} {error "damage_entries: no row $name in $plants"}
lassign $row - lib cell what check names
file delete -force $dir
file mkdir $dir
switch -- [lindex $what 0] {
    none {
        lassign [lib_frame $lib] fam corner
        set figs {}
        set bad {}
        foreach tc [lasso::library_cells] {
            set spec [lasso::type_spec [lindex $tc 0]]
            if {![lasso::is_logic $spec] || [dict get $spec family] ne $fam} continue
            set c [lasso::cell_name {*}$tc]
            foreach k {arc_resim leakage_when} {
                lassign [check $k $lib $c] verdict
                if {$verdict ne "PASS"} {lappend bad "$c $k"}
            }
            lappend figs $c
        }
        set ok [expr {[llength $figs] > 0 && ![llength $bad]}]
        puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] - damage_entries_$name [file tail $lib] unchanged: arc_resim and leakage_when on\
            [llength $figs] cells; [expr {[llength $bad] ? "failing: [join $bad {, }]" : "every one passes"}]"
    }
    limit {
        lassign [lib_frame $lib] fam corner
        set t [lindex $what 1]
        set res [file join $arcdir $cell.$corner.resim]
        set figs {}
        set ok 1
        foreach times {1.05 -1.05 0.95 -0.95} {
            set args [run tclsh [file join $here arc_resim.tcl] limit $lib $cell $corner $res $t $times]
            lassign [plant $lib $args $times] copy planted
            lassign [check arc_resim $copy $cell] verdict fig
            set want [expr {abs($times) > 1 ? "FAIL" : "PASS"}]
            # the entry named by its arc's (or pin's) input and its table
            set named [expr {$want eq "PASS" || [regexp "off: \[^|\]*[string map {: { }} $t]" $fig]}]
            if {$verdict ne $want || !$named} {set ok 0}
            lappend figs "$times times: $planted: $verdict"
        }
        puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $cell damage_entries_$name $t at 1.05 and 0.95 times arc_resim_$corner's allowed\
            difference above and below the simulation (must fail, pass): [join $figs {; }]"
    }
    default {
        lassign [plant $lib [linsert $what 1 $cell] planted] copy planted
        lassign [check $check $copy $cell] verdict fig
        set ok [expr {$verdict eq "FAIL" && [regexp $names $fig]}]
        lassign [lib_frame $lib] fam corner
        puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $cell damage_entries_$name planted $planted; ${check}_$corner says $verdict: [string range $fig 0 400]"
    }
}
