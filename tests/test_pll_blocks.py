"""PLL block tests (ngspice, SKY130A): short benches at every sign-off corner, held against the
block acceptance limits of spec/datasheet.yaml (`blocks`). A block figure past its limit is a
row of the one list (spec/unmet.yaml, `section: blocks`): the benches' failing rows at each
corner must be exactly the list's, with its figures (held_to_list); rows marked not measured
(their block replaced) are named by an open item of the list and judged by nothing here."""
import ast
import math
from pathlib import Path

import pytest

from conftest import apply_fault
from test_unmet import diff
from filtertune import kit, spec, unmet
from filtertune.pll import benches, blocks
from filtertune.pll.design import PLLDesign

ALLOWED = {kit.NFET, kit.PFET, kit.MIM, blocks.RES_XHIGH}
sim = pytest.mark.sim
BENCHES = {"cp": lambda d, c: benches.charge_pump(d, c, short=True),
           "pfd": lambda d, c: benches.pfd(d, c, short=True),
           "cmp": lambda d, c: benches.comparator(d, c, short=True, amp=0.05, freq=20e6),
           "v2i": lambda d, c: benches.v2i(d, c, short=True)}


@pytest.fixture(scope="module")
def at(tmp_path_factory):
    """Every block bench at every sign-off corner, one ngspice per core at a time."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    base = tmp_path_factory.mktemp("blocks")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = {(b, c): ex.submit(fn, base / b, c) for b, fn in BENCHES.items()
                for c in kit.SIGNOFF}
        return {k: f.result() for k, f in futs.items()}


def ok(name: str, value: float) -> bool:
    return spec.passes("blocks", name, value)


def v2i_figures(r: dict) -> dict[str, float]:
    """The V-to-I bench's result as block rows (row -> figure in the row's unit)."""
    return {"v2i_floor": 1e6 * r["i_floor"], "v2i_clamp": 1e6 * r["i_clamp"],
            "v2i_vc_low": r["vc_10"], "v2i_vc_high_headroom": r["vdd"] - r["vc_90"],
            "v2i_supply": r["supply_pct"], "v2i_compliance": r["v_compliance"]}


def cp_figures(r: dict) -> dict[str, float]:
    """The charge pump bench's result as block rows; the usable range (mismatch and both-on
    current within the cp_mismatch row's limit) must reach to cp_range_margin of each rail."""
    return {"cp_mid_mismatch": abs(r["mismatch_mid_pct"]),
            "cp_current_error": 100 * abs(r["i_up_mid"] / benches.ICP_NOM - 1),
            "cp_range_margin": max(r["range_lo"], r["vdd"] - r["range_hi"])}


def cmp_figures(r: dict) -> dict[str, float]:
    """The comparator bench's result (50 mV, 20 MHz) as block rows."""
    return {"cmp_rail": 100 * max(1 - r["v_high"] / r["vdd"], r["v_low"] / r["vdd"]),
            "cmp_freq_error": 100 * abs(r["f_out"] / 20e6 - 1), "cmp_duty": 100 * r["duty"],
            "cmp_delay": r["delay"] * 20e6}


def lf_figures(r: dict) -> dict[str, float]:
    """The loop filter's AC impedance bench against the PLL design's values, as block rows."""
    pd = PLLDesign()
    return {"lf_r_error": 100 * abs(r["r"] / pd.lf_r_ohm - 1),
            "lf_c1_error": 100 * abs(r["c1"] / (pd.lf_c1_pf * 1e-12) - 1),
            "lf_c2_error": 100 * abs(r["c2"] / (pd.lf_c2_pf * 1e-12) - 1)}


FIGURES = (v2i_figures, cp_figures, cmp_figures, lf_figures)
# block rows judged by an assertion of their own (several figures per corner), where
JUDGED_BY_ASSERT = {"pfd_pulse_width": "tests/test_pll_blocks.py",
                    "pfd_rail": "tests/test_pll_blocks.py",
                    "pfd_tracking": "tests/test_pll_blocks.py",
                    "pfd_reset_width": "tests/test_pll_blocks.py",
                    "cp_mc_sigma": "tests/test_pll_blocks.py",
                    "active_r_error": "tests/test_filter_benches.py",
                    "active_r_fit": "tests/test_filter_benches.py"}


def held_to_list(corner: str, figures: dict[str, float], rows=None) -> list[str]:
    """Every disagreement between the block rows of `figures` that fail at `corner` (a figure
    past its limit, or NaN: not measured) and the unmet list's block rows of those names at
    that corner (by default spec/unmet.yaml's): a failure outside the list, a listed row that
    passes now, a figure moved more than 2 % (tests/test_unmet.py diff)."""
    design = spec.load()["name"]
    failing = {(design, "schematic", n, corner): (None if v != v else float(v))
               for n, v in figures.items() if not ok(n, v)}
    rows = unmet.load()[0] if rows is None else rows
    listed = [r for r in rows if r.section == "blocks" and r.corner == corner
              and r.parameter in figures]
    return diff(failing, listed)


