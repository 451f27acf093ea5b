"""Interdigitated common-centroid matched pair (A/B) with end dummies, one row, common source.

Fingers come in pairs around a drain strip; `pattern` orders the pairs, e.g. "ABBA"
(each letter = 2 fingers). Row: dummy | pairs | dummy, every other strip is the source.
    A drains  -> met1 rail on top          B drains -> via1 -> met2 rail below it
    gates     -> poly U under each pair, contact, met1 down, via1 -> met2 rail (A, then B)
    sources   -> met1 rail at the bottom   dummies: gate and diffusions tied to the source
`access` gives one met2 point per pin from which a met2 vertical can rise straight past the
top of the cell without touching any other net's met2: the drains' points sit on their rails,
the gates' and the source's at the row ends (ga and s left of the row, gb right of it).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .devices import ENDCAP, SD, _strip, guard
from .route import pin, rect, um, via_stack


@dataclass
class PairPins:
    """Connection boxes (nm) and their metals: da met1, db met2, ga met2, gb met2, s met1, b met1."""
    da: kdb.Box
    db: kdb.Box
    ga: kdb.Box
    gb: kdb.Box
    s: kdb.Box
    b: kdb.Box
    bbox: kdb.Box
    access: dict          # pin -> (x, y) met2 point (nm), see the module note
    metal = {"da": "met1", "db": "met2", "ga": "met2", "gb": "met2", "s": "met1", "b": "met1"}


def _gate_pair(cell, x0: int, l: int, wf: int, y_rail: int) -> None:
    """Two fingers from x0 joined by a poly bar under the diff, contacted, met1 down to y_rail."""
    x1 = x0 + 2 * l + SD
    rect(cell, "poly", x0, -ENDCAP, x0 + l, wf + ENDCAP)
    rect(cell, "poly", x1 - l, -ENDCAP, x1, wf + ENDCAP)
    rect(cell, "poly", x0, -520, x1, -ENDCAP)
    xc, yc = (x0 + x1) // 2, -355     # li of the contact 0.17 clear of the strips above
    rect(cell, "licon", xc - 85, yc - 85, xc + 85, yc + 85)
    rect(cell, "npc", xc - 185, yc - 185, xc + 185, yc + 185)
    rect(cell, "li", xc - 165, yc - 125, xc + 165, yc + 125)
    via_stack(cell, xc, yc, "li", "met1")
    rect(cell, "met1", xc - 145, y_rail, xc + 145, yc)
    via_stack(cell, xc, y_rail, "met1", "met2")


def pair(cell: kdb.Cell, kind: str, w: float, l: float, pattern: str = "ABBA") -> PairPins:
    """Draw the pair; w is one finger's width (um); device A has 2*pattern.count('A') fingers."""
    if set(pattern) - {"A", "B"} or "A" not in pattern or "B" not in pattern:
        raise ValueError("pattern is a string of A and B, with both")
    wf, gl = um(w), um(l)
    if wf < 420 or gl < 500:
        raise ValueError("finger w >= 0.42, l >= 0.5")
    pitch, npair = SD + gl, len(pattern)
    nstrip = 2 * npair + 3
    xr = (nstrip - 1) * pitch + SD
    rect(cell, "diff", 0, 0, xr, wf)
    rect(cell, "nsdm" if kind == "n" else "psdm", -125, -125, xr + 125, wf + 125)
    y_ga, y_gb, y_s = -900, -1500, -2200
    y_db, y_da = wf + 400, wf + 1000
    s_rail = rect(cell, "met1", 30, y_s, xr - 30, y_s + 290)
    xa = [2 * (k + 1) * pitch + SD // 2 for k, c in enumerate(pattern) if c == "A"]
    xb = [2 * (k + 1) * pitch + SD // 2 for k, c in enumerate(pattern) if c == "B"]
    da = rect(cell, "met1", min(xa) - 115, y_da, max(xa) + 115, y_da + 290)
    for i in range(nstrip):
        xc = i * pitch + SD // 2
        if xc in xa:
            _strip(cell, xc, wf, 0, y_da)
        elif xc in xb:
            _strip(cell, xc, wf, 0, y_db)
            via_stack(cell, xc, y_db, "met1", "met2")
        else:
            _strip(cell, xc, wf, y_s, wf)
    db = rect(cell, "met2", min(xb) - 160, y_db - 160, max(xb) + 160, y_db + 160)
    for xs in (xa, xb):
        y = y_ga if xs is xa else y_gb
        for xc in xs:
            _gate_pair(cell, xc - SD // 2 - gl, gl, wf, y)
    # escapes: ga rail runs left past the row, gb rail right; the source rail runs further left
    # to a via stack; drains take a point on their rails far from each other
    x_ga, x_s, x_gb = -300, -1000, xr + 300
    ga = rect(cell, "met2", x_ga - 160, y_ga - 160, max(xa) + 160, y_ga + 160)
    gb = rect(cell, "met2", min(xb) - 160, y_gb - 160, x_gb + 160, y_gb + 160)
    rect(cell, "met1", x_s - 145, y_s, 30, y_s + 290)
    via_stack(cell, x_s, y_s + 145, "met1", "met2")
    via_stack(cell, min(xa), y_da + 145, "met1", "met2")
    access = {"da": (min(xa), y_da + 145), "db": (max(xb), y_db), "ga": (x_ga, y_ga),
              "gb": (x_gb, y_gb), "s": (x_s, y_s + 145)}
    for x0 in (SD, (nstrip - 2) * pitch + SD):      # dummies: gate tied to both source strips
        rect(cell, "poly", x0, -520, x0 + gl, wf + ENDCAP)
        xc = x0 + gl // 2
        rect(cell, "licon", xc - 85, -420, xc + 85, -250)
        rect(cell, "npc", xc - 185, -520, xc + 185, -150)
        rect(cell, "li", xc - 85, -500, xc + 85, -170)
        via_stack(cell, xc, -335, "li", "met1")
        rect(cell, "met1", x0 - SD // 2 - 115, -480, x0 + gl + SD // 2 + 115, -190)
    return PairPins(da, db, ga, gb, s_rail, guard(cell, kind), cell.bbox(), access)


def label_pair(cell: kdb.Cell, p: PairPins, names: dict[str, str] | None = None) -> None:
    for f, metal in PairPins.metal.items():
        pin(cell, metal, getattr(p, f), (names or {}).get(f, f))
