# Why an inverter's falling output can have negative internal energy (CMOS Liberty fall_power):
#   tclsh sim/fall_energy.tcl CELL CORNER OUTDIR      (env EXTDIR, PDK_ROOT)
# The Liberty's energy of an output fall is the supply's over the edge.  The
# input edge that makes the output fall also turns the pull-up off, and the
# charge it puts on the pull-up's gate (overlap and channel towards VPWR and
# the well) comes out of the cell into VPWR: the supply takes charge back.
# One deck, the RC netlists the Liberty's energy comes from, per input ramp two copies of the cell on their
# own supplies: one free with 0.5 fF on its output, whose supply charge over
# the edge is the net of that coupled charge and the short-circuit current;
# one with its output held at VDD by an ideal source, so no current flows
# through the pull-up and its supply charge is the coupled charge alone.
# Prints one line per ramp: both charges (positive: into the supply) and the
# energy -VDD * net charge.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

lassign $argv name corner outdir
if {$outdir eq ""} {error "usage: tclsh sim/fall_energy.tcl CELL CORNER OUTDIR"}
set cell [sim::cell $name]
set family [dict get $cell spec family]
set fam [lasso::family_spec $family]
if {$family ne "cmos"} {error "fall_energy: $name is $family; the question is the CMOS Liberty's"}
set v [dict get $fam vdd]
set in [lindex [lasso::pins_of $cell input] 0]
set out [lindex [lasso::pins_of $cell output] 0]
# a buffer's fall draws its first stage's charge from the supply: positive
if {[dict get $cell spec function] ne [list $out !$in]} {error "fall_energy: $name is not an inverter"}
lassign [list 0 $v] from to
file mkdir $outdir
set outdir [file normalize $outdir]
set net [sim::renamed_copy [file join [file normalize $env(EXTDIR)] $name.spice] fe_$name $outdir]
set ramps {10e-12 100e-12 1e-9}
set t0 1e-9
set stop [expr {$t0 + 2 * [lindex $ramps end] + 2e-9}]
set lines [sim::header "lasso fall energy: $name $corner" $corner $fam]
lappend lines ".include \"$net\""
set meas {}
set probes {}
set k 0
foreach r $ramps {
    incr k
    lappend lines "Vin$k a$k 0 pwl(0 $from [sim::num $t0] $from [sim::num [expr {$t0 + $r}]] $to)"
    foreach what {free held} {
        set map [dict merge [sim::rails vs${what}$k 0] [dict create $in a$k $out y${what}$k]]
        lappend lines "Vs${what}$k vs${what}$k 0 $v" [sim::inst ${what}$k $net fe_$name $map]
        lappend meas "meas tran q${what}$k integ i(vs${what}$k) from=[sim::num [expr {$t0 / 2}]] to=[sim::num $stop]"
        lappend probes "q${what}$k=\$&q${what}$k"
    }
    lappend lines "Cfree$k yfree$k 0 0.5f" "Vheld$k yheld$k 0 $v"
}
lappend lines ".control" "set noaskquit" "tran 1p [sim::num $stop] 0 1p" {*}$meas \
    "echo DATA fe [join $probes]" "quit" ".endc" ".end"
lasso::write_file [file join $outdir .spiceinit] [sim::spiceinit]
set here [pwd]
cd $outdir
lasso::write_file fe_$name.$corner.sp "[join $lines \n]\n"
set row [lindex [sim::run_deck fe_$name.$corner.sp fe_$name.$corner.log] 0]
cd $here
# the leakage over the run is below the last digit printed (0.1 pA x 5 ns)
set k 0
foreach r $ramps {
    incr k
    set qf [sim::val $row qfree$k]
    set qh [sim::val $row qheld$k]
    puts [format "fall_energy %s %s: input ramp %g ps, output held at VDD: %.3f fC into the supply; output free (0.5 fF): %.3f fC into the supply, fall energy %.3f fJ" \
        $name $corner [expr {$r * 1e12}] [expr {$qh * 1e15}] [expr {$qf * 1e15}] [expr {-$v * $qf * 1e15}]]
}
