"""Every worst, least and greatest figure that is judged or reported, on two unequal inputs in
both orders: each test fails when the reduction under test takes min for max, drops an abs or
flips a difference. No simulator or layout tool runs here: where a reduction sits behind one,
the function that runs the tool returns crafted data; a reduction written into an ngspice deck
is read from the deck's own lines (`_deck_values`)."""
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import charge_pump_on_curves
from filtertune import corner_sweep as cs
from filtertune import crosscheck as xc
from filtertune import filter_bench as fb
from filtertune import kit, mc, ngspice, signoff, signoff_flow
from filtertune.design import FilterDesign
from filtertune.layout import block
from filtertune.pll import benches, loop_bench
from filtertune.pll.design import PLLDesign

TT = kit.corner("tt")
BOTH = pytest.mark.parametrize("flip", [False, True], ids=["ab", "ba"])


def _order(seq, flip):
    return list(reversed(seq)) if flip else list(seq)


# ------------------------------------------------------------------ deck reductions
_MEAS = re.compile(r"meas ac (\w+) (max|min) (\w+) from=\$&(\w+) to=\$&(\w+)")
_DIFF = re.compile(r"let (\w+) = (\w+) - (\w+)")


def _deck_values(deck: str, names: set, freq, vecs: dict, env: dict) -> dict:
    """The deck's `meas ac NAME max|min VEC from=$&A to=$&B` and `let NAME = A - B` lines
    that define `names`, in deck order, evaluated as ngspice does on the vectors given
    (limits included); every name must be defined by such a line."""
    env = dict(env)
    for line in deck.splitlines():
        line = line.strip()
        if m := _MEAS.fullmatch(line):
            name, op, vec, a, b = m.groups()
            if name in names:
                sel = (freq >= env[a]) & (freq <= env[b])
                env[name] = float({"max": np.max, "min": np.min}[op](vecs[vec][sel]))
        elif (m := _DIFF.fullmatch(line)) and m.group(1) in names:
            env[m.group(1)] = env[m.group(2)] - env[m.group(3)]
    assert names <= set(env), f"not defined by the deck: {names - set(env)}"
    return {n: env[n] for n in names}


FREQ = np.logspace(4, 9, 501)


def _bumps(base: float, *at) -> np.ndarray:
    """A vector over FREQ at `base`, with value v at the frequency nearest each (f, v)."""
    y = np.full(FREQ.shape, base)
    for f, v in at:
        y[int(np.argmin(abs(np.log(FREQ / f))))] = v
    return y


@BOTH
def test_section_ap_flatness_is_max_less_min_both_orders(flip):
    """The AC deck's AP flatness is the largest less the smallest |AP| from f0/10 to 10 f0, the
    peak near one end and the dip near the other; min for max, or the difference flipped,
    reads a negative figure."""
    f0 = 1e6
    hi_at, lo_at = (2e5, 5e6) if not flip else (5e6, 2e5)
    apdb = _bumps(0.0, (hi_at, 0.8), (lo_at, -0.6), (3e4, 5.0), (5e7, -5.0))  # out of band
    deck = fb.ac_deck(FilterDesign(), TT, fb.SHORT, None, [100.0])
    got = _deck_values(deck, {"apmax_0", "apmin_0", "apflat_0"}, FREQ, {"apdb": apdb},
                       {"lo": f0 / 10, "hi": f0 * 10})
    assert got["apflat_0"] == pytest.approx(1.4)


@BOTH
def test_cascade_ap_flatness_is_max_less_min_both_orders(flip):
    """The cascade's AP flatness (ap2_flatness) is the largest less the smallest gain over its
    band, the peak near one end and the dip near the other."""
    hi_at, lo_at = (2e5, 5e6) if not flip else (5e6, 2e5)
    g2 = _bumps(-1.0, (hi_at, -0.2), (lo_at, -1.7))
    deck = fb.ap2_deck(FilterDesign(), TT, fb.SHORT)
    got = _deck_values(deck, {"ap2max", "ap2min", "ap2flat"}, FREQ, {"g2": g2},
                       {"lo": 1e5, "hi": 1e7})
    assert got["ap2flat"] == pytest.approx(1.5)


