"""Sign-off of the whole generated filter layout (filtertune.layout.block + signoff_flow):
the default design DRC-clean on both decks, LVS-clean, post-layout rows in spec (or in the
unmet list); planted faults on copies of the layout that each check must catch, far off and
just past each gate. Outputs: build/test_block_signoff/ (faults), build/gate_signoff/ (the
gate's sign-off)."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import (apply_fault, assert_drc_lvs_clean, fresh_layout, listed,
                      post_layout_failures)
from filtertune import kit, signoff, signoff_flow, spec
from filtertune.design import FilterDesign
from filtertune.layout import block
from filtertune.layout.route import L

pytestmark = pytest.mark.signoff

OUT = Path(__file__).resolve().parent.parent / "build" / "test_block_signoff"


@pytest.fixture(scope="module")
def design():
    return FilterDesign()


@pytest.fixture(scope="module")
def signed(signed_designs, design):
    """The gate's sign-off of the default design, shared by the verdict tests."""
    return signed_designs(design.name)


@pytest.fixture(scope="module")
def base(design):
    """The default layout (block geometry + GDS) the planted faults are copied from."""
    return fresh_layout(design, OUT / "faults", "base.gds")


def _copy(base, tag: str):
    """A fresh copy of the base layout: (layout, top cell, path to write it to)."""
    blk, gds, _ = base
    ly = kdb.Layout()
    ly.read(str(gds))
    d = OUT / "faults" / tag
    d.mkdir(parents=True, exist_ok=True)
    return ly, ly.top_cell(), d / f"{blk.top.name}.gds"


def _drc_counts(gds: Path, top: str) -> tuple[int, int]:
    """(Magic, KLayout) DRC error counts of a faulted copy: a connectivity or size fault must
    be DRC-clean, so LVS alone is shown to catch it."""
    return signoff.magic_drc(gds, top, gds.parent)[0], signoff.klayout_drc(gds, top, gds.parent)[0]


def _lvs(gds: Path, top: str, sch: Path):
    sp = signoff.extract_lvs(gds, top, gds.parent)
    return signoff.netgen_lvs(sp, sch, top, out_dir=gds.parent)


# ---------------------------------------------------------------- the default design

def test_nominal_drc_lvs_clean(signed):
    assert_drc_lvs_clean(signed)


def test_nominal_post_layout_rows_in_spec(signed, design):
    """Every post-layout row at every sign-off corner, at the design's bias and at the bias
    the PLL locked the slave at: in spec, or in the unmet list."""
    assert set(signed["lock_bias_ua"]) == {f"{c}@lock" for c in kit.SIGNOFF}
    assert post_layout_failures(signed) == {k[2:] for k in listed(design.name, "post-layout")}
    md = (Path(signed["gds"]).parent / "signoff.md").read_text()
    assert "LVS" in md and "Area" in md and "RC extraction" in md


def test_lef_has_every_pin(signed, design):
    lef = Path(signed["lef"]).read_text()
    for p in block.ports(design):
        assert f"PIN {p}" in lef, p


# ---------------------------------------------------------------- planted faults

@pytest.fixture(scope="module")
def base_lvs(design, base):
    """The base layout's LVS extraction: the schematic-side damages are held against it."""
    _, gds, _ = base
    return signoff.extract_lvs(gds, design.name, gds.parent)


def _lvs_of_damaged_schematic(design, base, base_lvs, fault: str):
    """(undamaged, damaged schematic text, LVS result): the base layout against a copy of its
    LVS schematic with tests/faults/<fault>.patch applied (a deliberate test bug)."""
    _, _, sch = base
    d = OUT / "faults" / fault
    d.mkdir(parents=True, exist_ok=True)
    good = sch.read_text()
    bad = apply_fault(fault, good)
    (d / "sch.spice").write_text(bad)
    return good, bad, signoff.netgen_lvs(base_lvs, d / "sch.spice", design.name, out_dir=d)


def _mzppp_w(text: str) -> float:
    """The W (um) the LVS schematic gives each unit of MZPPP (the ZP+ copy's PMOS)."""
    ws = {float(re.search(r"\bw=(\S+)", ln).group(1)) for ln in text.splitlines()
          if ln.startswith("XMZPPP_")}
    assert len(ws) == 1, ws
    return ws.pop()


def test_base_layout_matches_its_schematic(design, base, base_lvs):
    """The layout the damages are held against passes LVS as it is."""
    r = signoff.netgen_lvs(base_lvs, base[2], design.name, out_dir=OUT / "faults" / "undamaged")
    assert r.ok and not r.property_errors, (r.verdict, r.notes)


