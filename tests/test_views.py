"""The committed small views (views/: netlist, LEF, behavioural model) are what the generator
writes for the default design."""
from pathlib import Path

import pytest

from filtertune import cli

VIEWS = Path(__file__).resolve().parents[1] / "views"


@pytest.mark.signoff
def test_committed_views_are_current(tmp_path):
    out = tmp_path / "d"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    for name in ("eff1.spice", "eff1.lef", "eff1.va"):
        assert (out / name).read_text() == (VIEWS / name).read_text(), \
            f"views/{name} is stale: make views"
