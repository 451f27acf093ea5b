"""The one list of unmet figures (spec/unmet.yaml): every spec row that fails in the landing
gate's run, and every block, view, size, mode, corner, check or fault of the project's scope not built
yet. `filtertune unmet` prints it; the gate prints it in full as the last thing of every run.
It is empty only when everything is built and met; no release while it holds a row.
"""
from __future__ import annotations

import textwrap
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

from . import spec

UNMET = Path(__file__).resolve().parents[1] / "spec" / "unmet.yaml"
STAGES = ("schematic", "post-layout")
KINDS = ("block", "view", "size", "mode", "variant", "corner", "operating point", "check",
         "fault")


@dataclass(frozen=True)
class SpecRow:
    """A spec row that fails: parameter at a corner, of a design, schematic or post-layout."""
    parameter: str
    corner: str
    design: str
    stage: str
    measured: float | None          # None: the figure could not be measured (e.g. no range)
    why: str
    issue: int | None = None

    @property
    def key(self) -> tuple[str, str, str, str]:
        return self.design, self.stage, self.parameter, self.corner


@dataclass(frozen=True)
class Open:
    """Something of the project's scope not built (or not shown) yet."""
    item: str
    kind: str
    why: str
    issue: int | None = None


@lru_cache(maxsize=None)
def load(path: Path = UNMET) -> tuple[tuple[SpecRow, ...], tuple[Open, ...]]:
    data = yaml.safe_load(Path(path).read_text())
    # both lists, by these names, written out ([] for none): an empty file or a misspelled
    # key must not read as a list with nothing in it
    if not isinstance(data, dict) or set(data) != {"spec", "open"}:
        found = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise ValueError(f"{path}: must hold the two lists `spec` and `open`, found {found}")
    for k in ("spec", "open"):
        if not isinstance(data[k], list):
            raise ValueError(f"{path}: `{k}` is not a list (write [] for none)")
    rows = tuple(SpecRow(**r) for r in data["spec"])
    items = tuple(Open(**o) for o in data["open"])
    for r in rows:
        if r.stage not in STAGES:
            raise ValueError(f"{path}: {r.parameter} at {r.corner}: stage {r.stage!r} is not "
                             f"one of {', '.join(STAGES)}")
        spec.judge(r.parameter, r.corner, {})        # an unknown parameter raises KeyError
    for o in items:
        if o.kind not in KINDS:
            raise ValueError(f"{path}: {o.item!r}: kind {o.kind!r} is not one of {', '.join(KINDS)}")
    return rows, items


def count(path: Path = UNMET) -> int:
    rows, items = load(path)
    return len(rows) + len(items)


def _limits(parameter: str) -> str:
    p = spec.load()["parameters"][parameter]
    lo, hi = spec.limits("parameters", parameter)
    f = lambda v: "" if v is None else f"{v:g}"
    k = " (x instance scale)" if "scales_with" in p else ""
    return f"{f(lo)} .. {f(hi)} {p['unit']}{k}"


def _wrap(s: str, indent: int) -> str:
    return textwrap.fill(s, 96, initial_indent=" " * indent, subsequent_indent=" " * (indent + 2))


def text(path: Path = UNMET) -> str:
    """The whole list as a designer reads it."""
    rows, items = load(path)
    out = [f"UNMET: {len(rows)} spec row(s) failing, {len(items)} item(s) of the scope open "
           f"({path.name})"]
    if rows:
        out.append("")
        w = max(len(r.corner) for r in rows)
        out.append(f"{'design':10s} {'stage':11s} {'parameter':16s} {'corner':{w}s} "
                   f"{'measured':>9s}  limits")
        for r in rows:
            m = "none" if r.measured is None else f"{r.measured:.4g}"
            out.append(f"{r.design:10s} {r.stage:11s} {r.parameter:16s} {r.corner:{w}s} "
                       f"{m:>9s}  {_limits(r.parameter)}")
            out.append(_wrap("why: " + r.why + (f" (issue {r.issue})" if r.issue else ""), 11))
    if items:
        out.append("")
        for n, o in enumerate(items, 1):
            head = f"{n:2d}. [{o.kind}] {o.item}" + (f" (issue {o.issue})" if o.issue else "")
            out.append(_wrap(head, 4)[4:])
            out.append(_wrap("why: " + o.why, 4))
    if not rows and not items:
        out.append("(empty: everything of the scope is built and met)")
    return "\n".join(out)


if __name__ == "__main__":          # `python3 -m filtertune.unmet`: as `filtertune unmet`
    print(text())
