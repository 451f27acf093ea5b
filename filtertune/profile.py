"""Where a run's work goes: every tool run (ngspice, Magic, netgen, KLayout) records its CPU
seconds, when FILTERTUNE_PROFILE names a folder, as one JSON line per run in a file per
process; `table` sums them per bench kind x design x corner (issue 23: the gate prints it).

A run is timed by the kernel's resource use of the child process it started (os.wait4), so
runs in parallel threads or processes are each counted once, and wall time plays no part in
what is reported as work.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import threading
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ENV = "FILTERTUNE_PROFILE"
SIMULATOR = "ngspice"          # the program whose runs and points are the gate's work
CORNER = re.compile(r"^[a-z]{2}(_(m?\d+)_\dv\d_c[lnh]_r[lnh])?(@\w+)?$")   # tt, sf_m40_3v0_cl_rn@lock


@dataclass(frozen=True)
class Done:
    """A finished tool run: exit code, output, CPU seconds of the child."""
    returncode: int
    stdout: str
    stderr: str
    cpu_s: float


def run(cmd: list[str], cwd: Path, kind: str | None = None, where: Path | None = None,
        points=None) -> Done:
    """Run cmd in cwd to completion (no time limit: every run's work is bounded by count);
    record its CPU seconds under `kind` (default: classified from `where`, the deck or the
    work folder) and, with `points` (output text -> int), the points it computed."""
    cwd = Path(cwd)
    t0 = time.monotonic()
    # both pipes drained to their end, then the child reaped with its resource use
    p = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         stdin=subprocess.DEVNULL)
    got: dict[str, bytes] = {}
    readers = [threading.Thread(target=lambda k=k, f=f: got.__setitem__(k, f.read()))
               for k, f in (("out", p.stdout), ("err", p.stderr))]
    for t in readers:
        t.start()
    for t in readers:
        t.join()
    p.stdout.close()
    p.stderr.close()
    _, status, use = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    cpu = use.ru_utime + use.ru_stime
    done = Done(p.returncode, _text(got["out"]), _text(got["err"]), cpu)
    n = points(done.stdout + done.stderr) if points else 0
    record(Path(where or cwd), cpu, time.monotonic() - t0, kind or classify(Path(where or cwd)), n,
           Path(cmd[0]).name)
    return done


def _text(raw: bytes) -> str:
    """Output as subprocess.run(text=True) gives it: universal newlines. ngspice ends its
    progress lines ("Reference value : ...") with a carriage return alone; kept as is, they ran
    into the next printed result (`tend = ...` after 956 of them in a lock transient), which the
    readers of `name = value` lines then missed."""
    return raw.decode(errors="replace").replace("\r\n", "\n").replace("\r", "\n")


def record(where: Path, cpu_s: float, wall_s: float, kind: str, points: int, tool: str) -> None:
    """One JSON line of a finished run: its kind, place, CPU and wall seconds, points and the
    program it ran (`work` counts ngspice's runs by it; no default, so no run is taken for one)."""
    folder = os.environ.get(ENV)
    if not folder:
        return
    design, corner = place(where)
    line = json.dumps({"kind": kind, "design": design, "corner": corner, "cpu_s": cpu_s,
                       "points": points, "wall_s": wall_s, "where": str(where), "tool": tool})
    Path(folder).mkdir(parents=True, exist_ok=True)
    # one small write with O_APPEND: lines of parallel threads do not interleave
    fd = os.open(Path(folder) / f"{os.getpid()}.jsonl", os.O_WRONLY | os.O_CREAT | os.O_APPEND)
    try:
        os.write(fd, (line + "\n").encode())
    finally:
        os.close(fd)


def classify(where: Path) -> str:
    """The bench kind of an ngspice deck, from its path and, for the AC deck, its bias points;
    a sign-off's post-layout decks (run/post/...) are their own kinds."""
    kind = _kind(where)
    return f"{kind}, after layout" if "post" in where.parts else kind


def _kind(where: Path) -> str:
    parts = [p.lower() for p in where.parts]
    text = "/".join(parts)
    if any(p.startswith("xc_") or p == "xc" for p in parts):
        return "cross-check"
    if "behav" in parts[:-1]:
        return "behavioural model check (AC)"
    if "mc" in parts[:-1]:
        return "Monte Carlo"
    if re.search(r"/(lock|lock_\d+)/", text):
        return "lock transient"
    if "pll" in parts[:-1]:
        return "PLL other (slave AC, charge pump, supply)"
    if re.match(r"(cp|pfd|cmp|v2i|lf)(_|$)", where.parent.name.lower()):
        return "loop block benches"
    if re.search(r"/(slave|slave_tran|idd_op|idd_open|bias|vco)/", text):
        return "PLL other (slave AC, charge pump, supply)"
    name = where.name
    if name == "op.cir":
        return "operating point (nodesets)"
    if name == "thd.cir":
        return "THD transient"
    if name == "ap2.cir":
        return "cascade (second-order AP)"
    if name == "ac.cir":
        try:
            n = where.read_text().count("alter IB dc")
        except OSError:
            n = 1
        return "AC + tuning sweep" if n > 1 else "AC"
    return "other"


def place(where: Path) -> tuple[str, str]:
    """(design, corner key) of a run folder: the corner is the part after `run` (the check's
    run/<key>/..., the sign-off's run/pre|post|xc/<key>/...) or any part that reads as a corner
    key; the design is the part before `run`, or after `gate_signoff`."""
    parts = list(where.parts)
    design = corner = "-"
    for i, p in enumerate(parts):
        if p == "run" and i + 1 < len(parts):
            design = parts[i - 1] if i else design
            rest = [x for x in parts[i + 1:] if x not in ("pre", "post", "xc")]
            corner = rest[0] if rest else corner
        if p == "gate_signoff" and i + 1 < len(parts):
            design = parts[i + 1]
    if corner == "-":
        corner = next((p for p in reversed(parts) if CORNER.match(p)), "-")
    return design, corner


def load(folder: Path) -> list[dict]:
    out = []
    for f in sorted(Path(folder).glob("*.jsonl")):
        out += [json.loads(ln) for ln in f.read_text().splitlines() if ln.strip()]
    return out


def work(records: list[dict]) -> dict[str, int]:
    """The gate's work by count: ngspice runs and the points they computed. A run counts by the
    program it ran, not by its kind: a list of the other tools' kinds counted a kind added
    later (OpenROAD's LEF reads, issue 54) as 11 ngspice runs of no point."""
    sims = [r for r in records if r["tool"] == SIMULATOR]
    return {"ngspice_runs": len(sims), "points": sum(int(r["points"]) for r in sims)}


def over_budget(records: list[dict], budget: dict[str, int]) -> list[str]:
    """What of `work(records)` exceeds the budget (same keys); a profile with no ngspice run
    cannot show the gate's work and is reported too."""
    w = work(records)
    out = [f"{k}: {w[k]} > {budget[k]}" for k in budget if w[k] > budget[k]]
    return out + (["no ngspice run in the profile"] if not w["ngspice_runs"] else [])


def table(records: list[dict]) -> str:
    """Runs, CPU seconds and points computed (ngspice's data rows: time steps, frequency and
    sweep points) per kind (totals first), then per kind x design x corner, most CPU first."""
    by_kind: dict[str, list[float]] = defaultdict(lambda: [0, 0.0, 0])
    by_row: dict[tuple, list[float]] = defaultdict(lambda: [0, 0.0, 0])
    for r in records:
        for acc in (by_kind[r["kind"]], by_row[(r["kind"], r["design"], r["corner"])]):
            acc[0] += 1
            acc[1] += r["cpu_s"]
            acc[2] += r.get("points", 0)
    tot = [sum(v[i] for v in by_kind.values()) for i in range(3)]
    lines = [f"{'kind':42s} {'runs':>6s} {'CPU s':>9s} {'points':>10s}"]
    lines += [f"{k:42s} {n:6d} {s:9.0f} {p:10d}" for k, (n, s, p) in
              sorted(by_kind.items(), key=lambda kv: -kv[1][1])]
    lines += [f"{'all':42s} {tot[0]:6d} {tot[1]:9.0f} {tot[2]:10d}", "",
              f"{'kind':42s} {'design':12s} {'corner':24s} {'runs':>5s} {'CPU s':>8s} "
              f"{'points':>9s}"]
    lines += [f"{k:42s} {d:12s} {c:24s} {n:5d} {s:8.0f} {p:9d}" for (k, d, c), (n, s, p) in
              sorted(by_row.items(), key=lambda kv: -kv[1][1])]
    return "\n".join(lines)
