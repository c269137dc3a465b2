# Checks of a built cell, in Magic: the generator's self-check on every call
# and the test suite's damage runs use these same procs.  Magic full DRC of
# tap | cell | tap (flattened), extraction for LVS, then the kit KLayout deck
# (gen/drc_klayout.sh) and netgen LVS against the table's CDL, whose port
# order must be the cell's Verilog model's and LEF macro's (gen/lvs.sh).

proc lasso_um {v} {format %.3fum $v}

# Place cell $c with its boundary's lower-left corner at ($x, $y) um in the edit
# cell, orientation R0 (or N), MX (flipped about x: rails swap), MY (flipped
# left-right) or MXY.  Returns the x after it.  A cell's bounding box is
# symmetric about its boundary (rails and nwell overhang equally), so
# flipping in place keeps the boundary where it was.
# Widths are kept per cell name (a load per placement made abut.tcl's rows
# 20 times slower); check_cell forgets the width of the cell it checks,
# which a generator run may have redrawn.
proc cell_width {c} {
    if {![info exists ::cell_widths($c)]} {
        load $c -silent
        lassign [property FIXED_BBOX] bx0 by0 bx1 by1
        set ::cell_widths($c) [expr {($bx1 - $bx0) * [lasso::t grid]}]
    }
    return $::cell_widths($c)
}

proc place_at {c x y orient} {
    set w [cell_width $c]
    load $::top -silent
    box values [lasso_um $x] [lasso_um $y] [lasso_um $x] [lasso_um $y]
    getcell $c
    if {$orient ni {R0 N MX MY MXY}} {error "place_at: orientation '$orient' (allowed: R0 N MX MY MXY)"}
    if {$orient in {MX MXY}} {upsidedown}
    if {$orient in {MY MXY}} {sideways}
    select clear
    return [expr {$x + $w}]
}

# Count full-style DRC errors of a flattened copy of $top from `drc listall
# why` (which does not descend into subcells, so the copy is flat).
proc count_drc {top} {
    load $top -silent
    select top cell
    flatten ${top}_flat
    load ${top}_flat -silent
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set n 0
    set why {}
    foreach {msg boxes} [drc listall why] {
        incr n [llength $boxes]
        lappend why "[llength $boxes]x $msg"
    }
    return [list $n $why]
}

proc result_line {cell check res {note ""}} {
    lassign $res n why
    set st [expr {$n == 0 ? "PASS" : "FAIL"}]
    return "RESULT $st $cell $check $n errors[expr {$n ? " ([join $why {; }])" : ""}][expr {$note ne "" ? "; $note" : ""}]"
}

proc report_result {cell check res {note ""}} {
    puts [result_line $cell $check $res $note]
}

# Save an array (or the check's tap | cell | tap) $c as $dir/$c.mag and $dir/$c.gds.
proc write_array {c dir} {
    file mkdir $dir
    lasso::save_in $dir $c
    # a placed row is the cells' own GDS side by side, as a P&R merge makes
    # it: no interaction shapes generated in the parent
    cif *hier write disable
    cif *array write disable
    lasso::in_dir $dir {gds write $c.gds}
}

# Extract cell $c for LVS into $dir/$c.spice.  Magic writes .ext files in
# the working folder, so extraction runs from inside $dir.
proc extract_lvs {c dir} {
    load $c -silent
    lasso::in_dir $dir {
        extract all
        ext2spice lvs
        ext2spice -o $c.spice
    }
    if {![file exists [file join $dir $c.spice]]} {error "extract_lvs: no netlist for $c"}
}

# The views beside a cell's layout whose port order its CDL must follow: the
# Verilog model and the LEF macro (a Liberty comes later, from the library's
# characterization, and is read by pin name).
proc lasso::port_views {name celldir} {
    set views [lmap ext {v lef} {file join $celldir $name.$ext}]
    foreach v $views {
        if {![file exists $v]} {error "check: no $v (the CDL's port order is compared with it)"}
    }
    return $views
}

# The lvs check of cell $name: its extracted netlist $spice against $cdl,
# and $cdl's port order against $views (gen/lvs.sh); returns its output.
proc lasso::run_lvs {name spice cdl views log} {
    variable root
    return [exec [file join $root gen lvs.sh] $name $spice $cdl $log lvs {*}$views 2>@1]
}

# Run the checks of cell $name (its .mag, .v and .lef in $celldir, the tap's
# .mag in $tapdir) in folder $work, LVS against $cdl (default: the cell's
# own CDL).  Returns the RESULT lines.
proc lasso::check_cell {name celldir tapdir work {cdl ""}} {
    variable root
    if {$cdl eq ""} {set cdl [file join $celldir $name.cdl]}
    file mkdir $work
    addpath $celldir
    addpath $tapdir
    set top tt_$name
    foreach c [list $top ${top}_flat] {
        if {[cellname list exists $c] ne "0"} {cellname delete $c}
    }
    set ::top $top
    unset -nocomplain ::cell_widths($name)
    load $top -silent
    set x 0.0
    foreach c [list lasso__tap_1 $name lasso__tap_1] {
        set x [place_at $c $x 0 R0]
    }
    property FIXED_BBOX "0um 0um [lasso_um $x] [lasso_um [lasso::t cell_h]]"
    write_array $top $work
    set lines [list [result_line $name drc_magic [count_drc $top]]]
    extract_lvs $name $work
    append out [exec [file join $root gen drc_klayout.sh] $name [file join $work $top.gds] \
                    [file join $work $name.lyrdb] 2>@1] \n
    append out [run_lvs $name [file join $work $name.spice] $cdl [port_views $name $celldir] \
                    [file join $work $name.lvs.log]] \n
    foreach line [split $out \n] {
        if {[string match "RESULT *" $line]} {lappend lines $line}
    }
    return $lines
}
