"""Place and route of the whole filter section (every device of filter.netlist(d) + MIM array).

Floor plan (nm, dbu 0.001), K row pairs stacked bottom to top, spine column, MIM array:

      |  |   VDD rail (met1 + met2 strap) =============================  |  |  |   +-------+
      |  |   P row  (mirrored cells: ring on the rail, pins face down)   |  |  |   |  MIM  |
  pins|  |   channel: one met3 trunk per net (tracks shared, left-edge)  s  p  i . | plates|
      |  |   N row  (cells: ring on the rail, pins face up)              |  |  |   +-------+
      |  |   VSS rail (met1 + met2 strap) =============================  |  |  |
     VSS VDD (next pair above ...)                                       spine column (met2)
   left supply spines (met2 + met4; the supply pins on them)

Every FET of the netlist is one cell (devices.fet, the m multipliers as more fingers of one
row, own tap ring). Each pin that is not the row supply gets a via stack and a straight
vertical into the channel of its pair (met2 from N cells, met4 from P cells, so the two
never meet), then a via onto its net's met3 trunk. Supply sources/bodies strap to the ring,
the ring to the rail by a met1 stub; every rail meets its net's left spine and its spine on
the right (_supply_spines). Nets present in more than one segment (channels, rails,
the MIM array) get a met2 spine in the column on the right. LVS is exact by construction:
one trunk per net and channel, one spine per net, nothing else crosses on the same layer.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import exccta
from .. import filter as flt
from ..design import FilterDesign
from . import devices as D
from . import matched as M
from .route import CUTS, STACK, L, cut_array, pin, rect, snap

SUPPLIES = ("VDD", "VSS")


class Unsupported(ValueError):
    """The design is valid but holds a device the layout generator cannot draw yet."""


def ports(d: FilterDesign) -> list[str]:
    """Pins of the top subckt, in the schematic's order (mode-dependent)."""
    for ln in flt.netlist(d).splitlines():
        t = ln.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == d.name:
            return t[2:]
    raise ValueError(f"no subckt {d.name} in the netlist")

# Routing geometry (nm)
TRUNK_W = 400           # met3 trunk width (via2/via3 enclosure 100)
TRACK = 1000            # track pitch: met3 space 600, the rule's 300 doubled (the coupling
                        # between neighbouring trunks cost 0.45 .. 0.6 % of f0 tracking at
                        # ff_cold post-layout, measured; docs/hand_analysis.md)
VERT_W = 300            # met2/met4 vertical width
SPINE_W = 400
SPINE_PITCH = 800
RAIL_H = 2000          # the supply rails (met1; strapped, _supply_spines)
N_GAP = 0               # hvi-to-hvi between NMOS cells (p-tap rings 0.8 um apart)
P_GAP = 1300            # hvi-to-hvi between PMOS cells: n-wells >= 2.0 um apart (MV nwell)
CH_MARGIN = 700         # cell edge to first/last track
# Isolated p-well cells (devices.isolate; the rule numbers are there): dnwell edge 0.90
# inside the cell edge, so two such cells sit ISO_GAP apart for dnwell spacing >= 6.3 (KLayout
# dnwell.2, Magic dnwell.3); the channel above an N row holding one is at least ISO_CH high so
# the P row's n-wells (0.40 inside their cells) stay >= 4.5 from the dnwell (Magic nwell.7).
ISO_WELL = "VDD"        # the deep n-well's supply: p-well/dnwell and dnwell/substrate reverse
ISO_GAP = 6300 - 2 * D.ISO_DNW_TO_EDGE
ISO_CH = 4500 - D.ISO_DNW_TO_EDGE - D.HVI_ENC
MIM_GAP = 2000          # capm to capm
MIM_TAB = 2000          # bottom-plate met3 strip left of the array (via2 to VSS)
SPINE_TO_MIM = 3000     # last spine to the MIM met3 plane
# Supply distribution: every rail fed from both ends, by a left spine (met2 and met4, SUP_W
# wide; the pin sits on it at its middle rail) and by its spine in the column on the right,
# and strapped with met2 along its length. A mirror copies its reference only as well as
# their sources sit at one potential: at 0.2 V of overdrive 1 mV between them moves the copy
# by about 1 %. Fed from the right end alone through 0.4 um spines, with the pins 123 um of
# rail away, the OTA's sources sat 52 mV under the VDD pin at tt and the supply wiring moved
# f0 by -4.4 % and THD at 10 uA from 0.085 to 0.65 % (docs/hand_analysis.md, "Supply wiring").
SUP_W = 3000            # left supply spine width, met2 and met4
SUP_GAP = 1000          # spine to spine, and the inner spine to the cells
RAIL_STRAPS = ("met2", "met3", "met4")     # over each rail, cut to it at intervals
# The straps meet the rail through cut arrays STRAP_CUT_W long every STRAP_CUT_PITCH, not along
# the whole length: Magic's extresist reads a region of stacked cuts as one contact, which
# conducts as one layer, so full-length arrays left the straps out of the extraction (the VM
# section's VSS rail: the same 29.8 ohm with met2..met4 strapped along it and with none)
STRAP_CUT_W, STRAP_CUT_PITCH = 1000, 10000


