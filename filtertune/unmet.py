"""The one list of unmet figures (spec/unmet.yaml): every spec row that fails in the landing
gate's run (a `parameters` row, or a `blocks` row the loop's block benches miss), and every
block, view, size, mode, corner, check or fault of the project's scope not built yet, with the
spec table's rows it leaves not measured. `filtertune unmet` prints it; the gate prints it in
full as the last thing of every run.

Each failing row names its cause, and each cause records what was tried against it: each
attempt with its figure and the run that made it. No release while the list holds a row
(`release_blockers`), except a spec row whose cause carries an analysis that shows it out of
reach and at least three recorded attempts; such a row stays printed with its best figure.
"""
from __future__ import annotations

import textwrap
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


from . import spec, yamlfile

UNMET = Path(__file__).resolve().parents[1] / "spec" / "unmet.yaml"
STAGES = ("schematic", "post-layout")
# the table's sections a failing row may name: a spec row (`parameters`, of the check and the
# sign-offs) or a block acceptance limit (`blocks`, of the loop's block benches)
ROW_SECTIONS = ("parameters", "blocks")
KINDS = ("block", "view", "size", "mode", "variant", "corner", "operating point", "check",
         "fault")
ATTEMPTS_FOR_RELEASE = 3        # the project's rule: analysis and three recorded attempts
LIST_RUN = "the gate run the list quotes"


@dataclass(frozen=True)
class SpecRow:
    """A spec row that fails: parameter at a corner, of a design, schematic or post-layout;
    `section: blocks` for a block acceptance limit (the default design's loop, schematic)."""
    parameter: str
    corner: str
    design: str
    stage: str
    measured: float | None          # None: the figure could not be measured (e.g. no range)
    cause: str
    best: float | None = None       # a better figure of this row from another run, if any
    best_run: str | None = None
    section: str = "parameters"

    @property
    def key(self) -> tuple[str, str, str, str]:
        return self.design, self.stage, self.parameter, self.corner


@dataclass(frozen=True)
class Attempt:
    """One thing tried against a cause, with the figure it gave and the run that gave it."""
    tried: str
    figure: str
    run: str


@dataclass(frozen=True)
class Cause:
    """Why rows fail, what was tried against it, and (once shown) why it is out of reach."""
    id: str
    why: str
    attempts: tuple[Attempt, ...]
    out_of_reach: str | None = None  # the analysis that no design reaches the limit
    issue: int | None = None


@dataclass(frozen=True)
class Open:
    """Something of the project's scope not built (or not shown) yet."""
    item: str
    kind: str
    why: str
    issue: int | None = None
    rows: tuple[str, ...] = ()      # rows of the table it leaves not measured (their status)


def _text(v) -> bool:
    return isinstance(v, str) and bool(v.strip())


def _cause(path: Path, c: dict) -> Cause:
    if not isinstance(c, dict) or not _text(c.get("id")) or not _text(c.get("why")):
        raise ValueError(f"{path}: a cause needs an `id` and a `why`: {c!r}")
    tried = c.get("attempts")
    if not isinstance(tried, list):
        raise ValueError(f"{path}: cause {c['id']}: `attempts` is not a list (write [] for none)")
    attempts = []
    for a in tried:
        # an attempt without its figure or its run is a claim, not a record
        if not isinstance(a, dict) or set(a) != {"tried", "figure", "run"} \
                or not all(_text(a[k]) for k in a):
            raise ValueError(f"{path}: cause {c['id']}: an attempt needs `tried`, `figure` and "
                             f"`run`, each written out: {a!r}")
        attempts.append(Attempt(**a))
    if c.get("out_of_reach") is not None and not _text(c["out_of_reach"]):
        raise ValueError(f"{path}: cause {c['id']}: `out_of_reach` is empty (write null for none)")
    return Cause(c["id"], c["why"], tuple(attempts), c.get("out_of_reach"), c.get("issue"))