@BOTH
def test_hp_gain_is_the_largest_from_f0_to_10_f0_both_orders(flip):
    """The AC deck's HP passband gain (hpinf) is the largest |HP| from f0 to 10 f0, the peak
    near one end of the band and the least near the other: min for max reads the least."""
    f0 = 1e6
    hi_at, lo_at = (2e6, 8e6) if not flip else (8e6, 2e6)
    hpm = _bumps(1.0, (hi_at, 1.15), (lo_at, 0.9), (5e5, 3.0), (5e7, 3.0))   # out of band
    deck = fb.ac_deck(FilterDesign(), TT, fb.SHORT, None, [100.0])
    got = _deck_values(deck, {"hpinf_0"}, FREQ, {"hpm": hpm}, {"f0ap_0": f0, "hi": 10 * f0})
    assert got["hpinf_0"] == pytest.approx(1.15)


# ------------------------------------------------------------------ filter_bench.measure
def _point(ib: float, track: float = 0.0, apflat: float = 1.0) -> dict:
    """One bias point of the AC deck: f0 = ib * 10 kHz/uA, gains at H0, tracking as given."""
    fp = ib * 1e4
    return {"gm": 2 * math.pi * 1e-11 * fp, "c": 1e-11, "f0pred": fp, "idd": 1e-3,
            "f0lp": fp, "f0hp": fp, "f0ap": fp * (1 + track / 100), "phf0": -90.0,
            "apflat": apflat, "lpdc": 1.0, "hpinf": 1.0, "track": track, "vcz": 1.0,
            "gmraw": 2 * math.pi * 1e-11 * fp}


def _measure_sweep(monkeypatch, tmp_path, pts: list[dict]) -> dict:
    """filter_bench.measure of the default section with the tuning sweep only, its AC deck
    printing the points given (one per bias point of ib_sweep)."""
    d = FilterDesign()
    assert [p["ib_ua"] for p in pts] == fb.ib_sweep(d, fb.SHORT)
    printed = {f"{q}_{k}": v for k, p in enumerate(pts) for q, v in p.items() if q != "ib_ua"}
    monkeypatch.setattr(fb, "write_benches", lambda *a, **k: {"ac": tmp_path / "ac.cir"})
    monkeypatch.setattr(ngspice, "run", lambda deck: printed)
    return fb.measure(d, TT, tmp_path, fb.SHORT, thd=False, ap2=False)


@BOTH
def test_tuning_range_ends_both_orders(monkeypatch, tmp_path, flip):
    """valid_range and f0_min/f0_max: a point failing the flatness row cuts the range at the
    low end, or (reversed) at the high end; lowest and highest (bias and f0) swapped, or read
    from the other end, fail."""
    ibs = fb.ib_sweep(FilterDesign(), fb.SHORT)
    flat = _order([1.0, 3.0] + [1.0] * (len(ibs) - 2), flip)    # 3 dB: over the 2 dB limit
    pts = [{"ib_ua": ib, **_point(ib, apflat=a)} for ib, a in zip(ibs, flat)]
    lo, hi = (2, len(ibs) - 1) if not flip else (0, len(ibs) - 3)
    assert fb.valid_range(FilterDesign(), pts) == (lo, hi)
    f = _measure_sweep(monkeypatch, tmp_path, pts)
    assert (f["f0_min"], f["f0_max"]) == (ibs[lo] * 1e4, ibs[hi] * 1e4)
    assert (f["ib_valid_min"], f["ib_valid_max"]) == (ibs[lo], ibs[hi])


@pytest.mark.parametrize("ends", [(-12.0, 5.0), (5.0, -12.0), (12.0, -5.0), (-5.0, 12.0)])
def test_f0_tracking_worst_is_the_largest_magnitude_both_orders(monkeypatch, tmp_path, ends):
    """f0_tracking_worst is the sweep's tracking of largest magnitude, with its sign: at the
    lowest or the highest bias, negative or positive, the other end smaller and of the other
    sign; max without abs, or the least, picks another point."""
    ibs = fb.ib_sweep(FilterDesign(), fb.SHORT)
    track = [ends[0]] + [0.0] * (len(ibs) - 2) + [ends[1]]
    pts = [{"ib_ua": ib, **_point(ib, track=t)} for ib, t in zip(ibs, track)]
    f = _measure_sweep(monkeypatch, tmp_path, pts)
    assert f["f0_tracking_worst"] == max(ends, key=abs)


