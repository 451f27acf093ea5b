"""One fixed list of damages, run on every design the gate signs off (issue 25): each design's
signed-off layout and LVS schematic (the netlist the benches simulate, filter.netlist) take
the same damages, and each must be caught by the check named, and by no other where it says
alone.

- W of one device just past netgen's tolerance, narrower and wider, and L of another, shorter
  and longer, each beside the same change one grid step inside it (which must pass whole):
  LVS alone (property error). The damage is to a copy of the schematic (tests/faults/lvs_*),
  so the layout is the signed-off one, DRC-clean on both decks as its sign-off shows.
- HP and LP swapped in the .subckt line of a copy of the schematic: LVS alone, by the port
  order (netgen pairs a top cell's pins by name and matches it; the benches connect by
  position).
- Two nets shorted, one net opened, on a copy of the layout: LVS, the copy DRC-clean on both
  decks.
- A met2 gap one grid step under its rule (0.135 um against m2.2's 0.14) on a copy of the
  layout: DRC alone, on both decks, LVS still clean.

The layout damages run side by side, one core each; their geometry comes from the layout
generator's own record of the design (block.build), held against the signed-off GDS."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import apply_fault, gate_designs
from filtertune import signoff
from filtertune.layout import block
from filtertune.layout.route import L

pytestmark = pytest.mark.signoff

DESIGNS = tuple(gate_designs())
GRID_UM = 0.005                       # the layout grid: the damages sit one step either side
# (device, its unit's line prefix, the size changed, its drawn value): W of MZPPP's four
# units (4 um), L of the diode MCP (4 um). netgen's tolerance is 1 % of the mean of the two.
SIZED = {"w": ("XMZPPP_", "w", 4.0), "l": ("XMCP ", "l", 4.0)}
PATCHES = {("w", "narrow"): ("lvs_mzppp_w_inside", "lvs_mzppp_w_past"),
           ("w", "wide"): ("lvs_mzppp_w_wide_inside", "lvs_mzppp_w_wide_past"),
           ("l", "narrow"): ("lvs_mcp_l_inside", "lvs_mcp_l_past"),
           ("l", "wide"): ("lvs_mcp_l_long_inside", "lvs_mcp_l_long_past")}
LAYOUT_DAMAGES = ("short", "open", "spacing_cut")
SPACING_UNDER_NM = 135                # m2.2: 140 nm; one 5 nm grid step under it


def _size(text: str, prefix: str, key: str) -> float:
    vals = {float(re.search(rf"\b{key}=(\S+)", ln).group(1)) for ln in text.splitlines()
            if ln.startswith(prefix)}
    assert len(vals) == 1, (prefix, vals)
    return vals.pop()


def _lvs_of_copy(signed: dict, fault: str, out: Path):
    """The design's signed-off layout against a copy of its LVS schematic with the fault."""
    good = Path(signed["lvs_schematic"]).read_text()
    bad = apply_fault(fault, good)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sch.spice").write_text(bad)
    return good, bad, signoff.netgen_lvs(signed["lvs_layout"], out / "sch.spice",
                                         signed["name"], out_dir=out)


def _just_past(signed: dict, size: str, side: str, tmp_path: Path) -> None:
    prefix, key, drawn = SIZED[size]
    tol = signoff.netgen_tolerance("sky130_fd_pr__pfet_g5v0d10v5")[key]   # MZPPP, MCP: PMOS
    off = lambda x: abs(x - drawn) / ((x + drawn) / 2)
    inside, past = PATCHES[(size, side)]
    good, bad, r = _lvs_of_copy(signed, inside, tmp_path / "inside")
    v = _size(bad, prefix, key)
    assert _size(good, prefix, key) == drawn and off(v) <= tol, v
    assert r.ok and not r.property_errors, (signed["name"], inside, r.verdict, r.notes)
    _, bad, r = _lvs_of_copy(signed, past, tmp_path / "past")
    w = _size(bad, prefix, key)
    assert off(w) > tol and abs(w - v) == pytest.approx(GRID_UM), (v, w)   # one step on
    assert (w < drawn) == (side == "narrow")
    assert not r.ok and r.property_errors and r.verdict.startswith("Circuits match uniquely"), \
        (signed["name"], past, r.verdict, r.notes)


