"""Sign-off tests of the hand-drawn devices: DRC on Magic and KLayout, Magic+netgen LVS,
and planted faults each tool must catch. Outputs go to a temporary folder per test run."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from filtertune import kit, signoff, signoff_flow
from filtertune.layout import devices as D
from filtertune.layout.route import L, moved, pin, place, rect, um, via_stack, wire

pytestmark = pytest.mark.signoff

OUT: Path = None                       # this run's folder of the module (_out, per test run)


@pytest.fixture(scope="module", autouse=True)
def _out(tmp_path_factory):
    """A run folder of this test run's own (tmp_path_factory), never a fixed one under build/."""
    global OUT
    OUT = tmp_path_factory.mktemp(Path(__file__).stem)


def _new(top: str):
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(top)


def _write(ly, top: str) -> Path:
    d = OUT / top
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{top}.gds"
    ly.write(str(gds))
    return gds


def _sch(top: str, ports: str, *lines: str) -> Path:
    p = OUT / top / f"{top}.sch.spice"
    p.write_text(f".subckt {top} {ports}\n" + "\n".join(lines) + "\n.ends\n")
    return p


def _lvs(gds: Path, top: str, sch: Path):
    sp = signoff.extract_lvs(gds, top, gds.parent)
    return signoff.netgen_lvs(sp, sch, top, out_dir=gds.parent)


def _fet_cell(top, kind, w, l, nf=1, m=1):
    ly, c = _new(top)
    D.label(c, D.fet(c, kind, w, l, nf, m))
    return _write(ly, top)


def _mim_cell(top, w, l):
    ly, c = _new(top)
    D.label(c, D.mim_cap(c, w, l))
    return _write(ly, top)


DEVICES = [
    ("nfet_w5_l1_nf2", "n", 5, 1, 2, 1),
    ("pfet_w10_l05_nf4_m2", "p", 10, 0.5, 4, 2),
]
MIMS = [("mim_10x10", 10, 10), ("mim_30x20", 30, 20)]


def _clean(gds, top):
    n_m, msg_m = signoff.magic_drc(gds, top, gds.parent)
    n_k, msg_k = signoff.klayout_drc(gds, top, gds.parent)
    assert (n_m, n_k) == (0, 0), (msg_m[:10], msg_k[:10])


@pytest.mark.parametrize("top,kind,w,l,nf,m", DEVICES)
def test_fet_drc_lvs(top, kind, w, l, nf, m):
    gds = _fet_cell(top, kind, w, l, nf, m)
    _clean(gds, top)
    r = _lvs(gds, top, _sch(top, "d g s b", kit.fet("M1", "d", "g", "s", "b", kind, w, l, nf, m)))
    assert r.ok, (r.verdict, r.notes)


@pytest.mark.parametrize("top,w,l", MIMS)
def test_mim_drc_lvs(top, w, l):
    gds = _mim_cell(top, w, l)
    _clean(gds, top)
    r = _lvs(gds, top, _sch(top, "top bot", kit.mim("C1", "top", "bot", w, l)))
    assert r.ok, (r.verdict, r.notes)


# ---------------------------------------------------------------- planted faults

def test_fault_wrong_w_is_a_property_error():
    top = "fault_wrong_w"
    gds = _fet_cell(top, "n", 4.5, 1, 2)            # drawn 4.5 um, schematic says 5
    r = _lvs(gds, top, _sch(top, "d g s b", kit.fet("M1", "d", "g", "s", "b", "n", 5, 1, 2)))
    assert not r.ok and r.property_errors, r.verdict


def _mv_diffs(top: str, gap_um: float, met1_gap_um: float | None = None) -> Path:
    """Two 1x1 um MV n-diffusions gap_um apart (plus two met1 bars met1_gap_um apart)."""
    ly, c = _new(top)
    g = um(gap_um)
    rect(c, "diff", 0, 0, 1000, 1000)
    rect(c, "diff", 1000 + g, 0, 2000 + g, 1000)
    rect(c, "nsdm", -125, -125, 2125 + g, 1125)
    rect(c, "tap", 0, -1500, 1000, -900)                 # a contacted p-tap: latch-up rule LU.2
    rect(c, "licon", 415, -1285, 585, -1115)
    rect(c, "li", 335, -1365, 665, -1035)
    rect(c, "psdm", -125, -1625, 1125, -775)
    rect(c, "hvi", -600, -2100, 2600 + g, 1600)
    if met1_gap_um is not None:
        mg = um(met1_gap_um)
        rect(c, "met1", 0, 3000, 1000, 3300)
        rect(c, "met1", 1000 + mg, 3000, 2000 + mg, 3300)
    return _write(ly, top)