def test_planted_mis_sized_key_device_is_a_property_error(design, base, base_lvs):
    """The ZP+ copy's PMOS MZPPP (with its reference it sets alpha_P, so f0, Eq. 22) 10 %
    narrow in a copy of the schematic (tests/faults/lvs_mzppp_narrow.patch): LVS must report
    a property error, the circuits otherwise matching."""
    good, bad, r = _lvs_of_damaged_schematic(design, base, base_lvs, "lvs_mzppp_narrow")
    assert _mzppp_w(bad) == pytest.approx(0.9 * _mzppp_w(good))
    assert not r.ok and r.property_errors and r.verdict.startswith("Circuits match uniquely"), \
        (r.verdict, r.notes)


def _trunks_by_channel(blk):
    out = {}
    for (k, net), box in blk.trunks.items():
        out.setdefault(k, []).append((net, box))
    return out


def test_planted_short_between_two_nets_fails_lvs(design, base):
    """A met3 bar joins two adjacent trunks of different signal nets."""
    blk, _, sch = base
    ly, top, gds = _copy(base, "short")
    pair = None
    for k, trunks in _trunks_by_channel(blk).items():
        trunks.sort(key=lambda t: t[1].center().y)
        for (na, a), (nb, b) in zip(trunks, trunks[1:]):
            lo, hi = max(a.left, b.left), min(a.right, b.right)
            if na != nb and hi - lo > 2000 and b.bottom - a.top < 1000:
                pair = (a, b, lo + 500)
                break
        if pair:
            break
    assert pair, "no two adjacent trunks to short"
    a, b, x = pair
    top.shapes(ly.layer(*L["met3"])).insert(kdb.Box(x, a.bottom, x + 400, b.top))
    ly.write(str(gds))
    r = _lvs(gds, design.name, sch)
    assert not r.ok, r.verdict
    assert _drc_counts(gds, design.name) == (0, 0)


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


