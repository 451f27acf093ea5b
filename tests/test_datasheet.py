"""The datasheet of a checked design opens with its table and plots; of an unchecked one, a
clear error. Every cell of a signed-off design's datasheet reads the figure it stands for
(issue 56): the gate's check and sign-off of the default design in one folder, the same
check failing on datasheets written by faulty copies of the package, and a crafted folder
whose figures are moved just past each kind of cell's printed precision."""
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, run_faulted_copy
from filtertune import cli, kit, spec

pytestmark = pytest.mark.sim


def test_datasheet_of_unchecked_design_is_refused(tmp_path):
    out = tmp_path / "d"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    assert cli.main(["datasheet", str(out)]) == 2           # not checked yet: clear error


def test_datasheet_has_table_and_plots(gate_check):
    """The gate's check (every corner, the PLL, the Monte Carlo): every section and plot."""
    out = gate_check["dir"]
    assert cli.main(["datasheet", str(out)]) == 0
    md = (out / "datasheet.md").read_text()
    for section in ("## Specification", "## Supply current", "## Bode plots, current mode",
                    "## Tuning", "## THD against amplitude", "## Monte Carlo", "## Layout",
                    "## Bode plots, TAM", "## Bode plots, TIM", "## Bode plots, VM",
                    "## PLL lock transient"):
        assert section in md, section
    assert all(f"- PLL at {c}" in md for c in kit.SIGNOFF)
    for png in ("bode_cm.png", "bode_tam.png", "bode_tim.png", "bode_vm.png", "tuning.png",
                "thd.png", "mc.png", "layout.png", "pll_lock.png"):
        assert (out / png).stat().st_size > 5000, png


def _row(corner: str, value: float, hi: float, status: str) -> dict:
    return {"parameter": "idd_filter", "corner": corner, "value": value, "unit": "mA",
            "min": None, "max": hi, "hand": None, "status": status}


def test_each_cell_shows_its_own_limit_where_limits_scale():
    """A value between two lock points' limits (1.2 mA against 1.0 at one, 1.5 at the other):
    each cell reads its own limit beside its verdict, and no single maximum stands over both;
    where every cell has the same limits the table prints them once."""
    from filtertune import datasheet
    rows = [_row("tt@lock", 1.2, 1.0, "fail"), _row("ss@lock", 1.2, 1.5, "pass")]
    line = datasheet._table(rows)[2]
    assert "| per cell | per cell |" in line
    assert "1.2 (fail; <= 1) | 1.2 (pass; <= 1.5)" in line
    same = datasheet._table([_row("tt", 0.5, 1.0, "pass"), _row("ss", 0.6, 1.0, "pass")])[2]
    assert "|  | 1 |" in same and "0.5 (pass) | 0.6 (pass)" in same


# ------------------------------------------------------------------ every cell against its figure
# Issue 56: the datasheet of a signed-off folder prints, per corner, the schematic's figure and
# the sign-off's post-layout one, the supply currents and the sign-off's DRC counts, LVS verdict
# and post-layout verdict. The check below reads datasheet.md with a parser of its own (only
# the printed numbers are read, with float) and holds every cell against the figure it stands
# for: results.json's rows, signoff.json's rows and counts, figures.json's supply currents.
# The precision each kind of cell is printed to is declared here, as the datasheet's promise:
# a figure further from its printed number than half a unit in its last promised digit fails.

SIG = 4                   # spec-table numbers (values, limits, hand): four significant digits
IDD_DECIMALS = 3          # supply currents: mA to three decimals (1 uA)
AREA_DECIMALS = (1, 4)    # the area's sides (um) to one decimal, the area (mm^2) to four
FIXED = ("parameter", "unit", "min", "max", "hand")
POST = " post-layout"


