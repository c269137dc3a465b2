# Damage for the XOR guard: a kit cell copied, flipped and renamed like ours.
#   klayout -b -r tests/kit_copy.py -rd kit=KIT.gds -rd src=NAME -rd dst=NAME -rd out=OUT.gds
import klayout.db as db

kit_ly = db.Layout()
kit_ly.read(kit)
src_cell = kit_ly.cell(src)
ly = db.Layout()
ly.dbu = kit_ly.dbu
top = ly.create_cell(dst)
for li in kit_ly.layer_indexes():
    info = kit_ly.get_info(li)
    region = db.Region(src_cell.begin_shapes_rec(li))
    # flipped about the y axis: the guard must find it in any orientation
    top.shapes(ly.layer(info)).insert(region.transformed(db.Trans(db.Trans.M90, db.Vector(0, 0))))
ly.write(out)
print(f"PLANTED {dst} copy of {src}, mirrored")
