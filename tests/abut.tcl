# Abutment and tap arrays, checked by Magic full DRC (and, on the GDS, by the
# kit KLayout deck).  Every row follows the library's tap rule (the template's
# tap_distance D, tapcell with the tap as endcap): rows at a block's edge hold
# a tap every D, inner rows every 2 D, staggered against their neighbours.
# Env: CELLDIR (cells), TAPDIR (the cells below), TAP, FILLS (widest first),
# SPACERS (the neighbours a placer may put beside a cell between two taps,
# besides the widest cells), CELLS,
# OUTDIR, MODE and per mode:
#   orient PART PARTS  every ordered pair of cells in all four left/right
#       flips (R0|R0, R0|MY, MY|R0, MY|MY) in a middle row, rows above and
#       below in MX/MXY sharing its rails; part PART of PARTS of the pairs
#   random SEED        six rows of random cells and flips, as tapcell taps them
#   tapped [WIDE]      each cell in both flips, centred between two taps D
#       apart in a row of its own (a block's edge row, no neighbour row's taps)
#       among the widest cells, decap and tie; a cell wider than the gap is
#       a fault.  WIDE: the cell is WIDE copies of itself side by side (planted
#       damage: a cell wider than the rule allows, between two taps)
# Writes $OUTDIR/abut.{mag,gds}; prints the Magic full-DRC RESULT line.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set tap $env(TAP)
set fills $env(FILLS)
set spacers $env(SPACERS)
set h [lasso::t cell_h]
set sw [lasso::t site_w]
set D [lasso::t tap_distance]

# An Eulerian circuit of the complete directed graph with loops on vertices
# 0..n-1 (Hierholzer): consecutive entries hold every ordered pair once.
proc euler_directed {n} {
    for {set v 0} {$v < $n} {incr v} {set next($v) 0}
    set stack {0}
    set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            lappend stack $next($v)
            incr next($v)
        } else {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $path]
}

# A vertex is {cell flip}, flip R0 or MY; in a row flipped about x, R0 turns
# to MX and MY to MXY.
proc orient_of {flip row_mx} {
    if {!$row_mx} {return $flip}
    return [expr {$flip eq "R0" ? "MX" : "MXY"}]
}

proc vwidth {v} {cell_width [lindex $v 0]}

proc snap_site {x} {
    return [expr {round($x / $::sw) * $::sw}]
}

# Fill [x, x1) of the row at y: cells of the queue while the next fits, then
# fill cells.  Returns the rest of the queue.
proc fill_gap {y row_mx x x1 queue} {
    while {[llength $queue] && $x + [vwidth [lindex $queue 0]] <= $x1 + 1e-6} {
        lassign [lindex $queue 0] c flip
        set x [place_at $c $x $y [orient_of $flip $row_mx]]
        set queue [lrange $queue 1 end]
    }
    foreach f $::fills {
        while {$x + [cell_width $f] <= $x1 + 1e-6} {
            set x [place_at $f $x $y [orient_of R0 $row_mx]]
        }
    }
    if {abs($x - $x1) > 1e-6} {error "fill_gap: row at $y stops at $x, not $x1"}
    return $queue
}

# ---- orient: three rows of pairs ---------------------------------------------------
# The circuit is cut into segments, each laid between two taps and starting
# with the cell the one before ended with, so every pair of the circuit lies
# inside one segment.  The rows above and below (MX, an R0 cell turned MX and
# an MY cell MXY: each pair mirrored, the same joint) are edge rows: segments
# of at most D between taps.  The middle row shares its wells with both, so
# their taps reach it: it takes the pairs too wide for D (up to 2 D between
# its taps) and its share of the rest.
proc seg_width {seg} {
    set w 0.0
    foreach v $seg {set w [expr {$w + [vwidth $v]}]}
    return $w
}

proc orient_segments {seq} {
    set dense [expr {$::D - $::sw}]
    set segs {}
    set wide {}
    set seg [list [lindex $seq 0]]
    foreach v [lrange $seq 1 end] {
        if {[seg_width [concat $seg [list $v]]] <= $dense + 1e-6} {
            lappend seg $v
            continue
        }
        if {[llength $seg] > 1} {lappend segs $seg}
        set seg [list [lindex $seg end] $v]
        if {[seg_width $seg] > $dense + 1e-6} {
            if {[seg_width $seg] > 2 * $::D - $::sw + 1e-6} {error "orient: $seg is wider than 2 D"}
            lappend wide $seg
            set seg [list $v]
        }
    }
    if {[llength $seg] > 1} {lappend segs $seg}
    return [list $segs $wide]
}

