"""Sign-off of the whole generated filter layout (filtertune.layout.block + signoff_flow):
the default design DRC-clean on both decks, LVS-clean, post-layout rows in spec; and planted
faults on copies of the layout that each check must catch. Outputs: build/test_block_signoff/."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import GATE, fresh_layout, post_layout_failures, require_tools
from filtertune import signoff, signoff_flow
from filtertune.design import FilterDesign
from filtertune.layout import block
from filtertune.layout.route import L

pytestmark = pytest.mark.signoff

OUT = Path(__file__).resolve().parent.parent / "build" / "test_block_signoff"


@pytest.fixture(autouse=True)
def _tools():
    require_tools("magic", "netgen", "klayout", "ngspice")


@pytest.fixture(scope="module")
def design():
    return FilterDesign()


@pytest.fixture(scope="module")
def signed(design):
    """One full sign-off of the default design, shared by the verdict tests."""
    out = OUT / "default"
    if out.exists():
        shutil.rmtree(out)
    return signoff_flow.signoff(out, design)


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

def test_nominal_drc_clean_both_decks(signed):
    assert signed["drc_magic"] == 0, signed["drc_magic_msgs"][:10]
    assert signed["drc_klayout"] == 0, signed["drc_klayout_msgs"][:10]


def test_nominal_lvs_clean(signed):
    assert signed["lvs_ok"], (signed["lvs_verdict"], signed["lvs_report"])
    assert not signed["lvs_property_errors"]
    GATE.mkdir(parents=True, exist_ok=True)
    (GATE / "signoff.json").write_text(json.dumps({
        "drc_magic": signed["drc_magic"], "drc_klayout": signed["drc_klayout"],
        "lvs": signed["lvs_verdict"], "post_layout_spec_ok": signed["spec_ok"]}))


def test_nominal_post_layout_rows_in_spec(signed):
    assert post_layout_failures(signed) == set()
    md = (OUT / "default" / "signoff.md").read_text()
    assert "LVS" in md and "Area" in md


def test_lef_has_every_pin(signed, design):
    lef = Path(signed["lef"]).read_text()
    for p in block.ports(design):
        assert f"PIN {p}" in lef, p


# ---------------------------------------------------------------- planted faults

def test_planted_mis_sized_key_device_is_a_property_error(design, base):
    """The ZP+ copy's PMOS (MZPPP: with its reference it sets alpha_P, so f0, Eq. 22) drawn
    10 % narrow on a copy: LVS must report a property error."""
    _, _, sch = base
    fets, _ = block.devices_of(design)
    z = next(f for f in fets if f.name == "XMZPPP")
    d = OUT / "faults" / "mis_sized"
    gds = block.write_gds(design, d, draw_w={"XMZPPP": round(z.w * 0.9 / z.nf, 2) * z.nf})
    r = _lvs(gds, design.name, sch)
    assert not r.ok and r.property_errors, r.verdict
    assert _drc_counts(gds, design.name) == (0, 0)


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


def test_planted_open_trunk_fails_lvs(design, base):
    """The met3 trunk of an internal net (no spine, one channel) cut in the middle."""
    blk, _, sch = base
    ports = set(block.ports(design))
    cands = [(net, box) for (k, net), box in blk.trunks.items()
             if net not in ports and net not in blk.spines and box.width() > 6000]
    assert cands, "no internal trunk to open"
    net, box = cands[0]
    ly, top, gds = _copy(base, "open")
    li = ly.layer(*L["met3"])
    cx = box.center().x // 10 * 10                  # on the 5 nm grid (no off-grid DRC)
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
    text = (OUT / "default" / f"{design.name}.post.spice").read_text()
    elements = [l.split()[0][0].upper() for l in text.splitlines() if l[:1].isalpha()]
    assert elements.count("R") > 100 and elements.count("C") > 100


def node_cap_ff(spice_text: str, net: str) -> float:
    """Total extracted capacitance (fF) on every node of `net` (net, net.t1, net.n2 ...)."""
    mult = {"a": 1e-3, "f": 1.0, "p": 1e3}
    total = 0.0
    for ln in spice_text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][:1].upper() == "C" and net in (t[1].split(".")[0], t[2].split(".")[0]):
            v = t[3].lower()
            total += float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v) * 1e15
    return total


def mim_top_net(spice_text: str) -> str:
    """The net on the MIM top plate, whatever Magic named it (CZ when labelled)."""
    for ln in spice_text.splitlines():
        t = ln.split()
        if len(t) > 3 and "cap_mim_m3_1" in t[3]:
            return t[1].split(".")[0]
    raise AssertionError("no MIM device in the extracted netlist")


# Magic's R+C extraction (extresist) writes an unlabelled net's lumped capacitance as 0 F and
# keeps only the node caps of its resistor network; block.build labels every internal trunk.
CZ_MIN_FF = 100


def test_internal_net_carries_wiring_capacitance(signed, design):
    """The capacitor node CZ is internal; labelled, it carries its wiring and the MIM top
    plates' fringe (160 fF measured, session 5)."""
    text = (OUT / "default" / f"{design.name}.post.spice").read_text()
    assert mim_top_net(text) == "CZ"
    assert node_cap_ff(text, "CZ") > CZ_MIN_FF


def test_planted_fault_unlabelled_nets_lose_their_capacitance(design, base):
    """The same layout with the internal-net labels deleted: the capacitor node (found by the
    MIM device, since it has lost its name) keeps under CZ_MIN_FF, so the check above catches
    a block drawn without them."""
    ly, top, gds = _copy(base, "unlabelled")
    top.shapes(ly.layer(*L["met3.label"])).clear()
    ly.write(str(gds))
    text = signoff.extract_rc(gds, design.name, gds.parent, signoff_flow.SUPPLY_NETS).read_text()
    net = mim_top_net(text)
    assert net != "CZ"
    assert 0 < node_cap_ff(text, net) < CZ_MIN_FF
