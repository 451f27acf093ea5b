"""ngspice benches of the filter section, written from the design and run per corner.

Each bench is one deck (the model library loads once) whose .control block prints
`name = value` lines; `measure()` runs the decks of one design at one corner.
Ideal sources (supply, VCM, IB, controls, test input, ammeter loads) live only here, outside
the block subcircuit. Current outputs are read as the paper defines them: the current into
the output terminal, i.e. minus the current the block delivers into its load. Phases are taken
relative to the response at the lowest frequency, so one measurement serves every mode.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import active_r, exccta
from . import filter as flt
from . import ngspice, spec
from .design import IB_MAX_UA, IB_MIN_UA, FilterDesign
from .kit import Corner, write_dut

V_IN = {"TAM", "VM"}       # voltage input at Y
V_OUT = {"TIM", "VM"}      # voltage outputs across R2


@dataclass(frozen=True)
class Form:
    """Short form for CI, full form for the datasheet."""
    ac_ppd: int          # AC points per decade
    ib_points: int       # bias points of the tuning sweep (ends always included)
    thd_amps_ua: tuple   # current-input THD amplitudes, uA peak
    thd_amps_mv: tuple   # voltage-input THD amplitudes, mV peak
    thd_periods: int


# 8 bias points: the tuning range's ends are read where the gain and flatness rows still pass.
# THD over the third period: the section settles within one period of f0 (THD at 3, 4 and 6
# periods equal to four digits at tt and ff_125_3v6_cl_rn, every amplitude; issue 14)
SHORT = Form(40, 8, (10, 20, 40, 80), (25, 50, 100, 200), 3)
FULL = Form(100, 9, (2, 5, 10, 15, 20, 30, 40, 60, 80), (10, 25, 50, 75, 100, 150, 200, 300), 10)

# The THD rows' conditions (spec table `at:`): the level that defines the usable amplitude
# (thd_amp, vm_thd_amp) and the amplitude of the THD row per mode: uA (CM), mV (VM)
THD_LIMIT_PCT = spec.condition("thd_amp", "thd")
THD_AT = {"CM": spec.condition("thd", "amplitude"), "VM": spec.condition("vm_thd", "amplitude")}


def ib_sweep(d: FilterDesign, form: Form) -> list[float]:
    """Bias points: log-spaced over the supported range, with the design's own bias."""
    n = form.ib_points
    pts = [IB_MIN_UA * (IB_MAX_UA / IB_MIN_UA) ** (k / (n - 1)) for k in range(n)]
    return sorted({round(p, 3) for p in pts} | {d.ib_ua})


def h0(d: FilterDesign) -> float:
    """Ideal passband gain (paper Eq. 5-17): 1, 1/R1 (S), R2 (ohm), R2/R1."""
    r1, r2 = d.r1_kohm * 1e3, d.r2_kohm * 1e3
    return {"CM": 1.0, "TAM": 1 / r1, "TIM": r2, "VM": r2 / r1}[d.mode]


def controls(d: FilterDesign, c: Corner) -> dict[str, float]:
    """Gate voltages of R1/R2 at corner c (DesignError if the corner cannot reach R)."""
    out = {}
    for tag, field, modes in (("1", "r1_kohm", flt.HAS_R1), ("2", "r2_kohm", flt.HAS_R2)):
        if d.mode in modes:
            ctl = active_r.control(getattr(d, field) * 1e3, d.sizes.r_act, c, field)
            out[f"VC{tag}N"], out[f"VC{tag}P"] = ctl.vcn, ctl.vcp
    return out


def _header(d: FilterDesign, c: Corner, title: str, designs=(), dut_file: str = "dut.spice"
            ) -> list[str]:
    vcm = c.vdd / 2
    ctl = {}
    for x in (d, *designs):
        ctl.update(controls(x, c))
    return [f"* {title}: {d.name} at corner {c.name}", ".include corner.lib",
            f".include {dut_file}", f".temp {c.temp:g}",
            f"VDD VDD 0 {c.vdd:g}", f"VCM VCM 0 {vcm:g}", f"IB VDD IB {d.ib_ua:g}u",
            *(f"V{n} {n} 0 {v:g}" for n, v in ctl.items())]


