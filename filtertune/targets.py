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
IB_TARGET_MIN_UA = 60.0   # the lowest bias the solver picks (issue 46, docs/hand_analysis.md,
                  # "f0 targets"): below it the X output's rx = 1/(gm_n + gm_p) against R1 and the
                  # THD row's fixed 10 uA drive eat the rows' margin. At 100 pF, nine sign-off
                  # corners, schematic: 60 uA leaves vm_hp_gain -0.854 dB at tt; 40 uA -0.978;
                  # 35 uA (the 0.5 MHz target of then) -1.033, out; 13.5 uA (0.2 MHz) fails 38 rows


def _c_pf(base: FilterDesign, ib: float, f0: float) -> float:
    """C (pF) that puts the hand f0 at f0 with the OTA at bias ib (uA)."""
    return gm_hand(base.with_(ib_ua=ib)) / (2 * math.pi * f0) * 1e12


def tuning_range(base: FilterDesign) -> tuple[float, float]:
    """The f0 targets plan accepts: from the largest C at the lowest bias it picks
    (IB_TARGET_MIN_UA, not the design validator's IB_MIN_UA) to the smallest C at the top bias,
    capped at F0_MAX_HZ."""
    lo = f0_hand(base.with_(ib_ua=IB_TARGET_MIN_UA, c_pf=C_MAX_PF))
    hi = f0_hand(base.with_(ib_ua=IB_MAX_UA, c_pf=C_MIN_PF))
    return lo, min(hi, F0_MAX_HZ)


def plan(f0: float, base: FilterDesign) -> FilterDesign:
    """The design for one f0 target: C at the base bias (mid tuning range, so the PLL can pull
    either way; a base bias under IB_TARGET_MIN_UA is raised to it); where C would leave
    C_MIN_PF .. C_MAX_PF, C sits at that end and the bias moves to meet the target (below the
    base bias: C at C_MAX_PF, the bias no lower than IB_TARGET_MIN_UA)."""
    lo, hi = tuning_range(base)
    if not lo <= f0 <= hi:
        raise DesignError(
            f"f0 target = {f0 / 1e6:g} MHz is invalid: allowed {lo / 1e6:.3g} .. "
            f"{hi / 1e6:.3g} MHz (C {C_MIN_PF} .. {C_MAX_PF} pF, IB {IB_TARGET_MIN_UA:g} .. "
            f"{IB_MAX_UA:g} uA; below {IB_TARGET_MIN_UA:g} uA the TAM/VM HP gain and THD rows "
            f"lose their margin, above {F0_MAX_HZ / 1e6:g} MHz the HP response peaks past "
            f"+1 dB after layout)")
    name = f"{base.name}_f{f0 / 1e6:g}".replace(".", "p")
    ib = min(max(base.ib_ua, IB_TARGET_MIN_UA), IB_MAX_UA)
    c_pf = _c_pf(base, ib, f0)
    if not C_MIN_PF <= c_pf <= C_MAX_PF:
        # C at the end it would leave; the bias that meets f0 there, by bisection on log IB
        # (C grows with the bias at a fixed f0): rounded to 0.01 uA toward the inside of the
        # C range, never below IB_TARGET_MIN_UA
        low = c_pf > C_MAX_PF
        end = C_MAX_PF if low else C_MIN_PF
        a, b = (IB_TARGET_MIN_UA, ib) if low else (ib, IB_MAX_UA)
        for _ in range(60):
            m = math.sqrt(a * b)
            a, b = (m, b) if _c_pf(base, m, f0) < end else (a, m)
        ib = max(IB_TARGET_MIN_UA, math.floor(a * 100) / 100) if low else \
            min(IB_MAX_UA, math.ceil(b * 100) / 100)
        c_pf = min(max(_c_pf(base, ib, f0), C_MIN_PF), C_MAX_PF)
    return base.with_(name=name, ib_ua=round(ib, 2), c_pf=round(c_pf, 3))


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
