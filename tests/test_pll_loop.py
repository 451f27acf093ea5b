"""Closed-loop PLL tests: design validation, kit-only netlists, the PLL rows of the gate's
check at every sign-off corner, the lock criterion just past its band, planted faults
(mis-sized slave OTA pair -> slave_master_error; charge-pump mirror 20 % off -> cp_mismatch)."""
import math

import numpy as np
import pytest

from conftest import apply_fault, failing_rows, listed
from filtertune import filter as flt, kit, spec
from filtertune.check import PLL_FIGURES
from filtertune.design import DesignError
from filtertune.pll import blocks, loop_bench, top, vco
from filtertune.pll.design import PLLDesign

ALLOWED = {kit.NFET, kit.PFET, kit.MIM, blocks.RES_XHIGH}
PLL_ROWS = {n for n, p in spec.load()["parameters"].items() if p["figure"] in PLL_FIGURES}


def _fails(name, value):
    return spec.judge(name, "tt", {spec.load()["parameters"][name]["figure"]: value}).status != "pass"


@pytest.mark.parametrize("field,value", [("f_ref_hz", 50e6), ("icp_ua", 1.0), ("divider", 2),
                                         ("lf_c2_pf", 30.0), ("split_slave", 3), ("split_master", 21),
                                         ("inv_bias", 0.3), ("inv_r_ohm", 100.0)])
def test_design_rejects_bad_field(field, value):
    with pytest.raises(DesignError, match=field):
        PLLDesign(**{field: value})


def test_netlist_blocks_are_kit_devices_only():
    """Inside every subcircuit: instances of kit devices or of other subcircuits only."""
    pd = PLLDesign()
    text = top.netlist(pd)
    subckts = {l.split()[1] for l in text.splitlines() if l.lower().startswith(".subckt")}
    for line in text.splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s.startswith("+"):
            continue
        assert s[0] in "Xx", f"non-subcircuit element in a block: {s}"
        toks = [t for t in s.split() if "=" not in t]
        assert toks[-1] in ALLOWED | subckts, s


def test_vco_instantiates_generated_sections():
    pd = PLLDesign()
    v = vco.subckt(pd)
    assert v.count(f" {pd.section.name}\n") == 2          # two instances of the section
    assert "_exccta" not in v                              # no copy of the filter netlist


@pytest.mark.sim
def test_pll_in_spec_at_every_corner(gate_check):
    """The PLL rows of the gate's check (lock transient, slave f0, supply, charge pump) at every
    sign-off corner: in spec, or in the unmet list."""
    rows = [r for r in gate_check["rows"] if r["parameter"] in PLL_ROWS]
    assert {r["corner"] for r in rows} == set(kit.SIGNOFF)
    assert {r["parameter"] for r in rows} == PLL_ROWS
    assert set(failing_rows(rows, {})) == {k for k in listed("eff1", "schematic")
                                           if k[2] in PLL_ROWS}


def _edges(last_period_ratio: float, n: int = 40, tref: float = 125e-9):
    e = np.arange(n) * tref
    e[-1] = e[-2] + last_period_ratio * tref
    return e, tref


@pytest.mark.parametrize("side", [+1, -1])
def test_lock_criterion_just_past_its_band(side):
    """The last VCO period just outside the lock band (0.1 % of the band past it) is no
    lock; at the band's edge and inside it, the run locked."""
    band = spec.limits("gates", "lock_band")[1] / 100
    for ratio, locked in ((1 + side * band * 1.001, False), (1 + side * band, True),
                          (1 + side * band * 0.5, True)):
        e, tref = _edges(ratio)
        t = loop_bench.lock_time(e, tref, e[-1])
        assert (t == t) == locked, (ratio, t)


def test_just_past_lock_criterion_an_early_period_moves_the_lock_time():
    """A period just outside the band before the loop has held the band: lock is declared only
    after it."""
    band = spec.limits("gates", "lock_band")[1] / 100
    e = np.arange(40) * 125e-9
    e[6:] += band * 1.001 * 125e-9             # period 5 (e[5] -> e[6]) just too long
    assert loop_bench.lock_time(e, 125e-9, e[-1]) == pytest.approx(e[6])


def test_planted_fault_slip_after_lock_is_no_lock():
    """The loop holds the band for LOCK_HOLD periods and more, then one period slips just out
    of it: no lock (the criterion reported such a slip as a later lock until issue 15)."""
    band = spec.limits("gates", "lock_band")[1] / 100
    n = loop_bench.LOCK_HOLD + 10
    e = np.arange(n + 10) * 125e-9
    e[n:] += band * 1.001 * 125e-9
    assert math.isnan(loop_bench.lock_time(e, 125e-9, e[-1]))


@pytest.mark.sim
def test_planted_slave_ota_fault_fails_slave_master_error(gate_check, tmp_path):
    """The slave's pair at 40 % width (tests/faults/slave_ota_narrow.patch, applied to the
    slave's part of a copy of the slave bench's netlist). The master loop is the good one, so
    the slave is re-biased at the locked VC of the gate's tt lock."""
    pd = PLLDesign()
    good, slave = top.netlist(pd, with_pll=False), flt.netlist(pd.slave)
    assert good.count(slave) == 1
    bad = good.replace(slave, apply_fault("slave_ota_narrow", slave))
    vc = gate_check["figures"]["tt"]["vc_locked"]
    r = loop_bench.slave_f0(pd, vc, "tt", tmp_path / "fault_slave", short=True, netlist=bad)
    assert _fails("slave_master_error", r["error_pct"]), r


@pytest.mark.sim
def test_planted_cp_mirror_fault_fails_cp_mismatch(tmp_path):
    r = loop_bench.cp_mismatch("tt", tmp_path, short=True,
                               netlist=apply_fault("cp_up_mirror_wide", blocks.charge_pump()))
    assert _fails("cp_mismatch", r["cp_mismatch"]), r
    assert r["cp_mismatch"] > 10


def test_poly_resistors_keep_the_models_negative_branch_far_away():
    """Every xhigh_po of the PLL is long enough that the kit fit's voltage coefficient,
    R = Rbody (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2)), stays positive past 30 V across it
    (eight times the top supply): the old V-to-I's 2.5 kohm at l = 1.16 um turned negative at
    10.7 V and the ff_cold transient fell into that state (idd 64 mA; docs/pll_design.md)."""
    import math
    import re
    from filtertune.pll import blocks, top
    from filtertune.pll.design import PLLDesign

    def v_zero(w: float, l: float) -> float:
        leff = l - 0.0592
        efac = (1 + -0.2874 / w + 0.5252 * min(0.2, leff - 0.5) * math.log(leff / w)) / leff
        return math.sqrt((1.1228 / 0.1228) ** 2 - 1) / (1.304 * efac)

    lines = [l for l in top.netlist(PLLDesign()).splitlines() if blocks.RES_XHIGH in l]
    assert len(lines) >= 3          # the V-to-I's reference, the VCO, the loop filter
    for ln in lines:
        w = float(re.search(r"\bw=(\S+)", ln).group(1))
        l = float(re.search(r"\bl=(\S+)", ln).group(1))
        assert v_zero(w, l) > 30, ln
    assert v_zero(1.0, 1.16) < 11          # the old degeneration resistor, for the record
