# Abutment array: every cell beside every other, in three rows that share
# rails (a row flipped about x below and above the middle one), with taps
# wherever the distance from the last tap would break the latch-up reach.
# Env: CELLDIR, CELLS (names), OUTDIR.  Writes $OUTDIR/abut.{mag,gds};
# prints the Magic full-DRC RESULT line.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Sequence in which every unordered pair of cells is adjacent at least once:
# an Eulerian circuit of the complete graph (Hierholzer), with a repeated
# cell added where a vertex has odd degree.
proc pair_sequence {cells} {
    set n [llength $cells]
    set adj [dict create]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            dict lappend adj $i $j
            dict lappend adj $j $i
        }
        # even degree everywhere: an odd complete graph is, else add a self-pair
        if {$n % 2 == 0} {dict lappend adj $i $i}
    }
    set used [dict create]
    set stack {0}
    set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set next ""
        foreach u [expr {[dict exists $adj $v] ? [dict get $adj $v] : {}}] {
            set e [list [expr {min($u, $v)}] [expr {max($u, $v)}]]
            set k [expr {[dict exists $used $e] ? [dict get $used $e] : 0}]
            set cap [expr {$u == $v ? 2 : 1}]
            if {$k < $cap} {set next $u; dict set used $e [expr {$k + ($u == $v ? 2 : 1)}]; break}
        }
        if {$next eq ""} {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        } else {
            lappend stack $next
        }
    }
    return [lmap i $path {lindex $cells $i}]
}

set cells $env(CELLS)
set out $env(OUTDIR)
addpath $env(CELLDIR)
set top abut
load $top -silent
set seq [pair_sequence $cells]
# taps at most tap_every um apart (or around a wider cell) keep all diffusion
# within the LU.2/LU.3 reach of a tap
set tap_every [lasso::t tap_every]
set h [lasso::t cell_h]
# rows: {y orientation rotation}; rotating the sequence varies the cells
# that face each other across the shared rails
set rows [list [list -$h MX 0] [list 0 N [expr {[llength $seq] / 3}]] [list $h MX [expr {2 * [llength $seq] / 3}]]]
set width 0
foreach row $rows {
    lassign $row y orient rot
    set rseq [concat [lrange $seq $rot end] [lrange $seq 1 $rot]]
    set x [place_at lasso__tap_1 0.0 $y $orient]
    set since 0.0
    foreach c $rseq {
        # a tap before any cell that would take the run past tap_every
        if {$since > 0 && $since + [cell_width $c] > $tap_every} {
            set x [place_at lasso__tap_1 $x $y $orient]
            set since 0.0
        }
        set x0 $x
        set x [place_at $c $x $y $orient]
        set since [expr {$since + $x - $x0}]
    }
    set x [place_at lasso__tap_1 $x $y $orient]
    set width [expr {max($width, $x)}]
}
puts "abut: [llength $seq] cells per row, [format %.2f $width] um wide"
property FIXED_BBOX "0um [lasso_um -$h] [lasso_um $width] [lasso_um [expr {2 * $h}]]"
write_views $top $out
report_result abut drc_magic [count_drc $top]
quit -noprompt
