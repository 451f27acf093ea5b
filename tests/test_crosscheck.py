"""Every reported figure against its second measurement (filtertune/crosscheck.py): at tt, on the
schematic (the gate's check, both operating points) and after layout (every design the gate
signs off), each row names its cross-check and agrees with it; and each pair fails on the
error it exists for (the figure doubled, a sign or edge swapped, min reported for max),
planted into a copy of the figures."""
import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import gate_designs
from filtertune import check, crosscheck as xc, design, kit, spec

XC = "tt"                 # the corner the gate cross-checks at


def _rows_at(rows):
    return [r for r in rows if spec.split_key(r["corner"])[0] == XC]


def test_fit_and_fft_on_known_signals(tmp_path):
    """The sine fit reads amplitude and phase, the FFT's THD a known third harmonic and the
    fundamental's peak and phase against sin(2 pi f t) (over whole periods that start at no
    whole period), the phase interpolation a first-order all-pass's f0."""
    f = 1e6
    t = np.sort(np.random.default_rng(1).uniform(0, 5 / f, 4000))
    y = 0.3 + 2 * np.sin(2 * math.pi * f * t + math.radians(-37))
    a, ph, m = xc.fit(t, y, f)
    assert (a, ph, m) == pytest.approx((2, -37, 0.3), rel=1e-4)
    tt = np.linspace(0, 3.37 / f, 6000)
    p = tmp_path / "thd_known.txt"
    np.savetxt(p, np.column_stack([tt, 1e-6 + 2e-5 * np.sin(2 * math.pi * f * tt - 0.5)
                                   + 2e-7 * np.sin(3 * 2 * math.pi * f * tt)
                                   + 1e-7 * np.cos(2 * 2 * math.pi * f * tt)]))
    thd, fund = xc.spectrum_thd(p, f, 2, 256)
    assert thd == pytest.approx(100 * math.hypot(0.01, 0.005), rel=1e-3)
    assert fund == pytest.approx(2e-5 * complex(math.cos(-0.5), math.sin(-0.5)), rel=1e-3)
    pts = [{"f": f * k, "ap_deg": -2 * math.degrees(math.atan(k))} for k in (0.9, 1.0, 1.1)]
    assert xc.f0_from_phase(pts) == pytest.approx(f, rel=2e-3)


def test_every_row_at_tt_names_its_cross_check_and_agrees(gate_check):
    rows = _rows_at(gate_check["rows"])
    assert {spec.split_key(r["corner"])[1] for r in rows} == {"design", "lock"}
    missing = [(r["parameter"], r["corner"]) for r in rows if not r["crosscheck"]]
    assert not missing, missing
    bad = [(r["parameter"], r["corner"], r["value"], r["agreement"]) for r in rows
           if r["xc"] != "agree"]
    assert not bad, bad


@pytest.mark.signoff
def test_post_layout_rows_at_tt_agree_with_their_cross_checks(signed_designs):
    for name in gate_designs():
        rows = _rows_at(signed_designs(name)["rows"])
        assert rows and all(r["crosscheck"] for r in rows), name
        bad = [(r["parameter"], r["value"], r["agreement"]) for r in rows if r["xc"] != "agree"]
        assert not bad, (name, bad)


# ------------------------------------------------------------------ planted errors

@pytest.fixture(scope="module")
def edge_errors(gate_check, tmp_path_factory):
    """(results key, mode) -> each edge row's second measurement read where the edge is not:
    at twice its frequency, and the LP edge's at the HP edge's frequency and back. Measured
    in transient decks of this test's own (crosscheck.tran_points on the schematic at tt, at
    the design's bias and at the lock bias), apart from the check's. With them, the edges at
    their own frequencies in the same decks: they must read what the check's cross-check read
    there, so that these decks measure what the check's do."""
    d = design.load(gate_check["dir"] / "design.yaml")
    tmp = tmp_path_factory.mktemp("edge_errors")
    jobs = {}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        for key in (XC, f"{XC}@lock"):
            f = gate_check["figures"][key]
            for mode in check.PLAN:
                m = mode.lower()
                figs = {k[len(m) + 1:]: v for k, v in f.items() if k.startswith(f"{m}_")}
                md = check.mode_design(d.with_(ib_ua=f["ib_ua"]) if "ib_ua" in f else d, mode)
                flp, fhp = xc.edges(figs)
                jobs[(key, m)] = (f, figs, ex.submit(
                    xc.tran_points, md, kit.corner(XC), tmp / f"{key}_{m}",
                    [flp, fhp, 2 * flp, 2 * fhp], figs["f0"]))
    out = {}
    for (key, m), (f, figs, fut) in jobs.items():
        lp, hp, lp2, hp2 = fut.result()
        own = {"f0_lp_tracking": lp["lp_db"] - figs["lp_gain_db"],
               "f0_hp_tracking": hp["hp_db"] - figs["hp_gain_db"]}
        for base, v in own.items():
            assert v == pytest.approx(f[f"xc_{m}_{base}"], abs=1e-3), (key, m, base)
        out[(key, m)] = {"f0_lp_tracking x2": lp2["lp_db"] - figs["lp_gain_db"],
                         "f0_hp_tracking x2": hp2["hp_db"] - figs["hp_gain_db"],
                         "f0_lp_tracking swapped": hp["lp_db"] - figs["lp_gain_db"],
                         "f0_hp_tracking swapped": lp["hp_db"] - figs["hp_gain_db"]}
        assert all(math.isfinite(v) for v in out[(key, m)].values()), (key, m, out[(key, m)])
    return out


