# Threshold-skew tolerance of a DLS cell at one corner and the family supply
# (the check skew_<corner>):
#   tclsh sim/skew.tcl NAME CORNER OUTDIR
# Env: EXTDIR (the cell's RC netlist), DRVDIR (driver and loads, default
# EXTDIR), SIMDIR (the cell's function bench .dat at CORNER: the nominal
# delays), CELLDIR (a variant's CDL).
# Voltage sources in series with the gates of the output stage's feedback
# pair (the pull-up nfet and the pull-down pfet whose gates sit on the
# output, found in the netlist) are moved the way that weakens each
# transition: the nfet's gates lowered for the rise, the pfet's raised for the
# fall.  Through each input (sim::arcs: the other inputs where it controls the
# output), each transition is tried at no offset, then up in steps of
# coarse_mv to the first offset that fails (at most max_mv), then bisected
# `steps` times between that and the last that passed: one ngspice process
# per cell and corner, the models read once, the search in its control
# loop.  A transition fails when the output does not cross VDD/2 within
# `slowdown` times its nominal delay (the bench's, that input and edge)
# after the input does.  Offsets are reported in mV and
# in sigma-VTH of the swept devices: the kit's matching constant
# sw_mm_vth0_<model> (models_global.spice) over sqrt(W L), W their total width.
# The check fails when a transition fails with no offset (no margin at all)
# or still passes at max_mv (the offset does not reach it); the goal,
# 4 sigma (goal_sigma), is a figure (sim/figures.tcl), not this check's
# limit.  Prints one RESULT line and writes OUTDIR/NAME.skew_CORNER.dat.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval skew {
    # the search: up from no offset in coarse steps to the first that fails
    # (at most max_mv), then bisected: the fail point to coarse / 2^steps
    variable max_mv 400
    variable coarse_mv 25
    variable steps 4
    variable slowdown 100
    # the solver's largest step, a tenth of the nominal delay: the fail
    # points came out the same as at a fortieth (inv_1, inv_8, buf_1,
    # buf_2 and clkbuf_8), in a quarter of the time
    variable step_div 10
    variable goal_sigma 4.0
}

# Base name of an extracted node (extresist appends .tN / .nN).
proc skew::base {node} {
    return [regsub {\.[tn]\d+$} $node {}]
}

# The cell's subckt renamed NAME_skew, with a controlled source in series
# with each gate of the feedback pair on output $out: the pull-up nfets'
# offset follows the global node skew_dn, the pull-down pfets' skew_dp.  Returns {text
# devices}: devices {rise {model M w W l L} fall {...}}, W the total
# width of the devices each offset weakens.
proc skew::subckt {netlist name out} {
    set lines {}
    set extra {}
    set k 0
    set devs [dict create]
    foreach line [split [lasso::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            lappend lines ".subckt ${name}_skew $ports"
            continue
        }
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__(\w+)) (.*)$} $line -> inst d g s b model short params]
            && [base $g] eq $out} {
            set nets [list [base $d] [base $s]]
            set dir ""
            if {[string match nfet* $short] && "VPWR" in $nets} {set dir rise; set ctl skew_dn}
            if {[string match pfet* $short] && "VGND" in $nets} {set dir fall; set ctl skew_dp}
            if {$dir ne ""} {
                regexp {\mw=([0-9.eE+-]+)} $params -> w
                regexp {\ml=([0-9.eE+-]+)} $params -> l
                if {[dict exists $devs $dir model] && [dict get $devs $dir model] ne $short} {
                    error "skew: the $dir's feedback devices of $name are of two models ([dict get $devs $dir model], $short)"
                }
                set wsum [expr {[dict exists $devs $dir w] ? [dict get $devs $dir w] : 0}]
                dict set devs $dir model $short
                dict set devs $dir l $l
                dict set devs $dir w [expr {$wsum + $w}]
                incr k
                lappend extra "Esk$k sk$k $g $ctl 0 1"
                lappend lines "$inst $d sk$k $s $b $model $params"
                continue
            }
        }
        if {[regexp -nocase {^\.ends} $line]} {lappend lines {*}$extra}
        lappend lines $line
    }
    foreach {dir what} {rise "pull-up nfet (drain or source on VPWR)" fall "pull-down pfet (drain or source on VGND)"} {
        if {![dict exists $devs $dir]} {error "skew: no $what with its gate on $out in $netlist"}
    }
    return [list [join $lines \n] $devs]
}

