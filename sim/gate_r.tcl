# Gate resistance: the effective resistance from a gate net's source to each
# transistor gate on it, from an RC netlist sim/extract.tcl writes (extresist
# sub-nodes NET.nK, device terminals NET.tK).  The net's resistors are solved
# as a DC network, capacitors open: the source is the pin node for a port, and
# for an inner net (X of a buffer) the drain and source terminals on it, tied.
#   tclsh sim/gate_r.tcl report NETLIST...    one line per gate net of each cell:
#                                             CELL NET mean max n (ohm, n gates)
#   tclsh sim/gate_r.tcl compare OURS KIT OUT.dat   each input pin and the inner
#       gate net (X of a buffer) of ours beside the kit twin's, mean and max
#   tclsh sim/gate_r.tcl judge DAT            RESULT PASS|FAIL CELL gate_r: every
#       net of the comparison measured in both cells

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval gate_r {
    variable rails {VPWR VGND VPB VNB}
}

# The net a node belongs to: extresist names sub-nodes NET.nK and terminals NET.tK.
proc gate_r::net_of {node} {
    if {[regexp {^(.+)\.[nt]\d+$} $node -> net]} {return $net}
    return $node
}

# The first subcircuit of a netlist: {name ports devices resistors}; a device
# is {d g s b}, a resistor {a b ohm}.  Lines continued with "+" are joined.
proc gate_r::parse {path} {
    set text [regsub -all {\n\+} [lasso::read_file $path] " "]
    set name ""
    set devices {}
    set res {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -regexp -- [string tolower [lindex $w 0]] {
            {^\.subckt$} {
                if {$name ne ""} break
                set name [lindex $w 1]
                set ports [lrange $w 2 end]
            }
            {^\.ends$} {break}
            {^x} {lappend devices [lrange $w 1 4]}
            {^r} {
                lassign [lrange $w 1 3] a b ohm
                if {![string is double -strict $ohm]} {error "gate_r: $path: resistor '$line' has no plain value"}
                lappend res [list $a $b $ohm]
            }
        }
    }
    if {$name eq ""} {error "gate_r: no .subckt in $path"}
    if {![llength $devices]} {error "gate_r: $name in $path has no devices"}
    return [list $name $ports $devices $res]
}

# Gate nets of a parsed cell: net -> {gates {node...} source {node...}}.
proc gate_r::gate_nets {cell} {
    variable rails
    lassign $cell name ports devices res
    set nets [dict create]
    foreach dev $devices {
        set net [net_of [lindex $dev 1]]
        if {$net in $rails} continue
        dict update nets $net n {dict lappend n gates [lindex $dev 1]}
    }
    dict for {net n} $nets {
        if {$net in $ports} {
            dict set nets $net source [list $net]
            continue
        }
        set src {}
        foreach dev $devices {
            foreach node [list [lindex $dev 0] [lindex $dev 2]] {
                if {[net_of $node] eq $net} {lappend src $node}
            }
        }
        if {![llength $src]} {error "gate_r: $name: inner net $net drives gates but no device drives it"}
        dict set nets $net source [lsort -unique $src]
    }
    return $nets
}

# Effective resistance from the source nodes (tied) to each gate node: the
# network's conductance matrix, the source grounded, solved for a unit current
# into each gate (Gauss-Jordan, one column per gate).
proc gate_r::solve {name res net source gates} {
    # the net's resistors only; its source nodes become one node, "" (ground)
    set nodes [dict create]
    set edges {}
    foreach r $res {
        lassign $r a b ohm
        if {[net_of $a] ne $net} continue
        if {[net_of $b] ne $net} {error "gate_r: $name: resistor $a $b joins two nets"}
        if {$a in $source} {set a ""}
        if {$b in $source} {set b ""}
        if {$a eq $b} continue
        if {$ohm <= 0} {error "gate_r: $name: resistor $a $b of $ohm ohm"}
        lappend edges [list $a $b [expr {1.0 / $ohm}]]
        foreach n [list $a $b] {if {$n ne "" && ![dict exists $nodes $n]} {dict set nodes $n [dict size $nodes]}}
    }
    reachable $name $edges $gates $source
    set m [dict size $nodes]
    set gcols [lmap g [lsort -unique $gates] {if {$g in $source} continue; set g}]
    # rows: conductance matrix | one unit column per gate node
    set k [llength $gcols]
    set row0 [lrepeat [expr {$m + $k}] 0.0]
    set a [lrepeat $m $row0]
    foreach e $edges {
        lassign $e p q g
        foreach {u v} [list $p $q $q $p] {
            if {$u eq ""} continue
            set i [dict get $nodes $u]
            lset a $i $i [expr {[lindex $a $i $i] + $g}]
            if {$v ne ""} {
                set j [dict get $nodes $v]
                lset a $i $j [expr {[lindex $a $i $j] - $g}]
            }
        }
    }
    set c 0
    foreach g $gcols {
        lset a [dict get $nodes $g] [expr {$m + $c}] 1.0
        incr c
    }
    set a [gauss_jordan $name $a $m]
    set out [dict create]
    foreach g $source {dict set out $g 0.0}
    set c 0
    foreach g $gcols {
        set i [dict get $nodes $g]
        dict set out $g [lindex $a $i [expr {$m + $c}]]
        incr c
    }
    return [lmap g $gates {dict get $out $g}]
}

