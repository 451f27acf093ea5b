"""Corner sweep on the schematic (`filtertune corners`): the default section in every mode and
the PLL's blocks at every point of FET corner x temperature x supply x MIM corner x resistor
corner, with cheap figures per point, written as docs/corners.md. The sign-off corners of
spec/datasheet.yaml are chosen from it: each row's worst point is among them (`choose`).

Per point (one worker process, one ngspice run at a time):
- CM, AC over the bias range (the check's bias points): the CM rows at the design's bias
  (IB = 100 uA) and the tuning range (f0_min, f0_max: the ends of the bias range in which the
  gain and flatness rows pass, filter_bench.valid_range);
- the lock bias: where the section's AP f0 equals the PLL's reference (the loop locks the slave
  there, within its slave error), and the CM rows at that bias (an AC run of its own);
- TAM, TIM and VM at the design's bias (R1/R2 from the hand model fitted at the point);
- the charge pump's mismatch over the loop's control range;
- the PLL's V-to-I and splitter: the control voltage at the lock bias, the slave's bias at the
  ends of the charge pump's range and the section f0 there (the VCO's open-loop range, as the
  slave section's f0), and the PLL's supply at its operating point at the lock bias.
"""
from __future__ import annotations

import itertools
import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import check, filter_bench, spec
from .design import FilterDesign
from .kit import Corner

GRID = {"fet": ("tt", "ss", "ff", "sf", "fs"), "temp": (-40.0, 27.0, 125.0),
        "vdd": (3.0, 3.3, 3.6), "cap": ("low", "nom", "high"), "res": ("low", "nom", "high")}
# rows of the spec table the sweep measures, per operating point of the spec table
CM_ROWS = ("f0_tracking", "ap_flatness", "ap_phase_f0", "lp_gain", "hp_gain", "lp_f0", "hp_f0",
           "idd_filter")
MODE_ROWS = tuple(f"{m}_{r}" for m in ("tam", "tim", "vm")
                  for r in ("lp_gain", "hp_gain", "lp_f0", "hp_f0", "f0_tracking", "ap_flatness"))
RANGE_ROWS = ("f0_min", "f0_max")
TIE = 1e-6          # margins this close (in the row's unit) are the same worst point


def name(fet: str, temp: float, vdd: float, cap: str, res: str) -> str:
    """A point's name: FET, temperature, supply, MIM and resistor corner (ss_125_3v6_ch_rn)."""
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{fet}_{t}_{vdd:.1f}".replace(".", "v") + f"_c{cap[0]}_r{res[0]}"


def points() -> list[Corner]:
    return [Corner(name(f, t, v, c, r), fet=f, cap=c, temp=t, vdd=v, res=r)
            for f, t, v, c, r in itertools.product(*GRID.values())]


def _lock_ib(pts: list[dict], f_ref: float) -> float:
    """The bias (uA) at which the AP f0 equals f_ref, log-log interpolated over the sweep;
    NaN when the sweep never reaches it."""
    ib = np.log([p["ib_ua"] for p in pts])
    f0 = np.log([p["f0ap"] for p in pts])
    if not f0[0] <= math.log(f_ref) <= f0[-1]:
        return float("nan")
    return float(math.exp(np.interp(math.log(f_ref), f0, ib)))


def _value(row: str, figs: dict, ib_ua: float) -> float | None:
    """The row's value in its unit, from figures under the spec table's figure names; a row
    that scales with the bias (idd_filter) is given per 100 uA of IB, so the default
    section's limit applies at every bias."""
    p = spec.load()["parameters"][row]
    v = figs.get(p["figure"])
    k = ib_ua / FilterDesign().ib_ua if p.get("scales_with") == "ib" else 1.0
    return None if v is None or v != v else float(v) * float(p.get("scale", 1.0)) / k


def margin(row: str, value: float) -> float:
    """Distance from the nearer limit (negative outside), in the row's unit."""
    lo, hi = spec.limits("parameters", row)
    return min(value - lo if lo is not None else math.inf, hi - value if hi is not None else math.inf)