def _plants(name: str, first: float, second, figs: dict, key: str, mode: str, edges: dict):
    """(label, planted first, second) for each error the row's pair exists for."""
    pair = xc.pair_of(name)
    fig = spec.load()["parameters"][name]["figure"]
    base = fig.split("_", 1)[1] if mode else fig
    out = []
    if pair.kind == "edge":
        planted = edges[(key, mode)]
        out.append(("edge doubled", first, planted[f"{base} x2"]))
        if mode == "cm" and key == XC:     # the only section whose LP and HP edges sit apart
            out.append(("edges swapped", first, planted[f"{base} swapped"]))
        return out
    if name == "cp_mismatch":
        pulsed, dc = second
        return [("DC figure doubled", first, [pulsed, 2 * dc]),
                ("sign of the pulsed mismatch swapped", first, [-pulsed, dc]),
                ("min over the range reported for max", 0.0, second)]
    if name == "slave_master_mc":
        # one value of one sample another draw's (1 % off), the rest as re-run; and whole
        # samples swapped between the run and the re-runs
        one = [[list(x), list(y)] for x, y in second]
        one[1][1][2] *= 1.01
        return [("one value of one sample redrawn", first, one),
                ("another sample's draw", first, [[second[0][0], second[1][1]],
                                                   [second[1][0], second[0][1]]])]
    if pair.kind == "lock":
        # each term alone: the fine-step lock off, the VC settling time as it was; then the
        # settling time past its window on either side, the fine-step lock as it was
        fine, settle = second
        return [("fine-step lock doubled", first, [2 * fine, settle]),
                ("fine-step lock a slip later", first, [fine + 1.0, settle]),
                ("VC settled after the window", first, [fine, first + xc.VC_SETTLE_US + 0.1]),
                ("VC settled before the window", first, [fine, first - xc.VC_SETTLE_US - 0.1])]
    if pair.kind == "thd":
        # the figure and the drive each off by a factor 2 both ways; the drive's sign swapped,
        # in another unit (uA read as nA or mA, mV as uV or V); for the usable amplitude, the
        # largest amplitude tried reported for the crossing (the lower bound's fallback), or
        # the smallest where the largest is the figure
        value, re_, im_ = second
        out += [("doubled", 2 * first, second), ("halved", first / 2, second)]
        out += [(f"drive x{k:g}", first, [value, k * re_, k * im_])
                for k in (2, 0.5, -1, 1e3, 1e-3)]
        if base == "thd_amp":
            amps = [a for a, _ in figs[key][fig.replace("thd_amp", "thd_curve")]]
            out.append(("the other end of the amplitudes tried",
                        max(amps) if first < max(amps) else min(amps), second))
        return out
    unit = spec.load()["parameters"][name]["unit"]
    if "tracking" in base or base in ("slave_master_error",):
        out += [("f0 doubled", 100 * (2 * (1 + first / 100) - 1), second)]
        if base == "slave_master_error":
            out += [("sign swapped", -first, second)]
    elif unit == "deg":
        out += [("inverted", first + 180, second), ("sign swapped", -first, second)]
    elif base == "ap_flatness":
        out += [("doubled", 2 * first, second), ("min - max", -first, second)]
    elif base == "hp_gain_db":
        out += [("doubled", first + 20 * math.log10(2), second),
                ("min over the band for max", first + xc.EDGE_DB, second)]
    elif unit == "dB":
        out += [("doubled", first + 20 * math.log10(2), second)]
    elif base in ("f0_min", "f0_max"):
        other = figs[key][fig.replace("min", "max") if "min" in fig else fig.replace("max", "min")]
        out += [("doubled", 2 * first, second), ("the other end", other, second)]
    else:                                               # currents, THD, amplitudes
        out += [("doubled", 2 * first, second)]
    return out


def _check_plants(rows, figs, mode_of, edges) -> set[tuple[str, str]]:
    """Every row that has a cross-check: its figures agree as measured, and each planted
    error disagrees. Returns the (row, key) pairs planted into."""
    planted = set()
    for r in rows:
        if not r["crosscheck"]:
            continue
        key, name = r["corner"], r["parameter"]
        fig = spec.load()["parameters"][name]["figure"]
        f = figs[key]
        ok, _ = xc.agree(name, f[fig], f[f"xc_{fig}"])
        assert ok, (name, key)
        plants = _plants(name, f[fig], f[f"xc_{fig}"], figs, key, mode_of(fig), edges)
        assert plants, (name, key)
        for label, first, second in plants:
            assert not xc.agree(name, first, second)[0], (name, key, label)
        planted.add((name, key))
    return planted


def _mode_of(fig: str) -> str:
    head = fig.split("_", 1)[0]
    return head if head in ("cm", "tam", "tim", "vm") else ""


def test_planted_error_fails_each_cross_check(gate_check, edge_errors):
    """Into a copy of the gate's tt figures: each pair's error, each must disagree (the edge
    rows' errors measured in decks of their own, edge_errors)."""
    rows = _rows_at(gate_check["rows"])
    planted = _check_plants(rows, gate_check["figures"], _mode_of, edge_errors)
    assert planted and planted == {(r["parameter"], r["corner"]) for r in rows
                                   if r["crosscheck"]}
