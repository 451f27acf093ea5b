"""Case c-05 (tests/fixtures/c-05-model-bias, issue 52): the behavioural model must tune with
its IB pin. The case's AC decks, written here apart from the project's benches (no
filter_bench deck, no behav.ac_points): the model compiled by OpenVAF, and the transistor-level
subckt on the project's tt corner file, each at the case's biases; f0 where the AP current's
phase is 90 deg from its DC phase. The landed model's f0 within behav.F0_REL of the
transistor's at every bias (README, "Behavioural model": -5.8 .. +19.1 % over the sweep); the
planted model whose gm/Id is read at the design's 100 uA (tests/faults/behav_gm_design_ib.edit)
misses it at 30 uA and from 200 uA on. The test's transistor and model f0 against the case's table.

The decks: one per side (transistor, model as landed, planted model), each the case's circuit
with one `alter` of the bias source and one `ac dec 200 1k 1G` per bias, the six biases in one
process (the case says one deck per bias: its circuit and reading are the same, and the f0 of
six one-bias decks equalled the altered deck's to seven digits on both sides, measured; one
process loads the kit's models once: the transistor's 1.9 .. 2.6 CPU s against 3.8 s for six
decks). Cost in the gate: 4 ngspice runs (3 decks of 6 x 1201 AC points, one of 401 that must
not reach f0), 22 019 points, about 2.8 CPU s (the transistor deck 1.9 .. 2.6 s, each model
deck under 0.1 s); 3 OpenVAF compiles of about 0.3 s each."""
import math
import re
import warnings
from pathlib import Path

import numpy as np
import pytest

from conftest import apply_fault, require_tools
from filtertune import behav, kit, ngspice, spec
from filtertune import filter as flt
from filtertune.design import FilterDesign

CASE = Path(__file__).resolve().parent / "fixtures" / "c-05-model-bias" / "README.md"

# the case's biases (uA): its run lists 30, 50, 200, 300, 400 and its table the design's 100 too
IBS_UA = (30.0, 50.0, 100.0, 200.0, 300.0, 400.0)
VDD, VCM = 3.3, 1.65
AC = "dec 200 1k 1G"
# the case's pin order of the module and of the subckt
CASE_PINS = ["IN", "VCM", "HP", "LP", "AP", "IB", "VDD", "VSS"]
DC_PHASE_DEG = 0.0           # the AP current's exact DC phase in CM
# The test's f0 against the case's table: the table gives 4 or 5 digits (rounding under 0.03 %),
# this test's decks are the case's to the letter and ngspice gives the table's digits here
# (measured: within 0.02 %); the case allows the kit's sky130.lib.spice tt for the corner file
# (under 0.3 % apart), and another host's ngspice build may differ in the last digits. 0.5 %
# covers those, is a fortieth of F0_REL, and a thirtieth of the planted fault's smallest move
# off the design's bias (-15 % at 50 uA): a deck that is not the case's does not pass it.
TABLE_REL = 0.005


def case_answers() -> dict[float, tuple[float, float, float]]:
    """The case's table: {IB uA: (transistor, model as landed, planted model)} f0 in MHz. Each
    model column's percentage must be its f0 against the transistor's (to the table's 0.1 %)."""
    rows = re.findall(r"^\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\(([-+][\d.]+) %\)\s*\|"
                      r"\s*([\d.]+)\s*\(([-+][\d.]+) %\)\s*\|\s*$", CASE.read_text(), re.M)
    assert rows, f"{CASE}: no table of answers"
    out = {}
    for ib, tr, m, mp, p, pp in rows:
        tr, m, p = float(tr), float(m), float(p)
        for f, pct in ((m, mp), (p, pp)):
            assert 100 * (f / tr - 1) == pytest.approx(float(pct), abs=0.06), (ib, f, tr, pct)
        out[float(ib)] = (tr, m, p)
    return out


def module_pins(va_text: str) -> list[str]:
    m = re.search(r"^module\s+\w+\s*\(([^)]*)\)", va_text, re.M)
    assert m, "no module line in the model"
    return [p.strip() for p in m[1].split(",")]


