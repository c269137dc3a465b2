# Threshold-skew sweep of a DLS cell at tt and the family supply:
#   tclsh sim/skew.tcl NAME OUTDIR
# Env: EXTDIR, VDIR, SIMDIR (the function bench's .dat, for nominal delays).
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
set net [file join $ext $name.spice]
set drv [sim::driver_of $cell]
set dnet [file join $ext $drv.spice]
set in [lindex [sim::pins_of $cell input] 0]
set out [lindex [sim::pins_of $cell output] 0]
set dat [string trim [sim::read_file [file join $env(SIMDIR) $name.${family}_tt.dat]]]
set tnom [dict create rise [dict get $dat summary trise] fall [dict get $dat summary tfall]]
set expect [sim::expect $cell [file join $env(VDIR) $name.v] {0 1} $outdir]
lassign [skew_subckt $net $name $out] sub widths models
set lines [sim::header "lasso skew sweep: $name" tt $fam]
foreach f [lsort -unique [list $net $dnet]] {lappend lines ".include \"$f\""}
lappend lines $sub ".param vdd=$v dn=0 dp=0 sa=0" "Vdd vdd 0 {vdd}"
# the driver inverts: its ideal input is the complement of the cell's input
lappend lines "Vs s_in 0 pwl(0 {sa*vdd} 1m {sa*vdd} 1.001m {vdd-sa*vdd})"
lappend lines [sim::inst drv $dnet $drv [dict merge [sim::rails vdd 0] [dict create A s_in Y d_in]]]
lappend lines [sim::inst dut $net ${name}_skew [dict merge [sim::rails vdd 0] [dict create $in d_in $out o]]]
for {set k 1} {$k <= 4} {incr k} {
    lappend lines [sim::inst load$k $net $name [dict merge [sim::rails vdd 0] [dict create $in o $out l$k]]]
}
lappend lines ".control" "set noaskquit"
# the output rises when the input goes to the value whose expected output is 1
set rise_in [expr {[dict get [lindex $expect 1] $out] ? 1 : 0}]
foreach {dir src sign} {rise dn -1 fall dp 1} {
    set sa [expr {$dir eq "rise" ? $rise_in : 1 - $rise_in}]
    set stop [expr {1e-3 + 100 * [dict get $tnom $dir]}]
    for {set mv 0} {$mv <= $max_mv} {incr mv $step_mv} {
        lappend lines "alterparam sa=$sa" "alterparam dn=0" "alterparam dp=0" \
            "alterparam $src=[expr {$sign * $mv / 1000.0}]" "reset" \
            "tran [sim::num [expr {$stop / 4000}]] [sim::num $stop] 0 [sim::num [expr {$stop / 4000}]]" \
            "meas tran tx when v(o)=[sim::num [expr {$v / 2}]] td=1m cross=1" \
            "echo DATA skew dir=$dir mv=$mv t=\$&tx"
    }
}
lappend lines "quit" ".endc" ".end"
sim::write_file [file join $outdir .spiceinit] [sim::spiceinit]
sim::write_file [file join $outdir $name.skew.sp] "[join $lines \n]\n"
set here [pwd]
cd $outdir
set rows [sim::run_deck $name.skew.sp $name.skew.log]
cd $here
set res [dict create]
foreach dir {rise fall} {
    set fail ""
    foreach r $rows {
        if {[dict get $r dir] ne $dir} continue
        if {[sim::val $r t] eq "" && $fail eq ""} {set fail [dict get $r mv]}
    }
    set pol [expr {$dir eq "rise" ? "nfet" : "pfet"}]
    set sig [sigma_vth [dict get $models $pol] [dict get $widths $pol] 0.15]
    dict set res $dir [dict create fail_mv $fail sigma_mv [expr {$sig eq "" ? "" : 1000 * $sig}] \
        device [dict get $models $pol] w [dict get $widths $pol]]
}
sim::write_file [file join $outdir $name.skew.dat] "$res\n"
dict for {dir r} $res {
    puts "skew: $name $dir fails at [dict get $r fail_mv] mV on [dict get $r device] (W [dict get $r w] um, sigma [format %.1f [dict get $r sigma_mv]] mV)"
}