def test_planted_open_trunk_fails_lvs(design, base):
    """The met3 trunk of an internal net (no spine, one channel) cut between two of its vias."""
    blk, _, sch = base
    ports = set(block.ports(design))
    cands = [(net, box) for (k, net), box in blk.trunks.items()
             if net not in ports and net not in blk.spines and box.width() > 6000]
    assert cands, "no internal trunk to open"
    net, box = cands[0]
    # cut in the widest gap between the trunk's vias (a cut over a via would leave the via
    # without its met3 enclosure, a DRC error, and both sides keep vias: a true open)
    xs = sorted(_via_xs(blk, box))
    gap, cx = max((b - a, (a + b) // 2) for a, b in zip(xs, xs[1:]))
    assert gap > 1200, (net, xs)
    ly, top, gds = _copy(base, "open")
    li = ly.layer(*L["met3"])
    cx = cx // 10 * 10                              # on the 5 nm grid (no off-grid DRC)
    cut = kdb.Region(kdb.Box(cx - 300, box.bottom - 10, cx + 300, box.top + 10))
    reg = kdb.Region(top.begin_shapes_rec(li)) - cut
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    ly.write(str(gds))
    r = _lvs(gds, design.name, sch)
    assert not r.ok, (net, r.verdict)
    assert _drc_counts(gds, design.name) == (0, 0)


def test_planted_met2_spacing_below_rule_both_decks(design, base):
    """A met2 spine widened towards its neighbour: 0.12 um gap < 0.14 (m2.2)."""
    blk, _, _ = base
    spines = sorted(blk.spines.values(), key=lambda b: b.left)
    a, b = spines[0], spines[1]
    ly, top, gds = _copy(base, "spacing")
    y0 = max(a.bottom, b.bottom) + 1000
    top.shapes(ly.layer(*L["met2"])).insert(kdb.Box(a.right - 10, y0, b.left - 120, y0 + 2000))
    ly.write(str(gds))
    n_m, msg_m = signoff.magic_drc(gds, design.name, gds.parent)
    n_k, msg_k = signoff.klayout_drc(gds, design.name, gds.parent)
    assert n_m > 0 and any("metal2" in m.lower() and "spacing" in m.lower() for m in msg_m), msg_m
    assert n_k > 0 and any(m.startswith("m2.2") for m in msg_k), msg_k
    assert _lvs(gds, design.name, base[2]).ok           # only DRC sees a spacing fault


def test_rc_extraction_carries_resistance_and_capacitance(signed, design):
    text = (Path(signed["gds"]).parent / f"{design.name}.post.spice").read_text()
    elements = [l.split()[0][0].upper() for l in text.splitlines() if l[:1].isalpha()]
    assert elements.count("R") > 100 and elements.count("C") > 100


def test_extraction_style_per_corner_is_the_spec_tables(signed):
    """Each sign-off corner's post-layout netlist comes from the Magic style the spec pairs
    with it (one extraction per style)."""
    want = {}
    for c, v in spec.load()["corners"].items():
        want.setdefault(v["extraction"], []).append(c)
    assert signed["extraction"] == want


def test_internal_net_carries_wiring_capacitance(signed):
    """The capacitor node CZ is internal; labelled, it carries its wiring and the MIM top
    plates' fringe (160 fF measured, session 5): the cz_cap gate passes."""
    text = Path(signed["gds"]).parent.joinpath(f"{signed['name']}.post.spice").read_text()
    assert signoff.mim_top_net(text) == "CZ"
    assert signed["gates"]["cz_cap"], signed["cz_ff"]


def test_planted_fault_unlabelled_nets_lose_their_capacitance(design, base):
    """The same layout with the internal-net labels deleted: the capacitor node (found by the
    MIM device, since it has lost its name) carries less than the cz_cap gate's minimum."""
    ly, top, gds = _copy(base, "unlabelled")
    top.shapes(ly.layer(*L["met3.label"])).clear()
    ly.write(str(gds))
    text = signoff.extract_rc(gds, design.name, gds.parent, signoff_flow.SUPPLY_NETS).read_text()
    net = signoff.mim_top_net(text)
    assert net != "CZ"
    cz = signoff.node_cap_ff(text, net)
    assert cz > 0 and not signoff_flow.gates(0, 0, True, cz)["cz_cap"], cz


# ---------------------------------------------------------------- just past each gate

@pytest.mark.parametrize("which", ["drc_magic", "drc_klayout", "lvs", "cz_cap"])
def test_just_past_each_signoff_gate_fails(which):
    """One DRC error on either deck, an LVS mismatch, or the extracted capacitance 0.1 % under
    its minimum fails the sign-off; at the limits themselves every gate passes."""
    cz_min = spec.limits("gates", "cz_cap")[0]
    assert all(signoff_flow.gates(0, 0, True, cz_min).values())
    past = dict(drc_magic=(1, 0, True, cz_min), drc_klayout=(0, 1, True, cz_min),
                lvs=(0, 0, False, cz_min), cz_cap=(0, 0, True, cz_min * 0.999))[which]
    g = signoff_flow.gates(*past)
    assert [k for k, v in g.items() if not v] == [which if which != "lvs" else "lvs_mismatches"]


# netgen's property tolerance in the kit's setup (sky130A_setup.tcl): W and L of MOSFETs to
# 1 % of the mean of the two (measured on a 5/1 um cell: W 4.96 and L 1.01 pass, W 4.95 and
# L 0.99 fail). The layout's grid is 5 nm: the damages below sit one 5 nm step either side.
GRID_UM = 0.005


@pytest.mark.parametrize("fault,caught", [("lvs_mzppp_w_inside", False),
                                          ("lvs_mzppp_w_past", True)])
def test_just_past_lvs_property_tolerance_on_key_device(design, base, base_lvs, fault, caught):
    """MZPPP's units in a copy of the schematic one grid step inside and one step past
    netgen's W tolerance: LVS passes the first whole (no property error, nothing else) and
    reports a property error on the second, the circuits otherwise matching."""
    tol = signoff.netgen_tolerance("sky130_fd_pr__pfet_g5v0d10v5")["w"]
    good, bad, r = _lvs_of_damaged_schematic(design, base, base_lvs, fault)
    w0, w = _mzppp_w(good), _mzppp_w(bad)
    off = lambda x: abs(x - w0) / ((x + w0) / 2)
    assert w < w0 and (off(w) > tol) == caught, (w0, w)
    # just: one grid step back toward w0 (past) or on (inside) crosses the tolerance
    assert (off(w + GRID_UM if caught else w - GRID_UM) > tol) != caught, (w0, w)
    if caught:
        assert not r.ok and r.property_errors and r.verdict.startswith(
            "Circuits match uniquely"), (r.verdict, r.notes)
    else:
        assert r.ok and not r.property_errors, (r.verdict, r.notes)


def test_planted_pin_swap_fails_lvs(design, base):
    """The HP and LP pin labels swapped on a copy: the circuits match but the pins do not."""
    ly, top, gds = _copy(base, "pin_swap")
    swap = {"HP": "LP", "LP": "HP"}
    found = set()
    for li in ly.layer_indexes():
        shapes = top.shapes(li)
        texts = [s for s in shapes.each() if s.is_text() and s.text_string in swap]
        for s in texts:
            found.add(s.text_string)
            new = s.text.dup()
            new.string = swap[s.text_string]
            shapes.erase(s)
            shapes.insert(new)
    assert found == {"HP", "LP"}, found
    ly.write(str(gds))
    r = _lvs(gds, design.name, base[2])
    assert not r.ok and "failed pin matching" in r.verdict, r.verdict
    assert _drc_counts(gds, design.name) == (0, 0)
