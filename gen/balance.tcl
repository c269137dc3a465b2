# Balance target of a call (`dls_buf 4 balance 0.10`): size the devices that
# make the output rise against those that make it fall, redraw, re-extract
# (sim/extract.tcl) and re-simulate (sim/bench.tcl: the family driver, fanout
# of four copies, tt, the family supply) until the rise and fall delays
# differ by no more than the target.
#
# Levers, tried in order: DLS first the output stage's feedback pair (MNT
# against MPB), then, once that pair can go no further the way that helps,
# its input pair (MPT against MNB); CMOS the output stage's pfet against its
# nfet.  A lever sets the ratio of its two widths (widening one device, and
# narrowing the other once the first is at its widest).  On each lever a secant
# search on f(x) = ln(rise / fall) finds the slope's sign itself (a wider DLS
# feedback device loads the output more than it drives it).  A buffer's
# first stage keeps its widths: its fall is the output's rise, so sizing it
# as the output stage undoes the output stage's change.  `make balance` runs the same call
# for every library logic cell and writes the widths into the tables.
# Env: EXTDIR (optional: the family drivers' netlists, else drawn and
# extracted here).

namespace eval lasso {
    # The widest lvt pull-up nfet: wider ones made the DLS stage bistable
    # (VOL held near VDD) in the schematic study.
    variable balance_mnt_max 0.84
    variable balance_iterations 8
    # the largest step in x per iteration
    variable balance_step_max 0.7
}

# Levers of a cell, each {up down}: the roles that pull the output stage up
# and down (DLS: feedback pair, then input pair; CMOS: the stage's devices),
# each a list: the devices sharing a diffusion with them move together
# (one gencell, one width: a nand2's MNA with MNB).
proc lasso::balance_levers {cell} {
    set out [lindex [pins_of $cell output] 0]
    set fb {}
    set in {}
    dict for {role dev} [dict get $cell devices] {
        set nets [list [dict get $dev d] [dict get $dev s]]
        set side [dict get $dev side]
        if {[dict get $dev g] eq $out} {
            # DLS feedback pair: gate on the output, source or drain on a rail
            if {"VPWR" in $nets} {dict set fb up $role}
            if {"VGND" in $nets} {dict set fb down $role}
        } elseif {$out in $nets} {
            dict set in [dict get {top up bot down} $side] $role
        }
    }
    set spec [dict get $cell spec]
    set levers {}
    foreach l [list $fb $in] {
        if {[dict size $l] == 2} {
            lappend levers [lmap k {up down} {diffusion_mates $spec [dict get $l $k]}]
        }
    }
    return $levers
}

proc lasso::run {args} {
    exec {*}$args 2>@1
}

# A Magic batch script in a process of its own, with environment settings vars.
proc lasso::magic_script {script vars} {
    global env
    run env {*}$vars magic -dnull -noconsole \
        -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script < /dev/null
}

# The widest a role may be drawn in a balance.
proc lasso::balance_wmax {cell role} {
    variable balance_mnt_max
    set dev [dict get $cell devices $role]
    set wmax [w_max [dict get $dev type] [spec_get [dict get $cell spec] bars mid]]
    if {[dict get $cell spec family] eq "dls" && [dict get $dev g] in [pins_of $cell output]
        && [dict get $dev side] eq "bot"} {
        set wmax [expr {min($wmax, $balance_mnt_max)}]
    }
    return $wmax
}

# Widths {up down} of a lever at x, the ratio up/down e^x times that of its
# starting widths {bu bd}: x > 0 widens the pull-up, x < 0 the pull-down,
# and past that device's widest the other one narrows; within the rule, on
# the 0.01 um grid the tables hold.
proc lasso::balance_widths {bu bd x wmax_up wmax_dn} {
    set ratio [expr {$bu / $bd * exp($x)}]
    if {$x >= 0} {
        set u [expr {min($wmax_up, $bu * exp($x))}]
        set d [expr {max([t w_min], $u / $ratio)}]
    } else {
        set d [expr {min($wmax_dn, $bd * exp(-$x))}]
        set u [expr {max([t w_min], $d * $ratio)}]
    }
    return [list [format %.2f $u] [format %.2f $d]]
}

# The next x on a lever from its measured points {x f ...} (f = ln(rise /
# fall)): a secant step once two points differ, else a first step of -f
# the other way from the last one tried; at most balance_step_max.
proc lasso::balance_next {pts tried} {
    variable balance_step_max
    lassign [lrange $pts end-1 end] x f
    set dx ""
    foreach {px pf} [lrange $pts 0 end-2] {
        if {abs($pf - $f) > 1e-6 && abs($px - $x) > 1e-9} {
            set dx [expr {-$f * ($x - $px) / ($f - $pf)}]
        }
    }
    if {$dx eq ""} {
        # no slope yet: widen the side a CMOS stage would (pull-up for a slow
        # rise), or the other side if that one was tried
        set dx [expr {$tried ? -$f : $f}]
    }
    return [expr {$x + max(-$balance_step_max, min($balance_step_max, $dx))}]
}