@pytest.mark.parametrize("text", [blocks.pfd(), blocks.charge_pump(), blocks.loop_filter(),
                                  blocks.comparator(), blocks.v2i()])
def test_blocks_are_kit_devices_only(text):
    body = [ln for ln in text.strip().splitlines()[1:-1] if not ln.startswith("*")]  # comments
    assert body
    for line in body:
        assert line[0] in "Xx", f"non-subcircuit element in block: {line}"
        model = line.split()[[i for i, t in enumerate(line.split()) if "=" in t][0] - 1]
        assert model in ALLOWED, line


def test_cp_mirror_fault_patch_changes_one_device():
    """tests/faults/cp_up_mirror_wide.patch applies to the generator's charge pump and changes
    the UP mirror's width only."""
    a = blocks.charge_pump()
    b = apply_fault("cp_up_mirror_wide", a)
    diff = [(x, y) for x, y in zip(a.splitlines(), b.splitlines()) if x != y]
    assert len(diff) == 1 and diff[0][1].startswith("Xp3 ") and " w=57.6 " in diff[0][1]


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_charge_pump_matching(at, corner):
    r = at["cp", corner]
    problems = held_to_list(corner, cp_figures(r))
    assert not problems, (problems, r)
    assert spec.judge("cp_mismatch", corner, {"cp_mismatch": r["worst_mismatch_pct"]}).status \
        == "pass", r["worst_mismatch_pct"]


@sim
def test_charge_pump_planted_mirror_fault_is_caught(tmp_path):
    """The UP mirror 20 % wide (tests/faults/cp_up_mirror_wide.patch) on a copy of the charge
    pump, on the same bench as the good pump at tt: the good one passes cp_mid_mismatch, the
    faulty one gives a finite mid-range mismatch past its limit (about 20 %) and no usable
    range at all."""
    good = blocks.charge_pump()
    bad = apply_fault("cp_up_mirror_wide", good)
    assert bad != good                                         # the fault applied
    ok_r = benches.charge_pump(tmp_path / "good", "tt", short=True, netlist=good)
    assert math.isfinite(ok_r["mismatch_mid_pct"]), ok_r
    assert ok("cp_mid_mismatch", abs(ok_r["mismatch_mid_pct"])), ok_r["mismatch_mid_pct"]
    r = benches.charge_pump(tmp_path / "fault", "tt", short=True, netlist=bad)
    mid = r["mismatch_mid_pct"]
    assert math.isfinite(mid) and abs(mid) > spec.limits("blocks", "cp_mid_mismatch")[1], mid
    assert not ok("cp_mid_mismatch", abs(mid)) and abs(mid) > 10, mid
    assert math.isnan(r["range_lo"]), r["range_lo"]            # no usable range at all


@sim
def test_charge_pump_random_mismatch(tmp_path):
    r = benches.charge_pump_mc(tmp_path, "tt", n=20)
    assert ok("cp_mc_sigma", r["sigma_pct"]), r["sigma_pct"]      # measured 0.48 % (n=40)
    assert r["redraw_check"] < 1e-6      # alter + op keeps the sample of that seed


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_pfd_pulses_no_dead_zone(at, corner):
    r = at["pfd", corner]
    vdd = r["vdd"]
    for row in r["rows"]:
        dt = row["dt"]
        # full-height pulses on both outputs every cycle, even at dt = 0
        assert ok("pfd_pulse_width", 1e12 * min(row["w_up"], row["w_dn"])), row
        for out in ("up", "dn"):            # each output swings rail to rail
            assert ok("pfd_rail", 100 * max(1 - row[f"{out}_max"] / vdd,
                                            row[f"{out}_min"] / vdd)), (out, row)
        # UP - DN width tracks the phase error down to 20 ps
        assert ok("pfd_tracking", 1e12 * (abs(row["diff"] - dt) - 0.05 * abs(dt))), row
        assert ok("pfd_reset_width", 1e9 * row["w_rst"]), row


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_comparator_50mV_20MHz_rail_to_rail(at, corner):
    r = at["cmp", corner]
    problems = held_to_list(corner, cmp_figures(r))   # OUT follows INP (not inverted), 4-9 ns
    assert not problems, (problems, r)


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_v2i_range(at, corner):
    """The constant-gm V-to-I: floor and clamp inside the sections' bias range, its window
    inside the charge pump's range, the unit current flat against the supply, monotonic, the
    output's compliance; each row past its limit is a row of the unmet list (v2i_compliance at
    seven corners)."""
    r = at["v2i", corner]
    assert r["monotonic"] and r["i_floor"] < r["i_clamp"], r
    problems = held_to_list(corner, v2i_figures(r))
    assert not problems, (problems, r)


@sim
def test_loop_filter_values(tmp_path):
    """The PLL design's loop filter, measured by its AC impedance, against its values."""
    r = benches.loop_filter(tmp_path, "tt")
    problems = held_to_list("tt", lf_figures(r))
    assert not problems, (problems, r)


