"""`filtertune check`: run the short benches of every mode at every corner in parallel,
hold each figure against spec/datasheet.yaml, print one table and write results.json."""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import FIRST_COMPLETED, Executor, ThreadPoolExecutor, wait
from pathlib import Path

from . import design, filter_bench, kit, mc, spec

# What each mode's bench runs (the project's list): tuning sweep, THD, second-order AP.
PLAN = {"CM": dict(sweep=True, thd=True, ap2=True),
        "TAM": dict(sweep=False, thd=False, ap2="CM"),
        "TIM": dict(sweep=False, thd=False, ap2=False),
        "VM": dict(sweep=False, thd=True, ap2=False)}


def mode_design(d: design.FilterDesign, mode: str) -> design.FilterDesign:
    return d.with_(mode=mode, name=f"{d.name}_{mode.lower()}")


def bench_plan(d: design.FilterDesign, mode: str) -> dict:
    """The benches of one mode (PLAN), with the TAM cascade's second section as a CM design
    (spec row tam_ap2_phase_f0, paper Fig. 19b)."""
    plan = dict(PLAN[mode])
    if plan["ap2"] == "CM":
        plan["ap2"] = mode_design(d, "CM")
    return plan


LOCK = "lock"      # the operating point at the bias the PLL locks the slave at


def op_key(corner: str, op: str = "design") -> str:
    """Results key of a corner at an operating point of the spec table: tt, tt@lock."""
    return corner if op == "design" else f"{corner}@{op}"


def _measure(d: design.FilterDesign, mode: str, corner: str, run_dir: str, full: bool,
             sweep: bool = True) -> dict:
    form = filter_bench.FULL if full else filter_bench.SHORT
    plan = bench_plan(d, mode)
    plan["sweep"] = plan["sweep"] and sweep
    return filter_bench.measure(mode_design(d, mode), kit.corner(corner), Path(run_dir),
                                form, **plan)


def _pll(corner: str, run_dir: str) -> dict:
    from .pll import loop_bench
    return loop_bench.measure(corner, Path(run_dir), short=True)


def pll_design(d: design.FilterDesign):
    """The default loop around d: two of its sections as the VCO, one as the slave."""
    from .pll.design import PLLDesign
    return PLLDesign(section=d.with_(name=f"{d.name}_vco"), slave=d.with_(name=f"{d.name}_slave"))


def _mc(d: design.FilterDesign, corner: str, run_dir: str, vc: float, runs: int,
        seed: int) -> dict:
    return mc.run(pll_design(d), kit.corner(corner), Path(run_dir), vc, runs, seed)


def _xc_filter(d: design.FilterDesign, mode: str, corner: str, bench_dir: str, run_dir: str,
               figs: dict) -> dict:
    from . import crosscheck
    md = mode_design(d, mode)
    second = crosscheck.filter_second(md, kit.corner(corner), Path(bench_dir), Path(run_dir),
                                      figs)
    return {f"xc_{mode.lower()}_{k}": v for k, v in second.items()}


def _xc_lock(corner: str, run_dir: str) -> dict:
    from . import crosscheck
    return {"xc_lock_fine": crosscheck.lock_fine(corner, Path(run_dir))}


def _xc_pll(corner: str, run_dir: str, figs: dict) -> dict:
    from . import crosscheck
    return {f"xc_{k}": v for k, v in crosscheck.pll_second(corner, Path(run_dir), figs).items()}


def _xc_mc(d, corner: str, run_dir: str, figs: dict) -> dict:
    from . import crosscheck
    second = crosscheck.mc_second(pll_design(d), kit.corner(corner), Path(run_dir), figs)
    return {f"xc_{k}": v for k, v in second.items()}


