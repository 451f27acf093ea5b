"""Device characterisation of the 3.3 V FETs and the MIM cap on SKY130A.

One function per measurement: each writes a deck into a folder of its own under the run
folder it is given, runs it with `ngspice.run`, and returns plain numbers.
`python3 -m filtertune.devchar [RUN_DIR]` measures all of them (in build/devchar by default)
and prints the markdown tables of docs/device_data.md.

Conventions: every FET has its source and bulk at 0 V. The PFET runs at negative gate and
drain voltages, so all its numbers are magnitudes. W, L in um; currents in A.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .kit import CORNERS, NFET, PFET, Corner, combined_dir, fet, mim

BUILD = Path(__file__).resolve().parent.parent / "build" / "devchar"   # the report's default
MODEL = {"n": NFET, "p": PFET}
EPS_OX = 3.9 * 8.854e-12          # F/m
# The device data's three points (docs/device_data.md): typical and the FET x MIM x
# temperature x supply extremes of gm/Id; the sign-off corners are the spec table's.
DEV_CORNERS = {"tt": CORNERS["tt"],
               "ss_hot": Corner("ss_hot", fet="ss", cap="high", temp=125.0, vdd=3.0),
               "ff_cold": Corner("ff_cold", fet="ff", cap="low", temp=-40.0, vdd=3.6)}
LENGTHS = (0.5, 1.0, 2.0)
DENSITIES = (1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5, 3e-5)   # Id/(W/L), A
VTH_ICC = 1e-7                    # constant-current criterion: Id = 100 nA * W/L
GDS_DENSITY = 1e-6                # "moderate" current density for gds: Id/(W/L) = 1 uA
MC_CORNER = Corner("tt_mm", mismatch=True)


def _corner(c: str | Corner) -> Corner:
    return (DEV_CORNERS.get(c) or CORNERS[c]) if isinstance(c, str) else c


def _safe(text: str) -> str:
    return re.sub(r"[^\w]+", "_", text).strip("_")


def _deck(run_dir: Path, tag: str, corner: Corner, body: str, control: str) -> Path:
    """Write one deck (own folder per deck: ngspice.run works in the deck's folder)."""
    folder = Path(run_dir) / _safe(tag)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench.spice"
    deck.write_text(f"* {tag}\n{corner.lib_text()}.temp {corner.temp:g}\n{body}\n"
                    f".control\n{control}\n.endc\n.end\n")
    return deck


def _op(kind: str, param: str) -> str:
    return f"@m.xm1.m{MODEL[kind]}[{param}]"


def _interp(x: float, xs: list[float], ys: list[float], log: bool = False) -> float:
    """Linear (or log-x) interpolation over a monotonic rising xs."""
    f = (lambda v: math.log(v)) if log else (lambda v: v)
    for i in range(1, len(xs)):
        if xs[i - 1] <= x <= xs[i]:
            a, b = f(xs[i - 1]), f(xs[i])
            t = 0.0 if b == a else (f(x) - a) / (b - a)
            return ys[i - 1] + t * (ys[i] - ys[i - 1])
    raise ValueError(f"{x:g} outside the swept range {xs[0]:g}..{xs[-1]:g}")


@dataclass
class Sweep:
    """|Vgs| sweep at fixed |Vds| with the model's op-point values at every point."""
    vgs: list[float]
    id: list[float]
    gm: list[float]
    gds: list[float]


def gate_sweep(run_dir: Path, kind: str, w: float, l: float, vds: float,
               corner: str | Corner = "tt", vmax: float = 3.3, step: float = 0.005) -> Sweep:
    c = _corner(corner)
    s = -1.0 if kind == "p" else 1.0
    tag = f"sweep_{kind}_{c.name}_w{w:g}_l{l:g}_vds{vds:g}"
    body = (fet("m1", "d", "g", "0", "0", kind, w, l) + "\n"
            f"vd d 0 {s * vds:g}\nvg g 0 0\n")
    out = Path(run_dir).resolve() / _safe(tag) / "sweep.dat"
    ctl = (f"save v(g) i(vd) {_op(kind, 'gm')} {_op(kind, 'gds')}\n"
           f"dc vg 0 {s * vmax:g} {s * step:g}\n"
           f"let id = abs(i(vd))\nlet gm = abs({_op(kind, 'gm')})\n"
           f"let gds = abs({_op(kind, 'gds')})\nlet vgs = abs(v(g))\n"
           f"set wr_singlescale\nset wr_vecnames\n"
           f"wrdata {out} vgs id gm gds\n")
    ngspice.run(_deck(run_dir, tag, c, body, ctl))
    cols = _wrdata_single(out)
    return Sweep(*cols[1:5])


def _wrdata_single(path: Path) -> list[list[float]]:
    lines = path.read_text().splitlines()
    rows = [[float(t) for t in ln.split()] for ln in lines[1:] if ln.strip()]
    return [list(c) for c in zip(*rows)]


# --------------------------------------------------------------------------- Vth
def vth(run_dir: Path, kind: str, w: float, l: float, corner: str | Corner = "tt",
        vds: float = 1.65) -> dict[str, float]:
    """|Vth| at |Vds| = vds two ways.

    vth_cc: constant current, |Vgs| where Id = 100 nA * W/L.
    vth_ex: saturation extrapolation, the tangent of sqrt(Id) vs Vgs at its steepest point
            (gm/sqrt(Id) max) crossing zero.
    """
    sw = gate_sweep(run_dir, kind, w, l, vds, corner)
    icc = VTH_ICC * w / l
    i0 = next(i for i, x in enumerate(sw.id) if x >= icc)
    # log interpolation of Id between the bracketing points
    a, b = math.log(sw.id[i0 - 1]), math.log(sw.id[i0])
    vcc = sw.vgs[i0 - 1] + (math.log(icc) - a) / (b - a) * (sw.vgs[i0] - sw.vgs[i0 - 1])
    sq = [math.sqrt(x) for x in sw.id]
    slopes = [(sq[i + 1] - sq[i - 1]) / (sw.vgs[i + 1] - sw.vgs[i - 1])
              for i in range(1, len(sq) - 1)]
    k = max(range(len(slopes)), key=slopes.__getitem__) + 1
    vex = sw.vgs[k] - sq[k] / slopes[k - 1]
    return {"vth_cc": vcc, "vth_ex": vex}


# ----------------------------------------------------------------- gm/Id, k', gds
def gm_id_table(run_dir: Path, kind: str, l: float, corner: str | Corner = "tt",
                vds: float = 1.0, w: float = 10.0) -> dict[str, object]:
    """gm/Id at the Id/(W/L) points of DENSITIES, k' and the gds numbers at GDS_DENSITY."""
    sw = gate_sweep(run_dir, kind, w, l, vds, corner)
    ratio = w / l
    dens = [x / ratio for x in sw.id]
    gmid = [g / i if i > 0 else 0.0 for g, i in zip(sw.gm, sw.id)]
    table = {d: _interp(d, dens, gmid, log=True) for d in DENSITIES}
    # strong inversion: Id = k'/2 (W/L)(Vgs-Vt)^2  ->  gm/sqrt(Id) = sqrt(2 k' W/L)
    gsq = [g / math.sqrt(i) for g, i in zip(sw.gm, sw.id) if i > 0]
    gsq_max = max(gsq)
    kprime = gsq_max ** 2 / (2 * ratio)
    idd = GDS_DENSITY * ratio
    gm = _interp(idd, sw.id, sw.gm, log=True)
    gds = _interp(idd, sw.id, sw.gds, log=True)
    vgs = _interp(idd, sw.id, sw.vgs, log=True)
    return {"gm_id": table, "kprime": kprime, "gm_sqrt_id_max": gsq_max,
            "id": idd, "vgs": vgs, "gm": gm, "gds": gds, "ro": 1 / gds,
            "gain": gm / gds, "va": idd / gds, "gm_id_at_gds": gm / idd}


# --------------------------------------------------------------------- gate caps
def gate_caps(run_dir: Path, kind: str, corner: str | Corner = "tt", w: float = 10.0,
              lengths: tuple[float, ...] = (0.5, 1.0, 2.0, 4.0), freq: float = 1e6,
              vov: float = 0.5, vds_sat: float = 1.0) -> dict[str, object]:
    """Gate capacitance per drawn area W*L at each L, and Cox.

    cgg_lin[L]: AC, Im(Ig)/(2 pi f vg) = Cgg at |Vgs| = 3.3 V, Vds = 0 (strong inversion,
                linear region), includes overlap/fringe.
    cgs_sat[L]: op-point Cgs in saturation at |Vgs| = Vth_cc + vov, |Vds| = vds_sat.
    cox_meas:   d(Cgg_lin)/d(W*L) between the two longest lengths (overlap cancels).
    """
    c = _corner(corner)
    s = -1.0 if kind == "p" else 1.0
    res = {}
    for l in lengths:
        vt = vth(run_dir, kind, w, l, c, vds=vds_sat)["vth_cc"]
        tag = f"caps_{kind}_{c.name}_w{w:g}_l{l:g}"
        body = (fet("m1", "d", "g", "0", "0", kind, w, l) + "\n"
                f"vd d 0 0\nvg g 0 dc {s * 3.3:g} ac 1\n")
        ctl = (f"ac lin 1 {freq:g} {freq:g}\n"
               f"let cgg_ac = abs(imag(i(vg))) / (2*pi*{freq:g})\n"
               f"print cgg_ac\n"
               f"alter vd dc = {s * vds_sat:g}\nalter vg dc = {s * (vt + vov):g}\nop\n"
               f"let cgs_op = abs({_op(kind, 'cgs')})\nprint cgs_op\n")
        res[l] = ngspice.run(_deck(run_dir, tag, c, body, ctl))
    l1, l2 = lengths[-2:]
    cox = (res[l2]["cgg_ac"] - res[l1]["cgg_ac"]) / (w * (l2 - l1) * 1e-12)
    return {"cox_meas": cox, "cox_toxe": EPS_OX / 1.16e-8,
            "cgg_lin": {l: r["cgg_ac"] / (w * l * 1e-12) for l, r in res.items()},
            "cgs_sat": {l: r["cgs_op"] / (w * l * 1e-12) for l, r in res.items()}}


# ---------------------------------------------------------------------- mismatch
def kit_mismatch() -> dict[str, float]:
    """sw_mm_* matching constants from the kit's models_global.spice (V*um, fraction*um)."""
    text = (combined_dir() / "continuous" / "models_global.spice").read_text()
    out = {}
    for key, name in (("n", f"sw_mm_vth0_{NFET}"), ("p", f"sw_mm_vth0_{PFET}"),
                      ("cmim", "sw_mm_cmim")):
        m = re.search(rf"^\+\s*{re.escape(name)}\s*=\s*([-+.\deE]+)", text, re.M)
        if not m:
            raise ngspice.SimError(f"{name} not found in models_global.spice")
        out[key] = float(m.group(1))
    return out


def _stats(xs: list[float]) -> tuple[float, float]:
    mu = sum(xs) / len(xs)
    return mu, math.sqrt(sum((x - mu) ** 2 for x in xs) / (len(xs) - 1))


def _mc_loop(n: int, analysis: str, value: str) -> str:
    """The control block of a mismatch deck: samples 1 .. n, sample i drawn with seed i,
    written whole by Python (a vector handed to setseed through `$&` reads with six digits,
    issue 37), then `analysis` and `let vv = <value>`; it echoes the seed ngspice held and
    the sample (seed<i>, sample<i>)."""
    seeds = " ".join(str(i) for i in range(1, n + 1))
    return (f"foreach i {seeds}\n  setseed $i\n  echo \"seed$i = $rndseed\"\n  reset\n"
            f"  {analysis}\n  let vv = {value}\n  echo \"sample$i = $&vv\"\nend\n")


def _draws(deck: Path, n: int) -> list[float]:
    """The samples 1 .. n a mismatch deck echoed (sample<i> = value), each drawn with seed i
    (seed<i> = the seed ngspice held) and each a new draw (ngspice.check_draws)."""
    out = ngspice.run(deck)
    try:
        held = [out[f"seed{k}"] for k in range(1, n + 1)]
        xs = [out[f"sample{k}"] for k in range(1, n + 1)]
    except KeyError as e:
        raise ngspice.SimError(f"{deck}: sample or seed {e} not echoed") from None
    ngspice.check_draws(deck, list(range(1, n + 1)), held, xs)
    return xs


def mc_vgs(run_dir: Path, kind: str, w: float = 10.0, l: float = 1.0, idrain: float = 10e-6,
           n: int = 100, corner: Corner = MC_CORNER) -> dict[str, float]:
    """Monte Carlo of |Vgs| of one diode-connected FET at a fixed drain current.

    One deck: `setseed i; reset; op` per sample in a .control loop (_mc_loop).
    sigma(Vgs) ~ sigma(Vth) when gm/Id is low enough that the beta term is small.
    """
    s = -1.0 if kind == "p" else 1.0
    tag = f"mc_{kind}_w{w:g}_l{l:g}"
    # current forced into the drain (n) / out of it (p); gate tied to drain
    body = (fet("m1", "g", "g", "0", "0", kind, w, l) + "\n"
            f"ib 0 g {s * idrain:g}\n")
    xs = _draws(_deck(run_dir, tag, corner, body, _mc_loop(n, "op", "abs(v(g))")), n)
    mu, sig = _stats(xs)
    return {"mean": mu, "sigma": sig, "a_single": sig * math.sqrt(w * l),
            "n": n, "distinct": len(set(xs))}


# ----------------------------------------------------------------------- MIM cap
def mim_cap(run_dir: Path, w: float, l: float, corner: str | Corner = "tt",
            freq: float = 1e6) -> float:
    """Capacitance (F) of one cap_mim_m3_1 plate from AC: |Im(I)|/(2 pi f)."""
    c = _corner(corner)
    tag = f"mim_{c.name}_{w:g}x{l:g}"
    body = mim("c1", "t", "b", w, l) + "\nvt t 0 dc 0 ac 1\nvb b 0 0\n"
    ctl = (f"ac lin 1 {freq:g} {freq:g}\n"
           f"let cmeas = abs(imag(i(vb))) / (2*pi*{freq:g})\nprint cmeas\n")
    return ngspice.run(_deck(run_dir, tag, c, body, ctl))["cmeas"]


def mc_mim(run_dir: Path, w: float = 10.0, l: float = 10.0, n: int = 100,
           corner: Corner = MC_CORNER) -> dict[str, float]:
    """Monte Carlo of one MIM plate's capacitance (mismatch section)."""
    tag = f"mc_mim_{w:g}x{l:g}"
    body = mim("c1", "t", "b", w, l) + "\nvt t 0 dc 0 ac 1\nvb b 0 0\n"
    xs = _draws(_deck(run_dir, tag, corner, body,
                      _mc_loop(n, "ac lin 1 1e6 1e6", "abs(imag(i(vb)))/(2*pi*1e6)")), n)
    mu, sig = _stats(xs)
    return {"mean": mu, "sigma": sig, "rel": sig / mu, "n": n}


def mim_fit(c10: float, c30: float) -> tuple[float, float]:
    """Area density (F/um^2) and side growth dW (um) from 10x10 and 30x30 plates."""
    ra = (math.sqrt(c30) - math.sqrt(c10)) / 20.0
    return ra * ra, math.sqrt(c10) / ra - 10.0


# -------------------------------------------------------------------------- main
def _f(x: float, nd: int = 3) -> str:
    return f"{x:.{nd}g}"


def report(run_dir: Path = BUILD) -> str:
    L = []
    p = L.append
    p("<!-- generated by `python3 -m filtertune.devchar`; do not edit by hand -->")
    p("\n## Threshold voltage, |Vds| = 1.65 V, W = 10 um (|V|)\n")
    p("cc: constant current, Id = 100 nA * W/L. ex: saturation extrapolation of "
      "sqrt(Id) from its steepest point.\n")
    p("| device | corner | L=1 cc | L=1 ex | L=0.5 cc | L=0.5 ex |")
    p("|---|---|---|---|---|---|")
    for k in "np":
        for c in DEV_CORNERS:
            a, b = vth(run_dir, k, 10, 1, c), vth(run_dir, k, 10, 0.5, c)
            p(f"| {k}fet | {c} | {a['vth_cc']:.3f} | {a['vth_ex']:.3f} | "
              f"{b['vth_cc']:.3f} | {b['vth_ex']:.3f} |")
    tabs = {(k, c, l): gm_id_table(run_dir, k, l, c) for k in "np" for c in DEV_CORNERS
            for l in LENGTHS}
    p("\n## gm/Id (1/V) vs Id/(W/L), |Vds| = 1 V, W = 10 um\n")
    head = " | ".join(f"{d * 1e6:g}u" for d in DENSITIES)
    p(f"| device | corner | L | {head} |")
    p("|---|---|---|" + "---|" * len(DENSITIES))
    for (k, c, l), t in tabs.items():
        p(f"| {k}fet | {c} | {l:g} | " + " | ".join(f"{t['gm_id'][d]:.1f}"
                                                   for d in DENSITIES) + " |")
    p("\n## k' = mu*Cox (strong inversion) and output conductance at "
      f"Id/(W/L) = {GDS_DENSITY * 1e6:g} uA, |Vds| = 1 V, W = 10 um\n")
    p("k' = (max gm/sqrt(Id))^2 / (2 W/L) over the |Vgs| sweep (includes mobility "
      "degradation and velocity saturation, so it falls at short L).\n")
    p("| device | corner | L | k' (uA/V^2) | |Vgs| (V) | gm/Id (1/V) | gds (nS) | ro (MOhm) "
      "| gm/gds | VA (V) |")
    p("|---|---|---|---|---|---|---|---|---|---|")
    for (k, c, l), t in tabs.items():
        p(f"| {k}fet | {c} | {l:g} | {t['kprime'] * 1e6:.1f} | {t['vgs']:.3f} | "
          f"{t['gm_id_at_gds']:.1f} | {t['gds'] * 1e9:.1f} | {t['ro'] / 1e6:.2f} | "
          f"{t['gain']:.0f} | {t['va']:.1f} |")
    p("\n## Gate capacitance (tt, W = 10 um), F per drawn area W*L\n")
    p("Cgg(lin): AC at 1 MHz, |Vgs| = 3.3 V, Vds = 0. Cgs(sat): op point at |Vgs| = Vth_cc+0.5 V, "
      "|Vds| = 1 V. Both include overlap and fringe, so they rise at short L. Cox: slope of "
      "Cgg(lin) between L = 2 and 4 um; eps_ox/toxe with toxe = 11.6 nm for comparison.\n")
    p("| device | Cox meas (fF/um^2) | eps_ox/toxe | " + " | ".join(
        f"Cgg lin L={l:g}" for l in (0.5, 1, 2)) + " | " + " | ".join(
        f"Cgs sat L={l:g}" for l in (0.5, 1, 2)) + " | Cgs/Cox L=2 |")
    p("|---|---|---|---|---|---|---|---|---|---|")
    for k in "np":
        g = gate_caps(run_dir, k)
        p(f"| {k}fet | {g['cox_meas'] * 1e3:.3f} | {g['cox_toxe'] * 1e3:.3f} | "
          + " | ".join(f"{g['cgg_lin'][l] * 1e3:.3f}" for l in (0.5, 1.0, 2.0)) + " | "
          + " | ".join(f"{g['cgs_sat'][l] * 1e3:.3f}" for l in (0.5, 1.0, 2.0))
          + f" | {g['cgs_sat'][2.0] / g['cox_meas']:.2f} |")
    mm = kit_mismatch()
    p("\n## Vth mismatch (tt_mm, 100 samples, W/L = 10/1, Id = 10 uA, diode-connected)\n")
    p("The kit draws one threshold shift per instance: sigma(Vth) = sw_mm_vth0/sqrt(W*L*mult). "
      "Pelgrom A_VT (sigma of a pair difference times sqrt(WL)) = sqrt(2) * that.\n")
    p("| device | kit sw_mm_vth0 (mV*um) | MC sigma(Vgs) (mV) | MC sigma*sqrt(WL) (mV*um) "
      "| A_VT pair (mV*um) | mean |Vgs| (V) |")
    p("|---|---|---|---|---|---|")
    for k in "np":
        r = mc_vgs(run_dir, k)
        p(f"| {k}fet | {mm[k] * 1e3:.1f} | {r['sigma'] * 1e3:.2f} | "
          f"{r['a_single'] * 1e3:.2f} | {r['a_single'] * 1e3 * math.sqrt(2):.1f} | "
          f"{r['mean']:.3f} |")
    p("\n## MIM cap cap_mim_m3_1 (AC at 1 MHz)\n")
    p("C = Ca*(W+dW)*(L+dW); Ca and dW solved from the two square plates.\n")
    p("| corner | 10x10 (fF) | 30x30 (fF) | Ca (fF/um^2) | dW (um) |")
    p("|---|---|---|---|---|")
    for cn, c in (("tt (nom)", "tt"), ("cap low", Corner("cap_low", cap="low")),
                  ("cap high", Corner("cap_high", cap="high"))):
        a, b = mim_cap(run_dir, 10, 10, c), mim_cap(run_dir, 30, 30, c)
        ca, dw = mim_fit(a, b)
        p(f"| {cn} | {a * 1e15:.2f} | {b * 1e15:.2f} | {ca * 1e15:.3f} | {dw:.3f} |")
    r = mc_mim(run_dir)
    p(f"\nMismatch: kit sw_mm_cmim = {mm['cmim']:.2e}, sigma(C)/C = sw_mm_cmim/sqrt(Weff*Leff um^2) "
      f"per plate. MC 10x10 (100 samples): sigma/C = {r['rel'] * 100:.3f} % "
      f"(kit formula {mm['cmim'] / 10.15 * 100:.3f} %).")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.stdout.write(report(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD))
