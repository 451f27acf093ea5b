"""The section's behavioural model (filtertune/behav.py; `filtertune generate` writes it as
<name>.va) against the transistor-level schematic: filter_bench's AC deck at tt over the tuning
sweep (filter_bench.ib_sweep's short form: 10 .. 400 uA, eight points and the design's bias),
one deck on each side, for the default section in every mode (100 uA, 10 pF) and for
instance_low (40 uA, 15 pF), the f0(IB, C) law at a second bias and capacitor. At the design's
bias every figure within its tolerance (behav.TOL, each with its reason), at every other point
the tuning law's figures (behav.SWEEP_KEYS: f0, the AP phase at the predicted f0, supply, V(IB),
the model's tracking of the hand law), each output's sign the same everywhere (issue 52: the
gate had driven each model at its design's bias alone). Planted faults, each an edit of a copy
of the default model (tests/faults/behav_*.edit): f0 twice (gm at twice the hand law), the LP
gain twice, the AP sign swapped, HP and LP swapped in the port list, gm/Id read at the design's
bias instead of the IB pin's current (case c-05; its own decks: tests/test_model_bias.py). A
model that does not compile, an .osdi ngspice cannot load, a figure missing: each fails.

Cost in the gate: 16 ngspice runs (5 transistor and 5 model AC decks of nine bias points, 202
points each; 5 model decks of the planted faults; one deck that must not run) and 11 OpenVAF
compiles."""
import math
import re
from pathlib import Path

import pytest

from conftest import CASES, apply_fault, require_tools
from filtertune import behav, check, design, filter_bench, kit, ngspice, profile
from filtertune import filter as flt
from filtertune.design import FilterDesign

ROOT = Path(__file__).resolve().parents[1]
TT = kit.corner("tt")


def designs() -> dict[str, FilterDesign]:
    """The default section in every mode, and the low instance (another bias and C)."""
    d = FilterDesign()
    out = {d.name: d}
    out.update({check.mode_design(d, m).name: check.mode_design(d, m) for m in ("TAM", "TIM", "VM")})
    low = design.load(CASES / "instance_low.yaml")
    return {**out, low.name: low}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """name -> (model points, transistor points) of filter_bench's AC deck at tt over the
    tuning sweep; the model compiled from the text `filtertune generate` writes."""
    require_tools("ngspice", "openvaf")
    root = tmp_path_factory.mktemp("model") / "behav"
    out = {}
    for name, d in designs().items():
        (root / name).mkdir(parents=True)
        osdi = behav.compile_va(behav.write(d, root / name))
        ibs = filter_bench.ib_sweep(d, filter_bench.SHORT)
        out[name] = (behav.ac_points(d, TT, root / name / "tt" / "model", ibs, osdi),
                     behav.ac_points(d, TT, root / name / "tt" / "transistor", ibs))
    return out


@pytest.mark.sim
@pytest.mark.parametrize("name", list(designs()))
def test_model_agrees_with_the_transistor_level_bench(benches, name):
    """Every figure at the design's bias, the tuning law's over 10 .. 400 uA."""
    d = designs()[name]
    model, tr = benches[name]
    assert [p["ib_ua"] for p in tr][0] == 10 and tr[-1]["ib_ua"] == 400 and len(tr) >= 8
    for m, t in zip(model, tr):
        print(f"{name} {m['ib_ua']:g} uA: f0 model {m['f0ap'] / 1e6:.4g} MHz, transistor "
              f"{t['f0ap'] / 1e6:.4g} ({100 * (m['f0ap'] / t['f0ap'] - 1):+.1f} %)")
    assert behav.sweep_disagreements(d, model, tr) == []


# each planted fault and the figures it must fail on (the pin swap leaves LP's -3 dB point
# unmeasurable: its bench fails, naming it); the gm/Id held at the design's bias fails on f0
# and on the model's tracking of the hand law above 200 uA, right at the design's bias
PLANTED = {"behav_gm_double": ("f0ap", "track"), "behav_lp_gain_double": ("lpdc",),
           "behav_ap_sign": ("apre", "phf0"), "behav_pins_hp_lp": (r"f0lp_\d+",),
           "behav_gm_design_ib": ("f0ap", "track")}


@pytest.mark.sim
@pytest.mark.parametrize("fault", list(PLANTED))
def test_planted_model_fault_is_caught(benches, fault, tmp_path):
    d = FilterDesign()
    va = tmp_path / f"{d.name}.va"
    va.write_text(apply_fault(fault, behav.module_text(d)))
    got = behav.check_model(d, va, tmp_path / "behav", benches[d.name][1])
    print("\n".join(got))
    for q in PLANTED[fault]:
        assert any(re.search(rf"\b{q}\b", x) for x in got), (q, got)
    if fault == "behav_gm_design_ib":       # off the design's bias only, the high end first
        assert not any(" at 100 uA:" in x for x in got), got
        assert any(" at 400 uA: f0ap" in x for x in got), got


