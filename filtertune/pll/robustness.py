"""Acquisition robustness of the tuning loop (issue 17, item 3): the lock transient from a
cold start at every sign-off corner with each loop element, one at a time, at (1 - spread)
and (1 + spread) of its value: the loop filter's R, C1 and C2, the charge-pump current and the
ring's gain element (the inverting stage's resistor; its limit current steps in eighths of IB
and cannot move by 20 %). A run that does not lock (lock_time NaN: no run of LOCK_HOLD
periods in the band, or a slip after it) is a hunt; none may hunt.

`filtertune robustness --run DIR` writes DIR/robustness.json and DIR/robustness.md."""
from __future__ import annotations

import json
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import loop_bench
from .design import PLLDesign

ELEMENTS = ("lf_r_ohm", "lf_c1_pf", "lf_c2_pf", "icp_ua", "inv_r_ohm")


def variants(pd: PLLDesign, spread: float = 0.2) -> list[tuple[str, PLLDesign]]:
    """The loop with one element at a time at (1 - spread) and (1 + spread) of pd's value,
    each validated as any PLLDesign (a variant the design rules refuse raises here)."""
    out = []
    for f in ELEMENTS:
        for s in (-1, 1):
            v = getattr(pd, f) * (1 + s * spread)
            out.append((f"{f} {'-' if s < 0 else '+'}{100 * spread:g} %", pd.with_(**{f: v})))
    return out


def _one(job: tuple[str, PLLDesign, str, str]) -> dict:
    label, pd, corner, run_dir = job
    r = loop_bench.lock(pd, corner, Path(run_dir), short=True)
    return dict(variant=label, corner=corner, lock_time_us=r["lock_time_us"],
                vc_locked=r["vc_locked"], lock_phase_span=r["lock_phase_span"],
                t_stop_us=r["t_stop_us"])


def run(pd: PLLDesign, corners, run_dir: Path, spread: float = 0.2, workers: int | None = None,
        log=print) -> list[dict]:
    """Every (variant, corner) lock transient, one ngspice per worker, variant by variant;
    progress on log."""
    run_dir = Path(run_dir)
    jobs = [(label, v, c, str(run_dir / f"v{i}" / c))
            for i, (label, v) in enumerate(variants(pd, spread)) for c in corners]
    n = workers or len(os.sched_getaffinity(0))
    rows = []
    with ProcessPoolExecutor(n) as ex:
        for k, r in enumerate(ex.map(_one, jobs), 1):
            rows.append(r)
            state = "hunts" if math.isnan(r["lock_time_us"]) else f"locks {r['lock_time_us']:.2f} us"
            log(f"[{k}/{len(jobs)}] {r['variant']:16s} {r['corner']:20s} {state}")
    return rows


def hunted(rows: list[dict]) -> list[dict]:
    """The runs that did not lock."""
    return [r for r in rows if not math.isfinite(r["lock_time_us"])]


def report(rows: list[dict]) -> str:
    """Every run, as a table a designer reads: variant x corner, lock time or `hunts`."""
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    labels = list(dict.fromkeys(r["variant"] for r in rows))
    at = {(r["variant"], r["corner"]): r for r in rows}
    cell = lambda r: ("hunts" if not math.isfinite(r["lock_time_us"])
                      else f"{r['lock_time_us']:.2f} ({r['lock_phase_span']:.3f})")
    out = [f"# Acquisition robustness: {len(rows)} lock transients, {len(hunted(rows))} "
           f"did not lock", "",
           "Lock time in us (the phase's walk after the lock, cycles), or `hunts`.", "",
           "| variant | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for v in labels:
        out.append(f"| {v} | " + " | ".join(cell(at[v, c]) for c in corners) + " |")
    return "\n".join(out) + "\n"


def write(rows: list[dict], run_dir: Path) -> None:
    run_dir = Path(run_dir)
    (run_dir / "robustness.json").write_text(json.dumps(rows, indent=1))
    (run_dir / "robustness.md").write_text(report(rows))
