"""Master-slave Monte Carlo: reproducible per seed, new numbers per seed, catches a bad slave."""
import json

import pytest

from filtertune import cli, design, kit, mc

pytestmark = pytest.mark.sim


def _run(tmp_path, seed, runs=4):
    d = design.FilterDesign(name="master")
    return mc.run(d, d.with_(name="slave"), kit.corner("tt"), tmp_path / f"s{seed}", runs, seed)


def test_same_seed_same_numbers_other_seed_other_numbers(tmp_path):
    a, b, c = _run(tmp_path, 5), _run(tmp_path / "again", 5), _run(tmp_path, 6)
    assert a["mc_err"] == b["mc_err"]
    assert not set(a["mc_err"]) & set(c["mc_err"])        # neighbouring seeds share no sample
    assert len(set(a["mc_err"])) == len(a["mc_err"])      # every sample is a new draw


@pytest.mark.parametrize("runs, seed", [(1, 1), (mc.SEED_STRIDE + 1, 1), (30, -1)])
def test_bad_monte_carlo_arguments_are_named(tmp_path, capsys, runs, seed):
    """Runs beyond the seed stride would overlap the next seed's samples: refused up front,
    before the folder is even read (it holds no design here)."""
    with pytest.raises(design.DesignError, match="--mc|--seed"):
        mc.validate(runs, seed)
    assert cli.main(["check", str(tmp_path), "--mc", str(runs), "--seed", str(seed)]) == 2
    flag = "--seed" if seed < 0 else "--mc"
    assert f"{flag} = {seed if seed < 0 else runs} is invalid" in capsys.readouterr().err


def test_planted_fault_missized_slave_ota_fails_mc_row(tmp_path):
    out = tmp_path / "fault"
    assert cli.main(["generate", "tests/cases/fault_slave_ota.yaml", "--out", str(out)]) == 0
    assert cli.main(["check", str(out), "--corners", "tt", "--mc", "6", "--no-pll"]) == 1
    rows = json.loads((out / "results.json").read_text())
    failed = {r["parameter"] for r in rows if r["status"] == "fail"}
    assert failed == {"slave_master_mc"}, failed      # that row alone catches it
