# Clock buffers against the kit: insertion delay, rise/fall skew and output
# transitions of our clock buffers beside sky130_fd_sc_hd__clkbuf_N and
# __clkinv_N and __inv_N of matching drive, all in the same bench.
#   tclsh sim/clkcmp.tcl run FRAME CORNER OUTDIR  -> OUTDIR/clkcmp.dat and its RESULT line
#   tclsh sim/clkcmp.tcl judge DAT                -> the RESULT line of a finished run
#   tclsh sim/clkcmp.tcl report OUT.md DAT...     -> the committed report
#   tclsh sim/clkcmp.tcl batches                  -> FRAME_CORNER of every run
#   tclsh sim/clkcmp.tcl ours                     -> our cells compared (extractions needed)
# Env: EXTDIR (our extracted netlists, RC, for the cell under test), LOADDIR
# (C-only netlists for its fanout copies; default EXTDIR/c), PDK_ROOT.
# FRAME is a family of tables/families.tcl, used only as the electrical frame
# (supply, hold, solver options): dls = 0.40 V, cmos = 1.80 V.  Every cell of
# the frame's list runs at that supply, ours and the kit's alike.
# One ngspice process and one transient per frame and corner: every cell sits
# in one deck twice, once at fanout 4 and once on the clock-tree load, all on
# one ideal input, so nothing is left to loop over.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval clk {
    variable kit sky130_fd_sc_hd
    # cells compared per frame: ours, then the kit's of matching drive
    variable cells {
        dls  {lasso__dls_clkbuf_2 lasso__dls_clkbuf_4 lasso__dls_clkbuf_8 lasso__clkbuf_4 lasso__clkbuf_16
              clkbuf_2 clkbuf_4 clkbuf_8 clkbuf_16 clkinv_2 clkinv_4 clkinv_8 clkinv_16
              inv_2 inv_4 inv_8 inv_16}
        cmos {lasso__clkbuf_4 lasso__clkbuf_16 clkbuf_4 clkbuf_16 clkinv_4 clkinv_16 inv_4 inv_16}
    }
    # input edge, 0-100% ramp time (s): the scale of the kit's own edges at
    # the supply.  At 0.40 V that is a near step for a DLS cell (its edges
    # take milliseconds); a ramp of that scale would leave the kit's edges,
    # which then fall inside it, to the maximum time step.
    variable ramp {dls 10e-6 cmos 100e-12}
    # clock-tree load: the clock pins of this many kit flip-flops plus a
    # minimum-width met1 wire of this length (um)
    variable sinks 16
    variable sink_cell sky130_fd_sc_hd__dfxtp_1
    variable wire_um 100
    variable unit {dls {us 1e-6} cmos {ps 1e-12}}
}

# Capacitance (F) of pin PIN of kit cell CELL in the tt 1.80 V Liberty.
proc clk::pin_cap {cell pin} {
    set text [lasso::read_file [sim::kit_path lib]]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"(\w+)"} $text -> n u]} {
        error "clkcmp: no capacitive_load_unit in [sim::kit_path lib]"
    }
    set scale [expr {$n * [dict get {ff 1e-15 pf 1e-12} [string tolower $u]]}]
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} {error "clkcmp: no cell $cell in [sim::kit_path lib]"}
    set at [string first "pin (\"$pin\")" $text $at]
    if {$at < 0 || ![regexp -start $at {capacitance\s*:\s*([0-9.eE+-]+)\s*;} $text -> c]} {
        error "clkcmp: no capacitance of $cell/$pin in [sim::kit_path lib]"
    }
    return [expr {$c * $scale}]
}

# Capacitance per um (F) of a minimum-width met1 wire, area plus both edges,
# from the kit's nominal tech LEF (pF/um^2 and pF/um).
proc clk::met1_cap_per_um {} {
    set text [lasso::read_file [sim::kit_path tlef]]
    if {![regexp {LAYER met1\s(.*?)END met1} $text -> body] ||
        ![regexp {\sWIDTH\s+([0-9.]+)\s*;} $body -> w] ||
        ![regexp {CPERSQDIST\s+([0-9.eE+-]+)} $body -> ca] ||
        ![regexp {EDGECAPACITANCE\s+([0-9.eE+-]+)} $body -> ce]} {
        error "clkcmp: met1 width or capacitance not found in [sim::kit_path tlef]"
    }
    return [expr {($w * $ca + 2 * $ce) * 1e-12}]
}

proc clk::tree_load {} {
    variable sinks
    variable sink_cell
    variable wire_um
    set cpin [pin_cap $sink_cell CLK]
    set cw [met1_cap_per_um]
    return [dict create c [expr {$sinks * $cpin + $wire_um * $cw}] cpin $cpin cwire_um $cw]
}

