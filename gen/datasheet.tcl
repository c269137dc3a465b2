# One-page datasheet of a cell, from its table row, the committed Liberty
# files and the bench results, and the page's transfer curve:
#   tclsh gen/datasheet.tcl page NAME OUT.md LIBDIR SIMDIR IMGDIR [CELLDIR]
#   tclsh gen/datasheet.tcl vtc NAME RAMP.data OUT.svg [CELLDIR]
# NAME: a library cell, or a variant whose CDL is in CELLDIR (make cell).
# LIBDIR: the Liberty files, every corner found there (tt first); SIMDIR:
# the bench .dat files (build/sim) and the skew results (*.skew_CORNER.dat); IMGDIR:
# the page's figures, linked by a path relative to OUT.md: NAME.svg, the
# layout (gen/layout_svg.py), and for logic cells NAME.vtc.svg, the transfer
# curve that `vtc` draws from the tt ramp bench (NAME.FAMILY_tt.ramp.data).
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {tech/template.tcl gen/files.tcl gen/tables.tcl gen/libparse.tcl} {source [file join $root $f]}
lasso::load_tables [file join $root tables]

namespace eval ds {}

# The corners LIBDIR holds for a family, tt before ss before ff, cold to hot.
proc ds::corners {libdir family} {
    set v [string map {. v} [format %.2f [dict get [lasso::family_spec $family] vdd]]]
    set prefix [expr {$family eq "dls" ? "lasso_dls" : "lasso"}]
    set out {}
    foreach p {tt ss ff} {
        foreach path [lsort [glob -nocomplain -directory $libdir ${prefix}__${p}_*_$v.lib]] {
            regexp "__(${p}_\[^_\]+)_$v.lib\$" $path -> tag
            lappend out $tag
        }
    }
    if {![llength $out]} {error "datasheet: no $family Liberty in $libdir"}
    return $out
}

# Library file of a family at a corner, named as the kit names its own.
proc ds::lib_path {libdir family corner} {
    set v [string map {. v} [format %.2f [dict get [lasso::family_spec $family] vdd]]]
    set prefix [expr {$family eq "dls" ? "lasso_dls" : "lasso"}]
    return [file join $libdir ${prefix}__${corner}_$v.lib]
}

proc ds::lib_cell {libdir family corner name} {
    set lib [liberty::parse [lasso::read_file [lib_path $libdir $family $corner]]]
    return [list $lib [liberty::child $lib cell $name]]
}

# Path of folder $to relative to folder $from (both absolute).
proc ds::relpath {from to} {
    set a [file split $from]
    set b [file split $to]
    set n 0
    while {$n < min([llength $a], [llength $b]) && [lindex $a $n] eq [lindex $b $n]} {incr n}
    set parts [concat [lrepeat [expr {[llength $a] - $n}] ..] [lrange $b $n end]]
    return [expr {[llength $parts] ? [file join {*}$parts] : "."}]
}

proc ds::row {cells} {
    return "| [join $cells { | }] |"
}

proc ds::g {x} {
    return [format %.3g $x]
}

# Families a cell is characterized in: its own, or both for support cells.
proc ds::families_of {cell} {
    set fam [dict get $cell spec family]
    return [expr {$fam eq "support" ? [dict keys $lasso::families] : [list $fam]}]
}

proc ds::pins_lines {cell libdir} {
    set fams [families_of $cell]
    set head [list pin direction]
    foreach f $fams {lappend head "C $f tt (fF)"}
    set L [list [row $head] [row [lrepeat [llength $head] ---]]]
    foreach {pin dir} [dict get $cell spec pins] {
        set r [list $pin $dir]
        foreach f $fams {
            lassign [lib_cell $libdir $f [lindex [corners $libdir $f] 0] [dict get $cell name]] lib c
            set p [liberty::child $c pin $pin]
            lappend r [expr {[dict exists $p attrs capacitance] ? [liberty::attr $p capacitance] : "-"}]
        }
        lappend L [row $r]
    }
    foreach p {VPWR VGND VPB VNB} {lappend L [row [concat $p power [lrepeat [llength $fams] -]]]}
    return $L
}

