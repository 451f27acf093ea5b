"""The spec table is complete, every limit in it fails just past itself and passes at itself,
and what the code runs (corners of every deck, extraction styles, limits) is what it says."""
import ast
import math
import re
from pathlib import Path

import pytest

from filtertune import spec, yamlfile
from filtertune.design import FilterDesign, limit_scales

ROOT = Path(__file__).resolve().parents[1]
BRIEF_ROWS = {"f0_min", "f0_max", "ap_flatness", "ap_phase_f0", "f0_tracking",
              "slave_master_error", "slave_master_mc", "lock_time", "cp_mismatch",
              "idd_filter", "idd_pll", "thd"}
# the instance scales the gate signs off: default, low (15 pF, 40 uA), high (20 pF, 200 uA)
SCALES = [limit_scales(FilterDesign()), limit_scales(FilterDesign(c_pf=15.0, ib_ua=40.0)),
          limit_scales(FilterDesign(c_pf=20.0, ib_ua=200.0))]


def test_rows_of_the_specification_present_with_hand_values():
    params = spec.load()["parameters"]
    assert BRIEF_ROWS <= set(params)
    for name, p in params.items():
        assert p.get("hand") is not None, name
        assert "minimum" in p["spec"] or "maximum" in p["spec"], name


def _just_past(v: float) -> float:
    """0.1 % of the limit beyond it; a limit of 0 (a count) one unit beyond."""
    return abs(v) * 1e-3 if v else 1.0


def _cases(lo, hi):
    """(value, passes): each limit itself passes, just past each limit fails."""
    out = []
    for v, side in ((lo, -1), (hi, +1)):
        if v is not None:
            out += [(v, True), (v + side * _just_past(v), False)]
    return out


@pytest.mark.parametrize("scales", SCALES, ids=["default", "low", "high"])
def test_every_row_just_past_each_limit_fails(scales):
    """For every parameter, at every instance scale the gate signs off: the (scaled) limit
    passes, 0.1 % of it past it fails, on each side the row has."""
    sheet = spec.load()
    for name, p in sheet["parameters"].items():
        k = scales[p["scales_with"]] if "scales_with" in p else 1.0
        lo, hi = (None if v is None else v * k for v in spec.limits("parameters", name))
        cases = _cases(lo, hi)
        assert cases, name
        for value, ok in cases:
            raw = value / float(p.get("scale", 1.0))
            row = spec.judge(name, "tt", {p["figure"]: raw}, scales=scales)
            assert (row.status == "pass") == ok, (name, value, row)


@pytest.mark.parametrize("section", ["gates", "blocks"])
def test_every_gate_and_block_limit_just_past_fails(section):
    """Each gate and block limit passes at itself and fails 0.1 % past it; a block row marked
    not measured (its block replaced) is judged by nothing: passes refuses any value for it,
    and its limits, held as fixed, read the same way."""
    for name, p in spec.load()[section].items():
        cases = _cases(*spec.limits(section, name))
        assert cases, name
        for value, ok in cases:
            if p.get("status") == "not measured":
                with pytest.raises(ValueError, match="not measured"):
                    spec.passes(section, name, value)
                assert spec.within(value, *spec.limits(section, name)) == ok, (name, value)
            else:
                assert spec.passes(section, name, value) == ok, (section, name, value)


@pytest.mark.parametrize("section, status", [("parameters", "not measured"),
                                             ("gates", "pending"), ("gates", "not measured"),
                                             ("blocks", "pending"), ("blocks", "measured")])
def test_a_status_the_section_does_not_take_fails(tmp_path, section, status):
    """A row's status is pending (a parameter whose block is not built) or not measured (a
    block row whose block was replaced), each in its own section only: any other would be
    read by no check (spec.judge knows pending, spec.passes not measured)."""
    import yaml
    sheet = yamlfile.loads(spec.DATASHEET.read_text())
    name = next(iter(sheet[section]))
    sheet[section][name]["status"] = status
    path = tmp_path / "datasheet.yaml"
    path.write_text(yaml.safe_dump(sheet, sort_keys=False))
    with pytest.raises(ValueError, match=f"{section}.{name}: status"):
        spec.load.__wrapped__(path)