# (gap, Magic's count, KLayout's count): each deck's diffusion spacing rule at the rule and
# one 5 nm grid step under it. Magic holds MV diffusion to 0.30 um (diff/tap.15a); the KLayout
# deck (sky130A_mr.drc) has no MV spacing rule, only difftap.3's 0.27 um for every diffusion,
# so 0.295 .. 0.27 um is Magic's alone to catch.
MV_DIFF_GAPS = [(0.30, (0, 0)), (0.295, (1, 0)), (0.27, (1, 0)), (0.265, (1, 1))]


def test_fault_mv_diff_spacing():
    """Two MV diffusions at and just under each deck's spacing rule (MV_DIFF_GAPS): clean at
    the rule, one spacing error under it, on each deck, and the deck's gate follows."""
    for gap_um, counts in MV_DIFF_GAPS:
        top = f"mv_diff_gap_{round(gap_um * 1000)}"
        gds = _mv_diffs(top, gap_um)
        n_m, msg_m = signoff.magic_drc(gds, top, gds.parent)
        n_k, msg_k = signoff.klayout_drc(gds, top, gds.parent)
        assert (n_m, n_k) == counts, (gap_um, msg_m, msg_k)
        assert all("MV Diffusion spacing < 0.3um (diff/tap.15a)" in m for m in msg_m), msg_m
        assert all(m.startswith("difftap.3") for m in msg_k), msg_k
        g = signoff_flow.gates(n_m, n_k, True, 1e9)
        assert (g["drc_magic"], g["drc_klayout"]) == (n_m == 0, n_k == 0)


def test_fault_met1_spacing_both_decks():
    """met1 spacing at the rule (0.14 um, m1.2) and one 5 nm grid step under it: clean on both
    decks at the rule, a met1 spacing error on each deck under it."""
    for gap_um in (0.14, 0.135):
        top = f"met1_gap_{round(gap_um * 1000)}"
        gds = _mv_diffs(top, 0.30, met1_gap_um=gap_um)
        n_m, msg_m = signoff.magic_drc(gds, top, gds.parent)
        n_k, msg_k = signoff.klayout_drc(gds, top, gds.parent)
        if gap_um >= 0.14:
            assert (n_m, n_k) == (0, 0), (msg_m, msg_k)
            continue
        assert n_m > 0 and all("met1" in m.lower() or "metal1" in m.lower() for m in msg_m), msg_m
        assert n_k > 0 and all(m.startswith("m1.2") for m in msg_k), msg_k


def _met2_bars(top: str, gap_nm: int) -> Path:
    """Two 1 x 0.3 um met2 bars gap_nm apart, nothing else."""
    ly, c = _new(top)
    rect(c, "met2", 0, 0, 1000, 300)
    rect(c, "met2", 1000 + gap_nm, 0, 2000 + gap_nm, 300)
    return _write(ly, top)


# one violation as each deck counts it: Magic marks the gap as two error tiles (one per bar
# edge), KLayout as one edge pair
@pytest.mark.parametrize("gap_nm,counts", [(140, (0, 0)), (135, (2, 1))])
def test_just_past_drc_one_violation_fails_on_each_deck(gap_nm, counts):
    """met2 spacing at the rule (0.14 um, m2.2) and one 5 nm grid step under it: clean on both
    decks at the rule; one violation under it, which fails the sign-off gate of each deck."""
    top = f"met2_gap_{gap_nm}"
    gds = _met2_bars(top, gap_nm)
    n_m, msg_m = signoff.magic_drc(gds, top, gds.parent)
    n_k, msg_k = signoff.klayout_drc(gds, top, gds.parent)
    assert (n_m, n_k) == counts, (msg_m, msg_k)
    assert all("met2.2" in m for m in msg_m) and all(m.startswith("m2.2") for m in msg_k)
    g = signoff_flow.gates(n_m, n_k, True, 1e9)
    assert (g["drc_magic"], g["drc_klayout"]) == (n_m == 0, n_k == 0)