# The group of kind (timing, internal_power) of an output pin whose
# related_pin is input p: one per input.
proc ds::arc {pin kind p} {
    set out [lmap g [liberty::children $pin $kind] {
        expr {[liberty::attr $g related_pin] eq $p ? $g : [continue]}
    }]
    if {[llength $out] != 1} {error "datasheet: [llength $out] $kind groups related to $p in pin [dict get $pin args]"}
    return [lindex $out 0]
}

# Delay, transition and internal energy of the arc from input p at the
# middle input transition of the table and three loads, per corner.
proc ds::arc_lines {cell libdir p} {
    set family [dict get $cell spec family]
    set unit [dict get [lasso::family_spec $family] unit]
    set L {}
    foreach corner [corners $libdir $family] {
        lassign [lib_cell $libdir $family $corner [dict get $cell name]] lib c
        set out [lindex [lasso::pins_of $cell output] 0]
        set pin [liberty::child $c pin $out]
        set tim [arc $pin timing $p]
        set pow [arc $pin internal_power $p]
        set t [liberty::table $lib [liberty::child $tim cell_rise]]
        set i [expr {[llength [dict get $t index_1]] / 2}]
        if {![llength $L]} {
            lappend L [row [list corner "load (fF)" "rise ($unit)" "fall ($unit)" "rise tr ($unit)" "fall tr ($unit)" "E rise (fJ)" "E fall (fJ)"]] \
                [row [lrepeat 8 ---]]
        }
        set loads [dict get $t index_2]
        foreach j [list 0 [expr {[llength $loads] / 2}] [expr {[llength $loads] - 1}]] {
            set r [list $corner [lindex $loads $j]]
            foreach {grp kind} [list $tim cell_rise $tim cell_fall $tim rise_transition $tim fall_transition \
                                   $pow rise_power $pow fall_power] {
                lappend r [g [lindex [dict get [liberty::table $lib [liberty::child $grp $kind]] values] $i $j]]
            }
            lappend L [row $r]
        }
    }
    return $L
}

# The arcs' tables: one, or one per input with its capacitance at each
# corner, after a line on the input transition (the middle of the first
# input's cell_rise table at the first corner).
proc ds::timing_lines {cell libdir} {
    set family [dict get $cell spec family]
    set unit [dict get [lasso::family_spec $family] unit]
    set corners [corners $libdir $family]
    set ins [lasso::pins_of $cell input]
    lassign [lib_cell $libdir $family [lindex $corners 0] [dict get $cell name]] lib c
    set tim [arc [liberty::child $c pin [lindex [lasso::pins_of $cell output] 0]] timing [lindex $ins 0]]
    set index [dict get [liberty::table $lib [liberty::child $tim cell_rise]] index_1]
    set L [list "Input transition [lindex $index [expr {[llength $index] / 2}]] $unit (20%-80%), the middle of the table; energy is the" \
        "internal energy per output edge (the supply's, less the load's C VDD^2 on a rise)." ""]
    if {[llength $ins] == 1} {return [concat $L [arc_lines $cell $libdir [lindex $ins 0]]]}
    foreach p $ins {
        set caps [lmap corner $corners {
            lassign [lib_cell $libdir $family $corner [dict get $cell name]] lib c
            string cat "$corner " [liberty::attr [liberty::child $c pin $p] capacitance] " fF"
        }]
        lappend L "### From $p" "" "Input capacitance of $p: [join $caps {, }]." "" {*}[arc_lines $cell $libdir $p] ""
    }
    return [lrange $L 0 end-1]
}

proc ds::leakage_lines {cell libdir} {
    set L [list [row {family corner state "leakage (fW)"}] [row {--- --- --- ---}]]
    foreach f [families_of $cell] {
        foreach corner [corners $libdir $f] {
            lassign [lib_cell $libdir $f $corner [dict get $cell name]] lib c
            set unit [liberty::attr $lib leakage_power_unit]
            if {$unit ne "1fW"} {error "datasheet: leakage unit $unit in [lib_path $libdir $f $corner] (this page states fW)"}
            set states [liberty::children $c leakage_power]
            if {![llength $states]} {
                lappend L [row [list $f $corner all [liberty::attr $c cell_leakage_power]]]
            }
            foreach s $states {
                set when [expr {[dict exists $s attrs when] ? [liberty::attr $s when] : "all"}]
                lappend L [row [list $f $corner $when [liberty::attr $s value]]]
            }
        }
    }
    return $L
}