def measure_corners(d: design.FilterDesign, corners: list[str], out: Path, full: bool = False,
                    modes=tuple(PLAN), executor: Executor | None = None, log=print,
                    mc_runs: int = 0, seed: int = 1, pll: bool = False, workers: int | None = None,
                    xcheck: tuple = ()) -> dict[str, dict]:
    """Figures per results key (op_key), named `<mode>_<figure>`; every (corner, mode) is one
    task of the executor (threads by default: the work is in the ngspice processes they start).
    With pll, the PLL's lock transient, slave f0, supply and charge-pump benches run at every
    corner; once a corner has locked, every mode runs again at the slave's locked bias
    (<corner>@lock), and with mc_runs so does the master-slave Monte Carlo, at the locked
    control voltage. At the corners of `xcheck`, every figure's second measurement
    (crosscheck.py) runs once its first has: named `xc_<figure>`."""
    own = executor is None
    ex = executor or ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0)))
    t0 = time.monotonic()
    figs: dict[str, dict] = {c: {} for c in corners}
    futs = {}

    def run_dir(key: str, task: str) -> str:
        return str(out / "run" / key / task)

    try:
        # longest first, so that no lock transient is left running alone at the end: the
        # cross-check's lock at twice the steps (it needs nothing of the first), the locks,
        # then the filter benches
        if pll:
            futs.update({ex.submit(_xc_lock, c, run_dir(c, "xc_lock")): (c, "XC")
                         for c in corners if c in xcheck})
            futs.update({ex.submit(_pll, c, run_dir(c, "pll")): (c, "PLL") for c in corners})
        futs.update({ex.submit(_measure, d, m, c, run_dir(c, m.lower()), full): (c, m)
                     for c in corners for m in modes})
        done = 0
        while futs:
            finished, _ = wait(futs, return_when=FIRST_COMPLETED)
            for fut in finished:
                key, task = futs.pop(fut)
                res = fut.result()
                done += 1
                corner = spec.split_key(key)[0]
                xc = corner in xcheck
                if task in ("MC", "PLL") or task.startswith("XC"):
                    figs.setdefault(key, {}).update(res)
                    f = figs[key]
                    if "xc_lock_fine" in f and "vc_settle_us" in f:      # both lock runs done
                        f["xc_lock_time"] = [f["xc_lock_fine"], f["vc_settle_us"]]
                else:
                    figs.setdefault(key, {}).update({f"{task.lower()}_{k}": v
                                                     for k, v in res.items()})
                    if xc:
                        md = d.with_(ib_ua=figs[key]["ib_ua"]) if "ib_ua" in figs[key] else d
                        futs[ex.submit(_xc_filter, md, task, corner, run_dir(key, task.lower()),
                                       run_dir(key, f"xc_{task.lower()}"), res)] = (key, "XC")
                if task == "PLL" and "ib_slave" in res:
                    lk = op_key(key, LOCK)
                    figs[lk] = {"ib_ua": round(1e6 * res["ib_slave"], 3)}
                    dl = d.with_(ib_ua=figs[lk]["ib_ua"])
                    futs.update({ex.submit(_measure, dl, m, key, run_dir(lk, m.lower()), full,
                                           False): (lk, m) for m in modes})
                    if mc_runs:
                        futs[ex.submit(_mc, d, key, run_dir(lk, "mc"), res["vc_locked"],
                                       mc_runs, seed)] = (lk, "MC")
                    if xc:
                        futs[ex.submit(_xc_pll, key, run_dir(key, "xc_pll"), res)] = (key, "XC")
                if task == "MC" and xc:
                    futs[ex.submit(_xc_mc, d, corner, run_dir(key, "xc_mc"), res)] = \
                        (key, "XC")
                log(f"[{done}/{done + len(futs)}] {key} {task} done "
                    f"({time.monotonic() - t0:.0f} s)")
    finally:
        if own:
            ex.shutdown()
    return figs


PLL_FIGURES = ("slave_master_error", "lock_time", "cp_mismatch", "idd_pll")


def check(out: Path, corners: list[str], full: bool = False, mc_runs: int = 30, seed: int = 1,
          pll: bool = True, log=print, workers: int | None = None,
          xcheck: tuple = ("tt",)) -> int:
    """Every bench at every corner, the rows against the spec table; at the corners of
    xcheck, every row's second measurement against its first (a disagreement fails)."""
    from . import crosscheck
    d = design.load(out / "design.yaml")
    for c in (*corners, *xcheck):
        kit.corner(c)                       # unknown corner: clear error before any run
    xcheck = tuple(c for c in xcheck if c in corners)
    figs = measure_corners(d, corners, out, full, log=log, mc_runs=mc_runs,
                           seed=seed, pll=pll, workers=workers, xcheck=xcheck)
    for c in corners:     # no lock: its rows fail; the PLL not run: its rows are not run
        figs.setdefault(op_key(c, LOCK), {} if pll else None)
    not_run = frozenset(() if mc_runs else mc.FIGURES) | frozenset(() if pll else PLL_FIGURES)
    scales_by = {k: design.limit_scales(d.with_(ib_ua=f["ib_ua"])) for k, f in figs.items()
                 if f and "ib_ua" in f}
    rs = crosscheck.attach(spec.rows(figs, not_run=not_run, scales=design.limit_scales(d),
                                     scales_by=scales_by), figs)
    log(spec.table(rs))
    (out / "results.json").write_text(json.dumps([r.as_dict() for r in rs], indent=1))
    (out / "figures.json").write_text(json.dumps({k: f for k, f in figs.items() if f is not None},
                                                 indent=1))
    failed = [r for r in rs if r.status == "fail"]
    disagree = [r for r in rs if r.xc == "disagree"]
    n = {s: sum(r.status == s for r in rs) for s in ("pass", "pending", "not run")}
    log(f"\n{n['pass']} pass, {len(failed)} fail, {n['pending']} pending, {n['not run']} not run;"
        f" {sum(r.xc == 'agree' for r in rs)} cross-checks agree, {len(disagree)} disagree")
    for r in failed:
        log(f"FAIL {r.parameter} at {r.corner}: {r.value} {r.unit} (limits {r.min} .. {r.max})")
    for r in disagree:
        log(f"CROSS-CHECK {r.parameter} at {r.corner}: {r.value} {r.unit}, off by "
            f"{r.agreement:.4g} ({r.crosscheck})")
    for r in rs:
        if r.status in ("pending", "not run"):
            log(f"NOT MEASURED {r.parameter} at {r.corner}: {r.status}")
    return exit_code(rs)


def exit_code(rows: list[spec.Row]) -> int:
    """1 when a row fails or its cross-check disagrees; else 3 when a row was not measured
    (pending, or not run: the PLL or the Monte Carlo left out), so that a check that saw
    nothing of a row never reads as a pass; else 0."""
    if any(r.status == "fail" or r.xc == "disagree" for r in rows):
        return 1
    return 3 if any(r.status in ("pending", "not run") for r in rows) else 0
