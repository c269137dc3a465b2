# DLS family: dynamic leakage-suppression logic (refs: paper 8.2), run at 0.40 V.
# One stage: pull-up   VPWR - MNT nfet(g=out) - n1 - MPT pfet(g=in) - out
#            pull-down out  - MNB nfet(g=in)  - n2 - MPB pfet(g=out) - VGND
# MNT/MPB are the feedback pair: leakier flavours (nfet_01v8_lvt, pfet_01v8) so the
# output can reach the rails at 0.40 V.  A schematic study (0.40 V, 25 C) found:
# all-standard devices give VOH 0.09 V at tt; an hvt MPB holds the output high
# (VOL 0.397 V); an hvt MPT makes the rise 4x slower than the fall; an lvt MNT
# of 1.2 um or more makes the cell bistable.  On extracted cells a standard
# MNB limits the fall (58 ms against a 38 ms rise with MNT and MPB at 0.42 um,
# still 40% apart with MNB at the template's widest 1.29 um), beyond what the
# feedback pair can balance; an lvt MNB of 0.42 um brings the fall to the
# rise (21 / 21 ms) at the same leakage.  So: MNT lvt, MPT standard, MNB lvt,
# MPB standard; `make balance` then sizes MNT against MPB and, where that
# pair can go no further, MPT against MNB (gen/balance.tcl).
# Stripes alternate s,d,s,... from the left; plan columns run left to right.

lasso::celltype dls_inv {
    family dls pins {A input Y output} function {Y !A}
    plan {{stack MPT MNB} {top MPB} {bot MNT}}
}
# Buffers are two DLS stages, each with its own feedback pair.  Buffers use a
# stage ratio of 4 for least area.  The clock buffer shares the topology with
# a ratio of 2 and a first stage of at least 2 fingers: a stronger first stage
# sharpens the clock net's slow edges and lowers insertion delay, at the cost
# of input capacitance.  `make balance` sizes the output stage for equal
# rise and fall; the first stage keeps its widths.
lasso::celltype dls_buf {
    family dls pins {A input Y output} function {Y A} stage_ratio 4
    plan {{stack MPT1 MNB1} {top MPB1} {bot MNT1} {stack MPT2 MNB2} {top MPB2} {bot MNT2}}
}
lasso::celltype dls_clkbuf {
    family dls pins {A input Y output} function {Y A} topology dls_buf stage_ratio 2 first_min 2
    plan {{stack MPT1 MNB1} {top MPB1} {bot MNT1} {stack MPT2 MNB2} {top MPB2} {bot MNT2}}
}

# Two-input gates: the inverter's stage with its input pair split, so the
# leakage-suppressing feedback pair (MNT over the pull-up network, MPB under
# the pull-down one) stays one pair per gate:
#   nand2 pull-up   VPWR - MNT(g=Y) - n1 - (MPTA g=A || MPTB g=B) - Y
#         pull-down Y - MNBB(g=B) - s1 - MNBA(g=A) - n2 - MPB(g=Y) - VGND
#   nor2  pull-up   VPWR - MNT(g=Y) - n1 - MPTA(g=A) - s1 - MPTB(g=B) - Y
#         pull-down Y - (MNBA g=A || MNBB g=B) - n2 - MPB(g=Y) - VGND
# The series stacks put A at the outer node, n2 (nor2: n1), and B next to
# Y, as the CMOS nand2 and nor2 put A next to the rail (tables/cmos.tcl):
# the families' stacks read alike (n2 |A| s1 |B| Y against VGND |A| s1 |B| Y),
# and in both B is the input that need not move s1 to switch Y, the faster
# one for a late signal.
# Input devices at the minimum width, drive from fingers; MNT and MPB start
# at dls_inv's widths until `make balance` sizes them.
lasso::celltype dls_nand2 {
    family dls pins {A input B input Y output} function {Y !(A&B)}
    plan {{stack {MPTA MPTB} {MNBA MNBB}} {top MPB} {bot MNT}}
}
lasso::celltype dls_nor2 {
    family dls pins {A input B input Y output} function {Y !(A|B)}
    plan {{stack {MPTA MPTB} {MNBA MNBB}} {top MPB} {bot MNT}}
}

#              cell     role  type           d     g  s    b
lasso::device  dls_inv  MNT   nfet_01v8_lvt  VPWR  Y  n1   VNB
lasso::device  dls_inv  MPT   pfet_01v8      Y     A  n1   VPB
lasso::device  dls_inv  MNB   nfet_01v8_lvt  Y     A  n2   VNB
lasso::device  dls_inv  MPB   pfet_01v8      VGND  Y  n2   VPB

lasso::device  dls_buf  MNT1  nfet_01v8_lvt  VPWR  X  n1a  VNB
lasso::device  dls_buf  MPT1  pfet_01v8      X     A  n1a  VPB
lasso::device  dls_buf  MNB1  nfet_01v8_lvt  X     A  n2a  VNB
lasso::device  dls_buf  MPB1  pfet_01v8      VGND  X  n2a  VPB
lasso::device  dls_buf  MNT2  nfet_01v8_lvt  VPWR  Y  n1b  VNB
lasso::device  dls_buf  MPT2  pfet_01v8      Y     X  n1b  VPB
lasso::device  dls_buf  MNB2  nfet_01v8_lvt  Y     X  n2b  VNB
lasso::device  dls_buf  MPB2  pfet_01v8      VGND  Y  n2b  VPB

