"""Hand-drawn SKY130A devices: 3.3 V (g5v0d10v5) MOSFETs with guard rings, MIM caps.

Geometry is in nm on the 5 nm grid (layout.dbu must be 0.001). Every function draws into
a given klayout.db cell and returns the met1 (FET) or met3/met4 (MIM) connection boxes.

FET floor plan (nf*m gate fingers in one row, shared diffusions):
    drain rail (met1)   ------------------------------
    poly gate bar       g-pad ==========================
    diffusion           |S| G |D| G |S| G |D| ... strips: li + met1 on licon/mcon columns
    source rail (met1)  ------------------------------
all inside a tap ring (p-tap for nfet, n-tap in an nwell for pfet) under hvi.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .route import L, cut_array, pin, rect, snap, um, via_stack

SD = 290          # contacted source/drain strip width (matches kit.fet ad = 0.29 * w)
ENDCAP = 150      # gate poly past diff (poly.8 >= 0.13)
RING_GAP = 400    # core bbox (met1/poly/diff) to inner tap-ring edge
RING_W = 410      # tap ring width: licon 0.17 + 0.12 each side
IMPL = 125        # nsdm/psdm enclosure of diff/tap
NW_ENC = 330      # nwell over MV p-diff / n-tap
HVI_ENC = 400     # hvi past everything it covers (past nwell for pfet)


@dataclass
class Pins:
    """met1 connection boxes (nm) of a FET: drain, gate, source, body (ring, bottom side)."""
    d: kdb.Box
    g: kdb.Box
    s: kdb.Box
    b: kdb.Box
    bbox: kdb.Box


@dataclass
class MimPins:
    """Top plate (met4) and bottom plate tab (met3) boxes, nm."""
    top: kdb.Box
    bot: kdb.Box
    bbox: kdb.Box


def _strip(cell, xc: int, wf: int, y_lo: int, y_hi: int, rail: kdb.Box | None = None) -> None:
    """A contacted S/D strip: licon+mcon column over diff, li, met1 from y_lo to y_hi.

    With `rail` (a met1 rail above or below the diffusion) the strip is bare: li only, run
    on to the rail and joined to it by one mcon, no met1 along the strip (less capacitance
    on a signal node; adds about 0.25 kohm of li per 10 um strip, in parallel over the
    strips)."""
    a = cut_array(cell, "licon", 170, 190, xc - 85, 60, xc + 85, wf - 60)
    if rail is not None:
        yc = rail.center().y
        rect(cell, "li", xc - 85, min(a.bottom - 80, yc - 85), xc + 85, max(a.top + 80, yc + 85))
        rect(cell, "mcon", xc - 85, yc - 85, xc + 85, yc + 85)
        return
    cut_array(cell, "mcon", 170, 190, xc - 85, 60, xc + 85, wf - 60)
    rect(cell, "li", xc - 85, a.bottom - 80, xc + 85, a.top + 80)
    rect(cell, "met1", xc - 115, min(y_lo, a.bottom - 60), xc + 115, max(y_hi, a.top + 60))


def _core(cell, wf: int, l: int, nfing: int, sd_impl: str, bare: str = ""):
    """Diffusion, gates, strips, rails and the gate pad; returns (d, g, s) met1 boxes.
    bare: "d" or "s" draws that terminal's strips bare (li to the rail, see _strip)."""
    pitch = SD + l
    xr = nfing * pitch + SD
    rect(cell, "diff", 0, 0, xr, wf)
    rect(cell, sd_impl, -IMPL, -IMPL, xr + IMPL, wf + IMPL)
    bar_lo, bar_hi = wf + 300, wf + 670
    s_rail = rect(cell, "met1", 30, -500, xr - 30, -210)
    last_d = nfing if nfing % 2 else nfing - 1
    d_rail = rect(cell, "met1", pitch + 30, wf + 900, last_d * pitch + SD - 30, wf + 1190)
    for i in range(nfing + 1):
        xc = i * pitch + SD // 2
        if i % 2:
            _strip(cell, xc, wf, 0, d_rail.top, d_rail if bare == "d" else None)
        else:
            _strip(cell, xc, wf, s_rail.bottom, wf, s_rail if bare == "s" else None)
    for i in range(nfing):
        x0 = i * pitch + SD
        rect(cell, "poly", x0, -ENDCAP, x0 + l, bar_hi)
    rect(cell, "poly", -600, bar_lo, nfing * pitch, bar_hi)
    gx, gy = -400, (bar_lo + bar_hi) // 2
    rect(cell, "licon", gx - 85, gy - 85, gx + 85, gy + 85)
    rect(cell, "npc", gx - 185, gy - 185, gx + 185, gy + 185)
    rect(cell, "li", gx - 165, gy - 125, gx + 165, gy + 125)
    g_pad = via_stack(cell, gx, gy, "li", "met1")
    return d_rail, g_pad, s_rail


