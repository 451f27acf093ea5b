"""f0 targets: C and bias from the hand analysis, clear refusal outside the tuning range,
parallel runs on a local executor and on a local Dask cluster; the case c-02-target-range
(tests/fixtures) run as its README says, and the floor of the accepted range (issue 46)."""
import re
from pathlib import Path

import pytest

from conftest import ROOT, listed, require_tools
from filtertune import cli, generate, targets, yamlfile
from filtertune.design import C_MAX_PF, DesignError, FilterDesign, f0_hand

CASE_C02 = Path(__file__).resolve().parent / "fixtures" / "c-02-target-range" / "README.md"
# the sign-off corners where the floor section's passing rows are tightest (nine-corner runs of
# docs/hand_analysis.md, "f0 targets"): vm_hp_gain at tt (-0.854 dB) and sf_125_3v6_ch_rl
# (-0.843 dB), idd_filter at ff_125_3v6_cl_rn (1.084 mA against 1.2 mA at 60 uA)
FLOOR_CORNERS = ("tt", "ff_125_3v6_cl_rn", "sf_125_3v6_ch_rl")


def test_plan_hits_target_by_hand_model():
    base = FilterDesign()
    for f0 in (1e6, 5e6, 11e6):
        d = targets.plan(f0, base)
        assert targets.f0_hand(d) == pytest.approx(f0, rel=0.01)
        assert targets.C_MIN_PF <= d.c_pf <= 100


def test_plan_over_the_range_keeps_the_bias_floor_and_c_at_most_its_top():
    """Every target of the accepted range, 40 log-spaced: the hand f0 on the target, the bias
    never under IB_TARGET_MIN_UA, C never over C_MAX_PF; the base bias kept wherever C fits
    (above f0_hand at 100 uA and 100 pF), C at C_MAX_PF below it."""
    base = FilterDesign()
    lo, hi = targets.tuning_range(base)
    knee = f0_hand(base.with_(c_pf=C_MAX_PF))
    for k in range(40):
        f0 = lo * (hi / lo) ** (k / 39)
        d = targets.plan(f0, base)
        assert f0_hand(d) == pytest.approx(f0, rel=1e-4), f0
        assert targets.IB_TARGET_MIN_UA <= d.ib_ua <= base.ib_ua and d.c_pf <= C_MAX_PF, (f0, d)
        if f0 >= knee:
            assert d.ib_ua == base.ib_ua, (f0, d)
        else:
            assert d.c_pf == pytest.approx(C_MAX_PF, abs=0.02), (f0, d)


@pytest.mark.parametrize("base_ib, picked", [(40.0, 60.0), (200.0, 200.0)])
def test_plan_base_bias_against_the_floor_both_sides(base_ib, picked):
    """A base bias under the floor is raised to it, one above it is kept (4 MHz fits C at
    both): the clamp fails this if its max and min change places."""
    d = targets.plan(4e6, FilterDesign().with_(ib_ua=base_ib))
    assert d.ib_ua == picked and f0_hand(d) == pytest.approx(4e6, rel=1e-4)


def test_floor_target_is_accepted_at_the_bias_floor_and_c_top(tmp_path):
    """The floor of the range itself: IB_TARGET_MIN_UA and C_MAX_PF; generate writes the
    section (exit 1 only for the PLL view, whose reference would fall under 1 MHz)."""
    base = FilterDesign()
    lo = targets.tuning_range(base)[0]
    d = targets.plan(lo, base)
    assert (d.ib_ua, d.c_pf) == (targets.IB_TARGET_MIN_UA, C_MAX_PF)
    out = tmp_path / "out"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out), "--f0", repr(lo)]) == 1
    (folder,) = out.iterdir()
    written = yamlfile.loads((folder / "design.yaml").read_text())["filter"]
    assert (written["ib_ua"], written["c_pf"]) == (targets.IB_TARGET_MIN_UA, C_MAX_PF)
    assert (folder / f"{folder.name}.spice").exists() and (folder / f"{folder.name}.gds").exists()
    assert [m.split(":")[0] for m in generate.missing_views(folder)] == \
        [f"no PLL view for {folder.name}"]