@pytest.mark.parametrize("side", ["narrow", "wide"])
@pytest.mark.parametrize("name", DESIGNS)
def test_planted_w_just_past(signed_designs, name, side, tmp_path):
    """MZPPP's W one grid step past netgen's tolerance fails LVS with a property error; one
    step inside it passes LVS whole."""
    _just_past(signed_designs(name), "w", side, tmp_path)


@pytest.mark.parametrize("side", ["narrow", "wide"])
@pytest.mark.parametrize("name", DESIGNS)
def test_planted_l_just_past(signed_designs, name, side, tmp_path):
    """MCP's L one grid step past netgen's tolerance fails LVS with a property error; one step
    inside it passes LVS whole."""
    _just_past(signed_designs(name), "l", side, tmp_path)


@pytest.mark.parametrize("name", DESIGNS)
def test_planted_subckt_port_swap(signed_designs, name, tmp_path):
    """HP and LP swapped in the schematic's .subckt line: netgen's own verdict is a match (it
    pairs pins by name); LVS fails on the port order."""
    signed = signed_designs(name)
    good, bad, r = _lvs_of_copy(signed, "subckt_port_swap", tmp_path)
    ports = signoff.subckt_ports(tmp_path / "sch.spice", name)
    assert ports.index("LP") < ports.index("HP") and set(ports) == set(block.ports(
        gate_designs()[name]))
    assert not r.ok and "port order differs" in r.verdict and not r.property_errors, r.verdict
    rep = Path(r.report).read_text()
    assert "Circuits match uniquely" in rep, "netgen itself should match: the order is ours"


# ------------------------------------------------------------------ layout damages

def _trunks_by_channel(blk):
    out = {}
    for (k, net), box in blk.trunks.items():
        out.setdefault(k, []).append((net, box))
    return out


def _via_xs(blk, box) -> list[int]:
    """x of every via2/via3 landing on a met3 trunk box (the verticals' connections)."""
    out = []
    for name in ("via2", "via3"):
        it = blk.top.begin_shapes_rec(blk.layout.layer(*L[name]))
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            if box.contains(b.center()):
                out.append(b.center().x)
            it.next()
    return out


def _short(blk, ly, top, d) -> str:
    """A met3 bar joining two adjacent trunks of different nets."""
    for k, trunks in _trunks_by_channel(blk).items():
        trunks.sort(key=lambda t: t[1].center().y)
        for (na, a), (nb, b) in zip(trunks, trunks[1:]):
            lo, hi = max(a.left, b.left), min(a.right, b.right)
            if na != nb and hi - lo > 2000 and b.bottom - a.top < 1000:
                x = lo + 500
                top.shapes(ly.layer(*L["met3"])).insert(kdb.Box(x, a.bottom, x + 400, b.top))
                return f"{na}-{nb}"
    raise AssertionError("no two adjacent trunks to short")


