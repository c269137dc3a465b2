# The block flow's constraints, the single source: RC and timing corners,
# per family what its cells see and may drive, per design its clock.  Read
# by flow/spec.tcl, which writes each design's SDC in the units of the
# family's Liberty (DLS ms, CMOS ns; fF) and gives the corners to make,
# flow/block.tcl and the checks.  Values in SI: seconds, farads.

# The kit's OpenRCX rule decks, one per RC corner (%s), under $PDK_ROOT.
flow::rc_rules sky130A/libs.tech/openlane/rules.openrcx.sky130A.%s.calibre

# Timing corners: the Liberty of the process at the temperature, at the
# supply (a fraction of the family's VDD, tables/families.tcl: the libraries
# are characterized at VDD only), timed on the RC corner that goes with it:
# slow devices with the most wire R and C, fast with the least.  25 C: the
# temperature CI characterizes (make corners adds -5 and 65 C).  The first
# corner is the one placement and clock tree synthesis see.  CI times tt and
# ss; ff where make corners made its Liberty.
flow::corner tt {process tt temp 25 supply 1.00 rc nom}
flow::corner ss {process ss temp 25 supply 1.00 rc max}
flow::corner ff {process ff temp 25 supply 1.00 rc min}

# Per family, at every input and output of a design and on every net:
# input_transition: the edges the family's clock buffers give at tt (block_dls's
#   tree 16-36 ms, block_cmos's 0.04-0.12 ns);
# load: four minimum-gate inputs outside the block, a fanout of four, rounded
#   up to a whole fF (dls_inv_1's A 1.19 fF, inv_1's 3.31 fF at tt);
# derate: on-chip variation around the corner's device, 5% each way as the
#   kit's own flows (OpenLane) derate sky130 designs; on cell and net delays,
#   clock and data;
# max_transition, max_capacitance: inside the tables, whose largest slew
#   and load (DLS 500 ms, CMOS 1.5 ns; 100 fF) are each pin's own limit in
#   the Liberty; OpenSTA extrapolates beyond them.  CMOS holds half the
#   largest slew, as the kit's flows hold sky130_fd_sc_hd (0.75 ns of its
#   1.5 ns); DLS cannot (at ss on block_dls, its worst pin, q3 driven by a
#   dls_buf_2 placed 38 um from the port, reaches 0.44 s) and
#   holds the largest slew over the late derate, so that an edge 5% slower
#   than the tables still lies in them.  Loads: half the largest, the same
#   margin as CMOS's slews.
# max_fanout: 10, as the kit's flows hold sky130_fd_sc_hd.
flow::family dls {
    input_transition 30e-3 load 5e-15
    derate {early 0.95 late 1.05}
    max_transition 0.475 max_capacitance 50e-15 max_fanout 10
}
flow::family cmos {
    input_transition 0.08e-9 load 14e-15
    derate {early 0.95 late 1.05}
    max_transition 0.75e-9 max_capacitance 50e-15 max_fanout 10
}

# Per design: its clock (on a port, or virtual: no port) and period, the
# setup uncertainty, and the delays outside the block at its inputs (other
# than the clock) and outputs.  Uncertainty: the source's jitter and a
# margin, 2.5% of the period (OpenLane's 0.25 ns on a 10 ns clock).  Hold
# checks compare an edge with itself, where the source's jitter cancels and
# the tree's skew is computed (propagated clock): none there.
# IO delays 0: a replica's ports stand for registers of the same clock at
# the block's edge, launching its inputs and capturing its outputs.
# block_dls: an output launched by the clock's falling edge is captured at
# the next rising one, half a period later, which the ss corner (about 2 s
# from edge to q0) sets.  block_cmos: the same at 1.80 V.  The chains
# (tests/sta_read.tcl) time a path between two virtual-clock edges.
flow::design block_dls {
    family dls clock clk port clk period 6.0 uncertainty 0.15 input_delay 0 output_delay 0
}
flow::design block_cmos {
    family cmos clock clk port clk period 4e-9 uncertainty 0.1e-9 input_delay 0 output_delay 0
}
flow::design dls_chain {
    family dls clock vclk port {} period 1.0 uncertainty 25e-3 input_delay 0 output_delay 0
}
flow::design cmos_chain {
    family cmos clock vclk port {} period 10e-9 uncertainty 0.25e-9 input_delay 0 output_delay 0
}