# DLS figures at tt: levels from the Liberty attributes; switch points and
# hysteresis of each input, and the inner nodes at each input vector, from
# the tt bench (whose first input's ramp draws the transfer curve); skew
# tolerance per input and corner from sim/skew.tcl.
proc ds::dls_lines {cell libdir simdir} {
    set name [dict get $cell name]
    lassign [lib_cell $libdir dls [lindex [corners $libdir dls] 0] $name] lib c
    set dat [lasso::read_file [file join $simdir $name.dls_tt.dat]]
    set ramps [dict get $dat ramp]
    set sw [lmap r $ramps {
        set up [dict get $r sw_up]
        set dn [dict get $r sw_dn]
        set t [format "%.4f V up, %.4f V down: hysteresis %.0f mV" $up $dn [expr {1000 * ($up - $dn)}]]
        expr {[llength $ramps] > 1 ? "[dict get $r pin] $t" : $t}
    }]
    set L [list "Output swing VOH [liberty::attr $c lasso_voh] V, VOL [liberty::attr $c lasso_vol] V;" \
        "switch points on a quasi-static ramp [join $sw {; }]." ""]
    dict for {state nets} [dict get $dat inner] {
        lappend L "Inner nodes at $state: [join [lmap {n v} $nets {format "%s %.3f V" $n $v}] {, }]."
    }
    lappend L "" "Threshold-skew tolerance (sim/skew.tcl): the gate offset on the output stage's feedback pair at which" \
        "each transition through each input first fails, in mV and in sigma-VTH of the devices swept" \
        "(the kit's sw_mm_vth0 over sqrt(W L)); goal 4 sigma:" "" \
        [row {input corner "rise fails at (mV)" "rise (sigma)" "fall fails at (mV)" "fall (sigma)"}] [row {--- --- --- --- --- ---}]
    set found {}
    foreach corner [dict get [lasso::family_spec dls] corners] {
        set path [file join $simdir $name.skew_$corner.dat]
        if {![file exists $path]} continue
        set skew [string trim [lasso::read_file $path]]
        lappend found $skew
        dict for {p dirs} [dict get $skew inputs] {
            set cells [list $p $corner {*}[lasso::skew_cells $skew $dirs]]
            lappend L [row $cells]
        }
    }
    if {![llength $found]} {error "datasheet: no skew result $simdir/$name.skew_<corner>.dat"}
    set devs [dict get [lindex $found 0] devices]
    lappend L "" [format "Swept: the rise's %s (W %.2f um, sigma-VTH %.1f mV), the fall's %s (W %.2f um, %.1f mV)." \
        [dict get $devs rise model] [dict get $devs rise w] [dict get $devs rise sigma_mv] \
        [dict get $devs fall model] [dict get $devs fall w] [dict get $devs fall sigma_mv]]
    return $L
}

# Support cells at tt, from their benches: tie levels, decap capacitance,
# current between the rails, the diode's forward and reverse current.
proc ds::support_lines {cell simdir} {
    set L [list [row {family "VDD (V)" figure}] [row {--- --- ---}]]
    foreach f [families_of $cell] {
        set dat [lasso::read_file [file join $simdir [dict get $cell name].${f}_tt.dat]]
        set op [dict get $dat op]
        set v [dict get $op vdd]
        set figs [list [format "current between the rails %.3g fA" [expr {abs([dict get $op idc]) * 1e15}]] \
                       [format "capacitance between the rails %.2f fF" [expr {[dict get $dat ac c] * 1e15}]]]
        foreach {pin dir} [dict get $cell spec pins] {
            if {$dir eq "output"} {lappend figs [format "%s %.3f V" $pin [dict get $op $pin]]}
        }
        if {[dict exists $dat dc]} {
            lappend figs [format "pin forward at %.1f V %.3g A, reverse at VDD %.3g fA" \
                [dict get $dat dc vfwd] [dict get $dat dc fwd] [expr {[dict get $dat dc rev] * 1e15}]]
        }
        lappend L [row [list $f $v [join $figs {; }]]]
    }
    return $L
}