# ------------------------------------------------------------------ crosscheck.filter_second
F0 = 1e6


def _second(monkeypatch, tmp_path, sweep=None, at=None) -> tuple[dict, list]:
    """crosscheck.filter_second of the default section with every deck replaced: `at` gives
    the fitted transient figures per point (f01, f0, f3, f10, fpk ...: filter_second's names),
    `sweep` the AC sweep; the THD rows' own transient and readings are stubs (their reductions:
    tests/test_crosscheck.py, tests/test_thd_drive.py). Returns the second measurements and the
    bias points the sweep's transients ran at."""
    d = FilterDesign()
    sweep = sweep or [{"ib_ua": ib, **_point(ib)} for ib in (10.0, 100.0, 400.0)]
    fp, fpk = 1.02 * F0, 5 * F0
    figs = {"f0": F0, "f0_pred": fp, "f0_lp_tracking": -5.0, "f0_hp_tracking": 8.0,
            "lp_gain_db": 0.0, "hp_gain_db": 0.5, "sweep": sweep, "f0_min": 1e5, "f0_max": 4e6,
            "ib_valid_min": 10.0, "ib_valid_max": 400.0, "thd": 0.5, "thd_f0": F0,
            "thd_curve": [(5.0, 0.2), (fb.THD_AT["CM"], 0.5), (20.0, 1.5)]}
    freq = {"f01": 0.1 * F0, "f09": 0.9 * F0, "f0": F0, "f11": 1.1 * F0, "f3": 3 * F0,
            "f10": 10 * F0, "fp": fp, "flp": fp * 0.95, "fhp": fp * 1.08, "fpk": fpk}
    phase = {"f09": -80.0, "f0": -90.0, "f11": -100.0}
    rec = {n: {"lp_db": 0.0, "hp_db": 0.0, "ap_db": 0.0, "ap_deg": phase.get(n, -90.0),
               "idd": 1e-3, **(at or {}).get(n, {})} for n in freq}

    def tran_points(d, c, run_dir, fs, f0, dut=None):
        return [next({"f": f, **rec[n]} for n, g in freq.items() if math.isclose(f, g))
                for f in fs]

    biased = []

    def f0_at(dd, c, run_dir, figs, dut):
        biased.append(dd.ib_ua)
        return next(x for x in figs["sweep"] if x["ib_ua"] == dd.ib_ua)["f0ap"]

    monkeypatch.setattr(xc, "tran_points", tran_points)
    monkeypatch.setattr(xc, "hp_peak", lambda bench_dir, figs, ib: fpk)
    monkeypatch.setattr(xc, "_gm_at", lambda d, c, run_dir, pt: pt["gm"])
    monkeypatch.setattr(xc, "_f0_at", f0_at)
    monkeypatch.setattr(xc, "thd_tran", lambda d, c, run_dir, amp, f, dut=None: (0.5, 1j))
    monkeypatch.setattr(xc, "thd_readings", lambda d, bench_dir, figs, own: {
        "thd": [own, 1.0, 0.0], "thd_amp": [15.0, 1.0, 0.0]})
    out = xc.filter_second(d, TT, tmp_path / "bench", tmp_path / "xc", figs)
    return out, biased


@BOTH
def test_second_ap_flatness_is_max_less_min_both_orders(monkeypatch, tmp_path, flip):
    """The transient AP flatness is the largest less the smallest of the four amplitudes, the
    largest at 0.1 f0 and the smallest at 10 f0, or the reverse."""
    a, b = _order([0.7, -0.4], flip)
    out, _ = _second(monkeypatch, tmp_path, at={"f01": {"ap_db": a}, "f10": {"ap_db": b}})
    assert out["ap_flatness"] == pytest.approx(1.1)


