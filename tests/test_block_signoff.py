"""Sign-off of the whole generated filter layout (filtertune.layout.block + signoff_flow):
the default design DRC-clean on both decks, LVS-clean, post-layout rows in spec (or in the
unmet list); planted faults on copies of the layout that each check must catch, far off and
just past each gate. Outputs: a temporary folder per test run (faults), the gate's sign-off
folder (conftest.signed_designs)."""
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

OUT: Path = None                       # this run's folder of the module (_out, per test run)


@pytest.fixture(scope="module", autouse=True)
def _out(tmp_path_factory):
    """A run folder of this test run's own (tmp_path_factory), never a fixed one under build/."""
    global OUT
    OUT = tmp_path_factory.mktemp(Path(__file__).stem)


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
    """Every port, in the schematic's .subckt order (the order the layout draws its pin
    labels, which the extracted netlist shows too: LVS holds it)."""
    lef = Path(signed["lef"]).read_text()
    assert re.findall(r"^\s*PIN (\S+)", lef, re.M) == block.ports(design)
    assert signoff.subckt_ports(Path(signed["lvs_layout"]), design.name) == block.ports(design)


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


def test_rc_extraction_carries_resistance_and_capacitance(signed, design):
    text = (Path(signed["gds"]).parent / f"{design.name}.post.spice").read_text()
    elements = [l.split()[0][0].upper() for l in text.splitlines() if l[:1].isalpha()]
    assert elements.count("R") > 100 and elements.count("C") > 100


def post_decks_by_style(folder: Path, name: str, extraction: dict[str, list[str]]) -> list[str]:
    """Every post-layout bench folder of a sign-off (run/post/<corner>, and <corner>@lock where
    the loop's bias was benched) whose dut.spice is not its corner's style's netlist
    (<name>.post.<variant>.spice) with the nodesets and the tighter reltol added: each line of
    the netlist, in order, and no other but `.nodeset` and `.options` lines. The styles'
    netlists must differ from one another, or the comparison shows nothing."""
    d = FilterDesign(name=name)
    texts = {s: (folder / signoff_flow.post_name(d, s)).read_text() for s in extraction}
    assert len(set(texts.values())) == len(texts), "two styles gave the same netlist"
    bad = []
    for s, corners in extraction.items():
        for c in corners:
            runs = [folder / "run" / "post" / c, folder / "run" / "post" / f"{c}@lock"]
            assert runs[0].is_dir(), runs[0]
            for run in (r for r in runs if r.is_dir()):
                body = [ln for ln in (run / "dut.spice").read_text().splitlines()
                        if not ln.startswith((".nodeset", ".options"))]
                if body != texts[s].splitlines():
                    other = [o for o, t in texts.items() if t.splitlines() == body]
                    bad.append(f"{run.name}: style {s} wanted, dut.spice reads {other or 'none'}")
    return bad


def test_extraction_style_per_corner_is_the_spec_tables(signed):
    """Each sign-off corner's post-layout netlist comes from the Magic style the spec pairs
    with it (one extraction per style): the sign-off's grouping is the spec table's, and each
    corner's post-layout benches (and its lock bias's) read that style's netlist."""
    want = {}
    for c, v in spec.load()["corners"].items():
        want.setdefault(v["extraction"], []).append(c)
    assert signed["extraction"] == want
    folder = Path(signed["gds"]).parent
    assert post_decks_by_style(folder, signed["name"], signed["extraction"]) == []


def test_internal_net_carries_wiring_capacitance(signed):
    """The capacitor node CZ is internal; labelled, it carries its wiring and the MIM top
    plates' fringe (160 fF measured): the cz_cap gate passes."""
    text = Path(signed["gds"]).parent.joinpath(f"{signed['name']}.post.spice").read_text()
    assert signoff.mim_top_net(text) == "CZ"
    assert signed["gates"]["cz_cap"], signed["cz_ff"]


def test_planted_fault_unlabelled_nets_lose_their_capacitance(design, base):
    """The same layout with the internal-net labels deleted: the capacitor node (found by the
    MIM device, since it has lost its name) carries less than the cz_cap gate's minimum."""
    ly, top, gds = _copy(base, "unlabelled")
    top.shapes(ly.layer(*L["met3.label"])).clear()
    ly.write(str(gds))
    text = signoff.extract_rc(gds, design.name, gds.parent).read_text()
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


def test_planted_device_dropped_from_the_layout_source_fails_lvs(design, base, monkeypatch):
    """The layout drawn from a copy of its device source (block.flat_netlist) without the
    diode MCP (tests/faults/layout_source_drops_mcp.patch): LVS against the netlist the benches
    simulate fails; against that flattened list, the reference until issue 25, it would pass."""
    good = block.flat_netlist(design)
    bad = apply_fault("layout_source_drops_mcp", good)
    monkeypatch.setattr(block, "flat_netlist", lambda d: bad)
    d = OUT / "faults" / "source_drops_mcp"
    gds = block.write_gds(design, d)
    monkeypatch.undo()
    sp = signoff.extract_lvs(gds, design.name, d)
    r = signoff.netgen_lvs(sp, base[2], design.name, out_dir=d / "vs_netlist")
    assert not r.ok and not r.verdict.startswith("Circuits match uniquely"), r.verdict
    (d / "flat.spice").write_text(bad)
    blind = signoff.netgen_lvs(sp, d / "flat.spice", design.name, out_dir=d / "vs_flat")
    assert blind.ok, blind.verdict                    # the old reference could not see it


@pytest.mark.parametrize("pair", [("HP", "LP"), ("IN", "VCM"), ("AP", "IB"), ("VDD", "VSS")])
def test_planted_pin_swap_fails_lvs(design, base, pair):
    """Two pin labels swapped on a copy of the layout, one pair alone (the outputs, the input
    and the common mode, an output and the bias, the two supplies): LVS fails on it, the copy
    DRC-clean on both decks."""
    a, b = pair
    ly, top, gds = _copy(base, f"pin_swap_{a}_{b}")
    swap = {a: b, b: a}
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
    assert found == {a, b}, found
    ly.write(str(gds))
    r = _lvs(gds, design.name, base[2])
    assert not r.ok and "failed pin matching" in r.verdict, r.verdict
    assert {a, b} <= {n.split()[0] for n in r.notes if "Mismatch" in n}, r.notes  # these two
    assert _drc_counts(gds, design.name) == (0, 0)
