"""One item failing alone: for every check that holds many items (corners x rows, designs,
extraction styles, bias points, curve points, samples, decks), one item just past its limit
while all the others pass, on each side of the limit and for each term of the verdict; and the
same item just inside, where the check passes. "Just past" is 0.1 % of the limit beyond it (one
unit for a count), "just inside" 0.1 % within it, always of the real limits and tolerances:
the spec table's (spec/datasheet.yaml) and crosscheck.py's constants. No simulator or layout
tool runs here: where a check sits behind one, the function that runs the tool returns crafted
data."""
import copy
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import charge_pump_on_curves
from test_corners import mismatches
from test_unmet import diff
from filtertune import check, kit, signoff, signoff_flow, spec, unmet
from filtertune import crosscheck as xc
from filtertune import filter_bench as fb
from filtertune.design import FilterDesign
from filtertune.layout import block
from filtertune.pll import benches

PARAMS = spec.load()["parameters"]
CORNERS = kit.SIGNOFF
MIDDLE = CORNERS[len(CORNERS) // 2]          # an item neither first nor last of its check


# ------------------------------------------------------------------ limits
def _step(limit: float) -> float:
    """0.1 % of the limit; one unit for a limit of 0 (a count)."""
    return abs(limit) * 1e-3 if limit else 1.0


def _near(limit: float, side: str, past: bool) -> float:
    """The value 0.1 % of the limit beyond it (past) or within it, on a minimum or maximum."""
    outward = 1.0 if side == "max" else -1.0
    return limit + (outward if past else -outward) * _step(limit)


def _sides(section: str, name: str) -> list[str]:
    lo, hi = spec.limits(section, name)
    return [s for s, v in (("min", lo), ("max", hi)) if v is not None]


def _limit(section: str, name: str, side: str) -> float:
    lo, hi = spec.limits(section, name)
    return lo if side == "min" else hi


def _value(name: str, side: str | None = None, past: bool = False) -> float:
    """A parameter's value (the row's unit) just inside, or just past, one of its limits (its
    first side when none is named)."""
    side = side or _sides("parameters", name)[0]
    return _near(_limit("parameters", name, side), side, past)


def _raw(name: str, value: float) -> float:
    """The figure a bench reports for a row value (the table's `scale` undone)."""
    return value / float(PARAMS[name].get("scale", 1.0))


ROW_SIDES = [(n, s) for n in PARAMS for s in _sides("parameters", n)]
ROW_IDS = [f"{n}-{s}" for n, s in ROW_SIDES]


# ------------------------------------------------------------------ cross-check tolerances
def _kind(name: str) -> str:
    """The branch of crosscheck.agree that judges a row."""
    if name == "cp_mismatch" or name == "slave_master_mc":
        return name
    return xc.pair_of(name).kind


def _abs_offset(pair: xc.Pair, first: float, s: float, k: float) -> float:
    """d > 0 with d = k (tol + rel |first + s d|): the second at first + s d is k times the
    pair's own tolerance away (k < 1 inside, k > 1 past)."""
    d = k * pair.tol
    for _ in range(200):
        d = k * (pair.tol + pair.rel * abs(first + s * d))
    return d


def _second(name: str, first: float, s: float, past: bool):
    """The second measurement of a row whose first is `first`, just inside or just past its
    pair's tolerance, above (s = +1) or below (s = -1) the first."""
    pair, k = xc.pair_of(name), 1.001 if past else 0.999
    kind = _kind(name)
    if kind == "edge":
        return xc.EDGE_DB + s * k * pair.tol
    if kind == "rel":
        return first / (1 - s * k * pair.tol)
    if kind == "abs":
        return first + s * _abs_offset(pair, first, s, k)
    raise ValueError(kind)


def _agreeing(name: str, first: float):
    """A second measurement that agrees exactly with the first, in the row's own form."""
    kind = _kind(name)
    if kind == "edge":
        return xc.EDGE_DB
    if kind == "lock":
        return [first, first]
    if kind == "cp_mismatch":
        return [first, first]
    if kind == "slave_master_mc":
        return [[[8.0e6, 8.1e6], [8.0e6, 8.1e6]]]
    if kind == "thd":                        # [value, the drive's ratio (re, im)]
        return [first, 1.0, 0.0]
    return first


def _disagreeing(name: str, first: float):
    """A second measurement just past the row's tolerance (the first term of its verdict)."""
    kind = _kind(name)
    pair = xc.pair_of(name)
    if kind == "lock":
        return [first + 1.001 * pair.tol, first]
    if kind == "cp_mismatch":
        return [first + 1.001 * pair.tol, first]
    if kind == "slave_master_mc":
        return [[[8.0e6, 8.1e6], [8.0e6, 8.1e6 / (1 + 1.001 * pair.tol)]]]
    if kind == "thd":                        # the value's term past, the drive exact
        return [first / (1 + 1.001 * pair.tol), 1.0, 0.0]
    return _second(name, first, +1, past=True)


# ------------------------------------------------------------------ check's exit code
def _rows(plant=None, past=True) -> list[spec.Row]:
    """Every row of the table at every sign-off corner, judged (spec.judge) on a figure just
    inside its limit; plant = (name, side, corner): that row alone just past its `side`
    (or just inside, past=False)."""
    out = []
    for c in CORNERS:
        for n, p in PARAMS.items():
            v = _value(n, plant[1], past) if plant and (n, c) == (plant[0], plant[2]) \
                else _value(n)
            out.append(spec.judge(n, c, {p["figure"]: _raw(n, v)}))
    return out


@pytest.mark.parametrize("name, side", ROW_SIDES, ids=ROW_IDS)
def test_exit_code_one_row_at_one_corner_alone(name, side):
    """check.exit_code over corners x rows: every row passes (each just inside a limit) but
    one row at one corner, 0.1 % past its minimum or maximum: 1; that row just inside: 0."""
    rows = _rows((name, side, MIDDLE), past=True)
    assert [(r.parameter, r.corner) for r in rows if r.status != "pass"] == [(name, MIDDLE)]
    assert check.exit_code(rows) == 1
    rows = _rows((name, side, MIDDLE), past=False)
    assert all(r.status == "pass" for r in rows)
    assert check.exit_code(rows) == 0


@pytest.mark.parametrize("name", list(PARAMS))
def test_exit_code_one_cross_check_disagrees_alone(name):
    """check.exit_code: every row at tt passes and its cross-check (crosscheck.attach) agrees,
    but one row's second measurement lies just past its pair's tolerance: 1; every row's
    second agreeing: 0."""
    figs = {p["figure"]: _raw(n, _value(n)) for n, p in PARAMS.items()}
    agreeing = {f"xc_{PARAMS[n]['figure']}": _agreeing(n, figs[PARAMS[n]["figure"]])
                for n in PARAMS}
    rows = [spec.judge(n, "tt", figs) for n in PARAMS]
    fig = PARAMS[name]["figure"]
    bad = xc.attach(rows, {"tt": {**figs, **agreeing, f"xc_{fig}": _disagreeing(name, figs[fig])}})
    assert [r.parameter for r in bad if r.xc != "agree"] == [name]
    assert all(r.status == "pass" for r in bad)
    assert check.exit_code(bad) == 1
    good = xc.attach(rows, {"tt": {**figs, **agreeing}})
    assert all(r.xc == "agree" for r in good) and check.exit_code(good) == 0


@pytest.mark.parametrize("status", ["not run", "pending"])
@pytest.mark.parametrize("name", ["thd", "slave_master_mc", "lock_time"])
def test_exit_code_one_row_not_measured_alone(name, status):
    """check.exit_code: every row passes but one row at one corner was not measured (its bench
    not run, or the row pending without a figure): 3; with another row just past as well: 1."""
    sheet = copy.deepcopy(spec.load())
    sheet["parameters"][name]["status"] = "pending"
    fig = PARAMS[name]["figure"]
    lone = spec.judge(name, MIDDLE, {}, sheet=sheet) if status == "pending" else \
        spec.judge(name, MIDDLE, {fig: _raw(name, _value(name))}, not_run=frozenset({fig}))
    assert lone.status == status
    rows = [lone if (r.parameter, r.corner) == (name, MIDDLE) else r for r in _rows()]
    assert [r.status for r in rows].count("pass") == len(rows) - 1
    assert check.exit_code(rows) == 3
    other = next(n for n in PARAMS if n != name)
    worse = [spec.judge(other, "tt", {PARAMS[other]["figure"]: _raw(other, _value(other, None,
                                                                                   True))})
             if (r.parameter, r.corner) == (other, "tt") else r for r in rows]
    assert check.exit_code(worse) == 1


def _check(monkeypatch, tmp_path, plant=None, past: bool = True, xc_past: str | None = None,
           mc_runs: int = 30):
    """check.check at every sign-off corner with the benches replaced: every figure of every
    results key (corner, corner@lock) just inside its row's limit and every second
    measurement at tt agreeing; plant = (name, side, corner): that row alone just past (or
    just inside that side, past=False);
    xc_past: that row's second at tt just past its tolerance. Returns the exit code and the
    rows written to results.json."""
    import json
    d = FilterDesign()
    (tmp_path / "design.yaml").write_text("filter: {}\n")

    def key_figs(key: str) -> dict:
        f = {p["figure"]: _raw(n, _value(n, plant[1], past)
                               if plant and (n, key) == (plant[0], plant[2]) else _value(n))
             for n, p in PARAMS.items()}
        if key.split("@")[0] == "tt":
            f.update({f"xc_{p['figure']}": _agreeing(n, f[p["figure"]])
                      for n, p in PARAMS.items()})
            if xc_past:
                fig = PARAMS[xc_past]["figure"]
                f[f"xc_{fig}"] = _disagreeing(xc_past, f[fig])
        return f

    def measure_corners(d_, corners, out, full=False, **k):
        assert list(corners) == list(CORNERS)
        return {**{c: key_figs(c) for c in corners},
                **{check.op_key(c, check.LOCK): {"ib_ua": d.ib_ua, **key_figs(
                    check.op_key(c, check.LOCK))} for c in corners}}

    monkeypatch.setattr(check, "measure_corners", measure_corners)
    code = check.check(tmp_path, list(CORNERS), mc_runs=mc_runs, log=lambda s: None)
    return code, json.loads((tmp_path / "results.json").read_text())


CHECK_PLANTS = [("f0_max", "min", MIDDLE), ("idd_filter", "max", "tt@lock"),
                ("vm_hp_gain", "min", CORNERS[-1]), ("cp_mismatch", "max", MIDDLE),
                ("slave_master_mc", "max", f"{MIDDLE}@lock"), ("ap_phase_f0", "max", "tt")]


@pytest.mark.parametrize("plant", CHECK_PLANTS, ids=[f"{n}-{s}-{c}" for n, s, c in CHECK_PLANTS])
def test_check_exit_code_one_row_alone(monkeypatch, tmp_path, plant):
    """`filtertune check` (check.check, the benches replaced): every row of every corner and
    operating point passes but one, just past one limit: exit code 1, that row alone failing;
    the same row just inside: 0."""
    code, rows = _check(monkeypatch, tmp_path, plant)
    assert [(r["parameter"], r["corner"]) for r in rows if r["status"] != "pass"] == \
        [plant[::2]]
    assert code == 1
    code, rows = _check(monkeypatch, tmp_path, plant, past=False)
    assert all(r["status"] == "pass" for r in rows) and code == 0


@pytest.mark.parametrize("name", ["f0_tracking", "idd_filter", "vm_lp_f0", "lock_time",
                                  "cp_mismatch", "slave_master_mc"])
def test_check_exit_code_one_cross_check_alone(monkeypatch, tmp_path, name):
    """`filtertune check`: every row passes and every second measurement at tt agrees but
    one, just past its pair's tolerance: exit code 1, that row alone disagreeing."""
    code, rows = _check(monkeypatch, tmp_path, xc_past=name)
    assert {r["parameter"] for r in rows if r["xc"] == "disagree"} == {name}
    assert all(r["status"] == "pass" for r in rows) and code == 1


def test_check_exit_code_monte_carlo_not_run_alone(monkeypatch, tmp_path):
    """`filtertune check` without the Monte Carlo: every row passes but the Monte Carlo row,
    not run at each corner's lock: exit code 3."""
    code, rows = _check(monkeypatch, tmp_path, mc_runs=0)
    assert {r["parameter"] for r in rows if r["status"] != "pass"} == {"slave_master_mc"}
    assert {r["status"] for r in rows if r["status"] != "pass"} == {"not run"}
    assert code == 3


# ------------------------------------------------------------------ cross-check tolerances
PLAIN = [n for n in PARAMS if _kind(n) in ("abs", "rel", "edge")]


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("s", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", PLAIN)
def test_crosscheck_tolerance_alone(name, s, past):
    """crosscheck.agree for every row of an "abs" (with its `rel` term), "rel" or "edge" pair:
    a second measurement just inside the pair's tolerance agrees, just past it disagrees, the
    second above or below the first (the edge: above or below -3 dB)."""
    first = _raw(name, _value(name))
    second = _second(name, first, s, past)
    ok, dev = xc.agree(name, first, second)
    assert ok is (not past), (name, first, second, dev)


REL_TERM = [n for n in PLAIN if _kind(n) == "abs" and xc.pair_of(n).rel]


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("s", [1, -1], ids=["first_above", "first_below"])
@pytest.mark.parametrize("sign", [1, -1], ids=["second_positive", "second_negative"])
@pytest.mark.parametrize("name", REL_TERM)
def test_crosscheck_abs_pair_rel_term_alone(name, sign, s, past):
    """crosscheck.agree, an "abs" pair's `rel` term alone: a deviation of 1.5 tol (past the
    fixed term) agrees only while rel |second| covers the rest: |second| 0.1 % above that
    agrees, 0.1 % under it disagrees, the second positive or negative."""
    pair = xc.pair_of(name)
    second = sign * 0.5 * pair.tol / pair.rel * (0.999 if past else 1.001)
    ok, _ = xc.agree(name, second + s * 1.5 * pair.tol, second)
    assert ok is (not past)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("s", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", REL_TERM)
def test_crosscheck_abs_pair_fixed_term_alone(name, s, past):
    """crosscheck.agree, an "abs" pair's fixed term alone: the second at 0 (its `rel` term
    gives nothing), the first just inside or just past tol above or below it."""
    pair = xc.pair_of(name)
    ok, _ = xc.agree(name, s * pair.tol * (1.001 if past else 0.999), 0.0)
    assert ok is (not past)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("s", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("term", ["fine", "settle"])
def test_crosscheck_lock_time_term_alone(term, s, past):
    """crosscheck.agree for lock_time, each term alone: the lock at twice the steps within the
    pair's tolerance of the first, and VC's settling time within VC_SETTLE_US of it; one just
    inside or just past, above or below, the other equal to the first."""
    name = "lock_time"
    first = _value(name)
    off = s * (1.001 if past else 0.999) * (xc.pair_of(name).tol if term == "fine"
                                            else xc.VC_SETTLE_US)
    second = [first + off, first] if term == "fine" else [first, first + off]
    ok, _ = xc.agree(name, first, second)
    assert ok is (not past)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("s", [1, -1], ids=["above", "below"])
def test_crosscheck_cp_mismatch_pulsed_term_alone(s, past):
    """crosscheck.agree for cp_mismatch, its first term alone: the pulsed mismatch within the
    pair's tolerance of the DC mismatch at the locked voltage, just inside or just past, above
    or below; the row's figure well above |DC|."""
    first = _value("cp_mismatch")
    dc = 0.5 * first
    pulsed = dc + s * (1.001 if past else 0.999) * xc.pair_of("cp_mismatch").tol
    ok, _ = xc.agree("cp_mismatch", first, [pulsed, dc])
    assert ok is (not past)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["dc_positive", "dc_negative"])
def test_crosscheck_cp_mismatch_range_term_alone(sign, past):
    """crosscheck.agree for cp_mismatch, its second term alone: the row's worst over the range
    is at least |DC mismatch| at the locked voltage; |DC| 0.1 % above the row's figure (of
    either sign) disagrees, 0.1 % under it agrees; the pulsed reading equal to DC."""
    first = _value("cp_mismatch")
    dc = sign * first * (1.001 if past else 0.999)
    ok, _ = xc.agree("cp_mismatch", first, [dc, dc])
    assert ok is (not past)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("s", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("value", [0, 2])
@pytest.mark.parametrize("sample", [0, 1, 2])
def test_crosscheck_monte_carlo_one_value_of_one_sample_alone(sample, value, s, past):
    """crosscheck.agree for slave_master_mc over three re-run samples of three values each:
    every value equal but one value of one sample, its re-run just inside or just past the
    pair's relative tolerance, above or below."""
    tol = xc.pair_of("slave_master_mc").tol
    firsts = [[8.0e6, 7.9e6, 8.1e6], [8.05e6, 7.95e6, 8.0e6], [7.98e6, 8.02e6, 8.01e6]]
    again = copy.deepcopy(firsts)
    again[sample][value] = firsts[sample][value] / (1 - s * (1.001 if past else 0.999) * tol)
    ok, dev = xc.agree("slave_master_mc", 1.0, [[a, b] for a, b in zip(firsts, again)])
    assert ok is (not past), dev


# ------------------------------------------------------------------ sign-off
SIGNOFF_CORNERS = ("tt", "ff_125_3v6_cl_rn", "sf_m40_3v0_ch_rn", "fs_125_3v6_ch_rn")
STYLES = [kit.corner(c).extraction for c in SIGNOFF_CORNERS]
CZ_MIN = _limit("gates", "cz_cap", "min")
CM_ROWS = [n for n, p in PARAMS.items() if p["figure"].startswith("cm_")]


def _post(plant=None, past=True):
    """The post-layout bench of the default (CM) section at a corner: every figure just inside
    its row's limit; plant = (name, side, corner): that row alone just past (or inside)."""
    def bench(d, corner, *a):
        return {PARAMS[n]["figure"][3:]: _raw(n, _value(n, plant[1], past)
                                              if plant and (n, corner) == (plant[0], plant[2])
                                              else _value(n)) for n in CM_ROWS}
    return bench


def _signoff(monkeypatch, tmp_path, cz: dict, bench, drc=(0, 0), lvs_ok=True) -> dict:
    """signoff_flow.signoff of the default section at SIGNOFF_CORNERS with every tool replaced:
    Magic and KLayout count drc errors, netgen gives lvs_ok, each extraction style's netlist
    carries cz[style] fF on CZ, the post-layout benches give bench(d, corner, ...)."""
    def extract_rc(gds, top, out, style):
        p = tmp_path / f"rc_{style.replace('(', '_').replace(')', '')}.spice"
        p.write_text(style)
        return p

    verdict = "Circuits match uniquely." if lvs_ok else "Netlists do not match."
    lvs = signoff.LvsResult(lvs_ok, verdict, False, tmp_path / "lvs.out")
    blk = SimpleNamespace(layout=SimpleNamespace(write=lambda p: Path(p).write_text("")),
                          bbox_um=(50.0, 20.0), k_pairs=1)
    monkeypatch.setattr(block, "build", lambda d, k=None: blk)
    monkeypatch.setattr(block, "write_lef", lambda gds, d, out: Path(out) / "x.lef")
    monkeypatch.setattr(signoff, "magic_drc", lambda *a: (drc[0], ["magic"] * drc[0]))
    monkeypatch.setattr(signoff, "klayout_drc", lambda *a: (drc[1], ["klayout"] * drc[1]))
    monkeypatch.setattr(signoff, "extract_lvs", lambda *a: tmp_path / "lvs.spice")
    monkeypatch.setattr(signoff, "netgen_lvs", lambda *a, **k: lvs)
    monkeypatch.setattr(signoff, "extract_rc", extract_rc)
    monkeypatch.setattr(signoff, "node_cap_ff", lambda text, net: cz[text])
    monkeypatch.setattr(signoff_flow, "wrap_extracted", lambda path, d: "* extracted")
    monkeypatch.setattr(signoff_flow, "_bench", bench)
    monkeypatch.setattr(signoff_flow, "ProcessPoolExecutor", ThreadPoolExecutor)
    return signoff_flow.signoff(tmp_path / "out", FilterDesign(), SIGNOFF_CORNERS,
                                log=lambda s: None,
                                pre={c: {"sweep": []} for c in SIGNOFF_CORNERS}, xcheck=())


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("low", STYLES)
def test_signoff_cz_one_extraction_style_alone(monkeypatch, tmp_path, low, past):
    """signoff's cz_cap gate over four extraction styles: CZ of one style 0.1 % under the
    gate's minimum, the others 60 % above it: the gate and the sign-off fail; that style 0.1 %
    above the minimum: both pass. Each style in turn is the low one (first, middle, last)."""
    cz = {s: 1.6 * CZ_MIN for s in STYLES}
    cz[low] = _near(CZ_MIN, "min", past)
    r = _signoff(monkeypatch, tmp_path, cz, _post())
    assert r["cz_ff"] == cz and r["spec_ok"]
    assert r["gates"] == {"drc_magic": True, "drc_klayout": True, "lvs_mismatches": True,
                          "cz_cap": not past}
    assert r["ok"] is (not past)


GATE_NAMES = ["drc_magic", "drc_klayout", "lvs_mismatches", "cz_cap"]


def _gate_args(past: str | None) -> tuple:
    """gates()'s arguments at each gate's limit (0 errors, 0 errors, LVS clean, CZ at its
    minimum), the gate `past` alone just past it (one error, LVS failing, CZ 0.1 % under)."""
    n_m, n_k = (_limit("gates", g, "max") for g in ("drc_magic", "drc_klayout"))
    return (int(n_m + (past == "drc_magic")), int(n_k + (past == "drc_klayout")),
            past != "lvs_mismatches", _near(CZ_MIN, "min", True) if past == "cz_cap" else CZ_MIN)


@pytest.mark.parametrize("gate", GATE_NAMES)
def test_signoff_gates_one_gate_alone(gate):
    """signoff_flow.gates: every gate at its limit passes; one just past (a Magic or a KLayout
    error, LVS failing, CZ 0.1 % under its minimum) fails alone."""
    assert signoff_flow.gates(*_gate_args(None)) == {g: True for g in GATE_NAMES}
    assert signoff_flow.gates(*_gate_args(gate)) == {g: g != gate for g in GATE_NAMES}


@pytest.mark.parametrize("gate", [None, *GATE_NAMES])
def test_signoff_verdict_one_gate_alone(monkeypatch, tmp_path, gate):
    """The sign-off's verdict (`ok`): every post-layout row passes and every gate sits at its
    limit: ok; one gate just past alone (a Magic or KLayout error, LVS failing, CZ of one
    style 0.1 % under its minimum): not ok, that gate alone failing."""
    n_m, n_k, lvs_ok, cz_least = _gate_args(gate)
    cz = {s: 1.6 * CZ_MIN for s in STYLES}
    cz[STYLES[2]] = cz_least
    r = _signoff(monkeypatch, tmp_path, cz, _post(), drc=(n_m, n_k), lvs_ok=lvs_ok)
    assert r["spec_ok"]
    assert r["gates"] == {g: g != gate for g in GATE_NAMES}
    assert r["ok"] is (gate is None)


CM_SIDES = [(n, s) for n, s in ROW_SIDES if n in CM_ROWS]


@pytest.mark.parametrize("name, side", CM_SIDES, ids=[f"{n}-{s}" for n, s in CM_SIDES])
def test_signoff_spec_ok_one_row_at_one_corner_alone(monkeypatch, tmp_path, name, side):
    """The sign-off's spec_ok (`bool(measured) and all(...)` over the post-layout rows of
    _measured_rows): every row at every corner passes but one row at one corner, 0.1 % past
    its minimum or maximum: spec_ok and ok fail, that row alone failing; just inside: pass."""
    cz = {s: 1.6 * CZ_MIN for s in STYLES}
    plant = (name, side, SIGNOFF_CORNERS[2])
    r = _signoff(monkeypatch, tmp_path, cz, _post(plant, past=True))
    assert [(x["parameter"], x["corner"]) for x in r["rows"] if x["status"] != "pass"] == \
        [(name, plant[2])]
    assert not r["spec_ok"] and not r["ok"] and all(r["gates"].values())
    r = _signoff(monkeypatch, tmp_path, cz, _post(plant, past=False))
    assert r["rows"] and all(x["status"] == "pass" for x in r["rows"])
    assert r["spec_ok"] and r["ok"]


def test_signoff_spec_ok_no_row_measured_alone(monkeypatch, tmp_path):
    """spec_ok's first term alone: the post-layout benches give no figure of any row (nothing
    measured, nothing failing) and every gate passes: spec_ok and ok fail."""
    r = _signoff(monkeypatch, tmp_path, {s: 1.6 * CZ_MIN for s in STYLES}, lambda *a: {})
    assert r["rows"] == [] and all(r["gates"].values())
    assert not r["spec_ok"] and not r["ok"]


# ------------------------------------------------------------------ the unmet list
ROWS = (unmet.SpecRow("f0_tracking", "sf_m40_3v0_cl_rn", "eff1", "schematic", -12.3, "w"),
        unmet.SpecRow("ap_flatness", "ff_125_3v6_cl_rn", "eff1", "post-layout", 2.4, "w"),
        unmet.SpecRow("vm_hp_gain", "sf_m40_3v0_ch_rn", "eff1_vm", "post-layout", -1.6, "w"),
        unmet.SpecRow("f0_max", "fs_125_3v0_ch_rn", "eff1", "schematic", None, "w"))


@pytest.mark.parametrize("moved, named", [(0.019, False), (0.021, True)], ids=["1.9%", "2.1%"])
@pytest.mark.parametrize("s", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("row", [0, 1, 2])
def test_unmet_list_one_figure_moved_alone(row, s, moved, named):
    """The unmet-list comparison (tests/test_unmet.py diff): every failing row's figure as
    listed but one, moved up or down by 1.9 % of the listed figure (agrees) or 2.1 % (named,
    alone); the row positive or negative, first or among the others."""
    failing = {r.key: r.measured for r in ROWS}
    w = ROWS[row].measured
    failing[ROWS[row].key] = w + s * moved * abs(w)
    got = diff(failing, ROWS)
    assert got == ([f"measured {failing[ROWS[row].key]} against the list's {w}: {ROWS[row].key}"]
                   if named else [])


@pytest.mark.parametrize("row, now", [(3, 9.0), (1, None)], ids=["listed_none", "now_none"])
def test_unmet_list_one_figure_unmeasured_alone(row, now):
    """The unmet-list comparison, its None term alone: one row listed as not measurable now
    gives a figure, or one listed figure now not measured: that row alone is named."""
    failing = {r.key: r.measured for r in ROWS}
    failing[ROWS[row].key] = now
    got = diff(failing, ROWS)
    assert len(got) == 1 and got[0].endswith(str(ROWS[row].key))


# ------------------------------------------------------------------ valid_range
RANGE_TERMS = [(r, s) for r in fb.RANGE_ROWS for s in _sides("parameters", r)]


def _bias_point(d: FilterDesign, ib: float, fig: dict) -> dict:
    """A sweep point of the AC deck at ib with its LP/HP gains (dB against H0) and AP
    flatness as given."""
    fp = ib * 1e4
    return {"ib_ua": ib, "gm": 2 * math.pi * 1e-11 * fp, "c": 1e-11, "f0pred": fp, "idd": 1e-3,
            "f0lp": fp, "f0hp": fp, "f0ap": fp, "phf0": -90.0, "track": 0.0, "vcz": 1.0,
            "gmraw": 2 * math.pi * 1e-11 * fp, "apflat": fig["ap_flatness"],
            "lpdc": fb.h0(d) * 10 ** (fig["lp_gain_db"] / 20),
            "hpinf": fb.h0(d) * 10 ** (fig["hp_gain_db"] / 20)}


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("where", ["below", "design", "above"])
@pytest.mark.parametrize("term, side", RANGE_TERMS, ids=[f"{r}-{s}" for r, s in RANGE_TERMS])
@pytest.mark.parametrize("mode", ["CM", "TAM", "TIM", "VM"])
def test_valid_range_one_bias_point_one_term_alone(mode, term, side, where, past):
    """filter_bench.valid_range: every bias point meets RANGE_ROWS (the term under test just
    inside the same limit at each point) but one point, that term alone 0.1 % past its
    minimum or maximum: below the design's bias the range starts above it, above the design's
    bias it ends below it, at the design's bias there is no range; just inside: the whole
    sweep."""
    d = FilterDesign(mode=mode)
    row = term if mode == "CM" else f"{mode.lower()}_{term}"
    fig = PARAMS[row]["figure"].split("_", 1)[1]
    ibs = fb.ib_sweep(d, fb.SHORT)
    k = ibs.index(d.ib_ua)
    j = {"below": k - 2, "design": k, "above": k + 2}[where]
    nominal = {"lp_gain_db": 0.0, "hp_gain_db": 0.0, "ap_flatness": 1.0}
    pts = [_bias_point(d, ib, {**nominal, fig: _near(_limit("parameters", row, side), side,
                                                     past and i == j)})
           for i, ib in enumerate(ibs)]
    assert [fb.point_figures(d, p)[fig] for p in pts] == pytest.approx(
        [_near(_limit("parameters", row, side), side, past and i == j) for i in range(len(ibs))])
    want = (0, len(ibs) - 1) if not past else {"below": (j + 1, len(ibs) - 1),
                                               "design": (None, None), "above": (0, j - 1)}[where]
    assert fb.valid_range(d, pts) == want


# ------------------------------------------------------------------ the charge pump's range
CP_TERMS = [("mismatch", 1), ("mismatch", -1), ("net", 1), ("net", -1), ("mean", -1)]


def _charge_pump(monkeypatch, tmp_path, term: str, sign: int, j: int | None, past: bool):
    """benches.charge_pump on crafted curves over OUT = 0 .. VDD (tt): the term under test
    (|mismatch|, |both-on net| against the cp_mismatch limit, or the mean current against
    half of ICP) just inside its limit at every point, of the given sign; point j alone just
    past it (past=True), the other terms nominal."""
    vdd, icp = kit.corner("tt").vdd, benches.ICP_NOM
    lim = benches.cp_mismatch_limit()
    v = np.round(np.linspace(0.0, vdd, 67), 6)
    n = len(v)
    mm, net, mean = np.zeros(n), np.zeros(n), np.full(n, icp)
    at = lambda i: past and i == j
    if term == "mismatch":
        mm = np.array([sign * _near(lim, "max", at(i)) for i in range(n)])
    elif term == "net":
        net = np.array([sign * _near(lim, "max", at(i)) for i in range(n)])
    else:
        # the strict `mean > ICP / 2`: 0.1 % of it under fails, 0.1 % over passes
        mean = np.array([_near(0.5 * icp, "min", at(i)) for i in range(n)])
    return v, charge_pump_on_curves(monkeypatch, tmp_path, v, mean * (1 + mm / 200),
                                    -mean * (1 - mm / 200), mean * net / 100)


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("where", ["low", "mid", "high"])
@pytest.mark.parametrize("term, sign", CP_TERMS, ids=[f"{t}{'+' if s > 0 else '-'}"
                                                      for t, s in CP_TERMS])
def test_charge_pump_range_one_point_one_term_alone(monkeypatch, tmp_path, term, sign, where,
                                                    past):
    """benches.charge_pump's usable range: every OUT point meets the mismatch, both-on net
    and mean-current terms (the one under test just inside its limit) but one point, that
    term alone just past: below VDD/2 the range starts above it, above VDD/2 it ends below it,
    at VDD/2 there is no range (NaN); just inside: the whole sweep."""
    mid = 33
    j = {"low": 10, "mid": mid, "high": 56}[where]
    v, r = _charge_pump(monkeypatch, tmp_path, term, sign, j, past)
    assert v[mid] == pytest.approx(r["vdd"] / 2)
    want = (v[0], v[-1]) if not past else {"low": (v[j + 1], v[-1]), "high": (v[0], v[j - 1]),
                                           "mid": (math.nan, math.nan)}[where]
    assert (r["range_lo"], r["range_hi"]) == pytest.approx(want, nan_ok=True)


# ------------------------------------------------------------------ the deck-to-spec comparison
DECK_CORNERS = ("tt", "sf_m40_3v0_ch_rn", "fs_125_3v6_ch_rn")


def _decks(corner: str, sheet: dict, wrong: str | None = None, deck: str = "cmp") -> dict:
    """Four small decks at a corner of the table as `mismatches` reads them (the corner's
    parameter includes, .temp, the VDD and VCM sources); `wrong` plants one wrong field in
    `deck` alone."""
    c = sheet["corners"][corner]
    cont = kit.combined_dir() / "continuous"
    vdd, temp = float(c["vdd"]), float(c["temperature"])
    other = {"fet": "ss" if c["fet"] != "ss" else "ff", "cap": "high" if c["cap"] != "high"
             else "low", "res": "high" if c["res"] != "high" else "low"}

    def text(name: str) -> str:
        w = wrong if name == deck else None
        inc = {k: f".include {cont}/parameters_{k}_{c[k]}.spice" for k in ("fet", "res", "cap")}
        for k in ("fet", "cap", "res"):
            if w == k:
                inc[k] = f".include {cont}/parameters_{k}_{other[k]}.spice"
        if w == "fet_folder":
            inc["fet"] = f".include /elsewhere/continuous/parameters_fet_{c['fet']}.spice"
        if w == "fet_missing":
            inc["fet"] = "* no FET parameters"
        if w == "fet_twice":
            inc["fet"] += "\n" + inc["fet"]
        t = {"temp_high": temp + 1, "temp_low": temp - 1}.get(w, temp)
        v = {"vdd_high": vdd + 1e-3, "vdd_low": vdd - 1e-3}.get(w, vdd)
        m = {"vcm_high": vdd / 2 + 1e-3, "vcm_low": vdd / 2 - 1e-3}.get(w, vdd / 2)
        lines = [f"* {name} bench, corner {corner}", ".param MC_MM_SWITCH=0", *inc.values(),
                 f".include {cont}/models_fet.spice", f".temp {t:g}"]
        if name != "devchar" and w != "no_vdd":
            lines.append(f"VDD VDD 0 PWL(0 0 1n {v:.9g})" if name == "pfd"
                         else f"VDD VDD 0 {v:.9g}")
        if name in ("filter_CM_ac", "cmp"):
            lines.append(f"VCM VCM 0 {m:.9g}")
        return "\n".join(lines + [".end", ""])
    return {n: text(n) for n in ("filter_CM_ac", "pfd", "cmp", "devchar")}


WRONG = [("vcm_high", "cmp"), ("vcm_low", "filter_CM_ac"), ("vdd_high", "cmp"),
         ("vdd_low", "pfd"), ("temp_high", "cmp"), ("temp_low", "devchar"), ("fet", "cmp"),
         ("cap", "pfd"), ("res", "filter_CM_ac"), ("fet_folder", "cmp"), ("fet_missing", "pfd"),
         ("fet_twice", "devchar"), ("no_vdd", "cmp")]
WHAT = {"vcm": "VCM", "vdd": "VDD", "temp": ".temp", "fet": "fet corner", "cap": "cap corner",
        "res": "res corner", "no": "no VDD source"}


@pytest.mark.parametrize("wrong, deck", WRONG, ids=[f"{w}-{d}" for w, d in WRONG])
@pytest.mark.parametrize("corner", DECK_CORNERS)
def test_deck_comparison_one_field_of_one_deck_alone(corner, wrong, deck):
    """The deck-to-spec comparison (tests/test_corners.py mismatches): four decks at the
    corner's fields, one deck alone with one field wrong (VCM 1 mV off with VDD right, VDD 1 mV
    off with VCM right, the temperature 1 C off, one include at another corner, from another
    folder, missing or twice, no VDD source): that deck alone is named, for that field alone."""
    sheet = spec.load()
    good = _decks(corner, sheet)
    assert [m for n, t in good.items() for m in mismatches(n, t, corner, sheet)] == []
    bad = [m for n, t in _decks(corner, sheet, wrong, deck).items()
           for m in mismatches(n, t, corner, sheet)]
    assert len(bad) == 1 and bad[0].startswith(f"{deck}: "), bad
    assert WHAT[wrong.split("_")[0]] in bad[0], bad


def test_signoff_rows_figure_measured_at_one_corner_alone():
    """A figure the benches gave at one corner only (thd at ff_125_3v6_cl_rn, 5 %, past its
    maximum; none at tt): its rows are measured, the one at tt failing as unmeasured and the
    one at ff_125_3v6_cl_rn failing on its value, never left out as not measured."""
    from filtertune import signoff_flow
    d = FilterDesign()
    rows, not_here = signoff_flow._measured_rows({"tt": {}, "ff_125_3v6_cl_rn": {"thd": 5.0}},
                                                 d, ["tt", "ff_125_3v6_cl_rn"])
    thd = {r.corner: r.status for r in rows if r.parameter == "thd"}
    assert thd == {"tt": "fail", "ff_125_3v6_cl_rn": "fail"} and "thd" not in not_here
