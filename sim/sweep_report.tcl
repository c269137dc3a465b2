# The feedback-pair sweep's choice and report (make sweep, after its points):
#   tclsh sim/sweep_report.tcl CELL SWDIR REPORTDIR
# Reads SWDIR/CELL/ID/point.dat of every grid point (sim/sweep.tcl), chooses
# one and writes REPORTDIR/sweep_CELL.md, its figure REPORTDIR/sweep_CELL.svg
# (SVG text, written here) and SWDIR/CELL/chosen, the chosen variant's CDL
# path for sim/write_sizes.tcl.
# Chosen: the valid, balanced point of the highest score sqrt(dLH dHL)
# (sim/sweep.tcl; on a tie within `tie` sigma the narrower pair), or, when
# no valid point is balanced, the valid point of the highest score (said so).
source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval sweep {
    variable tie 0.01
}

# The chosen point's id and how it was chosen, from {id dat} pairs.
proc sweep::choose {points} {
    variable tie
    set best ""
    foreach pool {balanced valid} {
        foreach {id dat} $points {
            set f [figures $dat]
            if {![dict get $f $pool] || [dict get $f score] eq ""} continue
            set s [dict get $f score]
            set area [tcl::mathop::+ {*}[dict values [dict get $dat widths]]]
            if {$best eq "" || $s > $bs + $tie || (abs($s - $bs) <= $tie && $area < $barea)} {
                lassign [list $id $s $area] best bs barea
            }
        }
        if {$best ne ""} {return [list $best $pool]}
    }
    error "sweep: no point of the grid passes its benches and skew runs (see the progress lines)"
}

# The point of pool (balanced, valid) whose min(dLH, dHL) is largest: {id value}.
proc sweep::maximin {points pool} {
    set best ""
    foreach {id dat} $points {
        set f [figures $dat]
        if {![dict get $f $pool] || [dict get $f score] eq ""} continue
        set m [expr {min([dict get $f lh], [dict get $f hl])}]
        if {$best eq "" || $m > $bm} {lassign [list $id $m] best bm}
    }
    return [list $best $bm]
}

# Marching squares: line segments {x1 y1 x2 y2} in grid coordinates where
# the field v(i,j) (i along x, j along y; "" where not defined) crosses level.
proc sweep::contour {v nx ny level} {
    set segs {}
    for {set i 0} {$i < $nx - 1} {incr i} {
        for {set j 0} {$j < $ny - 1} {incr j} {
            set c [list [list $i $j] [list [expr {$i + 1}] $j] [list [expr {$i + 1}] [expr {$j + 1}]] [list $i [expr {$j + 1}]]]
            set vals [lmap p $c {dict get $v [join $p ,]}]
            if {"" in $vals} continue
            # crossing points on the square's edges, in order round it
            set pts {}
            for {set e 0} {$e < 4} {incr e} {
                set a [lindex $vals $e]
                set b [lindex $vals [expr {($e + 1) % 4}]]
                if {($a < $level) == ($b < $level)} continue
                set t [expr {($level - $a) / ($b - $a)}]
                lassign [lindex $c $e] xa ya
                lassign [lindex $c [expr {($e + 1) % 4}]] xb yb
                lappend pts [expr {$xa + $t * ($xb - $xa)}] [expr {$ya + $t * ($yb - $ya)}]
            }
            foreach {x1 y1 x2 y2} $pts {lappend segs [list $x1 $y1 $x2 $y2]}
        }
    }
    return $segs
}

# A colour for score s between lo and hi: light yellow to dark blue.
proc sweep::colour {s lo hi} {
    set t [expr {$hi > $lo ? max(0.0, min(1.0, ($s - $lo) / ($hi - $lo))) : 0.5}]
    set a {255 247 188}
    set b {37 52 148}
    return [format "#%02x%02x%02x" {*}[lmap x $a y $b {expr {round($x + $t * ($y - $x))}}]]
}

