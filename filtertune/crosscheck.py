"""Independent second measurements of the reported figures (issue 15), and their comparison.

Every spec row has a PAIR: the second measurement of its figure (another deck, another method)
and the tolerance it is held to, with the reason the tolerance still catches a factor of 2, a
swapped edge or sign, and a min reported for a max. `filter_second` and `pll_second` run the
second measurements of one corner; `compare` holds them against the first and returns, per
row, the cross-check's name, the agreement and whether it holds.

The filter's second measurements are transient: small sines at fixed frequencies, each fitted
over whole periods after settling (`fit`), against the AC benches' frequency-domain readings;
the OTA's gm from an AC bench of the EXCCTA alone against the operating point's. The THD rows
share nothing of the THD bench's drive (issue 45): THD from a transient deck of this module's
own, its sine written here from the spec table's amplitude and unit, read by an FFT over whole
periods; the usable amplitude from an FFT of the bench's waveforms against the drive their
fundamental implies over the AC bench's gain; and both rows hold the bench's fundamental at the
row's amplitude against that amplitude times the AC gain (a drive halved, doubled, in another
unit or of the other sign is off by 50 % or more).
"""
from __future__ import annotations

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import check, filter as flt, filter_bench as fb, ngspice, spec
from .design import FilterDesign
from .kit import Corner, write_dut


@dataclass(frozen=True)
class Pair:
    method: str      # the second measurement
    tol: float       # the largest |first - second| that agrees
    kind: str        # "abs": in the row's unit; "rel": a fraction of the second; "thd": a
    #                  fraction of the second's value, and the drive's |ratio - 1| (the larger)
    why: str         # why the tolerance catches a factor 2, a swapped sign or edge, min for max
    rel: float = 0.0  # "abs" pairs: plus this fraction of |second| (a figure that scales)


