"""Behavioural model of a filter section: one Verilog-A module per design, written by
`filtertune generate` as <name>.va, and its check against the transistor-level AC bench.

The module has the section's pins in the order of its .subckt line and its LEF
(`filter.pins`), in every mode the generator makes. Its core is the paper's ("Minimum Component
Truly Mixed Mode First Order Universal Filter Employing EXCCTA") section 2.1 and 2.2 in the one
topology of `filter.py`: X follows Y, ZP+ sinks I_XP from the capacitor, O+ feeds gm V(ZP+) back
into XP, O- makes I_XN, and each output pin carries the current into it of Eq. 5-7 (HP = ZP-,
LP = ZN-, AP = ZP- + ZN+). The modes add the same elements as the transistor level: R1 from XP
to VCM with IN at Y (TAM, VM), R2 from each output to VCM (TIM, VM), so H0 and its sign per
output come out of the topology as Eq. 8-10 and 12-17 give them (TIM and VM with the sign
`filter_bench.DC_PHASE` explains). With the ideal gains of section 3 (alpha = beta = gamma' =
1), f0 = gm/(2 pi C) (Eq. 11).

gm(IB) is the hand model (`design.gm_hand`: the OTA pair at half the tail, gm/Id from the kit's
table), read at the current the IB pin sinks, not a fit to the benches the model is checked
against: it is the law the planner (`--f0`) and the spec table's hand values use, so a model
that agrees with the transistor also shows the planner's f0 to hold. The IB pin is the bias
reference diode MB0 (square law with an exponential tail, the kit's nfet at L = 2, tt), R1 and
R2 follow their control pins by the active resistor's hand model at tt (`active_r.HAND`), and
the supply current is the hand sum of the mirrors' branches (docs/hand_analysis.md, Supply
current). Valid at tt, 27 C, 3.3 V, for small signals: no corners, temperature or supply
dependence, no distortion, no noise, no output resistance or parasitic poles, no offsets.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

from . import active_r, exccta, filter_bench, kit, ngspice, profile, spec
from . import filter as flt
from .design import GM_ID, FilterDesign, gm_hand
from .kit import Corner, KitError

# The IB pin: MB0, UNITS units of sizes.bias_n, diode-connected. I = (k'/2)(W/L) vov^2 with
# vov = 2 nUt ln(1 + exp((V - VT)/(2 nUt))): the square law above VT, exponential below.
# docs/device_data.md (nfet, tt, L = 2): k' = 86.7 uA/V^2 and |Vgs| = 0.914 V at 1 uA/sq, the
# point the law passes through (VT = 0.792 V); nUt = 1/(gm/Id of the weak-inversion plateau,
# 18.5 /V).
KP_BIAS = 86.7e-6
VGS_1UA = 0.914
NUT = 1 / 18.5
VT_BIAS = VGS_1UA - 2 * NUT * math.log(math.expm1(math.sqrt(2 * 1e-6 / KP_BIAS) / (2 * NUT)))
# Quiescent current of each class-AB X output against the input diodes' I0 (docs/hand_analysis.md,
# Supply current: 78 uA at I0 = 75 uA)
IQ_PER_I0 = 78 / 75
R_DC = 1e9      # each output's DC path to VCM in the model (not the block's output resistance)
# A leak on the IB pin and the capacitor node, so the operating point's first iteration, with the
# bias still off (gm = 0 leaves the capacitor node without a DC path), is not singular. Its pole,
# G_LEAK/(2 pi C), is 0.016 Hz at 10 pF.
G_LEAK = 1e-12
KIND_COMPILE = "Verilog-A compile (OpenVAF)"


def idd_per_ib(d: FilterDesign) -> float:
    """Supply current of the block (IB itself not counted: it enters at the IB pin) per unit of
    IB, the hand sum of docs/hand_analysis.md, Supply current: PREF (1), I0 (x_bias), the two
    cascode-gate diodes (cas_bias each), each X terminal's three references at Iq and its Z
    copies at x_to_z Iq (three on XP, two on XN), the OTA tail and its two output copies."""
    m = d.mirrors
    iq = IQ_PER_I0 * m.x_bias
    return (1 + m.x_bias + 2 * m.cas_bias + 6 * iq + 5 * m.x_to_z * iq + m.ota_tail
            + 2 * m.ota_tail * m.ota_out)


def _n(v: float) -> str:
    """A real literal (Verilog-A divides integers as integers)."""
    t = f"{v:.8g}"
    return t if any(ch in t for ch in ".en") else t + ".0"


def _gm_lines(d: FilterDesign) -> list[str]:
    """gm of design.gm_hand at the current ib: the gm/Id table interpolated in log density."""
    side = d.mirrors.ota_tail / 2                      # each input device's share of IB
    wl = d.sizes.ota_in.w / d.sizes.ota_in.l
    lo, hi = GM_ID[0][0], GM_ID[-1][0]
    out = [f"    x = ln(min(max(ib*{_n(side * 1e6 / wl)}, {_n(lo)}), {_n(hi)}));"
           f"   // uA per square of the pair"]
    for i, ((d0, g0), (d1, g1)) in enumerate(zip(GM_ID, GM_ID[1:])):
        head = "if" if i == 0 else "else if"
        cond = f"{head} (x <= ln({float(d1)!r}))" if i < len(GM_ID) - 2 else "else"
        g0, g1, d0, d1 = (repr(float(v)) for v in (g0, g1, d0, d1))   # reals: 10.0/3.0
        out.append(f"    {cond} gmid = {g0} + ({g1} - {g0})*(x - ln({d0}))/ln({d1}/{d0});")
    out.append(f"    gm = ib*{_n(side * d.mirrors.ota_out)}*gmid;")
    return out


def _r_lines(name: str, vcn: str, vcp: str, d: FilterDesign) -> list[str]:
    """Conductance g<name> of an active resistor from its control pins: 1/R = k (W/L) (u - Vt)
    (active_r, hand model at tt), u the mean of the NMOS gate's rise above VCM and the PMOS
    gate's fall below VCM less DVT."""
    k, vt = active_r.HAND["tt"]
    wl = d.sizes.r_act.w / d.sizes.r_act.l
    return [f"    u = 0.5*(V({vcn}, VCM) + V(VCM, {vcp}) - {_n(active_r.DVT)});",
            f"    g{name} = {_n(k * wl)}*max(u - {_n(vt)}, 0);"]


