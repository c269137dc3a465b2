# Layout figure of a cell for its datasheet, an SVG drawn from its GDS:
#   klayout -b -r gen/layout_svg.py -rd gds=CELL.gds -rd out=CELL.svg
# Each drawn layer is merged into polygons and written as one path, in the
# kit's colours (sky130A.lyp, meant for a dark background) with its cell
# boundary, labels, a legend and a 1 um scale bar.  Coordinates are whole
# steps of the 5 nm manufacturing grid, polygons sorted: the same GDS geometry
# always gives the same bytes, and the widest cell stays well under 30 KB.
import os
import pya

GRID = 0.005  # um per coordinate step
PX = 40.0     # px per um
# layer, datatype, name, kit colour, fill opacity (None: outline only), bottom to top
LAYERS = [
    (64, 20, "nwell", "#00cc66", 0.25),
    (65, 20, "diff", "#00ff00", 0.4),
    (65, 44, "tap", "#d9cc00", 0.4),
    (66, 20, "poly", "#ff0000", 0.5),
    (125, 44, "lvtn", "#96c8ff", None),
    (78, 44, "hvtp", "#ff8000", None),
    (66, 44, "licon1", "#ffffcc", 0.9),
    (67, 20, "li1", "#ffe6bf", 0.35),
    (67, 44, "mcon", "#ccccd9", 0.9),
    (68, 20, "met1", "#0000ff", 0.35),
]
BOUNDARY = (235, 4)
LABELS = [(67, 5), (68, 5)]
FONT = 'font-family="sans-serif"'


def step(v, dbu):
    return int(round(v * dbu / GRID))


def contour(points, dbu):
    """One closed contour as a path: M to the first point, then h/v/l moves."""
    pts = [(step(p.x, dbu), step(p.y, dbu)) for p in points]
    d = ["M%d %d" % pts[0]]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        dx, dy = x1 - x0, y1 - y0
        if dx and dy:
            d.append("l%d %d" % (dx, dy))
        elif dx:
            d.append("h%d" % dx)
        elif dy:
            d.append("v%d" % dy)
    return "".join(d) + "z"


def layer_path(top, layout, layer, datatype):
    li = layout.find_layer(layer, datatype)
    if li is None:
        return ""
    region = pya.Region(top.begin_shapes_rec(li)).merged()
    dbu = layout.dbu
    parts = []
    for poly in region.each():
        d = contour(poly.each_point_hull(), dbu)
        for h in range(poly.holes()):
            d += contour(poly.each_point_hole(h), dbu)
        parts.append(d)
    return "".join(sorted(parts))


def labels(top, layout):
    found = set()
    for layer, datatype in LABELS:
        li = layout.find_layer(layer, datatype)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                found.add((step(t.x, layout.dbu), step(t.y, layout.dbu), t.string))
            it.next()
    return sorted(found)


def main():
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    box = top.bbox()
    x0, y0, x1, y1 = (step(v, dbu) for v in (box.left, box.bottom, box.right, box.top))
    k = PX * GRID  # px per coordinate step
    margin, head = 20, 34
    cell_w, cell_h = (x1 - x0) * k, (y1 - y0) * k
    legend_x = margin + cell_w + 24
    bnd = layout.find_layer(*BOUNDARY)
    size = pya.Region(top.begin_shapes_rec(bnd)).bbox() if bnd is not None else box
    title = "%s: %.2f um x %.2f um" % (top.name, size.width() * dbu, size.height() * dbu)
    width = int(max(legend_x + 80, 2 * margin + 7 * len(title)))
    height = int(head + cell_h + 44)
    drawn = [(name, colour, opacity, layer_path(top, layout, layer, datatype))
             for layer, datatype, name, colour, opacity in LAYERS]
    drawn = [d for d in drawn if d[3]]
    out_lines = [
        '<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" %s font-size="11">'
        % (width, height, width, height, FONT),
        '<rect width="%d" height="%d" fill="#111"/>' % (width, height),
        '<text x="%d" y="20" fill="#eee" font-size="12">%s</text>' % (margin, title),
        # y up in the cell, down in SVG
        '<g transform="translate(%g %g) scale(%g %g)" stroke-width="%g" fill-rule="evenodd">'
        % (margin - x0 * k, head + y1 * k, k, -k, 1 / k),
    ]
    for name, colour, opacity, d in drawn:
        if opacity is None:
            style = 'fill="none" stroke="%s" stroke-dasharray="%g %g"' % (colour, 4 / k, 3 / k)
        else:
            style = 'fill="%s" fill-opacity="%g" stroke="%s"' % (colour, opacity, colour)
        out_lines.append('<path %s d="%s"/>' % (style, d))
    if bnd is not None:
        out_lines.append('<path fill="none" stroke="#fff" stroke-dasharray="%g %g" d="%s"/>'
                         % (2 / k, 2 / k, layer_path(top, layout, *BOUNDARY)))
    out_lines.append("</g>")
    # labels outlined in the background colour, readable over any layer
    out_lines.append('<g fill="#fff" font-size="10" text-anchor="middle" stroke="#111" stroke-width="2" paint-order="stroke">')
    for x, y, s in labels(top, layout):
        out_lines.append('<text x="%.1f" y="%.1f">%s</text>' % (margin + (x - x0) * k, head + (y1 - y) * k + 4, s))
    out_lines.append("</g>")
    for i, (name, colour, opacity, d) in enumerate(drawn):
        y = head + 4 + 16 * i
        fill = 'fill="none" stroke-dasharray="3 2"' if opacity is None else 'fill="%s" fill-opacity="%g"' % (colour, opacity)
        out_lines.append('<rect x="%g" y="%d" width="14" height="10" %s stroke="%s"/>' % (legend_x, y, fill, colour)
                         + '<text x="%g" y="%d" fill="#eee">%s</text>' % (legend_x + 20, y + 9, name))
    bar_y = head + cell_h + 24
    out_lines += [
        '<path stroke="#eee" stroke-width="2" d="M%d %g h%g"/>' % (margin, bar_y, PX),
        '<text x="%g" y="%g" fill="#eee">1 um</text>' % (margin + PX + 6, bar_y + 4),
        "</svg>",
    ]
    # written beside, then renamed: no half-written figure is left behind
    tmp = "%s.tmp%d" % (out, os.getpid())
    with open(tmp, "w") as f:
        f.write("\n".join(out_lines) + "\n")
    os.replace(tmp, out)


main()
