"""The spec table is complete and its checks can fail."""
from filtertune import spec

BRIEF_ROWS = {"f0_min", "f0_max", "ap_flatness", "ap_phase_f0", "f0_tracking",
              "slave_master_error", "slave_master_mc", "lock_time", "cp_mismatch",
              "idd_filter", "idd_pll", "thd"}


def test_rows_of_the_brief_present_with_hand_values():
    params = spec.load()["parameters"]
    assert BRIEF_ROWS <= set(params)
    for name, p in params.items():
        assert p.get("hand") is not None, name
        assert "minimum" in p["spec"] or "maximum" in p["spec"], name


def test_every_limit_fails_outside_and_passes_inside():
    for name, p in spec.load()["parameters"].items():
        scale = float(p.get("scale", 1.0))
        lim = p["spec"]
        for side, delta in (("minimum", -1), ("maximum", +1)):
            if side in lim:
                v = float(lim[side]["value"])
                bad = (v + delta * (abs(v) * 0.1 + 1)) / scale
                row = spec.judge(name, "tt", {p["figure"]: bad})
                assert row.status == "fail", (name, side, bad)
        lo, hi = (float(lim[k]["value"]) if k in lim else None for k in ("minimum", "maximum"))
        inside = (lo + hi) / 2 if lo is not None and hi is not None else \
            (lo * 1.1 + 1 if lo is not None else hi * 0.9 - 1)
        assert spec.judge(name, "tt", {p["figure"]: inside / scale}).status == "pass", name


def test_missing_figure_fails_unless_pending():
    for name, p in spec.load()["parameters"].items():
        st = spec.judge(name, "tt", {}).status
        assert st == ("pending" if p.get("status") == "pending" else "fail"), name


def test_instance_scales_move_only_the_marked_limits():
    """An instance at 2x the bias doubles the bias-following limits (idd_filter max 2 -> 4 mA)
    and no other row; a scale the instance does not give is an error, never a silent 1."""
    from filtertune.design import FilterDesign, limit_scales
    params = spec.load()["parameters"]
    assert {p["scales_with"] for p in params.values() if "scales_with" in p} == {"f0", "ib"}
    s = limit_scales(FilterDesign(ib_ua=200.0, c_pf=20.0))
    assert s == {"f0": 0.5, "ib": 2.0}
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 3.5e-3}).status == "fail"
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 3.5e-3}, scales=s).status == "pass"
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 4.5e-3}, scales=s).status == "fail"
    assert spec.judge("thd", "tt", {"cm_thd": 2.0}, scales=s).status == "fail"   # not marked
    import pytest
    with pytest.raises(KeyError):
        spec.judge("idd_filter", "tt", {"cm_idd_filter": 1e-3}, scales={"f0": 1.0})
