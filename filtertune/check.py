"""`filtertune check`: run the short benches per corner in parallel, hold every figure
against spec/datasheet.yaml, print one table and write results.json."""
from __future__ import annotations

import json
import sys
import time
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from pathlib import Path

from . import design, filter_bench, kit, spec


def _measure(d: design.FilterDesign, corner: str, run_dir: str, full: bool) -> dict:
    form = filter_bench.FULL if full else filter_bench.SHORT
    return filter_bench.measure(d, kit.corner(corner), Path(run_dir), form)


def measure_corners(d: design.FilterDesign, corners: list[str], out: Path, full: bool = False,
                    executor: Executor | None = None, log=print) -> dict[str, dict]:
    """Figures per corner; corners run in parallel processes (one ngspice each)."""
    own = executor is None
    ex = executor or ProcessPoolExecutor(max_workers=min(len(corners), 8))
    t0 = time.monotonic()
    try:
        futs = {ex.submit(_measure, d, c, str(out / "run" / c), full): c for c in corners}
        figs = {}
        for n, fut in enumerate(as_completed(futs), 1):
            c = futs[fut]
            figs[c] = fut.result()
            log(f"[{n}/{len(corners)}] corner {c} done ({time.monotonic() - t0:.0f} s)")
    finally:
        if own:
            ex.shutdown()
    return {c: figs[c] for c in corners}


def check(out: Path, corners: list[str], full: bool = False, log=print) -> int:
    d = design.load(out / "design.yaml")
    for c in corners:
        kit.corner(c)                       # unknown corner: clear error before any run
    figs = measure_corners(d, corners, out, full, log=log)
    rs = spec.rows(figs)
    log(spec.table(rs))
    (out / "results.json").write_text(json.dumps([r.as_dict() for r in rs], indent=1))
    (out / "figures.json").write_text(json.dumps(figs, indent=1))
    failed = [r for r in rs if r.status == "fail"]
    n_pend = sum(r.status == "pending" for r in rs)
    log(f"\n{len(rs) - len(failed) - n_pend} pass, {len(failed)} fail, {n_pend} pending")
    for r in failed:
        log(f"FAIL {r.parameter} at {r.corner}: {r.value} {r.unit} "
            f"(limits {r.min} .. {r.max})", )
    return 1 if failed else 0