def module_text(d: FilterDesign) -> str:
    """The Verilog-A module of design d (any mode), named as the design, pins as filter.pins."""
    pins = flt.pins(d)
    r1, r2 = d.mode in flt.HAS_R1, d.mode in flt.HAS_R2
    y, xp = ("IN", "xp") if r1 else ("VCM", "IN")
    kib = KP_BIAS / 2 * exccta.UNITS * d.sizes.bias_n.w / d.sizes.bias_n.l
    internal = "cz, xp" if r1 else "cz"
    reals = ["z", "vov", "ib", "x", "gmid", "gm", "ixp", "ixn", "vz"] + (["u"] if r1 or r2 else []) \
        + (["g1"] if r1 else []) + (["g2"] if r2 else [])
    io = {"CM": "current in, currents out", "TAM": "voltage in, currents out",
          "TIM": "current in, voltages out", "VM": "voltage in, voltages out"}[d.mode]
    text = [
        f"// {d.name}: behavioural model of the first-order universal filter section, "
        f"{d.mode} mode ({io})",
        f"// C = {d.c_pf:g} pF, IB = {d.ib_ua:g} uA at the design; generated by filtertune "
        "(filtertune/behav.py) from the design.",
        "// Paper: \"Minimum Component Truly Mixed Mode First Order Universal Filter Employing "
        "EXCCTA\",",
        "// sections 2.1 and 2.2 (Eq. 5-17), ideal gains of section 3; f0 = gm(IB)/(2 pi C) "
        "(Eq. 11).",
        "// Pins in the order of the section's .subckt line and LEF. Current outputs are the "
        "current into",
        "// the pin (hold the pin near VCM); voltage outputs sit at VCM through R2. Valid at tt, "
        "27 C, 3.3 V,",
        "// small signal: no corners, temperature or supply dependence, distortion, noise, "
        "output resistance,",
        "// parasitic poles or offsets. Checked against the transistor-level AC bench at tt "
        "(README, Behavioural model).",
        '`include "disciplines.vams"',
        "",
        f"module {d.name}({', '.join(pins)});",
        f"  inout {', '.join(pins)};",
        f"  electrical {', '.join(pins)};",
        f"  electrical {internal};",
        f"  parameter real c = {_n(d.c_f)};     // the capacitor at ZP+ (F)",
        f"  parameter real rdc = {_n(R_DC)};    // each output's DC path to VCM, not the "
        "block's output resistance",
        f"  real {', '.join(reals)};",
        "  analog begin",
        "    // IB: the bias reference diode (sinks the bias current; about 1.0 V at 100 uA)",
        f"    z = (V(IB, VSS) - {_n(VT_BIAS)})/{_n(2 * NUT)};",
        "    if (z > 40.0) vov = z; else vov = ln(1 + exp(z));   // no overflow far above VT",
        f"    vov = {_n(2 * NUT)}*vov;",
        f"    ib = {_n(kib)}*vov*vov;",
        f"    I(IB, VSS) <+ ib + {_n(G_LEAK)}*V(IB, VSS);",
        "    // OTA: gm of the pair at half the tail (design.gm_hand)",
        *_gm_lines(d),
        f"    // X: {xp if xp == 'IN' else 'XP'} follows Y ({y}) and carries I_XP to the rail",
        f"    V({xp}, VSS) <+ V({y}, VSS);",
        f"    ixp = I({xp}, VSS);",
    ]
    if r1:
        text += ["    // R1 from XP to VCM (VC1N, VC1P): the input voltage becomes -Vin/R1 into XP",
                 *_r_lines("1", "VC1N", "VC1P", d), "    I(xp, VCM) <+ g1*V(xp, VCM);"]
    text += [
        "    // the capacitor at ZP+, which sinks I_XP; the OTA compares it with VREF = VCM",
        "    I(cz, VSS) <+ c*ddt(V(cz, VSS)) + ixp;",
        f"    I(cz, VCM) <+ {_n(G_LEAK)}*V(cz, VCM);   // a DC path while the bias is off (gm = 0)",
        "    vz = V(cz, VCM);",
        "    // O+ delivers gm V(ZP+) into XP; O- makes I_XN = -gm V(ZP+) (XN sits at Y)",
        f"    I(VDD, {xp}) <+ gm*vz;",
        "    ixn = -gm*vz;",
        "    // outputs, the current into each pin: HP = ZP- (Eq. 5), LP = ZN- (Eq. 6), "
        "AP = ZP- + ZN+ (Eq. 7)",
        "    I(HP, VSS) <+ -ixp;",
        "    I(LP, VSS) <+ -ixn;",
        "    I(AP, VSS) <+ ixn - ixp;",
        "    I(HP, VCM) <+ V(HP, VCM)/rdc;",
        "    I(LP, VCM) <+ V(LP, VCM)/rdc;",
        "    I(AP, VCM) <+ V(AP, VCM)/rdc;",
    ]
    if r2:
        text += ["    // R2 from each output to VCM (VC2N, VC2P): the output currents become "
                 "voltages", *_r_lines("2", "VC2N", "VC2P", d),
                 *(f"    I({o}, VCM) <+ g2*V({o}, VCM);" for o in ("HP", "LP", "AP"))]
    text += [
        "    // supply current of the block (the bias current enters at IB)",
        f"    I(VDD, VSS) <+ {_n(idd_per_ib(d))}*ib;",
        "  end",
        "endmodule",
        "",
    ]
    return "\n".join(text)


