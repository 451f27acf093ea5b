"""f0 targets: C and bias from the hand analysis, clear refusal outside the tuning range,
parallel runs on a local executor and on a local Dask cluster."""
import pytest

from conftest import listed
from filtertune import cli, targets
from filtertune.design import DesignError, FilterDesign


def test_plan_hits_target_by_hand_model():
    base = FilterDesign()
    for f0 in (1e6, 5e6, 11e6):
        d = targets.plan(f0, base)
        assert targets.f0_hand(d) == pytest.approx(f0, rel=0.01)
        assert targets.C_MIN_PF <= d.c_pf <= 100


def test_target_outside_range_refused_and_nothing_written(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out),
                     "--f0", "5e6,2e9"]) == 2
    assert "f0 target = 2000 MHz is invalid: allowed" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.sim
def test_sweep_on_local_dask_cluster(tmp_path):
    import distributed                       # dask[distributed]: a test dependency
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                  dashboard_address=None) as cluster, \
            distributed.Client(cluster) as client:
        ds = [targets.plan(f, FilterDesign()) for f in (4e6, 8e6)]
        rows = targets.run(ds, tmp_path, ["tt"], mc_runs=0, executor=client.get_executor())
    assert [r["name"] for r in rows] == sorted(d.name for d in ds)
    # each instance fails no row the default section does not fail at tt (the unmet list)
    tt = {k[2] for k in listed("eff1", "schematic") if k[3] == "tt"}
    assert all(set(r["failed"]) <= tt for r in rows), rows
    assert all((tmp_path / d.name / "results.json").exists() for d in ds)


def test_target_above_the_poles_refused():
    """12 MHz at the default bias was signed off out of spec (HP gain +1.043 dB at ff_cold)."""
    with pytest.raises(DesignError, match=r"f0 target = 12 MHz is invalid: allowed .* 11 MHz"):
        targets.plan(12e6, FilterDesign())
