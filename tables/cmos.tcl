# CMOS reference family, run at 1.80 V, on the same template as DLS.
# Buffers' pull-ups are pfet_01v8_hvt, as in every kit hd cell: with
# pfet_01v8 they leaked about 200 times the kit's at 1.80 V tt (issue 12;
# reports/kit_cmos.md).  The inverters keep pfet_01v8: an hvt pfet at the
# template's widest (1.52 um: its HVTP keeps half of hvtp.2 below the top
# edge) against the narrowest nfet (0.42 um) leaves their FO4 rise and fall
# 15.5-16.3% apart (inv_2 to inv_16), past the family's 15%; their leakage
# stays in FIGURES.md until a wider pull-up fits the template.
# Plan columns run left to right.  A column is {stack TOPS BOTS} (pfets over
# nfets), {top TOPS} or {bot BOTS}, each side a list of devices in one
# diffusion, left to right; the k-th top and bottom devices share their
# gates.  Each device's fingers lie side by side, alternating its two nets
# from the net it shares with the device before it (the first device from
# its source, or its drain when only that lets the next one follow): {MNA
# MNB} with MNA s=VGND d=s1 and MNB s=s1 d=Y is
# VGND |A| s1 |B| Y in series, {MPA MPB} on VPWR and Y is VPWR |A| Y |B| VPWR
# in parallel, and at two fingers each s1 |A| VGND |A| s1 |B| Y |B| s1.

lasso::celltype inv {
    family cmos pins {A input Y output} function {Y !A}
    plan {{stack MP MN}}
}
# A buffer is two inverter stages with a stage ratio of 4 (first stage a
# quarter of the second) for least area at fanout-4 delay.  Clock buffers
# had a ratio of 2 and a first stage of at least 2 fingers, for insertion
# delay; issue 12 found that first stage took several times the kit's input
# capacitance and twice its energy per transition, so they now use the kit's
# ratio of 4 as well (reports/clkbuf_kit.md tabulates their insertion delay
# and skew against the kit, reports/kit_cmos.md their energy).  Balanced,
# clkbuf_16 has buf_16's sizes; it keeps its name for clock-tree lists.  `make balance` sizes the output stage's pfet
# against its nfet for equal rise and fall; the first stage keeps its widths,
# those of the balanced inverter (MN 0.42 against the hvt MP at its widest):
# with a wider first-stage nfet X rose late and the output stage's nfet
# grew to 1.07 um to match, at 1.5-1.9 times the kit's energy.
lasso::celltype buf {
    family cmos pins {A input Y output} function {Y A} stage_ratio 4
    plan {{stack MP1 MN1} {stack MP2 MN2}}
}
lasso::celltype clkbuf {
    family cmos pins {A input Y output} function {Y A} topology buf stage_ratio 4
    plan {{stack MP1 MN1} {stack MP2 MN2}}
}
# Two- and three-input gates: one stack, the pull-ups in one diffusion and the
# pull-downs in another, each input's gates one run under its own strap
# (gen/place.tcl).  The series side is the weak one.  A nand's series nfets
# (A next to VGND) are wider than the inverter's.  A nor's series hvt pfets
# take three fingers per drive against its nfets' one: with two at their
# widest (1.52 um) nor2_1's rise through B stayed 23% behind its fall at the
# narrowest nfets, past the 15% limit (`make balance` on the worst input,
# sim/bench.tcl, sets the widths below).  nand3 is built on request
# (`library no`): the library stops at two inputs until the blocks use more.
lasso::celltype nand2 {
    family cmos pins {A input B input Y output} function {Y !(A&B)}
    plan {{stack {MPA MPB} {MNA MNB}}}
}
lasso::celltype nor2 {
    family cmos pins {A input B input Y output} function {Y !(A|B)}
    plan {{stack {MPA MPB} {MNA MNB}}}
}
lasso::celltype nand3 {
    family cmos pins {A input B input C input Y output} function {Y !(A&B&C)} library no
    plan {{stack {MPA MPB MPC} {MNA MNB MNC}}}
}

