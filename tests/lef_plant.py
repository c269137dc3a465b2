"""Planted damage on a copy of a LEF or tracks file; prints PLANTED CELL WHAT.
  python3 tests/lef_plant.py pin_moved SRC DST MACRO PIN DX   every RECT of PIN shifted DX um in x
  python3 tests/lef_plant.py pin_edge SRC DST MACRO PIN SIDE OFF
      a second RECT on PIN: a copy of its first RECT's left (bottom) half moved
      right (up) until it touches the edge of the pin's shape at SIDE (right,
      top), and OFF um further (0: on the shape, touching its edge; 0.005: one
      grid step off it)
  python3 tests/lef_plant.py site SRC DST MACRO SITE          the MACRO's SITE renamed
  python3 tests/lef_plant.py tracks SRC DST LAYER XOFF XPITCH  LAYER's x tracks moved
"""
import re
import sys


def macro_span(lines, macro):
    start = lines.index(f"MACRO {macro}\n")
    return start, lines.index(f"END {macro}\n", start)


def pin_moved(lines, macro, pin, dx):
    a, b = macro_span(lines, macro)
    p0 = lines.index(f"  PIN {pin}\n", a, b)
    p1 = lines.index(f"  END {pin}\n", p0, b)
    n = 0
    for i in range(p0, p1):
        m = re.match(r"(\s*RECT) (\S+) (\S+) (\S+) (\S+) ;", lines[i])
        if m:
            x0, y0, x1, y1 = map(float, m.groups()[1:])
            lines[i] = f"{m.group(1)} {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;\n"
            n += 1
    if not n:
        raise SystemExit(f"no RECT in PIN {pin} of {macro}")
    return macro, f"pin {pin}: {n} RECT shifted {dx:+g} um in x off its li1"


def pin_edge(lines, macro, pin, side, off):
    a, b = macro_span(lines, macro)
    p0 = lines.index(f"  PIN {pin}\n", a, b)
    p1 = lines.index(f"  END {pin}\n", p0, b)
    rects = [(i, re.match(r"(\s*RECT) (\S+) (\S+) (\S+) (\S+) ;", lines[i])) for i in range(p0, p1)]
    rects = [(i, m.group(1), tuple(map(float, m.groups()[1:]))) for i, m in rects if m]
    if not rects:
        raise SystemExit(f"no RECT in PIN {pin} of {macro}")
    if side not in ("right", "top"):
        raise SystemExit(f"pin_edge: side '{side}' is unknown (allowed: right top)")
    i, head, (x0, y0, x1, y1) = rects[0]
    ax = side == "right"
    # no other rect of the pin reaches past that side: it is the shape's edge
    edge = x1 if ax else y1
    for _, _, (u0, v0, u1, v1) in rects[1:]:
        lo, hi, s0, s1 = (u0, u1, v0, v1) if ax else (v0, v1, u0, u1)
        if lo <= edge < hi and s0 < (y1 if ax else x1) and s1 > (y0 if ax else x0):
            raise SystemExit(f"pin_edge: the {side} side of {pin}'s first RECT is not its shape's edge")
    if ax:
        h = (x1 - x0) / 2
        r = (x1 - h + off, y0, x1 + off, y1)
    else:
        h = (y1 - y0) / 2
        r = (x0, y1 - h + off, x1, y1 + off)
    lines.insert(i + 1, f"{head} {r[0]:.3f} {r[1]:.3f} {r[2]:.3f} {r[3]:.3f} ;\n")
    where = "touching its li1 shape's edge" if off == 0 else f"{off:g} um past its li1 shape's edge"
    half, way = ("left", "right") if ax else ("bottom", "up")
    return macro, f"pin {pin}: a copy of its first RECT's {half} half moved {way} {h + off:.3f} um, {where}"


def site(lines, macro, name):
    a, b = macro_span(lines, macro)
    i = next(i for i in range(a, b) if lines[i].startswith("  SITE "))
    lines[i] = f"  SITE {name} ;\n"
    return macro, f"SITE {name} on {macro}"


def tracks(lines, layer, xoff, xpitch):
    i = next(i for i, l in enumerate(lines) if l.split()[:2] == ["make_tracks", layer])
    lines[i] = re.sub(r"-x_offset \S+ -x_pitch \S+", f"-x_offset {xoff} -x_pitch {xpitch}", lines[i])
    return "lib", f"{layer} x tracks at offset {xoff} pitch {xpitch}"


kind, src, dst, *args = sys.argv[1:]
lines = open(src).readlines()
if kind == "pin_moved":
    cell, what = pin_moved(lines, args[0], args[1], float(args[2]))
elif kind == "pin_edge":
    cell, what = pin_edge(lines, args[0], args[1], args[2], float(args[3]))
elif kind == "site":
    cell, what = site(lines, *args)
elif kind == "tracks":
    cell, what = tracks(lines, *args)
else:
    raise SystemExit(f"damage: '{kind}' is unknown (allowed: pin_moved pin_edge site tracks)")
open(dst, "w").writelines(lines)
print(f"PLANTED {cell} {what}")
