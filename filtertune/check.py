"""`filtertune check`: run the short benches of every mode at every corner in parallel,
hold each figure against spec/datasheet.yaml, print one table and write results.json."""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from pathlib import Path

from . import design, filter_bench, kit, mc, spec

# What each mode's bench runs (the brief's list): tuning sweep, THD, second-order AP.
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


def _measure(d: design.FilterDesign, mode: str, corner: str, run_dir: str, full: bool) -> dict:
    form = filter_bench.FULL if full else filter_bench.SHORT
    return filter_bench.measure(mode_design(d, mode), kit.corner(corner), Path(run_dir),
                                form, **bench_plan(d, mode))


def _pll(corner: str, run_dir: str) -> dict:
    from .pll import loop_bench
    return loop_bench.measure(corner, Path(run_dir), short=True)


def _mc(master: design.FilterDesign, slave: design.FilterDesign, corner: str, run_dir: str,
        runs: int, seed: int) -> dict:
    return mc.run(master, slave, kit.corner(corner), Path(run_dir), runs, seed)


def measure_corners(d: design.FilterDesign, corners: list[str], out: Path, full: bool = False,
                    modes=tuple(PLAN), executor: Executor | None = None, log=print,
                    slave: design.FilterDesign | None = None, mc_runs: int = 0,
                    seed: int = 1, pll: bool = False, workers: int | None = None
                    ) -> dict[str, dict]:
    """Figures per corner, named `<mode>_<figure>`; every (corner, mode) is one task of the
    executor (threads by default: the work is in the ngspice processes they start). With mc_runs, the master-slave Monte Carlo runs
    at the first corner (mismatch models of that corner) beside them; with pll, the PLL's
    lock transient, slave f0, supply and charge-pump benches run at every corner."""
    own = executor is None
    ex = executor or ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0)))
    t0 = time.monotonic()
    figs: dict[str, dict] = {c: {} for c in corners}
    try:
        futs = {ex.submit(_measure, d, m, c, str(out / "run" / c / m.lower()), full): (c, m)
                for c in corners for m in modes}
        if pll:
            for c in corners:
                futs[ex.submit(_pll, c, str(out / "run" / c / "pll"))] = (c, "PLL")
        if mc_runs:
            s = slave or d.with_(name=f"{d.name}_slave")
            futs[ex.submit(_mc, d, s, corners[0], str(out / "run" / corners[0] / "mc"),
                           mc_runs, seed)] = (corners[0], "MC")
        for n, fut in enumerate(as_completed(futs), 1):
            c, m = futs[fut]
            res = fut.result()
            figs[c].update(res if m in ("MC", "PLL") else
                           {f"{m.lower()}_{k}": v for k, v in res.items()})
            log(f"[{n}/{len(futs)}] {c} {m} done ({time.monotonic() - t0:.0f} s)")
    finally:
        if own:
            ex.shutdown()
    return figs


PLL_FIGURES = ("slave_master_error", "lock_time", "cp_mismatch", "idd_pll")


def check(out: Path, corners: list[str], full: bool = False, mc_runs: int = 30, seed: int = 1,
          pll: bool = True, log=print, workers: int | None = None) -> int:
    d = design.load(out / "design.yaml")
    slave = design.load_slave(out / "design.yaml")
    for c in corners:
        kit.corner(c)                       # unknown corner: clear error before any run
    figs = measure_corners(d, corners, out, full, log=log, slave=slave,
                           mc_runs=mc_runs, seed=seed, pll=pll, workers=workers)
    not_run = frozenset(() if mc_runs else mc.FIGURES) | frozenset(() if pll else PLL_FIGURES)
    rs = spec.rows(figs, not_run=not_run, scales=design.limit_scales(d))
    log(spec.table(rs))
    (out / "results.json").write_text(json.dumps([r.as_dict() for r in rs], indent=1))
    (out / "figures.json").write_text(json.dumps(figs, indent=1))
    failed = [r for r in rs if r.status == "fail"]
    n = {s: sum(r.status == s for r in rs) for s in ("pass", "pending", "not run")}
    log(f"\n{n['pass']} pass, {len(failed)} fail, {n['pending']} pending, {n['not run']} not run")
    for r in failed:
        log(f"FAIL {r.parameter} at {r.corner}: {r.value} {r.unit} (limits {r.min} .. {r.max})")
    return 1 if failed else 0