def test_missing_figure_fails_unless_pending():
    for name, p in spec.load()["parameters"].items():
        st = spec.judge(name, "tt", {}).status
        assert st == ("pending" if p.get("status") == "pending" else "fail"), name
    assert not spec.passes("gates", "cz_cap", float("nan"))


def test_instance_scales_move_only_the_marked_limits():
    """An instance at 2x the bias doubles the bias-following limits (idd_filter max 2 -> 4 mA)
    and no other row; a scale the instance does not give is an error, never a silent 1."""
    params = spec.load()["parameters"]
    assert {p["scales_with"] for p in params.values() if "scales_with" in p} == {"f0", "ib"}
    s = limit_scales(FilterDesign(ib_ua=200.0, c_pf=20.0))
    assert s == {"f0": 0.5, "ib": 2.0}
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 3.5e-3}).status == "fail"
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 3.5e-3}, scales=s).status == "pass"
    assert spec.judge("idd_filter", "tt", {"cm_idd_filter": 4.5e-3}, scales=s).status == "fail"
    assert spec.judge("thd", "tt", {"cm_thd": 2.0}, scales=s).status == "fail"   # not marked
    with pytest.raises(KeyError):
        spec.judge("idd_filter", "tt", {"cm_idd_filter": 1e-3}, scales={"f0": 1.0})


# ------------------------------------------------------------------ no second copy of a limit

LIMIT_NAME = re.compile(r"(SPEC|TOL|LIMIT|_MIN_FF|_MAX_PCT|_PCT)$")
_OPS = {ast.Add: lambda x, y: x + y, ast.Sub: lambda x, y: x - y, ast.Mult: lambda x, y: x * y,
        ast.Div: lambda x, y: x / y, ast.Pow: lambda x, y: x ** y}


def _number(node: ast.AST):
    """The number a constant expression writes (a literal, signed, a sum or product of them, a
    math function of them), else None: a value read from elsewhere is not written here."""
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
            and not isinstance(node.value, bool):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        v = _number(node.operand)
        return None if v is None else (-v if isinstance(node.op, ast.USub) else v)
    if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
        a, b = _number(node.left), _number(node.right)
        return None if a is None or b is None else _OPS[type(node.op)](a, b)
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and not node.keywords \
            and isinstance(node.func.value, ast.Name) and node.func.value.id == "math":
        args = [_number(a) for a in node.args]
        return None if None in args else getattr(math, node.func.attr)(*args)
    return None


def numbers_in_code(path: Path, root: Path = ROOT) -> dict[str, float]:
    """Every number a module writes at its top level: `NAME = n`, `NAME: T = n`, `A, B = n, m`
    (and `A = B = n`), negative and constant expressions; and the numbers of each cross-check
    Pair(...) of a module-level table, as `TABLE[key].<argument>` (1: its tolerance, rel)."""
    rel = path.relative_to(root).as_posix()
    out = {}
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.Assign):
            targets, value = node.targets, node.value
        elif isinstance(node, ast.AnnAssign) and node.value is not None:
            targets, value = [node.target], node.value
        else:
            continue
        for t in targets:
            pairs = [(t, value)]
            if isinstance(t, (ast.Tuple, ast.List)) and isinstance(value, (ast.Tuple, ast.List)):
                pairs = list(zip(t.elts, value.elts))
            for n, v in pairs:
                if isinstance(n, ast.Name) and _number(v) is not None:
                    out[f"{rel}:{n.id}"] = _number(v)
        if isinstance(value, ast.Dict) and isinstance(targets[0], ast.Name):
            for k, v in zip(value.keys, value.values):
                if isinstance(v, ast.Call) and isinstance(v.func, ast.Name) and v.func.id == "Pair":
                    name = f"{rel}:{targets[0].id}[{ast.literal_eval(k)}]"
                    for i, a in enumerate(v.args):
                        if _number(a) is not None:
                            out[f"{name}.{i}"] = _number(a)
                    for kw in v.keywords:
                        if _number(kw.value) is not None:
                            out[f"{name}.{kw.arg}"] = _number(kw.value)
    return out


