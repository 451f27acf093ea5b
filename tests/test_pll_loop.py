"""Closed-loop PLL tests: design validation, kit-only netlists, the PLL rows of the gate's
check at every sign-off corner, the lock criterion just past its band, planted faults
(mis-sized slave OTA pair -> slave_master_error; charge-pump mirror 20 % off -> cp_mismatch)."""
import math
import re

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


_DOWN, _UP = -math.inf, math.inf
# (field, value at a limit of PLLDesign.validate, the nearest value past it, other fields the
# case needs): every side of every numeric field's range, each limit as the error text gives
# it. Floats: the next float past the limit (math.nextafter); integers and grids: the next
# value of the field's own grid past the limit.
PLL_LIMITS = [
    ("f_ref_hz", 1e6, math.nextafter(1e6, _DOWN), {}),
    ("f_ref_hz", 20e6, math.nextafter(20e6, _UP), {}),
    ("divider", 1, 0, {}),
    ("divider", 1, 2, {}),
    ("icp_ua", 5.0, math.nextafter(5.0, _DOWN), {}),
    ("icp_ua", 50.0, math.nextafter(50.0, _UP), {}),
    ("lf_r_ohm", 1e3, math.nextafter(1e3, _DOWN), {}),
    ("lf_r_ohm", 100e3, math.nextafter(100e3, _UP), {}),
    ("lf_c1_pf", 1.0, math.nextafter(1.0, _DOWN), {"lf_c2_pf": 0.2}),
    ("lf_c1_pf", 200.0, math.nextafter(200.0, _UP), {}),
    ("lf_c2_pf", 0.1, math.nextafter(0.1, _DOWN), {}),
    ("lf_c2_pf", 80.0 / 4, math.nextafter(80.0 / 4, _UP), {"lf_c1_pf": 80.0}),   # C1/4
    ("split_slave", 4, 3, {}),
    ("split_slave", 32, 33, {}),
    ("split_master", 4, 2, {}),              # even values: the range's own ends
    ("split_master", 32, 34, {}),
    ("split_master", 20, 21, {}),            # the even-number rule
    ("inv_bias", 0.125, 0.0, {}),            # steps of 0.125
    ("inv_bias", 1.0, 1.125, {}),
    ("inv_bias", 0.25, math.nextafter(0.25, _UP), {}),        # off the grid
    ("inv_r_ohm", 1e3, math.nextafter(1e3, _DOWN), {}),
    ("inv_r_ohm", 20e3, math.nextafter(20e3, _UP), {}),
]


@pytest.mark.parametrize("field, at, past, other", PLL_LIMITS,
                         ids=[f"{f}-{a:g}" for f, a, _, _ in PLL_LIMITS])
def test_design_field_at_its_limit_passes_and_just_past_is_refused(field, at, past, other):
    """Each limit of each field itself is accepted; the nearest value past it is refused with
    an error naming the field and the value."""
    assert getattr(PLLDesign(**other, **{field: at}), field) == at
    with pytest.raises(DesignError, match=rf"^{field} = {re.escape(repr(past))} is invalid"):
        PLLDesign(**other, **{field: past})


def test_design_limits_are_the_ones_its_errors_quote():
    """The error texts give the ranges the cases above hold (a limit moved in the code and not
    in its message, or the other way round, fails here)."""
    quoted = {"f_ref_hz": "1e6 .. 20e6 Hz", "icp_ua": "5 .. 50 uA", "lf_r_ohm": "1e3 .. 100e3",
              "lf_c1_pf": "1 .. 200 pF", "lf_c2_pf": "0.1 pF .. lf_c1_pf/4",
              "split_slave": "an integer 4 .. 32", "split_master": "an integer 4 .. 32",
              "inv_bias": "0.125 .. 1 in steps of 0.125", "inv_r_ohm": "1e3 .. 20e3 ohm",
              "divider": "allowed 1 "}
    for field, at, past, other in PLL_LIMITS:
        with pytest.raises(DesignError) as err:
            PLLDesign(**other, **{field: past})
        want = "an even number" if (field, past) == ("split_master", 21) else quoted[field]
        assert want in str(err.value), str(err.value)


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


def _tuned_off(step: float, n: int = 64):
    """Edges of 20 periods on the reference, then n periods each (1 + step) long: inside the
    lock band for step < 1 %, the phase walking step x n cycles against the reference. The
    period is 2^-23 s and step a power of two's fraction, so the walk is exact."""
    tref = 2.0 ** -23
    per = np.r_[np.full(20, tref), np.full(n, (1 + step) * tref)]
    return np.r_[0.0, np.cumsum(per)], tref


@pytest.mark.parametrize("past", [False, True], ids=["at", "past"])
def test_lock_criterion_just_past_its_phase(past):
    """Every period inside the lock band (0.78 % long) but the phase walking half a cycle
    against the reference over 64 of them: at the gate lock_phase (0.5 cycle) the run locks;
    0.1 % further (each period 1.001 times as far off) it slips, and is no lock."""
    lim = spec.limits("gates", "lock_phase")[1]
    step = lim / 64 * (1.001 if past else 1.0)
    assert 100 * step < spec.limits("gates", "lock_band")[1]          # in the band throughout
    e, tref = _tuned_off(step)
    t = loop_bench.lock_time(e, tref, e[-1])
    assert math.isnan(t) if past else t == 0.0, t


