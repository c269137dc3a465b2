# Planted CDL copies through a cell's lvs check (gen/check.tcl's run_lvs, as
# the self-check runs it), against the cell's unchanged layout, extracted once:
#   env CELLDIR PLANTS CASE OUTDIR magic ... tests/lvs_cdl.tcl
# PLANTS: the table (tests/cases/lvs_cdl.plants) of edits (tests/cdl_plant.tcl);
# CASE: the case README whose table's verdicts they must match, row for row.
# Prints one RESULT line a plant as it is run, PASS when lvs gave the expected
# verdict; a plant that cannot be run raises (tests/run_check fails it and the
# plants after it).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] cdl_plant.tcl]

proc read_lines {path} {
    return [split [string trimright [lasso::read_file $path] \n] \n]
}

# The verdicts of the case's table ("| plant | verdict |"), by row from 1.
proc case_verdicts {path} {
    set out {}
    foreach l [read_lines $path] {
        if {![string match |* $l] || [regexp {^\|[\s|:-]*$} $l] || [string match "*expected LVS verdict*" $l]} continue
        lappend out [string trim [lindex [split [string trim $l |] |] end]]
    }
    if {![llength $out]} {error "lvs_cdl: no table rows in $path"}
    return $out
}

set cell ""
set plants {}
foreach l [read_lines $env(PLANTS)] {
    if {[regexp {^\s*(#|$)} $l]} continue
    if {[regexp {^cell\s+(\S+)$} $l -> cell]} continue
    if {[llength $l] != 5} {error "lvs_cdl: '$l' (allowed: ROW NAME EDIT EXPECTED WHAT)"}
    lappend plants $l
}
if {$cell eq ""} {error "lvs_cdl: no 'cell NAME' line in $env(PLANTS)"}
set verdicts [case_verdicts $env(CASE)]
set rows [lsort -integer [lmap p $plants {lindex $p 0}]]
if {$rows ne [lmap v $verdicts {incr n}]} {
    error "lvs_cdl: the plants run rows {$rows} of the case, which has [llength $verdicts] rows, each to be run once"
}
foreach p $plants {
    lassign $p row name - want
    if {[lindex [split $want :] 0] ne [lindex $verdicts $row-1]} {
        error "lvs_cdl: plant $name expects $want, the case's row $row [lindex $verdicts $row-1]"
    }
}

set out $env(OUTDIR)
file delete -force $out
file mkdir $out
addpath $env(CELLDIR)
extract_lvs $cell $out
set views [lasso::port_views $cell $env(CELLDIR)]
set text [lasso::read_file [file join $env(CELLDIR) $cell.cdl]]
foreach p $plants {
    lassign $p row name edit want why
    lassign [cdl_plant::apply $text $edit] planted what stale
    set head "$cell damage_lvs_$name planted $what ($why; case row $row, expected $want)"
    if {$stale ne ""} {
        puts "RESULT FAIL $head: stale plant: $stale"
        continue
    }
    set cdl [file join $out $name.cdl]
    lasso::write_file $cdl $planted
    set res [lindex [lsearch -inline -all -regexp [split [lasso::run_lvs $cell [file join $out $cell.spice] $cdl $views \
                 [file join $out $name.lvs.log]] \n] "^RESULT \[A-Z\]+ $cell lvs "] 0]
    if {![regexp "^RESULT (\[A-Z\]+) $cell lvs (.*)$" $res -> got said]} {
        error "lvs_cdl: no lvs line for plant $name"
    }
    lassign [split $want :] wst wtext
    set ok [expr {$got eq $wst && ($wtext eq "" || [string first $wtext $said] >= 0)}]
    puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] $head; lvs says $got: $said"
}
quit -noprompt
