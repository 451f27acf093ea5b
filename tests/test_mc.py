"""Master-slave Monte Carlo (the PLL's bias block at a control voltage): reproducible per seed,
new numbers per seed, arguments validated, and a bad slave caught at the gate's locked bias."""
import re

import pytest

from conftest import apply_fault
from filtertune import check, cli, design, filter as flt, kit, mc, spec
from filtertune.pll import loop_bench

pytestmark = pytest.mark.sim


@pytest.fixture(scope="module")
def pd_vc(tmp_path_factory):
    """The default master-slave pair and the control voltage that biases the slave at the
    design's 100 uA at tt (a point of the loop's range; the check runs it at the locked one)."""
    d = design.FilterDesign()
    pd = check.pll_design(d)
    return pd, loop_bench.vc_for(pd, "tt", tmp_path_factory.mktemp("vc"), d.ib_ua)


def test_same_seed_same_numbers_other_seed_other_numbers(tmp_path, pd_vc):
    pd, vc = pd_vc
    run = lambda sub, seed: mc.run(pd, kit.corner("tt"), tmp_path / sub, vc, 4, seed)
    a, b, c = run("a", 5), run("b", 5), run("c", 6)
    assert a["mc_err"] == b["mc_err"]
    assert not set(a["mc_err"]) & set(c["mc_err"])        # neighbouring seeds share no sample
    assert len(set(a["mc_err"])) == len(a["mc_err"])      # every sample is a new draw
    assert a["mc_ratio0"] == c["mc_ratio0"]               # the mismatch-free ratio is one run


@pytest.mark.parametrize("runs, seed", [(1, 1), (mc.SEED_STRIDE + 1, 1), (30, -1), (30, 0),
                                        (30, mc.SEED_MAX + 1)])
def test_bad_monte_carlo_arguments_are_named(tmp_path, capsys, runs, seed):
    """Runs beyond the seed stride would overlap the next seed's samples; ngspice takes no
    seed 0 (`setseed 0` is ignored); one past the top seed: refused up front, before the
    folder is even read (it holds no design here), and nothing written."""
    with pytest.raises(design.DesignError, match="--mc|--seed"):
        mc.validate(runs, seed)
    assert cli.main(["check", str(tmp_path), "--mc", str(runs), "--seed", str(seed)]) == 2
    bad_seed = not mc.SEED_MIN <= seed <= mc.SEED_MAX
    flag = "--seed" if bad_seed else "--mc"
    assert f"{flag} = {seed if bad_seed else runs} is invalid" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_the_seed_range_ends_are_accepted():
    for seed in (mc.SEED_MIN, mc.SEED_MAX):
        mc.validate(30, seed)
    assert mc.seeds(mc.SEED_MAX, range(mc.SEED_STRIDE))[-1] < 2 ** 31   # ngspice's top seed


@pytest.mark.parametrize("seed", [999, 1000, 1218, mc.SEED_MAX])
def test_every_seed_draws_distinct_samples(tmp_path, pd_vc, seed):
    """Each side of the old threshold (seed 1000: ngspice seeds of 1e6 and more), the seed of
    issue 37's finding and the top of the range: three samples, three draws, each with the
    seed the deck wrote (mc.parse holds the echoed seeds against it). On c22d831's deck every
    sample of a seed of 1000 or more drew with ngspice seed 1: one draw, sigma 0."""
    pd, vc = pd_vc
    r = mc.run(pd, kit.corner("tt"), tmp_path, vc, 3, seed)
    assert len(set(r["mc_err"])) == 3 and r["mc_sigma"] > 0, r["mc_err"]
    held = [int(x) for x in re.findall(r"^MCRUN (\d+) ", (tmp_path / "mc.log").read_text(), re.M)]
    assert held == [seed * mc.SEED_STRIDE + k for k in range(3)]


def test_ngspice_substitution_keeps_six_digits(tmp_path):
    """What a control statement reads from a vector (`$&x`: tran times, measurement windows,
    `set f0v = "$&f0pred"`) is the vector to six significant digits, 5e-6 of itself: the
    lock's checks land within 70 ps of 13 us, a phase read at f0v moves by under 1e-3 deg (its
    cross-check allows 1 deg). A seed of 1e6 or more does not survive it (`1.218E+06` sets
    seed 1), so every seed is written whole, and `setseed 0` is ignored: the decks' seeds
    start at 1."""
    from filtertune import ngspice
    vals = {"f0": 10873456.789, "tnext": 13.123456789e-6, "lo": 0.4123456789e6,
            "c": 9.87654321e-12}
    lines = ["* substitution", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
             *(f"let {k} = {v!r}" for k, v in vals.items()),
             *(f'set s{k} = "$&{k}"' for k in vals), *(f"echo sub_{k} = $s{k}" for k in vals),
             "let s = 1218000 + 3", "setseed $&s", "echo vecseed = $rndseed",
             "setseed 1218003", "echo wholeseed = $rndseed",
             "setseed 0", "echo zeroseed = $rndseed", ".endc", ".end", ""]
    deck = tmp_path / "sub.cir"
    deck.write_text("\n".join(lines))
    out = ngspice.run(deck)
    for k, v in vals.items():
        assert out[f"sub_{k}"] == pytest.approx(v, rel=5e-6) and out[f"sub_{k}"] != v, k
    assert out["vecseed"] == 1 and out["wholeseed"] == 1218003
    assert out["zeroseed"] == 1218003                          # setseed 0: ignored