def read(path: Path) -> tuple[tuple[SpecRow, ...], tuple[Open, ...], dict[str, Cause]]:
    """The list's rows, items and causes, read and checked (not cached: `load` caches)."""
    data = yamlfile.loads(Path(path).read_text())
    # every list, by these names, written out ([] for none): an empty file or a misspelled
    # key must not read as a list with nothing in it
    if not isinstance(data, dict) or set(data) != {"spec", "causes", "open"}:
        found = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise ValueError(f"{path}: must hold the lists `spec`, `causes` and `open`, found {found}")
    for k in ("spec", "causes", "open"):
        if not isinstance(data[k], list):
            raise ValueError(f"{path}: `{k}` is not a list (write [] for none)")
    causes = {}
    for c in data["causes"]:
        c = _cause(path, c)
        if c.id in causes:
            raise ValueError(f"{path}: cause {c.id} written twice")
        causes[c.id] = c
    rows = tuple(SpecRow(**r) for r in data["spec"])
    items = tuple(Open(**{**o, "rows": tuple(o.get("rows") or ())}) for o in data["open"])
    sheet = spec.load()
    for r in rows:
        if r.section not in ROW_SECTIONS:
            raise ValueError(f"{path}: {r.parameter} at {r.corner}: section {r.section!r} is not "
                             f"one of {', '.join(ROW_SECTIONS)}")
        if r.stage not in STAGES:
            raise ValueError(f"{path}: {r.parameter} at {r.corner}: stage {r.stage!r} is not "
                             f"one of {', '.join(STAGES)}")
        if r.cause not in causes:
            raise ValueError(f"{path}: {r.parameter} at {r.corner}: cause {r.cause!r} is not "
                             f"one of the list's causes")
        if (r.best is None) != (r.best_run is None):
            raise ValueError(f"{path}: {r.parameter} at {r.corner}: a best figure goes with "
                             f"the run that made it")
        if r.section == "parameters":
            spec.judge(r.parameter, r.corner, {})    # an unknown parameter raises KeyError
            continue
        p = sheet["blocks"][r.parameter]             # an unknown block row raises KeyError
        if p.get("status"):
            raise ValueError(f"{path}: blocks.{r.parameter} is {p['status']}: no figure of it "
                             f"fails (an open item names it)")
        if r.stage != "schematic" or r.design != sheet["name"] or "@" in r.corner:
            raise ValueError(f"{path}: blocks.{r.parameter} at {r.corner}: a block row is the "
                             f"default design's ({sheet['name']}), schematic, at a corner")
    unused = set(causes) - {r.cause for r in rows}
    if unused:
        raise ValueError(f"{path}: causes no row names: {', '.join(sorted(unused))}")
    for o in items:
        if o.kind not in KINDS:
            raise ValueError(f"{path}: {o.item!r}: kind {o.kind!r} is not one of {', '.join(KINDS)}")
        for name in o.rows:
            found = [sec for sec in spec.SECTIONS if name in sheet[sec]]
            if not found or not sheet[found[0]][name].get("status"):
                raise ValueError(f"{path}: {o.item!r} names {name!r}, not a row of the table "
                                 f"marked pending or not measured")
    return rows, items, causes


_read = lru_cache(maxsize=None)(read)


def load(path: Path = UNMET) -> tuple[tuple[SpecRow, ...], tuple[Open, ...]]:
    rows, items, _ = _read(Path(path))
    return rows, items


def causes(path: Path = UNMET) -> dict[str, Cause]:
    return _read(Path(path))[2]


def count(path: Path = UNMET) -> int:
    rows, items = load(path)
    return len(rows) + len(items)


def out_of_reach(c: Cause) -> bool:
    """The release rule's exception: an analysis and at least three recorded attempts."""
    return c.out_of_reach is not None and len(c.attempts) >= ATTEMPTS_FOR_RELEASE