def _inverter(top: str, fault: str = "") -> Path:
    """nfet + pfet sharing gate (in, met2) and drain (out, met3); fault: '', 'short', 'open'."""
    ly, c = _new(top)
    cn, cp = ly.create_cell(top + "_n"), ly.create_cell(top + "_p")
    pn, pp = D.nfet(cn, 2, 0.5, 1), D.pfet(cp, 4, 0.5, 2)
    tp = place(c, cp, pn.bbox.right - pp.bbox.left + 3000, 0)
    pp = moved(pp, tp)
    place(c, cn, 0, 0)
    c.flatten(True)
    y_out = max(pn.bbox.top, pp.bbox.top) + 1500
    y_in = y_out - 900
    for p in (pn, pp):                                   # out: met1 -> met3 up to a bus
        x, y = p.d.center().x, p.d.center().y
        via_stack(c, x, y, "met1", "met3")
        wire(c, "met3", [(x, y), (x, y_out)], 400)
    wire(c, "met3", [(pn.d.center().x, y_out), (pp.d.center().x, y_out)], 400)
    gates = (pn, pp) if fault != "open" else (pn,)
    for p in gates:                                      # in: met1 -> met2
        x, y = p.g.center().x, p.g.center().y
        via_stack(c, x, y, "met1", "met2")
        wire(c, "met2", [(x, y), (x, y_in)], 300)
    wire(c, "met2", [(pn.g.center().x, y_in), (pp.g.center().x, y_in)], 300)
    if fault == "short":                                 # in shorted to out with a via2
        x = (pn.g.center().x + pp.g.center().x) // 2
        wire(c, "met2", [(x, y_in), (x, y_out)], 300)
        via_stack(c, x, y_out, "met2", "met3")
    pin(c, "met3", kdb.Box(pn.d.center().x - 200, y_out - 200, pn.d.center().x + 200, y_out + 200), "out")
    pin(c, "met2", kdb.Box(pn.g.center().x - 150, y_in - 150, pn.g.center().x + 150, y_in + 150), "in")
    # (an "open" whose two halves both carry the label "in" is merged back by Magic's
    # ext2spice and passes LVS: the cut-off half here is left unlabelled)
    for p, s in ((pn, "vss"), (pp, "vdd")):
        pin(c, "met1", p.s, s)
        pin(c, "met1", p.b, s)
    return _write(ly, top)


def _inv_sch(top):
    # ports in the order the cell draws its pin labels: LVS holds the order (signoff.port_order)
    return _sch(top, "out in vss vdd",
                kit.fet("MN", "out", "in", "vss", "vss", "n", 2, 0.5, 1),
                kit.fet("MP", "out", "in", "vdd", "vdd", "p", 4, 0.5, 2))


def test_two_device_cell_matches():
    top = "inv_ok"
    gds = _inverter(top)
    _clean(gds, top)
    r = _lvs(gds, top, _inv_sch(top))
    assert r.ok, (r.verdict, r.notes)


@pytest.mark.parametrize("fault", ["short", "open"])
def test_two_device_cell_fault_fails_lvs(fault):
    top = f"inv_{fault}"
    gds = _inverter(top, fault)
    r = _lvs(gds, top, _inv_sch(top))
    assert not r.ok, r.verdict


# ---------------------------------------------------------------- matched pair

@pytest.mark.parametrize("kind,w,l,pattern", [("n", 2, 1, "ABBA"), ("p", 1, 0.5, "ABBAABBA")])
def test_matched_pair_drc_lvs(kind, w, l, pattern):
    from filtertune.layout import matched as M
    top = f"pair_{kind}_{pattern}"
    ly, c = _new(top)
    M.label_pair(c, M.pair(c, kind, w, l, pattern))
    gds = _write(ly, top)
    _clean(gds, top)
    na, nb = 2 * pattern.count("A"), 2 * pattern.count("B")
    sch = _sch(top, "da s b db ga gb",          # the order the pair draws its pin labels
               kit.fet("MA", "da", "ga", "s", "b", kind, w * na, l, na),
               kit.fet("MB", "db", "gb", "s", "b", kind, w * nb, l, nb),
               kit.fet("MD1", "s", "s", "s", "b", kind, w, l),
               kit.fet("MD2", "s", "s", "s", "b", kind, w, l))
    r = _lvs(gds, top, sch)
    assert r.ok, (r.verdict, r.notes)


def test_missing_tool_is_a_kit_error(monkeypatch):
    monkeypatch.setattr(signoff.shutil, "which", lambda name: None)
    with pytest.raises(kit.KitError, match="magic"):
        signoff.magic_drc(OUT / "none.gds", "none", OUT)


@pytest.mark.parametrize("mode", ["CM", "VM"])
def test_every_cell_lies_left_of_the_spines(mode):
    """The spine column starts right of every row: a cell under a spine or the MIM shorts
    nets (the rows' right edge once ignored the N cells' placement, and VM's longer N row
    ran under the MIM: Magic DRC 24, VSS shorted to XN, VCN and MOMNS)."""
    from filtertune import check
    from filtertune.design import FilterDesign
    from filtertune.layout import block
    d = FilterDesign() if mode == "CM" else check.mode_design(FilterDesign(), mode)
    b = block.build(d)
    x_spine = min(s.left for s in b.spines.values())
    right = kdb.Region(b.top.begin_shapes_rec(b.layout.layer(*L["poly"]))).bbox().right
    assert 0 < right < x_spine, (right, x_spine)
