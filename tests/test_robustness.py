"""The acquisition robustness run (filtertune/pll/robustness.py, issue 17 item 3): its set of
loops, one element at a time at +-20 %; every run reported; one run that does not lock fails
the command, alone among runs that lock. The run itself (90 lock transients) is not part of the
gate: docs/pll_design.md gives its table with the command and commit."""
import math

import pytest

from filtertune import cli, kit
from filtertune.pll import robustness
from filtertune.pll.design import PLLDesign


def test_each_element_alone_at_each_side():
    pd = PLLDesign()
    vs = robustness.variants(pd)
    assert len(vs) == 2 * len(robustness.ELEMENTS) and len({v for v, _ in vs}) == len(vs)
    for label, v in vs:
        moved = [f for f in robustness.ELEMENTS if getattr(v, f) != getattr(pd, f)]
        assert len(moved) == 1 and moved[0] in label, label
        ratio = getattr(v, moved[0]) / getattr(pd, moved[0])
        assert ratio == pytest.approx(0.8 if "-20" in label else 1.2), label
        assert v.with_(**{moved[0]: getattr(pd, moved[0])}) == pd


def _rows(hunt_at: int | None):
    corners = kit.SIGNOFF[:3]
    rows = [dict(variant=label, corner=c, lock_time_us=8.0, vc_locked=1.2,
                 lock_phase_span=0.05, t_stop_us=12.0)
            for label, _ in robustness.variants(PLLDesign()) for c in corners]
    if hunt_at is not None:
        rows[hunt_at]["lock_time_us"] = float("nan")
    return rows


@pytest.mark.parametrize("hunt_at", [None, 0, 7, 29], ids=["none", "first", "middle", "last"])
def test_one_run_that_hunts_fails_alone(monkeypatch, tmp_path, hunt_at, capsys):
    """The command's verdict over every run: all lock, exit 0; one run alone (first, in the
    middle, last) does not lock, exit 1 and that run alone named `hunts` in the report."""
    rows = _rows(hunt_at)
    monkeypatch.setattr(robustness, "run", lambda *a, **k: rows)
    code = cli.main(["robustness", "--run", str(tmp_path), "--corners",
                     ",".join(kit.SIGNOFF[:3])])
    assert code == (0 if hunt_at is None else 1)
    assert robustness.hunted(rows) == ([] if hunt_at is None else [rows[hunt_at]])
    text = (tmp_path / "robustness.md").read_text()
    assert text.count("| hunts ") == (0 if hunt_at is None else 1)
    assert text.count("8.00 (0.050)") == len(rows) - (hunt_at is not None)
    body = [ln for ln in text.splitlines() if ln.startswith("| ") and "%" in ln]
    assert len(body) == len(robustness.variants(PLLDesign()))


def test_unknown_corner_is_refused_nothing_written(tmp_path, capsys):
    assert cli.main(["robustness", "--run", str(tmp_path / "r"), "--corners", "tt,nokit"]) == 2
    assert "nokit" in capsys.readouterr().err and not (tmp_path / "r").exists()
