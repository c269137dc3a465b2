# The capacitors of an RC netlist, taken from the C-only netlist of the same
# extraction.  Magic's extresist (issue #550) adds each coupling capacitor
# to both nodes' capacitance to substrate, and ext2spice keeps the coupling
# capacitor as well where a subnode keeps the net's name: every net's
# capacitance to substrate in the RC netlist is the C-only value plus that
# net's whole coupling (lasso__inv_1: 3.01 fF in all against 1.86 fF).
# Where extresist kills a net's node instead (an unlabelled net of a kit
# cell), the coupling capacitors of that net are lost.  The C-only netlist
# holds Magic's own extraction, right in both; the RC netlist is right in
# how a net's capacitance to substrate spreads over the subnodes of its
# resistor network.  So each net keeps its share over its subnodes, scaled
# to the C-only total, and its coupling capacitors come from the C-only
# netlist on the node that bears the net's name (or, for a killed node, the
# subnode with the largest share).  Pure Tcl: sim/extract.tcl (inside
# Magic) and the checks (tclsh) source it.

namespace eval rccap {
    # Resistors below this many ohms are shorted (their nodes merged).  A
    # resistor of G siemens between a source and the rest bounds a supply
    # current's precision to about G x 2e-16 x VDD: the met1 rail's 0.06 and
    # 0.12 ohm segments made DLS currents of femtoamps noisy by several fA
    # (dls_buf_8 at ss: energy 3.5-6.6 fJ where the C-only netlist gives a
    # smooth 3.1-3.7 fJ; shorted, within 1.1% of it).  At 1.8 V a CMOS cell's
    # milliamps drop under a millivolt across them (inv_16's delays move
    # 0.3% at most).
    variable rmin 1.0
}

# A SPICE value with Magic's suffixes, in farads.
proc rccap::farads {s} {
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnum]?)F?$} $s -> x u]} {error "rccap: capacitance '$s'"}
    return [expr {$x * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $u]]}]
}

# A netlist's first subckt: {ports {...} nodes {...} caps {{a b F} ...} lines {...}},
# lines being every line but the capacitors, in order, with the place of the
# first capacitor marked by an empty element "@caps".
proc rccap::parse {text} {
    set ports {}
    set nodes {}
    set caps {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> p]} {
            set ports $p
            lappend nodes {*}$p
        } elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} {
            if {"@caps" ni $lines} {lappend lines @caps}
            lappend caps [list $a $b [farads $v]]
            continue
        } elseif {[regexp {^X\S*\s+(.*)$} $line -> rest]} {
            # device terminals up to the model name (sky130_fd_pr__...)
            foreach t $rest {
                if {[string match sky130_* $t]} break
                lappend nodes $t
            }
        } elseif {[regexp {^R\S*\s+(\S+)\s+(\S+)\s} $line -> a b]} {
            lappend nodes $a $b
        }
        lappend lines $line
    }
    foreach c $caps {lappend nodes {*}[lrange $c 0 1]}
    return [dict create ports $ports nodes [lsort -unique $nodes] caps $caps lines $lines]
}

# The net of the C-only netlist (one of nets) that node belongs to: the net
# itself, or a subnode NET.tK / NET.nK of extresist's network (ext2spice
# drops a generated name's trailing # there: a_27_47# -> a_27_47.t1).
proc rccap::net_of {node nets} {
    if {$node in $nets} {return $node}
    if {[regexp {^(.*)\.[tn][0-9]+$} $node -> base]} {
        foreach n [list $base $base#] {
            if {$n in $nets} {return $n}
        }
    }
    error "rccap: node $node belongs to no net of the C-only netlist"
}

# The substrate node of an RC netlist: the node every capacitor of a
# subnode of extresist's networks goes to (VNB in a row cell, VGND in the
# tap, whose substrate is tied); "" where no subnode has a capacitor.
proc rccap::substrate {parsed} {
    set subs {}
    foreach c [dict get $parsed caps] {
        lassign $c a b
        foreach {x y} [list $a $b $b $a] {
            if {[regexp {\.[tn][0-9]+$} $x] && $y ni $subs} {lappend subs $y}
        }
    }
    if {[llength $subs] > 1} {error "rccap: subnodes have capacitors to [join $subs {, }]; no single substrate node"}
    return [lindex $subs 0]
}

# Total capacitance per net of a netlist, farads, every capacitor counted
# at both ends but one between two nodes of the same net; nets as the
# C-only netlist names them.
proc rccap::totals {parsed nets} {
    set out [dict create]
    foreach n $nets {dict set out $n 0.0}
    foreach c [dict get $parsed caps] {
        lassign $c a b v
        set na [net_of $a $nets]
        set nb [net_of $b $nets]
        if {$na eq $nb} continue
        dict set out $na [expr {[dict get $out $na] + $v}]
        dict set out $nb [expr {[dict get $out $nb] + $v}]
    }
    return $out
}

# Nets of a C-only netlist: every node it names.
proc rccap::nets {parsed} {
    return [dict get $parsed nodes]
}

