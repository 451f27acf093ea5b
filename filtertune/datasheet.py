"""`filtertune datasheet DIR`: a datasheet a designer can hand on, from a checked design.

Reads DIR/results.json and DIR/figures.json (written by `filtertune check`) and the Bode data
the AC bench left in DIR/run/<corner>/<mode>/; writes DIR/datasheet.md with PNG plots beside it.
After `filtertune signoff DIR`, DIR/signoff/signoff.json too: a post-layout column beside the
schematic's for every key it measured (each corner, each <corner>@lock) and the Sign-off
section. tests/test_datasheet.py holds every cell against the figure it stands for (issue 56).
"""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import design, filter_bench, spec  # noqa: E402


def _bode(path: Path) -> dict[str, np.ndarray]:
    """wrdata of lpdb hpdb apdb php: (x, y) column pairs."""
    a = np.loadtxt(path)
    return {"f": a[:, 0], "lp": a[:, 1], "hp": a[:, 3], "ap": a[:, 5], "ph": a[:, 7]}


def _save(fig, out: Path, name: str) -> str:
    fig.tight_layout()
    fig.savefig(out / name, dpi=110)
    plt.close(fig)
    return name


def plot_bode(out: Path, d: design.FilterDesign, corners: list[str], mode: str) -> str | None:
    k = filter_bench.ib_sweep(d, filter_bench.SHORT).index(d.ib_ua) if mode == "cm" else 0
    data = {c: out / "run" / c / mode / f"bode_{k}.txt" for c in corners}
    data = {c: _bode(p) for c, p in data.items() if p.exists()}
    if not data:
        return None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for c, b in data.items():
        for key, ls in (("lp", "-"), ("hp", "--"), ("ap", ":")):
            ax1.semilogx(b["f"], b[key] - (b["lp"][0] if mode != "cm" else 0), ls,
                         label=f"{key.upper()} {c}")
        ax2.semilogx(b["f"], b["ph"], label=f"AP {c}")
    ax1.set_ylim(-40, 6)
    ax1.set_ylabel("gain (dB, rel. LP at DC)" if mode != "cm" else "current gain (dB)")
    ax1.legend(ncol=3, fontsize=7)
    ax1.grid(True, which="both", alpha=0.3)
    ax2.axhline(-90, color="k", lw=0.5)
    ax2.set_ylabel("AP phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.set_ylim(-400, 20)
    ax2.grid(True, which="both", alpha=0.3)
    ax1.set_title(f"{d.name}: {mode.upper()} LP / HP / AP")
    return _save(fig, out, f"bode_{mode}.png")


def plot_tuning(out: Path, figs: dict) -> str | None:
    fig, ax = plt.subplots(figsize=(7, 4))
    for c, f in figs.items():
        sweep = f.get("cm_sweep")
        if not sweep:
            continue
        ib = [p["ib_ua"] for p in sweep]
        ax.loglog(ib, [p["f0ap"] / 1e6 for p in sweep], "o-", label=f"f0 measured {c}")
        ax.loglog(ib, [p["f0pred"] / 1e6 for p in sweep], "x--", label=f"gm/(2 pi C) {c}")
    ax.set_xlabel("IB (uA)")
    ax.set_ylabel("f0 (MHz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Tuning: AP f0 against bias, beside gm/(2 pi C) from the operating point")
    return _save(fig, out, "tuning.png")


def plot_thd(out: Path, figs: dict) -> str | None:
    fig, ax = plt.subplots(figsize=(7, 4))
    for c, f in figs.items():
        for mode, unit in (("cm", "uA"), ("vm", "mV")):
            curve = f.get(f"{mode}_thd_curve")
            if curve:
                a, t = zip(*curve)
                ax.loglog(a, t, "o-", label=f"{mode.upper()} {c} ({unit} peak)")
    ax.axhline(filter_bench.THD_LIMIT_PCT, color="k", lw=0.5)
    ax.set_xlabel("input amplitude (uA or mV peak)")
    ax.set_ylabel("THD of AP at f0 (%)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    return _save(fig, out, "thd.png")


def plot_mc(out: Path, figs: dict) -> str | None:
    for c, f in figs.items():
        err = f.get("mc_err")
        if err:
            fig, ax = plt.subplots(figsize=(6, 3.5))
            ax.hist(err, bins=12)
            ax.set_xlabel("slave f0 error against the reference (%)")
            ax.set_ylabel("samples")
            ax.set_title(f"Monte Carlo at {c}: {len(err)} samples, seed {f['mc_seed']}, "
                         f"sigma {f['mc_sigma']:.2f} %")
            return _save(fig, out, "mc.png")
    return None


def plot_lock(out: Path, figs: dict) -> str | None:
    """The PLL's lock transient per corner: control voltage and feedback period error, from the
    waveform the lock bench left in DIR/run/<corner>/pll/lock/lock.txt."""
    from .pll import loop_bench
    from .pll.design import PLLDesign
    data = {c: out / "run" / c / "pll" / "lock" / "lock.txt" for c in figs}
    data = {c: p for c, p in data.items() if p.exists()}
    if not data:
        return None
    tref = 1 / PLLDesign().f_ref_hz
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for c, p in data.items():
        a, _ = loop_bench._load(p)
        t, fb, vc = a[:, 0], a[:, 1], a[:, 2]
        edges = loop_bench._rising(t, fb, 0.5 * fb.max())
        lock = figs[c].get("lock_time")
        ax1.plot(t * 1e6, vc, label=f"{c} (lock {lock:.2f} us)" if lock else c)
        ax2.plot(edges[1:] * 1e6, 100 * (np.diff(edges) / tref - 1), ".-", label=c)
    tol = spec.limits("gates", "lock_band")[1]
    for y in (-tol, tol):
        ax2.axhline(y, color="k", lw=0.5)
    ax1.set_ylabel("VC (V)")
    ax1.legend(fontsize=7)
    ax1.grid(True, alpha=0.3)
    ax1.set_title("PLL lock from a cold start (loop filter at 0 V)")
    ax2.set_ylim(-20, 20)
    ax2.set_ylabel("feedback period / T_ref - 1 (%)")
    ax2.set_xlabel("time (us)")
    ax2.legend(fontsize=7)
    ax2.grid(True, alpha=0.3)
    return _save(fig, out, "pll_lock.png")


def render_layout(out: Path, name: str) -> str | None:
    """A PNG of DIR/<name>.gds drawn by KLayout (its own layer colours)."""
    gds = out / f"{name}.gds"
    if not gds.exists():
        return None
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "layout.png"), 1000, 600)
    return "layout.png"