# Branches of a ramp bench's transfer curve (wrdata: time V_in time V_out):
# up from the start to the top of the ramp, down from the end of the hold at
# the top to the bottom.  Each is a list of V_in V_out pairs.
proc ds::ramp_branches {datafile} {
    set vin {}
    set vout {}
    foreach line [split [lasso::read_file $datafile] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 4 && [string is double -strict [lindex $w 1]]} {
            lappend vin [lindex $w 1]
            lappend vout [lindex $w 3]
        }
    }
    if {[llength $vin] < 20} {error "datasheet: no transfer curve in $datafile"}
    set top [tcl::mathfunc::max {*}$vin]
    set bot [tcl::mathfunc::min {*}$vin]
    set i1 [lsearch -exact -real $vin $top]
    set i2 [lindex [lsearch -all -exact -real $vin $top] end]
    set i3 [lsearch -exact -real -start $i2 $vin $bot]
    if {$i3 < 0} {error "datasheet: the ramp in $datafile does not come down to $bot V"}
    set branches {}
    foreach {a b} [list 0 $i1 $i2 $i3] {
        lappend branches [concat {*}[lmap x [lrange $vin $a $b] y [lrange $vout $a $b] {list $x $y}]]
    }
    return $branches
}

# One plot coordinate, on a 0.1 px grid (never "-0.0").
proc ds::px {v} {
    return [format %.1f [expr {round(10 * $v) / 10.0}]]
}

# Polyline points of a branch: a point is kept where the curve enters a new
# 2 px square of the plot (and the last one), so the few points of a fast
# switch stay and the thousands of a flat stretch go; a change far below a
# pixel moves no kept point but those at a square's edge.
proc ds::polyline {pts x0 y0 s} {
    set out {}
    set last ""
    foreach {x y} $pts {
        set u [expr {$x0 + $x * $s}]
        set v [expr {$y0 - $y * $s}]
        set sq [list [expr {int(floor($u / 2))}] [expr {int(floor($v / 2))}]]
        if {$sq ne $last} {lappend out "[px $u],[px $v]"}
        set last $sq
    }
    set end "[px $u],[px $v]"
    if {[lindex $out end] ne $end} {lappend out $end}
    return [join $out { }]
}

# Transfer curve of a logic cell's ramp bench as an SVG plot: the up and the
# down ramp in two styles, a legend, both axes from 0 to VDD with ticks.
proc ds::vtc {name datafile out {celldir ""}} {
    set cell [lasso::record $name $celldir]
    set family [dict get $cell spec family]
    set vdd [dict get [lasso::family_spec $family] vdd]
    set in [lindex [lasso::pins_of $cell input] 0]
    set o [lindex [lasso::pins_of $cell output] 0]
    lassign [ramp_branches $datafile] up down
    # plot square P px at (X0, Y0 - P); ticks every step, at most 10 of them
    set W 400
    set H 360
    set P 260
    set X0 70
    set Y0 [expr {60 + $P}]
    set s [expr {$P / double($vdd)}]
    foreach step {0.1 0.2 0.5 1.0} {if {$vdd / $step <= 10 + 1e-9} break}
    set L [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>" \
        "<text x=\"$X0\" y=\"18\" font-size=\"12\">$name, tt, VDD $vdd V: quasi-static ramp</text>"]
    set grid {}
    set ticks {}
    for {set k 0} {$k * $step <= $vdd + 1e-9} {incr k} {
        set t [px [expr {$k * $step * $s}]]
        set lab [format %.1f [expr {$k * $step}]]
        lappend grid "<line x1=\"[px [expr {$X0 + $t}]]\" y1=\"[expr {$Y0 - $P}]\" x2=\"[px [expr {$X0 + $t}]]\" y2=\"[expr {$Y0 + 4}]\"/>" \
            "<line x1=\"[expr {$X0 - 4}]\" y1=\"[px [expr {$Y0 - $t}]]\" x2=\"[expr {$X0 + $P}]\" y2=\"[px [expr {$Y0 - $t}]]\"/>"
        lappend ticks "<text x=\"[px [expr {$X0 + $t}]]\" y=\"[expr {$Y0 + 16}]\" text-anchor=\"middle\">$lab</text>" \
            "<text x=\"[expr {$X0 - 7}]\" y=\"[px [expr {$Y0 - $t + 4}]]\" text-anchor=\"end\">$lab</text>"
    }
    lappend L "<g stroke=\"#ddd\">" {*}$grid "</g>" {*}$ticks \
        "<rect x=\"$X0\" y=\"[expr {$Y0 - $P}]\" width=\"$P\" height=\"$P\" fill=\"none\" stroke=\"#444\"/>" \
        "<text x=\"[expr {$X0 + $P / 2}]\" y=\"[expr {$Y0 + 34}]\" text-anchor=\"middle\">V<tspan dy=\"3\" font-size=\"9\">$in</tspan><tspan dy=\"-3\">&#160;(V), input</tspan></text>" \
        "<text transform=\"translate(22 [expr {$Y0 - $P / 2}]) rotate(-90)\" text-anchor=\"middle\">V<tspan dy=\"3\" font-size=\"9\">$o</tspan><tspan dy=\"-3\">&#160;(V), output</tspan></text>"
    # legend above the plot, where no curve runs
    set styles [list up "stroke=\"#1f5fbf\"" "$in rising (up ramp)" \
                     down "stroke=\"#c8102e\" stroke-dasharray=\"6 3\"" "$in falling (down ramp)"]
    set lx $X0
    foreach {dir style label} $styles {
        lappend L "<line x1=\"$lx\" y1=\"38\" x2=\"[expr {$lx + 28}]\" y2=\"38\" $style stroke-width=\"1.6\"/>" \
            "<text x=\"[expr {$lx + 34}]\" y=\"42\">$label</text>"
        incr lx 150
    }
    foreach {dir style label} $styles {
        lappend L "<polyline fill=\"none\" $style stroke-width=\"1.6\" points=\"[polyline [set $dir] $X0 $Y0 $s]\"/>"
    }
    lappend L "</svg>"
    lasso::write_file $out "[join $L \n]\n"
}