# The RC netlist's text with its capacitors rebuilt from the C-only one's
# (see the head of this file).
proc rccap::repair {rctext ctext} {
    set rc [parse $rctext]
    set cc [parse $ctext]
    set nets [nets $cc]
    set sub [substrate $rc]
    # each RC node's share of its net's capacitance to substrate
    set share [dict create]
    foreach c [dict get $rc caps] {
        lassign $c a b v
        if {$b eq $sub} {lassign [list $b $a] a b}
        if {$a ne $sub || [net_of $b $nets] eq $sub} continue
        dict incr share $b 0
        dict set share $b [expr {[dict get $share $b] + $v}]
    }
    # per net: its subnodes and shares, and the node its coupling lands on
    set members [dict create]
    foreach node [dict get $rc nodes] {
        dict lappend members [net_of $node $nets] $node
    }
    set anchor [dict create]
    dict for {net nodes} $members {
        if {$net in $nodes} {
            dict set anchor $net $net
            continue
        }
        set best ""
        set most -1.0
        foreach node [lsort $nodes] {
            set w [expr {[dict exists $share $node] ? [dict get $share $node] : 0.0}]
            if {$w > $most} {lassign [list $node $w] best most}
        }
        dict set anchor $net $best
    }
    set out {}
    foreach c [dict get $cc caps] {
        lassign $c a b v
        if {$a eq $sub} {lassign [list $b $a] a b}
        if {$b ne $sub} {
            foreach n [list $a $b] {
                if {![dict exists $anchor $n]} {error "rccap: net $n of the C-only netlist is not in the RC netlist"}
            }
            lappend out [list [dict get $anchor $a] [dict get $anchor $b] $v]
            continue
        }
        # capacitance to substrate: spread over the net's nodes by their share
        set nodes [dict get $members $a]
        set whole 0.0
        foreach node $nodes {
            if {[dict exists $share $node]} {set whole [expr {$whole + [dict get $share $node]}]}
        }
        if {$whole <= 0} {
            lappend out [list [dict get $anchor $a] $sub $v]
            continue
        }
        foreach node $nodes {
            if {[dict exists $share $node] && [dict get $share $node] > 0} {
                lappend out [list $node $sub [expr {$v * [dict get $share $node] / $whole}]]
            }
        }
    }
    set k -1
    set caplines [lmap c $out {format "C%d %s %s %.6gf" [incr k] {*}[lrange $c 0 1] [expr {[lindex $c 2] * 1e15}]}]
    set lines {}
    foreach line [dict get $rc lines] {
        if {$line eq "@caps"} {lappend lines {*}$caplines} else {lappend lines $line}
    }
    if {"@caps" ni [dict get $rc lines]} {
        # no capacitor before: before .ends
        set at [lsearch -regexp $lines {^\.ends}]
        set lines [linsert $lines $at {*}$caplines]
    }
    return [join $lines \n]
}

# The netlist's text with every resistor below rmin ohms shorted: its two
# nodes merged under one name (a port, else the net's own name, else the
# shortest, then first in order), and capacitors left between one node
# dropped.  Returns {text shorted}.
proc rccap::short {text rmin} {
    set p [parse $text]
    set ports [dict get $p ports]
    set parent [dict create]
    set n 0
    foreach line [dict get $p lines] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b r] || $r >= $rmin} continue
        set ra [root $parent $a]
        set rb [root $parent $b]
        incr n
        if {$ra eq $rb} continue
        set keep [lindex [lsort -command [list rccap::name_order $ports] [list $ra $rb]] 0]
        dict set parent [expr {$keep eq $ra ? $rb : $ra}] $keep
    }
    set out {}
    foreach line [dict get $p lines] {
        if {[regexp {^R\S*\s+\S+\s+\S+\s+(\S+)} $line -> r] && $r < $rmin} continue
        if {$line eq "@caps"} {
            set k -1
            foreach c [dict get $p caps] {
                lassign $c a b v
                set a [root $parent $a]
                set b [root $parent $b]
                if {$a ne $b} {lappend out [format "C%d %s %s %.6gf" [incr k] $a $b [expr {$v * 1e15}]]}
            }
            continue
        }
        if {[regexp {^[XR]} $line]} {
            set line [join [lmap w $line {root $parent $w}]]
        }
        lappend out $line
    }
    return [list [join $out \n] $n]
}

# The text with its capacitors in one order: each one's two nodes sorted,
# then the capacitors sorted and numbered from 1, where the first stood.
# Magic writes the same capacitors in another order (and with their nodes
# swapped) from one extraction to the next, and ngspice's rounding follows
# the element order, enough to move the fourth digit of a DLS delay.
proc rccap::canonical {text} {
    set caps {}
    set out {}
    set at -1
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b val]} {
            if {$at < 0} {set at [llength $out]}
            lappend caps [list {*}[lsort [list $a $b]] $val]
            continue
        }
        lappend out $line
    }
    set k 0
    set sorted [lmap c [lsort $caps] {format "C%d %s %s %s" [incr k] {*}$c}]
    if {$at >= 0} {set out [linsert $out $at {*}$sorted]}
    return [join $out \n]
}

proc rccap::root {parent x} {
    while {[dict exists $parent $x]} {set x [dict get $parent $x]}
    return $x
}

# Which name a merged node keeps: a port, then a name without a subnode
# suffix, then the shorter, then the first in order.
proc rccap::name_order {ports a b} {
    set ka {}
    set kb {}
    foreach x [list $a $b] k {ka kb} {
        lappend $k [expr {$x ni $ports}] [regexp {\.[tn][0-9]+$} $x] [string length $x]
    }
    foreach x $ka y $kb {
        if {$x != $y} {return [expr {$x < $y ? -1 : 1}]}
    }
    return [string compare $a $b]
}
