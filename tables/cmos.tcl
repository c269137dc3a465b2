# CMOS reference family, run at 1.80 V, on the same template as DLS.
# Stripes alternate s,d,s,... from the left; plan columns run left to right.

lasso::celltype inv {
    family cmos pins {A input Y output} function {!A}
    plan {{stack MP MN}}
}

#              cell  role  type        d  g  s     b
lasso::device  inv   MP    pfet_01v8   Y  A  VPWR  VPB
lasso::device  inv   MN    nfet_01v8   Y  A  VGND  VNB

lasso::size inv 1  {MP {1.00 1}  MN {0.65 1}}
lasso::size inv 2  {MP {1.00 2}  MN {0.65 2}}
lasso::size inv 4  {MP {1.00 4}  MN {0.65 4}}
lasso::size inv 8  {MP {1.00 8}  MN {0.65 8}}
lasso::size inv 16 {MP {1.00 16} MN {0.65 16}}