# Every gate node must reach the source through the resistors.
proc gate_r::reachable {name edges gates source} {
    set adj [dict create]
    foreach e $edges {
        lassign $e p q
        dict lappend adj $p $q
        dict lappend adj $q $p
    }
    set seen [dict create "" 1]
    set todo [list ""]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {![dict exists $adj $n]} continue
        foreach q [dict get $adj $n] {
            if {![dict exists $seen $q]} {
                dict set seen $q 1
                lappend todo $q
            }
        }
    }
    foreach g $gates {
        if {$g ni $source && ![dict exists $seen $g]} {
            error "gate_r: $name: gate node $g is not connected to [join $source {, }]"
        }
    }
}

# Gauss-Jordan elimination with partial pivoting on an m x (m+k) matrix; the
# right-hand columns come back solved.
proc gate_r::gauss_jordan {name a m} {
    for {set c 0} {$c < $m} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $m} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} {set p $r}
        }
        if {abs([lindex $a $p $c]) < 1e-15} {error "gate_r: $name: the network is singular (a node floats)"}
        if {$p != $c} {
            set t [lindex $a $p]
            lset a $p [lindex $a $c]
            lset a $c $t
        }
        set prow [lindex $a $c]
        set piv [lindex $prow $c]
        set prow [lmap v $prow {expr {$v / $piv}}]
        lset a $c $prow
        for {set r 0} {$r < $m} {incr r} {
            if {$r == $c} continue
            set f [lindex $a $r $c]
            if {$f == 0} continue
            lset a $r [lmap v [lindex $a $r] pv $prow {expr {$v - $f * $pv}}]
        }
    }
    return $a
}

# {net {mean max n}} for every gate net of a netlist.
proc gate_r::measure {path} {
    set cell [parse $path]
    lassign $cell name ports devices res
    set out [dict create]
    dict for {net n} [gate_nets $cell] {
        set rs [solve $name $res $net [dict get $n source] [dict get $n gates]]
        set sum 0.0
        foreach r $rs {set sum [expr {$sum + $r}]}
        dict set out $net [list [expr {$sum / [llength $rs]}] [tcl::mathfunc::max {*}$rs] [llength $rs]]
    }
    return [list $name $ports $out]
}

proc gate_r::kohm {stat} {
    lassign $stat mean max
    return [format "%.3f/%.3f" [expr {$mean / 1000.0}] [expr {$max / 1000.0}]]
}

# The nets judged: the input pins (ports that gate devices), matched in the
# kit by name, and the inner gate net (X of a buffer) against the kit's one
# inner gate net.  Returns {ours kit} pairs.
proc gate_r::judged {ours kit} {
    lassign $ours oname oports onets
    lassign $kit kname kports knets
    set pairs [lmap n [dict keys $onets] {if {$n ni $oports} continue; list $n $n}]
    if {![llength $pairs]} {error "gate_r: $oname has no input pin on a gate"}
    set oin [lmap n [dict keys $onets] {if {$n in $oports} continue; set n}]
    set kin [lmap n [dict keys $knets] {if {$n in $kports} continue; set n}]
    if {[llength $oin] != [llength $kin] || [llength $oin] > 1} {
        error "gate_r: inner gate nets $oname [list $oin], $kname [list $kin]: not one to one"
    }
    if {[llength $oin]} {lappend pairs [list [lindex $oin 0] [lindex $kin 0]]}
    return $pairs
}

# Each judged net of ours beside the kit's, mean and max (ohm), into a dict
# file: sim/figures.tcl lists every ratio above 1.00 among the figures not
# yet met.
proc gate_r::compare {ourpath kitpath datpath} {
    set ours [measure $ourpath]
    set kit [measure $kitpath]
    set nets {}
    foreach pair [judged $ours $kit] {
        lassign $pair on kn
        if {![dict exists [lindex $kit 2] $kn]} {error "gate_r: [lindex $kit 0] has no gate net $kn"}
        dict set nets $on [dict create kitnet $kn ours [lrange [dict get [lindex $ours 2] $on] 0 1] \
                                        kit [lrange [dict get [lindex $kit 2] $kn] 0 1]]
    }
    lasso::write_file $datpath "[dict create ours [lindex $ours 0] kit [lindex $kit 0] nets $nets]\n"
}

# PASS when every gate net of the comparison has both cells' resistances.
proc gate_r::judge {datpath} {
    set d [string trim [lasso::read_file $datpath]]
    set parts {}
    set ok [expr {[dict size [dict get $d nets]] > 0}]
    dict for {net r} [dict get $d nets] {
        set text {}
        foreach side {ours kit} {
            set v [dict get $r $side]
            set good [expr {[llength $v] == 2}]
            foreach x $v {if {![string is double -strict $x] || $x <= 0} {set good 0}}
            if {!$good} {set ok 0}
            lappend text [expr {$good ? [kohm $v] : "not measured"}]
        }
        set kname [expr {[dict get $r kitnet] eq $net ? "" : " ([dict get $r kitnet])"}]
        lappend parts "$net mean/max [lindex $text 0] vs kit$kname [lindex $text 1] kohm"
    }
    puts "RESULT [expr {$ok ? "PASS" : "FAIL"}] [dict get $d ours] gate_r [join $parts {; }] (kit [dict get $d kit])"
}

proc gate_r::report {paths} {
    foreach path $paths {
        lassign [measure $path] name ports nets
        dict for {net stat} $nets {
            lassign $stat mean max n
            puts [format "%s %s %.1f %.1f %d" $name $net $mean $max $n]
        }
    }
}

# run as a script (not sourced)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch [lindex $argv 0] {
        report {gate_r::report [lrange $argv 1 end]}
        compare {gate_r::compare {*}[lrange $argv 1 end]}
        judge {gate_r::judge {*}[lrange $argv 1 end]}
        default {
            puts stderr "usage: tclsh sim/gate_r.tcl report NETLIST... | compare OURS KIT OUT.dat | judge DAT"
            exit 2
        }
    }
}