def measure_point(c: Corner, run_dir: Path) -> dict:
    """Every figure of one point: {operating point: {row: value}} and the loop's figures."""
    from .pll import loop_bench
    from .pll.design import PLLDesign
    d, pd = FilterDesign(), PLLDesign()
    run_dir = Path(run_dir)
    ibs = filter_bench.ib_sweep(d, filter_bench.SHORT)
    pts = filter_bench.ac_points(d, c, run_dir / "cm", ibs)
    cm = lambda pt: {f"cm_{k}": v for k, v in filter_bench.point_figures(d, pt).items()}
    design = pts[ibs.index(d.ib_ua)]
    rows = {"design": {r: _value(r, cm(design), d.ib_ua) for r in CM_ROWS}}
    lo, hi = filter_bench.valid_range(d, pts)
    rows["design"].update(
        f0_min=None if lo is None else pts[lo]["f0ap"] / 1e6,
        f0_max=None if hi is None else pts[hi]["f0ap"] / 1e6)
    ib_lock = _lock_ib(pts, pd.f_ref_hz)
    # where no bias puts f0 at the reference, or the bias block cannot reach it, the lock rows
    # are not measured: None, the worst of each (worst_sets), never left out
    rows["lock"] = {r: None for r in (*CM_ROWS, "idd_pll")}
    if ib_lock == ib_lock:
        at = filter_bench.ac_points(d, c, run_dir / "lock", [round(ib_lock, 3)])[0]
        rows["lock"].update({r: _value(r, cm(at), ib_lock) for r in CM_ROWS})
    for mode in ("TAM", "TIM", "VM"):
        f = filter_bench.measure(check.mode_design(d, mode), c, run_dir / mode.lower(),
                                 sweep=False, thd=False, ap2=False)
        key = {f"{mode.lower()}_{k}": v for k, v in f.items()}
        rows["design"].update({r: _value(r, key, d.ib_ua) for r in MODE_ROWS
                               if r.startswith(mode.lower())})
    rows["design"]["cp_mismatch"] = loop_bench.cp_mismatch(c, run_dir / "cp")["cp_mismatch"]
    bias = loop_bench.bias_curve(pd, c, run_dir / "bias")
    m = spec.limits("blocks", "cp_range_margin")[1]
    ib_ends = np.interp([m, c.vdd - m], bias["vc"], bias["ib_slave"]) * 1e6
    f_of = lambda ib: float(np.exp(np.interp(np.log(max(ib, 1e-3)), np.log(ibs),
                                             np.log([p["f0ap"] for p in pts])))) / 1e6
    loop = {"ib_lock_ua": ib_lock, "f_ref_mhz": pd.f_ref_hz / 1e6,
            "ib_slave_ends_ua": [float(x) for x in ib_ends],
            "vco_f_ends_mhz": [f_of(x) for x in ib_ends],
            "ib_valid_ua": [None if lo is None else pts[lo]["ib_ua"],
                            None if hi is None else pts[hi]["ib_ua"]]}
    if ib_lock == ib_lock and bias["ib_slave"].max() * 1e6 >= ib_lock:
        vc = float(np.interp(ib_lock * 1e-6, bias["ib_slave"], bias["vc"]))
        loop["vc_lock"] = vc
        rows["lock"]["idd_pll"] = 1e3 * loop_bench.idd_op(pd, c, run_dir / "idd", vc)
    return {"point": c.name, "fet": c.fet, "temp": c.temp, "vdd": c.vdd, "cap": c.cap,
            "res": c.res, "f0_mhz": design["f0ap"] / 1e6, "rows": rows, "loop": loop}


def _one(c: Corner, run_dir: str) -> dict:
    try:
        return measure_point(c, Path(run_dir))
    except Exception as e:                      # a point that fails is reported, not hidden
        return {"point": c.name, "fet": c.fet, "temp": c.temp, "vdd": c.vdd, "cap": c.cap,
                "res": c.res, "error": f"{type(e).__name__}: {str(e)[:300]}"}