def write(d: FilterDesign, out: Path) -> Path:
    """out/<name>.va, the design's behavioural model."""
    path = Path(out) / f"{d.name}.va"
    path.write_text(module_text(d))
    return path


class ModelError(ngspice.SimError):
    """A behavioural model that does not compile."""


def openvaf_bin() -> str:
    exe = shutil.which("openvaf")
    if not exe:
        raise KitError("openvaf is not on PATH: the behavioural model cannot be compiled")
    return exe


def compile_va(va: Path, osdi: Path | None = None) -> Path:
    """Compile a .va to .osdi with OpenVAF (the form ngspice loads with pre_osdi); ModelError
    when it does not compile or writes nothing."""
    va = Path(va)
    if not va.is_file():
        raise ModelError(f"no behavioural model at {va}")
    osdi = Path(osdi or va.with_suffix(".osdi"))
    if osdi.exists():
        osdi.unlink()
    p = profile.run([openvaf_bin(), va.name, "-o", str(osdi.resolve())], va.parent,
                    kind=KIND_COMPILE, where=va)
    if p.returncode != 0 or not osdi.is_file():
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-8:])
        raise ModelError(f"{va} does not compile (openvaf exit {p.returncode}):\n{tail}")
    return osdi


def bench_dut(d: FilterDesign, module: str | None = None) -> str:
    """The bench's dut.spice for the model: a subckt of the design's name and pins around one
    instance of the compiled module (ngspice's OSDI device, N)."""
    pins = " ".join(flt.pins(d))
    return (f"* {d.name}: the behavioural model ({d.name}.va), compiled, loaded by pre_osdi\n"
            f".model {d.name}_behav {module or d.name}\n"
            f".subckt {d.name} {pins}\nN1 {pins} {d.name}_behav\n.ends {d.name}\n")