@pytest.mark.parametrize("sign", [1, -1], ids=["fast", "slow"])
def test_phase_span_both_orders(sign):
    """The span of the phase's walk is its largest less its least, whichever way the VCO is
    off (edges early or late) and wherever the extremes lie: a walk out and back whose
    largest excursion is in the middle."""
    tref = 1e-7
    walk = sign * np.r_[np.linspace(0, 0.3, 11), np.linspace(0.3, 0.1, 11)[1:]]
    for theta in (walk, walk[::-1]):         # out and part way back, or the reverse
        e = (np.arange(len(theta)) + theta) * tref
        assert loop_bench.phase_span(e, tref) == pytest.approx(0.3)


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
    the slave is re-biased at the locked VC of the gate's tt lock. The good slave passes at tt
    (the gate's figure, and the same bench of the good netlist at that VC); the faulty one
    gives a finite error past the row's limit."""
    pd = PLLDesign()
    tt = gate_check["figures"]["tt"]
    assert math.isfinite(tt["slave_master_error"]) and not _fails(
        "slave_master_error", tt["slave_master_error"]), tt["slave_master_error"]
    good, slave = top.netlist(pd, with_pll=False), flt.netlist(pd.slave)
    assert good.count(slave) == 1
    bad = good.replace(slave, apply_fault("slave_ota_narrow", slave))
    assert bad != good                                         # the fault applied
    vc = tt["vc_locked"]
    ok = loop_bench.slave_f0(pd, vc, "tt", tmp_path / "good_slave", short=True, netlist=good)
    assert math.isfinite(ok["error_pct"]) and not _fails("slave_master_error", ok["error_pct"]), ok
    r = loop_bench.slave_f0(pd, vc, "tt", tmp_path / "fault_slave", short=True, netlist=bad)
    lo, hi = spec.limits("parameters", "slave_master_error")
    assert math.isfinite(r["error_pct"]) and not lo <= r["error_pct"] <= hi, r
    assert _fails("slave_master_error", r["error_pct"]), r


@pytest.mark.sim
def test_planted_cp_mirror_fault_fails_cp_mismatch(tmp_path):
    """The UP mirror 20 % wide (tests/faults/cp_up_mirror_wide.patch) on a copy of the charge
    pump: the good pump's cp_mismatch passes at tt, the faulty one gives a finite figure past
    the row's limit (about 20 %: I_UP 1.2 times I_DN)."""
    good = blocks.charge_pump()
    bad = apply_fault("cp_up_mirror_wide", good)
    assert bad != good                                         # the fault applied
    ok = loop_bench.cp_mismatch("tt", tmp_path / "good", short=True, netlist=good)
    assert math.isfinite(ok["cp_mismatch"]) and not _fails("cp_mismatch", ok["cp_mismatch"]), ok
    r = loop_bench.cp_mismatch("tt", tmp_path / "fault", short=True, netlist=bad)
    assert math.isfinite(r["cp_mismatch"]), r
    assert r["cp_mismatch"] > spec.limits("parameters", "cp_mismatch")[1], r
    assert _fails("cp_mismatch", r["cp_mismatch"]) and r["cp_mismatch"] > 10, r


def _kit_voltage_factor(w: float, l: float):
    """rbody's voltage factor of the kit's xhigh_po model as a function of the body voltage:
    the expression and its parameters read from the kit's model file (not typed here), for
    a resistor of w x l um."""
    import re as re_
    from filtertune import kit
    path = (kit.pdk_root() / "libs.ref" / "sky130_fd_pr" / "spice"
            / f"{blocks.RES_XHIGH}.model.spice")
    text = path.read_text()
    sub = text[text.index(f".subckt  {blocks.RES_XHIGH} ") if f".subckt  {blocks.RES_XHIGH} "
               in text else text.index(f".subckt {blocks.RES_XHIGH} "):]
    env = {"w": w, "l": l, "sqrt": math.sqrt, "log": math.log, "abs": abs, "min": min,
           "max": max}
    for name in ("leff", "weff", "bp2", "bq2", "bp22", "bp23", "Efac"):
        m = re_.search(rf"^\+\s*{name}\s*=\s*\{{?([^}}\n]+)\}}?\s*$", sub, re_.M)
        assert m, (name, path)
        env[name] = eval(m.group(1), {"__builtins__": {}}, env)
    at = sub.index("rbody t1 t2 r = {rbody*(") + len("rbody t1 t2 r = {rbody*")
    depth, end = 0, at
    for end, ch in enumerate(sub[at:], at):          # the balanced (...) after rbody*
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if depth == 0:
            break
    expr = sub[at:end + 1].replace("v(t1,t2)", "V")
    assert "bp2" in expr and "V" in expr, expr
    return lambda v: eval(expr, {"__builtins__": {}}, {**env, "V": v})


def test_poly_resistors_keep_the_models_negative_branch_far_away():
    """Every xhigh_po of the PLL is long enough that the kit's voltage coefficient of its body,
    R = Rbody (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) (bp2 < 0), stays positive at 30 V
    across it (eight times the top supply): the old V-to-I's 2.5 kohm at l = 1.16 um turned
    negative near 10.7 V and the ff_cold transient fell into that state (idd 64 mA;
    docs/pll_design.md). The factor is the kit model file's own expression and parameters,
    evaluated here; the old resistor's turn, read off the same expression, lies between 10 and
    11 V."""
    import re as re_
    from filtertune.pll import top
    lines = [l for l in top.netlist(PLLDesign()).splitlines() if blocks.RES_XHIGH in l]
    assert len(lines) >= 3          # the V-to-I's reference, the VCO, the loop filter
    for ln in lines:
        w = float(re_.search(r"\bw=(\S+)", ln).group(1))
        l = float(re_.search(r"\bl=(\S+)", ln).group(1))
        f = _kit_voltage_factor(w, l)
        assert f(0.0) == pytest.approx(1.0) and f(30.0) > 0, (ln, f(30.0))
    old = _kit_voltage_factor(1.0, 1.16)             # the old degeneration resistor
    assert old(10.0) > 0 > old(11.0), (old(10.0), old(11.0))
