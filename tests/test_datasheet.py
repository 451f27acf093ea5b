"""The datasheet of a checked design opens with its table and plots."""
import pytest

from filtertune import cli

pytestmark = pytest.mark.sim


def test_datasheet_has_table_and_plots(tmp_path):
    out = tmp_path / "d"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    assert cli.main(["datasheet", str(out)]) == 2           # not checked yet: clear error
    assert cli.main(["check", str(out), "--corners", "tt", "--mc", "3", "--no-pll"]) == 0
    assert cli.main(["datasheet", str(out)]) == 0
    md = (out / "datasheet.md").read_text()
    for section in ("## Specification", "## Supply current", "## Bode plots, current mode",
                    "## Tuning", "## THD against amplitude", "## Monte Carlo", "## Layout",
                    "## Bode plots, TAM", "## Bode plots, TIM", "## Bode plots, VM"):
        assert section in md, section
    for png in ("bode_cm.png", "bode_tam.png", "bode_tim.png", "bode_vm.png", "tuning.png",
                "thd.png", "mc.png", "layout.png"):
        assert (out / png).stat().st_size > 5000, png