# sigma-VTH (V) of devices of model $model, total width w and length l (um):
# the kit's matching constant over sqrt(W L).
proc skew::sigma_vth {model w l} {
    global env
    set f [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![regexp "sw_mm_vth0_sky130_fd_pr__$model = (\[0-9.eE+-\]+)" [lasso::read_file $f] -> a]} {
        error "skew: no sw_mm_vth0_sky130_fd_pr__$model in $f"
    }
    return [expr {$a / sqrt($w * $l)}]
}

# ngspice lines of one try at the offset in vector x (volts, const plot):
# the output's crossing after the input's, or none within stop (the run ends
# at the crossing); leaves hit (1: it crossed) in the const plot.
proc skew::probe {p dir v stop tnom} {
    set vh [sim::num [expr {$v / 2}]]
    set ts [sim::num [expr {$tnom / $skew::step_div}]]
    lassign [dict get {rise {vskew_dn -$&x gt} fall {vskew_dp $&x lt}} $dir] src val cmp
    return [list "alter $src dc = $val" "delete all" "stop when v(o) $cmp $vh" \
        "tran $ts [sim::num $stop] 0 $ts" "let d = -1" \
        "meas tran d trig v(d_$p) val=$vh td=1m cross=1 targ v(o) val=$vh td=1m cross=1" \
        "echo DATA skew pin=$p dir=$dir x=\$&x d=\$&d" \
        "let ok = d gt 0" {set okv = "$&ok"} "destroy all" "setplot const" {let hit = $okv}]
}

# The search of one transition: no offset, then up in coarse steps to the
# first offset that fails (passes are quick: the run ends at the crossing),
# then bisected between it and the last that passed.
proc skew::search {p dir v stop tnom} {
    variable max_mv
    variable coarse_mv
    variable steps
    set probe [probe $p $dir $v $stop $tnom]
    # the coarse tries counted, kc steps of c: a sum of steps compared with
    # max_mv stopped one short of it (0.025 added 16 times exceeds 0.4)
    set c [sim::num [expr {$coarse_mv / 1000.0}]]
    return [list "setplot const" "let x = 0" {*}$probe "if hit" \
        "let lo = 0" "let hi = 0" "let kc = 1" "let x = kc * $c" "let go = 1" "while go" \
        {*}$probe "if hit" "let lo = x" "let kc = kc + 1" "let x = kc * $c" \
        "if kc gt [expr {int(round($max_mv / $coarse_mv))}]" "let go = 0" "end" \
        "else" "let hi = x" "let go = 0" "end" "end" \
        "if hi gt 0" "let k = 0" "while k lt $steps" \
        "let x = (lo + hi) / 2" {*}$probe \
        "if hit" "let lo = x" "else" "let hi = x" "end" "let k = k + 1" "end" "end" "end"]
}