@BOTH
def test_second_hp_gain_is_the_largest_amplitude_both_orders(monkeypatch, tmp_path, flip):
    """The transient HP gain is the largest of its five amplitudes: the largest at f0 and the
    least at the AC's peak frequency, or the reverse."""
    a, b = _order([0.9, -0.3], flip)
    out, _ = _second(monkeypatch, tmp_path, at={"f0": {"hp_db": a}, "fpk": {"hp_db": b}})
    assert out["hp_gain_db"] == 0.9


@pytest.mark.parametrize("ends", [(-12.0, 5.0), (5.0, -12.0), (12.0, -5.0), (-5.0, 12.0)])
def test_second_tracking_worst_at_the_worst_bias_both_orders(monkeypatch, tmp_path, ends):
    """The second measurement of f0_tracking_worst runs at the sweep's point of largest
    |tracking|, at the lowest or the highest bias, of either sign: the least, or the largest
    without abs, is another point."""
    sweep = [{"ib_ua": ib, **_point(ib, track=t)}
             for ib, t in zip((10.0, 100.0, 400.0), (ends[0], 0.0, ends[1]))]
    out, biased = _second(monkeypatch, tmp_path, sweep=sweep)
    worst = 10.0 if abs(ends[0]) > abs(ends[1]) else 400.0
    assert out["f0_tracking_worst"] == pytest.approx(max(ends, key=abs))
    assert sorted(biased) == sorted([worst, 10.0, 400.0])     # the worst and the range's ends


@BOTH
def test_second_range_ends_at_their_own_bias_both_orders(monkeypatch, tmp_path, flip):
    """The second measurements of f0_min and f0_max run at the range's lowest and highest bias
    (ib_valid_min, ib_valid_max), the sweep listed upwards or downwards."""
    sweep = _order([{"ib_ua": ib, **_point(ib)} for ib in (10.0, 100.0, 400.0)], flip)
    out, _ = _second(monkeypatch, tmp_path, sweep=sweep)
    assert (out["f0_min"], out["f0_max"]) == (1e5, 4e6)


def test_hp_peak_is_the_frequency_of_the_largest_gain_both_orders(tmp_path):
    """crosscheck.hp_peak reads the frequency of HP's largest gain from f0 to 10 f0: the peak
    near the band's low end and the least near its high end, and mirrored; larger gains outside
    the band."""
    f = np.array([1e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7])
    figs = {"f0": 1e6, "sweep": [{"ib_ua": 100.0}]}
    for hp, peak in (([9, 0, 0.5, 1.2, 0.3, -0.5, 9], 2e6), ([9, 0, -0.5, 0.3, 1.2, 0.5, 9], 5e6)):
        np.savetxt(tmp_path / "bode_0.txt", np.column_stack([f, 0 * f, f, hp]))
        assert xc.hp_peak(tmp_path, figs, 100.0) == peak


# ------------------------------------------------------------------ crosscheck.agree
@pytest.mark.parametrize("name, first, second, dev", [
    ("f0_tracking", 3.0, 1.5, 1.5), ("f0_tracking", 1.5, 3.0, 1.5),          # abs, 1 %
    ("idd_filter", 1.01, 1.0, 0.01), ("idd_filter", 1.0, 1.01, 1 / 1.01 - 1),  # rel, 0.5 %
    ("lp_f0", 0.0, xc.EDGE_DB + 0.2, 0.2), ("lp_f0", 0.0, xc.EDGE_DB - 0.2, 0.2),  # edge
    ("lock_time", 8.0, (8.5, 8.0), 0.5), ("lock_time", 8.0, (7.5, 8.0), 0.5),     # fine run
    ("lock_time", 8.0, (8.0, 11.0), 0.0), ("lock_time", 8.0, (8.0, 5.0), 0.0),    # VC settling
    ("cp_mismatch", 1.0, [0.3, 0.1], 0.2), ("cp_mismatch", 1.0, [0.1, 0.3], 0.2),
    ("cp_mismatch", 1.0, [1.5, 1.5], 0.0), ("cp_mismatch", 1.0, [-1.5, -1.5], 0.0),
    # thd: the larger of the value's fraction and the drive's |ratio - 1|, either term past
    # its 10 %, above or below (the drive also turned either way), the other term inside
    ("thd", 1.0, [1.15, 1.02, 0.0], 1 - 1 / 1.15), ("thd", 1.15, [1.0, 0.98, 0.0], 0.15),
    ("thd", 1.0, [1.05, 1.15, 0.0], 0.15), ("thd", 1.0, [0.95, 0.85, 0.0], 0.15),
    ("thd", 1.0, [1.0, 1.0, 0.15], 0.15), ("thd", 1.0, [1.0, 1.0, -0.15], 0.15)])