proc ds::page {name out libdir simdir imgdir {celldir ""}} {
    set cell [lasso::record $name $celldir]
    set type [dict get $cell type]
    set spec [dict get $cell spec]
    set family [dict get $spec family]
    set fams [families_of $cell]
    lassign [lib_cell $libdir [lindex $fams 0] [lindex [corners $libdir [lindex $fams 0]] 0] $name] lib c
    set area [liberty::attr $c area]
    set sites [expr {round($area / [lasso::t cell_h] / [lasso::t site_w])}]
    set fn [lmap {o f} [lasso::spec_get $spec function {}] {string cat "$o = $f"}]
    set rel [relpath [file dirname [file normalize $out]] [file normalize $imgdir]]
    set L [list "# $name" "" \
        "Family: $family[expr {$family eq "support" ? "" : ", [dict get [lasso::family_spec $family] vdd] V"}].  Function: [expr {[llength $fn] ? [join $fn {, }] : "none (no logic)"}].  Topology: tables/[expr {$family eq "cmos" ? "cmos" : $family}].tcl, [lasso::spec_get $spec topology $type]." \
        "Area [format %.2f $area] um2: $sites sites of [lasso::t site_w] um x [lasso::t cell_h] um (site [lasso::t site])." "" \
        "!\[layout\]($rel/$name.svg)" "" "## Pins" "" {*}[pins_lines $cell $libdir] ""]
    if {[lasso::is_logic $spec]} {
        lappend L "## Timing and energy" "" {*}[timing_lines $cell $libdir] "" \
            "!\[transfer curve\]($rel/$name.vtc.svg)" ""
    }
    lappend L "## Leakage" "" {*}[leakage_lines $cell $libdir] ""
    if {$family eq "support"} {lappend L "## Bench figures (tt)" "" {*}[support_lines $cell $simdir] ""}
    if {$family eq "dls"} {lappend L "## DLS figures (tt, 0.40 V; skew tolerance at each corner)" "" {*}[dls_lines $cell $libdir $simdir] ""}
    set vtc [expr {[lasso::is_logic $spec] ? ", the transfer curve from the tt ramp bench by gen/datasheet.tcl" : ""}]
    lappend L "Generated by gen/datasheet.tcl from the tables, lib/*.lib and the benches, with its figures in $rel/: the layout drawn from the cell's GDS by gen/layout_svg.py$vtc (\`make datasheets\`, \`make cell\`)."
    lasso::write_file $out "[join $L \n]\n"
}

switch -- [lindex $argv 0] {
    page {ds::page {*}[lrange $argv 1 end]}
    vtc {ds::vtc {*}[lrange $argv 1 end]}
    default {error "usage: tclsh gen/datasheet.tcl page NAME OUT.md LIBDIR SIMDIR IMGDIR \[CELLDIR\] | vtc NAME RAMP.data OUT.svg \[CELLDIR\]"}
}