def test_target_just_below_the_floor_refused_and_nothing_written(tmp_path, capsys):
    """0.1 % under the floor: refused with the reason and the allowed range, exit 2, nothing
    written (a target inside the range beside it is not written either)."""
    base = FilterDesign()
    lo, hi = targets.tuning_range(base)
    below = lo * (1 - 1e-3)
    with pytest.raises(DesignError, match=r"allowed 0\.741 \.\. 11 MHz .*IB 60 \.\. 400 uA"):
        targets.plan(below, base)
    out = tmp_path / "out"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out),
                     "--f0", f"5e6,{below!r}"]) == 2
    err = capsys.readouterr().err
    assert f"f0 target = {below / 1e6:g} MHz is invalid: allowed 0.741 .. 11 MHz" in err
    assert "below 60 uA" in err
    assert not out.exists()


def _case_commands(text: str, where: Path) -> list[list[str]]:
    """The `filtertune ...` commands of a case README's "Run" paragraph, in order, as argument
    lists for cli.main: the output folder T (and T/...) moved under `where`, files of the
    repository (configs/...) given from its root."""
    run = re.search(r"^Run\b(.*?)^Expected:", text, re.S | re.M)
    assert run, "the case README has no Run paragraph before Expected:"
    cmds = re.findall(r"`filtertune ([^`]+)`", run.group(1))
    assert cmds, "the case README's Run paragraph names no filtertune command"

    def arg(a: str) -> str:
        if a == "T" or a.startswith("T/"):
            return str(where / a)
        return str(ROOT / a) if (ROOT / a).is_file() else a
    return [[arg(a) for a in c.split()] for c in cmds]


def test_case_c02_target_range(tmp_path, capsys):
    """The case c-02-target-range as its README says: generate with its --f0 target; either
    refused (exit 2, the reason with the allowed range printed, nothing written) or its check
    exits 3 (every measured row passes, the PLL's not run). At 9c9954d generate wrote the 0.2 MHz
    section (IB 13.51 uA) and its check exited 1 (thd 3.08 %, TAM/VM HP gain -1.76/-1.79 dB)."""
    gen, chk = _case_commands(CASE_C02.read_text(), tmp_path)
    assert gen[0] == "generate" and chk[0] == "check", (gen, chk)
    out = Path(gen[gen.index("--out") + 1])
    f0 = float(gen[gen.index("--f0") + 1])
    rc = cli.main(gen)
    err = capsys.readouterr().err
    if rc == 2:
        assert re.search(rf"f0 target = {f0 / 1e6:g} MHz is invalid: allowed [\d.]+ \.\. "
                         rf"[\d.]+ MHz \(.*\)", err), err
        assert not out.exists()
    else:
        require_tools("ngspice")
        assert cli.main(chk) == 3


@pytest.mark.sim
def test_floor_section_rows_pass_at_its_tightest_corners(tmp_path):
    """The floor section (IB 60 uA, 100 pF) on the schematic at the corners where its passing
    rows are tightest, with each row's cross-check at tt: every measured row passes (exit 3,
    the PLL's rows not run). Its nine-corner run, and the TAM/VM HP gain rows it fails at the
    three 3.0 V corners, are in docs/hand_analysis.md ("f0 targets") and the unmet list."""
    out = tmp_path / "out"
    lo = targets.tuning_range(FilterDesign())[0]
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out), "--f0", repr(lo)]) == 1
    (folder,) = out.iterdir()
    assert cli.main(["check", str(folder), "--corners", ",".join(FLOOR_CORNERS), "--no-pll"]) == 3


@pytest.mark.parametrize("f0, shown", [("2e9", "2000"), ("0.2e6", "0.2")])
def test_target_outside_range_refused_and_nothing_written(tmp_path, capsys, f0, shown):
    out = tmp_path / "out"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out),
                     "--f0", f"5e6,{f0}"]) == 2
    assert f"f0 target = {shown} MHz is invalid: allowed" in capsys.readouterr().err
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
