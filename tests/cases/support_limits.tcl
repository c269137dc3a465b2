# The support cells' gates (sim::support_gates in sim/bench.tcl) planted just
# past their limit and just inside it, in copies of the C-only netlists the
# bench reads; run by tests/damage_support.tcl.  One row a line:
#   cell family corner gate remove element past inside
# remove: a regexp of the netlist lines the plant deletes ("" none);
# element: what it adds, sized so the gate's figure lands on past and on
# inside times the limit: {R a b} a resistor (sized as a conductance),
# {C a b} a capacitor, {D anode cathode} a diode of a model of its own (its
# saturation current).  The limits are the same at each family and corner;
# each gate is planted at one corner of each family.
#
# rails: a leak across a fill's and a tap's rails, 1.05 and 0.95 of 1 fA
lasso__fill_1  dls  tt rails     {}                   {R VPWR VGND} 1.05     0.95
lasso__tap_1   cmos ss rails     {}                   {R VPWR VGND} 1.05     0.95
# decap: its devices removed, a capacitor making 0.63 and 0.65 fF per site
lasso__decap_4 dls  ss decap     {^X}                 {C VPWR VGND} 0.984375 1.015625
lasso__decap_4 cmos tt decap     {^X}                 {C VPWR VGND} 0.984375 1.015625
# diode forward: its junction replaced by one conducting 9.9 and 10.1 nA at
# -0.6 V, its reverse current far under the reverse limit
lasso__diode_2 dls  tt diode_fwd {sky130_fd_pr__diode} {D VNB DIODE} 0.99    1.01
lasso__diode_2 cmos ss diode_fwd {sky130_fd_pr__diode} {D VNB DIODE} 0.99    1.01
# diode reverse: its junction kept, a leak beside it making 0.11 and 0.09 pA
# at VDD (at -0.6 V it adds under 0.1 pA to the 100 nA forward)
lasso__diode_2 dls  ss diode_rev {}                   {R DIODE VNB} 1.1      0.9
lasso__diode_2 cmos tt diode_rev {}                   {R DIODE VNB} 1.1      0.9
