"""Routing primitives: layers, rectangles, metal wires and via stacks (nm integer grid).

All coordinates are in database units of 1 nm (layout.dbu = 0.001); every helper snaps
to the 5 nm manufacturing grid so the offgrid checks stay clean.
"""
from __future__ import annotations

import klayout.db as kdb

# GDS layer/datatype (sky130A.tech cifinput).
L = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "npc": (95, 20),
    "met1.pin": (68, 16), "met1.label": (68, 5), "met2.pin": (69, 16), "met2.label": (69, 5),
    "met3.pin": (70, 16), "met3.label": (70, 5), "met4.pin": (71, 16), "met4.label": (71, 5),
    "li.pin": (67, 16), "li.label": (67, 5),
}
GRID = 5

# Metal stack: layer name -> (min width, min spacing), nm.
METAL = {"li": (170, 170), "met1": (140, 140), "met2": (140, 140),
         "met3": (300, 300), "met4": (300, 300)}
# Cut between layer k and k+1: (cut, size, spacing, lower enclosure, upper enclosure).
# Enclosures are all-around values that satisfy the "one side" variants as well.
CUTS = [
    ("li", "met1", "mcon", 170, 190, 0, 60),
    ("met1", "met2", "via1", 150, 170, 85, 85),
    ("met2", "met3", "via2", 200, 200, 85, 65),
    ("met3", "met4", "via3", 200, 200, 90, 65),
]
STACK = ["li", "met1", "met2", "met3", "met4"]


def snap(v: float) -> int:
    return int(round(v / GRID)) * GRID


def um(v: float) -> int:
    """Microns to nm on the 5 nm grid."""
    return snap(v * 1000.0)


def layer(cell: kdb.Cell, name: str) -> int:
    lay = cell.layout()
    ln, dt = L[name]
    return lay.layer(ln, dt)


def rect(cell: kdb.Cell, name: str, x1: int, y1: int, x2: int, y2: int) -> kdb.Box:
    """Insert a rectangle (nm) on a named layer; returns the box."""
    box = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def wire(cell: kdb.Cell, name: str, pts, width: int | None = None) -> list[kdb.Box]:
    """Manhattan wire through points [(x, y), ...] (nm) as overlapping rectangles."""
    w = snap(width or METAL[name][0])
    h = w // 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wire segments must be horizontal or vertical")
        boxes.append(rect(cell, name, min(xa, xb) - h, min(ya, yb) - h,
                          max(xa, xb) + h, max(ya, yb) + h))
    return boxes


def cut_array(cell, cut, size, space, x1, y1, x2, y2):
    """Centered array of square cuts that fits in the box (x1,y1,x2,y2)."""
    pitch = size + space
    nx = max(1, (x2 - x1 - size) // pitch + 1)
    ny = max(1, (y2 - y1 - size) // pitch + 1)
    ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
    return kdb.Box(ox, oy, ox + (nx - 1) * pitch + size, oy + (ny - 1) * pitch + size)


def via_stack(cell: kdb.Cell, x: int, y: int, bottom: str, top: str,
              w: int = 0, h: int = 0) -> kdb.Box:
    """Stack of vias from `bottom` to `top` metal centred at (x, y) (nm).

    w x h is the cut area wanted (0 = one cut); every landing pad is sized to enclose the
    cuts and meet the min width/area of its layer. Returns the top pad box.
    """
    i0, i1 = STACK.index(bottom), STACK.index(top)
    if i1 <= i0:
        raise ValueError("top must be above bottom")
    pads = {}
    for lo, hi, cut, size, space, enc_lo, enc_hi in CUTS[i0:i1]:
        cw, ch = max(w, size), max(h, size)
        x1, y1 = snap(x - cw / 2), snap(y - ch / 2)
        x2, y2 = x1 + snap(cw), y1 + snap(ch)
        cut_array(cell, cut, size, space, x1, y1, x2, y2)
        for name, enc in ((lo, enc_lo), (hi, enc_hi)):
            b = kdb.Box(x1 - enc, y1 - enc, x2 + enc, y2 + enc)
            pads[name] = pads[name] + b if name in pads else b
    top_box = None
    for name, b in pads.items():
        b = _min_area(name, b)
        rect(cell, name, b.left, b.bottom, b.right, b.top)
        top_box = b if name == top else top_box
    return top_box


MIN_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}


def _min_area(name: str, b: kdb.Box) -> kdb.Box:
    """Grow a pad symmetrically in y until it meets its layer's width and area minima."""
    wmin = METAL[name][0]
    if b.width() < wmin:
        d = snap((wmin - b.width()) / 2 + GRID / 2)
        b = kdb.Box(b.left - d, b.bottom, b.right + d, b.top)
    if b.height() < wmin:
        d = snap((wmin - b.height()) / 2 + GRID / 2)
        b = kdb.Box(b.left, b.bottom - d, b.right, b.top + d)
    while b.width() * b.height() < MIN_AREA[name]:
        b = kdb.Box(b.left, b.bottom - GRID, b.right, b.top + GRID)
    return b


def pin(cell: kdb.Cell, metal: str, box: kdb.Box, name: str) -> None:
    """Pin shape + text label on `metal` over box (Magic reads these as ports)."""
    rect(cell, metal + ".pin", box.left, box.bottom, box.right, box.top)
    lay = cell.layout()
    ln, dt = L[metal + ".label"]
    cell.shapes(lay.layer(ln, dt)).insert(kdb.Text(name, kdb.Trans(box.center().x, box.center().y)))


def place(parent: kdb.Cell, child: kdb.Cell, dx: int, dy: int) -> kdb.Trans:
    """Instantiate child in parent at (dx, dy) nm; returns the transformation."""
    t = kdb.Trans(dx, dy)
    parent.insert(kdb.CellInstArray(child.cell_index(), t))
    return t


def moved(obj, t: kdb.Trans):
    """A copy of a Pins/MimPins (or a Box) with every box transformed by t."""
    if isinstance(obj, kdb.Box):
        return obj.transformed(t)
    import dataclasses
    return dataclasses.replace(obj, **{f.name: getattr(obj, f.name).transformed(t)
                                       for f in dataclasses.fields(obj)})