def _ring(cell, inner: kdb.Box, tap_impl: str,
          met1_sides: tuple[int, ...] = (0, 1, 2, 3)) -> dict[int, kdb.Box]:
    """Tap ring (tap, licon, li, mcon, met1) just outside `inner`; returns the met1 box per
    side drawn (0 bottom, 1 top, 2 left, 3 right). Sides not in met1_sides stop at li
    (contacted tap, li ring closed at the corners), with no mcon and no met1."""
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    X1, Y1, X2, Y2 = x1 - RING_W, y1 - RING_W, x2 + RING_W, y2 + RING_W
    sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
    m1_sides = {}
    for k, (a, b, c, d) in enumerate(sides):
        rect(cell, "tap", a, b, c, d)
        horiz = k < 2
        # cuts: horizontal sides own the corners (first cut 0.16 um in, so the li, 0.08 in,
        # overlaps it by 0.08 along the side: li.5); vertical sides keep 0.2 um off them
        cx1, cy1, cx2, cy2 = (a + 160, b + 120, c - 160, d - 120) if horiz else \
            (a + 120, b + 200, c - 120, d - 200)
        cut_array(cell, "licon", 170, 190, cx1, cy1, cx2, cy2)
        rect(cell, "li", a + 80, b + 80, c - 80, d - 80) if horiz else \
            rect(cell, "li", a + 80, b - 80, c - 80, d + 80)
        if k not in met1_sides:
            continue
        cut_array(cell, "mcon", 170, 190, cx1, cy1, cx2, cy2)
        m1 = rect(cell, "met1", a + 60, b + 60, c - 60, d - 60) if horiz else \
            rect(cell, "met1", a + 60, b - 60, c - 60, d + 60)
        m1_sides[k] = m1
    for a, b, c, d in ((X1 - IMPL, Y1 - IMPL, X2 + IMPL, y1 + IMPL),
                       (X1 - IMPL, y2 - IMPL, X2 + IMPL, Y2 + IMPL),
                       (X1 - IMPL, y1 + IMPL, x1 + IMPL, y2 - IMPL),
                       (x2 - IMPL, y1 + IMPL, X2 + IMPL, y2 - IMPL)):
        rect(cell, tap_impl, a, b, c, d)
    return m1_sides


def fet(cell: kdb.Cell, kind: str, w: float, l: float, nf: int = 1, m: int = 1,
        light_ring: bool = False, bare: str = "") -> Pins:
    """Draw an n/p g5v0d10v5 FET: w = total width of one device over its nf fingers (um).

    The m multipliers are drawn as more fingers of the same row (nf*m gates); the kit
    line kit.fet(..., w, l, nf, m) is its schematic. light_ring: met1 on the ring's bottom
    side only (a body on a signal node: less wiring capacitance on it); bare: "d" or "s"
    draws that terminal's strips without met1 (see _strip).
    """
    if kind not in ("n", "p"):
        raise ValueError("kind is 'n' or 'p'")
    wf, li_ = um(w / nf), um(l)
    if abs(wf * nf - w * 1000) > 1 or wf < 420 or li_ < 500:
        raise ValueError(f"w/nf={w / nf:g} must be >= 0.42 on the 5 nm grid, l >= 0.5")
    sd_impl = "nsdm" if kind == "n" else "psdm"
    d, g, s = _core(cell, wf, li_, nf * m, sd_impl, bare)
    return Pins(d, g, s, guard(cell, kind, (0,) if light_ring else (0, 1, 2, 3)), cell.bbox())