@dataclass
class Fet:
    name: str           # base instance name (e.g. XMB0)
    kind: str           # n | p
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    m: int


@dataclass
class PairFet(Fet):
    """A common-centroid pair (exccta.MATCHED) drawn as one cell: devices a and b, end dummies
    on the common source. name, kind and s are the pair's; d and g are unused."""
    a: Fet = None
    b_dev: Fet = None


@dataclass
class Mim:
    w: float
    l: float
    m: int
    top: str
    bot: str


def _params(toks) -> dict:
    return {k: v for k, v in (t.split("=", 1) for t in toks if "=" in t)}


def flat_netlist(d: FilterDesign) -> str:
    """filter.netlist(d) with the EXCCTA instance flattened into the top subckt (netgen
    compares a flat layout against it). Instance names keep their schematic names."""
    text = flt.netlist(d)
    subs, cur, top_lines = {}, None, []
    for ln in text.splitlines():
        t = ln.split()
        if not t or ln.startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = {"pins": t[2:], "lines": []}
        elif t[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur]["lines"].append(t)

    def expand(name, nets):
        out = []
        for t in subs[name]["lines"]:
            if t[0][0].upper() == "X" and t[-1] in subs:
                inner = [nets.get(n, n) for n in t[1:-1]]
                out += expand(t[-1], dict(zip(subs[t[-1]]["pins"], inner)))
            else:
                i = next(j for j, x in enumerate(t) if x.startswith("sky130_fd_pr__"))
                out.append(" ".join([t[0]] + [nets.get(n, n) for n in t[1:i]] + t[i:]))
        return out

    top = subs[d.name]
    lines = expand(d.name, {p: p for p in top["pins"]})
    return (f"* {d.name}: flat schematic for LVS (filter.netlist flattened)\n"
            f".subckt {d.name} {' '.join(top['pins'])}\n" + "\n".join(lines) + f"\n.ends {d.name}\n")


def devices_of(d: FilterDesign) -> tuple[list[Fet], list[Mim]]:
    """FET groups (multiplier instances X.._0..m-1 merged back) and MIM groups, flat nets."""
    fets: dict[str, Fet] = {}
    mims: dict[tuple, Mim] = {}
    for ln in flat_netlist(d).splitlines():
        t = ln.split()
        if not t or t[0][0] != "X":
            continue
        model = next(x for x in t if x.startswith("sky130_fd_pr__"))
        i = t.index(model)
        p = _params(t[i + 1:])
        mm = re.match(r"^(X\w+?)_(\d+)$", t[0])
        base = mm.group(1) if mm else t[0]
        if "cap_mim" in model:
            key = (t[1], t[2], p["w"], p["l"])
            if key in mims:
                mims[key].m += 1
            else:
                mims[key] = Mim(float(p["w"]), float(p["l"]), 1, t[1], t[2])
            continue
        kind = "n" if "nfet" in model else "p"
        f = Fet(base, kind, *t[1:5], float(p["w"]), float(p["l"]), int(p.get("nf", 1)), 1)
        if base in fets:
            o = fets[base]
            if (o.d, o.g, o.s, o.b, o.w, o.l, o.nf, o.kind) != (f.d, f.g, f.s, f.b, f.w, f.l, f.nf, f.kind):
                raise ValueError(f"multiplier instances of {base} differ")
            o.m += 1
        else:
            fets[base] = f
    return list(fets.values()), list(mims.values())


def groups(d: FilterDesign) -> dict[str, int]:
    """Functional group of every device base name: the sections of the netlist (exccta's bias,
    X input, XP, XN and OTA, the filter's resistors), each opened by its comment line."""
    out, g, prev_comment = {}, 0, False
    for ln in flt.netlist(d).splitlines():
        t = ln.split()
        if not t:
            continue
        is_comment = t[0].startswith("*")
        if is_comment and not prev_comment:
            g += 1
        prev_comment = is_comment
        if t[0][0] == "X":
            out.setdefault(re.sub(r"_\d+$", "", t[0]), g)
    return out


def _pairs(fets: list[Fet]) -> list[Fet]:
    """Replace each matched pair and its dummies by one PairFet at the place of device a."""
    by = {f.name: f for f in fets}
    out, gone = [], set()
    for a_name, b_name, dummies in exccta.MATCHED:
        a, b = by[a_name], by[b_name]
        if (a.kind, a.w, a.l, a.nf, a.s, a.b) != (b.kind, b.w, b.l, b.nf, b.s, b.b):
            raise ValueError(f"matched pair {a_name}/{b_name} differs in size or source")
        for n in dummies:
            dm = by[n]
            if not (dm.d == dm.g == dm.s == a.s and dm.w * a.nf == a.w and dm.l == a.l):
                raise ValueError(f"{n} is not an end dummy of {a_name}/{b_name}")
        gone |= {b_name, *dummies}
        by[a_name] = PairFet(a_name[:-1], a.kind, "", "", a.s, a.b, a.w, a.l, a.nf, 1, a=a, b_dev=b)
    return [by[f.name] for f in fets if f.name not in gone]


