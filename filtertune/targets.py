"""Many instances: pick C and bias for each f0 target from the hand analysis, then generate and
check them in parallel on any `concurrent.futures` executor (local threads, or a Dask
cluster's `Client(address).get_executor()`).

Hand model: design.gm_hand / f0_hand (gm/Id of the OTA pair from the kit's measured table).
"""
from __future__ import annotations

import json
import math
import os
import time
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from pathlib import Path

from . import check, generate
from .design import C_MAX_PF, IB_MAX_UA, IB_MIN_UA, DesignError, FilterDesign, f0_hand, gm_hand

C_MIN_PF = 2.0    # below it the 0.2 pF on the capacitor node moves f0 by more than 10 %
F0_MAX_HZ = 11e6  # the loop's parasitic poles (500 .. 750 MHz, docs/hand_analysis.md, Mirror
                  # gain) peak the HP response after layout as f0 rises at the default bias.
                  # Signed off at ff_cold (an earlier run, not repeated): 11 MHz (9.94 pF) +0.981 dB HP gain and
                  # -9.32 % tracking, in spec; 12 MHz (9.11 pF) +1.043 dB and -10.02 %, out


def tuning_range(base: FilterDesign) -> tuple[float, float]:
    lo = f0_hand(base.with_(ib_ua=IB_MIN_UA, c_pf=C_MAX_PF))
    hi = f0_hand(base.with_(ib_ua=IB_MAX_UA, c_pf=C_MIN_PF))
    return lo, min(hi, F0_MAX_HZ)


def plan(f0: float, base: FilterDesign) -> FilterDesign:
    """The design for one f0 target: C at the base bias (mid tuning range, so the PLL can pull
    either way); the bias moves only where C would leave C_MIN_PF .. C_MAX_PF."""
    lo, hi = tuning_range(base)
    if not lo <= f0 <= hi:
        raise DesignError(f"f0 target = {f0 / 1e6:g} MHz is invalid: allowed "
                          f"{lo / 1e6:.3g} .. {hi / 1e6:.3g} MHz (C {C_MIN_PF} .. {C_MAX_PF} pF, "
                          f"IB {IB_MIN_UA:g} .. {IB_MAX_UA:g} uA)")
    name = f"{base.name}_f{f0 / 1e6:g}".replace(".", "p")
    ib = base.ib_ua
    for _ in range(60):
        c_pf = gm_hand(base.with_(ib_ua=ib)) / (2 * math.pi * f0) * 1e12
        if c_pf < C_MIN_PF:
            ib = min(IB_MAX_UA, ib * 1.1)
        elif c_pf > C_MAX_PF:
            ib = max(IB_MIN_UA, ib / 1.1)
        else:
            return base.with_(name=name, ib_ua=round(ib, 2), c_pf=round(c_pf, 3))
    raise DesignError(f"f0 target = {f0 / 1e6:g} MHz: no C and bias found")


def _one(d: FilterDesign, out: str, corners: list[str], mc_runs: int, share: int) -> dict:
    """Generate and check one design; returns its figures and pass/fail. `share`: how many
    designs run at once on this machine, so their ngspice processes do not over-subscribe it."""
    path = generate.generate(d, Path(out) / d.name)
    # the PLL is one fixed loop, not a per-target view: its rows are reported as not run
    workers = max(1, (len(os.sched_getaffinity(0))) // share)
    rc = check.check(path, corners, mc_runs=mc_runs, pll=False, log=lambda *a: None,
                     workers=workers)
    failed = sorted({r["parameter"] for r in json.loads((path / "results.json").read_text())
                     if r["status"] == "fail"})
    return {"name": d.name, "c_pf": d.c_pf, "ib_ua": d.ib_ua, "f0_hand": f0_hand(d),
            "dir": str(path), "failed": failed,
            "status": {0: "pass", 1: "fail", 3: "not all measured"}.get(rc, f"exit {rc}")}


def run(designs: list[FilterDesign], out: Path, corners: list[str], mc_runs: int = 30,
        executor: Executor | None = None, log=print) -> list[dict]:
    """Generate and check every design in parallel; progress on each completion."""
    own = executor is None
    ex = executor or ThreadPoolExecutor(max_workers=len(designs))
    t0 = time.monotonic()
    try:
        share = min(len(designs), getattr(ex, "_max_workers", len(designs)))
        futs = {ex.submit(_one, d, str(out), corners, mc_runs, share): d for d in designs}
        done = []
        for n, fut in enumerate(as_completed(futs), 1):
            r = fut.result()
            done.append(r)
            log(f"[{n}/{len(futs)}] {r['name']}: C {r['c_pf']} pF, IB {r['ib_ua']} uA, "
                f"{r['status']} {' '.join(r['failed'])} ({time.monotonic() - t0:.0f} s)")
    finally:
        if own:
            ex.shutdown()
    return sorted(done, key=lambda r: r["name"])