def test_agree_deviation_both_orders(name, first, second, dev):
    """The cross-check's deviation is a magnitude: each pair with the second reading past its
    tolerance above and below the first (the settling time on either side, the DC mismatch
    beyond the row's figure of either sign) disagrees, with the deviation's exact size."""
    ok, got = xc.agree(name, first, second)
    assert not ok
    assert got == pytest.approx(abs(dev))


@pytest.mark.parametrize("off", [1 - 2e-4, 1 + 2e-4])
@BOTH
def test_agree_monte_carlo_rerun_is_the_largest_over_samples_both_orders(flip, off):
    """The Monte Carlo's re-run agrees only when every value of every sample does: one value
    of one sample 2e-4 off (tolerance 1e-4), above or below, the sample first or last; the
    least over the samples, or no abs, reads agreement."""
    good = [[8e6, 8e6, 8e6], [8e6, 8e6, 8e6]]
    bad = [[8e6, 8e6 * off, 8e6], [8e6, 8e6, 8e6]]
    ok, dev = xc.agree("slave_master_mc", 1.0, _order([good, bad], flip))
    assert not ok and dev == pytest.approx(2e-4)


# ------------------------------------------------------------------ Monte Carlo
@pytest.mark.parametrize("errs", [(-3.0, 1.0), (1.0, -3.0), (3.0, -1.0), (-1.0, 3.0)])
def test_monte_carlo_bound_and_worst_both_orders(monkeypatch, tmp_path, errs):
    """mc.run's row |mean| + 3 sigma and its worst sample (largest |error|, with its sign),
    from a Monte Carlo log of two samples, the larger error negative or positive, first or
    last: mean without abs, the smaller sample or max without abs differ."""
    pd = PLLDesign()
    f = pd.f_ref_hz                                         # e0 = 0, ratio0 = 1
    log = "\n".join([f"MCNOM {f:.10g} {f:.10g} {f:.10g}"] + [
        f"MCRUN {s} {f:.10g} {f:.10g} {f * (1 + e / 100):.10g}"
        for s, e in zip(mc.seeds(1, range(2)), errs)]) + "\n"
    monkeypatch.setattr(mc, "nominal_nodes", lambda *a, **k: {})
    monkeypatch.setattr(mc, "write_dut", lambda *a, **k: None)
    monkeypatch.setattr(ngspice, "run_log", lambda deck: ({}, log))
    r = mc.run(pd, TT, tmp_path, 1.3, runs=2, seed=1, dut="* sections")
    assert r["mc_err"] == pytest.approx(list(errs))
    assert r["mc_worst"] == pytest.approx(max(errs, key=abs))
    bound = abs(statistics.fmean(errs)) + 3 * statistics.stdev(errs)
    assert r["slave_master_mc"] == pytest.approx(bound)