def _dut(d: FilterDesign, inst: str, inp: str, sfx: str, ib: str = "IB") -> str:
    """Instance line: outputs HP<sfx> LP<sfx> AP<sfx>, controls on the shared VC nodes."""
    node = {"IN": inp, "HP": f"HP{sfx}", "LP": f"LP{sfx}", "AP": f"AP{sfx}", "IB": ib,
            "VSS": "0"}
    return f"X{inst} " + " ".join(node.get(p, p) for p in flt.pins(d)) + f" {d.name}"


def _io(d: FilterDesign, c: Corner, sfx: str = "") -> tuple[list[str], dict[str, str]]:
    """Input source and output loads/probes; returns (lines, quantity per output)."""
    vcm = c.vdd / 2
    src = (f"VIN IN 0 DC {vcm:g} AC 1 SIN({vcm:g} 1m 1meg)" if d.mode in V_IN
           else "IIN 0 IN DC 0 AC 1 SIN(0 1u 1meg)")
    if d.mode in V_OUT:
        return [src], {o: f"v({o}{sfx})" for o in ("hp", "lp", "ap")}
    return ([src, *(f"V{o}{sfx} {o}{sfx} 0 {vcm:g}" for o in ("HP", "LP", "AP"))],
            {o: f"-i(v{o}{sfx})" for o in ("hp", "lp", "ap")})


def _op_figures(d: FilterDesign, inst: str, k: str, fixed: tuple | None = None) -> list[str]:
    """gm of the OTA from the input pair's operating point, C summed over the MIM plates
    (the corner's and the Monte Carlo sample's value), predicted f0 (paper Eq. 11).
    `fixed` = (gm, C) replaces the probes where device names are not the schematic's
    (extracted netlists): the prediction then comes from the schematic's operating point."""
    if fixed:
        gm, c = (f"{v:.6g}" for v in fixed)
        raw = gm
    else:
        gm = raw = exccta.gm_expr(d, f"{inst}.x1")
        if d.mode in flt.HAS_R1:
            # R1 and the XP resistance rx = 1/(gm_n + gm_p) of the class-AB output share
            # the OTA's feedback current: gm_eff = gm R1/(R1 + rx)
            rx = "1/(" + "+".join(f"@m.{inst}.x1.xmoxp{t}.msky130_fd_pr__{t}fet_g5v0d10v5[gm]"
                                  for t in "np") + ")"
            gm = f"{gm}*{d.r1_kohm * 1e3:g}/({d.r1_kohm * 1e3:g}+{rx})"
        m = d.mim_plates()[2]
        c = "+".join(f"@c.{inst}.xc1{'' if m == 1 else f'_{i}'}.c1[capacitance]"
                     for i in range(m))
    vcz = "0" if fixed else f"v({inst}.cz)"       # the OTA input's operating point
    return [f"let gm{k} = {gm}", f"let gmraw{k} = {raw}", f"let c{k} = {c}",
            f"let f0pred{k} = gm{k}/(2*pi*c{k})", f"let idd{k} = -i(vdd)", f"let vcz{k} = {vcz}",
            f"let vib{k} = v(ib)",
            f"print gm{k} gmraw{k} c{k} f0pred{k} idd{k} vcz{k} vib{k}", f'set f0v = "$&f0pred{k}"']


# The AP response's phase at DC in the benches' quantities: the current into the output
# terminal, the voltage across R2 to VCM. Paper Eq. 7 and 10 give 0 (CM) and 180 (TAM) deg; its
# Eq. 12-17 take the voltage modes' R2 voltage from the current the block delivers, where Eq.
# 5-10 take the current into the terminal, so with one convention TIM and VM come out inverted
# against Eq. 12-17: 180 (TIM) and 0 (VM). The cascade of a section into a CM section (ap2)
# keeps the first section's.
DC_PHASE = {"CM": 0, "TAM": 180, "TIM": 180, "VM": 0}