def _draw_pair(ly: kdb.Layout, pf: PairFet, cell_name: str):
    """The pair cell (matched.pair, ABBA groups) with access points as _draw_fet returns."""
    a, b = pf.a, pf.b_dev
    supply = "VSS" if a.kind == "n" else "VDD"
    if a.b != supply:
        # the pair's guard ring is strapped to the row rail: a body elsewhere would be shorted
        raise Unsupported(f"{a.name}/{b.name}: matched pair with its body on {a.b}; only a pair "
                          f"with its body on {supply} can be drawn")
    if a.nf % 4:
        raise ValueError(f"{a.name}: nf = {a.nf} is not a multiple of 4 (ABBA groups)")
    c = ly.create_cell(cell_name)
    p = M.pair(c, a.kind, a.w / a.nf, a.l, "ABBA" * (a.nf // 4))
    nets = {"da": a.d, "db": b.d, "ga": a.g, "gb": b.g, "s": a.s}
    acc = {k: (nets[k], x, y) for k, (x, y) in p.access.items()}
    cx = snap(p.b.center().x)
    return c, acc, kdb.Box(cx - 500, p.b.bottom, cx + 500, p.b.top), p


@dataclass
class Placed:
    fet: Fet
    cell: kdb.Cell
    trans: kdb.Trans
    access: dict = field(default_factory=dict)   # net -> [(x, y_pad_edge)] in top coords
    bbox: kdb.Box = None


@dataclass
class Block:
    layout: kdb.Layout
    top: kdb.Cell
    trunks: dict = field(default_factory=dict)    # (channel, net) -> met3 Box
    spines: dict = field(default_factory=dict)    # net -> met2 Box
    rails: list = field(default_factory=list)     # (net, met1 Box)
    pins: dict = field(default_factory=dict)      # net -> (metal, Box)
    supply_pins: dict = field(default_factory=dict)   # VDD/VSS -> met4 Box on its left spine
    k_pairs: int = 1

    @property
    def bbox_um(self) -> tuple[float, float]:
        b = self.top.bbox()
        return b.width() / 1000, b.height() / 1000


def _cut(cell, name, x, y, size):
    h = size // 2
    rect(cell, name, x - h, y - h, x + h, y + h)


def _pad(cell, name, x, y, half):
    rect(cell, name, x - half, y - half, x + half, y + half)


def _isolated(f: Fet) -> bool:
    """An NMOS whose body is not VSS: drawn in an isolated p-well over deep n-well."""
    return f.kind == "n" and f.b != "VSS"


def _draw_fet(ly: kdb.Layout, f: Fet, cell_name: str, supply: str,
              signal_nodes: tuple[str, ...] = ()):
    """The device cell with its access via stacks and straps (cell coordinates).

    Returns (cell, {pin: (x, y_top_of_stack)} of pins that need the channel, ring stub box).
    Pins rise to +y (the channel side, after the P cells are mirrored).

    An NMOS with its body off VSS (the active resistors' NMOS, body = source = VCM) gets an
    isolated p-well (devices.isolate): its p-tap ring is strapped to the source and the
    n-well ring around the deep n-well is tied to ISO_WELL through one more channel pin ("w").
    A current-source drain on one of `signal_nodes` gets bare strips (devices._strip)."""
    if f.b not in (supply, f.s):
        raise Unsupported(f"{f.name}: body {f.b} is neither the row supply {supply} nor the "
                          f"source {f.s}; only a body on the source can be drawn (own ring)")
    c = ly.create_cell(cell_name)
    # Less capacitance on signal nodes: a ring on a body that is not a supply keeps met1 only
    # on its strapped side; a drain on a resistor's signal node gets bare strips when it is a
    # current-source output (strip resistance in series with a high impedance). A source (the
    # X followers) or an active resistor keeps its met1: there the strip resistance adds to R
    # (measured on TAM: -0.2 dB HP gain at ss_hot with bare follower sources).
    bare = "d" if f.d in signal_nodes and f.b in SUPPLIES else ""
    p = D.fet(c, f.kind, f.w, f.l, f.nf, f.m, light_ring=f.b not in SUPPLIES, bare=bare)
    iso = D.isolate(c) if _isolated(f) else None
    top_metal = "met2" if f.kind == "n" else "met4"
    acc = {}
    xg, yg = p.g.center().x, p.g.center().y
    xd, yd = p.d.right - 115, p.d.center().y
    xs, ys = max(p.s.left + 220, xg + 650), p.s.center().y
    strap = f.s == supply or f.b == f.s
    if strap:       # source rail to the ring's side below it
        rect(c, "met1", p.s.left, p.b.top - 10, p.s.right, p.s.bottom + 10)
    pins = [("g", f.g, xg, yg), ("d", f.d, xd, yd)]
    if f.s != supply:
        pins.append(("s", f.s, xs, ys))
    if iso is not None:
        # well tie on the n-tap ring's top side, near its right end: right of the drain's
        # stack by more than the ring-to-core distance, so the met2 verticals stay apart
        pins.append(("w", ISO_WELL, iso.top.right - 600, iso.top.center().y))
    for key, net, x, y in pins:
        top = D.via_stack(c, x, y, "met1", top_metal)
        acc[key] = (net, x, top.top)
    stub = None
    if f.b == supply:
        cx = snap(p.b.center().x)
        stub = kdb.Box(cx - 500, p.b.bottom, cx + 500, p.b.top)
    return c, acc, stub, p


def _supply_spines(top: kdb.Cell, blk: Block, sup_x: dict[str, int], x_strap_end: int) -> None:
    """The left supply spines (met2 and met4, SUP_W wide) joined to every rail of their net by
    via arrays (via1, a met3 pad, via2, via3), each rail strapped on RAIL_STRAPS up to the
    spine column (x_strap_end), and the pin: a met4 box on the spine at its middle rail."""
    for net in SUPPLIES:
        own = [rb for n, rb in blk.rails if n == net]
        x1, x2 = sup_x[net], sup_x[net] + SUP_W
        y1, y2 = min(b.bottom for b in own), max(b.top for b in own)
        for layer in ("met2", "met4"):
            rect(top, layer, x1, y1, x2, y2)
        for rb in own:
            rect(top, "met3", x1, rb.bottom, x2, rb.top)
            _cuts(top, "met1", "met4", x1, rb.bottom, x2, rb.top)
            # the straps start clear of the other net's spine (the VSS rails cross VDD's)
            xs = x1 if net == "VDD" else sup_x["VDD"] + SUP_W + 300
            for layer in RAIL_STRAPS:
                rect(top, layer, xs, rb.bottom, x_strap_end - 300, rb.top)
            a, b = max(xs, x2), x_strap_end - 300
            for xc in range(a, b - STRAP_CUT_W + 1, STRAP_CUT_PITCH):
                _cuts(top, "met1", RAIL_STRAPS[-1], xc, rb.bottom, xc + STRAP_CUT_W, rb.top)
        mid = own[len(own) // 2]
        blk.supply_pins[net] = kdb.Box(x1, mid.bottom, x2, mid.top)


def _cuts(top: kdb.Cell, lo: str, hi: str, x1: int, y1: int, x2: int, y2: int) -> None:
    """Arrays of every cut between metals lo and hi filling the box (the metals on it)."""
    for a, b, cut, size, space, _, _ in CUTS[STACK.index(lo):STACK.index(hi)]:
        cut_array(top, cut, size, space, x1 + 100, y1 + 100, x2 - 100, y2 - 100)


def _partition(fets: list[Fet], widths: dict[str, int], group: dict[str, int],
               k: int) -> tuple[list[list], list[list]]:
    """N and P rows of k row pairs: the placement order cut into k slices, each slice one row
    pair (its NMOS in the N row, its PMOS in the P row), the cuts chosen so that the widest
    row is as narrow as it can be. Cuts fall only between functional groups (groups), and one
    cut list serves both rows, so a group (an X terminal with its mirrors and Z copies, the
    OTA) stays in one pair and its internal nets in one channel, without a spine."""
    n = len(fets)
    pre = {t: [0] for t in "np"}
    for f in fets:
        for t in "np":
            pre[t].append(pre[t][-1] + (widths[f.name] if f.kind == t else 0))

    def cost(a: int, b: int) -> int:            # widest row of the pair holding fets[a:b]
        return max(pre[t][b] - pre[t][a] for t in "np")

    # best[j][i]: narrowest widest row placing fets[:i] in j pairs; cut[j][i]: its last cut
    inf = float("inf")
    best = [[inf] * (n + 1) for _ in range(k + 1)]
    cut = [[0] * (n + 1) for _ in range(k + 1)]
    best[0][0] = 0
    for j in range(1, k + 1):
        for i in range(n + 1):
            for a in range(i):                  # no pair left empty
                if 0 < a and group[fets[a - 1].name] == group[fets[a].name]:
                    continue
                c = max(best[j - 1][a], cost(a, i))
                if c < best[j][i]:
                    best[j][i], cut[j][i] = c, a
    bounds, i = [], n
    for j in range(k, 0, -1):
        bounds.append((cut[j][i], i))
        i = cut[j][i]
    slices = [fets[a:b] for a, b in reversed(bounds)]
    return ([[f for f in sl if f.kind == "n"] for sl in slices],
            [[f for f in sl if f.kind == "p"] for sl in slices])


def _tracks(intervals: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Left-edge track assignment: nets whose intervals are 1.5 um apart share a track."""
    last: list[int] = []
    out = {}
    for net, (a, b) in sorted(intervals.items(), key=lambda kv: (kv[1][0], kv[0])):
        for i, r in enumerate(last):
            if r + 1500 <= a:
                out[net], last[i] = i, b
                break
        else:
            out[net] = len(last)
            last.append(b)
    return out


def _signal_nodes(fets: list[Fet]) -> list[str]:
    """The active resistors' signal nodes: drains of the isolated NMOS (XP in TAM/VM, HP, LP
    and AP in TIM/VM). Their voltage swings across R, so the wiring capacitance on them
    shapes the response: they get short trunks (_cluster) and bare strips (_draw_fet).
    Order, nearest the ports first: XP (R1's zero with XP's capacitance lifts the HP gain near
    10 f0), then AP, whose -90 deg point is f0 (TIM at ff_cold: AP's 47 fF of wiring cost 2.75 %
    of f0 tracking, HP's and LP's none), then the others."""
    nodes = []
    for f in fets:
        if not isinstance(f, PairFet) and _isolated(f) and f.d not in nodes:
            nodes.append(f.d)
    first = {"XP": 0, "AP": 1}
    return sorted(nodes, key=lambda n: first.get(n, 2))


def _cluster(fets: list[Fet], gid: dict[str, object]) -> list[Fet]:
    """Placement order: the cells on each active resistor's signal node (the drain of an
    isolated NMOS: XP in TAM/VM, HP/LP/AP in TIM/VM) first, one group per node, the isolated
    cell last in its group; then every other cell in netlist order. These nodes carry the
    signal voltage across R, so their wiring capacitance shapes the response (measured on TAM:
    30 fF more on XP lifts the HP gain at 10 f0 by 0.45 dB at tt, 0.85 dB at ff_cold); at the
    left end of the first row pair they get short trunks in one channel and no spine, and the
    output ports are already at the left edge. Designs without isolated cells (CM) keep the
    netlist order.

    A cluster takes cells out of their functional groups (gid, updated in place): the group
    most of its cells come from (its home) follows the clusters, and clusters and homes become
    one group, so no row-pair cut separates a cluster from the mirrors its cells belong to (cut
    apart, the X stage's mirror gates TXP/BTXP needed spines and TAM's HP gain rose 1 dB)."""
    out: list[Fet] = []
    homes = []
    for n in _signal_nodes(fets):
        group = [f for f in fets if f not in out and not isinstance(f, PairFet) and n in (f.d, f.s)]
        out += sorted(group, key=_isolated)            # stable: isolated cells last
        ids = [gid[f.name] for f in group if not _isolated(f)]
        homes.append(max(ids, key=ids.count))
    home = [f for f in fets if f not in out and gid[f.name] in homes]
    gid.update({f.name: "signal" for f in out + home})
    return out + home + [f for f in fets if f not in out and f not in home]


def build(d: FilterDesign, k_pairs: int | None = None) -> Block:
    """Generate the layout of `d` into a fresh klayout Layout (top cell d.name, flattened)."""
    fets, mims = devices_of(d)
    fets = _pairs(fets)
    grp = groups(d)
    gid = {f.name: grp[f.a.name if isinstance(f, PairFet) else f.name] for f in fets}
    fets = _cluster(fets, gid)
    if k_pairs is None:
        best = None
        for k in (1, 2, 3, 4):
            b = build(d, k)
            w, h = b.bbox_um
            score = w * h * (1 + 0.15 * abs(math.log(w / h)))
            if best is None or score < best[0]:
                best = (score, b)
        return best[1]

    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(d.name)
    blk = Block(ly, top, k_pairs=k_pairs)

    # ---- device cells
    cells = {}
    sig = tuple(_signal_nodes(fets))
    for f in fets:
        supply = "VSS" if f.kind == "n" else "VDD"
        cells[f.name] = (_draw_pair(ly, f, f"{d.name}_{f.name[1:]}") if isinstance(f, PairFet)
                         else _draw_fet(ly, f, f"{d.name}_{f.name[1:]}", supply, sig))
    gap = lambda f: P_GAP if f.kind == "p" else ISO_GAP if _isolated(f) else N_GAP
    n_rows, p_rows = _partition(fets, {f.name: cells[f.name][0].bbox().width() + gap(f)
                                       for f in fets}, gid, k_pairs)

    # reference points in cell coords: ring-bottom met1 of every fet cell is at the same y
    ring_y = {k: None for k in "np"}
    for f in fets:
        ring_y[f.kind] = cells[f.name][3].b

    x0 = 0                                   # left edge of the cells (trunks start left of it)
    # left of the cells: the VDD spine, the VSS spine, then the signal pins at the block's edge
    sup_x = {"VDD": x0 - SUP_GAP - SUP_W}
    sup_x["VSS"] = sup_x["VDD"] - SUP_GAP - SUP_W
    X_LEFT = sup_x["VSS"] - SUP_GAP - 1000   # block left edge: signal port pins
    y = 0
    channels = []                            # per pair: dict(lo, hi, nets:{net:[(x, y, layer)]})
    placed: list[Placed] = []
    rails = []                               # (net, y_lo, y_hi)
    for k in range(k_pairs):
        # VSS rail
        rails.append(("VSS", y, y + RAIL_H))
        # N row: cell bottom (hvi) 300 above rail
        n_place = []
        x = x0
        nbot = min((cells[f.name][0].bbox().bottom for f in n_rows[k]), default=0)
        dy = y + RAIL_H + 300 - nbot
        iso_right = None                     # right edge of the last isolated cell
        for f in n_rows[k]:
            c = cells[f.name][0]
            if _isolated(f) and iso_right is not None:
                x = max(x, iso_right + ISO_GAP)
            t = kdb.Trans(x - c.bbox().left, dy)
            n_place.append((f, t))
            x += c.bbox().width() + N_GAP
            if _isolated(f):
                iso_right = x - N_GAP
        n_top = max((cells[f.name][0].bbox().transformed(t).top for f, t in n_place), default=y + RAIL_H)
        # channel nets
        acc_n = [(net, t * kdb.Point(xx, yy), "met2") for f, t in n_place
                 for net, xx, yy in cells[f.name][1].values()]
        p_list = p_rows[k]
        acc_p_cell = [(f, net, xx, yy) for f in p_list for net, xx, yy in cells[f.name][1].values()]
        ch_nets = sorted({a[0] for a in acc_n} | {a[1] for a in acc_p_cell})
        channels.append({"nets": ch_nets, "acc": acc_n, "p": (p_list, acc_p_cell), "lo": n_top})
        placed += [Placed(f, cells[f.name][0], t) for f, t in n_place]
        y = n_top   # channel height decided after the spine x is known; provisional
        channels[-1]["n_place"] = n_place
        channels[-1]["y_rail_vss"] = rails[-1]
    # Everything below depends on the channel heights, which need track counts, which need
    # the trunk intervals (pins x, spine x, port x). X positions of P cells do not depend on y.
    # So: place P rows in x first, compute intervals, then stack in y.
    p_x = {}
    right = x0
    for k, ch in enumerate(channels):
        x = x0
        for f in ch["p"][0]:
            c = cells[f.name][0]
            p_x[f.name] = x - c.bbox().left
            x += c.bbox().width() + P_GAP
        right = max(right, x)
        for f, t in ch["n_place"]:
            right = max(right, (t * cells[f.name][0].bbox()).right)   # the placed box
    # which segments each net appears in
    seg: dict[str, set] = {}
    for k, ch in enumerate(channels):
        for n in ch["nets"]:
            seg.setdefault(n, set()).add(("ch", k))
    for k in range(k_pairs):
        seg.setdefault("VSS", set()).add(("rail", k))
        seg.setdefault("VDD", set()).add(("rail", k))
    for mm in mims:
        seg.setdefault(mm.top, set()).add(("mim", 0))
        seg.setdefault(mm.bot, set()).add(("mim", 0))
    # the supplies always get a spine: every rail strap lands on it
    spine_nets = sorted((n for n, s in seg.items() if len(s) > 1 or ("mim", 0) in s or n in SUPPLIES),
                        key=lambda n: (n == "VSS", n in [mm.top for mm in mims], n))
    x_sp0 = right + 1500
    spine_x = {n: x_sp0 + i * SPINE_PITCH + SPINE_W // 2 for i, n in enumerate(spine_nets)}
    # port trunk: the first channel holding the port net
    port_ch = {}
    signal_ports = [p for p in ports(d) if p not in SUPPLIES]
    for pn in signal_ports:
        for k, ch in enumerate(channels):
            if pn in ch["nets"]:
                port_ch[pn] = k
                break
        else:
            raise ValueError(f"port {pn} has no device pin")

    # per channel: x extents -> tracks
    for k, ch in enumerate(channels):
        xs: dict[str, list[int]] = {}
        for net, pt, _ in ch["acc"]:
            xs.setdefault(net, []).append(pt.x)
        for f, net, xx, yy in ch["p"][1]:
            xs.setdefault(net, []).append(p_x[f.name] + xx)     # mirror keeps x (M0)
        iv = {}
        for net, v in xs.items():
            lo, hi = min(v), max(v)
            if net in spine_x:
                hi = max(hi, spine_x[net])
            if port_ch.get(net) == k:
                lo = X_LEFT
            iv[net] = (lo - 300, hi + 300)
        ch["iv"] = iv
        ch["track"] = _tracks(iv)
        ch["ntracks"] = max(ch["track"].values()) + 1 if iv else 0

    # ---- vertical stacking
    y = 0
    rails = []
    for k, ch in enumerate(channels):
        rails.append(("VSS", y, y + RAIL_H))
        nbot = min((cells[f.name][0].bbox().bottom for f, _ in ch["n_place"]), default=0)
        dy = y + RAIL_H + 300 - nbot
        n_place = [(f, kdb.Trans(t.disp.x, dy)) for f, t in ch["n_place"]]
        ch["n_place"] = n_place
        for f, t in n_place:
            c, acc, stub, p = cells[f.name]
            if stub is not None:
                sb = stub.transformed(t)
                rect(top, "met1", sb.left, y + RAIL_H - 100, sb.right, sb.bottom + 10)
        n_top = max((cells[f.name][0].bbox().transformed(t).top for f, t in n_place),
                    default=y + RAIL_H + 300)
        ch["lo"] = n_top + CH_MARGIN
        ch["ty"] = {net: ch["lo"] + TRUNK_W // 2 + i * TRACK for net, i in ch["track"].items()}
        ch["hi"] = ch["lo"] + max(ch["ntracks"], 1) * TRACK
        if any(_isolated(f) for f, _ in n_place):
            ch["hi"] = max(ch["hi"], n_top + ISO_CH - CH_MARGIN)
        # P row, mirrored about x: cell y -> -y; its former bottom becomes the top
        ptop_cell = {f.name: cells[f.name][0].bbox() for f in ch["p"][0]}
        # cell top (channel side, pins) maps to the lowest point after mirror: -bbox.top
        p_place = []
        for f in ch["p"][0]:
            bb = ptop_cell[f.name]
            dyp = ch["hi"] + CH_MARGIN + bb.top     # -bb.top + dyp = hi + margin
            p_place.append((f, kdb.Trans(kdb.Trans.M0, kdb.Vector(p_x[f.name], dyp))))
        ch["p_place"] = p_place
        p_hi = max((cells[f.name][0].bbox().transformed(t).top for f, t in p_place),
                   default=ch["hi"] + CH_MARGIN)
        vdd_lo = p_hi + 300
        for f, t in p_place:
            c, acc, stub, p = cells[f.name]
            if stub is not None:
                sb = stub.transformed(t)
                rect(top, "met1", sb.left, sb.top - 10, sb.right, vdd_lo + 100)
        rails.append(("VDD", vdd_lo, vdd_lo + RAIL_H))
        y = vdd_lo + RAIL_H + 1500

    # ---- instances, verticals, trunks
    for k, ch in enumerate(channels):
        for f, t in ch["n_place"] + ch["p_place"]:
            top.insert(kdb.CellInstArray(cells[f.name][0].cell_index(), t))
        for f, t in ch["n_place"]:
            for net, xx, yy in cells[f.name][1].values():
                pt = t * kdb.Point(xx, yy)
                ty = ch["ty"][net]
                rect(top, "met2", pt.x - VERT_W // 2, pt.y - 200, pt.x + VERT_W // 2, ty + 185)
                _pad(top, "met2", pt.x, ty, 185)
                _cut(top, "via2", pt.x, ty, 200)
        for f, t in ch["p_place"]:
            for net, xx, yy in cells[f.name][1].values():
                pt = t * kdb.Point(xx, yy)            # mirrored: stack top edge now faces down
                ty = ch["ty"][net]
                rect(top, "met4", pt.x - VERT_W // 2, ty - 170, pt.x + VERT_W // 2, pt.y + 200)
                _pad(top, "met4", pt.x, ty, 170)
                _cut(top, "via3", pt.x, ty, 200)
        for net, (a, b) in ch["iv"].items():
            ty = ch["ty"][net]
            blk.trunks[(k, net)] = rect(top, "met3", a, ty - TRUNK_W // 2, b, ty + TRUNK_W // 2)

    # ---- rails: each from its net's left spine to its spine in the column on the right
    for net, lo, hi in rails:
        xr = spine_x[net] + SPINE_W // 2 + 300
        blk.rails.append((net, rect(top, "met1", sup_x[net], lo, xr, hi)))
    _supply_spines(top, blk, sup_x, x_sp0)

    # ---- MIM array
    mim_ports = {}
    if mims:
        mm = mims[0]
        if len(mims) > 1:
            raise ValueError("one MIM group expected")
        cw, cl = snap(mm.w * 1000), snap(mm.l * 1000)
        capc = ly.create_cell(f"{d.name}_mim")
        D.mim_cap(capc, mm.w, mm.l, tab=0)
        h_act = y
        rows_ = max(1, min(mm.m, int((h_act + MIM_GAP) // (cl + MIM_GAP))))
        cols = math.ceil(mm.m / rows_)
        rows_ = math.ceil(mm.m / cols)
        xm = x_sp0 + len(spine_nets) * SPINE_PITCH + SPINE_TO_MIM + MIM_TAB + 140
        ym = 140
        for i in range(mm.m):
            r, cidx = divmod(i, cols)
            top.insert(kdb.CellInstArray(capc.cell_index(), kdb.Trans(
                xm + cidx * (cw + MIM_GAP), ym + r * (cl + MIM_GAP))))
        xe = xm + cols * (cw + MIM_GAP) - MIM_GAP
        ye = ym + rows_ * (cl + MIM_GAP) - MIM_GAP
        # bottom plate: one met3 plane under all plates + a tab strip on the left
        rect(top, "met3", xm - 140 - MIM_TAB, ym - 140, xe + 140, ye + 140)
        # top plates: each column's plate spines (devices.mim_cap) joined by a met4 spine over
        # them, the columns by a met4 bus above the array; no met4 crosses a plate elsewhere
        sp = D.MIM_SPINE
        bus = (ye + 340, ye + 1340) if cols > 1 else (ye, ye)
        for cidx in range(cols):
            xc = xm + cidx * (cw + MIM_GAP)
            rect(top, "met4", xc, ym, xc + sp, bus[1])
        if cols > 1:
            rect(top, "met4", xm, bus[0], xm + (cols - 1) * (cw + MIM_GAP) + sp, bus[1])
        # CZ: via3 on its spine/trunk crossing (first channel holding it), met4 to the plates
        xs_ = spine_x[mm.top]
        k_cz = next(k for k, ch in enumerate(channels) if (k, mm.top) in blk.trunks)
        tyz = channels[k_cz]["ty"][mm.top]
        _cut(top, "via3", xs_, tyz, 200)
        rect(top, "met4", xs_ - 200, tyz - 500, xm + sp, tyz + 500)
        rect(top, "met4", xm, min(tyz - 500, ym), xm + sp, max(tyz + 500, ym + cl))
        # VSS: via2 array in the tab, met2 to the VSS spine
        xsv = spine_x[mm.bot]
        ytab = ym + 1500
        tab_x1, tab_x2 = xm - 140 - MIM_TAB, xm - 140
        cut_array(top, "via2", 200, 200, tab_x1 + 300, ytab - 600, tab_x2 - 400, ytab + 600)
        rect(top, "met2", xsv - SPINE_W // 2, ytab - 800, tab_x2 - 250, ytab + 800)
        mim_ports = {mm.top: (ym, ye), mm.bot: (ytab - 800, ytab + 800)}
        blk.mim_box = kdb.Box(xm, ym, xe, ye)

    # ---- spines
    for net in spine_nets:
        ys = []
        for k, ch in enumerate(channels):
            if (k, net) in blk.trunks:
                ys.append(ch["ty"][net])
        for rn, rb in blk.rails:
            if rn == net:
                ys.append(rb.center().y)
        if net in mim_ports and net == mims[0].bot:
            ys.append(mim_ports[net][0] + 800)
        xsn = spine_x[net]
        blk.spines[net] = rect(top, "met2", xsn - SPINE_W // 2, min(ys) - 500, xsn + SPINE_W // 2,
                               max(ys) + 500)
        for k, ch in enumerate(channels):
            if (k, net) in blk.trunks:
                _cut(top, "via2", xsn, ch["ty"][net], 200)
        for rn, rb in blk.rails:
            if rn == net:
                for dyc in (-160, 160):
                    _cut(top, "via1", xsn, rb.center().y + dyc, 150)

    # ---- net labels on every internal trunk: Magic's R+C extraction (extresist) gave an
    # unlabelled net's lumped capacitance as 0 F (capacitor node: 49 fF left of 160 fF), so
    # the post-layout figures missed most of the internal nets' capacitance
    lab = top.layout().layer(*L["met3.label"])
    for (k, net), tb in sorted(blk.trunks.items()):
        if net not in signal_ports:
            top.shapes(lab).insert(kdb.Text(net, kdb.Trans(tb.center().x, tb.center().y)))

    # ---- pins, in the schematic's port order: Magic numbers a cell's ports in the order it
    # reads their labels, so the extracted .subckt line and the LEF list them in this order,
    # and LVS holds it against the schematic's (signoff.netgen_lvs: netgen pairs pins by name)
    for pn in ports(d):
        if pn in signal_ports:
            tb = blk.trunks[(port_ch[pn], pn)]
            box, layer = kdb.Box(tb.left, tb.bottom, tb.left + 1000, tb.top), "met3"
        else:
            box, layer = blk.supply_pins[pn], "met4"
        pin(top, layer, box, pn)
        blk.pins[pn] = (layer, box)

    top.flatten(True)
    return blk


def write_gds(d: FilterDesign, out_dir, k_pairs: int | None = None) -> Path:
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    blk = build(d, k_pairs)
    gds = out / f"{d.name}.gds"
    blk.layout.write(str(gds))
    return gds


from .lef import write_lef  # noqa: E402,F401  (one LEF writer; re-exported for callers)
