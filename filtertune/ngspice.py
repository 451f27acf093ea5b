"""Run ngspice in batch mode and read back what the deck printed.

Benches print results as `name = value` lines (ngspice `meas` and `print` / `echo`);
`run` returns them as a dict. One process per deck: the model library loads once per deck,
and sweeps or Monte Carlo loops live inside the deck's .control block.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from . import profile
from .kit import KitError, combined_dir

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ROWS = re.compile(r"No\. of Data Rows : (\d+)")   # points of each analysis (the profile)
# a deck that stops and resumes its transient (the lock bench) prints no row count of its
# own; it prints `data_rows = N` of the points it kept
_KEPT = re.compile(rf"^data_rows\s*=\s*({_NUM})", re.M)


def points(log: str) -> int:
    """The points an ngspice run computed (time steps, frequency and sweep points): the
    profile's and the budget's count."""
    return sum(map(int, _ROWS.findall(log))) + sum(int(float(x)) for x in _KEPT.findall(log))
_LINE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]@:#-]*)\s*=\s*({_NUM})\b", re.M)


class SimError(RuntimeError):
    """ngspice failed, did not converge, or a measurement came back empty."""


def ngspice_bin() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise KitError("ngspice is not on PATH; install ngspice (45 or newer)")
    return exe


# ngspice's OpenMP build runs two busy threads per process by default (its spinit); the flows
# here already run one process per core, and two threads each doubled the CPU time of a
# three-design sweep (544 s against 298 s one after another), so every process gets one.
# KLU instead of Sparse 1.3: the ss_hot lock transient 233 s against 310 s, the post-layout
# THD bench 25 s against 31 s, with the same figures to six digits (measured, issue 14).
SOLVER = "set num_threads=1\noption klu\n"


def prepare(run_dir: Path) -> None:
    """The kit's spinit as .spiceinit (ngbehavior=hsa, needed for correct nf handling), one
    OpenMP thread per process, the KLU solver."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text((combined_dir() / "spinit").read_text() + SOLVER)


# a vector the .control block reads: v(node), i(source); not a function such as cph( or dev(
_VEC = re.compile(r"(?<![\w@.$])([vi])\(\s*([^()\s,]+)\s*\)", re.I)
_SAVE = re.compile(r"^\s*\.?save\b", re.I | re.M)


def with_saves(text: str) -> str:
    """The deck with a `.save` of exactly the node voltages and branch currents its .control
    block reads (time and frequency come with every analysis), unless it names its own saves.
    Without one, ngspice keeps every node, and with savecurrents every device current, at every
    point: on an extracted section's 4 000 nodes that was half of a THD transient's time and
    three quarters of an AC's (issue 23). The solution is the same: what is kept is output
    only, and a vector the block reads but the line misses fails the run (ngspice's "RHS ...
    invalid" and "vector ... is not available", read as failures by run_log)."""
    at = text.lower().find("\n.control")
    if at < 0 or _SAVE.search(text):
        return text
    vecs = sorted({f"{k.lower()}({n.lower()})" for k, n in _VEC.findall(text[at:])})
    if not vecs:
        return text
    return f"{text[:at]}\n.save {' '.join(vecs)}{text[at:]}"


# Newton from a nodeset stops as soon as its step is within reltol (1e-3): at
# fs_m40_3v6_cl_rn the VM section's extracted OTA tail then sat 0.27 mV from the solution
# gmin stepping ends at, and its AP f0 read 0.44 % high. At 1e-6 it lands on that solution
# (f0 the same to 7 digits) in a few more iterations (issue 23). A deck that starts from
# nodesets carries this reltol; its AC analyses take no longer for it.
RELTOL_FROM_NODESET = 1e-6


def check_draws(where, written: list[int], held: list, samples: list) -> None:
    """Mismatch samples are what a deck asked for, or SimError naming `where`: ngspice held
    each seed the deck wrote (each sample echoes $rndseed after its `setseed`: ngspice ignores
    `setseed 0` and reads a number printed short, `1.218E+06`, as 1), and every sample is a
    new draw (as many distinct samples as seeds, issue 37)."""
    got = [int(float(x)) for x in held]
    if got != list(written):
        bad = [(w, g) for w, g in zip(written, got) if w != g][:3] or (len(written), len(got))
        raise SimError(f"{where}: ngspice drew with other seeds than the deck wrote "
                       f"(written, held: {bad})")
    distinct = len({tuple(s) if isinstance(s, (list, tuple)) else s for s in samples})
    if distinct != len(written):
        raise SimError(f"{where}: {distinct} distinct samples of {len(written)}: a draw repeated")


def node_voltages(log: str, prefix: str = "") -> dict[str, float]:
    """The node voltages a deck printed with `print all` after `op` (names lower case, without
    the prefix); device-internal nodes and branch currents (names with '#') left out."""
    out = {n.lower()[len(prefix):]: float(v)
           for n, v in re.findall(rf"^\s*({re.escape(prefix)}[^\s=#]+)\s*=\s*({_NUM})\s*$",
                                  log, re.M | re.I)}
    if not out:
        raise SimError("no node voltage printed (`print all` after `op`)")
    return out


def run(deck: Path) -> dict[str, float]:
    """Run one deck in its own folder; return every `name = number` it printed."""
    return run_log(deck)[0]


def run_log(deck: Path) -> tuple[dict[str, float], str]:
    """As run(), and the whole log too (for fourier tables). No wall-clock limit: every deck's
    work is bounded by count (its sweep points, transient steps and ngspice's iteration limits)."""
    deck = Path(deck)
    prepare(deck.parent)
    text = deck.read_text()
    if with_saves(text) != text:               # the file on disk is the deck that ran
        deck.write_text(with_saves(text))
    proc = profile.run([ngspice_bin(), "-b", deck.name], deck.parent, where=deck,
                       points=points)
    log = proc.stdout + proc.stderr
    (deck.parent / (deck.stem + ".log")).write_text(log)
    if "Using SPARSE" in log:
        raise SimError(f"ngspice did not take the KLU solver of {deck.parent / '.spiceinit'}")
    bad = [l for l in log.splitlines()
           if re.search(r"timestep too small|no convergence|singular matrix|"
                        r"Error on line|could not find|unknown subckt|^Error:|"
                        r"is not available or has zero length", l, re.I)]
    if proc.returncode != 0 or bad:
        tail = "\n".join((bad or log.splitlines())[-8:])
        raise SimError(f"ngspice failed on {deck}:\n{tail}")
    out: dict[str, float] = {}
    for name, val in _LINE.findall(log):
        out[name.lower()] = float(val)
    failed = re.findall(r"^\s*(\w+)\s*=?\s*failed", log, re.M | re.I)
    if failed:
        raise SimError(f"measurement(s) failed in {deck}: {', '.join(sorted(set(failed)))}")
    return out, log