def test_sweep_holds_the_tuning_law_off_the_design_bias_and_everything_at_it():
    """sweep_disagreements on crafted points: f0 just past its tolerance at one bias of three
    fails alone, naming that bias, on either side and at either end; a gain past its tolerance
    fails at the design's bias and is not held off it; sweeps that do not match fail."""
    d = FilterDesign()
    tr = [{**_point(), "ib_ua": ib} for ib in (10.0, 100.0, 400.0)]
    good = [{**p, "track": 0.0} for p in tr]
    assert behav.sweep_disagreements(d, good, tr) == []
    for k in (0, 2):
        for side in (1, -1):
            at = [dict(p) for p in good]
            at[k]["f0ap"] = tr[k]["f0ap"] * (1 + side * behav.F0_REL)
            assert behav.sweep_disagreements(d, at, tr) == []
            at[k]["f0ap"] = tr[k]["f0ap"] * (1 + side * behav.F0_REL * 1.001)
            got = behav.sweep_disagreements(d, at, tr)
            assert len(got) == 1 and f"at {tr[k]['ib_ua']:g} uA: f0ap" in got[0], got
    off = [dict(p) for p in good]
    off[0]["lpdc"] = tr[0]["lpdc"] * 2                  # 6 dB, off the design's bias
    assert behav.sweep_disagreements(d, off, tr) == []
    off[1]["lpdc"] = tr[1]["lpdc"] * 2                  # at it
    got = behav.sweep_disagreements(d, off, tr)
    assert len(got) == 1 and "at 100 uA: lpdc" in got[0], got
    for m, t in ((good[:2], tr), (good[::-1], tr), ([good[0], good[2]], [tr[0], tr[2]])):
        got = behav.sweep_disagreements(d, m, t)      # short, reversed, no design bias
        assert len(got) == 1 and "biases differ or miss" in got[0], got


@pytest.mark.sim
def test_the_good_model_passes_the_same_check(benches, tmp_path):
    """check_model, the planted faults' path, on the unedited model: no failure."""
    d = FilterDesign()
    assert behav.check_model(d, behav.write(d, tmp_path), tmp_path / "behav",
                             benches[d.name][1]) == []


def test_a_model_that_does_not_compile_fails(tmp_path):
    require_tools("openvaf")
    d = FilterDesign()
    va = tmp_path / f"{d.name}.va"
    va.write_text(behav.module_text(d).replace("endmodule", ""))      # cut short
    with pytest.raises(behav.ModelError, match="does not compile"):
        behav.compile_va(va)
    got = behav.check_model(d, va, tmp_path / "run", [])
    assert len(got) == 1 and "does not compile" in got[0], got
    with pytest.raises(behav.ModelError, match="no behavioural model"):
        behav.compile_va(tmp_path / "none.va")


def test_openvaf_off_path_is_a_kit_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    va = behav.write(FilterDesign(), tmp_path)
    with pytest.raises(kit.KitError, match="openvaf"):
        behav.compile_va(va)


@pytest.mark.sim
def test_a_bench_that_cannot_load_the_model_fails(tmp_path):
    """An .osdi ngspice cannot load (cut to nothing): its bench fails, naming it."""
    d = FilterDesign()
    bad = tmp_path / f"{d.name}.osdi"
    bad.write_text("")
    with pytest.raises(ngspice.SimError, match="osdi"):
        behav.ac_points(d, TT, tmp_path / "behav" / "tt" / "model", [d.ib_ua], bad)


# ------------------------------------------------------------------ the comparison alone

def _point(**kw) -> dict:
    """A transistor-like AC point (the default section's at tt, rounded)."""
    p = {"f0ap": 10.9e6, "f0lp": 12.1e6, "f0hp": 11.6e6, "lpdc": 1.007, "hpinf": 1.057,
         "phf0": -93.0, "idd": 1.49e-3, "vib": 1.006, "track": -4.8, "lpre": -1.0,
         "hpre": -1.0, "apre": 1.0}
    return {**p, **kw}