# ------------------------------------------------------------------ charge pump, V-to-I, VCO
@pytest.mark.parametrize("mid", [(-1.5, 0.5), (0.5, -1.5), (1.5, -0.5), (-0.5, 1.5)])
def test_cp_mismatch_is_the_largest_magnitude_over_the_range_both_orders(monkeypatch, tmp_path,
                                                                          mid):
    """loop_bench.cp_mismatch: the largest |mismatch| over OUT = 0.8 .. VDD - 0.8 V, the larger
    at the range's low or high end, negative or positive; larger ones outside the range."""
    v = np.array([0.0, 0.5, 0.8, 1.65, 2.5, 2.8, 3.3])
    mm = np.array([9.0, -9.0, mid[0], 0.1, mid[1], -9.0, 9.0])
    monkeypatch.setattr(benches, "charge_pump", lambda *a, **k: {
        "corner": "tt", "vdd": 3.3, "curve": {"v": v, "mismatch_pct": mm},
        "mismatch_mid_pct": 0.1, "runtime_s": 0.0})
    assert loop_bench.cp_mismatch("tt", tmp_path)["cp_mismatch"] == max(map(abs, mid))


@BOTH
def test_charge_pump_worst_and_range_both_orders(monkeypatch, tmp_path, flip):
    """benches.charge_pump: the usable range around VDD/2 cut at the low end, or (mirrored) at
    the high end, and the worst |mismatch| and |net| inside it (each negative, at opposite
    ends); min for max, no abs, or the range's ends swapped fail."""
    v = np.array([0.0, 0.6, 1.2, 1.65, 2.1, 2.7, 3.3])
    mm = np.array(_order([5.0, 3.0, -1.5, 0.1, 0.5, 0.3, 0.2], flip))
    net = np.array(_order([0.0, 0.0, 0.2, 0.0, 0.3, -1.8, 0.4], flip))
    icp = benches.ICP_NOM
    r = charge_pump_on_curves(monkeypatch, tmp_path, v, icp * (1 + mm / 200),
                              -icp * (1 - mm / 200), icp * net / 100)
    assert (r["range_lo"], r["range_hi"]) == ((1.2, 3.3) if not flip else (0.0, 2.1))
    assert r["worst_mismatch_pct"] == pytest.approx(1.5)
    assert r["worst_net_pct"] == pytest.approx(1.8)


@pytest.mark.parametrize("ratio", [1.04, 0.96])
def test_v2i_supply_change_is_a_magnitude_both_orders(monkeypatch, tmp_path, ratio):
    """The V-to-I's floor change from 3.0 to 3.6 V (v2i_supply) is a magnitude: the floor at
    3.6 V 4 % above or 4 % below that at 3.0 V reads 4 % (without abs: -4 %, under any limit)."""
    deck = tmp_path / "v2i" / "bench.cir"
    deck.parent.mkdir()
    vc = np.linspace(0, 3.3, 12)
    np.savetxt(deck.parent / "v2i.txt", np.column_stack([vc, -(10e-6 + 100e-6 * vc)]))
    ilo = 20e-6
    res = {"ifloor": 10e-6, "iclamp": 340e-6, "ilo": ilo, "ihi": ilo * ratio, "vcomp": 1.0}
    monkeypatch.setattr(benches, "_write", lambda *a: deck)
    monkeypatch.setattr(benches, "_run", lambda deck: (res, 0.0))
    assert benches.v2i(tmp_path, "tt", short=True)["supply_pct"] == pytest.approx(4.0)


@BOTH
def test_quadrature_error_is_the_largest_over_control_voltages_both_orders(monkeypatch, tmp_path,
                                                                          flip):
    """vco_tuning's quad_err is the largest |phase - 90 deg| over the control voltages: 80 deg
    (10 off, below) and 95 deg (5 off, above), in either order; the least, or no abs, differ."""
    f, vcs = 10e6, (1.2, 1.5)
    t = np.arange(0, 6e-6, 0.25e-9)
    cols = [t]
    w = 2 * math.pi * f * t
    for ph in _order([80.0, 95.0], flip):        # OUT, then each section's capacitor voltage
        cols += [1.5 + 0.2 * np.sin(w), 1.5 + 0.1 * np.sin(w),
                 1.5 + 0.1 * np.sin(w - math.radians(ph))]
    deck = tmp_path / "vco" / "bench.cir"
    res = {"idd": -1e-3, "ib0": 5e-5, "ib1": 1e-4}
    monkeypatch.setattr(loop_bench, "_deck", lambda *a: deck)
    monkeypatch.setattr(loop_bench, "_run", lambda deck: (res, 0.0))
    monkeypatch.setattr(loop_bench, "_load", lambda path: (np.column_stack(cols), []))
    r = loop_bench.vco_tuning(PLLDesign(), "tt", tmp_path, short=True, vcs=vcs)
    assert r["quad_err_deg"] == pytest.approx(10.0, abs=0.05)