# ------------------------------------------------------------------ the rows and the list, pure

def _names(fn) -> set[str]:
    """The rows a figure function reads a bench's result into (any result of 1.0s)."""
    class Ones(dict):
        def __missing__(self, key):
            return 1.0
    return set(fn(Ones()))


def test_every_block_row_is_judged_or_named_not_measured():
    """Each row of the table's `blocks` is read by one bench's figures here or by an assertion
    named in JUDGED_BY_ASSERT (its name written in that file), or is marked not measured; a
    row marked not measured is judged by nothing (spec.passes refuses it)."""
    rows = spec.load()["blocks"]
    not_measured = {n for n, p in rows.items() if p.get("status") == "not measured"}
    by_bench = set().union(*(_names(fn) for fn in FIGURES))
    assert not by_bench & set(JUDGED_BY_ASSERT)
    assert by_bench | set(JUDGED_BY_ASSERT) | not_measured == set(rows)
    assert not (by_bench | set(JUDGED_BY_ASSERT)) & not_measured
    root = Path(__file__).resolve().parents[1]
    for name, where in JUDGED_BY_ASSERT.items():
        words = {n.value for n in ast.walk(ast.parse((root / where).read_text()))
                 if isinstance(n, ast.Constant) and isinstance(n.value, str)}
        assert name in words, (name, where)
    for name in not_measured:
        with pytest.raises(ValueError, match="not measured"):
            ok(name, 0.0)


GOOD_V2I = {"i_floor": 24e-6, "i_clamp": 150e-6, "vc_10": 1.0, "vc_90": 1.8, "vdd": 3.3,
            "supply_pct": 0.5, "v_compliance": 0.9}


def _listed(**measured) -> tuple:
    return tuple(unmet.SpecRow(n, "tt", "eff1", "schematic", v, "c", section="blocks")
                 for n, v in measured.items())


@pytest.mark.parametrize("case, figures, listed, named", [
    ("all pass, none listed", {}, {}, []),
    ("compliance just past 1 V, listed", {"v_compliance": 1.001}, {"v2i_compliance": 1.001}, []),
    ("compliance just past 1 V, not listed", {"v_compliance": 1.001}, {},
     ["failing, not in the list: ('eff1', 'schematic', 'v2i_compliance', 'tt') = 1.001"]),
    ("compliance at 1 V, listed", {"v_compliance": 1.0}, {"v2i_compliance": 1.05},
     ["in the list, passes now: ('eff1', 'schematic', 'v2i_compliance', 'tt')"]),
    ("compliance moved 3 %", {"v_compliance": 1.2 * 1.03}, {"v2i_compliance": 1.2},
     [f"measured {1.2 * 1.03} against the list's 1.2: ('eff1', 'schematic', 'v2i_compliance', "
      f"'tt')"]),
    ("compliance not measured, listed", {"v_compliance": float("nan")}, {"v2i_compliance": 1.2},
     ["measured None against the list's 1.2: ('eff1', 'schematic', 'v2i_compliance', 'tt')"]),
    ("the floor just under 10 uA alone", {"i_floor": 9.99e-6}, {},
     [f"failing, not in the list: ('eff1', 'schematic', 'v2i_floor', 'tt') = {1e6 * 9.99e-6}"]),
    ("the compliance listed, the floor failing", {"i_floor": 9.99e-6, "v_compliance": 1.2},
     {"v2i_compliance": 1.2},
     [f"failing, not in the list: ('eff1', 'schematic', 'v2i_floor', 'tt') = {1e6 * 9.99e-6}"]),
    ("the window's end just inside 0.8 V alone", {"vc_90": 2.5 + 1e-3}, {},
     ["failing, not in the list: ('eff1', 'schematic', 'v2i_vc_high_headroom', 'tt') = "
      f"{3.3 - (2.5 + 1e-3)}"]),
], ids=lambda x: x if isinstance(x, str) else None)
def test_a_failing_block_row_is_a_listed_miss(case, figures, listed, named):
    """held_to_list on crafted V-to-I results at tt: a row just past its limit agrees with the
    list only when listed with its figure; one row failing alone while the rest pass is named
    alone; a listed row that passes, a figure moved 3 %, a figure not measured are named."""
    r = {**GOOD_V2I, **figures}
    assert held_to_list("tt", v2i_figures(r), _listed(**listed)) == named


def test_block_rows_of_the_list_are_judged_here():
    """Each block row of the unmet list is a row a bench's figures here read, at a sign-off
    corner: none is listed where no comparison would ever see it."""
    rows = [r for r in unmet.load()[0] if r.section == "blocks"]
    assert rows, "v2i_compliance fails at seven corners (spec/unmet.yaml)"
    by_bench = set().union(*(_names(fn) for fn in FIGURES))
    for r in rows:
        assert r.parameter in by_bench and r.corner in kit.SIGNOFF, r