def release_blockers(path: Path = UNMET) -> list[str]:
    """Everything that stops a release: every open item, and every failing row whose cause is
    not shown out of reach."""
    rows, items = load(path)
    cs = causes(path)
    out = [f"{r.design} {r.stage} {r.parameter} at {r.corner}: cause {r.cause} has "
           f"{'an' if cs[r.cause].out_of_reach else 'no'} analysis and "
           f"{len(cs[r.cause].attempts)} of {ATTEMPTS_FOR_RELEASE} attempts recorded"
           for r in rows if not out_of_reach(cs[r.cause])]
    return out + [f"open: {o.item}" for o in items]


def _limits(parameter: str, section: str = "parameters") -> str:
    p = spec.load()[section][parameter]
    lo, hi = spec.limits(section, parameter)
    f = lambda v: "" if v is None else f"{v:g}"
    k = " (x instance scale)" if "scales_with" in p else ""
    return f"{f(lo)} .. {f(hi)} {p['unit']}{k}"


def _wrap(s: str, indent: int) -> str:
    return textwrap.fill(s, 96, initial_indent=" " * indent, subsequent_indent=" " * (indent + 2))


def _num(v: float | None) -> str:
    return "none" if v is None else f"{v:.4g}"


def _cause_text(c: Cause, n_rows: int) -> list[str]:
    out = [_wrap(f"[{c.id}]" + (f" (issue {c.issue})" if c.issue else "")
                 + f", {n_rows} row(s): {c.why}", 0)]
    reach = ("out of reach: " + c.out_of_reach) if c.out_of_reach else \
        "out of reach: not shown (no analysis)"
    out.append(_wrap(reach, 4))
    out.append(f"    attempts recorded: {len(c.attempts)}"
               + ("" if out_of_reach(c) else
                  f" (a row may stand at a release with an analysis and {ATTEMPTS_FOR_RELEASE})"))
    for n, a in enumerate(c.attempts, 1):
        out.append(_wrap(f"{n}. tried: {a.tried}; figure: {a.figure}; run: {a.run}", 6))
    return out


def text(path: Path = UNMET) -> str:
    """The whole list as a designer reads it."""
    rows, items = load(path)
    cs = causes(path)
    blockers = release_blockers(path)
    out = [f"UNMET: {len(rows)} spec row(s) failing, {len(items)} item(s) of the scope open "
           f"({Path(path).name})",
           f"release: {'blocked by ' + str(len(blockers)) + ' row(s) and item(s)' if blockers else 'not blocked'}"
           f" (a failing row may stand only with an analysis and {ATTEMPTS_FOR_RELEASE} recorded "
           f"attempts; an open item never)"]
    if rows:
        out.append("")
        w = max(len(r.corner) for r in rows)
        out.append(f"{'design':10s} {'stage':11s} {'parameter':16s} {'corner':{w}s} "
                   f"{'measured':>9s} {'best':>9s}  limits; cause")
        for r in rows:
            best = r.measured if r.best is None else r.best
            out.append(f"{r.design:10s} {r.stage:11s} {r.parameter:16s} {r.corner:{w}s} "
                       f"{_num(r.measured):>9s} {_num(best):>9s}  {_limits(r.parameter, r.section)}; "
                       f"{r.cause}")
            if r.best_run:
                out.append(_wrap(f"best figure from: {r.best_run}", 11))
        out.append(_wrap(f"measured and best: {LIST_RUN}, unless a best figure names its run", 0))
        out.append("")
        out.append("causes, what was tried against each (figure, run), and whether it is shown "
                   "out of reach:")
        for c in cs.values():
            out += _cause_text(c, sum(r.cause == c.id for r in rows))
    if items:
        out.append("")
        for n, o in enumerate(items, 1):
            head = f"{n:2d}. [{o.kind}] {o.item}" + (f" (issue {o.issue})" if o.issue else "")
            out.append(_wrap(head, 4)[4:])
            out.append(_wrap("why: " + o.why, 4))
            if o.rows:
                out.append(_wrap("rows not measured: " + ", ".join(o.rows), 4))
    if not rows and not items:
        out.append("(empty: everything of the scope is built and met)")
    return "\n".join(out)


if __name__ == "__main__":          # `python3 -m filtertune.unmet`: as `filtertune unmet`
    print(text())
