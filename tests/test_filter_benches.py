"""Short benches at every sign-off corner, held against the spec; planted fault."""
import json

import pytest

from conftest import failing_rows, listed
from filtertune import check, cli, kit, spec
from filtertune.design import FilterDesign

pytestmark = pytest.mark.sim
CORNERS = ",".join(kit.SIGNOFF)


def test_default_check_at_every_corner(gate_check):
    """The gate's check: a row per parameter at every corner and operating point it is held
    at (the design's bias, the bias the PLL locked the slave at), each with its value, and an
    exit code that says whether any failed. Which rows may fail: the unmet list (test_unmet)."""
    rows = gate_check["rows"]
    want = {(n, c if op == "design" else f"{c}@{op}") for n in spec.load()["parameters"]
            for op in spec.bias_of(n) for c in kit.SIGNOFF}
    assert {(r["parameter"], r["corner"]) for r in rows} == want
    keys = {"parameter", "corner", "value", "unit", "min", "max", "hand", "requirement", "status"}
    assert all(keys <= set(r) for r in rows)
    for c in kit.SIGNOFF:     # the lock bias is the slave's, read from the loop (to 1 nA)
        assert "ib_slave" in gate_check["figures"][c], f"no lock at {c}: no lock bias"
        assert gate_check["figures"][f"{c}@lock"]["ib_ua"] == \
            round(1e6 * gate_check["figures"][c]["ib_slave"], 3)
    failing = failing_rows(rows, {})
    assert gate_check["code"] == (1 if failing else 0)
    assert all(r["value"] is not None for r in rows if r["status"] == "pass")
    assert set(failing) <= listed(stage="schematic"), sorted(set(failing) - listed())


# where the half-width pair pulls the top of the tuning range under its limit and fails no
# other row: f0_max 9.25 MHz against 10, while the good pair passes there. Since issue 16's
# bias the range reaches further: sf_125_3v6_ch_rl gives 11.45 MHz with the half pair, and at
# fs_125_3v0_ch_rn it also fails vm_hp_gain (-1.008 dB), so f0_max would not be alone there
HALF_OTA_CORNERS = ("fs_125_3v6_ch_rn",)


def test_planted_fault_half_ota_pair_fails(tmp_path, capsys):
    """The OTA pair at half width: at the corners above, f0_max fails, and no row fails that
    does not fail for the good section (the unmet list's rows of eff1 there), so removing the
    f0_max limit would let the fault through (tests/ablation)."""
    out = tmp_path / "fault"
    assert cli.main(["generate", "tests/cases/fault_ota_half.yaml", "--out", str(out)]) == 0
    assert cli.main(["check", str(out), "--corners", ",".join(HALF_OTA_CORNERS), "--no-pll",
                     "--mc", "2"]) == 1
    failed = {(r["parameter"], r["corner"]) for r in json.loads((out / "results.json").read_text())
              if r["status"] == "fail"}
    d = FilterDesign()
    section = {d.name} | {check.mode_design(d, m).name for m in check.PLAN}   # and its modes
    good = {(k[2], k[3]) for k in listed(stage="schematic") if k[0] in section}
    assert failed - good == {("f0_max", c) for c in HALF_OTA_CORNERS}, failed - good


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


HOT = "ff_125_3v6_cl_rn"       # the sign-off corner whose fit is furthest from tt's


def test_planted_fault_tt_hand_model_at_a_hot_corner_misses_resistance(tmp_path, monkeypatch):
    """The control at a hot corner computed from the tt fit: the bench must see the wrong R.
    With the corner's own fit the same bench gives R in spec there; with tt's (another fit)
    a finite R past the active_r_error limit."""
    import math
    from filtertune import active_r
    (tmp_path / "good").mkdir()
    (tmp_path / "fault").mkdir()
    r_good = _r_measured(tmp_path / "good", HOT)
    assert math.isfinite(r_good) and _r_error_ok(r_good), r_good
    assert active_r.HAND[HOT] != active_r.HAND["tt"]
    monkeypatch.setitem(active_r.HAND, HOT, active_r.HAND["tt"])
    assert active_r.HAND[HOT] == active_r.HAND["tt"]             # the fault applied
    r = _r_measured(tmp_path / "fault", HOT)
    err = 100 * abs(r / 10e3 - 1)
    assert math.isfinite(r) and r > 0 and err > spec.limits("blocks", "active_r_error")[1], r
    assert not _r_error_ok(r), r


@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_active_resistor_hand_model_is_the_kit_fit(tmp_path, corner):
    """active_r.HAND is what active_r.fit measures on the kit's models (k and Vt)."""
    from filtertune import active_r
    k, vt = active_r.fit(kit.corner(corner), tmp_path)
    hk, hvt = active_r.HAND[corner]
    for got, want in ((k, hk), (vt, hvt)):
        assert spec.passes("blocks", "active_r_fit", 100 * abs(got / want - 1)), (k, vt)