def _tables(rows: list[dict], post: list[dict] | None = None) -> list[str]:
    """One table per operating point of the spec table (the design's bias, the lock bias),
    each with the post-layout rows of its own operating point (issue 56: the sign-off's rows
    at <corner>@lock were never printed; the lock table had no post-layout column)."""
    out = []
    for op in spec.load()["operating_points"]:
        sel, psel = ([r for r in rs if spec.split_key(r["corner"])[1] == op]
                     for rs in (rows, post or []))
        if sel or psel:
            out += ["", f"### At the {op} bias" + ("" if op == "design" else
                                                  " (<corner>@lock)"), "",
                    *_table(sel, psel)]
    return out


def _limits(r: dict) -> str:
    """A row's own limits as a designer reads them: 'min .. max', '>= min' or '<= max'."""
    fmt = lambda v: f"{v:.4g}"
    if r["min"] is not None and r["max"] is not None:
        return f"{fmt(r['min'])} .. {fmt(r['max'])}"
    return f">= {fmt(r['min'])}" if r["min"] is not None else f"<= {fmt(r['max'])}"


def _table(rows: list[dict], post: list[dict] | None = None) -> list[str]:
    """Spec rows per corner; with post (signoff.json rows), a post-layout column per corner.
    Where a parameter's limits differ between its cells (limits that scale with each lock
    point's own bias), the min and max columns read "per cell" and every cell carries its own
    limits beside its verdict (issue 37: a single printed maximum of 0.7928 mA stood over a
    cell reading 1.668 (pass), judged against its own, higher, limit)."""
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    # a post-layout column per corner the sign-off measured, in the schematic columns' order,
    # then any corner the check did not run (the sign-off's own corners; issue 56)
    pcorners = list(dict.fromkeys(r["corner"] for r in post or []))
    pcorners = [c for c in corners if c in pcorners] + [c for c in pcorners if c not in corners]
    params = list(dict.fromkeys(r["parameter"] for r in [*rows, *(post or [])]))
    by = {(r["parameter"], r["corner"]): r for r in rows}
    pby = {(r["parameter"], r["corner"]): r for r in post or []}
    cols = [(c, by) for c in corners] + [(c, pby) for c in pcorners]
    head = ["parameter", "unit", "min", "max", "hand", *corners,
            *(f"{c} post-layout" for c in pcorners)]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    fmt = lambda v: "" if v is None else f"{v:.4g}"
    for p in params:
        mine = [src[(p, c)] for c, src in cols if (p, c) in src]
        any_r = mine[0]
        one = len({(r["min"], r["max"]) for r in mine}) == 1
        cells = []
        for c, src in cols:
            r = src.get((p, c))
            if r is None:
                cells.append("")
                continue
            verdict = r["status"] if one else f"{r['status']}; {_limits(r)}"
            cells.append(verdict if r["value"] is None else f"{fmt(r['value'])} ({verdict})")
        lo, hi = (fmt(any_r["min"]), fmt(any_r["max"])) if one else ("per cell", "per cell")
        lines.append("| " + " | ".join([p, any_r["unit"], lo, hi, fmt(any_r["hand"]), *cells])
                     + " |")
    return lines


