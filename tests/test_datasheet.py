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