# The contour figure: the score of each point (its colour and value), its
# contours at whole sigma (the goal's bold), a red frame round the points
# outside the balance limit, a cross on those that fail a check, a ring on
# the chosen one.  Up along y, down along x.
proc sweep::svg {name points chosen up down limit goal} {
    set ax [axis]
    set n [llength $ax]
    set cw 56
    set x0 70
    set y0 40
    set size [expr {$n * $cw}]
    set lo ""
    set hi ""
    set score [dict create]
    set body {}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set id [lindex $ax $j]_[lindex $ax $i]
            set f [figures [dict get $points $id]]
            set ok [expr {[dict get $f valid] && [dict get $f score] ne ""}]
            dict set score $i,$j [expr {$ok ? [dict get $f score] : ""}]
            if {$ok} {
                set v [dict get $f score]
                if {$lo eq "" || $v < $lo} {set lo $v}
                if {$hi eq "" || $v > $hi} {set hi $v}
            }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set id [lindex $ax $j]_[lindex $ax $i]
            set f [figures [dict get $points $id]]
            set v [dict get $score $i,$j]
            set x [expr {$x0 + $i * $cw}]
            set y [expr {$y0 + ($n - 1 - $j) * $cw}]
            set cx [expr {$x + $cw / 2}]
            set cy [expr {$y + $cw / 2}]
            lappend body "<rect x=\"$x\" y=\"$y\" width=\"$cw\" height=\"$cw\" fill=\"[expr {$v ne "" ? [colour $v $lo $hi] : "#d9d9d9"}]\" stroke=\"white\"/>"
            if {$v eq ""} {
                lappend body "<path d=\"M[expr {$cx - 8}] [expr {$cy - 8}]L[expr {$cx + 8}] [expr {$cy + 8}]M[expr {$cx - 8}] [expr {$cy + 8}]L[expr {$cx + 8}] [expr {$cy - 8}]\" stroke=\"#555555\" stroke-width=\"2\"/>"
                continue
            }
            if {![dict get $f balanced]} {
                lappend body "<rect x=\"[expr {$x + 3}]\" y=\"[expr {$y + 3}]\" width=\"[expr {$cw - 6}]\" height=\"[expr {$cw - 6}]\" fill=\"none\" stroke=\"#d62728\" stroke-width=\"2\"/>"
            }
            set tc [expr {$hi > $lo && ($v - $lo) / ($hi - $lo) > 0.55 ? "white" : "black"}]
            lappend body "<text x=\"$cx\" y=\"[expr {$cy + 4}]\" text-anchor=\"middle\" fill=\"$tc\">[format %.2f $v]</text>"
            if {$id eq $chosen} {
                lappend body "<circle cx=\"$cx\" cy=\"$cy\" r=\"20\" fill=\"none\" stroke=\"#ff7f0e\" stroke-width=\"3\"/>"
            }
        }
    }
    for {set lev [expr {ceil($lo)}]} {$lo ne "" && $lev <= $hi} {set lev [expr {$lev + 1}]} {
        set d {}
        foreach s [contour $score $n $n $lev] {
            lassign $s a b c e
            append d [format "M%.1f %.1fL%.1f %.1f" [expr {$x0 + ($a + 0.5) * $cw}] [expr {$y0 + ($n - 0.5 - $b) * $cw}] \
                          [expr {$x0 + ($c + 0.5) * $cw}] [expr {$y0 + ($n - 0.5 - $e) * $cw}]]
        }
        if {$d ne ""} {
            lappend body "<path d=\"$d\" fill=\"none\" stroke=\"black\" stroke-width=\"[expr {abs($lev - $goal) < 1e-9 ? 3 : 1}]\"/>"
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        lappend body "<text x=\"[expr {$x0 + ($k + 0.5) * $cw}]\" y=\"[expr {$y0 + $size + 16}]\" text-anchor=\"middle\">[lindex $ax $k]</text>" \
            "<text x=\"[expr {$x0 - 6}]\" y=\"[expr {$y0 + ($n - $k - 0.5) * $cw + 4}]\" text-anchor=\"end\">[lindex $ax $k]</text>"
    }
    set ym [expr {$y0 + $size / 2}]
    set yb [expr {$y0 + $size + 34}]
    return [join [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"[expr {$x0 + $size + 20}]\" height=\"[expr {$yb + 66}]\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>" \
        "<text x=\"10\" y=\"16\" font-size=\"13\">$name: feedback-pair sweep</text>" \
        "<text x=\"10\" y=\"31\">score sqrt(dLH dHL) in sigma-VTH, worst input and corner (tt, ss)</text>" \
        {*}$body \
        "<text x=\"[expr {$x0 + $size / 2}]\" y=\"$yb\" text-anchor=\"middle\">[join $down /] width (um)</text>" \
        "<text x=\"16\" y=\"$ym\" text-anchor=\"middle\" transform=\"rotate(-90 16 $ym)\">[join $up /] width (um)</text>" \
        "<text x=\"10\" y=\"[expr {$yb + 18}]\">lines: whole sigma, bold: the goal, $goal sigma; red frame: rise and fall</text>" \
        "<text x=\"10\" y=\"[expr {$yb + 32}]\">at tt more than [format %.0f [expr {100 * $limit}]]% apart; grey cross: a check fails;</text>" \
        "<text x=\"10\" y=\"[expr {$yb + 46}]\">orange ring: the point chosen</text>" "</svg>"] \n]\n
}

