"""Short benches at tt and the two extreme corners, held against the spec; planted fault."""
import json
import shutil

import pytest

from conftest import GATE
from filtertune import cli

pytestmark = pytest.mark.sim
CORNERS = "tt,ss_hot,ff_cold"


@pytest.fixture(scope="module")
def default_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("default") / "eff1"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    return out


# Rows known to fail, with the open issue that holds them. Strict: the set of failing rows must
# be exactly this one, so a new failure fails the gate and a fixed one forces this list to go.
KNOWN_OPEN: set[tuple[str, str]] = set()   # session 4 closed the PLL's ff_cold rows


def test_default_in_spec_at_three_corners(default_dir):
    code = cli.main(["check", str(default_dir), "--corners", CORNERS])
    rows = json.loads((default_dir / "results.json").read_text())
    assert {r["corner"] for r in rows} == set(CORNERS.split(","))
    keys = {"parameter", "corner", "value", "unit", "min", "max", "hand", "brief", "status"}
    assert all(keys <= set(r) for r in rows)
    GATE.mkdir(parents=True, exist_ok=True)
    shutil.copy(default_dir / "results.json", GATE / "results.json")
    shutil.copy(default_dir / "figures.json", GATE / "figures.json")
    failing = {(r["parameter"], r["corner"]) for r in rows if r["status"] != "pass"}
    assert failing == KNOWN_OPEN, failing
    assert code == (1 if KNOWN_OPEN else 0)
    assert all(r["value"] is not None for r in rows if (r["parameter"], r["corner"]) not in KNOWN_OPEN)


def test_default_datasheet_shows_pll_lock(default_dir):
    """The gate's check ran the PLL: its datasheet carries the lock transient plot."""
    if not (default_dir / "figures.json").exists():
        pytest.skip("the check of test_default_in_spec_at_three_corners did not run")
    assert cli.main(["datasheet", str(default_dir)]) == 0
    md = (default_dir / "datasheet.md").read_text()
    assert "## PLL lock transient" in md and "- PLL at ss_hot" in md
    assert (default_dir / "pll_lock.png").stat().st_size > 5000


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


@pytest.mark.parametrize("corner", CORNERS.split(","))
def test_active_resistor_gets_its_resistance(tmp_path, corner):
    """The generator's control voltages give the requested 10 kOhm at each corner (+-3 %)."""
    assert _r_measured(tmp_path, corner) == pytest.approx(10e3, rel=0.03)


def test_planted_fault_tt_hand_model_at_ss_hot_misses_resistance(tmp_path, monkeypatch):
    """The ss_hot control computed from the tt fit: the bench must see the wrong R."""
    from filtertune import active_r
    monkeypatch.setitem(active_r.HAND, "ss_hot", active_r.HAND["tt"])
    r = _r_measured(tmp_path, "ss_hot")
    assert abs(r / 10e3 - 1) > 0.03, r


@pytest.mark.parametrize("corner", CORNERS.split(","))
def test_active_resistor_hand_model_is_the_kit_fit(tmp_path, corner):
    """active_r.HAND is what active_r.fit measures on the kit's models (k and Vt within 1 %)."""
    from filtertune import active_r, kit
    k, vt = active_r.fit(kit.corner(corner), tmp_path)
    hk, hvt = active_r.HAND[corner]
    assert k == pytest.approx(hk, rel=0.01) and vt == pytest.approx(hvt, rel=0.01), (k, vt)