# Filter rows by their figure's name without the mode prefix; PLL and Monte Carlo rows by name.
FILTER_PAIRS = {
    "f0_tracking": Pair(
        "f0 from the transient phase of AP at 0.9, 1, 1.1 f0 over gm from an AC bench of the "
        "OTA alone", 1.0, "abs",
        "1 % of f0: the fitted phase is good to 0.3 deg, 0.5 %; a factor 2 in gm or f0 is 100 %"),
    "ap_phase_f0": Pair(
        "transient phase of AP against the input at the predicted f0", 1.0, "abs",
        "1 deg: the fit's resolution; an inverted all-pass is 180 deg off"),
    "ap_flatness": Pair(
        "max - min of the transient AP amplitudes at 0.1, 1, 3, 10 f0", 0.1, "abs",
        "0.1 dB + 10 %: four points under-read the AC's continuous max - min by up to 0.05 dB "
        "here (0.4 .. 1.1 dB figures); the figure doubled is 0.29 dB off at the smallest (TAM, "
        "tt@lock), min for max turns the sign", rel=0.1),
    "lp_gain_db": Pair(
        "transient LP amplitude at 0.1 f0, the first-order roll-off there (0.04 dB) added back",
        0.2, "abs", "0.2 dB: 2 % of gain; a factor 2 is 6 dB"),
    "hp_gain_db": Pair(
        "largest transient HP amplitude at 1, 1.1, 3 and 10 f0 and at the AC's peak frequency",
        0.2, "abs", "0.2 dB: 2 % of gain; a factor 2 is 6 dB, the band's minimum for its "
                    "maximum 3 dB (the peak's own frequency is one of the points: without it "
                    "TIM's peak at 5 f0 read 0.27 dB low)"),
    "f0_lp_tracking": Pair(
        "transient LP amplitude at the LP -3 dB frequency, against the AC's DC gain",
        0.1, "edge", "LP at its edge must read 3 dB under the AC's passband +-0.1 dB (2.3 % "
                     "of frequency at that slope); the edge doubled reads -7 dB"),
    "f0_hp_tracking": Pair(
        "transient HP amplitude at the HP -3 dB frequency, against the AC's passband", 0.1,
        "edge", "as the LP edge"),
    "idd_filter": Pair("VDD current averaged over whole periods of the transient at f0",
                       0.005, "rel", "0.5 %: the small signal moves it less; a factor 2 is 50 %"),
    "thd": Pair(
        "FFT over whole periods of a transient deck of its own, its sine written from the spec "
        "table's amplitude at the AC bench's f0; and the THD bench's fundamental at that "
        "amplitude against the amplitude times the AC bench's gain there (the drive)", 0.1,
        "thd", "10 % of THD and of the drive, the larger: at tt the two decks' THD agree to "
               "0.04 % and the drive to 0.4 % (CM 0.1 %; after layout all within 0.7 %); a "
               "drive halved or doubled moves THD by 42 % or more (CM x0.39 / x3.2, VM x0.48 "
               "/ x1.7) and the drive by 50 %, another unit by 99.9 %, the drive's sign "
               "swapped is 200 % off"),
    "thd_amp": Pair(
        "the THD crossing over the FFT of the THD bench's waveforms against the drive each "
        "waveform's fundamental implies over the AC bench's gain; and the drive at the THD "
        "row's amplitude (as thd)", 0.05, "thd",
        "5 %: at tt the crossing on the implied drive is within 0.8 % of the labels' (the "
        "implied drive 0.1 % under the stated one up to 80 uA, 0.9 % at 200 mV); a drive "
        "halved or doubled is a factor 2 in both terms, the largest amplitude tried reported "
        "for the crossing 50 % (VM) or 70 % (CM) off"),
    "ap2_phase_f0": Pair("transient phase of the cascade at the predicted f0", 2.0, "abs",
                         "2 deg: two fitted sections; an inverted section is 180 deg off"),
    "f0_min": Pair("AP f0 from the transient phase at the range's lowest bias", 0.01, "rel",
                   "1 %: as f0_tracking; the wrong end of the range is x4 .. x40 off"),
    "f0_max": Pair("AP f0 from the transient phase at the range's highest bias", 0.01, "rel",
                   "1 %: as f0_min"),
    "f0_tracking_worst": Pair(
        "the sweep's worst point: AP f0 from the transient phase at 0.9, 1, 1.1 f0 over gm "
        "from the OTA bench at that bias (after layout: the schematic's gm)", 2.0, "abs",
        "2 % of f0: at the range's ends the OTA's output mirrors part from their ratio (the "
        "bench's gm is gamma' gm to the output, the operating point's the pair's: 1.1 % apart "
        "at 400 uA, tt); a factor 2 is 50 %, max |tracking| for min a smaller figure"),
}
PLL_PAIRS = {
    "slave_master_error": Pair(
        "slave f0 from the transient phase of its AP at the locked control voltage", 0.3,
        "abs", "0.3 % of f0: the fit's resolution; a swapped sign is the error twice"),
    "lock_time": Pair("the same transient at twice the steps per reference period; and the "
                      "time VC settles within 5 mV of its final value (1 % of f0 at the "
                      "VCO's gain), within 2 us", 0.25, "lock",
                      "0.25 us: two reference periods; a slip of the coarse step shows as "
                      "microseconds; a factor 2 of a 6 .. 11 us lock is 3 us or more"),
    "cp_mismatch": Pair(
        "UP and DN currents in a transient, each pulsed alone 20 ns every reference period "
        "into OUT held at the locked control voltage, against the DC mismatch there; the row's "
        "worst over the range at least that", 0.1, "abs",
        "0.1 % of Icp: the currents read mid-pulse, past the switching, agree with the DC "
        "sweep to 0.04 % at tt (the charge of the whole cycle adds the switches' injection, "
        "2.2 % there: the loop's static phase offset, not this row); the 0.3 % there doubled "
        "is 0.3 % off, its sign swapped 0.6 %"),
    "idd_pll": Pair("a transient of the PLL with VC held at the locked value by a source "
                    "(loop_bench.idd_open), 2 us from the supply ramp", 0.02, "rel",
                    "2 %: the ring and the reference at the same frequency, the phases "
                    "apart; a factor 2 is 50 %"),
    "slave_master_mc": Pair(
        "three samples re-run one by one in decks of their own with the same seeds", 1e-4,
        "rel", "the same draws give the same f0 to 1e-4; another sample is 1 % off"),
}
# Each sine settles for 3 periods and 5 time constants of the section (1/(2 pi f0): above f0
# the start-up transient outlasts 3 periods), then its last 2 periods are fitted.
SETTLE_PERIODS, SETTLE_TAU, FIT_PERIODS = 3, 5, 2
STEPS = 100                            # steps per period


def fit(t: np.ndarray, y: np.ndarray, f: float, periods: int = FIT_PERIODS
        ) -> tuple[float, float, float]:
    """(amplitude, phase in deg against sin(2 pi f t), mean) of y over its last whole
    periods, least squares on a uniform resampling (ngspice's steps are not uniform)."""
    t1 = t[-1]
    t0 = t1 - periods / f
    tu = np.linspace(t0, t1, periods * STEPS, endpoint=False)
    yu = np.interp(tu, t, y)
    w = 2 * math.pi * f * tu
    a = np.column_stack([np.sin(w), np.cos(w), np.ones_like(w)])
    (s, c, m), *_ = np.linalg.lstsq(a, yu, rcond=None)
    return math.hypot(s, c), math.degrees(math.atan2(c, s)), m


def tstop(f: float, f0: float) -> float:
    return max(SETTLE_PERIODS / f, SETTLE_TAU / (2 * math.pi * f0)) + FIT_PERIODS / f


# ------------------------------------------------------------------ the decks' own wiring
# The second measurements' decks are wired here, apart from filter_bench's (issue 53: a bench
# header that fed IB from a source of its own read the supply current 6.7 % low, and the
# cross-check, written on the same header, agreed): the corner's includes, the supplies, VCM,
# the bias current drawn from VDD (the spec row idd_filter's "IB included"), the input source,
# the output holds and the instance lines. The two share the netlist, the corner and the
# control voltages' values (filter_bench.controls: the active resistor's, held by the gain
# rows against H0).