def guard(cell: kdb.Cell, kind: str, met1_sides: tuple[int, ...] = (0, 1, 2, 3)) -> kdb.Box:
    """Tap ring around everything in the cell, nwell (pfet) and hvi; returns ring met1 (bottom)."""
    inner = cell.bbox().enlarged(RING_GAP, RING_GAP)
    b = _ring(cell, inner, "psdm" if kind == "n" else "nsdm", met1_sides)[0]
    outer = inner.enlarged(RING_W, RING_W)
    if kind == "p":
        outer = outer.enlarged(NW_ENC, NW_ENC)
        rect(cell, "nwell", outer.left, outer.bottom, outer.right, outer.top)
    hv = outer.enlarged(HVI_ENC, HVI_ENC)
    rect(cell, "hvi", hv.left, hv.bottom, hv.right, hv.top)
    return b


# Isolated p-well (an NMOS whose body is not VSS): the NMOS and its p-tap ring (the p-well
# body, strapped by the caller) over deep n-well, closed by an n-well ring with an n-tap ring
# on the well supply. Rule numbers: KLayout sky130A_mr.drc name / Magic sky130A.tech name.
#   ISO_HOLE   p-tap ring to the n-well hole edge 0.30: MV p-tap to nwell >= 0.13 (diff/tap.11);
#              the NMOS diff is >= 0.34 from it (diff/tap.9) through RING_GAP + RING_W + 0.30;
#              the n-tap ring sits 0.895 from the p-tap ring.
#   ISO_NW_IN  n-well past the dnwell edge inwards 1.10: nwell hole enclosed by dnwell >= 1.03
#              (KLayout nwell.6; Magic "N-well overlap of Deep N-well ... 1.03um inside", nwell.7)
#   ISO_NW_OUT n-well past the dnwell edge outwards 0.50: >= 0.40 (Magic nwell.5a; no KLayout rule)
#   n-well ring width 1.60 >= 0.84 (nwell.1); n-tap ring 0.41 centred in it: nwell encloses
#              the MV n-tap by 0.595 >= 0.33 (diff/tap.19)
#   dnwell: hole + 2 x 1.10 wide, >= 3.0 (KLayout dnwell.1, Magic dnwell.2)
#   hvi over the whole well ring by 0.40 (KLayout nwell.9: HV n-well inside the hv marker;
#              hvi.1 width >= 0.6)
# Placement rules the block placer keeps (block.ISO_GAP, block.ISO_CH): dnwell to dnwell
# >= 6.3 (KLayout dnwell.2, Magic dnwell.3); other n-well to dnwell >= 4.5 (Magic nwell.7,
# "spacing allnwell dnwell 4500 surround_ok"); HV n-well to HV n-well >= 2.0 (Magic nwell.8).
ISO_HOLE = 300
ISO_NW_IN = 1100
ISO_NW_OUT = 500
ISO_NW_W = ISO_NW_IN + ISO_NW_OUT
ISO_DNW_TO_EDGE = ISO_NW_OUT + HVI_ENC      # dnwell edge to the cell's (hvi) edge: 0.90


@dataclass
class IsoPins:
    """The isolated well's n-tap ring: met1 of its top and bottom sides, the dnwell box."""
    top: kdb.Box
    bottom: kdb.Box
    dnwell: kdb.Box