def sweep(run_dir: Path, pts: list[Corner] | None = None, workers: int | None = None,
          log=print) -> list[dict]:
    """Every point in parallel (one process each); results also in run_dir/corners.json."""
    pts = pts or points()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out, t0 = [], time.monotonic()
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as ex:
        futs = {ex.submit(_one, c, str(run_dir / c.name)): c for c in pts}
        for n, fut in enumerate(as_completed(futs), 1):
            r = fut.result()
            out.append(r)
            log(f"[{n}/{len(futs)}] {r['point']}{' ERROR ' + r['error'] if 'error' in r else ''}"
                f" ({time.monotonic() - t0:.0f} s)")
    order = {k: {v: i for i, v in enumerate(vs)} for k, vs in GRID.items()}
    out.sort(key=lambda r: [order[k][r[k]] for k in GRID])
    (run_dir / "corners.json").write_text(json.dumps(out, indent=1))
    (run_dir / "meta.json").write_text(json.dumps(
        {"minutes": round((time.monotonic() - t0) / 60, 1),
         "workers": workers or len(os.sched_getaffinity(0))}))
    return out


def _name_of(r: dict) -> str:
    return name(r["fet"], float(r["temp"]), float(r["vdd"]), r["cap"], r["res"])


def worst_sets(results: list[dict]) -> dict[tuple[str, str], tuple[float, float, set[str]]]:
    """(row, operating point) -> (worst value, its margin, every point within TIE of it). A
    figure that could not be measured at a point (None, NaN: f0_min is None exactly when the
    design's own bias fails the range rows) is that row's worst there, margin -inf; a point
    that failed to measure at all fails the sweep, naming it: a hole in the sweep would leave
    its rows' worst points unknown."""
    bad = [f"{r['point']}: {r['error']}" for r in results if "error" in r]
    if bad:
        raise RuntimeError(f"{len(bad)} corner point(s) failed to measure: " + "; ".join(bad))
    by: dict[tuple[str, str], dict[str, tuple[float, float]]] = {}
    for r in results:
        for op, rows in r["rows"].items():
            for row, v in rows.items():
                unmeasured = v is None or v != v
                by.setdefault((row, op), {})[_name_of(r)] = \
                    (float("nan"), -math.inf) if unmeasured else (v, margin(row, v))
    out = {}
    for k, pts in by.items():
        v, m = min(pts.values(), key=lambda x: x[1])
        out[k] = (v, m, {n for n, (_, mm) in pts.items() if mm <= m + TIE})
    return out


def choose(results: list[dict], keep=("tt_27_3v3_cn_rn",)) -> dict[str, list[str]]:
    """The sign-off set: `keep` (the typical point) and, greedily, the points that hold the
    most rows' worst points until every row's is held; among equal choices the point with
    fewer MIM and resistor corners off nominal. Point -> the rows it is worst for."""
    need = {k: pts for k, (_, _, pts) in worst_sets(results).items()}
    chosen: dict[str, list[str]] = {p: [] for p in keep}
    for p in keep:
        for k in [k for k, pts in need.items() if p in pts]:
            chosen[p].append(f"{k[0]}@{k[1]}")
            del need[k]
    off = lambda p: (p.split("_")[3] != "cn") + (p.split("_")[4] != "rn")
    while need:
        count: dict[str, int] = {}
        for pts in need.values():
            for p in pts:
                count[p] = count.get(p, 0) + 1
        p = min(count, key=lambda x: (-count[x], off(x), x))
        chosen[p] = [f"{k[0]}@{k[1]}" for k, pts in need.items() if p in pts]
        need = {k: pts for k, pts in need.items() if p not in pts}
    return chosen


def _f(v, n=4) -> str:
    return "" if v is None or v != v else f"{v:.{n}g}"