lasso::device  dls_nand2 MNT  nfet_01v8_lvt  VPWR  Y  n1   VNB
lasso::device  dls_nand2 MPTA pfet_01v8      Y     A  n1   VPB
lasso::device  dls_nand2 MPTB pfet_01v8      Y     B  n1   VPB
lasso::device  dls_nand2 MNBA nfet_01v8_lvt  s1    A  n2   VNB
lasso::device  dls_nand2 MNBB nfet_01v8_lvt  Y     B  s1   VNB
lasso::device  dls_nand2 MPB  pfet_01v8      VGND  Y  n2   VPB

lasso::device  dls_nor2 MNT   nfet_01v8_lvt  VPWR  Y  n1   VNB
lasso::device  dls_nor2 MPTA  pfet_01v8      s1    A  n1   VPB
lasso::device  dls_nor2 MPTB  pfet_01v8      Y     B  s1   VPB
lasso::device  dls_nor2 MNBA  nfet_01v8_lvt  Y     A  n2   VNB
lasso::device  dls_nor2 MNBB  nfet_01v8_lvt  Y     B  n2   VNB
lasso::device  dls_nor2 MPB   pfet_01v8      VGND  Y  n2   VPB

# Sizes per drive: role {w nf}.  Written by `make balance`.
lasso::size dls_inv 1 {MNT {0.78 1} MPT {0.42 1} MNB {0.42 1} MPB {0.52 1}}
lasso::size dls_inv 2 {MNT {0.75 2} MPT {0.42 2} MNB {0.42 2} MPB {0.48 2}}
lasso::size dls_inv 4 {MNT {0.78 4} MPT {0.42 4} MNB {0.42 4} MPB {0.46 4}}
lasso::size dls_inv 8 {MNT {0.77 8} MPT {0.42 8} MNB {0.42 8} MPB {0.47 8}}

lasso::size dls_buf 1 {MNT1 {0.60 1} MPT1 {0.42 1} MNB1 {0.42 1} MPB1 {0.60 1} MNT2 {0.60 1} MPT2 {0.42 1} MNB2 {0.42 1} MPB2 {0.60 1}}
lasso::size dls_buf 2 {MNT1 {0.60 1} MPT1 {0.42 1} MNB1 {0.42 1} MPB1 {0.60 1} MNT2 {0.60 2} MPT2 {0.42 2} MNB2 {0.83 2} MPB2 {0.60 2}}
lasso::size dls_buf 4 {MNT1 {0.84 1} MPT1 {0.42 1} MNB1 {0.42 1} MPB1 {0.42 1} MNT2 {0.84 4} MPT2 {0.42 4} MNB2 {0.42 4} MPB2 {0.47 4}}
lasso::size dls_buf 8 {MNT1 {0.84 2} MPT1 {0.42 2} MNB1 {0.42 2} MPB1 {0.42 2} MNT2 {0.84 8} MPT2 {0.42 8} MNB2 {0.42 8} MPB2 {0.42 8}}

lasso::size dls_clkbuf 2 {MNT1 {0.60 2} MPT1 {0.42 2} MNB1 {0.42 2} MPB1 {0.60 2} MNT2 {0.60 2} MPT2 {0.42 2} MNB2 {0.42 2} MPB2 {0.60 2}}
lasso::size dls_clkbuf 4 {MNT1 {0.60 2} MPT1 {0.42 2} MNB1 {0.42 2} MPB1 {0.60 2} MNT2 {0.60 4} MPT2 {0.42 4} MNB2 {0.49 4} MPB2 {0.60 4}}
lasso::size dls_clkbuf 8 {MNT1 {0.60 4} MPT1 {0.42 4} MNB1 {0.42 4} MPB1 {0.60 4} MNT2 {0.60 8} MPT2 {0.42 8} MNB2 {0.87 8} MPB2 {0.60 8}}

lasso::size dls_nand2 1 {MNT {0.76 1} MPTA {0.42 1} MPTB {0.42 1} MNBA {0.42 1} MNBB {0.42 1} MPB {1.27 1}}
lasso::size dls_nand2 2 {MNT {0.76 2} MPTA {0.42 2} MPTB {0.42 2} MNBA {0.42 2} MNBB {0.42 2} MPB {1.27 2}}

lasso::size dls_nor2 1 {MNT {0.93 1} MPTA {0.42 1} MPTB {0.42 1} MNBA {0.42 1} MNBB {0.42 1} MPB {1.27 1}}
lasso::size dls_nor2 2 {MNT {0.93 2} MPTA {0.42 2} MPTB {0.42 2} MNBA {0.42 2} MNBB {0.42 2} MPB {1.27 2}}