# Lay segments along a row from x = 0, a tap before each and after the last;
# returns the x after the last tap.
proc lay_segments {y row_mx segs} {
    set o [orient_of R0 $row_mx]
    set x [place_at $::tap 0.0 $y $o]
    foreach seg $segs {
        foreach v $seg {
            lassign $v c flip
            set x [place_at $c $x $y [orient_of $flip $row_mx]]
        }
        set x [place_at $::tap $x $y $o]
    }
    return $x
}

# Pad a row from x to the end with fill, a tap at least every D.
proc pad_row {y row_mx x end} {
    while {$x < $end - 1e-6} {
        set t [expr {min($end, $x + $::D - $::sw)}]
        fill_gap $y $row_mx $x $t {}
        set x [place_at $::tap $t $y [orient_of R0 $row_mx]]
    }
}

proc deal {list part parts} {
    set out {}
    for {set i $part} {$i < [llength $list]} {incr i $parts} {lappend out [lindex $list $i]}
    return $out
}

proc build_orient {cells part parts} {
    set verts {}
    foreach c $cells {lappend verts [list $c R0] [list $c MY]}
    set seq [lmap i [euler_directed [llength $verts]] {lindex $verts $i}]
    lassign [orient_segments $seq] segs wide
    # a part left with nothing (a short CELLS) takes a segment again
    set mine [deal $segs $part $parts]
    set mywide [deal $wide $part $parts]
    if {![llength $mine] && ![llength $mywide]} {set mine [list [lindex $segs [expr {$part % [llength $segs]}]]]}
    set total [expr {[seg_width [concat {*}$mine {*}$mywide]] + ([llength $mine] + [llength $mywide]) * $::sw}]
    set mid $mywide
    set rest {}
    foreach seg $mine {
        if {[seg_width [concat {*}$mid]] + [llength $mid] * $::sw < $total / 3} {lappend mid $seg} else {lappend rest $seg}
    }
    set n [llength $rest]
    set rows [list [list $::h 1 [lrange $rest 0 [expr {$n / 2 - 1}]]] [list 0.0 0 $mid] \
                   [list -$::h 1 [lrange $rest [expr {$n / 2}] end]]]
    set end 0.0
    set ends {}
    foreach row $rows {
        lassign $row y mx rsegs
        lappend ends [set x [lay_segments $y $mx $rsegs]]
        set end [expr {max($end, $x)}]
    }
    foreach row $rows x $ends {
        lassign $row y mx
        pad_row $y $mx $x $end
    }
    set pairs 0
    foreach seg [concat $mine $mywide] {incr pairs [expr {[llength $seg] - 1}]}
    set ::note "$pairs of [expr {[llength $verts] ** 2}] ordered pairs (part [expr {$part + 1}] of $parts), [llength $mine] + [llength $mywide] wide segments, 3 rows of [format %.2f $end] um"
    return [list $end -$::h [expr {2 * $::h}]]
}

# ---- random: rows as tapcell taps them ----------------------------------------------
proc tapcell_taps {row rows width} {
    set taps {0.0}
    set edge [expr {$row == 0 || $row == $rows - 1}]
    for {set k 1} {$k * $::D < $width - $::sw - 1e-6} {incr k} {
        if {$edge || ($k % 2) == ($row % 2)} {lappend taps [expr {$k * $::D}]}
    }
    lappend taps [expr {$width - $::sw}]
    return $taps
}

proc build_random {cells seed} {
    expr {srand($seed)}
    set rows 6
    set width [expr {22 * $::D}]
    for {set r 0} {$r < $rows} {incr r} {
        set queue {}
        for {set i 0} {$i < 200} {incr i} {
            set c [lindex $cells [expr {int(rand() * [llength $cells])}]]
            lappend queue [list $c [expr {rand() < 0.5 ? "R0" : "MY"}]]
        }
        set y [expr {$r * $::h}]
        set taps [tapcell_taps $r $rows $width]
        # a cell too wide for its gap goes back in the queue for the next one
        set o [orient_of R0 [expr {$r % 2}]]
        set x [place_at $::tap 0.0 $y $o]
        foreach t [lrange $taps 1 end] {
            set fit {}
            set skip {}
            set w $x
            foreach v $queue {
                if {$w + [vwidth $v] <= $t + 1e-6} {
                    lappend fit $v
                    set w [expr {$w + [vwidth $v]}]
                } else {
                    lappend skip $v
                }
            }
            fill_gap $y [expr {$r % 2}] $x $t $fit
            set queue $skip
            set x [place_at $::tap $t $y $o]
        }
    }
    set ::note "seed $seed, $rows rows of [format %.2f $width] um"
    return [list $width 0.0 [expr {$rows * $::h}]]
}

