"""The spec table is complete, every limit in it fails just past itself and passes at itself,
and what the code runs (corners of every deck, extraction styles, limits) is what it says."""
import ast
import re
from pathlib import Path

import pytest

from filtertune import spec
from filtertune.design import FilterDesign, limit_scales

ROOT = Path(__file__).resolve().parents[1]
BRIEF_ROWS = {"f0_min", "f0_max", "ap_flatness", "ap_phase_f0", "f0_tracking",
              "slave_master_error", "slave_master_mc", "lock_time", "cp_mismatch",
              "idd_filter", "idd_pll", "thd"}
# the instance scales the gate signs off: default, low (15 pF, 40 uA), high (20 pF, 200 uA)
SCALES = [limit_scales(FilterDesign()), limit_scales(FilterDesign(c_pf=15.0, ib_ua=40.0)),
          limit_scales(FilterDesign(c_pf=20.0, ib_ua=200.0))]


def test_rows_of_the_specification_present_with_hand_values():
    params = spec.load()["parameters"]
    assert BRIEF_ROWS <= set(params)
    for name, p in params.items():
        assert p.get("hand") is not None, name
        assert "minimum" in p["spec"] or "maximum" in p["spec"], name


def _just_past(v: float) -> float:
    """0.1 % of the limit beyond it; a limit of 0 (a count) one unit beyond."""
    return abs(v) * 1e-3 if v else 1.0


def _cases(lo, hi):
    """(value, passes): each limit itself passes, just past each limit fails."""
    out = []
    for v, side in ((lo, -1), (hi, +1)):
        if v is not None:
            out += [(v, True), (v + side * _just_past(v), False)]
    return out


@pytest.mark.parametrize("scales", SCALES, ids=["default", "low", "high"])
def test_every_row_just_past_each_limit_fails(scales):
    """For every parameter, at every instance scale the gate signs off: the (scaled) limit
    passes, 0.1 % of it past it fails, on each side the row has."""
    sheet = spec.load()
    for name, p in sheet["parameters"].items():
        k = scales[p["scales_with"]] if "scales_with" in p else 1.0
        lo, hi = (None if v is None else v * k for v in spec.limits("parameters", name))
        cases = _cases(lo, hi)
        assert cases, name
        for value, ok in cases:
            raw = value / float(p.get("scale", 1.0))
            row = spec.judge(name, "tt", {p["figure"]: raw}, scales=scales)
            assert (row.status == "pass") == ok, (name, value, row)


@pytest.mark.parametrize("section", ["gates", "blocks"])
def test_every_gate_and_block_limit_just_past_fails(section):
    for name in spec.load()[section]:
        cases = _cases(*spec.limits(section, name))
        assert cases, name
        for value, ok in cases:
            assert spec.passes(section, name, value) == ok, (section, name, value)


def test_missing_figure_fails_unless_pending():
    for name, p in spec.load()["parameters"].items():
        st = spec.judge(name, "tt", {}).status
        assert st == ("pending" if p.get("status") == "pending" else "fail"), name
    assert not spec.passes("gates", "cz_cap", float("nan"))


def test_instance_scales_move_only_the_marked_limits():
    """An instance at 2x the bias doubles the bias-following limits (idd_filter max 2 -> 4 mA)
    and no other row; a scale the instance does not give is an error, never a silent 1."""
    params = spec.load()["parameters"]
    assert {p["scales_with"] for p in params.values() if "scales_with" in p} == {"f0", "ib"}
    s = limit_scales(FilterDesign(ib_ua=200.0, c_pf=20.0))
    assert s == {"f0": 0.5, "ib": 2.0}
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 3.5e-3}).status == "fail"
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 3.5e-3}, scales=s).status == "pass"
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 4.5e-3}, scales=s).status == "fail"
    assert spec.judge("thd", "tt", {"cm_thd": 2.0}, scales=s).status == "fail"   # not marked
    with pytest.raises(KeyError):
        spec.judge("idd_filter", "tt", {"cm_idd_filter": 1e-3}, scales={"f0": 1.0})


# ------------------------------------------------------------------ no second copy of a limit

LIMIT_NAME = re.compile(r"(SPEC|TOL|LIMIT|_MIN_FF|_MAX_PCT|_PCT)$")


def _literal_limit_constants(path: Path) -> list[str]:
    """Module-level NAME = <number> assignments whose name says it is a limit."""
    out = []
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.Assign) and isinstance(node.value, ast.Constant) \
                and isinstance(node.value.value, (int, float)):
            for t in node.targets:
                if isinstance(t, ast.Name) and LIMIT_NAME.search(t.id):
                    out.append(f"{path.relative_to(ROOT)}: {t.id} = {node.value.value}")
    return out


def test_no_limit_is_written_outside_the_spec_table():
    """Limits live in spec/datasheet.yaml only: no module or test assigns a literal to a
    limit-named constant, and the ones the code keeps are read from the table."""
    files = sorted((ROOT / "filtertune").rglob("*.py")) + sorted((ROOT / "tests").rglob("*.py"))
    found = [x for f in files for x in _literal_limit_constants(f)]
    assert not found, found
    from filtertune import filter_bench
    from filtertune.pll import benches
    assert filter_bench.THD_LIMIT_PCT == spec.condition("thd_amp", "thd") \
        == spec.condition("vm_thd_amp", "thd")
    assert filter_bench.THD_AT == {"CM": spec.condition("thd", "amplitude"),
                                   "VM": spec.condition("vm_thd", "amplitude")}
    assert benches.cp_mismatch_limit() == spec.limits("parameters", "cp_mismatch")[1]