def subckt_pins(netlist: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist, re.M | re.I)
    assert m, f"no .subckt {name} in the netlist"
    return m[1].split()


def own_deck(pins: list[str], ibs, model: bool, ac: str = AC) -> str:
    """The case's AC deck: VDD, VCM, a DC current IB from VDD into the IB pin, a 1 A AC current
    into IN, HP LP AP each held at VCM by a source; the model (an N instance of eff1_m, its
    .osdi loaded by pre_osdi) or the transistor subckt eff1 (the tt corner file, .temp 27);
    per bias an `alter` of the IB source, the AC sweep, the AP current (-i of its source)
    written to ap_<k>.txt (frequency, real, imaginary)."""
    inst = " ".join("0" if p == "VSS" else p for p in pins)
    lines = ["* c-05: the AP current's 90 deg point against IB, the case's own deck"]
    lines += ([".model eff1_m eff1", f"N1 {inst} eff1_m"] if model else
              [".include corner.lib", ".include dut.spice", ".temp 27", f"X1 {inst} eff1"])
    lines += [f"VDD VDD 0 {VDD:g}", f"VCM VCM 0 {VCM:g}", f"IBIAS VDD IB DC {ibs[0]:g}u",
              "IIN 0 IN DC 0 AC 1", *(f"V{o} {o} 0 {VCM:g}" for o in ("HP", "LP", "AP")),
              ".control"] + (["pre_osdi eff1.osdi"] if model else [])
    for k, ib in enumerate(ibs):
        lines += [f"alter IBIAS dc = {ib:g}u", f"ac {ac}", "let iap = -i(vap)",
                  f"wrdata ap_{k}.txt iap", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def f0_reading(path: Path) -> float:
    """f0 (Hz) of one AC sweep written by own_deck: the first frequency at which the AP
    current's phase (unwrapped from the sweep's first point) is 90 deg from its DC phase,
    interpolated in log f between the points around it. SimError, naming the file, when it
    cannot be read: no data, a value not finite, already 90 deg off at the sweep's start, or
    no crossing."""
    with warnings.catch_warnings():          # an empty file: numpy warns, the check below fails
        warnings.simplefilter("ignore", UserWarning)
        a = np.loadtxt(path, ndmin=2)
    if a.shape[0] < 2 or a.shape[1] != 3:
        raise ngspice.SimError(f"{path}: {a.shape} values, not an AC sweep of (f, re, im)")
    if not np.isfinite(a).all():
        raise ngspice.SimError(f"{path}: a value not finite")
    f = a[:, 0]
    off = np.abs(np.degrees(np.unwrap(np.angle(a[:, 1] + 1j * a[:, 2]))) - DC_PHASE_DEG)
    if off[0] >= 90:
        raise ngspice.SimError(f"{path}: {off[0]:.1f} deg off the DC phase at {f[0]:g} Hz")
    past = np.nonzero(off >= 90)[0]
    if not len(past):
        raise ngspice.SimError(f"{path}: the AP phase never 90 deg off the DC phase "
                               f"({off.max():.1f} deg at most, {f[0]:g} .. {f[-1]:g} Hz)")
    i = past[0]
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    return math.exp(x0 + (90 - off[i - 1]) * (x1 - x0) / (off[i] - off[i - 1]))


def run_own(run: Path, model_text: str | None, ibs=IBS_UA, ac: str = AC) -> dict[float, float]:
    """The case's deck in `run`: on the model text given (compiled by OpenVAF), or on the
    transistor netlist of the default design at tt; {IB uA: f0 Hz}."""
    d = FilterDesign()
    run.mkdir(parents=True, exist_ok=True)
    if model_text is None:
        net = flt.netlist(d)
        pins = subckt_pins(net, d.name)
        kit.write_dut(run, net, kit.corner("tt"))
    else:
        pins = module_pins(model_text)
        (run / "eff1.va").write_text(model_text)
        behav.compile_va(run / "eff1.va", run / "eff1.osdi")
    assert pins == CASE_PINS, pins
    (run / "own.cir").write_text(own_deck(pins, ibs, model_text is not None, ac))
    ngspice.run(run / "own.cir")
    return {ib: f0_reading(run / f"ap_{k}.txt") for k, ib in enumerate(ibs)}


def misses(model_f0: dict, tr_f0: dict, rel: float = behav.F0_REL) -> dict[float, str]:
    """{IB uA: why} of every transistor bias whose model f0 is not within rel of the
    transistor's (limits included: spec.within), each naming the bias and both values; a bias
    missing on the model's side or a value not a positive finite number is a miss."""
    out = {}
    for ib, t in sorted(tr_f0.items()):
        m = model_f0.get(ib)
        ok = all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in (m, t))
        dev = m / t - 1 if ok else float("nan")
        if not spec.within(abs(dev), None, rel):
            out[ib] = (f"{ib:g} uA: model f0 {m if m is None else f'{m / 1e6:.4g} MHz'}, "
                       f"transistor {t if t is None else f'{t / 1e6:.4g} MHz'} "
                       f"({100 * dev:+.1f} %, tolerance {100 * rel:g} %)")
    return out