def isolate(cell: kdb.Cell) -> IsoPins:
    """Put everything in the cell (an NMOS with its p-tap ring) into an isolated p-well:
    dnwell under it, an n-well ring over the dnwell edge with an n-tap ring, hvi over all."""
    ptap = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*L["tap"]))).bbox()
    if ptap.empty():
        raise ValueError("isolate: the cell has no p-tap ring")
    hole = ptap.enlarged(ISO_HOLE, ISO_HOLE)
    nw = hole.enlarged(ISO_NW_W, ISO_NW_W)
    for a, b, c, d in ((nw.left, nw.bottom, nw.right, hole.bottom),
                       (nw.left, hole.top, nw.right, nw.top),
                       (nw.left, hole.bottom, hole.left, hole.top),
                       (hole.right, hole.bottom, nw.right, hole.top)):
        rect(cell, "nwell", a, b, c, d)
    dnw = hole.enlarged(ISO_NW_IN, ISO_NW_IN)
    rect(cell, "dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    inner = hole.enlarged((ISO_NW_W - RING_W) // 2, (ISO_NW_W - RING_W) // 2)
    m1 = _ring(cell, inner, "nsdm")
    hv = nw.enlarged(HVI_ENC, HVI_ENC)
    rect(cell, "hvi", hv.left, hv.bottom, hv.right, hv.top)
    return IsoPins(m1[1], m1[0], dnw)


def nfet(cell, w, l, nf=1, m=1) -> Pins:
    return fet(cell, "n", w, l, nf, m)


def pfet(cell, w, l, nf=1, m=1) -> Pins:
    return fet(cell, "p", w, l, nf, m)


MIM_SPINE = 1000          # met4 spine on the plate's left edge (nm)


def mim_cap(cell: kdb.Cell, w: float, l: float, tab: float = 2.0) -> MimPins:
    """cap_mim_m3_1 of w x l um: capm over met3, a via3 column to a met4 spine on its left edge.

    The met3 bottom plate gets a `tab`-um extension on its left side for connection;
    keep other met3 >= 1.34 um from the capm edge (capm.11).
    """
    cw, cl = um(w), um(l)
    if cw < 1000 or cl < 1000:
        raise ValueError("capm sides must be >= 1 um")
    rect(cell, "capm", 0, 0, cw, cl)
    m3 = rect(cell, "met3", -140 - um(tab), -140, cw + 140, cl + 140)
    # The top plate is contacted along one edge only, with no met4 over the rest of it: Magic's
    # sky130A extraction puts the MiM planes out of order (its tech file says so) and counts
    # met4 over the plate as coupling to the bottom plate, where capm shields it. Measured on
    # one 28.72 um plate, top-plate parasitic: 148 fF with a full met4 plate, 53 fF with met4
    # strips at 8 um pitch, 13 fF with this edge spine. One via3 column carries the plate's
    # signal current (about 12 uA per 1.7 pF plate at 100 mV and 11 MHz).
    spine = min(cw, MIM_SPINE)
    top = rect(cell, "met4", 0, 0, spine, cl)
    cut_array(cell, "via3", 200, 200, 140, 140, spine - 140, cl - 140)
    bot = kdb.Box(m3.left, m3.bottom, -140, m3.top)
    return MimPins(top, bot, cell.bbox())


def label(cell: kdb.Cell, pins, names: dict[str, str] | None = None) -> None:
    """Pin + label shapes for a Pins/MimPins: names maps field -> net name (default field)."""
    fields = ("d", "g", "s", "b") if isinstance(pins, Pins) else ("top", "bot")
    metals = {"top": "met4", "bot": "met3"}
    for f in fields:
        net = (names or {}).get(f, f)
        if net:
            pin(cell, metals.get(f, "met1"), getattr(pins, f), net)


__all__ = ["Pins", "MimPins", "IsoPins", "fet", "guard", "isolate", "nfet", "pfet", "mim_cap",
           "label", "L", "snap"]