# ------------------------------------------------------------------ corner sweep
@pytest.mark.parametrize("value, m", [(8.0, 2.0), (-6.0, 4.0), (12.0, -2.0), (-13.0, -3.0)])
def test_margin_is_the_distance_from_the_nearer_limit_both_orders(value, m):
    """corner_sweep.margin: f0_tracking (-10 .. 10 %) near its maximum and near its minimum,
    inside and outside: the further limit, or a difference flipped, reads another margin."""
    assert cs.margin("f0_tracking", value) == m


def _result(name: str, rows: dict) -> dict:
    fet, temp, vdd, cap, res = name.split("_")
    t = -float(temp[1:]) if temp.startswith("m") else float(temp)
    full = {"l": "low", "n": "nom", "h": "high"}
    r = {"point": name, "fet": fet, "temp": t, "vdd": float(vdd.replace("v", ".")),
         "cap": full[cap[1]], "res": full[res[1]], "rows": {"design": rows}}
    assert cs._name_of(r) == name
    return r


@BOTH
def test_worst_sets_take_the_least_margin_both_orders(flip):
    """worst_sets: of two points, the one with the least margin of a row is its worst (value,
    margin and point), the results in either order."""
    res = _order([_result("tt_27_3v3_cn_rn", {"f0_tracking": 2.0}),
                  _result("ss_125_3v0_cn_rn", {"f0_tracking": -9.0})], flip)
    assert cs.worst_sets(res) == {("f0_tracking", "design"): (-9.0, 1.0, {"ss_125_3v0_cn_rn"})}


@BOTH
def test_choose_takes_the_point_worst_for_most_rows_both_orders(flip):
    """choose: after the typical point, the point that is the worst of three rows comes before
    one that is the worst of one (shared): the fewest first would add a point the set does
    not need."""
    a, b = "ss_125_3v0_cn_rn", "ff_m40_3v6_cn_rn"
    res = [_result("tt_27_3v3_cn_rn", {"f0_tracking": 0.0, "ap_flatness": 0.5, "lp_gain": 0.0})]
    res += _order([_result(a, {"f0_tracking": -8.0, "ap_flatness": 1.8, "lp_gain": 0.9}),
                   _result(b, {"f0_tracking": 1.0, "ap_flatness": 1.0, "lp_gain": 0.9})], flip)
    assert cs.choose(res) == {"tt_27_3v3_cn_rn": [],
                              a: ["f0_tracking@design", "ap_flatness@design", "lp_gain@design"]}


@BOTH
def test_choose_prefers_nominal_mim_and_resistor_among_equals_both_orders(flip):
    """choose: two points worst of the same row alike; the one with the MIM and resistor
    corners nominal is taken, the results in either order."""
    a, b = "ss_125_3v0_cl_rn", "ss_125_3v0_cn_rn"
    res = [_result("tt_27_3v3_cn_rn", {"f0_tracking": 0.0})]
    res += _order([_result(a, {"f0_tracking": -8.0}), _result(b, {"f0_tracking": -8.0})], flip)
    assert cs.choose(res) == {"tt_27_3v3_cn_rn": [], b: ["f0_tracking@design"]}


@BOTH
def test_pick_styles_takes_the_least_margin_both_orders(flip):
    """pick_styles: per style the least margin over the corner's rows, then the style of the
    least of those; hrhc has the least (0.3 dB) on one row and much on the other, lrlc the
    least largest, lrhc the largest least: each other pick is a min/max swapped. Rows and
    study in either order."""
    margins = {"ngspice()": (1.5, 1.5), "ngspice(hrhc)": (0.3, 9.0), "ngspice(lrlc)": (1.0, 1.0),
               "ngspice(hrlc)": (1.2, 1.2), "ngspice(lrhc)": (2.0, 2.0)}
    study = [("CM", "P", s, {"ap_flatness": 2.0 - af, "f0_tracking": 10.0 - tr})
             for s, (af, tr) in margins.items()]
    rows = _order(["ap_flatness@design", "f0_tracking@design"], flip)
    style, _ = cs.pick_styles(_order(study, flip), {"P": rows})["P"]
    assert style == "ngspice(hrhc)"


