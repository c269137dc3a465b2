# XOR guard against the kit: no cell of ours may equal a sky130_fd_sc_hd cell.
#   klayout -b -r tests/xor_kit.py -rd cells="A.gds B.gds ..." -rd kit=KIT.gds
# For each of our cells, XOR its diff, poly, li1 and met1 against every kit
# cell, lower-left corners of the boundaries aligned, in each of four
# orientations; report the kit cell with the smallest XOR area, as a fraction
# of our cell's shape area.  A pair that XORs to nothing fails.
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def boundary(ly, cell, shapes):
    """The cell's prBoundary box, or the bounding box of its shapes."""
    r = db.Region(cell.begin_shapes_rec(ly.layer(235, 4)))
    if not r.is_empty():
        return r.bbox()
    return shapes.bbox()


def cell_layers(ly, cell):
    """Shapes of the four layers, each moved so the boundary starts at 0,0."""
    regs = [db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged() for l, d in LAYERS]
    allr = db.Region()
    for r in regs:
        allr += r
    b = boundary(ly, cell, allr)
    return regs, b


def oriented(regs, b, rot):
    """Regions in orientation rot, moved so the boundary's lower-left is 0,0."""
    t = db.Trans(rot, db.Vector(0, 0))
    tb = b.transformed(t)
    shift = db.Trans(db.Vector(-tb.left, -tb.bottom))
    return [r.transformed(shift * t) for r in regs]


kit_ly = db.Layout()
kit_ly.read(kit)
kit_cells = []
for c in kit_ly.each_cell():
    if not c.name.startswith("sky130_fd_sc_hd__"):
        continue
    regs, b = cell_layers(kit_ly, c)
    if b.empty():
        continue
    scale = kit_ly.dbu
    kit_cells.append((c.name, {o: oriented(regs, b, rot) for o, rot in ORIENT.items()}, scale))

for path in cells.split():
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    regs, b = cell_layers(ly, top)
    ours = oriented(regs, b, db.Trans.R0)
    if abs(ly.dbu - kit_ly.dbu) > 1e-12:
        raise SystemExit(f"dbu differs: {ly.dbu} vs {kit_ly.dbu}")
    area = sum(r.area() for r in ours)
    best = None
    for name, orients, _ in kit_cells:
        for o, theirs in orients.items():
            x = sum((a ^ t).area() for a, t in zip(ours, theirs))
            if best is None or x < best[0]:
                best = (x, name, o)
    x, name, o = best
    frac = x / area if area else 0.0
    status = "PASS" if x > 0 else "FAIL"
    print(f"RESULT {status} {top.name} xor_kit nearest {name} ({o}): XOR {frac * 100:.1f}% of our shape area")