# The deck: a family driver on every input (ideal sources stepping between
# levels lo and hi at 1 ms, set per search by alter), the cell with its
# offset sources, four copies of it as load.
proc skew::deck {cell corner net dnet lnet sub arcs tnom outdir} {
    set name [dict get $cell name]
    set fam [lasso::family_spec [dict get $cell spec family]]
    set v [dict get $fam vdd]
    set ins [lasso::pins_of $cell input]
    set o [dict get [lindex $arcs 0] out]
    set drv [lasso::driver_of $cell]
    set lines [sim::header "lasso skew sweep: $name $corner" $corner $fam]
    foreach f [list $net $dnet $lnet] {lappend lines ".include \"$f\""}
    lappend lines $sub ".param vdd=$v" "Vdd vdd 0 {vdd}" "Vstep step 0 pwl(0 0 1m 0 1.001m 1)" \
        ".global skew_dn skew_dp" "Vskew_dn skew_dn 0 dc 0" "Vskew_dp skew_dp 0 dc 0"
    set map [sim::rails vdd 0]
    foreach p $ins {
        lappend lines "Vlo_$p lo_$p 0 dc 0" "Vhi_$p hi_$p 0 dc 0" \
            "Bs_$p s_$p 0 V = v(lo_$p) + (v(hi_$p) - v(lo_$p)) * v(step)" \
            [sim::inst drv_$p $dnet [file rootname [file tail $dnet]] [dict merge [sim::rails vdd 0] [dict create A s_$p Y d_$p]]]
        dict set map $p d_$p
    }
    dict set map $o o
    lappend lines [sim::inst dut $net ${name}_skew $map]
    for {set k 1} {$k <= 4} {incr k} {
        set lmap [sim::rails vdd 0]
        foreach q $ins {dict set lmap $q 0}
        dict set lmap [lindex $ins 0] o
        dict set lmap $o l$k
        lappend lines [sim::inst load$k $lnet load_$name $lmap]
    }
    lappend lines ".control" "set noaskquit"
    foreach arc $arcs {
        set p [dict get $arc pin]
        foreach dir {rise fall} {
            # the input's levels before and after its edge at the cell, and
            # the others' where p controls the output; the drivers invert
            set after [expr {($dir eq "rise") == ([dict get $arc sense] eq "positive_unate")}]
            foreach q $ins {
                set x [expr {$q eq $p ? 1 - $after : [dict get $arc side $q]}]
                set y [expr {$q eq $p ? $after : $x}]
                lappend lines "alter vlo_$q dc = [expr {$x ? 0 : $v}]" "alter vhi_$q dc = [expr {$y ? 0 : $v}]"
            }
            lappend lines "alter vskew_dn dc = 0" "alter vskew_dp dc = 0"
            set stop [expr {1e-3 + $skew::slowdown * [dict get $tnom $p $dir]}]
            lappend lines {*}[search $p $dir $v $stop [dict get $tnom $p $dir]]
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Nominal delays {P {rise T fall T}} from the bench's summary at the corner.
proc skew::nominal {name family corner arcs} {
    global env
    set path [file join $env(SIMDIR) $name.${family}_$corner.dat]
    if {![file exists $path]} {error "skew: no bench result $path for the nominal delays"}
    set inputs [dict get [string trim [lasso::read_file $path]] summary inputs]
    set out [dict create]
    foreach arc $arcs {
        set p [dict get $arc pin]
        lassign [dict get $inputs $p] tr tf
        if {$tr eq "" || $tf eq ""} {error "skew: $path has no nominal rise and fall through $p"}
        dict set out $p [dict create rise $tr fall $tf]
    }
    return $out
}

# One transition's result from its tries: {d0 pass_mv fail_mv tries}, d0
# the delay with no offset ("" when it failed), pass_mv the largest offset
# that passed below the smallest that failed, fail_mv ("" when none failed).
proc skew::result_of {rows} {
    set pass ""
    set fail ""
    set d0 ""
    foreach r $rows {
        set mv [expr {1000.0 * [dict get $r x]}]
        set d [sim::val $r d]
        set ok [expr {$d ne "" && $d > 0}]
        if {$mv == 0 && $ok} {set d0 $d}
        if {!$ok && ($fail eq "" || $mv < $fail)} {set fail $mv}
    }
    foreach r $rows {
        set mv [expr {1000.0 * [dict get $r x]}]
        set d [sim::val $r d]
        if {$d ne "" && $d > 0 && ($fail eq "" || $mv < $fail) && ($pass eq "" || $mv > $pass)} {set pass $mv}
    }
    return [dict create d0 $d0 pass_mv $pass fail_mv $fail tries [llength $rows]]
}

# The check: its RESULT line from the .dat dict.
proc skew::judge {name corner dat} {
    variable max_mv
    variable goal_sigma
    set figs {}
    set bad {}
    set sigmas {}
    dict for {p dirs} [dict get $dat inputs] {
        set parts {}
        dict for {dir r} $dirs {
            set f [dict get $r fail_mv]
            set s [dict get $dat devices $dir sigma_mv]
            if {[dict get $r d0] eq ""} {
                lappend bad "$p $dir fails with no offset (no crossing within $skew::slowdown times its nominal delay)"
                lappend parts "$dir fails at 0 mV"
            } elseif {$f eq ""} {
                lappend bad "$p $dir still passes at $max_mv mV"
                lappend parts "$dir > $max_mv mV"
            } else {
                lappend parts [format "%s %.1f mV %.2f sigma" $dir $f [expr {$f / $s}]]
                lappend sigmas [expr {$f / $s}]
            }
        }
        lappend figs "$p [join $parts {, }]"
    }
    set devs [lmap dir {rise fall} {
        set d [dict get $dat devices $dir]
        format "%s %s W %.2f um: %.1f mV" $dir [dict get $d model] [dict get $d w] [dict get $d sigma_mv]
    }]
    set fig "fail points [join $figs {; }] (sigma-VTH [join $devs {, }]; goal $goal_sigma sigma"
    if {[llength $sigmas]} {
        append fig [expr {[tcl::mathfunc::min {*}$sigmas] >= $goal_sigma ? ", met" : ", missed: FIGURES"}]
    }
    append fig ")"
    return [sim::result [expr {![llength $bad]}] $name skew_$corner \
        [expr {[llength $bad] ? "[join $bad {; }] ($fig)" : $fig}]]
}

# Main ----------------------------------------------------------------------------
lassign $argv name corner outdir
file mkdir $outdir
set cell [sim::cell $name]
set family [dict get $cell spec family]
set fam [lasso::family_spec $family]
if {$family ne "dls" || ![lasso::is_logic [dict get $cell spec]]} {
    error "skew: '$name' is not a DLS logic cell (allowed: the DLS logic cells)"
}
if {$corner ni [dict get $fam corners]} {
    error "skew: corner '$corner' is not one of the family's (allowed: [dict get $fam corners])"
}
set ext [file normalize $env(EXTDIR)]
set hdir [expr {[info exists env(DRVDIR)] ? $env(DRVDIR) : $ext}]
set net [file join $ext $name.spice]
set drv [lasso::driver_of $cell]
set dnet [sim::renamed_copy [file join $hdir $drv.spice] drv_$drv $outdir]
set lnet [sim::renamed_copy [file join $hdir $name.spice] load_$name $outdir]
set arcs [sim::arcs $cell]
if {[llength [lsort -unique [lmap a $arcs {dict get $a out}]]] != 1} {
    error "skew: $name has other than one output; the sweep handles one"
}
set tnom [skew::nominal $name $family $corner $arcs]
lassign [skew::subckt $net $name [dict get [lindex $arcs 0] out]] sub devs
dict for {dir d} $devs {
    dict set devs $dir sigma_mv [expr {1000 * [skew::sigma_vth [dict get $d model] [dict get $d w] [dict get $d l]]}]
}
lasso::write_file [file join $outdir .spiceinit] [sim::spiceinit]
set tag $name.skew_$corner
set here [pwd]
cd $outdir
lasso::write_file $tag.sp [skew::deck $cell $corner $net $dnet $lnet $sub $arcs $tnom $outdir]
set rows [sim::run_deck $tag.sp $tag.log]
cd $here
set inputs [dict create]
foreach arc $arcs {
    set p [dict get $arc pin]
    foreach dir {rise fall} {
        set mine [lmap r $rows {expr {[dict get $r pin] eq $p && [dict get $r dir] eq $dir ? $r : [continue]}}]
        if {![llength $mine]} {error "skew: no try of $p $dir in $outdir/$tag.log"}
        dict set inputs $p $dir [dict merge [skew::result_of $mine] [dict create tnom [dict get $tnom $p $dir]]]
    }
}
set dat [dict create cell $name corner $corner vdd [dict get $fam vdd] max_mv $skew::max_mv \
    resolution_mv [expr {$skew::coarse_mv / double(1 << $skew::steps)}] slowdown $skew::slowdown \
    goal_sigma $skew::goal_sigma sigma_source "sw_mm_vth0_<model> / sqrt(W L), models_global.spice" \
    devices $devs inputs $inputs]
lasso::write_file [file join $outdir $tag.dat] "$dat\n"
puts [skew::judge $name $corner $dat]