# Numbers in the package that copy a limit of the spec table: each must equal the table's
# (section, row, 0 minimum | 1 maximum). Each is a second copy of its limit, to be read from
# the table; listed so that the copy cannot drift from it.
TABLE_COPIES: dict[str, tuple[str, str, int]] = {
    # none today: the lock transient's longest run (loop_bench.FULL_T_US) is read from the
    # table's lock_time maximum
}

_XC = ("a cross-check's agreement tolerance (the largest |first - second| of two measurements "
       "of one figure), with its reason beside it (Pair.why); not a limit of a figure")
_LAYOUT = "drawing geometry (nm) of the layout generator; DRC signs it off, no spec row"
_KIT = "a rule or model figure of the process kit (its design rules or its models)"
_SOLVER = "a simulator or solver setting (steps, tolerances), no limit of a figure"
_CIRCUIT = "a circuit size or ratio of a generated block, no limit of a figure"
_MODEL = ("the behavioural model's agreement tolerance with the transistor-level AC bench "
          "(behav.TOL, its reason beside it); not a limit of a figure")
# Every other number the package writes, and why it is not a limit of the spec table.
NOT_LIMITS = {
    "filtertune/behav.py:KP_BIAS": (8.67e-05, _KIT + " (docs/device_data.md: the bias diode's k')"),
    "filtertune/behav.py:VGS_1UA": (0.914, _KIT + " (docs/device_data.md: its Vgs at 1 uA/sq)"),
    "filtertune/behav.py:NUT": (1 / 18.5, _KIT + " (docs/device_data.md: 1/(gm/Id) in weak "
                                                 "inversion)"),
    "filtertune/behav.py:IQ_PER_I0": (78 / 75, "the supply current's hand model (Iq/I0)"),
    "filtertune/behav.py:R_DC": (1e9, "the behavioural model's DC path of an output, not the "
                                      "block's"),
    "filtertune/behav.py:G_LEAK": (1e-12, _SOLVER + " (the model's first operating-point "
                                                    "iteration)"),
    **{f"filtertune/behav.py:{n}": (v, _MODEL) for n, v in (
        ("F0_REL", 0.2), ("EDGE_REL", 0.3), ("GAIN_DB", 1.5), ("PHASE_DEG", 15.0),
        ("IDD_REL", 0.2), ("VIB_V", 0.05), ("LAW_PCT", 1.0))},
    "filtertune/active_r.py:DVT": (0.26, "the active resistor's hand model (threshold shift)"),
    "filtertune/active_r.py:VOV_MIN": (0.08, "the active resistor's smallest overdrive its "
                                             "control is computed for (hand model)"),
    "filtertune/active_r.py:P_RATIO": (3.5, _CIRCUIT),
    "filtertune/corner_sweep.py:TIE": (1e-06, "relative tie of two sweep points' figures"),
    "filtertune/unmet.py:ATTEMPTS_FOR_RELEASE": (3, "the project's release rule (a failing "
                                                    "row stands with an analysis and three "
                                                    "recorded attempts), not a figure's limit"),
    "filtertune/design.py:IB_MIN_UA": (10.0, "the design validator's bias range (hand "
                                             "analysis) and the tuning sweep's lowest bias "
                                             "point; the datasheet names 10 uA in its text only"),
    "filtertune/design.py:IB_MAX_UA": (400.0, "the validator's bias range and the sweep's "
                                              "highest bias point (as IB_MIN_UA)"),
    "filtertune/design.py:C_MAX_PF": (100.0, "the validator's capacitance range (area budget)"),
    "filtertune/devchar.py:EPS_OX": (3.4530599999999993e-11, "a physical constant"),
    "filtertune/devchar.py:VTH_ICC": (1e-07, "the constant-current threshold's current density"),
    "filtertune/devchar.py:GDS_DENSITY": (1e-06, "device characterisation bias density"),
    "filtertune/exccta.py:UNITS": (4, _CIRCUIT),
    "filtertune/filter_bench.py:THD_STEPS": (200, _SOLVER),
    "filtertune/filter_bench.py:RELTOL_THD": (0.001, _SOLVER),
    "filtertune/kit.py:L_MIN": (0.5, _KIT),
    "filtertune/kit.py:W_MIN": (0.42, _KIT),
    "filtertune/kit.py:MIM_MIN_SIDE": (1.0, _KIT),
    "filtertune/kit.py:MIM_MAX_SIDE": (30.0, _KIT),
    "filtertune/kit.py:MIM_DENSITY_FF_UM2": (2.0, _KIT),
    "filtertune/kit.py:MIM_DW_UM": (0.15, _KIT),
    **{f"filtertune/layout/block.py:{n}": (v, _LAYOUT) for n, v in (
        ("TRUNK_W", 400), ("TRACK", 1000), ("VERT_W", 300), ("SPINE_W", 400),
        ("SPINE_PITCH", 800), ("RAIL_H", 2000), ("N_GAP", 0), ("P_GAP", 1300),
        ("CH_MARGIN", 700), ("MIM_GAP", 2000), ("MIM_TAB", 2000), ("SPINE_TO_MIM", 3000),
        ("SUP_W", 3000), ("SUP_GAP", 1000), ("STRAP_CUT_W", 1000), ("STRAP_CUT_PITCH", 10000))},
    **{f"filtertune/layout/devices.py:{n}": (v, _LAYOUT) for n, v in (
        ("SD", 290), ("ENDCAP", 150), ("RING_GAP", 400), ("RING_W", 410), ("IMPL", 125),
        ("NW_ENC", 330), ("HVI_ENC", 400), ("ISO_HOLE", 300), ("ISO_NW_IN", 1100),
        ("ISO_NW_OUT", 500), ("MIM_SPINE", 1000))},
    "filtertune/layout/route.py:GRID": (5, _KIT + " (the manufacturing grid)"),
    "filtertune/mc.py:SEED_STRIDE": (1000, "seeds per Monte Carlo seed (argument check)"),
    "filtertune/mc.py:SEED_MIN": (1, "ngspice's smallest seed (argument check)"),
    "filtertune/mc.py:SEED_MAX": (1000000, "the largest seed whose samples stay under "
                                           "ngspice's top seed (argument check)"),
    "filtertune/ngspice.py:RELTOL_FROM_NODESET": (1e-06, _SOLVER),
    "filtertune/signoff_flow.py:SUPPLY_MAX_DEGREE": (40, _SOLVER),
    "filtertune/signoff_flow.py:SUPPLY_PRUNE": (1e-3, _SOLVER),
    "filtertune/pll/benches.py:PFD_STEP_PS": (10, _SOLVER),
    "filtertune/pll/blocks.py:RES_XHIGH_SHEET": (2000.0, _KIT),
    "filtertune/pll/blocks.py:RES_XHIGH_HEAD": (79.94902293967714, _KIT),
    "filtertune/pll/blocks.py:LG": (0.5, _CIRCUIT),
    "filtertune/pll/blocks.py:WN": (1.0, _CIRCUIT),
    "filtertune/pll/blocks.py:WP": (2.5, _CIRCUIT),
    "filtertune/pll/blocks.py:CGM_K": (4, _CIRCUIT),
    "filtertune/pll/blocks.py:CGM_R_OHM": (7600.0, _CIRCUIT),
    "filtertune/pll/blocks.py:CGM_R_W": (4.0, _CIRCUIT),
    "filtertune/pll/blocks.py:V2I_FLOOR": (3, _CIRCUIT),
    "filtertune/pll/blocks.py:V2I_SPAN": (16, _CIRCUIT),
    "filtertune/pll/loop_bench.py:SHORT_T_US": (30.0, "the short lock transient's longest "
                                                      "run, a check's time budget"),
    "filtertune/pll/loop_bench.py:STEPS_PER_PERIOD": (400, _SOLVER),
    "filtertune/pll/loop_bench.py:SETTLE_PP_V": (0.01, "when the lock transient may stop early "
                                                       "(VC settled); its lock time is read "
                                                       "by lock_time either way"),
    "filtertune/pll/loop_bench.py:SETTLE_DRIFT_V": (0.003, "as SETTLE_PP_V"),
    "filtertune/pll/loop_bench.py:TAIL_US": (2.0, "the averaging window after settling"),
    "filtertune/pll/loop_bench.py:FIRST_CHECK_US": (4.0, "as SETTLE_PP_V"),
    "filtertune/pll/loop_bench.py:CHECK_US": (0.5, "as SETTLE_PP_V"),
    "filtertune/pll/loop_bench.py:VC_SETTLE_V": (0.005, "VC's settling band for the lock "
                                                        "time's cross-check (its second "
                                                        "measurement), not the row's limit"),
    "filtertune/pll/loop_bench.py:LOCK_HOLD": (16, "the lock criterion's hold count: how long "
                                                   "the periods stay in the table's lock_band "
                                                   "before a lock is read (a definition of "
                                                   "the figure, not in the table)"),
    "filtertune/pll/vco.py:RES_SHEET": (2000.0, _KIT),
    "filtertune/pll/vco.py:RES_HEAD": (79.94902293967714, _KIT),
    "filtertune/spec.py:REL_EPS": (1e-09, "the floating-point slack of every comparison "
                                          "with a limit"),
    "filtertune/targets.py:C_MIN_PF": (2.0, "the target solver's smallest C"),
    "filtertune/targets.py:F0_MAX_HZ": (11000000.0, "the target solver's highest f0"),
    "filtertune/targets.py:IB_TARGET_MIN_UA": (60.0, "the target solver's lowest bias (the "
                                                    "rows' margin at 100 pF, issue 46)"),
    "filtertune/xschem.py:STEP": (160, "schematic drawing grid"),
    "filtertune/xschem.py:PINS_Y": (40, "schematic drawing grid"),
    "filtertune/crosscheck.py:SETTLE_PERIODS": (3, _SOLVER),
    "filtertune/crosscheck.py:SETTLE_TAU": (5, _SOLVER),
    "filtertune/crosscheck.py:FIT_PERIODS": (2, _SOLVER),
    "filtertune/crosscheck.py:STEPS": (100, _SOLVER),
    "filtertune/crosscheck.py:THD_SETTLE": (3, _SOLVER),
    "filtertune/crosscheck.py:THD_FFT_PERIODS": (4, _SOLVER),
    "filtertune/crosscheck.py:THD_STEPS_XC": (256, _SOLVER),
    "filtertune/crosscheck.py:HARMONICS": (10, "the harmonics THD sums (2 .. 10), as ngspice's "
                                               "fourier: the figure's definition"),
    "filtertune/crosscheck.py:EDGE_DB": (-3.010299956639812, "-3 dB, the edge's definition"),
    "filtertune/crosscheck.py:VC_SETTLE_US": (2.0, _XC + " (lock time against VC settling)"),
    **{f"filtertune/crosscheck.py:{t}[{n}].{a}": (v, _XC) for t, n, a, v in (
        ("FILTER_PAIRS", "f0_tracking", 1, 1.0), ("FILTER_PAIRS", "ap_phase_f0", 1, 1.0),
        ("FILTER_PAIRS", "ap_flatness", 1, 0.1), ("FILTER_PAIRS", "ap_flatness", "rel", 0.1),
        ("FILTER_PAIRS", "lp_gain_db", 1, 0.2), ("FILTER_PAIRS", "hp_gain_db", 1, 0.2),
        ("FILTER_PAIRS", "f0_lp_tracking", 1, 0.1), ("FILTER_PAIRS", "f0_hp_tracking", 1, 0.1),
        ("FILTER_PAIRS", "idd_filter", 1, 0.005), ("FILTER_PAIRS", "thd", 1, 0.1),
        ("FILTER_PAIRS", "thd_amp", 1, 0.05), ("FILTER_PAIRS", "ap2_phase_f0", 1, 2.0),
        ("FILTER_PAIRS", "f0_min", 1, 0.01), ("FILTER_PAIRS", "f0_max", 1, 0.01),
        ("FILTER_PAIRS", "f0_tracking_worst", 1, 2.0),
        ("PLL_PAIRS", "slave_master_error", 1, 0.3), ("PLL_PAIRS", "lock_time", 1, 0.25),
        ("PLL_PAIRS", "cp_mismatch", 1, 0.1), ("PLL_PAIRS", "idd_pll", 1, 0.02),
        ("PLL_PAIRS", "slave_master_mc", 1, 1e-4))},
}


