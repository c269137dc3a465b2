# Support cells.  tie and decap share one cross-coupled form: HI is held at
# VPWR by MP (gate LO) and LO at VGND by MN (gate HI); the decap is the tie with
# more fingers, its gate oxide the capacitance.  Their gate bars sit outside
# the devices (bars outer) so HI and LO do not cross.  The decap's nfet is
# nfet_01v8_lvt: at 0.40 V ss a standard nfet's gate is barely inverted and
# decap_4 held 7.47 fF between the rails (C-only netlist), under twice a fill
# cell's per site; the lvt nfet gives 9.59 fF at the same leakage (sim/bench.tcl).
# `lef` is the LEF CLASS (logic cells: CORE).  The tie is plain CORE: CORE
# TIEHIGH / TIELOW each name a cell with one constant output, and the tools
# that insert ties (OpenROAD insert_tiecells, ORFS TIEHI/TIELO_CELL_AND_PORT)
# take cell and port by name, as for the kit's two-output conb_1 (CLASS CORE).

lasso::celltype tie {
    family support pins {HI output LO output} function {HI 1 LO 0}
    plan {{top MP} {bot MN}} bars outer lef CORE
}
lasso::celltype decap {
    family support pins {} function {}
    plan {{top MP} {bot MN}} bars outer lef {CORE SPACER}
}
lasso::celltype tap  {family support pins {} function {} draw tap lef {CORE WELLTAP}}
# Antenna diode for repair_antennas: an n+ diffusion in the p-well on pin
# DIODE, two sites wide, as much junction as the kit's diode_2 (0.4347 um2).
lasso::celltype diode {family support pins {DIODE input} function {} draw diode lef {CORE ANTENNACELL}}
lasso::celltype fill {family support pins {} function {} draw fill lef {CORE SPACER}}

#              cell  role  type        d   g   s     b
lasso::device  tie   MP    pfet_01v8   HI  LO  VPWR  VPB
lasso::device  tie   MN    nfet_01v8   LO  HI  VGND  VNB
lasso::device  decap MP    pfet_01v8   HI  LO  VPWR  VPB
lasso::device  decap MN    nfet_01v8_lvt LO HI VGND  VNB

#                cell   role  type              anode  cathode
lasso::junction  diode  D     diode_pw2nd_05v5  VNB    DIODE

lasso::size tie   1 {MP {0.42 1} MN {0.42 1}}
lasso::size decap 4 {MP {1.12 4} MN {0.80 4}}
lasso::size tap   1 {}
# diode: role {w l}, the diffusion's x and y extent in um
lasso::size diode 2 {D {0.65 0.67}}
lasso::size fill  1 {}
lasso::size fill  2 {}
lasso::size fill  4 {}