def wiring(d: FilterDesign, c: Corner, title: str, seconds: tuple = (),
           dut_file: str = "dut.spice") -> list[str]:
    """A cross-check deck's head: d's bias into IB, each design of `seconds` (a cascade's
    second section) its own into IB2, IB3, ..., every bias current drawn from VDD."""
    ctl: dict[str, float] = {}
    for x in (d, *seconds):
        ctl.update(fb.controls(x, c))
    bias = [("IB", d.ib_ua)] + [(f"IB{k}", x.ib_ua) for k, x in enumerate(seconds, 2)]
    return [f"* cross-check, {title}: {d.name} at corner {c.name}", ".include corner.lib",
            f".include {dut_file}", f".temp {c.temp:g}", f"VDD VDD 0 {c.vdd:g}",
            f"VCM VCM 0 {c.vdd / 2:g}",
            *(f"I{n}FROMVDD VDD {n} DC {ib:g}u" for n, ib in bias),
            *(f"V{n} {n} 0 {v:g}" for n, v in ctl.items())]


def source(d: FilterDesign, c: Corner, amp: float = 0.0, f: float = 1e6) -> tuple[str, str]:
    """(the input source's line, its name for `alter`): a sine of amp (A into IN, or V about
    VCM at Y in TAM and VM) at f."""
    if d.mode in fb.V_IN:
        vcm = c.vdd / 2
        return f"VIN IN 0 DC {vcm:g} SIN({vcm:g} {amp:.9g} {f:.9g})", "vin"
    return f"IIN 0 IN DC 0 SIN(0 {amp:.9g} {f:.9g})", "iin"


def outputs(d: FilterDesign, c: Corner, sfx: str = "") -> tuple[list[str], dict[str, str]]:
    """The outputs' holds and what each output reads: a current output (CM, TAM) held at VCM
    by a source, read as the current into the pin (minus the source's); a voltage output (TIM,
    VM) read against ground across the section's own R2."""
    outs = ("HP", "LP", "AP")
    if d.mode in fb.V_OUT:
        return [], {o.lower(): f"v({o}{sfx})" for o in outs}
    return ([f"VHOLD{o}{sfx} {o}{sfx} 0 {c.vdd / 2:g}" for o in outs],
            {o.lower(): f"-i(vhold{o.lower()}{sfx})" for o in outs})


def instance(d: FilterDesign, name: str, nodes: dict[str, str]) -> str:
    """The section's instance line, its pins in the .subckt line's order (filter.pins), each
    on the node `nodes` gives or the pin's own name; VSS on ground."""
    nodes = {"VSS": "0", **nodes}
    return f"X{name} " + " ".join(nodes.get(p, p) for p in flt.pins(d)) + f" {d.name}"