# The planted fault needs a corner where the good pair's Monte Carlo is in spec, or its
# failing proves nothing: fs / 125 C / 3.6 V (bound 2.42 %, slave error -0.42 %), where the
# slave's systematic error is smallest (since issue 15 the row fails at tt@lock, 5.85 %).
MC_FAULT_CORNER = "fs_125_3v6_ch_rn"


def test_planted_fault_missized_slave_ota_fails_mc_row(gate_check, tmp_path):
    """The slave's OTA pair at 40 % width (tests/faults/slave_ota_narrow.patch, applied to the
    slave's part of a copy of the Monte Carlo's netlist) at the gate's lock at
    MC_FAULT_CORNER. Like with like: the good pair and the faulty one each run with the same
    six samples of seed 1 at the same control voltage; the good run's samples are the gate's
    first six (the same draws), its row in spec; the faulty run's slave error moved and its
    row fails with a finite figure past the limit. The gate's own 30-sample row there is in
    spec too, its mismatch-free error e0 the slave bench's error (the same AC figure, another
    deck and resolution)."""
    import math
    pd = check.pll_design(design.load("configs/default.yaml"))
    key = f"{MC_FAULT_CORNER}@lock"
    lock = gate_check["figures"][key]
    assert spec.judge("slave_master_mc", key, lock).status == "pass", lock["slave_master_mc"]
    assert lock["mc_e0"] == pytest.approx(
        gate_check["figures"][MC_FAULT_CORNER]["slave_master_error"], abs=0.2)
    good, slave = mc.dut_netlist(pd), flt.netlist(pd.slave)
    assert good.count(slave) == 1
    bad = good.replace(slave, apply_fault("slave_ota_narrow", slave))
    assert bad != good                                         # the fault applied
    runs, seed, c = 6, lock["mc_seed"], kit.corner(MC_FAULT_CORNER)
    ok = mc.run(pd, c, tmp_path / "good", lock["mc_vc"], runs, seed)
    assert [x for smp in ok["mc_samples"] for x in smp] == pytest.approx(
        [x for smp in lock["mc_samples"][:runs] for x in smp], rel=1e-6)   # the same draws
    assert math.isfinite(ok["slave_master_mc"]), ok
    assert spec.judge("slave_master_mc", key, ok).status == "pass", ok["slave_master_mc"]
    r = mc.run(pd, c, tmp_path / "fault", lock["mc_vc"], runs, seed, dut=bad)
    assert r["mc_runs"] == ok["mc_runs"] and r["mc_seed"] == ok["mc_seed"]
    assert abs(r["mc_e0"] - ok["mc_e0"]) > 1, (r["mc_e0"], ok["mc_e0"])   # the slave moved
    assert all(a != b for a, b in zip(r["mc_err"], ok["mc_err"]))
    assert math.isfinite(r["slave_master_mc"]), r
    assert r["slave_master_mc"] > spec.limits("parameters", "slave_master_mc")[1], r
    assert spec.judge("slave_master_mc", key, r).status == "fail", r["slave_master_mc"]


def test_no_deck_hands_setseed_a_substituted_vector():
    """Every seed is written whole by Python: `setseed $&x` reads a vector of 1e6 or more
    with six digits (issue 37), so no deck of the package writes it."""
    from pathlib import Path
    root = Path(__file__).resolve().parents[1] / "filtertune"
    hits = [f"{p.name}:{n}" for p in root.rglob("*.py")
            for n, ln in enumerate(p.read_text().splitlines(), 1) if "setseed $&" in ln]
    assert hits == []


@pytest.mark.parametrize("which", ["vgs", "mim"])
def test_device_mismatch_decks_draw_distinct_samples(tmp_path, which):
    """The device characterisation's mismatch decks: three samples, three seeds held as
    written, three draws (its reader, ngspice.check_draws, fails otherwise)."""
    from filtertune import devchar
    r = devchar.mc_vgs(tmp_path, "n", n=3) if which == "vgs" else devchar.mc_mim(tmp_path, n=3)
    assert r["n"] == 3 and r["sigma"] > 0
    log = next(tmp_path.rglob("*.log")).read_text()
    assert re.findall(r"^seed(\d) = (\d+)", log, re.M) == [("1", "1"), ("2", "2"), ("3", "3")]