def ap_phase(expr: str, mode: str, name: str = "php", sections: int = 1) -> list[str]:
    """ngspice lines: `name` = the absolute phase of expr (deg) less the mode's DC phase, its
    low-frequency end wrapped into [-90, 270), so it reads 0 at DC and -90 per section at f0;
    `<name>t` = that f0 crossing, -90 per section, or 180 above it for an inverted response
    (whose phase rows then read +90 off: issue 15, an inverted all-pass must show)."""
    return [f"let {name}r = cph({expr})", f"let {name} = 180/pi*{name}r - {DC_PHASE[mode]}",
            f"let {name}0 = {name}[0]", f"let {name} = {name} - 360*floor(({name}0 + 90)/360)",
            f"let {name}0 = {name}[0]", f"let {name}t = {-90 * sections}",
            f"if {name}0 > 90", f"  let {name}t = {-90 * sections + 180}", "end"]


def _ac_measures(q: dict[str, str], k: str, mode: str = "CM") -> list[str]:
    """f0 three ways, passband gains, AP flatness over 0.1..10 f0, AP phase at predicted f0.

    AP f0 is the -90 deg point of the absolute phase (paper Eq. 7; ap_phase). The HP
    passband gain is its largest value from
    f0 to 10 f0, the band the AP flatness covers: above it the X-node capacitance, not the
    filter, shapes the voltage-input modes' response. LP is -3 dB against its DC gain, HP
    against that passband gain."""
    return [
        f"let lpm = mag({q['lp']})", f"let hpm = mag({q['hp']})",
        # names must not shadow node vectors (v(ap) would read a vector called ap)
        f"let lpdb = db({q['lp']})", f"let hpdb = db({q['hp']})", f"let apdb = db({q['ap']})",
        *ap_phase(q["ap"], mode),
        f"meas ac f0ap{k} when php=$&phpt",
        f"meas ac phf0{k} find php at=$f0v",
        f"let lo = f0ap{k}/10", f"let hi = f0ap{k}*10",
        f"meas ac apmax{k} max apdb from=$&lo to=$&hi",
        f"meas ac apmin{k} min apdb from=$&lo to=$&hi",
        f"let apflat{k} = apmax{k} - apmin{k}",
        f"meas ac hpinf{k} max hpm from=$&f0ap{k} to=$&hi",
        f"let lpdc{k} = lpm[0]",
        f"let lpn = lpdb - lpdb[0]", f"let hpn = hpdb - db(hpinf{k})",
        f"meas ac f0lp{k} when lpn=-3.0103 fall=1",
        f"meas ac f0hp{k} when hpn=-3.0103 rise=1",
        f"let track{k} = 100*(f0ap{k}/$f0v - 1)",
        # the sign of each output against its input: LP and AP at the lowest frequency, HP at
        # 10 f0 (the real part: H0's sign, paper Eq. 5-17; the behavioural model's check)
        f"let lpr = real({q['lp']})", f"let apr = real({q['ap']})", f"let hpr = real({q['hp']})",
        f"let lpre{k} = lpr[0]", f"let apre{k} = apr[0]", f"meas ac hpre{k} find hpr at=$&hi",
        f"print apflat{k} lpdc{k} hpinf{k} track{k} lpre{k} apre{k}",
    ]