# what each point of the AC bench gives the comparison (filter_bench._op_figures, _ac_measures)
KEYS = ("f0ap", "f0lp", "f0hp", "lpdc", "hpinf", "phf0", "lpre", "hpre", "apre", "idd", "vib",
        "track")


def ac_points(d: FilterDesign, c: Corner, run_dir: Path, ibs: list[float],
              osdi: Path | None = None) -> list[dict]:
    """filter_bench's AC deck at the bias points given (uA), on the transistor-level netlist,
    or with `osdi` (the compiled model, copied into run_dir) on the behavioural model, whose
    predicted f0 is then the hand law's (design.gm_hand, C): one dict of KEYS per point;
    SimError when the deck does not run or a figure is missing."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    fixed = None
    if osdi is None:
        kit.write_dut(run_dir, flt.netlist(d), c)
    else:
        shutil.copyfile(osdi, run_dir / f"{d.name}.osdi")
        (run_dir / "dut.spice").write_text(bench_dut(d))
        (run_dir / "corner.lib").write_text("* the behavioural model uses no kit model\n")
        fixed = {ib: (gm_hand(d.with_(ib_ua=ib)), d.c_f) for ib in ibs}
    text = filter_bench.ac_deck(d, c, filter_bench.SHORT, fixed, list(ibs))
    if osdi is not None:
        assert text.count("\n.control\n") == 1
        text = text.replace("\n.control\n", f"\n.control\npre_osdi {d.name}.osdi\n")
    deck = run_dir / "ac.cir"
    deck.write_text(text)
    r = ngspice.run(deck)
    missing = [f"{q}_{k}" for k in range(len(ibs)) for q in KEYS if f"{q}_{k}" not in r]
    if missing:
        raise ngspice.SimError(f"{deck}: no {', '.join(missing[:6])} in its output")
    return [{"ib_ua": ib, **{q: r[f"{q}_{k}"] for q in KEYS}} for k, ib in enumerate(ibs)]


# Tolerances of the model against the transistor-level AC bench (the deviation of the model's
# figure from the transistor's), each with its reason; each catches a factor of 2 (f0, gains,
# supply), a swapped sign and a wrong pin.
# Figures quoted: `python3 -m filtertune.behav` (sweep_table) at tt.
# f0 (the AP -90 deg point), relative: the transistor's sits within its f0_tracking limit of
# gm/(2 pi C) at its operating point (+-10 %, +-15 % TIM and VM), and gm_hand within 5 % of that
# gm at the checked points (4.8 % under it at 100 uA, CM). A factor of 2 is +100 % or -50 %.
# Over the tuning sweep (10 .. 400 uA) the model's f0 is -5.8 .. +19.1 % off the transistor's.
F0_REL = 0.20
# the LP and HP -3 dB points, relative: their rows allow +-25 % about gm/(2 pi C) (the HP
# peaking, the LP path's extra pole); the model's sit at its f0.
EDGE_REL = 0.30
# passband gains, dB: the spec rows hold the transistor within +-1 dB of H0, the model gives H0
# (within 0.05 dB: |HP| at 10 f0), and 0.5 dB of margin. A factor of 2 is 6 dB; LP read at HP's
# pin is 3 dB or more off in both rows.
GAIN_DB = 1.5
# AP phase at the predicted f0, deg: the transistor's row holds -90 +- 10, the model's is -90;
# 5 deg of margin. A swapped AP sign reads +90, 180 deg off.
PHASE_DEG = 15.0
# supply current, relative: the hand sum of the mirrors' branches against the operating point
# (-0.7 % at 100 uA; the branches' shares move with IB: -9.5 % at 10 uA, +15.8 % at 400 uA).
IDD_REL = 0.20
# the IB pin's level, V: the law through one device-table point against the diode (+14 mV at
# 100 uA, -0.5 mV at 40 uA, -25 .. +25 mV over 10 .. 400 uA); a reference of half the W/L
# sits 0.11 V higher at 100 uA.
VIB_V = 0.05
# the model's f0 against the hand law it implements (design.f0_hand), %: the Verilog-A and the
# planner must be one law, to the AC grid's reading.
LAW_PCT = 1.0

TOL = {"f0ap": F0_REL, "f0lp": EDGE_REL, "f0hp": EDGE_REL, "lpdc": GAIN_DB, "hpinf": GAIN_DB,
       "phf0": PHASE_DEG, "idd": IDD_REL, "vib": VIB_V, "track": LAW_PCT}
SIGNS = ("lpre", "hpre", "apre")    # LP and AP at DC, HP at 10 f0: must agree exactly
# The figures of the tuning law, held at every point of the tuning sweep (10 .. 400 uA,
# filter_bench.ib_sweep's short form) with the tolerances above: the model is the view a tuning
# loop drives through its IB pin (issue 52: a model whose gm/Id stayed at the design's bias was
# right at 100 uA and 1.9 times the transistor's f0 at 400 uA). The gains and the LP and HP
# edges are held at the design's bias alone: away from it the transistor section leaves its own
# rows where the model keeps H0 and its f0 (`python3 -m filtertune.behav` on 69dd125: the model's
# HP gain 2.0 dB over the transistor's in TAM and VM at 10 uA, its LP 2.1 .. 3.8 dB over in TAM,
# TIM and VM at 400 uA, its TAM HP edge 31 and 56 % under the transistor's at 236 and 400 uA).
SWEEP_KEYS = ("f0ap", "phf0", "idd", "vib", "track")
_DB, _ABS = ("lpdc", "hpinf"), ("phf0", "vib", "track")


def deviation(q: str, model: float, tr: float) -> float:
    """The model's deviation from the transistor in figure q, in TOL's unit (NaN where it has
    none: a gain or a reference that is not positive). `track` is the model's own tracking
    against the hand law: its reference is 0."""
    if q == "track":
        return abs(model)
    if q in _ABS:
        return abs(model - tr)
    if model <= 0 or tr <= 0:
        return float("nan")
    return abs(20 * math.log10(model / tr)) if q in _DB else abs(model / tr - 1)


def disagreements(model: dict, tr: dict, where: str = "", keys: tuple | None = None
                  ) -> list[str]:
    """Every figure of one bias point of the model's AC bench outside its tolerance of the
    transistor's, and every output whose sign differs, each named with both values (keys: the
    TOL figures held, all by default; the signs always). A figure missing or not a finite
    number on either side is a disagreement, never a pass."""
    out = []
    for q in (*(TOL if keys is None else keys), *SIGNS):
        m, t = model.get(q), tr.get(q)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (m, t)):
            out.append(f"{where}{q}: model {m}, transistor {t}: not a number")
            continue
        if q in SIGNS:
            ok, tol = m * t > 0, "same sign"
        else:
            ok, tol = spec.within(deviation(q, m, t), None, TOL[q]), TOL[q]
        if not ok:
            out.append(f"{where}{q}: model {m:.5g}, transistor {t:.5g} (tolerance {tol})")
    return out


def sweep_disagreements(d: FilterDesign, model: list[dict], tr: list[dict]) -> list[str]:
    """disagreements over the tuning sweep (ac_points of both at the same biases): every
    figure at the design's bias, the tuning law's (SWEEP_KEYS and the signs) at every other
    point. A sweep whose biases differ between the two, or without the design's bias, fails."""
    ibs = [p.get("ib_ua") for p in model]
    if ibs != [p.get("ib_ua") for p in tr] or d.ib_ua not in ibs:
        return [f"{d.name}: the sweeps' biases differ or miss the design's {d.ib_ua:g} uA: "
                f"model {ibs}, transistor {[p.get('ib_ua') for p in tr]}"]
    out = []
    for m, t in zip(model, tr):
        keys = None if m["ib_ua"] == d.ib_ua else SWEEP_KEYS
        out += disagreements(m, t, f"{d.name} at {m['ib_ua']:g} uA: ", keys)
    return out