# ---- tapped: each cell between two taps D apart, in rows of their own ----------------
proc wide_cell {c n} {
    set name ${c}_x$n
    load $name -silent
    set ::top $name
    set x 0.0
    for {set i 0} {$i < $n} {incr i} {set x [place_at $c $x 0.0 R0]}
    property FIXED_BBOX "0um 0um [lasso_um $x] [lasso_um $::h]"
    return $name
}

# Fill [x, x1) of an edge row at y with the neighbours in turn, each the next
# in the list that still fits, then fill cells.
proc pack_gap {y x x1 neighbours flip} {
    set n [llength $neighbours]
    set i 0
    set misses 0
    while {$misses < $n} {
        set c [lindex $neighbours [expr {$i % $n}]]
        incr i
        if {$x + [cell_width $c] <= $x1 + 1e-6} {
            set x [place_at $c $x $y $flip]
            set misses 0
        } else {
            incr misses
        }
    }
    fill_gap $y 0 $x $x1 {}
}

proc build_tapped {cells wide top} {
    # the widest cells first, then decap and tie: the neighbours a placer may
    # put beside a cell between two taps
    set byw [lsort -real -decreasing -index 1 [lmap c $cells {list $c [cell_width $c]}]]
    set neighbours [concat [lmap p [lrange $byw 0 3] {lindex $p 0}] $::spacers]
    set y 0.0
    set width 0.0
    foreach c $cells {
        if {$wide > 1} {set c [wide_cell $c $wide]; set ::top $top}
        set cw [cell_width $c]
        if {$cw > $::D - $::sw + 1e-6} {lappend ::faults "$c [format %.2f $cw] um wide, the tap rule fits [format %.2f [expr {$::D - $::sw}]]"}
        set end [expr {max($::D, [snap_site [expr {$cw + 2 * $::sw}]])}]
        foreach flip {R0 MY} {
            set x0 [snap_site [expr {($end + $::sw - $cw) / 2.0}]]
            load $top -silent
            place_at $::tap 0.0 $y R0
            pack_gap $y $::sw $x0 $neighbours R0
            set x [place_at $c $x0 $y $flip]
            pack_gap $y $x $end $neighbours MY
            place_at $::tap $end $y R0
            set width [expr {max($width, $end + $::sw)}]
            # an empty row between: no neighbour row's taps reach this one
            set y [expr {$y + 2 * $::h}]
        }
    }
    set ::note "[llength $cells] cells in both flips, each between taps [format %.2f $::D] um apart[expr {$wide > 1 ? ", each cell $wide copies wide" : ""}]"
    return [list $width 0.0 $y]
}

set cells $env(CELLS)
set out $env(OUTDIR)
addpath $env(CELLDIR)
addpath $env(TAPDIR)
# Magic makes an empty cell of a name it cannot find: every cell placed must be on disk
foreach c [concat $cells $tap $fills $spacers] {
    if {![file exists [file join $env(CELLDIR) $c.mag]] && ![file exists [file join $env(TAPDIR) $c.mag]]} {
        error "abut: no $c.mag in CELLDIR $env(CELLDIR) or TAPDIR $env(TAPDIR)"
    }
}
set top abut
# faults found while building, counted with the DRC errors; what was built
set faults {}
set note ""
load $top -silent
switch $env(MODE) {
    orient {set bbox [build_orient $cells [expr {$env(PART) - 1}] $env(PARTS)]}
    random {set bbox [build_random $cells $env(SEED)]}
    tapped {set bbox [build_tapped $cells [expr {[info exists env(WIDE)] ? $env(WIDE) : 1}] $top]}
    default {error "MODE: '$env(MODE)' is unknown (allowed: orient random tapped)"}
}
load $top -silent
lassign $bbox w y0 y1
property FIXED_BBOX "0um [lasso_um $y0] [lasso_um $w] [lasso_um $y1]"
write_array $top $out
lassign [count_drc $top] n why
report_result $env(NAME) drc_magic [list [expr {$n + [llength $faults]}] [concat $why $faults]] $note
quit -noprompt