def report(results: list[dict], meta: dict | None = None, study: list | None = None) -> str:
    """docs/corners.md: how it was made, the sign-off set it gives, the worst point of every
    row, and every point."""
    sheet = spec.load()
    spec_points = {name(c["fet"], float(c["temperature"]), float(c["vdd"]), c["cap"], c["res"]): n
                   for n, c in sheet["corners"].items()}
    failed = [r for r in results if "error" in r]
    lines = [
        "<!-- generated by `filtertune corners`; do not edit by hand -->",
        "# Corner sweep on the schematic", "",
        f"{len(results)} points: FET {', '.join(GRID['fet'])} x "
        f"{', '.join(f'{t:g}' for t in GRID['temp'])} C x "
        f"{', '.join(f'{v:g}' for v in GRID['vdd'])} V x MIM {', '.join(GRID['cap'])} x "
        f"resistor {', '.join(GRID['res'])} (the kit's continuous parameter files)"
        + (f"; {meta['minutes']:.0f} min with {meta['workers']} ngspice runs in parallel on "
           "the machine that wrote this." if meta else "."),
        "The default section (10 pF) and the PLL's blocks; what is measured and how: "
        "`filtertune/corner_sweep.py`. Operating points (spec table `operating_points`): "
        "design (IB = 100 uA) and lock (the bias at which the section's f0 is the PLL's "
        "reference, where the loop runs the slave; estimated here, measured by the loop at the "
        "sign-off corners). idd_filter at the lock bias is given per 100 uA of IB; idd_pll is "
        "the PLL's supply at its operating point at the lock bias (the lock transient of the "
        "check measures it at the sign-off corners). A point is named FET_temperature_supply_"
        "MIM_resistor (c: MIM, r: resistor; l, n, h).",
        *([f"Points that failed: " + ", ".join(f"{r['point']} ({r['error']})" for r in failed)]
          if failed else []), "",
        "## Sign-off set", "",
        "The typical point and, greedily, the points that are the worst of the most rows until "
        "every row's worst point is in the set (`corner_sweep.choose`). Spec corner: the name "
        "of that point in spec/datasheet.yaml.", "",
        "| point | spec corner | worst point of |", "|---|---|---|"]
    for p, rows in choose(results).items():
        lines.append(f"| {p} | {spec_points.get(p, '**not in the spec**')} | "
                     f"{', '.join(sorted(rows)) or 'typical'} |")
    lines += ["", "## Worst point of every row", "",
              "Margin: distance from the nearer limit in the row's unit (negative: out of "
              "spec). Points: every point within 1e-6 of that margin (a row that does not "
              "depend on the MIM or resistor corner has the same worst at each).", "",
              "| row | operating point | value | limits | margin | worst points |",
              "|---|---|---|---|---|---|"]
    for (row, op), (v, m, pts) in sorted(worst_sets(results).items()):
        lo, hi = spec.limits("parameters", row)
        lines.append(f"| {row} | {op} | {_f(v)} | {_f(lo)} .. {_f(hi)} "
                     f"{sheet['parameters'][row]['unit']} | {_f(m, 3)} | "
                     f"{', '.join(sorted(pts))} |")
    if study:
        lines += ["", "## Extraction style per sign-off corner", "",
                  "Post-layout AC rows of the default section in every mode at each point of the "
                  "set, extracted in each Magic style (`corner_sweep.style_study`): the style "
                  "chosen leaves the least margin on the rows that point is the worst of (at "
                  "the design's bias). Rows the post-layout benches do not give (PLL, tuning "
                  "range) leave the choice to the spec table's reason.", "",
                  "| point | chosen | row: " + " / ".join(STYLES) + " |", "|---|---|---|"]
        for p, (style, rows) in pick_styles(study, choose(results)).items():
            cells = "; ".join(f"{r}: " + " / ".join(_f(v[s], 3) for s in STYLES)
                              for r, v in rows) or "none"
            lines.append(f"| {p} | {style} | {cells} |")
    cols = [("design", r) for r in ("f0_tracking", "lp_gain", "hp_gain", "ap_flatness",
                                    "idd_filter", "f0_min", "f0_max", "tam_hp_gain",
                                    "vm_hp_gain", "tim_f0_tracking", "cp_mismatch")] + \
        [("lock", r) for r in ("lp_gain", "hp_gain", "ap_flatness", "idd_pll")]
    lines += ["", "## Every point", "",
              "f0 at IB = 100 uA (MHz); lock: the slave's bias at the reference (uA); valid: the "
              "bias range in which the gain and flatness rows pass (uA); VCO: the section f0 at "
              "the slave's bias at the ends of the charge pump's range (MHz); then rows as "
              "`operating point: row`.", "",
              "| point | f0 | lock | valid | VCO | " + " | ".join(f"{o}: {r}" for o, r in cols)
              + " |", "|---|---|---|---|---|" + "---|" * len(cols)]
    for r in results:
        if "error" in r:
            lines.append(f"| {_name_of(r)} | error |" + " |" * (len(cols) + 3))
            continue
        lp = r["loop"]
        v = lp["ib_valid_ua"]
        lines.append(
            f"| {_name_of(r)} | {_f(r['f0_mhz'])} | {_f(lp['ib_lock_ua'], 3)} | "
            f"{_f(v[0], 3)} .. {_f(v[1], 3)} | "
            f"{_f(lp['vco_f_ends_mhz'][0], 3)} .. {_f(lp['vco_f_ends_mhz'][1], 3)} | "
            + " | ".join(_f(r["rows"].get(o, {}).get(row), 3) for o, row in cols) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ extraction style per corner
STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)", "ngspice(hrlc)", "ngspice(lrhc)")


