# Threshold-skew sweep of a DLS cell at tt and the family supply:
#   tclsh sim/skew.tcl NAME OUTDIR
# Env: EXTDIR, DRVDIR (driver and loads, default EXTDIR), VDIR, SIMDIR (the
# function bench's .dat, for nominal delays).
# Voltage sources in series with the gates of the output stage's feedback
# pair (the pull-up nfet and the pull-down pfet, whose gates sit on the
# output) are stepped in the direction that weakens each transition: the
# nfet's gate lowered for the rise, the pfet's raised for the fall.  A
# transition fails when the output does not cross VDD/2 within 100 times its
# nominal delay.  Offsets are reported in mV and in units of the devices'
# sigma-VTH from the kit's mismatch constants (sw_mm_vth0_* / sqrt(W L)).
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set step_mv 10
set max_mv 400
# offsets tried per ngspice run; the sweep stops after the run that fails
set batch 6

# Base name of an extracted node (extresist appends .tN / .nN).
proc base {node} {
    return [regsub {\.[tn]\d+$} $node {}]
}

# The subckt with offset sources on the feedback gates; returns {text widths}
# where widths is {nfet W_total pfet W_total} of the devices found.
proc skew_subckt {netlist name out} {
    set lines {}
    set extra {}
    set k 0
    set wn 0.0
    set wp 0.0
    set models {}
    foreach line [split [sim::read_file $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            lappend lines ".subckt ${name}_skew $ports"
            continue
        }
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__(\w+)) (.*)$} $line -> inst d g s b model short params]} {
            set nets [list [base $d] [base $s]]
            if {[base $g] eq $out} {
                regexp {w=([0-9.]+)} $params -> w
                if {[string match nfet* $short] && "VPWR" in $nets} {
                    set src dn
                    set wn [expr {$wn + $w}]
                    dict set models nfet $short
                } elseif {[string match pfet* $short] && "VGND" in $nets} {
                    set src dp
                    set wp [expr {$wp + $w}]
                    dict set models pfet $short
                } else {
                    lappend lines $line
                    continue
                }
                incr k
                lappend extra "Vsk$k sk$k $g dc {$src}"
                lappend lines "$inst $d sk$k $s $b $model $params"
                continue
            }
        }
        if {[regexp -nocase {^\.ends} $line]} {lappend lines {*}$extra}
        lappend lines $line
    }
    return [list [join $lines \n] [dict create nfet $wn pfet $wp] $models]
}

# sigma-VTH (V) of a device of total width w, from the kit's matching constant.
proc sigma_vth {model w l} {
    global env
    set f [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![regexp "sw_mm_vth0_sky130_fd_pr__$model = (\[0-9.eE+-\]+)" [sim::read_file $f] -> a]} {return ""}
    return [expr {$a / sqrt($w * $l)}]
}