def _unlisted(found: dict[str, float]) -> list[str]:
    """Each number of `found` that is neither a listed copy equal to the table's limit nor a
    listed non-limit of the same value: what the inventory test reports."""
    out = []
    for k, v in found.items():
        if k in TABLE_COPIES:
            sec, row, side = TABLE_COPIES[k]
            if v != spec.limits(sec, row)[side]:
                out.append(f"{k} = {v}: the table's {row} limit is {spec.limits(sec, row)[side]}")
        elif k not in NOT_LIMITS:
            out.append(f"{k} = {v}: not in the spec table, not listed as a non-limit")
        elif NOT_LIMITS[k][0] != v:
            out.append(f"{k} = {v}: listed as {NOT_LIMITS[k][0]} ({NOT_LIMITS[k][1]})")
    return out


def _literal_limit_constants(path: Path, root: Path = ROOT) -> list[str]:
    """Numbers written at module level (numbers_in_code) under a name that says it is a limit."""
    return [f"{k} = {v}" for k, v in numbers_in_code(path, root).items()
            if LIMIT_NAME.search(k.split(":")[1].split("[")[0])]


def test_no_limit_is_written_outside_the_spec_table():
    """Limits live in spec/datasheet.yaml only: every number the package writes at module level
    (plain, annotated, tuple-assigned, negative, a constant expression, a cross-check Pair's
    tolerance) is a listed copy of the table's limit held equal to it, or listed above as no
    limit, with its reason; no test writes a number under a limit's name; and the constants
    the code keeps of the table are read from it."""
    files = sorted((ROOT / "filtertune").rglob("*.py"))
    found = {k: v for f in files for k, v in numbers_in_code(f).items()}
    assert not _unlisted(found), _unlisted(found)
    gone = sorted((set(NOT_LIMITS) | set(TABLE_COPIES)) - set(found))
    assert set(NOT_LIMITS) | set(TABLE_COPIES) <= set(found), gone     # no stale entry
    assert all(why.strip() for _, why in NOT_LIMITS.values())
    tests = sorted((ROOT / "tests").rglob("*.py"))
    named = [x for f in tests for x in _literal_limit_constants(f)]
    assert not named, named
    from filtertune import filter_bench
    from filtertune.pll import benches
    assert filter_bench.THD_LIMIT_PCT == spec.condition("thd_amp", "thd") \
        == spec.condition("vm_thd_amp", "thd")
    assert filter_bench.THD_AT == {"CM": spec.condition("thd", "amplitude"),
                                   "VM": spec.condition("vm_thd", "amplitude")}
    assert benches.cp_mismatch_limit() == spec.limits("parameters", "cp_mismatch")[1]