def _at(q: str, tr: float, dev: float) -> float:
    """The model's figure at deviation dev (signed) from tr, in TOL's unit."""
    if q in ("phf0", "vib", "track"):
        return tr + dev
    if q in ("lpdc", "hpinf"):
        return tr * 10 ** (dev / 20)
    return tr * (1 + dev)


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("q", list(behav.TOL))
def test_each_tolerance_at_its_limit_passes_and_just_past_fails_alone(q, side):
    """Every other figure of the model equal to the transistor's (its own tracking against the
    hand law 0): at the tolerance no disagreement; 0.1 % past it exactly one, naming the
    figure; on each side."""
    tr = _point()
    model = {**tr, "track": 0.0}
    ref = 0.0 if q == "track" else tr[q]
    at = {**model, q: _at(q, ref, side * behav.TOL[q])}
    past = {**model, q: _at(q, ref, side * behav.TOL[q] * 1.001)}
    assert behav.disagreements(at, tr) == []
    got = behav.disagreements(past, tr)
    assert len(got) == 1 and got[0].startswith(f"{q}:"), got


@pytest.mark.parametrize("q", behav.SIGNS)
def test_each_output_sign_must_agree(q):
    tr = _point()
    model = {**tr, "track": 0.0}
    assert behav.disagreements(model, tr) == []
    for flipped in (-tr[q], 0.0):
        got = behav.disagreements({**model, q: flipped}, tr)
        assert len(got) == 1 and got[0].startswith(f"{q}:"), got


@pytest.mark.parametrize("side", ["model", "transistor"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_a_figure_missing_or_not_finite_is_a_disagreement(side, bad):
    tr, model = _point(), {**_point(), "track": 0.0}
    if side == "model":
        model["f0ap"] = bad
    else:
        tr["f0ap"] = bad
    got = behav.disagreements(model, tr)
    assert len(got) == 1 and "f0ap" in got[0] and "not a number" in got[0], got
    del model["lpdc"]
    assert any(g.startswith("lpdc:") for g in behav.disagreements(model, tr))


def test_a_gain_that_is_not_positive_is_a_disagreement():
    tr = _point()
    for v in (0.0, -1.007):
        got = behav.disagreements({**tr, "track": 0.0, "lpdc": v}, tr)
        assert len(got) == 1 and got[0].startswith("lpdc:"), got


# ------------------------------------------------------------------ pins and views

def _ports(va_text: str, name: str) -> list[str]:
    m = re.search(rf"^module {name}\(([^)]*)\);", va_text, re.M)
    assert m, f"no module {name}"
    return [p.strip() for p in m.group(1).split(",")]


@pytest.mark.parametrize("mode", ["CM", "TAM", "TIM", "VM"])
def test_model_pins_are_the_subckt_lines_in_its_order(mode):
    """Every mode: the module's ports are the section's .subckt line, in its order."""
    d = check.mode_design(FilterDesign(), mode)
    sub = next(ln.split()[2:] for ln in flt.netlist(d).splitlines()
               if ln.startswith(f".subckt {d.name} "))
    assert _ports(behav.module_text(d), d.name) == sub == flt.pins(d)


def test_committed_model_has_the_committed_lefs_pins():
    """views/eff1.va against views/eff1.lef and views/eff1.spice (test_views holds each to
    what generate writes): the LEF's pins, the .subckt line's order."""
    va = (ROOT / "views" / "eff1.va").read_text()
    lef = re.findall(r"^\s*PIN (\S+)", (ROOT / "views" / "eff1.lef").read_text(), re.M)
    sub = next(ln.split()[2:] for ln in (ROOT / "views" / "eff1.spice").read_text().splitlines()
               if ln.startswith(".subckt eff1 "))
    assert _ports(va, "eff1") == sub and sorted(sub) == sorted(lef)


def test_the_model_is_written_per_design():
    """A design's own C, bias ratios and pair size reach its module; the hand law is
    design.gm_hand's (the check's `track` holds the compiled model to it)."""
    d = FilterDesign(c_pf=15.0, mirrors=design.Mirrors(ota_tail=2.0))
    text = behav.module_text(d)
    assert "parameter real c = 1.5e-11;" in text
    assert "gm = ib*1.0*gmid;" in text               # each device's share: ota_tail/2
    assert f"{behav.idd_per_ib(d):.8g}*ib;" in text
    assert behav.idd_per_ib(d) == pytest.approx(behav.idd_per_ib(FilterDesign()) + 3)


def test_compiles_are_tool_runs_not_simulations(tmp_path, monkeypatch):
    """An OpenVAF compile is recorded as its program's run, not as an ngspice run."""
    require_tools("openvaf")
    monkeypatch.setenv(profile.ENV, str(tmp_path / "prof"))
    behav.compile_va(behav.write(FilterDesign(), tmp_path))
    recs = profile.load(tmp_path / "prof")
    assert [(r["kind"], r["tool"]) for r in recs] == [(behav.KIND_COMPILE, "openvaf")]
    assert profile.work(recs)["ngspice_runs"] == 0
    assert profile.classify(Path("/x/behav/eff1/tt/model/ac.cir")).startswith("behavioural")