lassign $argv name outdir
file mkdir $outdir
set cell [sim::cell $name]
set family dls
set fam [lasso::family_spec $family]
set v [dict get $fam vdd]
set ext [file normalize $env(EXTDIR)]
set hdir [expr {[info exists env(DRVDIR)] ? $env(DRVDIR) : $ext}]
set net [file join $ext $name.spice]
set drv [lasso::driver_of $cell]
set dnet [sim::renamed_copy [file join $hdir $drv.spice] drv_$drv $outdir]
set lnet [sim::renamed_copy [file join $hdir $name.spice] load_$name $outdir]
set ins [lasso::pins_of $cell input]
set out [lindex [lasso::pins_of $cell output] 0]
set dat [string trim [sim::read_file [file join $env(SIMDIR) $name.${family}_tt.dat]]]
set tnom [dict create rise [dict get $dat summary trise] fall [dict get $dat summary tfall]]
# the input swept is the bench's worst (balance_tt's), its nominal delays
# those above; the other inputs sit on the rails where it controls the
# output (sim::arcs)
set in [dict get $dat summary worst]
foreach a [sim::arcs $cell] {
    if {[dict get $a pin] eq $in} {set side [dict get $a side]}
}
set vecs [lmap x {0 1} {sim::vector_of $ins [dict merge $side [dict create $in $x]]}]
set expect [sim::expect $cell [file join $env(VDIR) $name.v] $vecs $outdir]
set map [dict merge [sim::rails vdd 0] [dict create $in d_in $out o]]
dict for {p x} $side {dict set map $p [expr {$x ? "vdd" : 0}]}
lassign [skew_subckt $net $name $out] sub widths models
set head [sim::header "lasso skew sweep: $name" tt $fam]
foreach f [list $net $dnet $lnet] {lappend head ".include \"$f\""}
lappend head $sub ".param vdd=$v dn=0 dp=0 sa=0" "Vdd vdd 0 {vdd}"
# the driver inverts: its ideal input is the complement of the cell's input
lappend head "Vs s_in 0 pwl(0 {sa*vdd} 1m {sa*vdd} 1.001m {vdd-sa*vdd})"
lappend head [sim::inst drv $dnet drv_$drv [dict merge [sim::rails vdd 0] [dict create A s_in Y d_in]]]
lappend head [sim::inst dut $net ${name}_skew $map]
# fanout of four as the benches load it: the first input on the output, the others low
for {set k 1} {$k <= 4} {incr k} {
    set lmap [sim::rails vdd 0]
    foreach q $ins {dict set lmap $q 0}
    lappend head [sim::inst load$k $lnet load_$name [dict merge $lmap [dict create [lindex $ins 0] o $out l$k]]]
}
sim::write_file [file join $outdir .spiceinit] [sim::spiceinit]
# the output rises when the input goes to the value whose expected output is 1
set rise_in [expr {[dict get [lindex $expect 1] $out] ? 1 : 0}]
set here [pwd]
cd $outdir
set res [dict create]
foreach {dir src sign cmp} {rise dn -1 > fall dp 1 <} {
    set sa [expr {$dir eq "rise" ? $rise_in : 1 - $rise_in}]
    set stop [expr {1e-3 + 100 * [dict get $tnom $dir]}]
    set fail ""
    for {set b 0} {$b <= $max_mv && $fail eq ""} {incr b [expr {$batch * $step_mv}]} {
        set lines $head
        lappend lines ".control" "set noaskquit"
        for {set mv $b} {$mv < $b + $batch * $step_mv && $mv <= $max_mv} {incr mv $step_mv} {
            # a transition that happens ends its run at once
            lappend lines "alterparam sa=$sa" "alterparam dn=0" "alterparam dp=0" \
                "alterparam $src=[expr {$sign * $mv / 1000.0}]" "reset" "delete all" \
                "stop when v(o) $cmp [sim::num [expr {$v / 2}]]" \
                "tran [sim::num [expr {$stop / 4000}]] [sim::num $stop] 0 [sim::num [expr {$stop / 4000}]]" \
                "meas tran tx when v(o)=[sim::num [expr {$v / 2}]] td=1m cross=1" \
                "echo DATA skew dir=$dir mv=$mv t=\$&tx"
        }
        lappend lines "quit" ".endc" ".end"
        set deck $name.skew_${dir}_$b
        sim::write_file $deck.sp "[join $lines \n]\n"
        foreach r [sim::run_deck $deck.sp $deck.log] {
            if {[sim::val $r t] eq "" && $fail eq ""} {set fail [dict get $r mv]}
        }
    }
    set pol [expr {$dir eq "rise" ? "nfet" : "pfet"}]
    set sig [sigma_vth [dict get $models $pol] [dict get $widths $pol] 0.15]
    dict set res $dir [dict create fail_mv $fail sigma_mv [expr {$sig eq "" ? "" : 1000 * $sig}] \
        device [dict get $models $pol] w [format %.2f [dict get $widths $pol]]]
}
cd $here
sim::write_file [file join $outdir $name.skew.dat] "$res\n"
dict for {dir r} $res {
    puts "skew: $name $dir fails at [dict get $r fail_mv] mV on [dict get $r device] (W [dict get $r w] um, sigma [format %.1f [dict get $r sigma_mv]] mV)"
}