def ac_deck(d: FilterDesign, c: Corner, form: Form, fixed: dict | None = None,
            ibs: list[float] | None = None) -> str:
    """AC of LP/HP/AP with op figures, at every bias point given (tuning sweep)."""
    io, q = _io(d, c)
    lines = _header(d, c, f"{d.mode} AC, f0 tracking and tuning") + [
        *io, _dut(d, "F", "IN", ""), ".control"]
    for k, ib in enumerate(ibs or [d.ib_ua]):
        lines += [f"alter IB dc = {ib:g}u", "op",
                  *_op_figures(d, "xf", f"_{k}", fixed and fixed[ib]),
                  f"ac dec {form.ac_ppd} 10k 1G", *_ac_measures(q, f"_{k}", d.mode),
                  f"wrdata bode_{k}.txt lpdb hpdb apdb php", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def ap2_circuit(d: FilterDesign, c: Corner, second: FilterDesign, dut_file: str = "dut.spice"
                ) -> list[str]:
    """Second-order all-pass (paper Fig. 19): the AP current of section 1 drives XP of a
    current-mode section 2, so the pair gives AP^2: -180 deg at f0. Its output: i(vap2)."""
    io, q = _io(d, c, "1")
    return _header(d, c, f"{d.mode} cascaded second-order AP", (second,), dut_file) + [
        *[l for l in io if not l.startswith("VAP")],
        _dut(d, "F1", "IN", "1").replace(" AP1 ", " MID "),
        _dut(second, "F2", "MID", "2", "IB2"), f"IB2 VDD IB2 {d.ib_ua:g}u",
        *(f"V{o}2 {o}2 0 {c.vdd / 2:g}" for o in ("HP", "LP", "AP"))]


def ap2_deck(d: FilterDesign, c: Corner, form: Form, fixed: dict | None = None,
             second: FilterDesign | None = None, dut_file: str = "dut.spice") -> str:
    """AC of the cascade (ap2_circuit): the -180 deg point and the phase at f0."""
    lines = ap2_circuit(d, c, second or d, dut_file) + [
        ".control", "op", *_op_figures(d, "xf1", "", fixed and fixed[d.ib_ua]),
        f"ac dec {form.ac_ppd} 10k 1G",
        *ap_phase("i(vap2)", d.mode, "ph2", sections=2), "let g2 = db(i(vap2))",
        "meas ac f180 when ph2=$&ph2t", "meas ac ph2f0 find ph2 at=$f0v",
        "let lo = f180/10", "let hi = f180*10",
        "meas ac ap2max max g2 from=$&lo to=$&hi", "meas ac ap2min min g2 from=$&lo to=$&hi",
        "let ap2flat = ap2max - ap2min", "let ap2err = 100*(f180/$f0v - 1)",
        "print ap2flat ap2err", ".endc", ".end", ""]
    return "\n".join(lines)


THD_STEPS = 200     # transient steps per period of the THD runs (fourier's grid: 200 points)
# The THD transients at ngspice's default reltol, also where an extracted netlist carries a
# tighter one for its operating point (ngspice.RELTOL_FROM_NODESET): at 1e-6 the post-layout
# tt THD deck took 47 s against 35 s, and THD moved by 8e-4 of itself, not toward anything.
RELTOL_THD = 1e-3


def thd_deck(d: FilterDesign, c: Corner, form: Form, steps: int = THD_STEPS,
             dut_file: str = "dut.spice") -> str:
    """THD of the AP output at the section's own f0 against input amplitude: an AC run finds
    the AP -90 deg point (issue 15: the predicted gm/(2 pi C) sat 5 % above it), then one
    transient per amplitude; each waveform is kept (thd_<k>.txt) for the FFT cross-check."""
    io, q = _io(d, c)
    vin = d.mode in V_IN
    src, dc, unit = ("vin", c.vdd / 2, "m") if vin else ("iin", 0, "u")
    amps = form.thd_amps_mv if vin else form.thd_amps_ua
    lines = _header(d, c, f"{d.mode} THD of AP at f0", dut_file=dut_file) + [
        *io, _dut(d, "F", "IN", ""), ".control", f"ac dec {form.ac_ppd} 10k 1G",
        *ap_phase(q["ap"], d.mode), "meas ac f0thd when php=$&phpt", 'set f0m = "$&f0thd"',
        "destroy all", f"option reltol={RELTOL_THD:g}"]
    for k, a in enumerate(amps):
        lines += [f"alter @{src}[sin] = [ {dc:g} {a:g}{unit} $f0m ]",
                  f"let tstop = {form.thd_periods}/$f0m", f"let tstep = 1/($f0m*{steps})",
                  "tran $&tstep $&tstop", f"echo THDAMP {a:g}", f"fourier $f0m {q['ap']}",
                  f"let apw = {q['ap']}", f"wrdata thd_{k}.txt apw", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def parse_thd(log: str, where="THD bench") -> list[tuple[float, float]]:
    """(amplitude, THD %) pairs from the fourier tables of thd_deck: one THD line per
    amplitude, each a finite number, or SimError naming `where` (the deck)."""
    amps = re.findall(r"^THDAMP (\S+)", log, re.M)
    thds = re.findall(r"THD:\s*(\S+)\s*%", log)
    if not amps or len(amps) != len(thds):
        raise ngspice.SimError(f"{where}: {len(amps)} amplitudes but {len(thds)} THD results")
    try:
        out = [(float(a), float(t)) for a, t in zip(amps, thds)]
    except ValueError as e:
        raise ngspice.SimError(f"{where}: a THD table that is not a number ({e})") from None
    if not all(math.isfinite(a) and math.isfinite(t) for a, t in out):
        raise ngspice.SimError(f"{where}: a THD result that is not finite: {out}")
    return out


def amp_at_thd(points: list[tuple[float, float]], limit: float = THD_LIMIT_PCT) -> float:
    """Input amplitude where THD first reaches `limit`, interpolated on THD's power law
    (straight between the two amplitudes tried around it in log THD against log amplitude:
    THD goes as a^n, n = 1 where the second harmonic leads, 2 where the third does); the
    largest amplitude tried if it never does (so the figure is a lower bound). Linear
    interpolation read a convex curve low and a concave one high: the default section at tt
    45.12 uA (CM, n = 2.0 between 40 and 80 uA) against 47.15 uA on the power law, and 47.33 uA
    from case c-04's own deck (tests/test_thd_drive.py; issue 45). A THD of 0 is no power law:
    that interval is read linearly."""
    for (a0, t0), (a1, t1) in zip(points, points[1:]):
        if t0 < limit <= t1:
            if min(a0, a1, t0) <= 0:
                return a0 + (a1 - a0) * (limit - t0) / (t1 - t0)
            x = math.log(limit / t0) / math.log(t1 / t0)
            return a0 * (a1 / a0) ** x
    return points[0][0] if points[0][1] >= limit else points[-1][0]


def fixed_from(figures: dict) -> dict:
    """(gm, C) per bias point of a schematic run, for the post-layout f0 prediction."""
    return {s["ib_ua"]: (s["gm"], s["c"]) for s in figures["sweep"]}


def write_benches(d: FilterDesign, c: Corner, run_dir: Path, form: Form = SHORT,
                  dut: str | None = None, fixed: dict | None = None, sweep: bool = True,
                  thd: bool = True, ap2: FilterDesign | bool = True,
                  dut_tran: str | None = None) -> dict[str, Path]:
    """Write dut.spice, corner.lib and the decks of design d at corner c (see measure); with
    dut_tran, also dut_tran.spice, which the THD and cascade decks include instead."""
    run_dir.mkdir(parents=True, exist_ok=True)
    second = ap2 if isinstance(ap2, FilterDesign) else d
    duts = [d] + ([second] if ap2 and second is not d else [])
    # a post-layout dut is the extracted section only: a different second section of the
    # cascade (TAM into CM) still comes from its schematic
    others = "".join(flt.netlist(x) for x in duts[1:])
    write_dut(run_dir, (dut + others) if dut else "".join(flt.netlist(x) for x in duts), c)
    tran_file = "dut.spice"
    if dut_tran:
        tran_file = "dut_tran.spice"
        write_dut(run_dir, dut_tran + others, c, tran_file)
    texts = {"ac": ac_deck(d, c, form, fixed, ib_sweep(d, form) if sweep else [d.ib_ua])}
    if ap2:
        texts["ap2"] = ap2_deck(d, c, form, fixed, second, tran_file)
    if thd:
        texts["thd"] = thd_deck(d, c, form, dut_file=tran_file)
    paths = {}
    for name, text in texts.items():
        paths[name] = run_dir / f"{name}.cir"
        paths[name].write_text(text)
    return paths


_PT_KEYS = ("gm", "c", "f0pred", "idd", "f0lp", "f0hp", "f0ap", "phf0", "apflat", "lpdc",
            "hpinf", "track", "vcz", "gmraw")


def _points(ac: dict, ibs: list[float]) -> list[dict]:
    return [{"ib_ua": ib, **{q: ac[f"{q}_{k}"] for q in _PT_KEYS}} for k, ib in enumerate(ibs)]


def ac_points(d: FilterDesign, c: Corner, run_dir: Path, ibs: list[float],
              form: Form = SHORT) -> list[dict]:
    """The AC deck alone at the bias points given (uA): one `sweep` entry per point."""
    write_dut(run_dir, flt.netlist(d), c)
    deck = run_dir / "ac.cir"
    deck.write_text(ac_deck(d, c, form, None, list(ibs)))
    return _points(ngspice.run(deck), list(ibs))


def point_figures(d: FilterDesign, pt: dict) -> dict:
    """The AC figures of one bias point of the AC deck (a `sweep` entry), SI units."""
    return {"f0": pt["f0ap"], "f0_pred": pt["f0pred"], "gm": pt["gm"], "c": pt["c"],
            # LP and HP -3 dB frequencies against the same prediction gm/(2 pi C) (Eq. 11)
            "f0_lp_tracking": 100 * (pt["f0lp"] / pt["f0pred"] - 1),
            "f0_hp_tracking": 100 * (pt["f0hp"] / pt["f0pred"] - 1),
            "ap_flatness": pt["apflat"], "ap_phase_f0": pt["phf0"],
            "f0_tracking": pt["track"], "idd_filter": pt["idd"],
            "lp_gain_db": 20 * math.log10(pt["lpdc"] / h0(d)),
            "hp_gain_db": 20 * math.log10(pt["hpinf"] / h0(d))}


# the rows a bias point must meet to count as inside the tuning range (f0_min, f0_max)
RANGE_ROWS = ("lp_gain", "hp_gain", "ap_flatness")


def valid_range(d: FilterDesign, pts: list[dict]) -> tuple[int | None, int | None]:
    """Indices of the lowest and highest sweep points of the contiguous bias range around the
    design's bias in which the section meets RANGE_ROWS (the spec table's limits);
    (None, None) when the design's bias itself fails them."""
    prefix = f"{d.mode.lower()}_"
    rows = [r if d.mode == "CM" else prefix + r for r in RANGE_ROWS]
    figure = {r: spec.load()["parameters"][r]["figure"][len(prefix):] for r in rows}

    def ok(pt: dict) -> bool:
        f = point_figures(d, pt)
        return all(spec.within(f[figure[r]], *spec.limits("parameters", r)) for r in rows)

    k = [p["ib_ua"] for p in pts].index(d.ib_ua)
    if not ok(pts[k]):
        return None, None
    lo = hi = k
    while lo > 0 and ok(pts[lo - 1]):
        lo -= 1
    while hi < len(pts) - 1 and ok(pts[hi + 1]):
        hi += 1
    return lo, hi


def measure(d: FilterDesign, c: Corner, run_dir: Path, form: Form = SHORT,
            dut: str | None = None, fixed: dict | None = None, sweep: bool = True,
            thd: bool = True, ap2: FilterDesign | bool = True, dut_tran: str | None = None
            ) -> dict:
    """Run the benches of design d at corner c; return named figures (SI units).

    sweep: tune IB over its range (else the design's bias only); thd: THD against amplitude;
    ap2: cascaded second-order AP (True: two sections of d; a design: d then that one).
    Post-layout: pass the extracted netlist as `dut` and `fixed_from(schematic figures)`;
    dut_tran, where given, is the netlist of the THD and cascade benches (the extracted one
    with its parallel units merged, signoff_flow.merge_units).
    """
    paths = write_benches(d, c, run_dir, form, dut, fixed, sweep, thd, ap2, dut_tran)
    ibs = ib_sweep(d, form) if sweep else [d.ib_ua]
    pts = _points(ngspice.run(paths["ac"]), ibs)
    out = {**point_figures(d, pts[ibs.index(d.ib_ua)]), "sweep": pts}
    if sweep:
        lo, hi = valid_range(d, pts)
        nan = float("nan")
        out.update(f0_min=nan if lo is None else pts[lo]["f0ap"],
                   f0_max=nan if hi is None else pts[hi]["f0ap"],
                   ib_valid_min=nan if lo is None else pts[lo]["ib_ua"],
                   ib_valid_max=nan if hi is None else pts[hi]["ib_ua"],
                   f0_tracking_worst=max((p["track"] for p in pts), key=abs))
    if "ap2" in paths:
        r = ngspice.run(paths["ap2"])
        out.update(ap2_phase_f0=r["ph2f0"], ap2_f180_err=r["ap2err"], ap2_flatness=r["ap2flat"])
    if "thd" in paths:
        r, log = ngspice.run_log(paths["thd"])
        curve = parse_thd(log, paths["thd"])
        out.update(thd=dict(curve).get(THD_AT.get(d.mode)), thd_amp=amp_at_thd(curve),
                   thd_curve=curve, thd_f0=r["f0thd"])
    return out