#              cell  role  type          d  g  s     b
lasso::device  inv   MP    pfet_01v8     Y  A  VPWR  VPB
lasso::device  inv   MN    nfet_01v8     Y  A  VGND  VNB

lasso::device  buf   MP1   pfet_01v8_hvt X  A  VPWR  VPB
lasso::device  buf   MN1   nfet_01v8     X  A  VGND  VNB
lasso::device  buf   MP2   pfet_01v8_hvt Y  X  VPWR  VPB
lasso::device  buf   MN2   nfet_01v8     Y  X  VGND  VNB

lasso::device  nand2 MPA   pfet_01v8_hvt Y  A  VPWR  VPB
lasso::device  nand2 MPB   pfet_01v8_hvt Y  B  VPWR  VPB
lasso::device  nand2 MNA   nfet_01v8     s1 A  VGND  VNB
lasso::device  nand2 MNB   nfet_01v8     Y  B  s1    VNB

lasso::device  nor2  MPA   pfet_01v8_hvt s1 A  VPWR  VPB
lasso::device  nor2  MPB   pfet_01v8_hvt Y  B  s1    VPB
lasso::device  nor2  MNA   nfet_01v8     Y  A  VGND  VNB
lasso::device  nor2  MNB   nfet_01v8     Y  B  VGND  VNB

lasso::device  nand3 MPA   pfet_01v8_hvt Y  A  VPWR  VPB
lasso::device  nand3 MPB   pfet_01v8_hvt Y  B  VPWR  VPB
lasso::device  nand3 MPC   pfet_01v8_hvt Y  C  VPWR  VPB
lasso::device  nand3 MNA   nfet_01v8     s1 A  VGND  VNB
lasso::device  nand3 MNB   nfet_01v8     s2 B  s1    VNB
lasso::device  nand3 MNC   nfet_01v8     Y  C  s2    VNB

lasso::size inv 1 {MP {1.61 1} MN {0.65 1}}
lasso::size inv 2 {MP {1.61 2} MN {0.61 2}}
lasso::size inv 4 {MP {1.61 4} MN {0.60 4}}
lasso::size inv 8 {MP {1.61 8} MN {0.55 8}}
lasso::size inv 16 {MP {1.61 16} MN {0.46 16}}

lasso::size buf 2 {MP1 {1.52 1} MN1 {0.42 1} MP2 {1.52 2} MN2 {0.42 2}}
lasso::size buf 8 {MP1 {1.52 2} MN1 {0.42 2} MP2 {1.52 8} MN2 {0.42 8}}
lasso::size buf 16 {MP1 {1.52 4} MN1 {0.42 4} MP2 {1.52 16} MN2 {0.42 16}}

lasso::size clkbuf 4 {MP1 {1.52 1} MN1 {0.42 1} MP2 {1.52 4} MN2 {0.42 4}}
lasso::size clkbuf 16 {MP1 {1.52 4} MN1 {0.42 4} MP2 {1.52 16} MN2 {0.42 16}}

lasso::size nand2 1 {MPA {1.52 1} MPB {1.52 1} MNA {0.58 1} MNB {0.58 1}}
lasso::size nand2 2 {MPA {1.52 2} MPB {1.52 2} MNA {0.64 2} MNB {0.64 2}}

lasso::size nor2 1 {MPA {1.25 3} MPB {1.25 3} MNA {0.42 1} MNB {0.42 1}}
lasso::size nor2 2 {MPA {1.30 6} MPB {1.30 6} MNA {0.42 2} MNB {0.42 2}}

lasso::size nand3 1 {MPA {1.52 1} MPB {1.52 1} MPC {1.52 1} MNA {0.80 1} MNB {0.80 1} MNC {0.80 1}}