def _open(blk, ly, top, d) -> str:
    """The met3 trunk of an internal net (no spine, one channel) cut in the widest gap
    between its vias (a cut over a via would leave it without its enclosure: a DRC error)."""
    ports = set(block.ports(d))
    for (k, net), box in sorted(blk.trunks.items()):
        if net in ports or net in blk.spines or box.width() <= 6000:
            continue
        xs = sorted(_via_xs(blk, box))
        gap, cx = max((b - a, (a + b) // 2) for a, b in zip(xs, xs[1:]))
        if gap <= 1200:
            continue
        li = ly.layer(*L["met3"])
        cx = cx // 10 * 10                            # on the 5 nm grid (no off-grid DRC)
        cut = kdb.Region(kdb.Box(cx - 300, box.bottom - 10, cx + 300, box.top + 10))
        reg = kdb.Region(top.begin_shapes_rec(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
        return net
    raise AssertionError("no internal trunk to open")


def _spacing_cut(blk, ly, top, d) -> str:
    """A met2 spine widened toward its neighbour to SPACING_UNDER_NM from it."""
    spines = sorted(blk.spines.values(), key=lambda b: b.left)
    a, b = spines[0], spines[1]
    y0 = max(a.bottom, b.bottom) + 1000
    top.shapes(ly.layer(*L["met2"])).insert(
        kdb.Box(a.right - 10, y0, b.left - SPACING_UNDER_NM, y0 + 2000))
    return f"{b.left - SPACING_UNDER_NM}..{b.left}"


def _damage(d, signed: dict, kind: str, out: Path) -> dict:
    """A copy of the design's signed-off GDS with the damage, its DRC on both decks and LVS
    against the signed-off schematic."""
    blk = block.build(d)
    ly = kdb.Layout()
    ly.read(signed["gds"])
    top = ly.top_cell()
    assert top.name == d.name and top.bbox() == blk.top.bbox(), \
        "the generator's record is not the signed-off layout"
    where = {"short": _short, "open": _open, "spacing_cut": _spacing_cut}[kind](blk, ly, top, d)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{d.name}.gds"
    ly.write(str(gds))
    n_m, msg_m = signoff.magic_drc(gds, d.name, out)
    n_k, msg_k = signoff.klayout_drc(gds, d.name, out)
    lv = signoff.netgen_lvs(signoff.extract_lvs(gds, d.name, out), signed["lvs_schematic"],
                            d.name, out_dir=out)
    return dict(where=where, magic=n_m, magic_msgs=msg_m, klayout=n_k, klayout_msgs=msg_k,
                lvs=lv)


@pytest.fixture(scope="module")
def layout_damages(signed_designs, tmp_path_factory):
    """(design, damage) -> what DRC and LVS said of the damaged copy; side by side."""
    designs = gate_designs()
    signed = {n: signed_designs(n) for n in DESIGNS}        # each sign-off once, in order
    base = tmp_path_factory.mktemp("layout_damages")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = {(n, k): ex.submit(_damage, designs[n], signed[n], k, base / n / k)
                for n in DESIGNS for k in LAYOUT_DAMAGES}
        return {key: f.result() for key, f in futs.items()}


@pytest.mark.parametrize("name", DESIGNS)
def test_planted_short(layout_damages, name):
    r = layout_damages[(name, "short")]
    assert not r["lvs"].ok, (r["where"], r["lvs"].verdict)
    assert (r["magic"], r["klayout"]) == (0, 0), (r["magic_msgs"][:3], r["klayout_msgs"][:3])


@pytest.mark.parametrize("name", DESIGNS)
def test_planted_open(layout_damages, name):
    r = layout_damages[(name, "open")]
    assert not r["lvs"].ok, (r["where"], r["lvs"].verdict)
    assert (r["magic"], r["klayout"]) == (0, 0), (r["magic_msgs"][:3], r["klayout_msgs"][:3])


@pytest.mark.parametrize("name", DESIGNS)
def test_planted_spacing_cut(layout_damages, name):
    """Caught by both DRC decks, each naming metal2 spacing; LVS still clean (DRC alone)."""
    r = layout_damages[(name, "spacing_cut")]
    assert r["magic"] > 0 and any("metal2" in m.lower() and "spacing" in m.lower()
                                  for m in r["magic_msgs"]), r["magic_msgs"][:5]
    assert r["klayout"] > 0 and any(m.startswith("m2.2") for m in r["klayout_msgs"]), \
        r["klayout_msgs"][:5]
    assert r["lvs"].ok, r["lvs"].verdict