proc sweep::fmt_sig {x} {
    if {$x eq ""} {return n/a}
    return [format %.2f $x]
}

# The report: rule, chosen point, its skew per input and corner, every point.
proc sweep::report {name points chosen pool limit goal} {
    set cell [sim::cell $name]
    lassign [pair $cell] up down
    set fam [lasso::family_spec dls]
    set u [dict get $fam unit]
    set us [dict get {ms 1e-3} $u]
    set ax [axis]
    set cdat [dict get $points $chosen]
    set types [lmap r [list [lindex $up 0] [lindex $down 0]] {dict get $cell devices $r type}]
    set secs 0
    foreach {id dat} $points {set secs [expr {$secs + [dict get $dat seconds]}]}
    set L [list "# Feedback-pair sweep: $name" "" \
        "Written by \`make sweep CELLS=$name\` (sim/sweep.tcl, sim/sweep_report.tcl).  [join $up /] ([lindex $types 0]) against" \
        "[join $down /] ([lindex $types 1]), each from [lindex $ax 0] to [lindex $ax end] um in [llength $ax] steps:" \
        "[llength $ax] x [llength $ax] points, each drawn by the generator with those widths (its self-check:" \
        "DRC, KLayout, LVS), extracted, benched (sim/bench.tcl) and its threshold-skew tolerance" \
        "measured (sim/skew.tcl) at tt and ss, in a run folder of its own (build/sweep/$name/)." \
        "The other devices keep the table's widths." "" \
        "Rule: a point is valid when every check of its benches and skew runs passes but" \
        "balance_tt, balanced when that passes too (rise and fall at tt, fanout 4, worst input," \
        "within [format %.0f [expr {100 * $limit}]]%).  dLH: the least fail point of the rise (the pull-up nfets' gates" \
        "lowered) over every input and corner, dHL that of the fall (the pull-down pfets' raised)," \
        "in sigma-VTH of the devices swept; score sqrt(dLH dHL).  Chosen: the balanced point of" \
        "the highest score (a tie within $sweep::tie sigma to the narrower pair), or, when none is" \
        "balanced, the valid one.  Its widths are written into the table's \`lasso::size\` row." "" \
        "!\[score over the grid\](sweep_$name.svg)" "" \
        "## Chosen" "" \
        "[widths_text $cdat] ([expr {$pool eq "balanced" ? "balanced" : "no valid point is balanced: the valid point of the highest score"}])." ""]
    set f [figures $cdat]
    lappend L [format "dLH %s sigma (%s), dHL %s sigma (%s), score %s; goal %.1f sigma in both: %s." \
        [fmt_sig [dict get $f lh]] [dict get $f worst_lh] [fmt_sig [dict get $f hl]] [dict get $f worst_hl] \
        [fmt_sig [dict get $f score]] $goal [expr {min([dict get $f lh], [dict get $f hl]) >= $goal ? "met" : "missed"}]]
    # the rule's alternative, for comparison: the worse margin at its best
    lassign [maximin $points $pool] mid mm
    if {$mid ne $chosen} {
        lappend L [format "For comparison, the %s point whose worse margin min(dLH, dHL) is largest: %s, %.2f sigma." \
            $pool [widths_text [dict get $points $mid]] $mm]
    }
    lappend L ""
    lappend L "| corner | input | rise fails at (mV) | rise (sigma) | fall fails at (mV) | fall (sigma) |" \
        "| --- | --- | --- | --- | --- | --- |"
    dict for {corner s} [dict get $cdat skew] {
        dict for {p dirs} [dict get $s inputs] {
            set cells [list $corner $p {*}[lasso::skew_cells $s $dirs]]
            lappend L "| [join $cells { | }] |"
        }
    }
    set s [dict get $cdat skew tt]
    lappend L "" [format "Search resolution %.2f mV.  sigma-VTH: rise %.1f mV (%s, W %.2f um), fall %.1f mV (%s, W %.2f um)." \
        [dict get $s resolution_mv] [dict get $s devices rise sigma_mv] [dict get $s devices rise model] [dict get $s devices rise w] \
        [dict get $s devices fall sigma_mv] [dict get $s devices fall model] [dict get $s devices fall w]] ""
    lappend L "## Every point" "" \
        "| [lindex $up 0] (um) | [lindex $down 0] (um) | rise tt ($u) | fall tt ($u) | rise/fall | dLH (sigma) | dHL (sigma) | score | checks |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach {id dat} $points {
        set f [figures $dat]
        set b [expr {[dict exists $dat bench tt trise] ? [dict get $dat bench tt] : {trise "" tfall ""}}]
        set fails [lmap l [dict get $dat results] {expr {[lindex $l 0] eq "FAIL" ? [lindex $l 1] : [continue]}}]
        set note [expr {![dict get $dat drawn] ? "not drawn" : ([llength $fails] ? "fail: [join $fails {, }]" : "all pass")}]
        if {$id eq $chosen} {append note " (chosen)"}
        lassign [split $id _] wu wd
        lappend L "| $wu | $wd | [sim::fmt [dict get $b trise] $us] | [sim::fmt [dict get $b tfall] $us] | [expr {[dict get $f skew] eq "" ? "n/a" : [format %.0f%% [expr {100 * [dict get $f skew]}]]}] | [fmt_sig [dict get $f lh]] | [fmt_sig [dict get $f hl]] | [fmt_sig [dict get $f score]] | $note |"
    }
    lappend L "" "rise/fall: how far the worst input's rise and fall at tt differ (balance_tt's figure)." \
        [format "Time: %.0f s, the sum of the %d points' wall times (each point runs its tools one after another," $secs [dict size $points]] \
        "one thread each: its CPU time when it has its core to itself)." ""
    return "[join $L \n]\n"
}

# Main ----------------------------------------------------------------------------
lassign $argv name swdir repdir
set cell [sim::cell $name]
set points [dict create]
foreach id [sweep::grid] {
    set path [file join $swdir $name $id point.dat]
    if {![file exists $path]} {error "sweep: no point $path (make sweep CELLS=$name)"}
    dict set points $id [string trim [lasso::read_file $path]]
}
lassign [sweep::choose $points] chosen pool
set limit [dict get [lasso::family_spec dls] balance]
set cdat [dict get $points $chosen]
set goal [dict get $cdat skew tt goal_sigma]
lassign [sweep::pair $cell] up down
file mkdir $repdir
lasso::write_file [file join $repdir sweep_$name.md] [sweep::report $name $points $chosen $pool $limit $goal]
lasso::write_file [file join $repdir sweep_$name.svg] [sweep::svg $name $points $chosen $up $down $limit $goal]
lasso::write_file [file join $swdir $name chosen] "[file join $swdir $name $chosen [dict get $cdat variant].cdl]\n"
puts "sweep: $name chosen [sweep::widths_text $cdat] ($pool): [sweep::progress $cdat]"