def write(out: Path) -> Path:
    out = Path(out)
    for f in ("results.json", "figures.json", "design.yaml"):
        if not (out / f).exists():
            raise FileNotFoundError(f"{out / f} is missing: run `filtertune check {out}` first")
    d = design.load(out / "design.yaml")
    rows = json.loads((out / "results.json").read_text())
    figs = json.loads((out / "figures.json").read_text())
    corners = list(figs)
    sign = out / "signoff" / "signoff.json"
    so = json.loads(sign.read_text()) if sign.exists() else None
    md = [f"# {d.name}: EXCCTA first-order universal filter, datasheet", "",
          f"C = {d.c_pf} pF, IB = {d.ib_ua} uA, VDD = {d.vdd} V, mode {d.mode}. "
          f"Figures measured by `filtertune check` (short benches) at {', '.join(corners)}; "
          "limits from spec/datasheet.yaml.", "", "## Specification", "",
          *_tables(rows, so["rows"] if so else None), ""]
    md += ["## Supply current", ""]
    md += [f"- {c}: {1e3 * f['cm_idd_filter']:.3f} mA" for c, f in figs.items()
           if "cm_idd_filter" in f]
    md += [f"- PLL at {c} (PFD, charge pump, V-to-I, VCO; slave apart): {1e3 * f['idd_pll']:.3f} mA"
           for c, f in figs.items() if "idd_pll" in f]
    at_design = [c for c in corners if spec.split_key(c)[1] == "design"]
    plots = [("Bode plots, current mode", plot_bode(out, d, at_design, "cm"))]
    plots += [(f"Bode plots, {m.upper()}", plot_bode(out, d, at_design, m))
              for m in ("tam", "tim", "vm")]
    plots += [("Tuning", plot_tuning(out, figs)), ("THD against amplitude", plot_thd(out, figs)),
              ("Monte Carlo: slave against master", plot_mc(out, figs)),
              ("PLL lock transient", plot_lock(out, figs))]
    plots.append(("Layout (KLayout)", render_layout(out, d.name)))
    if so:
        w, h = so["area_um"]
        md += ["", "## Sign-off", "",
               f"- area {w:.1f} um x {h:.1f} um = {w * h / 1e6:.4f} mm^2 (capacitor included)",
               f"- DRC: Magic {so['drc_magic']}, KLayout {so['drc_klayout']}; LVS: {so['lvs_verdict']}",
               f"- post-layout rows in spec: {so['spec_ok']} (details: signoff/signoff.md)"]
    for title, png in plots:
        if png:
            md += ["", f"## {title}", "", f"![{title}]({png})"]
    path = out / "datasheet.md"
    path.write_text("\n".join(md) + "\n")
    return path