def _tran_deck(d: FilterDesign, c: Corner, freqs: list[float], amp: float, f0: float) -> str:
    """One transient per frequency: a sine of amp (A or V) at the input; every output and
    -i(VDD) kept per frequency (tr_<k>.txt)."""
    holds, q = outputs(d, c)
    line, src = source(d, c)
    dc = c.vdd / 2 if d.mode in fb.V_IN else 0.0
    lines = wiring(d, c, f"{d.mode} transient second measurements") + [
        line, *holds, instance(d, "F", {}), ".control"]
    for k, f in enumerate(freqs):
        lines += [f"alter @{src}[sin] = [ {dc:g} {amp:g} {f:.6g} ]",
                  f"tran {1 / (f * STEPS):.6g} {tstop(f, f0):.6g}",
                  *(f"let {o}w = {q[o]}" for o in ("lp", "hp", "ap")), "let iddw = -i(vdd)",
                  f"wrdata tr_{k}.txt lpw hpw apw iddw", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def tran_points(d: FilterDesign, c: Corner, run_dir: Path, freqs: list[float], f0: float,
                dut: str | None = None) -> list[dict]:
    """Per frequency: LP, HP, AP gain (|out/in|, against the mode's H0) in dB, AP phase (deg,
    less the mode's DC phase, within (-270, 90]) and the mean supply current. f0: the
    section's, for the settling time."""
    run_dir = Path(run_dir)
    write_dut(run_dir, dut or flt.netlist(d), c)
    amp = 5e-3 if d.mode in fb.V_IN else 1e-6        # small signal: 5 mV, 1 uA
    deck = run_dir / "tran.cir"
    deck.write_text(_tran_deck(d, c, freqs, amp, f0))
    ngspice.run(deck)
    h0 = abs(fb.h0(d))
    out = []
    for k, f in enumerate(freqs):
        a = np.loadtxt(run_dir / f"tr_{k}.txt")
        t = a[:, 0]
        r = {"f": f}
        for j, o in enumerate(("lp", "hp", "ap")):
            g, ph, _ = fit(t, a[:, 1 + 2 * j], f)
            r[f"{o}_db"] = 20 * math.log10(g / amp / h0)
            if o == "ap":
                p = ph - fb.DC_PHASE[d.mode]
                r["ap_deg"] = (p + 270) % 360 - 270
        sel = t >= t[-1] - FIT_PERIODS / f
        r["idd"] = float(np.trapezoid(a[sel, 7], t[sel]) / (t[sel][-1] - t[sel][0]))
        out.append(r)
    return out


def edges(figs: dict) -> tuple[float, float]:
    """The LP and HP -3 dB frequencies the AC bench reported (figs: filter_bench.measure's),
    from the predicted f0 and the two edge tracking figures: where the transient reads each
    edge's second measurement."""
    fp = figs["f0_pred"]
    return fp * (1 + figs["f0_lp_tracking"] / 100), fp * (1 + figs["f0_hp_tracking"] / 100)


def f0_from_phase(pts: list[dict], target: float = -90.0) -> float:
    """The frequency where the fitted AP phase crosses target (log-linear between points)."""
    for a, b in zip(pts, pts[1:]):
        if (a["ap_deg"] - target) * (b["ap_deg"] - target) <= 0:
            x = (target - a["ap_deg"]) / (b["ap_deg"] - a["ap_deg"])
            return math.exp(math.log(a["f"]) + x * (math.log(b["f"]) - math.log(a["f"])))
    return float("nan")


def ota_gm(d: FilterDesign, c: Corner, run_dir: Path, vz: float) -> float:
    """gm of the OTA from an AC bench of the EXCCTA alone: its X terminals held at VCM, its
    OTA input ZPP at vz (the filter's operating point) plus the AC source, the current out
    of O+ into a source at VCM, at 10 kHz."""
    vcm = c.vdd / 2
    run_dir = Path(run_dir)
    write_dut(run_dir, flt.netlist(d), c)
    holds = [f"V{n} {n} 0 {vcm:g}" for n in ("XP", "XN", "ZPM", "ZPMA", "ZNP", "ZNM", "OP", "OM")]
    lines = [*wiring(d, c, "OTA gm bench"), *holds,
             f"VZPP ZPP 0 DC {vz:.6g} AC 1",
             f"X1 VCM XP XN ZPP ZPM ZPMA ZNP ZNM OP OM VCM IB VDD 0 {d.name}_exccta",
             ".control", "ac lin 1 10k 10k", "let gmac = mag(i(vop))", "print gmac",
             ".endc", ".end", ""]
    deck = run_dir / "ota.cir"
    deck.write_text("\n".join(lines))
    return ngspice.run(deck)["gmac"]


# The THD rows' own transient (thd_tran): THD_SETTLE periods to settle (after one, the
# start-up still moved THD at 10 uA by 4 %; after two, by less than 1e-4 of itself), then
# THD_FFT_PERIODS whole periods read by the FFT, THD_STEPS_XC fixed steps a period (256, 512
# and 40 periods at 256 agree to 5e-4 of THD at tt, CM and VM). The bench: 200 steps, fourier
# over its third period.
THD_SETTLE, THD_FFT_PERIODS, THD_STEPS_XC = 3, 4, 256
HARMONICS = 10                         # harmonics 2 .. 10, as ngspice's fourier of the bench
# SI factor of an amplitude's unit prefix (the spec table's THD conditions and rows)
_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def thd_rows(mode: str) -> tuple[str, str]:
    """The spec rows (THD at the stated amplitude, usable amplitude) of a mode: those whose
    figure is <mode>_thd and <mode>_thd_amp. KeyError when the mode has none."""
    sheet = spec.load()["parameters"]
    want = (f"{mode.lower()}_thd", f"{mode.lower()}_thd_amp")
    rows = tuple(next((n for n, p in sheet.items() if p["figure"] == w), None) for w in want)
    if None in rows:
        raise KeyError(f"no THD rows of mode {mode} in the spec table")
    return rows


def si(unit: str, mode: str, where: str) -> float:
    """The SI factor of an amplitude's unit, which must be the input's quantity: a current
    (A) for a current-input mode, a voltage (V) for TAM and VM (ValueError naming where)."""
    base = "V" if mode in fb.V_IN else "A"
    if not unit or unit[-1] != base or unit[:-1] not in _PREFIX:
        raise ValueError(f"{where}: amplitude unit {unit!r} is not a {base} unit, as the "
                         f"{mode} input is")
    return _PREFIX[unit[:-1]]


def row_amplitude(mode: str) -> tuple[float, float]:
    """(the THD row's input amplitude in SI, its value in the table's unit), read from the
    spec table's conditions (amplitude, amplitude_unit): the peak of the sine."""
    row = thd_rows(mode)[0]
    cond = spec.load()["parameters"][row]["conditions"]
    a = float(cond["amplitude"])
    return a * si(str(cond.get("amplitude_unit", "")), mode, f"spec row {row}"), a


def thd_tran(d: FilterDesign, c: Corner, run_dir: Path, amp: float, f: float,
             dut: str | None = None) -> tuple[float, complex]:
    """THD (%) and the fundamental (complex, against sin(2 pi f t)) of the AP output for a
    sine of amp (A or V, peak) at f, from a deck written here apart from the THD bench: its
    own source line, a fixed step (THD_STEPS_XC a period), THD_SETTLE periods to settle, an
    FFT over the THD_FFT_PERIODS whole periods after them, harmonics 2 .. HARMONICS."""
    run_dir = _setup(Path(run_dir), c, dut or flt.netlist(d))
    holds, q = outputs(d, c)
    h = 1 / (f * THD_STEPS_XC)
    n = THD_SETTLE + THD_FFT_PERIODS
    lines = wiring(d, c, f"{d.mode} THD, the cross-check's own sine") + [
        source(d, c, amp, f)[0], *holds, instance(d, "F", {}), ".control",
        f"option reltol={fb.RELTOL_THD:g}",
        f"tran {h:.9g} {n / f:.9g} 0 {h:.9g}", f"let apw = {q['ap']}", "wrdata xthd.txt apw",
        ".endc", ".end", ""]
    deck = run_dir / "xthd.cir"
    deck.write_text("\n".join(lines))
    ngspice.run(deck)
    return spectrum_thd(run_dir / "xthd.txt", f, THD_FFT_PERIODS, THD_STEPS_XC)


def spectrum_thd(path: Path, f: float, periods: int, steps: int,
                 harmonics: int = HARMONICS) -> tuple[float, complex]:
    """THD (%) and the fundamental phasor (peak, phase against sin(2 pi f t)) of a waveform
    file (time, value) over its last `periods` whole periods resampled at `steps` a period.
    A file too short for them, or not finite, fails (SimError)."""
    a = np.loadtxt(path, ndmin=2)
    if a.shape[0] < 2 or a.shape[1] < 2 or not np.all(np.isfinite(a[:, :2])):
        raise ngspice.SimError(f"{path}: no finite waveform")
    t, y = a[:, 0], a[:, 1]
    t0 = t[-1] - periods / f
    if t0 < t[0] - 1e-6 / f:
        raise ngspice.SimError(f"{path}: {(t[-1] - t[0]) * f:.3g} periods, not {periods}")
    tu = t0 + np.arange(periods * steps) / (f * steps)
    x = np.fft.rfft(np.interp(tu, t, y))
    fund = x[periods]
    harm = math.sqrt(sum(abs(x[periods * k]) ** 2 for k in range(2, harmonics + 1)))
    # x[p] = (N/2) (b - j a) for y = a sin(w t') + b cos(w t') = Im((a + j b) e^(j w t')),
    # t' = t - t0: the phasor a + j b = 2 j x[p] / N, against sin(w t) turned by -w t0
    ph = 2j * fund / len(tu) * np.exp(-2j * math.pi * f * t0)
    return float(100 * harm / abs(fund)), complex(ph)


def ac_gain(bench_dir: Path, figs: dict, ib_ua: float, f: float, mode: str) -> complex:
    """The AP response at f from the AC bench's Bode file of that bias point (magnitude in dB
    and phase less the mode's DC phase, interpolated in log f), as a phasor of the bench's
    quantity against its input: the gain a sine of the input sees there."""
    k = [p["ib_ua"] for p in figs["sweep"]].index(ib_ua)
    b = np.loadtxt(Path(bench_dir) / f"bode_{k}.txt")
    lf = np.log(b[:, 0])
    if not b[0, 0] < f < b[-1, 0]:
        raise ngspice.SimError(f"{bench_dir}: {f:.4g} Hz outside the AC bench's sweep")
    db = np.interp(math.log(f), lf, b[:, 5])
    deg = np.interp(math.log(f), lf, b[:, 7]) + fb.DC_PHASE[mode]
    return 10 ** (db / 20) * complex(math.cos(math.radians(deg)), math.sin(math.radians(deg)))


def thd_readings(d: FilterDesign, bench_dir: Path, figs: dict, own: float) -> dict:
    """The THD rows' second measurements (figs: filter_bench.measure's, its decks in
    bench_dir; own: thd_tran's THD at the row's amplitude), each [value, drive]:
    thd: [own, the drive]; thd_amp: [the THD_LIMIT crossing over (the amplitude each bench
    waveform's fundamental implies over the AC gain, in the row's unit; its THD by FFT), the
    drive]. The drive: the bench's fundamental at the THD row's amplitude (the waveform the
    bench labels with it) over that amplitude, read from the spec table, times the AC gain;
    1 when the bench drives what the row states (crosscheck.agree reads |drive - 1|)."""
    amp_row = thd_rows(d.mode)[1]
    amp_si, amp = row_amplitude(d.mode)
    fm = figs["thd_f0"]
    h = ac_gain(bench_dir, figs, d.ib_ua, fm, d.mode)
    waves = [spectrum_thd(Path(bench_dir) / f"thd_{k}.txt", fm, 1, fb.THD_STEPS)
             for k in range(len(figs["thd_curve"]))]
    labels = [a for a, _ in figs["thd_curve"]]
    if amp not in labels:
        raise ngspice.SimError(f"{bench_dir}: no THD waveform at the row's {amp:g}")
    drive = waves[labels.index(amp)][1] / (amp_si * h)
    unit = si(spec.load()["parameters"][amp_row]["unit"], d.mode, f"spec row {amp_row}")
    implied = [(abs(w[1]) / abs(h) / unit, w[0]) for w in waves]
    return {"thd": [own, drive.real, drive.imag],
            "thd_amp": [float(fb.amp_at_thd(sorted(implied))), drive.real, drive.imag]}


def thd_second(d: FilterDesign, c: Corner, bench_dir: Path, run_dir: Path, figs: dict,
               dut: str | None = None) -> dict:
    """The THD rows' second measurements of one mode's benches (thd_readings), thd_tran run at
    the spec row's amplitude and the AC bench's f0 in run_dir/thd."""
    own, _ = thd_tran(d, c, Path(run_dir) / "thd", row_amplitude(d.mode)[0], figs["f0"], dut)
    return thd_readings(d, bench_dir, figs, own)


def hp_peak(bench_dir: Path, figs: dict, ib_ua: float) -> float:
    """The frequency of HP's largest AC gain from f0 to 10 f0 at ib_ua (the AC bench's Bode
    file of that bias point; columns f, LP, f, HP, ... in dB): where the transient must look
    for the peak the row reads, which a fixed grid of points can miss."""
    k = [p["ib_ua"] for p in figs["sweep"]].index(ib_ua)
    b = np.loadtxt(Path(bench_dir) / f"bode_{k}.txt")
    f, hp = b[:, 0], b[:, 3]
    band = (f >= figs["f0"]) & (f <= 10 * figs["f0"])
    return float(f[band][np.argmax(hp[band])])


def _gm_at(d: FilterDesign, c: Corner, run_dir: Path, pt: dict) -> float:
    """The OTA bench's gm at a sweep point, times the point's own gm_eff/gm_raw (R1 modes)."""
    return ota_gm(d.with_(ib_ua=pt["ib_ua"]), c, run_dir, pt["vcz"]) * pt["gm"] / pt["gmraw"]


def filter_second(d: FilterDesign, c: Corner, bench_dir: Path, run_dir: Path, figs: dict,
                  dut: str | None = None, dut_tran: str | None = None) -> dict:
    """The second measurement of every filter figure of one mode's benches (figs: what
    filter_bench.measure returned for d at c, its decks in bench_dir), under the figure's name
    without the mode prefix. dut: an extracted netlist (post-layout: no OTA bench, whose
    device names are the schematic's; gm then is the schematic's, as the first); dut_tran:
    the THD and cascade benches' netlist where the first measurement had one of its own.
    Each deck runs in a folder of its own, side by side: the sign-off otherwise waits on them
    alone."""
    run_dir = Path(run_dir)
    f0, fp = figs["f0"], figs["f0_pred"]
    flp, fhp = edges(figs)
    freqs = [0.1 * f0, 0.9 * f0, f0, 1.1 * f0, 3 * f0, 10 * f0, fp, flp, fhp,
             hp_peak(bench_dir, figs, d.ib_ua)]
    nom = next(x for x in figs["sweep"] if x["ib_ua"] == d.ib_ua)
    sweep = "f0_min" in figs                              # the tuning sweep (CM)
    worst = max(figs["sweep"], key=lambda x: abs(x["track"]))
    ends = {k: ib for k, ib in (("f0_min", figs.get("ib_valid_min")),
                                ("f0_max", figs.get("ib_valid_max"))) if sweep and ib == ib}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        # the main points in three decks of three or four: the post-layout decks take 6 .. 12 s
        # a point
        main = [ex.submit(tran_points, d, c, run_dir / f"tran_{k}", freqs[k::3], f0, dut)
                for k in range(3)]
        gm_nom = None if dut else ex.submit(_gm_at, d, c, run_dir / "ota", nom)
        gm_worst = None if dut or not sweep else \
            ex.submit(_gm_at, d, c, run_dir / "ota_worst", worst)
        f0_worst = ex.submit(_f0_at, d.with_(ib_ua=worst["ib_ua"]), c, run_dir / "f0_worst",
                             figs, dut) if sweep else None
        end_f = {k: ex.submit(_f0_at, d.with_(ib_ua=ib), c, run_dir / k, figs, dut)
                 for k, ib in ends.items()}
        own = ex.submit(thd_tran, d, c, run_dir / "thd", row_amplitude(d.mode)[0],
                        figs["f0"], dut_tran or dut) if "thd_curve" in figs else None
        ap2 = ex.submit(_ap2_phase, d, c, run_dir / "ap2", fp, figs, dut_tran or dut) \
            if "ap2_phase_f0" in figs else None
        pts = [None] * len(freqs)
        for k, m in enumerate(main):
            pts[k::3] = m.result()
        p = dict(zip(("f01", "f09", "f0", "f11", "f3", "f10", "fp", "flp", "fhp", "fpk"), pts))
        gm2 = nom["gm"] if dut else gm_nom.result()
        roll = 10 * math.log10(1.01)              # a first-order LP at 0.1 f0
        f0_t = f0_from_phase([p["f09"], p["f0"], p["f11"]])
        out = {"f0_tracking": 100 * (f0_t / (gm2 / (2 * math.pi * nom["c"])) - 1),
               "ap_phase_f0": p["fp"]["ap_deg"],
               "ap_flatness": max(p[k]["ap_db"] for k in ("f01", "f0", "f3", "f10"))
               - min(p[k]["ap_db"] for k in ("f01", "f0", "f3", "f10")),
               "lp_gain_db": p["f01"]["lp_db"] + roll,
               "hp_gain_db": max(p[k]["hp_db"] for k in ("f0", "f11", "f3", "f10", "fpk")),
               # each edge against the first measurement's own passband gain (its rows check it)
               "f0_lp_tracking": p["flp"]["lp_db"] - figs["lp_gain_db"],
               "f0_hp_tracking": p["fhp"]["hp_db"] - figs["hp_gain_db"],
               "idd_filter": p["f0"]["idd"]}
        out.update({k: f.result() for k, f in end_f.items()})
        if sweep:
            gmw = worst["gm"] if dut else gm_worst.result()
            out["f0_tracking_worst"] = 100 * (f0_worst.result()
                                              / (gmw / (2 * math.pi * worst["c"])) - 1)
        if own:
            out.update(thd_readings(d, bench_dir, figs, own.result()[0]))
        if ap2:
            out["ap2_phase_f0"] = ap2.result()
    return out


def _f0_at(d: FilterDesign, c: Corner, run_dir: Path, figs: dict, dut: str | None) -> float:
    """AP f0 from the transient phase at 0.9, 1 and 1.1 of the AC's f0 at d's bias (a point of
    the sweep)."""
    f = next(x for x in figs["sweep"] if x["ib_ua"] == d.ib_ua)["f0ap"]
    return f0_from_phase(tran_points(d, c, run_dir, [0.9 * f, f, 1.1 * f], f, dut))


def _setup(run_dir: Path, c: Corner, dut: str) -> Path:
    write_dut(run_dir, dut, c)
    return Path(run_dir)


def _ap2_phase(d: FilterDesign, c: Corner, run_dir: Path, fp: float, figs: dict,
               dut: str | None) -> float:
    """The cascade's transient phase at the predicted f0, less its DC phase (deg)."""
    second = check.bench_plan(d, d.mode)["ap2"]
    second = d if second is True else second
    nets = (dut or flt.netlist(d)) + ("" if second is d else flt.netlist(second))
    run_dir = _setup(run_dir, c, nets)
    amp = 5e-3 if d.mode in fb.V_IN else 1e-6
    # the first section's AP current into the second's IN (paper Fig. 19), its other outputs
    # and the second's held; the second section's own bias current from VDD into IB2
    holds1, _ = outputs(d, c, "1")
    holds2, q2 = outputs(second, c, "2")
    lines = wiring(d, c, "cascaded second-order AP", (second,)) + [
        source(d, c, amp, fp)[0], *(h for h in holds1 if not h.startswith("VHOLDAP1 ")),
        instance(d, "F1", {"HP": "HP1", "LP": "LP1", "AP": "MID"}),
        instance(second, "F2", {"IN": "MID", "HP": "HP2", "LP": "LP2", "AP": "AP2", "IB": "IB2"}),
        *holds2, ".control", f"tran {1 / (fp * STEPS):.6g} {tstop(fp, figs['f0']):.6g}",
        # minus the current into AP2: the first section's AP current enters the second
        # section's IN as its input, so the cascade's DC phase is the first section's
        f"let apw = -({q2['ap']})", "wrdata ap2.txt apw", ".endc", ".end", ""]
    deck = run_dir / "ap2.cir"
    deck.write_text("\n".join(lines))
    ngspice.run(deck)
    a = np.loadtxt(run_dir / "ap2.txt")
    _, ph, _ = fit(a[:, 0], a[:, 1], fp)
    return (ph - fb.DC_PHASE[d.mode] + 360) % 360 - 360       # within (-360, 0]


# ------------------------------------------------------------------ the loop and the MC
EDGE_DB = -10 * math.log10(2)          # a -3 dB edge
VC_SETTLE_US = 2.0                     # lock time against VC's settling: 16 reference periods


def lock_fine(corner: str, run_dir: Path) -> float:
    """The lock time (us) of the same cold-start transient at twice the steps per reference
    period: a slip or a lock that is the step's shows as a different time. It needs nothing of
    the first run, so the check starts it first (the longest run of all); lock_time's second
    measurement is [this, the first run's VC settling time]."""
    from .pll import loop_bench
    from .pll.design import PLLDesign
    return loop_bench.lock(PLLDesign(), corner, Path(run_dir),
                           steps=2 * loop_bench.STEPS_PER_PERIOD)["lock_time_us"]


def pll_second(corner: str, run_dir: Path, figs: dict) -> dict:
    """The second measurement of the other PLL rows at one corner (figs: loop_bench.measure's),
    each in a deck of its own, run side by side."""
    from .pll import benches, loop_bench
    from .pll.design import PLLDesign
    pd, run_dir = PLLDesign(), Path(run_dir)
    vc = figs["vc_locked"]
    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as ex:
        fs = ex.submit(loop_bench.slave_tran, pd, vc, corner, run_dir / "slave", figs["f0_slave"])
        pulsed = ex.submit(benches.charge_pump_pulsed, run_dir / "cp_pulsed", corner, vc)
        dc = ex.submit(benches.charge_pump, run_dir / "cp_dc", corner, short=True)
        idd = ex.submit(loop_bench.idd_open, pd, corner, run_dir / "idd", vc)
        curve = dc.result()["curve"]
        return {"slave_master_error": 100 * (fs.result() * pd.divider / pd.f_ref_hz - 1),
                "cp_mismatch": [pulsed.result()["mismatch_pct"],
                                float(np.interp(vc, curve["v"], curve["mismatch_pct"]))],
                "idd_pll": idd.result()}


def mc_second(pd, c: Corner, run_dir: Path, mc: dict, samples=(0, 1, 2)) -> dict:
    """The Monte Carlo's first samples re-run one by one (mc.rerun) beside its own."""
    from . import mc as mc_
    again = mc_.rerun(pd, c, run_dir, mc["mc_vc"], mc["mc_seed"], samples)
    return {"slave_master_mc": [[mc["mc_samples"][k], again[i]] for i, k in enumerate(samples)]}


# ------------------------------------------------------------------ comparison
def pair_of(name: str) -> Pair | None:
    """The cross-check of a spec row, by its figure."""
    p = spec.load()["parameters"][name]
    if name in PLL_PAIRS:
        return PLL_PAIRS[name]
    fig = p["figure"]
    base = fig.split("_", 1)[1] if fig.split("_", 1)[0] in ("cm", "tam", "tim", "vm") else fig
    return FILTER_PAIRS.get(base)


def agree(name: str, first: float | None, second) -> tuple[bool, float]:
    """Whether the second measurement agrees with the first (both in the figure's units) and
    the measured disagreement in the pair's units (abs: the row's unit; rel: a fraction; thd:
    the larger of the value's fraction and the drive's |ratio - 1|)."""
    pair = pair_of(name)
    if first is None or second is None or first != first:
        return False, float("nan")
    if pair.kind == "edge":                            # dB off -3 at the row's edge
        dev = abs(second - EDGE_DB)
        return dev <= pair.tol, dev
    if pair.kind == "lock":
        fine, settle = second
        dev = abs(first - fine)
        return dev <= pair.tol and abs(first - settle) <= VC_SETTLE_US, dev
    if name == "cp_mismatch":
        pulsed, dc = second
        dev = abs(pulsed - dc)
        return dev <= pair.tol and first >= abs(dc) - 1e-9, dev
    if name == "slave_master_mc":
        dev = max(abs(a / b - 1) for x, y in second for a, b in zip(x, y))
        return dev <= pair.tol, dev
    if pair.kind == "thd":                             # [value, drive (re, im)]
        value, re_, im_ = second
        if not all(map(math.isfinite, (first, value, re_, im_))) or value == 0:
            return False, float("nan")
        dev = float(max(abs(first / value - 1), abs(complex(re_, im_) - 1)))
        return dev <= pair.tol, dev
    if second != second:
        return False, float("nan")
    if pair.kind == "abs":
        dev = abs(first - second)
        return dev <= pair.tol + pair.rel * abs(second), dev
    dev = abs(first / second - 1)
    return dev <= pair.tol, dev


def attach(rows: list, figs: dict) -> list:
    """The rows with their cross-check where its second measurement ran (figs[key]["xc_<figure>"]):
    the method, the agreement and whether it holds."""
    from dataclasses import replace
    sheet = spec.load()["parameters"]
    out = []
    for r in rows:
        f = figs.get(r.corner) or {}
        fig = sheet[r.parameter]["figure"]
        pair = pair_of(r.parameter)
        if pair is None or f"xc_{fig}" not in f:
            out.append(r)
            continue
        ok, dev = agree(r.parameter, f.get(fig), f[f"xc_{fig}"])
        out.append(replace(r, crosscheck=pair.method, agreement=dev,
                           xc="agree" if ok else "disagree"))
    return out
