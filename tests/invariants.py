# Template invariants read back from a cell's GDS.
#   klayout -b -r tests/invariants.py -rd gds=CELL.gds -rd template=TEMPLATE.txt
# TEMPLATE.txt is `tclsh gen/list.tcl template`.  Prints one RESULT line per check.
import klayout.db as db

tmpl = {}
for line in open(template):
    k, _, v = line.strip().partition(" ")
    tmpl[k] = v

ly = db.Layout()
ly.read(gds)
top = ly.top_cell()
name = top.name
dbu = ly.dbu
um = lambda v: int(round(float(v) / dbu))


def region(l, d):
    return db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()


def result(check, ok, figure):
    print(f"RESULT {'PASS' if ok else 'FAIL'} {name} {check} {figure}")


H, SITE = um(tmpl["cell_h"]), um(tmpl["site_w"])
boundary = region(235, 4)
bb = boundary.bbox()
result("height", bb.bottom == 0 and bb.height() == H and boundary.count() == 1,
       f"{bb.height() * dbu:.3f} um (template {tmpl['cell_h']})")
result("width", bb.left == 0 and bb.width() > 0 and bb.width() % SITE == 0,
       f"{bb.width() * dbu:.3f} um = {bb.width() / SITE:g} sites of {tmpl['site_w']}")

# Rails: the met1 shape on each cell edge is the full width, rail_w high, centred.
RW = um(tmpl["rail_w"])
m1 = region(68, 20)
rails_off = []
for net, y in (("VGND", 0), ("VPWR", H)):
    probe = db.Region(db.Box(bb.left, y - 1, bb.right, y + 1))
    rail = m1.interacting(probe).bbox()
    if rail != db.Box(bb.left, y - RW // 2, bb.right, y + RW // 2):
        rails_off.append(f"{net} {rail.left * dbu:.3f},{rail.bottom * dbu:.3f} to {rail.right * dbu:.3f},{rail.top * dbu:.3f}")
result("rails", not rails_off, f"met1 {RW * dbu:.3f} um centred on y=0 and y={tmpl['cell_h']}"
       + (f"; off: {', '.join(rails_off)}" if rails_off else ""))

NW = um(tmpl["nwell_y"])
nwell = region(64, 20)
nw_ok = not nwell.is_empty() and all(p.bbox().bottom == NW for p in nwell.each())
result("nwell", nw_ok, f"nwell bottom at {', '.join(sorted({f'{p.bbox().bottom * dbu:.3f}' for p in nwell.each()}))} (template {tmpl['nwell_y']})")

sc = region(81, 4)
result("areaid_sc", (sc ^ boundary).is_empty() and not sc.is_empty(),
       "areaid.standardc equals the boundary" if (sc ^ boundary).is_empty() else f"areaid.standardc {sc.bbox()} vs boundary {bb}")

# Pins: every li1 pin text (one inside a 67/16 pin shape; inner nets carry
# plain labels) sits at a track crossing, on li1 that holds a contact landing
# there, with no met1 over the landing.
X0, PX = um(tmpl["track_x0"]), um(tmpl["track_pitch_x"])
Y0, PY = um(tmpl["track_y0"]), um(tmpl["track_pitch_y"])
h = um(0.085)
li = region(67, 20)
pin_shapes = region(67, 16)
bad, pins = [], []
for s in top.shapes(ly.layer(67, 5)).each():
    if not s.is_text():
        continue
    x, y = s.text_pos.x, s.text_pos.y
    if not pin_shapes.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
        continue
    land = db.Region(db.Box(x - h, y - h, x + h, y + h))
    on_grid = (x - X0) % PX == 0 and (y - Y0) % PY == 0
    covered = (land - li).is_empty()
    free = (land & m1).is_empty()
    pins.append(s.text_string)
    if not (on_grid and covered and free):
        bad.append(f"{s.text_string}@({x * dbu:.3f},{y * dbu:.3f}) grid={on_grid} li1={covered} met1free={free}")
result("pins", not bad, "; ".join(bad) if bad else
       (f"{' '.join(sorted(pins))} on li1 at track crossings, met1 free" if pins else "no signal pins"))