def sig_tol(ref: float, sig: int = SIG) -> float:
    """Half a unit in the sig-th significant digit of ref."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(ref))) - sig + 1) if ref else 0.0


def _close(printed: float | None, ref: float | None, tol: float) -> bool:
    if printed is None or ref is None:
        return printed is None and ref is None
    if math.isnan(ref) or math.isnan(printed):
        return math.isnan(ref) and math.isnan(printed)
    return abs(printed - ref) <= tol * (1 + 1e-9)


def _num(text: str) -> float:
    """A printed number; anything else raises ValueError."""
    return float(text)


def read_datasheet(text: str) -> dict:
    """datasheet.md as printed: {"sections": {title: lines} of each `## ` section, "tables":
    {operating point: (header, rows of cells)} of the Specification's `### At the <op> bias`
    tables}. A section or table printed twice is an error."""
    sections, cur = {}, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            cur = ln[3:].strip()
            assert cur not in sections, f"section {cur!r} printed twice"
            sections[cur] = []
        elif cur is not None:
            sections[cur].append(ln)
    tables, op = {}, None
    for ln in sections.get("Specification", []):
        m = re.match(r"### At the (\S+) bias", ln)
        if m:
            op = m[1]
            assert op not in tables, f"table of the {op} bias printed twice"
            tables[op] = []
        elif ln.startswith("|"):
            assert op is not None, f"a table line before any operating point: {ln}"
            cells = [c.strip() for c in ln.strip()[1:-1].split("|")]
            if not all(re.fullmatch(r"-+", c) for c in cells):
                tables[op].append(cells)
    return {"sections": sections,
            "tables": {op: (t[0], t[1:]) for op, t in tables.items() if t}}


def _limits(text: str) -> tuple[float | None, float | None]:
    """'a .. b', '>= a' or '<= b' as (min, max)."""
    m = re.fullmatch(r"(\S+) \.\. (\S+)", text)
    if m:
        return _num(m[1]), _num(m[2])
    m = re.fullmatch(r"(>=|<=) (\S+)", text)
    if not m:
        raise ValueError(f"limits {text!r}")
    return (_num(m[2]), None) if m[1] == ">=" else (None, _num(m[2]))


def read_cell(text: str) -> dict:
    """'value (status)', 'value (status; limits)', 'status' or 'status; limits'."""
    m = re.fullmatch(r"(\S+) \(([^()]*)\)", text)
    value, verdict = (_num(m[1]), m[2]) if m else (None, text)
    status, _, lim = verdict.partition("; ")
    return {"value": value, "status": status, "limits": _limits(lim) if lim else None}


def _op(key: str) -> str:
    return key.partition("@")[2] or "design"


def spec_mismatches(tables: dict, rows: list[dict], post: list[dict]) -> list[str]:
    """Every cell of the spec tables against its row (schematic: results.json; post-layout:
    signoff.json): value, status, limits (its own or the row's min/max columns), unit and
    hand; every row has its cell and every printed cell its row."""
    ref, bad = {}, []
    for stage, rs in (("schematic", rows), ("post-layout", post)):
        for r in rs:
            key = (_op(r["corner"]), r["parameter"], r["corner"], stage)
            if key in ref:
                bad.append(f"{r['parameter']} at {r['corner']} ({stage}): two rows")
            ref[key] = r
    for op in sorted({k[0] for k in ref} - set(tables)):
        bad.append(f"no table of the {op} bias")
    seen = set()
    for op, (head, body) in tables.items():
        if tuple(head[:len(FIXED)]) != FIXED:
            bad.append(f"{op} table: header {head[:len(FIXED)]}")
            continue
        cols = [(h[:-len(POST)], "post-layout") if h.endswith(POST) else (h, "schematic")
                for h in head[len(FIXED):]]
        if len(set(cols)) != len(cols):
            bad.append(f"{op} table: a column printed twice: {head}")
        params = [line[0] for line in body]
        if len(set(params)) != len(params):
            bad.append(f"{op} table: a parameter printed twice")
        for line in body:
            p = line[0]
            if len(line) != len(head):
                bad.append(f"{p} ({op}): {len(line)} cells under {len(head)} headings")
                continue
            mine = {k: r for k, r in ref.items() if k[:2] == (op, p)}
            if not mine:
                bad.append(f"{p} ({op}): printed, no row stands behind it")
                continue
            unit, lo, hi, hand = line[1:5]
            for (_, _, c, stage), r in mine.items():
                at = f"{p} at {c} ({stage})"
                if unit != r["unit"]:
                    bad.append(f"{at}: unit {unit!r}, the row's {r['unit']!r}")
                try:
                    h = _num(hand) if hand else None
                except ValueError:
                    h = math.nan
                if not _close(h, r["hand"], sig_tol(r["hand"] or 0)):
                    bad.append(f"{at}: hand {hand!r}, the row's {r['hand']}")
            per_cell = (lo, hi) == ("per cell", "per cell")
            try:
                col = None if per_cell else (_num(lo) if lo else None, _num(hi) if hi else None)
            except ValueError:
                bad.append(f"{p} ({op}): min/max columns {lo!r}, {hi!r}")
                col = None
            for (c, stage), text in zip(cols, line[len(FIXED):]):
                key = (op, p, c, stage)
                r, at = ref.get(key), f"{p} at {c} ({stage})"
                if r is None:
                    if text:
                        bad.append(f"{at}: cell {text!r}, no row stands behind it")
                    continue
                seen.add(key)
                if not text:
                    bad.append(f"{at}: empty, the row reads {r['value']} ({r['status']})")
                    continue
                try:
                    cell = read_cell(text)
                except ValueError as e:
                    bad.append(f"{at}: cell {text!r} not read: {e}")
                    continue
                if not _close(cell["value"], r["value"], sig_tol(r["value"] or 0)):
                    bad.append(f"{at}: value {cell['value']}, the row's {r['value']}")
                if cell["status"] != r["status"]:
                    bad.append(f"{at}: status {cell['status']!r}, the row's {r['status']!r}")
                lim = cell["limits"] or col
                if lim is None:
                    bad.append(f"{at}: no limits printed for the cell")
                    continue
                for name, got in zip(("min", "max"), lim):
                    if not _close(got, r[name], sig_tol(r[name] or 0)):
                        bad.append(f"{at}: {name} {got}, the row's {r[name]}")
    for key in sorted(set(ref) - seen):
        op, p, c, stage = key
        if op in tables:
            bad.append(f"{p} at {c} ({stage}): no cell, the row reads {ref[key]['value']} "
                       f"({ref[key]['status']})")
    return bad


def supply_mismatches(lines: list[str] | None, figures: dict) -> list[str]:
    """The Supply current section against figures.json: each key's filter supply current (the
    spec row idd_filter's figure, scaled to its unit) and the PLL's (idd_pll), every one
    printed once, nothing printed beside them."""
    sheet = spec.load()["parameters"]
    want = {}
    for key, f in figures.items():
        for row, label in (("idd_filter", key), ("idd_pll", f"PLL at {key}")):
            p = sheet[row]
            if f.get(p["figure"]) is not None:
                want[label] = (f[p["figure"]] * float(p.get("scale", 1.0)), p["unit"])
    bad, got = [], {}
    for ln in lines or []:
        if not ln.startswith("- "):
            continue
        m = re.fullmatch(r"- (PLL at \S+|[^\s:]+)(?: \(.*\))?: (\S+) (\S+)", ln)
        if not m or m[1] in got:
            bad.append(f"supply current: line {ln!r} not read or printed twice")
            continue
        try:
            got[m[1]] = (_num(m[2]), m[3])
        except ValueError:
            bad.append(f"supply current: {ln!r}: no number")
    for label in sorted(set(want) | set(got)):
        if label not in got or label not in want:
            bad.append(f"supply current {label}: " + ("not printed" if label in want else
                                                      "printed, no figure stands behind it"))
            continue
        (v, unit), (ref, ref_unit) = got[label], want[label]
        if unit != ref_unit or not _close(v, ref, 0.5 * 10 ** -IDD_DECIMALS):
            bad.append(f"supply current {label}: {v} {unit}, the figure's {ref} {ref_unit}")
    return bad


def signoff_mismatches(lines: list[str] | None, so: dict | None) -> list[str]:
    """The Sign-off section against signoff.json: area, DRC counts of both decks, the LVS
    verdict, whether the post-layout rows are in spec."""
    if so is None:
        return [] if lines is None else ["a Sign-off section without a sign-off"]
    if lines is None:
        return ["no Sign-off section"]
    text, bad = "\n".join(lines), []
    m = re.search(r"^- area (\S+) um x (\S+) um = (\S+) mm\^2", text, re.M)
    if not m:
        bad.append("sign-off: no area line")
    else:
        (w, h), (du, da) = so["area_um"], AREA_DECIMALS
        for name, got, ref, dec in (("width", m[1], w, du), ("height", m[2], h, du),
                                    ("area", m[3], w * h / 1e6, da)):
            try:
                ok = _close(_num(got), ref, 0.5 * 10 ** -dec)
            except ValueError:
                ok = False
            if not ok:
                bad.append(f"sign-off {name}: {got}, the sign-off's {ref}")
    m = re.search(r"^- DRC: Magic (\S+), KLayout (\S+); LVS: (.*)$", text, re.M)
    if not m:
        bad.append("sign-off: no DRC/LVS line")
    else:
        for name, got in (("drc_magic", m[1]), ("drc_klayout", m[2])):
            if got != str(int(so[name])):
                bad.append(f"sign-off {name}: {got}, the sign-off's {so[name]}")
        if m[3] != so["lvs_verdict"]:
            bad.append(f"sign-off LVS: {m[3]!r}, the sign-off's {so['lvs_verdict']!r}")
    m = re.search(r"^- post-layout rows in spec: (\S+)", text, re.M)
    if not m:
        bad.append("sign-off: no post-layout verdict line")
    elif {"True": True, "False": False}.get(m[1]) is not so["spec_ok"]:
        bad.append(f"sign-off post-layout rows in spec: {m[1]}, the sign-off's {so['spec_ok']}")
    return bad


def cell_mismatches(md: str, rows: list[dict], figures: dict, so: dict | None) -> list[str]:
    """Every cell of a datasheet that differs from the figure it stands for (empty: none)."""
    ds = read_datasheet(md)
    return (spec_mismatches(ds["tables"], rows, so["rows"] if so else [])
            + supply_mismatches(ds["sections"].get("Supply current"), figures)
            + signoff_mismatches(ds["sections"].get("Sign-off"), so))


def folder_mismatches(out: Path, md: Path | None = None) -> list[str]:
    """cell_mismatches of out/datasheet.md (or md) against the folder's own json files."""
    sign = out / "signoff" / "signoff.json"
    return cell_mismatches((md or out / "datasheet.md").read_text(),
                           json.loads((out / "results.json").read_text()),
                           json.loads((out / "figures.json").read_text()),
                           json.loads(sign.read_text()) if sign.exists() else None)


# ------------------------------------------------------------------ a crafted folder, no simulation

CELLS = CASES / "datasheet_cells"       # results, figures, sign-off written by hand (README.md)
TT, FF = "tt", "ff_125_3v6_cl_rn"
LOCK = "@lock"


@pytest.fixture(scope="module")
def crafted(tmp_path_factory) -> Path:
    """The crafted folder's datasheet, rendered once by the package in a copy of the folder."""
    out = tmp_path_factory.mktemp("datasheet_cells") / "crafted"
    shutil.copytree(CELLS, out)
    assert cli.main(["datasheet", str(out)]) == 0
    return out


def _refs(out: Path) -> dict:
    """The folder's figures as read from their files: rows, figures, sign-off (a fresh copy
    for each test to move one of)."""
    return {"results": json.loads((out / "results.json").read_text()),
            "figures": json.loads((out / "figures.json").read_text()),
            "signoff": json.loads((out / "signoff" / "signoff.json").read_text())}


def test_crafted_datasheet_every_cell_is_its_figure(crafted):
    """The crafted folder: every cell reads its figure (both columns at both operating points,
    a pending cell, limits per cell, the supply currents, the Sign-off section), and the folder
    holds each kind of cell the moves below need."""
    assert folder_mismatches(crafted) == []
    tables = read_datasheet((crafted / "datasheet.md").read_text())["tables"]
    assert set(tables) == {"design", "lock"}
    assert f"{TT}{LOCK}{POST}" in tables["lock"][0] and "per cell" in tables["lock"][1][1]


def _find(rows: list[dict], p: str, c: str) -> dict:
    (r,) = [r for r in rows if (r["parameter"], r["corner"]) == (p, c)]
    return r


def _sig_step(x: float) -> float:
    return sig_tol(x)


# each kind of cell: (the figure's source and place, what the mismatch names, the half unit of
# the cell's printed precision, or None where there is none: a count, a word, a verdict, a row)
MOVES = {
    "schematic_value": ("results", ("ap_phase_f0", TT, "value"),
                        f"ap_phase_f0 at {TT} (schematic): value", _sig_step),
    "schematic_status": ("results", ("idd_filter", FF, "status", "pass"),
                         f"idd_filter at {FF} (schematic): status", None),
    "schematic_min": ("results", ("ap_phase_f0", FF, "min"),
                      f"ap_phase_f0 at {FF} (schematic): min", _sig_step),
    "schematic_max": ("results", ("idd_filter", TT, "max"),
                      f"idd_filter at {TT} (schematic): max", _sig_step),
    "hand": ("results", ("f0_max", FF, "hand"), f"f0_max at {FF} (schematic): hand", _sig_step),
    "unit": ("results", ("lock_time", FF, "unit", "ms"), f"lock_time at {FF} (schematic): unit",
             None),
    "lock_value": ("results", ("ap_phase_f0", FF + LOCK, "value"),
                   f"ap_phase_f0 at {FF}{LOCK} (schematic): value", _sig_step),
    "per_cell_limit": ("results", ("idd_filter", TT + LOCK, "max"),
                       f"idd_filter at {TT}{LOCK} (schematic): max", _sig_step),
    "post_value": ("signoff", ("f0_max", TT, "value"), f"f0_max at {TT} (post-layout): value",
                   _sig_step),
    "post_status": ("signoff", ("ap_phase_f0", FF, "status", "pass"),
                    f"ap_phase_f0 at {FF} (post-layout): status", None),
    "post_limit": ("signoff", ("f0_max", FF, "min"), f"f0_max at {FF} (post-layout): min",
                   _sig_step),
    "post_lock_value": ("signoff", ("ap_phase_f0", TT + LOCK, "value"),
                        f"ap_phase_f0 at {TT}{LOCK} (post-layout): value", _sig_step),
    "post_per_cell_limit": ("signoff", ("idd_filter", FF + LOCK, "max"),
                            f"idd_filter at {FF}{LOCK} (post-layout): max", _sig_step),
    "post_row_unprinted": ("signoff", ("f0_max", "sf_m40_3v0_cl_rn", "new"),
                           "f0_max at sf_m40_3v0_cl_rn (post-layout): no cell", None),
    "supply_current": ("figures", (TT, "cm_idd_filter"), f"supply current {TT}:",
                       lambda x: 0.5e-6),
    "supply_current_lock": ("figures", (FF + LOCK, "cm_idd_filter"),
                            f"supply current {FF}{LOCK}:", lambda x: 0.5e-6),
    "pll_supply_current": ("figures", (FF, "idd_pll"), f"supply current PLL at {FF}:",
                           lambda x: 0.5e-6),
    "drc_magic": ("so", ("drc_magic", 1), "sign-off drc_magic:", None),
    "drc_klayout": ("so", ("drc_klayout", 1), "sign-off drc_klayout:", None),
    "lvs_verdict": ("so", ("lvs_verdict", "Netlists do not match."), "sign-off LVS:", None),
    "rows_in_spec": ("so", ("spec_ok", True), "sign-off post-layout rows in spec:", None),
    "area_width": ("area", 0, "sign-off width:", lambda x: 0.05),
    "area_height": ("area", 1, "sign-off height:", lambda x: 0.05),
}


def _away(x: float, d: float) -> float:
    """x moved by d away from zero: its leading digit stays where it is (-100 moved towards
    zero by 0.0495 reads -99.95 to four digits, not -100)."""
    return x + math.copysign(d, x)


def _move(refs: dict, kind: str, k: float) -> str:
    """refs with the one figure of `kind` moved by k half units of its printed precision (or
    changed outright, where the cell has none); the mismatch it must give."""
    src, where, names, step = MOVES[kind]
    if src in ("results", "signoff"):
        rows = refs["results"] if src == "results" else refs["signoff"]["rows"]
        p, c, field, *to = where
        if field == "new":
            rows.append({**_find(rows, p, TT), "corner": c})
        else:
            r = _find(rows, p, c)
            r[field] = to[0] if to else _away(r[field], k * step(r[field]))
    elif src == "figures":
        key, fig = where
        f = refs["figures"][key]
        f[fig] = _away(f[fig], k * step(f[fig]))
    elif src == "so":
        field, to = where
        so = refs["signoff"]
        so[field] = so[field] + to if isinstance(to, int) and not isinstance(to, bool) else to
    else:
        refs["signoff"]["area_um"][where] += k * step(0)
    return names


@pytest.mark.parametrize("kind", list(MOVES))
def test_just_past_a_cells_printed_precision_fails(crafted, kind):
    """One figure of the crafted folder moved just past its cell's printed precision (1.01
    half units of its last printed digit: the fourth significant digit in the spec table, 1 uA
    in the supply currents, 0.1 um in the area), or changed outright where a cell has no
    precision (a status, a count, a word, a row the datasheet does not print): the check fails
    on that cell alone."""
    refs = _refs(crafted)
    names = _move(refs, kind, 1.01)
    bad = cell_mismatches((crafted / "datasheet.md").read_text(), refs["results"], refs["figures"],
                          refs["signoff"])
    assert len(bad) == 1 and bad[0].startswith(names), bad


@pytest.mark.parametrize("kind", [k for k, m in MOVES.items() if m[3]])
def test_within_a_cells_printed_precision_passes(crafted, kind):
    """The same figure moved by 0.99 half units: the printed cell still reads it."""
    refs = _refs(crafted)
    _move(refs, kind, 0.99)
    assert cell_mismatches((crafted / "datasheet.md").read_text(), refs["results"], refs["figures"],
                           refs["signoff"]) == []


def test_datasheet_without_signoff_has_no_post_layout_cells(tmp_path):
    """The crafted folder without its sign-off: no post-layout column, no Sign-off section,
    and the check reads it clean (the datasheet of the gate's check folder is this case)."""
    out = tmp_path / "unsigned"
    shutil.copytree(CELLS, out, ignore=shutil.ignore_patterns("signoff"))
    assert cli.main(["datasheet", str(out)]) == 0
    md = (out / "datasheet.md").read_text()
    assert POST not in md and "## Sign-off" not in md
    assert folder_mismatches(out) == []


# ------------------------------------------------------------------ the gate's signed-off folder

ROOT = Path(__file__).resolve().parents[1]


def assemble(out: Path, check_dir: Path, signoff_json: Path) -> Path:
    """A signed-off folder as `filtertune signoff DIR` leaves it, from the gate's runs: the
    check's files and the sign-off's signoff.json where datasheet.write looks for it
    (DIR/signoff/signoff.json). The fixtures' own folders are only read."""
    (out / "signoff").mkdir(parents=True)
    for f in ("results.json", "figures.json", "design.yaml"):
        shutil.copy2(check_dir / f, out / f)
    shutil.copy2(signoff_json, out / "signoff" / "signoff.json")
    return out


@pytest.fixture(scope="module")
def signed_folder(gate_check, signed_designs, tmp_path_factory) -> dict:
    """The default design's check at every sign-off corner (gate_check) and its sign-off
    (signed_designs("eff1"), whose pre-layout figures are that check's) in one folder of this
    module's own; its datasheet written by `filtertune datasheet`."""
    so = signed_designs("eff1")
    src = Path(so["gds"]).parent / "signoff.json"
    on_disk = json.loads(src.read_text())
    assert [(r["parameter"], r["corner"], r["status"]) for r in on_disk["rows"]] == \
        [(r["parameter"], r["corner"], r["status"]) for r in so["rows"]], src
    out = assemble(tmp_path_factory.mktemp("datasheet_signed") / "eff1", gate_check["dir"], src)
    assert cli.main(["datasheet", str(out)]) == 0
    return {"dir": out, "signoff_json": src, "signoff": so}


@pytest.mark.signoff
def test_signed_datasheet_every_cell_is_its_figure(signed_folder):
    """Issue 56: the datasheet of the gate's signed-off default design: every cell of each
    schematic column against results.json's row, of each post-layout column against
    signoff.json's row (value, status, limits, unit, hand), the supply currents against
    figures.json, the Sign-off section's area, DRC counts, LVS verdict and post-layout verdict
    against signoff.json; every row has its cell. The post-layout columns cover every key the
    sign-off measured: tt, every sign-off corner, and each lock point it was given."""
    out, so = signed_folder["dir"], signed_folder["signoff"]
    assert folder_mismatches(out) == []
    tables = read_datasheet((out / "datasheet.md").read_text())["tables"]
    printed = {h[:-len(POST)] for head, _ in tables.values() for h in head if h.endswith(POST)}
    keys = {r["corner"] for r in so["rows"]}
    assert keys == set(kit.SIGNOFF) | set(so["lock_bias_ua"]) and "tt" in keys, keys
    assert printed == keys, printed ^ keys
    print(f"datasheet of the signed-off eff1: {sum(len(b) for _, b in tables.values())} table "
          f"rows, post-layout columns at {len(keys)} keys ({len(so['lock_bias_ua'])} lock "
          f"points), {len(so['rows'])} post-layout rows; every cell reads its figure")


RUN_COPY = """
import sys
from filtertune import cli, datasheet
print("PACKAGE " + datasheet.__file__)
sys.exit(cli.main(["datasheet", sys.argv[1]]))
"""


def datasheet_of_copy(tmp_path: Path, fault: str, folder: Path) -> Path:
    """`filtertune datasheet folder` by a copy of the package with the fault applied to its
    datasheet.py (conftest.run_faulted_copy)."""
    run_faulted_copy(tmp_path, fault, "datasheet.py", RUN_COPY, str(folder))
    return folder / "datasheet.md"


# each planted fault: what the check must name among its mismatches
PLANTED = {"datasheet_post_from_schematic": "(post-layout): value",
           "datasheet_pll_supply_from_filter": "supply current PLL at ",
           "datasheet_lock_post_dropped": "@lock (post-layout): no cell"}


@pytest.mark.signoff
@pytest.mark.parametrize("fault", list(PLANTED))
def test_planted_datasheet_fault_fails_the_cell_check(signed_folder, tmp_path, fault):
    """A datasheet written by a faulty copy of the package (tests/faults/datasheet_*.patch)
    from the gate's signed-off folder: the post-layout columns filled from the schematic's rows
    (issue 56), the PLL's supply current read from the filter's figure, the lock points'
    post-layout rows dropped. The same check that reads the good package's datasheet clean
    fails on the faulty one's, naming the cells the fault changed."""
    src = signed_folder["dir"]
    assert folder_mismatches(src) == []
    out = assemble(tmp_path / "eff1", src, signed_folder["signoff_json"])
    md = datasheet_of_copy(tmp_path, fault, out)
    bad = folder_mismatches(out, md)
    assert any(PLANTED[fault] in m for m in bad), bad
    print(f"{fault}: {len(bad)} cell(s) differ from their figures, e.g. {bad[:3]}")