def check_model(d: FilterDesign, va: Path, run_dir: Path, tr: list[dict],
                c: Corner | None = None) -> list[str]:
    """Everything wrong with the model `va` of design d against the transistor's AC points
    `tr` (ac_points over the tuning sweep, filter_bench.ib_sweep, corner c, tt by default): a
    model that does not compile or whose bench does not run or measure is one failure naming
    why, else sweep_disagreements."""
    c = c or kit.corner("tt")
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    try:
        osdi = compile_va(va, Path(run_dir) / f"{d.name}.osdi")
        model = ac_points(d, c, Path(run_dir) / c.name / "model", [p["ib_ua"] for p in tr], osdi)
    except ngspice.SimError as e:           # ModelError too: does not compile
        return [f"{d.name}: {e}"]
    return sweep_disagreements(d, model, tr)


def sweep_table(run_dir: Path, c: Corner | None = None) -> str:
    """The model against the transistor at corner c (tt) over the short form's tuning sweep
    (filter_bench.ib_sweep), the default section in every mode and the low instance: one
    model and one transistor AC deck per design. A table of f0, gains, supply and V(IB), each
    as model / transistor - 1 (dB for the gains, mV for V(IB)); `*` marks a figure outside
    TOL where the gate holds it (every figure at the design's bias, SWEEP_KEYS at the others)."""
    from . import check, design
    c = c or kit.corner("tt")
    d0 = FilterDesign()
    low = design.load(Path(__file__).resolve().parents[1] / "tests" / "cases" / "instance_low.yaml")
    rows = [f"model against transistor, AC at {c.name} ({filter_bench.SHORT.ac_ppd} points a "
            "decade); f0, LP and HP edges, supply: model/transistor - 1 (%); gains: dB; AP phase "
            "at f0: deg; V(IB): mV; * outside behav.TOL where the gate holds it",
            f"{'design':9s} {'IB uA':>7s} {'f0 MHz':>7s} {'f0 %':>6s} {'f0lp %':>7s} "
            f"{'f0hp %':>7s} {'LP dB':>6s} {'HP dB':>6s} {'ph deg':>6s} {'IDD %':>6s} "
            f"{'V(IB) mV':>8s}  signs"]
    for d in [check.mode_design(d0, m) if m != "CM" else d0 for m in ("CM", "TAM", "TIM", "VM")] + [low]:
        ibs = filter_bench.ib_sweep(d, filter_bench.SHORT)
        root = Path(run_dir) / "behav" / d.name
        root.mkdir(parents=True, exist_ok=True)
        osdi = compile_va(write(d, root))
        model = ac_points(d, c, root / c.name / "model", ibs, osdi)
        tr = ac_points(d, c, root / c.name / "transistor", ibs)
        for m, t in zip(model, tr):
            keys = None if m["ib_ua"] == d.ib_ua else SWEEP_KEYS
            bad = {x.split(":")[0] for x in disagreements(m, t, keys=keys)}
            f = lambda q, v: f"{v:.1f}{'*' if q in bad else ''}"
            rows.append(
                f"{d.name:9s} {m['ib_ua']:7.2f} {t['f0ap'] / 1e6:7.3f} "
                f"{f('f0ap', 100 * (m['f0ap'] / t['f0ap'] - 1)):>6s} "
                f"{f('f0lp', 100 * (m['f0lp'] / t['f0lp'] - 1)):>7s} "
                f"{f('f0hp', 100 * (m['f0hp'] / t['f0hp'] - 1)):>7s} "
                f"{f('lpdc', 20 * math.log10(m['lpdc'] / t['lpdc'])):>6s} "
                f"{f('hpinf', 20 * math.log10(m['hpinf'] / t['hpinf'])):>6s} "
                f"{f('phf0', m['phf0'] - t['phf0']):>6s} "
                f"{f('idd', 100 * (m['idd'] / t['idd'] - 1)):>6s} "
                f"{f('vib', 1e3 * (m['vib'] - t['vib'])):>8s}  "
                + ("same" if not bad & set(SIGNS) else "DIFFER"))
    return "\n".join(rows)


if __name__ == "__main__":        # python3 -m filtertune.behav [RUN_DIR]: the sweep table
    import sys
    print(sweep_table(Path(sys.argv[1] if len(sys.argv) > 1 else "build/behav")))