# ------------------------------------------------------------------ the case's decks

def _own(tmp_path_factory, side: str, model_text: str | None) -> dict[float, float]:
    require_tools("ngspice", "openvaf")
    return run_own(tmp_path_factory.mktemp("c05") / "eff1" / "run" / "tt" / side, model_text)


@pytest.fixture(scope="module")
def transistor(tmp_path_factory):
    """The transistor deck, once per module: one ngspice run, six biases."""
    return _own(tmp_path_factory, "transistor", None)


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    """The model as `filtertune generate` writes it (behav.module_text)."""
    return _own(tmp_path_factory, "model", behav.module_text(FilterDesign()))


def _table(model: dict, tr: dict) -> str:
    return "; ".join(f"{ib:g} uA {tr[ib] / 1e6:.4g} / {model[ib] / 1e6:.4g} MHz "
                     f"({100 * (model[ib] / tr[ib] - 1):+.1f} %)" for ib in IBS_UA)


def test_case_table_is_read():
    """The table gives every bias of the decks, each model column's percentage its own."""
    assert tuple(case_answers()) == IBS_UA


@pytest.mark.sim
def test_own_decks_give_the_cases_answers(transistor, landed):
    """The decks written here reproduce the case's table: the transistor's and the landed
    model's f0 at every bias within TABLE_REL of the case's."""
    table = case_answers()
    for ib in IBS_UA:
        tr, m, _ = table[ib]
        assert transistor[ib] == pytest.approx(tr * 1e6, rel=TABLE_REL), (ib, transistor[ib])
        assert landed[ib] == pytest.approx(m * 1e6, rel=TABLE_REL), (ib, landed[ib])


@pytest.mark.sim
def test_landed_model_within_its_f0_tolerance_at_each_bias(transistor, landed):
    """The README's claim: over the sweep the model's f0 within behav.F0_REL of the
    transistor's, at every bias of the case."""
    print(f"c-05 transistor / landed model: {_table(landed, transistor)}")
    assert not misses(landed, transistor), misses(landed, transistor)


@pytest.mark.sim
def test_planted_model_at_the_design_bias_misses_the_sweep(tmp_path_factory, transistor, landed):
    """The model with gm/Id read at the design's 100 uA (tests/faults/behav_gm_design_ib.edit):
    the claim fails, at 200, 300 and 400 uA at least, each miss naming its bias and both
    values; its f0 the case's last column (within TABLE_REL), and the landed model's at 100 uA
    (the fault is the one the case describes)."""
    text = apply_fault("behav_gm_design_ib", behav.module_text(FilterDesign()))
    planted = _own(tmp_path_factory, "planted", text)
    print(f"c-05 transistor / planted model: {_table(planted, transistor)}")
    got = misses(planted, transistor)
    assert {200.0, 300.0, 400.0} <= set(got), got
    for ib, why in got.items():
        assert why.startswith(f"{ib:g} uA: ") and f"{planted[ib] / 1e6:.4g} MHz" in why \
            and f"{transistor[ib] / 1e6:.4g} MHz" in why, why
    table = case_answers()
    for ib in IBS_UA:
        assert planted[ib] == pytest.approx(table[ib][2] * 1e6, rel=TABLE_REL), (ib, planted[ib])
    assert planted[100.0] == pytest.approx(landed[100.0], rel=1e-4)