def _post_rows(d: FilterDesign, c: Corner, run_dir: Path, dut: str) -> dict[str, float]:
    """The default section's rows after extraction at corner c (design bias, AC benches)."""
    from . import signoff_flow
    pre = filter_bench.measure(d, c, run_dir / "pre", sweep=False, thd=False, ap2=False)
    post = filter_bench.measure(d, c, run_dir / "post", dut=dut, sweep=False, thd=False,
                                ap2=False, fixed=filter_bench.fixed_from(pre))
    figs = signoff_flow._figs_for_spec(post, d)
    return {r: _value(r, figs, d.ib_ua) for r in CM_ROWS + MODE_ROWS
            if spec.load()["parameters"][r]["figure"] in figs}


def _style_task(d: FilterDesign, c: Corner, style: str, run_dir: str, dut: str) -> tuple:
    return d.mode, c.name, style, _post_rows(d, c, Path(run_dir), dut)


def style_study(run_dir: Path, corners: dict[str, Corner], workers: int | None = None,
                log=print) -> list[tuple]:
    """Post-layout AC rows of the default section in every mode, extracted in every style of
    STYLES, at every corner given: [(mode, corner, style, {row: value})]."""
    from . import signoff, signoff_flow
    from .layout import block
    run_dir = Path(run_dir)
    base = FilterDesign()
    out, futs = [], {}
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as ex:
        for mode in ("CM", "TAM", "TIM", "VM"):
            d = base if mode == "CM" else check.mode_design(base, mode)
            folder = run_dir / "layout" / d.name
            gds = block.write_gds(d, folder)
            for style in STYLES:
                rc = signoff.extract_rc(gds, d.name, folder, style)
                dut = signoff_flow.wrap_extracted(rc, d)
                for n, c in corners.items():
                    sub = run_dir / d.name / n / style.replace("(", "_").replace(")", "")
                    futs[ex.submit(_style_task, d, c, style, str(sub), dut)] = (mode, n, style)
        for k, fut in enumerate(as_completed(futs), 1):
            out.append(fut.result())
            log(f"[{k}/{len(futs)}] {' '.join(futs[fut])}")
    return out


def pick_styles(study: list[tuple], rows_of: dict[str, list[str]]) -> dict[str, tuple[str, list]]:
    """Per corner: the style that leaves the least margin on the rows that corner is the worst
    point of (the `choose` rows), and the (row, value per style) behind it."""
    by: dict[tuple[str, str], dict[str, float]] = {}
    for _, corner, style, rows in study:
        by.setdefault((corner, style), {}).update(rows)
    out = {}
    for corner, worst_rows in rows_of.items():
        names = [r.split("@")[0] for r in worst_rows if r.split("@")[0] in
                 next(iter(v for (c, _), v in by.items() if c == corner), {})]
        if not names:
            out[corner] = ("ngspice()", [])
            continue
        score = {s: min(margin(r, by[(corner, s)][r]) for r in names) for s in STYLES}
        out[corner] = (min(STYLES, key=lambda s: (score[s], s != "ngspice()")),
                       [(r, {s: by[(corner, s)][r] for s in STYLES}) for r in sorted(set(names))])
    return out