PLANTED = """import math
from dataclasses import dataclass
LOCK_MARGIN_PCT = 2.0
IB_MIN_UA, IB_MAX_UA = 10.0, 400.0
F0_MIN_MHZ: float = 3.0
GAIN_MIN_DB = -1.0
EDGE = -10 * math.log10(2)
A = B = 7
NOT_A_NUMBER = "5"
READ = spec_limit("thd")
PAIRS = {"thd": Pair("another run", 0.1, "rel", "why"), "ap": Pair("x", 1.0, "abs", "y", rel=0.2)}
def f():
    INSIDE = 3.0
"""


def test_the_inventory_sees_a_planted_limit_in_each_form(tmp_path):
    """A module (a temporary file, not the package) writing limits in each form the package
    uses: each is found with its value, and none of it passes the inventory; what the module
    reads or writes inside a function is not a module constant."""
    path = tmp_path / "planted.py"
    path.write_text(PLANTED)
    found = numbers_in_code(path, tmp_path)
    assert found == {"planted.py:LOCK_MARGIN_PCT": 2.0, "planted.py:IB_MIN_UA": 10.0,
                     "planted.py:IB_MAX_UA": 400.0, "planted.py:F0_MIN_MHZ": 3.0,
                     "planted.py:GAIN_MIN_DB": -1.0,
                     "planted.py:EDGE": pytest.approx(-3.0103, abs=1e-4),
                     "planted.py:A": 7, "planted.py:B": 7,
                     "planted.py:PAIRS[thd].1": 0.1, "planted.py:PAIRS[ap].1": 1.0,
                     "planted.py:PAIRS[ap].rel": 0.2}
    assert len(_unlisted(found)) == len(found)
    assert _literal_limit_constants(path, tmp_path) == ["planted.py:LOCK_MARGIN_PCT = 2.0"]
