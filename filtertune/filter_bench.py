"""ngspice benches of the filter section, written from the design and run per corner.

Each bench is one deck (the model library loads once) whose .control block prints
`name = value` lines; `measure()` runs the decks of one corner and returns the figures.
Ideal sources (supply, VCM, IB, test input, ammeter loads) live only here, outside the
block subcircuit. Output currents are read as the paper defines them: the current into the
output terminal, i.e. minus the current the block delivers into the load.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import filter as flt
from . import ngspice
from .design import IB_MAX_UA, IB_MIN_UA, FilterDesign
from .kit import Corner

NFET_M = "msky130_fd_pr__nfet_g5v0d10v5"


@dataclass(frozen=True)
class Form:
    """Short form for CI, full form for the datasheet."""
    ac_ppd: int          # AC points per decade
    ib_points: int       # bias points of the tuning sweep (ends always included)
    thd_amps_ua: tuple   # input amplitudes of the THD sweep, uA peak
    thd_periods: int


SHORT = Form(ac_ppd=40, ib_points=3, thd_amps_ua=(10, 20, 40, 80), thd_periods=6)
FULL = Form(ac_ppd=100, ib_points=9, thd_amps_ua=(2, 5, 10, 15, 20, 30, 40, 60, 80), thd_periods=10)

THD_LIMIT_PCT = 1.0      # THD that defines the usable input amplitude (spec row thd_amp)
THD_AMP_UA = 10.0        # amplitude of the THD spec row


def ib_sweep(d: FilterDesign, form: Form) -> list[float]:
    """Bias points: log-spaced over the supported range, with the design's own bias."""
    n = form.ib_points
    pts = [IB_MIN_UA * (IB_MAX_UA / IB_MIN_UA) ** (k / (n - 1)) for k in range(n)]
    return sorted({round(p, 3) for p in pts} | {d.ib_ua})


def _header(d: FilterDesign, c: Corner, title: str) -> list[str]:
    vcm = c.vdd / 2
    return [f"* {title}: {d.name} at corner {c.name}", ".include corner.lib",
            ".include dut.spice", f".temp {c.temp:g}",
            f"VDD VDD 0 {c.vdd:g}", f"VCM VCM 0 {vcm:g}", f"IB VDD IB {d.ib_ua:g}u",
            ".options savecurrents"]


def _loads(suffix: str, vcm: float) -> list[str]:
    return [f"V{o}{suffix} {o}{suffix} 0 {vcm:g}" for o in ("HP", "LP", "AP")]


def _op_figures(d: FilterDesign, inst: str, k: str, fixed: tuple | None = None) -> list[str]:
    """gm of the OTA from the input pair's operating point, C summed over the MIM plates
    (the corner's and the Monte Carlo sample's value), predicted f0 (paper Eq. 11).
    `fixed` = (gm, C) replaces the probes where device names are not the schematic's
    (extracted netlists): the prediction then comes from the schematic's operating point."""
    if fixed:
        gm, c = (f"{v:.6g}" for v in fixed)
    else:
        gm = "(" + "+".join(f"@m.{inst}.x1.xmi{i}.{NFET_M}[gm]" for i in (1, 2)) + \
             f")/2*{d.mirrors.ota_out}"
        m = d.mim_plates()[2]
        c = "+".join(f"@c.{inst}.xc1{'' if m == 1 else f'_{i}'}.c1[capacitance]"
                     for i in range(m))
    return [f"let gm{k} = {gm}",
            f"let c{k} = {c}",
            f"let f0pred{k} = gm{k}/(2*pi*c{k})",
            f"let idd{k} = -i(vdd)",
            f"print gm{k} c{k} f0pred{k} idd{k}",
            f'set f0v = "$&f0pred{k}"']