proc clk::ours {name} {return [string match lasso__* $name]}

# Full name, netlist, subckt, input and output pin, and whether it inverts.
proc clk::cell_info {name outdir} {
    global env
    variable kit
    if {[ours $name]} {
        set cell [sim::cell $name]
        set ext [file normalize $env(EXTDIR)]
        set ldir [expr {[info exists env(LOADDIR)] ? $env(LOADDIR) : [file join $ext c]}]
        set in [lindex [lasso::pins_of $cell input] 0]
        set out [lindex [lasso::pins_of $cell output] 0]
        set inv [expr {[dict get $cell spec function] ne [list $out $in]}]
        return [dict create full $name net [file join $ext $name.spice] sub $name named "" \
            lnet [sim::renamed_copy [file join $ldir $name.spice] load_$name $outdir] lsub load_$name \
            in $in out $out inv $inv]
    }
    set full ${kit}__$name
    set lib [sim::kit_path spice]
    set inv [string match *inv* $name]
    return [dict create full $full net $lib sub $full named $full lnet $lib lsub $full \
        in A out [expr {$inv ? "Y" : "X"}] inv $inv]
}

# The deck of a frame and corner.  Input low for a hold, high for a hold, low
# for a hold; each DUT's rise and fall delay (output edges, 50% to 50% from the
# input), 20-80% transitions, and the output at the end of each hold.
proc clk::deck {frame corner outdir} {
    variable cells
    variable ramp
    set fam [lasso::family_spec $frame]
    set v [dict get $fam vdd]
    set hold [dict get $fam hold $corner]
    set load [tree_load]
    set lines [sim::header "lasso clock buffers against the kit: $frame frame, $corner" $corner $fam]
    set incs {}
    set infos {}
    foreach name [dict get $cells $frame] {
        set i [cell_info $name $outdir]
        dict set infos $name $i
        foreach f [list [dict get $i net] [dict get $i lnet]] {
            if {$f ni $incs} {lappend incs $f}
        }
    }
    foreach f $incs {lappend lines ".include \"$f\""}
    lappend lines ".param vdd=$v sr=[dict get $ramp $frame] ctree=[sim::num [dict get $load c]]" "Vdd vdd 0 {vdd}" \
        "Vin in 0 pwl(0 0 [sim::num $hold] 0 {[sim::num $hold]+sr} {vdd} [sim::num [expr {2 * $hold}]] {vdd} {[sim::num [expr {2 * $hold}]]+sr} 0)"
    set k 0
    dict for {name i} $infos {
        incr k
        set in [dict get $i in]
        set out [dict get $i out]
        foreach ld {fo4 tree} {
            set o o${k}_$ld
            set map [dict merge [sim::rails vdd 0] [dict create $in in $out $o]]
            lappend lines [sim::inst ${k}_$ld [dict get $i net] [dict get $i sub] $map [dict get $i named]]
        }
        # fanout of four: copies of the cell, their outputs open
        for {set j 1} {$j <= 4} {incr j} {
            set map [dict merge [sim::rails vdd 0] [dict create $in o${k}_fo4 $out l${k}_$j]]
            lappend lines [sim::inst ${k}_l$j [dict get $i lnet] [dict get $i lsub] $map [dict get $i named]]
        }
        lappend lines "C${k}_tree o${k}_tree 0 {ctree}"
    }
    set half [sim::num [expr {$v / 2}]]
    set lo [sim::num [expr {$v * 0.2}]]
    set hi [sim::num [expr {$v * 0.8}]]
    set t1 [sim::num $hold]
    set t2 [sim::num [expr {2 * $hold}]]
    # maximum step: DLS edges (milliseconds) come out within 1.5% of a step
    # of hold/1000, at 60% of its run time; the kit's fast edges follow the
    # input's breakpoints and do not depend on it
    set step [sim::num [expr {$hold / 600}]]
    lappend lines ".control" "set noaskquit" "tran $step [sim::num [expr {3 * $hold}]] 0 $step"
    set k 0
    dict for {name i} $infos {
        incr k
        # the output rises on the input's rising edge unless the cell inverts
        lassign [expr {[dict get $i inv] ? [list $t2 $t1 fall rise] : [list $t1 $t2 rise fall]}] tr tf inr inf
        foreach ld {fo4 tree} {
            set o v(o${k}_$ld)
            set id ${k}_$ld
            set probes [list "cell=[dict get $i full]" "load=$ld" "inv=[dict get $i inv]"]
            foreach {dir t e} [list rise $tr $inr fall $tf $inf] {
                set from [expr {$dir eq "rise" ? $lo : $hi}]
                set to [expr {$dir eq "rise" ? $hi : $lo}]
                lappend lines \
                    "meas tran d${dir}_$id trig v(in) val=$half td=$t $e=1 targ $o val=$half td=$t $dir=1" \
                    "meas tran t${dir}_$id trig $o val=$from td=$t $dir=1 targ $o val=$to td=$t $dir=1"
                lappend probes "d$dir=\$&d${dir}_$id" "t$dir=\$&t${dir}_$id"
            }
            foreach {h at} [list 0 [expr {$hold * 0.99}] 1 [expr {$hold * 1.99}] 2 [expr {$hold * 2.99}]] {
                lappend lines "meas tran v${h}_$id find $o at=[sim::num $at]"
                lappend probes "v$h=\$&v${h}_$id"
            }
            lappend lines "echo DATA clk [join $probes]"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [list "[join $lines \n]\n" $load $infos]
}

# Judge a finished run: every row has both delays and both output
# transitions, positive, and the output sits at the rails at the end of every
# hold (VOH/VOL of the frame); every cell and load gave a row.
proc clk::judge {dat} {
    set frame [dict get $dat frame]
    set corner [dict get $dat corner]
    set fam [lasso::family_spec $frame]
    set v [dict get $dat vdd]
    set rows [dict get $dat rows]
    set bad {}
    foreach r $rows {
        set what "[dict get $r cell] [dict get $r load]"
        foreach key {drise dfall trise tfall} {
            set x [sim::val $r $key]
            if {$x eq "" || $x <= 0} {lappend bad "$what: $key [expr {$x eq "" ? "not measured" : $x}]"}
        }
        foreach h {0 1 2} want [expr {[dict get $r inv] ? {1 0 1} : {0 1 0}}] {
            set x [sim::val $r v$h]
            if {![sim::level_ok $x $want $v $fam]} {lappend bad "$what: output [sim::fmt_v $x] at the end of hold $h, want $want"}
        }
    }
    set want [expr {2 * [llength [dict get $clk::cells $frame]]}]
    if {[llength $rows] != $want} {lappend bad "[llength $rows] rows of $want"}
    return [sim::result [expr {![llength $bad]}] clkcmp clkcmp_${frame}_$corner \
        [expr {[llength $bad] ? [join $bad {; }] : "[llength $rows] rows (cells x loads) at $v V with both delays, both transitions and full-swing levels"}]]
}

proc clk::run {frame corner outdir} {
    file mkdir $outdir
    set outdir [file normalize $outdir]
    if {![dict exists $clk::cells $frame]} {error "clkcmp: frame '$frame' is not one of [dict keys $clk::cells]"}
    if {$corner ni [dict get [lasso::family_spec $frame] corners]} {
        error "clkcmp: corner '$corner' is not one of [dict get [lasso::family_spec $frame] corners]"
    }
    lassign [deck $frame $corner $outdir] text load infos
    lasso::write_file [file join $outdir .spiceinit] [sim::spiceinit]
    set tag clkcmp.${frame}_$corner
    set here [pwd]
    cd $outdir
    lasso::write_file $tag.sp $text
    puts stderr "clkcmp: $frame $corner: [dict size $infos] cells x 2 loads, ngspice $tag.sp"
    set t0 [clock seconds]
    set rows [sim::run_deck $tag.sp $tag.log]
    cd $here
    set dat [dict create frame $frame corner $corner vdd [dict get [lasso::family_spec $frame] vdd] \
        ramp [dict get $clk::ramp $frame] load $load \
        seconds [expr {[clock seconds] - $t0}] rows [lmap r $rows {dict remove $r kind}]]
    lasso::write_file [file join $outdir clkcmp.dat] "$dat\n"
    puts [judge $dat]
}

# Report ---------------------------------------------------------------------------
proc clk::fmt_ramp {sr} {
    foreach {u s} {ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12} {
        if {$sr >= $s * 0.999} {return "[format %g [expr {$sr / $s}]] $u"}
    }
    return "$sr s"
}

# insertion, skew, rise/fall, transitions of one row, in the unit's scale
proc clk::figures {r s} {
    set a [sim::val $r drise]
    set b [sim::val $r dfall]
    if {$a eq "" || $b eq ""} {
        set out {n/a n/a n/a}
    } else {
        set out [list [sim::fmt [expr {($a + $b) / 2}] $s] [sim::fmt [expr {$a - $b}] $s] \
            [expr {$a > 0 && $b > 0 ? [format %.2f [expr {$a / $b}]] : "n/a"}]]
    }
    return [concat $out [sim::fmt [sim::val $r trise] $s] [sim::fmt [sim::val $r tfall] $s]]
}

proc clk::report {out dats} {
    variable unit
    set dats [lmap f $dats {string trim [lasso::read_file $f]}]
    set load [dict get [lindex $dats 0] load]
    set ramps {}
    dict for {frame r} $clk::ramp {
        lappend ramps "[fmt_ramp $r] at [format %.2f [dict get [lasso::family_spec $frame] vdd]] V"
    }
    set L [list "# Clock buffers against the kit" "" \
        "Regenerated by `make clkcmp` (sim/clkcmp.tcl) from the ngspice runs under build/clkcmp; nothing is typed in." \
        "" "## Method" "" \
        "Ours: Magic-extracted netlists (the cell with RC, its fanout copies C-only, as in the family benches)." \
        "Kit: `sky130_fd_sc_hd__clkbuf_N`, `__clkinv_N` and `__inv_N` of the same N, from the kit's own netlist" \
        "`\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, included at run time." \
        "Its devices read `w=420000u l=150000u`, which ngspice takes as 0.42 and 0.15: the same micron" \
        "numbers our extraction writes (`w=0.42 l=0.15`) and the combined model library" \
        "(`sky130.lib.spice`, with sim::spiceinit's ngbehavior=hsa) expects, so both netlists go in" \
        "unchanged, without `.option scale`.  The kit's netlist is pre-layout: no junction areas" \
        "(ad/as/pd/ps) and no wiring capacitance, which ours carry; its larger drives are exact" \
        "multiples of the smaller, so at fanout 4 they give identical figures." \
        "" \
        "One bench for every cell of a run: an ideal PWL input, low, high, low, each held for the" \
        "frame's settle time (tables/families.tcl), edges ramped 0-100% in [join $ramps {, }]: the scale of" \
        "the kit's own edges at each supply.  For a DLS cell, whose edges take milliseconds, 10 us is" \
        "close to a step; reports/dls.md gives its delays behind a DLS inverter." \
        "Loads: **fo4**, four copies of the cell itself on its output (kit copies for the kit's cells);" \
        "**tree**, a capacitor of [format %.1f [expr {[dict get $load c] * 1e15}]] fF: [set clk::sinks] clock pins of `[set clk::sink_cell]`" \
        "([format %.2f [expr {[dict get $load cpin] * 1e15}]] fF each, the kit's tt_025C_1v80 Liberty) and [set clk::wire_um] um of minimum-width met1" \
        "([format %.4f [expr {[dict get $load cwire_um] * 1e15}]] fF/um, the kit's nominal tech LEF), a leaf net of a clock tree: one" \
        "buffer driving a cluster of flip-flops.  The same capacitor at both supplies (the Liberty pin" \
        "capacitance is a 1.80 V figure)." \
        "Supply, solver options and settle time from the DLS frame at 0.40 V and the CMOS frame at 1.80 V; 25 C." \
        "" \
        "insertion: mean of the rise and fall delays, each from the input's 50% to the output's 50% for" \
        "the output's rising and falling edge.  skew: rise delay - fall delay; r/f: their ratio." \
        "tr r / tr f: the output's 20-80% rise and fall.  An inverter is one stage; a tree uses them in" \
        "pairs, where the pair's rise/fall skew cancels."]
    foreach d $dats {
        lassign [dict get $unit [dict get $d frame]] u s
        lappend L "" "## [format %.2f [dict get $d vdd]] V, [dict get $d corner] (times in $u)" "" \
            "| cell | fo4 insertion | fo4 skew | fo4 r/f | fo4 tr r | fo4 tr f | tree insertion | tree skew | tree r/f | tree tr r | tree tr f |" \
            "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
        set rows [dict get $d rows]
        foreach r $rows {
            if {[dict get $r load] ne "fo4"} continue
            set t {}
            foreach q $rows {
                if {[dict get $q load] eq "tree" && [dict get $q cell] eq [dict get $r cell]} {set t $q}
            }
            lappend L "| [dict get $r cell] | [join [figures $r $s] { | }] | [join [figures $t $s] { | }] |"
        }
    }
    lasso::write_file $out "[join $L \n]\n"
}

# Main -----------------------------------------------------------------------------
set usage "usage: tclsh sim/clkcmp.tcl run FRAME CORNER OUTDIR | judge DAT | report OUT.md DAT... | batches | ours"
switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] != 4} {error $usage}
        clk::run {*}[lrange $argv 1 end]
    }
    judge {
        if {[llength $argv] != 2} {error $usage}
        puts [clk::judge [string trim [lasso::read_file [lindex $argv 1]]]]
    }
    report {
        if {[llength $argv] < 3} {error $usage}
        clk::report [lindex $argv 1] [lrange $argv 2 end]
    }
    ours {
        dict for {frame names} $clk::cells {foreach n $names {if {[clk::ours $n]} {puts $n}}}
    }
    batches {
        dict for {frame -} $clk::cells {
            foreach c [dict get [lasso::family_spec $frame] corners] {puts ${frame}_$c}
        }
    }
    default {error $usage}
}
