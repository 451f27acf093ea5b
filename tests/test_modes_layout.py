"""Layout of the voltage/transadmittance modes (TAM, TIM, VM): their active resistors' NMOS has
its body on VCM and is drawn in an isolated p-well over deep n-well (layout.devices.isolate).
A TAM section is DRC-clean on both decks and LVS-clean; a planted fault (the deep n-well
omitted, so the p-well and its VCM strap sit in the VSS substrate) must fail LVS while DRC
stays clean. The full post-layout sign-off of every mode: `filtertune signoff`.
Outputs: a temporary folder per test run."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import fresh_layout

from filtertune import signoff
from filtertune.design import FilterDesign
from filtertune.layout.route import L

pytestmark = pytest.mark.signoff

OUT: Path = None                       # this run's folder of the module (_out, per test run)


@pytest.fixture(scope="module", autouse=True)
def _out(tmp_path_factory):
    """A run folder of this test run's own (tmp_path_factory), never a fixed one under build/."""
    global OUT
    OUT = tmp_path_factory.mktemp(Path(__file__).stem)


@pytest.fixture(scope="module")
def tam():
    """The TAM section's layout, its GDS and the flat schematic LVS compares against."""
    d = FilterDesign(mode="TAM", name="tam1")
    return (d, *fresh_layout(d, OUT, "tam1.gds"))


def _lvs(gds: Path, top: str, sch: Path):
    sp = signoff.extract_lvs(gds, top, gds.parent)
    return signoff.netgen_lvs(sp, sch, top, out_dir=gds.parent), sp


def test_tam_has_one_isolated_well(tam):
    d, blk, _, _ = tam
    dnw = kdb.Region(blk.top.begin_shapes_rec(blk.layout.layer(*L["dnwell"]))).merged()
    assert dnw.count() == 1                         # R1's NMOS only
    assert min(p.bbox().width() for p in dnw.each()) >= 3000      # dnwell.1/.2: >= 3.0 um


def test_tam_drc_clean_both_decks(tam):
    d, _, gds, _ = tam
    n_m, msg_m = signoff.magic_drc(gds, d.name, OUT)
    n_k, msg_k = signoff.klayout_drc(gds, d.name, OUT)
    assert n_m == 0, msg_m[:10]
    assert n_k == 0, msg_k[:10]


def test_tam_lvs_clean_with_nmos_body_on_vcm(tam):
    d, _, gds, sch = tam
    lv, sp = _lvs(gds, d.name, sch)
    assert lv.ok, (lv.verdict, lv.notes, lv.report)
    assert not lv.property_errors
    # the extracted resistor NMOS has its body (4th terminal) on VCM, not on VSS
    r1n = [ln.split() for ln in sp.read_text().splitlines()
           if ln.startswith("X") and "nfet" in ln and " VC1N " in ln]
    assert len(r1n) == 1 and r1n[0][3:5] == ["VCM", "VCM"], r1n


def test_planted_fault_dnwell_omitted_fails_lvs(tam):
    """Without the deep n-well the R1 NMOS's p-tap ring (strapped to VCM) lands in the common
    substrate: VCM shorts to VSS. DRC stays clean (a plain n-well ring), so LVS alone must
    catch it."""
    d, _, gds, sch = tam
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.layer(*L["dnwell"])
    assert not top.shapes(li).is_empty()
    top.shapes(li).clear()
    fd = OUT / "fault_no_dnwell"
    fd.mkdir(parents=True, exist_ok=True)
    bad = fd / f"{d.name}.gds"
    ly.write(str(bad))
    assert signoff.magic_drc(bad, d.name, fd)[0] == 0
    assert signoff.klayout_drc(bad, d.name, fd)[0] == 0
    lv, _ = _lvs(bad, d.name, sch)
    assert not lv.ok, lv.verdict