# ------------------------------------------------------------------ misses and the reading

TR_HZ = {ib: v[0] * 1e6 for ib, v in case_answers().items()}


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_misses_at_the_limit_passes_just_past_fails_alone(side):
    """Every bias at exactly F0_REL off the transistor's (on one side): no miss. One bias 0.1 %
    past it (F0_REL x 1.001), the others at the limit: that bias alone misses, for each bias."""
    rel = behav.F0_REL
    at = {ib: t * (1 + side * rel) for ib, t in TR_HZ.items()}
    assert misses(at, TR_HZ) == {}
    for ib, t in TR_HZ.items():
        got = misses({**at, ib: t * (1 + side * rel * 1.001)}, TR_HZ)
        assert list(got) == [ib], (ib, got)
        assert got[ib].startswith(f"{ib:g} uA: ") and f"{t / 1e6:.4g} MHz" in got[ib], got


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, 0.0, -1.0, "gone"])
def test_a_bias_without_a_model_f0_misses(bad):
    """A model f0 not a positive finite number, or a bias the model lacks, is a miss naming
    the bias; a transistor f0 not a number too; never a pass."""
    ib = 200.0
    model = dict(TR_HZ)
    if bad == "gone":
        del model[ib]
    else:
        model[ib] = bad
    assert list(misses(model, TR_HZ)) == [ib]
    assert list(misses(dict(TR_HZ), {**TR_HZ, ib: math.nan})) == [ib]


def _sweep(path: Path, f0: float = 1e7, lo: float = 1e3, hi: float = 1e9, sign: float = 1.0):
    """An AP current sweep written as own_deck's wrdata: an allpass at f0 (sign -1: swapped)."""
    f = np.logspace(math.log10(lo), math.log10(hi), 1 + round(200 * math.log10(hi / lo)))
    h = sign * (1 - 1j * f / f0) / (1 + 1j * f / f0)
    np.savetxt(path, np.column_stack([f, h.real, h.imag]))
    return f, h


def test_f0_reading_of_an_allpass(tmp_path):
    """The reading of an exact first-order allpass gives its f0 (the log-f interpolation is
    within 1e-4 at 200 points a decade)."""
    _sweep(tmp_path / "ap.txt", 4.3e6)
    assert f0_reading(tmp_path / "ap.txt") == pytest.approx(4.3e6, rel=1e-4)


@pytest.mark.parametrize("garble", ["nan", "no_crossing", "swapped", "empty", "one_point"])
def test_an_unreadable_f0_fails(tmp_path, garble):
    """A sweep with a value not finite, one that ends before the 90 deg point, one 180 deg off
    from its start (the AP sign swapped), an empty file, a single point: each fails naming the
    file, never gives an f0."""
    p = tmp_path / "ap.txt"
    if garble == "nan":
        f, h = _sweep(p)
        a = np.loadtxt(p)
        a[len(f) // 2, 2] = np.nan
        np.savetxt(p, a)
    elif garble == "no_crossing":
        _sweep(p, 1e7, hi=1e6)
    elif garble == "swapped":
        _sweep(p, sign=-1.0)
    elif garble == "empty":
        p.write_text("")
    else:
        np.savetxt(p, np.array([[1e3, 1.0, 0.0]]))
    with pytest.raises(ngspice.SimError, match=re.escape(str(p))):
        f0_reading(p)


@pytest.mark.sim
def test_own_deck_that_never_reaches_f0_fails(tmp_path):
    """The landed model's deck swept to 100 kHz only (its f0 is 10.9 MHz at 100 uA): the
    reading fails, naming the deck's sweep; no f0 comes back."""
    require_tools("ngspice", "openvaf")
    with pytest.raises(ngspice.SimError, match="never 90 deg off"):
        run_own(tmp_path / "eff1" / "run" / "tt" / "short", behav.module_text(FilterDesign()),
                ibs=(100.0,), ac="dec 200 1k 100k")
