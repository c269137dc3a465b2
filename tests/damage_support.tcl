# The support cells' gates planted just past their limit and just inside it:
#   tclsh tests/damage_support.tcl ROWS DIR
#   tclsh tests/damage_support.tcl names ROWS  -> CELL:CHECK of each row's line
# Env: EXTDIR (the healthy extraction, EXTDIR/c/CELL.spice), VDIR, PDK_ROOT.
# Each row of ROWS (tests/cases/support_limits.tcl) plants an element in a
# copy of the cell's C-only netlist and runs sim/bench.tcl on the copy; the
# gate, its check and its limit are the bench's (sim::support_gates), the
# figure is read from the bench's .dat (sim::support_figure).  Each figure
# planted is affine in the element's value (a conductance or a capacitance
# beside the rest, a saturation current at a fixed bias), so two runs size
# it: without the element and with a probe value.  Past the limit the check
# must FAIL, the figure on its target and the check's other figures within
# their limits (it fails for the plant alone); inside, the check must PASS,
# the figure on its target.  On target: within a tenth of the target's
# distance from the limit.  Prints one RESULT line a row as it is run; a row
# that cannot be run raises (tests/run_check fails it and the rows after it).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim bench.tcl]

# the probe value of each kind of element: a size it is simulated well at
set probe {R 1e-14 C 1e-15 D 1e-18}
# how each gate's figure is written: scale and unit
set unit {rails {1 A} decap {1e-15 fF} diode_fwd {1 A} diode_rev {1 A}}

proc fmt {gate x} {
    lassign [dict get $::unit $gate] s u
    return "[format %.4g [expr {$x / $s}]] $u"
}

# The netlist lines of an element of kind R, C or D between a and b for value x.
proc element {kind a b x} {
    switch $kind {
        R {return [list "Rplant $a $b [sim::num [expr {1.0 / $x}]]"]}
        C {return [list "Cplant $a $b [sim::num $x]"]}
        D {return [list "Dplant $a $b dplant" ".model dplant d(is=[sim::num $x])"]}
    }
    error "damage_support: element kind '$kind' is unknown (allowed: R C D)"
}

proc describe {kind a b x} {
    switch $kind {
        R {return [format "a %.4g ohm resistor %s-%s" [expr {1.0 / $x}] $a $b]}
        C {return [format "a %.4g fF capacitor %s-%s" [expr {$x * 1e15}] $a $b]}
        D {return [format "a diode %s-%s of its own, is %.4g A" $a $b $x]}
    }
}

# The bench on a copy of the row's netlist without the lines `remove` and
# with its element at value x (none at 0), in dir: the check's status,
# name and figure text, and the bench's data.
proc bench {row x dir} {
    global env root
    lassign $row cell family corner gate remove element
    set removed 0
    set lines {}
    foreach line [split [lasso::read_file [file join $env(EXTDIR) c $cell.spice]] \n] {
        if {$remove ne "" && [regexp $remove $line]} {incr removed; continue}
        if {$x != 0 && [regexp -nocase {^\.ends} $line]} {lappend lines {*}[element {*}$element $x]}
        lappend lines $line
    }
    if {$remove ne "" && !$removed} {error "damage_support: no line of $cell matches /$remove/"}
    file mkdir [file join $dir c]
    lasso::write_file [file join $dir c $cell.spice] [join $lines \n]
    set out [exec env EXTDIR=$dir tclsh [file join $root sim bench.tcl] $cell $family $corner $dir]
    set check [lindex [dict get [sim::support_gates [sim::cell $cell]] $gate] 0]
    if {![regexp -line "^RESULT (PASS|FAIL) $cell (${check}_\\S+) (.*)$" $out -> st name fig]} {
        error "damage_support: no $check line from the bench on $dir"
    }
    set dat [string trim [lasso::read_file [file join $dir $cell.${family}_$corner.dat]]]
    return [dict create status $st check $name figure $fig dat $dat]
}

# The rows of ROWS, each checked for its eight fields.
proc rows {path} {
    set out {}
    foreach row [split [lasso::read_file $path] \n] {
        if {[regexp {^\s*(#|$)} $row]} continue
        if {[llength $row] != 8} {error "damage_support: $path: '$row' is not cell family corner gate remove element past inside"}
        lappend out $row
    }
    return $out
}

# A row's cell and check, as the bench names the gate's check at the
# family's supply and the corner: {CELL damage_limit_GATE_<V><corner>}
proc row_name {row} {
    lassign $row cell family corner gate
    set v [dict get [lasso::family_spec $family] vdd]
    return [list $cell damage_limit_${gate}_[string map {. v} [format %.2f $v]]$corner]
}

proc plant_row {row dir} {
    lassign $row cell family corner gate remove element past inside
    set gates [sim::support_gates [sim::cell $cell]]
    lassign [dict get $gates $gate] check bound limit
    if {[sim::within [expr {$past * $limit}] $bound $limit] || ![sim::within [expr {$inside * $limit}] $bound $limit]} {
        error "damage_support: $cell $gate: $past must lie past the limit ($bound), $inside inside it"
    }
    set kind [lindex $element 0]
    set x1 [dict get $::probe $kind]
    set f0 [sim::support_figure [dict get [bench $row 0 [file join $dir base]] dat] $gate]
    set f1 [sim::support_figure [dict get [bench $row $x1 [file join $dir probe]] dat] $gate]
    set bad {}
    set said {}
    foreach side {past inside} f [list $past $inside] want {FAIL PASS} {
        set t [expr {$f * $limit}]
        set x [expr {$x1 * ($t - $f0) / ($f1 - $f0)}]
        if {$x <= 0} {error "damage_support: $cell $gate: the copy without the element gives $f0, beyond $t: an element cannot take it back"}
        set r [bench $row $x [file join $dir $side]]
        set fig [sim::support_figure [dict get $r dat] $gate]
        set name [dict get $r check]
        if {[dict get $r status] ne $want} {lappend bad "$side: $name [dict get $r status], not $want"}
        # the check fails for this gate alone
        dict for {g spec} $gates {
            lassign $spec c b l
            if {$g ne $gate && $c eq $check && ![sim::within [sim::support_figure [dict get $r dat] $g] $b $l]} {
                lappend bad "$side: $g also beyond its limit"
            }
        }
        if {abs($fig - $t) > 0.1 * abs($t - $limit)} {lappend bad "$side: $gate [fmt $gate $fig] off its target [fmt $gate $t]"}
        lappend said "at $f of the limit ([fmt $gate $t]) [describe {*}$element $x]: $name [dict get $r status]: [dict get $r figure]"
    }
    set what [expr {$remove eq "" ? "" : "lines /$remove/ removed, "}]
    set damage [lindex [row_name $row] 1]
    if {"damage_limit_${gate}_[string range $name [string length ${check}_] end]" ne $damage} {
        error "damage_support: the bench named $cell's check $name, not the one of $damage"
    }
    return [sim::result [expr {![llength $bad]}] $cell $damage \
        "planted $what[join $said {; }] (sized from [fmt $gate $f0] without it)[expr {[llength $bad] ? "; wrong: [join $bad {; }]" : ""}]"]
}

if {[lindex $argv 0] eq "names"} {
    foreach row [rows [lindex $argv 1]] {puts [join [row_name $row] :]}
    exit
}
lassign $argv rowsfile dir
file delete -force $dir
set k 0
foreach row [rows $rowsfile] {
    puts [plant_row $row [file join $dir [incr k]_[join [lrange $row 0 3] _]]]
}
