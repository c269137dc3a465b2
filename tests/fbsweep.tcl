# fbsweep: a cell sized by the feedback-pair sweep holds the sweep's choice.
#   tclsh tests/fbsweep.tcl CELL REPORT SIMDIR
# REPORT: the committed reports/sweep_CELL.md (make sweep).  Its chosen
# point's widths must be the table's (lasso::size) for those roles, and this
# run's skew results at the committed sizes (SIMDIR/CELL.skew_CORNER.dat, the
# checks skew_CORNER) must give the report's fail point for every input,
# transition and corner it lists, within one search step (plus the report's
# 0.1 mV rounding), and list no other.  A missing report, widths that differ
# (the table changed after the sweep, or the report after the table) or a
# figure not reproduced fail.  Prints one RESULT line.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim lib.tcl]
lassign $argv name report simdir

proc verdict {ok name fig} {
    puts [sim::result $ok $name fbsweep $fig]
    exit 0
}

if {![file exists $report]} {verdict 0 $name "no sweep report $report (make sweep CELLS=$name)"}
set text [lasso::read_file $report]
if {![regexp -line {^## Chosen\s*\n\s*\n((?:\S+=[0-9.]+ ?)+) \(} $text -> chosen]} {
    verdict 0 $name "$report names no chosen point under \"## Chosen\""
}
set cell [sim::cell $name]
set bad {}
set widths {}
foreach kv $chosen {
    lassign [split $kv =] role w
    if {![dict exists $cell devices $role]} {
        lappend bad "the report's $role is no role of $name"
        continue
    }
    set tw [format %.2f [dict get $cell devices $role w]]
    lappend widths "$role $w"
    if {$tw != $w} {lappend bad "$role: the report chose $w um, the table holds $tw um"}
}
# the report's rows: | corner | input | rise mV | rise sigma | fall mV | fall sigma |
set rows [regexp -all -inline -line {^\| (\w+) \| (\w+) \| ([0-9.]+|> [0-9.]+) \| [^|]+ \| ([0-9.]+|> [0-9.]+) \| [^|]+ \|$} $text]
if {![llength $rows]} {lappend bad "$report lists no fail points of the chosen point"}
set listed {}
set figs {}
foreach {- corner p rise fall} $rows {
    set path [file join $simdir $name.skew_$corner.dat]
    if {![file exists $path]} {
        lappend bad "no skew result $path for the report's $corner rows"
        continue
    }
    set d [string trim [lasso::read_file $path]]
    set tol [expr {[dict get $d resolution_mv] + 0.05}]
    lappend listed $corner,$p
    foreach dir {rise fall} want [list $rise $fall] {
        if {![dict exists $d inputs $p $dir]} {
            lappend bad "$corner $p $dir: not in this run's $path"
            continue
        }
        set got [dict get $d inputs $p $dir fail_mv]
        set same [expr {[string match ">*" $want] ? $got eq "" : ($got ne "" && abs($got - $want) <= $tol)}]
        set shown [expr {$got eq "" ? "> [dict get $d max_mv]" : [format %.1f $got]}]
        lappend figs "$corner $p $dir $want/$shown mV"
        if {!$same} {lappend bad "$corner $p $dir: the report's fail point $want mV, this run's $shown mV (within $tol)"}
    }
}
foreach corner [dict get [lasso::family_spec dls] corners] {
    set path [file join $simdir $name.skew_$corner.dat]
    if {![file exists $path]} continue
    foreach p [dict keys [dict get [string trim [lasso::read_file $path]] inputs]] {
        if {"$corner,$p" ni $listed} {lappend bad "the report lists no $corner row for $p"}
    }
}
set fig "chosen [join [lmap w $widths {join $w =}]] as the table holds; fail points report/run: [join $figs {, }]"
verdict [expr {![llength $bad]}] $name [expr {[llength $bad] ? "[join $bad {; }] ($report)" : $fig}]
