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


def _strip(cell, xc: int, wf: int, y_lo: int, y_hi: int) -> None:
    """A contacted S/D strip: licon+mcon column over diff, li, met1 from y_lo to y_hi."""
    a = cut_array(cell, "licon", 170, 190, xc - 85, 60, xc + 85, wf - 60)
    cut_array(cell, "mcon", 170, 190, xc - 85, 60, xc + 85, wf - 60)
    rect(cell, "li", xc - 85, a.bottom - 80, xc + 85, a.top + 80)
    rect(cell, "met1", xc - 115, min(y_lo, a.bottom - 60), xc + 115, max(y_hi, a.top + 60))


def _core(cell, wf: int, l: int, nfing: int, sd_impl: str):
    """Diffusion, gates, strips, rails and the gate pad; returns (d, g, s) met1 boxes."""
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
            _strip(cell, xc, wf, 0, d_rail.top)
        else:
            _strip(cell, xc, wf, s_rail.bottom, wf)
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


def _ring(cell, inner: kdb.Box, tap_impl: str) -> kdb.Box:
    """Tap ring (tap, licon, li, mcon, met1) just outside `inner`; returns the bottom met1 side."""
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    X1, Y1, X2, Y2 = x1 - RING_W, y1 - RING_W, x2 + RING_W, y2 + RING_W
    sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
    bottom = None
    for k, (a, b, c, d) in enumerate(sides):
        rect(cell, "tap", a, b, c, d)
        horiz = k < 2
        # cuts: horizontal sides own the corners (first cut 0.16 um in, so the li, 0.08 in,
        # overlaps it by 0.08 along the side: li.5); vertical sides keep 0.2 um off them
        cx1, cy1, cx2, cy2 = (a + 160, b + 120, c - 160, d - 120) if horiz else \
            (a + 120, b + 200, c - 120, d - 200)
        cut_array(cell, "licon", 170, 190, cx1, cy1, cx2, cy2)
        cut_array(cell, "mcon", 170, 190, cx1, cy1, cx2, cy2)
        rect(cell, "li", a + 80, b + 80, c - 80, d - 80) if horiz else \
            rect(cell, "li", a + 80, b - 80, c - 80, d + 80)
        m1 = rect(cell, "met1", a + 60, b + 60, c - 60, d - 60) if horiz else \
            rect(cell, "met1", a + 60, b - 60, c - 60, d + 60)
        bottom = m1 if k == 0 else bottom
    for a, b, c, d in ((X1 - IMPL, Y1 - IMPL, X2 + IMPL, y1 + IMPL),
                       (X1 - IMPL, y2 - IMPL, X2 + IMPL, Y2 + IMPL),
                       (X1 - IMPL, y1 + IMPL, x1 + IMPL, y2 - IMPL),
                       (x2 - IMPL, y1 + IMPL, X2 + IMPL, y2 - IMPL)):
        rect(cell, tap_impl, a, b, c, d)
    return bottom


def fet(cell: kdb.Cell, kind: str, w: float, l: float, nf: int = 1, m: int = 1) -> Pins:
    """Draw an n/p g5v0d10v5 FET: w = total width of one device over its nf fingers (um).

    The m multipliers are drawn as more fingers of the same row (nf*m gates); the kit
    line kit.fet(..., w, l, nf, m) is its schematic.
    """
    if kind not in ("n", "p"):
        raise ValueError("kind is 'n' or 'p'")
    wf, li_ = um(w / nf), um(l)
    if abs(wf * nf - w * 1000) > 1 or wf < 420 or li_ < 500:
        raise ValueError(f"w/nf={w / nf:g} must be >= 0.42 on the 5 nm grid, l >= 0.5")
    sd_impl = "nsdm" if kind == "n" else "psdm"
    d, g, s = _core(cell, wf, li_, nf * m, sd_impl)
    return Pins(d, g, s, guard(cell, kind), cell.bbox())


def guard(cell: kdb.Cell, kind: str) -> kdb.Box:
    """Tap ring around everything in the cell, nwell (pfet) and hvi; returns ring met1 (bottom)."""
    inner = cell.bbox().enlarged(RING_GAP, RING_GAP)
    b = _ring(cell, inner, "psdm" if kind == "n" else "nsdm")
    outer = inner.enlarged(RING_W, RING_W)
    if kind == "p":
        outer = outer.enlarged(NW_ENC, NW_ENC)
        rect(cell, "nwell", outer.left, outer.bottom, outer.right, outer.top)
    hv = outer.enlarged(HVI_ENC, HVI_ENC)
    rect(cell, "hvi", hv.left, hv.bottom, hv.right, hv.top)
    return b


def nfet(cell, w, l, nf=1, m=1) -> Pins:
    return fet(cell, "n", w, l, nf, m)


def pfet(cell, w, l, nf=1, m=1) -> Pins:
    return fet(cell, "p", w, l, nf, m)


def mim_cap(cell: kdb.Cell, w: float, l: float, tab: float = 2.0) -> MimPins:
    """cap_mim_m3_1 of w x l um: capm over met3, via3 array to a met4 top plate.

    The met3 bottom plate gets a `tab`-um extension on its left side for connection;
    keep other met3 >= 1.34 um from the capm edge (capm.11).
    """
    cw, cl = um(w), um(l)
    if cw < 1000 or cl < 1000:
        raise ValueError("capm sides must be >= 1 um")
    rect(cell, "capm", 0, 0, cw, cl)
    m3 = rect(cell, "met3", -140 - um(tab), -140, cw + 140, cl + 140)
    cut_array(cell, "via3", 200, 200, 140, 140, cw - 140, cl - 140)
    top = rect(cell, "met4", 0, 0, cw, cl)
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


__all__ = ["Pins", "MimPins", "fet", "guard", "nfet", "pfet", "mim_cap", "label", "L", "snap"]
