"""Master-slave Monte Carlo (the PLL's bias block at a control voltage): reproducible per seed,
new numbers per seed, arguments validated, and a bad slave caught at the gate's locked bias."""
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


@pytest.mark.parametrize("runs, seed", [(1, 1), (mc.SEED_STRIDE + 1, 1), (30, -1)])
def test_bad_monte_carlo_arguments_are_named(tmp_path, capsys, runs, seed):
    """Runs beyond the seed stride would overlap the next seed's samples: refused up front,
    before the folder is even read (it holds no design here)."""
    with pytest.raises(design.DesignError, match="--mc|--seed"):
        mc.validate(runs, seed)
    assert cli.main(["check", str(tmp_path), "--mc", str(runs), "--seed", str(seed)]) == 2
    flag = "--seed" if seed < 0 else "--mc"
    assert f"{flag} = {seed if seed < 0 else runs} is invalid" in capsys.readouterr().err


# The planted fault needs a corner where the good pair's Monte Carlo is in spec, or its
# failing proves nothing: fs / 125 C / 3.6 V (bound 2.42 %, slave error -0.42 %), where the
# slave's systematic error is smallest (since issue 15 the row fails at tt@lock, 5.85 %).
MC_FAULT_CORNER = "fs_125_3v6_ch_rn"


def test_planted_fault_missized_slave_ota_fails_mc_row(gate_check, tmp_path):
    """The slave's OTA pair at 40 % width (tests/faults/slave_ota_narrow.patch, applied to the
    slave's part of a copy of the Monte Carlo's netlist) at the gate's lock at
    MC_FAULT_CORNER: the Monte Carlo row fails, where the gate's own run of the good pair at
    the same control voltage is in spec; its mismatch-free error e0 is the slave bench's
    error there (the same AC figure, another deck and resolution)."""
    pd = check.pll_design(design.load("configs/default.yaml"))
    key = f"{MC_FAULT_CORNER}@lock"
    lock = gate_check["figures"][key]
    assert spec.judge("slave_master_mc", key, lock).status == "pass", lock["slave_master_mc"]
    assert lock["mc_e0"] == pytest.approx(
        gate_check["figures"][MC_FAULT_CORNER]["slave_master_error"], abs=0.2)
    good, slave = mc.dut_netlist(pd), flt.netlist(pd.slave)
    assert good.count(slave) == 1
    bad = good.replace(slave, apply_fault("slave_ota_narrow", slave))
    r = mc.run(pd, kit.corner(MC_FAULT_CORNER), tmp_path, lock["mc_vc"], 6, 1, dut=bad)
    assert spec.judge("slave_master_mc", key, r).status == "fail", r["slave_master_mc"]
