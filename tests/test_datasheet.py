"""The datasheet of a checked design opens with its table and plots; of an unchecked one, a
clear error."""
import pytest

from filtertune import cli, kit

pytestmark = pytest.mark.sim


def test_datasheet_of_unchecked_design_is_refused(tmp_path):
    out = tmp_path / "d"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    assert cli.main(["datasheet", str(out)]) == 2           # not checked yet: clear error


def test_datasheet_has_table_and_plots(gate_check):
    """The gate's check (every corner, the PLL, the Monte Carlo): every section and plot."""
    out = gate_check["dir"]
    assert cli.main(["datasheet", str(out)]) == 0
    md = (out / "datasheet.md").read_text()
    for section in ("## Specification", "## Supply current", "## Bode plots, current mode",
                    "## Tuning", "## THD against amplitude", "## Monte Carlo", "## Layout",
                    "## Bode plots, TAM", "## Bode plots, TIM", "## Bode plots, VM",
                    "## PLL lock transient"):
        assert section in md, section
    assert all(f"- PLL at {c}" in md for c in kit.SIGNOFF)
    for png in ("bode_cm.png", "bode_tam.png", "bode_tim.png", "bode_vm.png", "tuning.png",
                "thd.png", "mc.png", "layout.png", "pll_lock.png"):
        assert (out / png).stat().st_size > 5000, png


def _row(corner: str, value: float, hi: float, status: str) -> dict:
    return {"parameter": "idd_filter", "corner": corner, "value": value, "unit": "mA",
            "min": None, "max": hi, "hand": None, "status": status}


def test_each_cell_shows_its_own_limit_where_limits_scale():
    """A value between two lock points' limits (1.2 mA against 1.0 at one, 1.5 at the other):
    each cell reads its own limit beside its verdict, and no single maximum stands over both;
    where every cell has the same limits the table prints them once."""
    from filtertune import datasheet
    rows = [_row("tt@lock", 1.2, 1.0, "fail"), _row("ss@lock", 1.2, 1.5, "pass")]
    line = datasheet._table(rows)[2]
    assert "| per cell | per cell |" in line
    assert "1.2 (fail; <= 1) | 1.2 (pass; <= 1.5)" in line
    same = datasheet._table([_row("tt", 0.5, 1.0, "pass"), _row("ss", 0.6, 1.0, "pass")])[2]
    assert "|  | 1 |" in same and "0.5 (pass) | 0.6 (pass)" in same
