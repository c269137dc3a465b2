# Place and route one replica block on the lasso12t rows (openroad script).
#   env BLOCK CASES SDC LIBS TLEF LEF TRACKS TAPCELL CDLS OUT PDK_ROOT \
#     openroad -no_init -exit flow/block.tcl
# BLOCK: module name; CASES/BLOCK.{v,cfg}: netlist and settings (clock
# buffers, tie and filler cells, utilization, core margins bottom top left
# right in whole rows and sites); SDC: its constraints, written from the flow
# spec (flow/spec.tcl); LIBS: Liberty files, the first sets the units of
# every number in the SDC and here; CDLS: the cells' CDL, for the netlist LVS
# compares against.
# Writes OUT/route.{odb,def,v,cdl}, one SPEF per RC corner of the spec
# (OUT/route.RC.spef, the kit's OpenRCX rules under PDK_ROOT), the router's
# OUT/drt.rpt (tests/block_route.tcl checks them) and OUT/flow.rpt: antenna
# violations before and after repair, diodes, and the row cells flipped
# left-right in the final DEF.  Placement runs as ORFS's does: the library's
# tap rule (TAPCELL), detailed placement then optimize_mirroring (cells
# flipped left-right), antenna repair with the library's diode after global
# routing and again after detailed routing (each time mirrored again: the
# diodes' legalization puts every cell back in its row's orientation), fill
# last.
set block $env(BLOCK)
set out $env(OUT)
file mkdir $out
source [file join $env(CASES) $block.cfg]
source [file join [file dirname [file normalize [info script]]] spec.tcl]

proc cfg {key} {dict get $::cfg $key}
proc step {what} {puts "STEP $what [clock format [clock seconds] -format %T]"}

# a tiny block: one thread is faster than several
set_thread_count 1

read_lef $env(TLEF)
read_lef $env(LEF)
foreach lib $env(LIBS) {read_liberty $lib}
read_verilog [file join $env(CASES) $block.v]
link_design $block
read_sdc $env(SDC)
# wire RC for estimates before routing from the technology LEF: the kit's
# setRC.tcl is in pF and kohm, which a Liberty with other units would misread
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3

# ---- floorplan on our site, our tracks -----------------------------------------
step floorplan
initialize_floorplan -site lasso12t -utilization [cfg utilization] -aspect_ratio 1 \
    -core_space [cfg core_space]
source $env(TRACKS)
# constants become tie cells: LO for 1'b0, HI for 1'b1
insert_tiecells [cfg tie_lo]
insert_tiecells [cfg tie_hi]
# ports the settings pin to a side of the die; place_pins puts the rest (below)
if {[dict exists $cfg pins]} {
    foreach {side ports} [cfg pins] {set_io_pin_constraint -pin_names $ports -region $side:*}
}
source $env(TAPCELL)

# ---- power: met1 rails of the rows, met4 straps --------------------------------
proc connect_supplies {} {
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
    global_connect
}
step pdn
connect_supplies
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch [cfg strap_pitch] -offset [expr {[cfg strap_pitch] / 2.0}]
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ---- placement --------------------------------------------------------------------
# As ORFS: a placement without the ports, the ports placed beside the cells
# they meet, then the placement again with them (ports placed before any cell
# left block_dls's outputs 7-8 fF of route from their drivers: dls_buf_1's
# edge at q3 0.63 s at ss, past its Liberty's 0.5 s)
step place
global_placement -density [cfg density] -skip_io
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2
global_placement -density [cfg density]
detailed_placement

# ---- clock tree: the block's own tree is in its netlist; CTS reports what it made of it
step cts
set_routing_layers -signal met1-met4 -clock met1-met4
proc count_clock_bufs {} {
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in [cfg clock_bufs]} {incr n}
    }
    return $n
}
set bufs_before [count_clock_bufs]
clock_tree_synthesis -root_buf [cfg clock_root] -buf_list [cfg clock_bufs]
set cts_added [expr {[count_clock_bufs] - $bufs_before}]
puts "CTS added $cts_added clock buffers to the $bufs_before of the netlist's tree"
set_propagated_clock [all_clocks]
detailed_placement
optimize_mirroring
check_placement

# ---- routing, antenna repair with the library's diode (its ANTENNACELL) ------------------
# Diodes go in by detailed placement, which puts every cell back in its row's
# orientation: mirrored again after it, before the router sees the pins.
proc insert_diodes {} {
    repair_antennas
    optimize_mirroring
    check_placement
}
step groute
global_route
set ant_groute [check_antennas]
insert_diodes
step droute
set rpt [file join $out drt.rpt]
detailed_route -output_drc $rpt -verbose 0
set ant_droute [check_antennas]
set repairs 0
while {$ant_droute && $repairs < 3} {
    insert_diodes
    detailed_route -output_drc $rpt -verbose 0
    set ant_droute [check_antennas]
    incr repairs
}
proc count_masters {names} {
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in $names} {incr n}
    }
    return $n
}
set diodes [count_masters [list [cfg diode]]]
# fill after routing, as ORFS does: decap and fill get their supplies like every other cell
filler_placement [cfg fillers]
check_placement
connect_supplies

# ---- views ------------------------------------------------------------------------------
step write
write_db [file join $out route.odb]
set def [file join $out route.def]
write_def $def
write_verilog [file join $out route.v]
# with supplies, decap and fill: what the merged layout must match
write_cdl -include_fillers -masters $env(CDLS) [file join $out route.cdl]
# one extraction per RC corner, each with its own rules
foreach rc [flow::rcs] {
    define_process_corner -ext_model_index 0 $rc
    extract_parasitics -ext_model_file [flow::rc_file $rc]
    write_spef [flow::spef_file $out $rc]
}

# Row cells flipped left-right in a DEF: FN (MY) in an N row, S (R180) in an
# FS row.  Taps aside: tapcell orients its end caps itself.
proc flipped_in_def {path tap} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> comps]} {error "block: no COMPONENTS in $path"}
    set n 0
    foreach c [split $comps ";"] {
        if {[regexp {^\s*-\s+\S+\s+(\S+)\s.*\+\s+(?:PLACED|FIXED)\s+\(\s*-?\d+\s+-?\d+\s*\)\s+(\S+)\s*$} $c -> master orient]
            && $master ne $tap && $orient in {FN S}} {incr n}
    }
    return $n
}
set f [open [file join $out flow.rpt] w]
puts $f "antenna_nets_groute $ant_groute\nantenna_nets_final $ant_droute\ndiodes $diodes\nflipped [flipped_in_def $def [cfg tap]]"
close $f

step done
