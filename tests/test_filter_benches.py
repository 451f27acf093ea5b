"""Short benches at every sign-off corner, held against the spec; planted fault."""
import json

import pytest

from conftest import failing_rows, listed
from filtertune import cli, kit, spec

pytestmark = pytest.mark.sim
CORNERS = ",".join(kit.SIGNOFF)


def test_default_check_at_every_corner(gate_check):
    """The gate's check: a row per parameter and corner, each with its value, and an exit
    code that says whether any failed. Which rows may fail: the unmet list (test_unmet)."""
    rows = gate_check["rows"]
    assert {r["corner"] for r in rows} == set(kit.SIGNOFF)
    keys = {"parameter", "corner", "value", "unit", "min", "max", "hand", "brief", "status"}
    assert all(keys <= set(r) for r in rows)
    assert {r["parameter"] for r in rows} == set(spec.load()["parameters"])
    failing = failing_rows(rows, {})
    assert gate_check["code"] == (1 if failing else 0)
    assert all(r["value"] is not None for r in rows if r["status"] == "pass")
    assert set(failing) <= listed(stage="schematic"), sorted(set(failing) - listed())


def test_default_datasheet_shows_pll_lock(gate_check):
    """The gate's check ran the PLL: its datasheet carries the lock transient plot."""
    out = gate_check["dir"]
    assert cli.main(["datasheet", str(out)]) == 0
    md = (out / "datasheet.md").read_text()
    assert "## PLL lock transient" in md and "- PLL at ss_hot" in md
    assert (out / "pll_lock.png").stat().st_size > 5000


def test_planted_fault_half_ota_pair_fails(tmp_path, capsys):
    out = tmp_path / "fault"
    assert cli.main(["generate", "tests/cases/fault_ota_half.yaml", "--out", str(out)]) == 0
    assert cli.main(["check", str(out), "--corners", CORNERS, "--no-pll", "--mc", "2"]) == 1
    failed = {r["parameter"] for r in json.loads((out / "results.json").read_text())
              if r["status"] == "fail"}
    # the tuning range catches it (seen: f0_max 9.54 MHz at ss_hot), and so does the VM HP gain
    # at ss_hot (-1.02 dB: half the gm moves f0 down against rx and the X node); no other row
    # fails, so removing those two checks would let the fault through (tests/ablation)
    assert failed == {"f0_max", "vm_hp_gain"}, failed


def _r_measured(tmp_path, corner: str, r_ohm: float = 10e3) -> float:
    """R of the default active resistor at `corner` with the generator's control voltages."""
    from filtertune import active_r, kit, ngspice
    from filtertune.design import FilterDesign
    c = kit.corner(corner)
    d = tmp_path / corner
    d.mkdir()
    (d / "corner.lib").write_text(c.lib_text())
    (d / "r.cir").write_text(active_r.bench_deck(FilterDesign().sizes.r_act, c, r_ohm))
    return ngspice.run(d / "r.cir")["rmeas"]


def _r_error_ok(r: float) -> bool:
    return spec.passes("blocks", "active_r_error", 100 * abs(r / 10e3 - 1))


@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_active_resistor_gets_its_resistance(tmp_path, corner):
    """The generator's control voltages give the requested 10 kOhm at each corner."""
    r = _r_measured(tmp_path, corner)
    assert _r_error_ok(r), r


def test_planted_fault_tt_hand_model_at_ss_hot_misses_resistance(tmp_path, monkeypatch):
    """The ss_hot control computed from the tt fit: the bench must see the wrong R."""
    from filtertune import active_r
    monkeypatch.setitem(active_r.HAND, "ss_hot", active_r.HAND["tt"])
    r = _r_measured(tmp_path, "ss_hot")
    assert not _r_error_ok(r), r


@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_active_resistor_hand_model_is_the_kit_fit(tmp_path, corner):
    """active_r.HAND is what active_r.fit measures on the kit's models (k and Vt)."""
    from filtertune import active_r
    k, vt = active_r.fit(kit.corner(corner), tmp_path)
    hk, hvt = active_r.HAND[corner]
    for got, want in ((k, hk), (vt, hvt)):
        assert spec.passes("blocks", "active_r_fit", 100 * abs(got / want - 1)), (k, vt)