# Run the loop for a resolved request in scratch folder $work; returns {cell
# notes}: the record at the widths found (named as the request) and the lines
# its CDL states.
proc lasso::balance_cell {req work} {
    variable balance_iterations
    set name [dict get $req name]
    set target [dict get $req opts balance]
    set family [dict get $req spec family]
    set unit [dict get [family_spec $family] unit]
    set s [dict get {ms 1e-3 ns 1e-9} $unit]
    set levers [balance_levers $req]
    set w [dict create]
    # widths as the tables write them: one text per width, so a point
    # measured once is known again
    dict for {role dev} [dict get $req devices] {dict set w $role [format %.2f [dict get $dev w]]}
    file mkdir $work
    balance_driver_netlist $req $work
    # measured: widths dict -> {rise fall function_failed}
    set measured [dict create]
    set best {}
    set i 0
    set k 0
    lassign [balance_start $w [lindex $levers 0]] bu bd x pts tried
    while {$k < [llength $levers]} {
        lassign [lindex $levers $k] up dn
        lassign [balance_widths $bu $bd $x [balance_wmax $req [lindex $up 0]] [balance_wmax $req [lindex $dn 0]]] wu wd
        set wx $w
        foreach r $up {dict set wx $r $wu}
        foreach r $dn {dict set wx $r $wd}
        if {[dict exists $measured $wx] && [llength $pts]} {
            # the lever can go no further the way that helps (a bound, or
            # back to a point measured): the other way once, then the next
            # lever from the best widths so far
            if {!$tried && [llength $pts] == 2} {
                set tried 1
                set x [balance_next $pts 1]
            } elseif {[incr k] < [llength $levers]} {
                if {$best ne ""} {set w [lindex $best 0]}
                lassign [balance_start $w [lindex $levers $k]] bu bd x pts tried
            }
            continue
        }
        if {![dict exists $measured $wx]} {
            if {[incr i] > $balance_iterations} break
            set cell [balance_resolve $req $wx]
            lassign [balance_measure $cell $work $i] tr tf fn
            dict set measured $wx [list $tr $tf $fn]
            set skew [expr {max($tr, $tf) / min($tr, $tf) - 1}]
            puts [format "balance: %s iteration %d: %s rise %.4g %s fall %.4g %s, differ %.1f%%%s" \
                $name $i [balance_text $wx $levers] [expr {$tr / $s}] $unit [expr {$tf / $s}] $unit \
                [expr {100 * $skew}] [expr {$fn ? ", function FAILS" : ""}]]
            flush stdout
            if {$skew <= $target && !$fn} {
                set note [format "balanced to %s: %s, FO4 rise %.4g %s fall %.4g %s at tt (differ %.1f%%), %d iterations" \
                    $target [balance_text $wx $levers] [expr {$tr / $s}] $unit [expr {$tf / $s}] $unit \
                    [expr {100 * $skew}] $i]
                return [list $cell [list $note]]
            }
        }
        # a lever starts from a point measured on the one before
        lassign [dict get $measured $wx] tr tf fn
        set f [expr {log($tr / $tf)}]
        if {!$fn && ($best eq "" || abs($f) < abs([lindex $best 1]))} {set best [list $wx $f]}
        lappend pts $x $f
        set x [balance_next $pts $tried]
    }
    set last [expr {$best eq "" ? "no point met the function" : "closest [balance_text [lindex $best 0] $levers], differ [format %.1f [expr {100 * (exp(abs([lindex $best 1])) - 1)}]]%"}]
    error "balance: '$target' not reached for [dict get $req type] [dict get $req drive] in [expr {min($i, $balance_iterations)}] iterations ($last) (allowed: a target this cell can meet; nothing written)"
}

# A lever's start at widths w: {bu bd x pts tried}.
proc lasso::balance_start {w lever} {
    lassign $lever up dn
    return [list [dict get $w [lindex $up 0]] [dict get $w [lindex $dn 0]] 0.0 {} 0]
}

proc lasso::balance_resolve {req w} {
    set opts [dict merge [dict get $req opts] [dict create w $w balance {} \
                                                   name [dict get $req name]]]
    return [resolve [dict get $req type] [dict get $req drive] $opts]
}

# "MNT2=0.84 MPB2=0.42 ..." for the roles of the levers.
proc lasso::balance_text {w levers} {
    return [join [lmap r [concat {*}[concat {*}$levers]] {format %s=%.2f $r [dict get $w $r]}]]
}

# The bench's driver netlist for $cell in $work/c: from $EXTDIR when it has
# it, else the driver drawn and extracted here.
proc lasso::balance_driver_netlist {cell work} {
    global env
    variable root
    set drv [driver_of $cell]
    file mkdir [file join $work c]
    if {[info exists env(EXTDIR)] && [file exists [file join $env(EXTDIR) c $drv.spice]]} {
        file copy -force [file join $env(EXTDIR) c $drv.spice] [file join $work c]
        return
    }
    set ddir [file join $work driver]
    file mkdir $ddir
    regexp {^lasso__(.+)_(\d+)$} $drv -> dt dd
    draw_cell [resolve $dt $dd] [cell_geometry [resolve $dt $dd]] $ddir
    magic_script [file join $root sim extract.tcl] [list CELLDIR=$ddir CELL=$drv OUTDIR=$ddir]
    file copy -force [file join $ddir c $drv.spice] [file join $work c]
}

# Draw $cell, extract it and run the tt bench on it in $work/iter$i; returns
# {rise fall function_failed} (seconds).
proc lasso::balance_measure {cell work i} {
    variable root
    set name [dict get $cell name]
    set family [dict get $cell spec family]
    set dir [file join $work iter$i]
    file mkdir [file join $dir c]
    file copy {*}[glob [file join $work c *.spice]] [file join $dir c]
    write_views $cell $dir
    magic_script [file join $root sim extract.tcl] [list CELLDIR=$dir CELL=$name OUTDIR=$dir]
    # the loads are copies of the resized cell, from its C netlist in $dir/c
    set res [run env CELLDIR=$dir EXTDIR=$dir DRVDIR=[file join $dir c] VDIR=$dir \
                 tclsh [file join $root sim bench.tcl] $name $family tt $dir]
    set f [open [file join $dir $name.${family}_tt.dat]]
    set dat [read $f]
    close $f
    set fn [regexp "FAIL $name function" $res]
    return [list [dict get $dat summary trise] [dict get $dat summary tfall] $fn]
}