def _ac_measures(k: str, s: str = "") -> list[str]:
    """f0 three ways, AP flatness over 0.1..10 f0 and AP phase at the predicted f0."""
    return [
        f"let lp = db(-i(vlp{s}))", f"let hp = db(-i(vhp{s}))", f"let ap = db(-i(vap{s}))",
        f"let php = 180/pi*cph(-i(vap{s}))",
        "let lpn = lp - lp[0]", "let hpn = hp - vecmax(hp)",
        f"meas ac f0lp{k} when lpn=-3.0103 fall=1",
        f"meas ac f0hp{k} when hpn=-3.0103 rise=1",
        f"meas ac f0ap{k} when php=-90",
        f"meas ac phf0{k} find php at=$f0v",
        f"let lo = f0ap{k}/10", f"let hi = f0ap{k}*10",
        f"meas ac apmax{k} max ap from=$&lo to=$&hi",
        f"meas ac apmin{k} min ap from=$&lo to=$&hi",
        f"let apflat{k} = apmax{k} - apmin{k}",
        f"let lpdc{k} = lp[0]", f"let track{k} = 100*(f0ap{k}/$f0v - 1)",
        f"print apflat{k} lpdc{k} track{k}",
    ]


def ac_deck(d: FilterDesign, c: Corner, form: Form, fixed: dict | None = None) -> str:
    """AC of LP/HP/AP with op figures, at every bias point of the tuning sweep."""
    vcm = c.vdd / 2
    lines = _header(d, c, "AC, f0 tracking and tuning") + [
        "IIN 0 IN DC 0 AC 1", *_loads("", vcm),
        f"XF IN VCM HP LP AP IB VDD 0 {d.name}", ".control"]
    for k, ib in enumerate(ib_sweep(d, form)):
        lines += [f"alter IB dc = {ib:g}u", "op",
                  *_op_figures(d, "xf", f"_{k}", fixed and fixed[ib]),
                  f"let ib_{k} = {ib:g}", f"print ib_{k}",
                  f"ac dec {form.ac_ppd} 10k 1G", *_ac_measures(f"_{k}"), "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ap2_deck(d: FilterDesign, c: Corner, form: Form, fixed: dict | None = None) -> str:
    """Second-order all-pass: two sections in cascade (paper Fig. 19a); the AP current of
    the first drives XP of the second, so the pair gives AP^2: -180 deg at f0."""
    vcm = c.vdd / 2
    lines = _header(d, c, "cascaded second-order AP") + [
        "IIN 0 IN DC 0 AC 1",
        f"VHP1 HP1 0 {vcm:g}", f"VLP1 LP1 0 {vcm:g}",
        f"XF1 IN VCM HP1 LP1 MID IB VDD 0 {d.name}",
        f"XF2 MID VCM HP2 LP2 AP2 IB2 VDD 0 {d.name}",
        f"IB2 VDD IB2 {d.ib_ua:g}u",
        f"VHP2 HP2 0 {vcm:g}", f"VLP2 LP2 0 {vcm:g}", f"VAP2 AP2 0 {vcm:g}",
        ".control", "op", *_op_figures(d, "xf1", "", fixed and fixed[d.ib_ua]),
        f"ac dec {form.ac_ppd} 10k 1G",
        "let ph2 = 180/pi*cph(i(vap2))", "let g2 = db(i(vap2))",
        "meas ac f180 when ph2=-180", "meas ac ph2f0 find ph2 at=$f0v",
        "let lo = f180/10", "let hi = f180*10",
        "meas ac ap2max max g2 from=$&lo to=$&hi", "meas ac ap2min min g2 from=$&lo to=$&hi",
        "let ap2flat = ap2max - ap2min", "let ap2err = 100*(f180/$f0v - 1)",
        "print ap2flat ap2err", ".endc", ".end", ""]
    return "\n".join(lines)


def thd_deck(d: FilterDesign, c: Corner, form: Form, fixed: dict | None = None) -> str:
    """THD of the AP output current at the predicted f0 against input amplitude."""
    vcm = c.vdd / 2
    lines = _header(d, c, "THD of AP at f0") + [
        "IIN 0 IN DC 0 SIN(0 1u 1meg)", *_loads("", vcm),
        f"XF IN VCM HP LP AP IB VDD 0 {d.name}", ".control", "op",
        *_op_figures(d, "xf", "", fixed and fixed[d.ib_ua])]
    for k, a in enumerate(form.thd_amps_ua):
        lines += [f"alter @iin[sin] = [ 0 {a:g}u $f0v ]",
                  f"let tstop = {form.thd_periods}/$f0v", "let tstep = 1/($f0v*200)",
                  "tran $&tstep $&tstop", f"echo THDAMP {a:g}", "fourier $f0v i(vap)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def fixed_from(figures: dict) -> dict:
    """(gm, C) per bias point of a schematic run, for the post-layout f0 prediction."""
    return {s["ib_ua"]: (s["gm"], s["c"]) for s in figures["sweep"]}


def parse_thd(log: str) -> list[tuple[float, float]]:
    """(amplitude uA, THD %) pairs from the fourier tables of thd_deck."""
    amps = [float(a) for a in re.findall(r"^THDAMP (\S+)", log, re.M)]
    thds = [float(t) for t in re.findall(r"THD:\s*([-+.\deE]+)\s*%", log)]
    if len(amps) != len(thds):
        raise ngspice.SimError(f"THD bench: {len(amps)} amplitudes but {len(thds)} results")
    return list(zip(amps, thds))


def amp_at_thd(points: list[tuple[float, float]], limit: float = THD_LIMIT_PCT) -> float:
    """Input amplitude where THD first reaches `limit` (linear interpolation); the largest
    amplitude tried if it never does (reported as at least that)."""
    for (a0, t0), (a1, t1) in zip(points, points[1:]):
        if t0 < limit <= t1:
            return a0 + (a1 - a0) * (limit - t0) / (t1 - t0)
    return points[0][0] if points[0][1] >= limit else points[-1][0]


def write_run(d: FilterDesign, c: Corner, run_dir: Path, form: Form,
              dut: str | None = None, fixed: dict | None = None) -> dict[str, Path]:
    """Write dut.spice, corner.lib and the decks of one corner; return the deck paths.
    `dut` replaces the schematic netlist (e.g. an extracted one that defines `d.name`
    with the pins of filter.PINS); `fixed` maps each bias point (uA) to the schematic's
    (gm, C) for the f0 prediction, since extracted device names differ."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "dut.spice").write_text(dut or flt.netlist(d))
    (run_dir / "corner.lib").write_text(c.lib_text())
    decks = {name: fn(d, c, form, fixed) for name, fn in
             (("ac", ac_deck), ("ap2", ap2_deck), ("thd", thd_deck))}
    paths = {}
    for name, text in decks.items():
        paths[name] = run_dir / f"{name}.cir"
        paths[name].write_text(text)
    return paths


def measure(d: FilterDesign, c: Corner, run_dir: Path, form: Form = SHORT,
            dut: str | None = None, fixed: dict | None = None) -> dict:
    """Run the filter benches at one corner; return named figures (SI units).
    Post-layout: pass the extracted netlist as `dut` and `fixed_from(schematic figures)`."""
    paths = write_run(d, c, run_dir, form, dut, fixed)
    ac = ngspice.run(paths["ac"])
    ibs = ib_sweep(d, form)
    sweep = [{"ib_ua": ib, **{q: ac[f"{q}_{k}"] for q in
              ("gm", "c", "f0pred", "idd", "f0lp", "f0hp", "f0ap", "phf0", "apflat",
               "lpdc", "track")}} for k, ib in enumerate(ibs)]
    nom = sweep[ibs.index(d.ib_ua)]
    ap2 = ngspice.run(paths["ap2"])
    thd_vals, log = ngspice.run_log(paths["thd"])
    thd = parse_thd(log)
    at_amp = dict(thd).get(THD_AMP_UA)
    return {
        "f0_min": sweep[0]["f0ap"], "f0_max": sweep[-1]["f0ap"],
        "f0": nom["f0ap"], "f0_lp": nom["f0lp"], "f0_hp": nom["f0hp"],
        "f0_pred": nom["f0pred"], "gm": nom["gm"], "c": nom["c"],
        "ap_flatness": nom["apflat"], "ap_phase_f0": nom["phf0"],
        "f0_tracking": nom["track"],
        "f0_tracking_worst": max((s["track"] for s in sweep), key=abs),
        "lp_gain_dc": nom["lpdc"],
        "idd_filter": nom["idd"],
        "ap2_phase_f0": ap2["ph2f0"], "ap2_f180_err": ap2["ap2err"],
        "thd": at_amp, "thd_amp": amp_at_thd(thd),
        "sweep": sweep, "thd_curve": thd,
    }