# ------------------------------------------------------------------ sign-off
@pytest.mark.parametrize("count, n_msgs", [(3, 1), (1, 3)])
def test_magic_drc_count_is_the_larger_both_orders(monkeypatch, tmp_path, count, n_msgs):
    """magic_drc's error count is the larger of Magic's count and its messages: more counted
    than listed, and more listed than counted."""
    gds = tmp_path / "x.gds"
    gds.write_text("")
    text = f"DRCCOUNT {count}\n" + "".join(f"DRCMSG rule {k} :: box\n" for k in range(n_msgs))
    monkeypatch.setattr(signoff, "_tool", lambda name: name)
    monkeypatch.setattr(signoff, "_kit_file", lambda rel: Path(rel))
    monkeypatch.setattr(signoff, "_workdir", lambda out, tag: tmp_path)
    monkeypatch.setattr(signoff, "_magic", lambda script, wd, log: text)
    n, msgs = signoff.magic_drc(gds, "x", tmp_path)
    assert (n, len(msgs)) == (3, n_msgs)


@pytest.mark.parametrize("corners", [("tt", "ff_125_3v6_cl_rn"), ("ff_125_3v6_cl_rn", "tt")])
def test_signoff_cz_is_the_least_over_extraction_styles_both_orders(monkeypatch, tmp_path,
                                                                    corners):
    """signoff's cz_cap gate reads the least CZ over the extraction styles: 160 fF (nominal
    style) and 90 fF (hrhc, under the 100 fF minimum), either style first; the largest passes
    the gate."""
    d = FilterDesign()
    cz = {"ngspice()": 160.0, "ngspice(hrhc)": 90.0}
    seen = []

    def extract_rc(gds, top, out, style):
        p = tmp_path / f"rc_{style.replace('(', '_').replace(')', '')}.spice"
        p.write_text(style)
        return p

    def gates(n_m, n_k, lvs_ok, cz_ff):
        seen.append(cz_ff)
        return real_gates(n_m, n_k, lvs_ok, cz_ff)

    real_gates = signoff_flow.gates
    lvs = signoff.LvsResult(True, "Circuits match uniquely.", False, tmp_path / "lvs.out")
    blk = SimpleNamespace(layout=SimpleNamespace(write=lambda p: Path(p).write_text("")),
                          bbox_um=(50.0, 20.0), k_pairs=1)
    monkeypatch.setattr(block, "build", lambda d, k=None: blk)
    monkeypatch.setattr(block, "write_lef", lambda gds, d, out: Path(out) / "x.lef")
    monkeypatch.setattr(signoff, "magic_drc", lambda *a: (0, []))
    monkeypatch.setattr(signoff, "klayout_drc", lambda *a: (0, []))
    monkeypatch.setattr(signoff, "extract_lvs", lambda *a: tmp_path / "lvs.spice")
    monkeypatch.setattr(signoff, "netgen_lvs", lambda *a, **k: lvs)
    monkeypatch.setattr(signoff, "extract_rc", extract_rc)
    monkeypatch.setattr(signoff, "node_cap_ff", lambda text, net: cz[text])
    monkeypatch.setattr(signoff_flow, "wrap_extracted", lambda path, d: "* extracted")
    monkeypatch.setattr(signoff_flow, "_bench", lambda *a: {})
    monkeypatch.setattr(signoff_flow, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(signoff_flow, "gates", gates)
    r = signoff_flow.signoff(tmp_path / "out", d, corners, log=lambda s: None,
                             pre={c: {"sweep": []} for c in corners}, xcheck=())
    assert list(r["cz_ff"]) == [kit.corner(c).extraction for c in corners]
    assert seen == [90.0] and r["gates"]["cz_cap"] is False
