"""The specification table (spec/datasheet.yaml): the one source of limits and corners.

Every check reads its limits here; `rows()` holds measured figures against them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import yamlfile

DATASHEET = Path(__file__).resolve().parents[1] / "spec" / "datasheet.yaml"


SECTIONS = ("parameters", "gates", "blocks")       # the entries that carry limits
# the `status:` a row of each section may carry: a parameter whose block does not exist yet is
# pending (judge reports it so, never a pass); a block row whose block was replaced by one
# without its quantity is not measured (passes refuses it; spec/unmet.yaml names it)
STATUSES = {"parameters": ("pending",), "gates": (), "blocks": ("not measured",)}


@lru_cache(maxsize=None)
def load(path: Path = DATASHEET) -> dict:
    """The table. An empty table, a section of limits that is missing or empty, or an entry
    without a minimum or a maximum fails naming the file: such an entry would pass any value."""
    data = yamlfile.loads(Path(path).read_text())
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a specification table")
    for sec in SECTIONS:
        if not isinstance(data.get(sec), dict) or not data[sec]:
            raise ValueError(f"{path}: no `{sec}` entries")
        for name, p in data[sec].items():
            if _limit(p, "minimum") is None and _limit(p, "maximum") is None:
                raise ValueError(f"{path}: {sec}.{name} has no limit")
            if "status" in p and p["status"] not in STATUSES[sec]:
                raise ValueError(f"{path}: {sec}.{name}: status {p['status']!r} is not one of "
                                 f"{list(STATUSES[sec])}")
    return data


@dataclass(frozen=True)
class Row:
    parameter: str
    corner: str
    value: float | None
    unit: str
    min: float | None
    max: float | None
    hand: float | None
    requirement: str | None
    status: str            # pass | fail | pending | not run
    crosscheck: str | None = None     # the second measurement (crosscheck.py), where it ran
    agreement: float | None = None    # |first - second|, in the pair's units
    xc: str | None = None             # agree | disagree

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def _limit(p: dict, which: str) -> float | None:
    v = (p.get("spec") or {}).get(which)
    return None if v is None else float(v["value"])


# Unit scaling rounds (10.0 / 1e-6 * 1e-6 is not 10.0): a figure at its limit must pass, so
# limits are compared with this relative slack, nine digits below the four the table prints.
REL_EPS = 1e-9


def within(value: float, lo: float | None, hi: float | None) -> bool:
    """value inside [lo, hi] (either may be None), limits included."""
    if value != value:                     # NaN: never inside
        return False
    return ((lo is None or value >= lo - REL_EPS * abs(lo)) and
            (hi is None or value <= hi + REL_EPS * abs(hi)))


def limits(section: str, name: str, sheet: dict | None = None) -> tuple[float | None, float | None]:
    """(minimum, maximum) of an entry of `parameters`, `gates` or `blocks`."""
    p = (sheet or load())[section][name]
    return _limit(p, "minimum"), _limit(p, "maximum")


def condition(name: str, key: str, sheet: dict | None = None) -> float:
    """A measurement condition of a parameter row (`conditions:`), e.g. the THD rows' amplitude."""
    return float((sheet or load())["parameters"][name]["conditions"][key])


def passes(section: str, name: str, value: float, sheet: dict | None = None) -> bool:
    """A gate (`gates`) or block acceptance limit (`blocks`) held against a measured value in
    the entry's unit; unknown names raise KeyError, a row marked not measured ValueError (its
    block is not there: a value for it measured something else)."""
    p = (sheet or load())[section][name]
    if p.get("status") == "not measured":
        raise ValueError(f"{section}.{name} is marked not measured (its block was replaced; "
                         f"spec/unmet.yaml): no figure is judged against it")
    return within(float(value), *limits(section, name, sheet))


def judge(name: str, corner: str, figures: dict | None, sheet: dict | None = None,
          not_run: frozenset = frozenset(), scales: dict | None = None) -> Row:
    """One row: the figure of parameter `name` at `corner` against its limits.
    `not_run`: figures whose bench the caller chose not to run (reported, never a pass).
    `scales`: the instance's limit scales against the default design (design.limit_scales),
    applied to rows marked `scales_with: f0` or `scales_with: ib`."""
    p = (sheet or load())["parameters"][name]
    lo, hi = _limit(p, "minimum"), _limit(p, "maximum")
    if "scales_with" in p:
        k = 1.0 if scales is None else scales[p["scales_with"]]   # unknown key: KeyError
        lo, hi = (None if v is None else v * k for v in (lo, hi))
    raw = None if figures is None else figures.get(p["figure"])
    if p.get("status") == "pending" and raw is None:
        value, status = None, "pending"
    elif p["figure"] in not_run:
        value, status = None, "not run"
    elif raw is None or (isinstance(raw, float) and math.isnan(raw)):
        value, status = None, "fail"          # a missing figure is a failure, never a pass
    else:
        value = float(raw) * float(p.get("scale", 1.0))
        status = "pass" if within(value, lo, hi) else "fail"
    return Row(name, corner, value, p["unit"], lo, hi, p.get("hand"), p.get("requirement"), status)


def split_key(key: str) -> tuple[str, str]:
    """(corner, operating point) of a results key: tt -> (tt, design), tt@lock -> (tt, lock)."""
    corner, _, op = key.partition("@")
    return corner, op or "design"


def bias_of(name: str, sheet: dict | None = None) -> list[str]:
    """The operating points a parameter is held at: its `bias:`, else every operating point
    of the table marked default."""
    sheet = sheet or load()
    return sheet["parameters"][name].get(
        "bias", [k for k, v in sheet["operating_points"].items() if v.get("default")])


def rows(figures_by_corner: dict[str, dict | None], sheet: dict | None = None,
         not_run: frozenset = frozenset(), scales: dict | None = None,
         scales_by: dict[str, dict] | None = None) -> list[Row]:
    """Every row of every results key (corner, or corner@operating point) that the row is
    held at; `scales_by` gives a key its own instance scales (a bias other than the design's).
    A key whose figures are None was not run: its rows are reported as not run."""
    sheet = sheet or load()
    every = frozenset(p["figure"] for p in sheet["parameters"].values())
    out = []
    for name in sheet["parameters"]:
        for key, figs in figures_by_corner.items():
            if split_key(key)[1] in bias_of(name, sheet):
                out.append(judge(name, key, figs, sheet, every if figs is None else not_run,
                                 (scales_by or {}).get(key, scales)))
    return out


def table(rs: list[Row]) -> str:
    """Plain-text table, one line per row, as a designer reads it."""
    w = max([8] + [len(r.corner) for r in rs])
    head = f"{'parameter':20s} {'corner':{w}s} {'measured':>10s} {'min':>8s} {'max':>8s} " \
           f"{'hand':>7s} {'unit':5s} {'status':7s} {'cross-check':17s} requirement"
    out = [head, "-" * len(head)]
    f = lambda v: "" if v is None else f"{v:.4g}"
    for r in rs:
        xc = "" if r.xc is None else f"{r.xc} {r.agreement:.2g}"
        out.append(f"{r.parameter:20s} {r.corner:{w}s} {f(r.value):>10s} {f(r.min):>8s} "
                   f"{f(r.max):>8s} {f(r.hand):>7s} {r.unit:5s} {r.status:7s} {xc:17s} "
                   f"{r.requirement or ''}")
    return "\n".join(out)
