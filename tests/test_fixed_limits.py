"""Every limit of spec/datasheet.yaml against the record of each limit as first fixed
(spec/fixed_limits.yaml, read from the table's git history; issue 48). No tool run: the table
and the record are read as files.

The table's rule (its header): a limit never changes once written. Eased is what the rule is
for; tightened fails too, because an old row's figures (the unmet list's, the notes') were
taken against the limit it had, and a stricter limit on a quantity is a new row beside the old
one. So each limit one step (0.1 %, one count at 0) past its recorded value fails, each way,
alone; the recorded value passes."""
import copy
import re
from functools import lru_cache
from pathlib import Path

import pytest

from filtertune import spec, yamlfile

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "spec" / "fixed_limits.yaml"
SIDES = ("minimum", "maximum")
# what decides what a row's limits apply to, held as recorded (absent: absent)
HELD = ("unit", "scale", "figure", "conditions", "bias", "scales_with", "status")
ROW_KEYS = {"fixed", "spec", *HELD}
TABLES = ("default_conditions", "operating_points", "corners")
PROSE = ("display", "description")       # a default condition's words, not held
NOT_MEASURED = ("pending", "not measured")   # a row may leave these for measured, nothing else


def read_record(path: Path = RECORD) -> dict:
    """The record, checked: every section of limits and every table of conditions, each row
    with the commit that fixed it, its unit and at least one limit (a number and a fail flag),
    no key the comparison does not know. A missing file raises FileNotFoundError; anything
    else amiss ValueError naming the file."""
    data = yamlfile.loads(Path(path).read_text())
    want = set(spec.SECTIONS) | set(TABLES)
    if not isinstance(data, dict) or set(data) != want:
        found = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise ValueError(f"{path}: must hold {sorted(want)}, found {found}")
    for sec in spec.SECTIONS:
        if not isinstance(data[sec], dict) or not data[sec]:
            raise ValueError(f"{path}: no `{sec}` rows")
        for name, e in data[sec].items():
            if not isinstance(e, dict) or not {"fixed", "spec", "unit"} <= set(e) <= ROW_KEYS:
                raise ValueError(f"{path}: {sec}.{name}: needs fixed, spec and unit, and only "
                                 f"{sorted(ROW_KEYS)}: {e!r}")
            if not re.fullmatch(r"[0-9a-f]{7,40}", str(e["fixed"])):
                raise ValueError(f"{path}: {sec}.{name}: fixed {e['fixed']!r} is not a commit")
            lims = e["spec"]
            if not isinstance(lims, dict) or not lims or not set(lims) <= set(SIDES):
                raise ValueError(f"{path}: {sec}.{name}: spec needs a minimum or a maximum")
            for side, lim in lims.items():
                if not isinstance(lim, dict) or set(lim) != {"value", "fail"} \
                        or isinstance(lim["value"], bool) \
                        or not isinstance(lim["value"], (int, float)) \
                        or not isinstance(lim["fail"], bool):
                    raise ValueError(f"{path}: {sec}.{name}: {side} needs a number `value` and "
                                     f"a `fail` flag: {lim!r}")
    for t in TABLES:
        if not isinstance(data[t], dict) or not data[t] \
                or not all(isinstance(v, dict) and v for v in data[t].values()):
            raise ValueError(f"{path}: `{t}` needs its entries, each with its fields")
    return data


def _limit(sec: str, name: str, side: str, was: dict | None, now) -> list[str]:
    """What moved on one side of one row's limits, with the word for it."""
    where = f"{sec}.{name}: {side}"
    if was is None:
        return [] if now is None else [f"{where} {now!r} added (a new limit is a new row)"]
    if not isinstance(now, dict):
        return [f"{where} {was['value']:g} dropped (eased)"]
    out = []
    try:
        a, b = float(was["value"]), float(now.get("value"))
    except (TypeError, ValueError):
        return [f"{where} {was['value']:g} -> {now.get('value')!r} (not a number)"]
    if b != a:
        eased = (b > a) == (side == "maximum")
        out.append(f"{where} {a:g} -> {b:g} ({'eased' if eased else 'tightened'})")
    if now.get("fail") is not was["fail"]:
        out.append(f"{where} fail {was['fail']} -> {now.get('fail')} "
                   f"({'eased' if was['fail'] else 'changed'})")
    return out


def against_record(sheet: dict, record: dict) -> list[str]:
    """Every difference of the table from the record: a limit eased, tightened, dropped or
    added, a fail flag changed; a row dropped or not recorded; a held field changed (a pending
    or not-measured row may become measured); a default condition, an operating point's
    default flag or a sign-off corner changed or dropped. New operating points and corners
    may be added."""
    out = []
    for sec in spec.SECTIONS:
        rows = sheet.get(sec) or {}
        for name, rec in record[sec].items():
            if name not in rows:
                out.append(f"{sec}.{name}: dropped (a row stays, its block gone or not)")
                continue
            p = rows[name]
            now = p.get("spec") or {}
            for side in SIDES:
                out += _limit(sec, name, side, rec["spec"].get(side), now.get(side))
            for k in HELD:
                was, got = rec.get(k), p.get(k)
                if k == "status" and was in NOT_MEASURED and got is None:
                    continue                      # measured again: no limit moves
                if was != got:
                    out.append(f"{sec}.{name}: {k} {was!r} -> {got!r} (changed)")
        out += [f"{sec}.{name}: not in the record (a new row's limits are recorded as it is "
                f"added: spec/fixed_limits.yaml)" for name in rows if name not in record[sec]]
    for t in TABLES:
        have = sheet.get(t) or {}
        for name, rec in record[t].items():
            if name not in have:
                out.append(f"{t}.{name}: dropped")
                continue
            got = have[name] or {}
            got = {"default": bool(got.get("default", False))} if t == "operating_points" \
                else {k: v for k, v in got.items() if k not in PROSE}
            if got != rec:
                out.append(f"{t}.{name}: {rec} -> {got} (changed)")
    return out


@lru_cache(maxsize=None)
def _read_table() -> dict:
    return yamlfile.loads(spec.DATASHEET.read_text())


def _table() -> dict:
    """The table read from its file, apart from the copy the package loaded (a copy each
    call: the cases edit it)."""
    return copy.deepcopy(_read_table())


@lru_cache(maxsize=None)
def _record() -> dict:
    return read_record()


def _step(v: float) -> float:
    """One step: 0.1 % of the limit, one count at a limit of 0 (tests/test_spec.py's)."""
    return abs(v) * 1e-3 if v else 1.0


def _limits(record: dict, sections=spec.SECTIONS):
    return [(sec, name, side) for sec in sections for name, e in record[sec].items()
            for side in SIDES if side in e["spec"]]


# ------------------------------------------------------------------------------ the table

def test_table_holds_every_limit_as_first_fixed():
    """The table today against the record: no difference. The four rows issue 48 found (a
    limit eased, a quantity changed under an old row, two rows dropped) are as first fixed."""
    record = _record()
    assert against_record(_table(), record) == []
    blocks = _table()["blocks"]
    assert blocks["v2i_compliance"]["spec"] == {"maximum": {"value": 1, "fail": True}}
    assert blocks["v2i_vc_headroom"]["spec"] == {"minimum": {"value": 0.4, "fail": True}}
    assert blocks["v2i_vc_10u"]["spec"] == {"minimum": {"value": 0.5, "fail": True}}
    assert blocks["v2i_copy_error"]["spec"] == {"maximum": {"value": 1, "fail": True}}
    assert all(record["blocks"][n]["fixed"] == "705ffd1" for n in
               ("v2i_compliance", "v2i_vc_headroom", "v2i_vc_10u", "v2i_copy_error"))


def test_record_holds_every_row_of_the_table():
    """Every row of every section has its record, and the record no row the table lacks."""
    record, sheet = _record(), _table()
    for sec in spec.SECTIONS:
        assert set(record[sec]) == set(sheet[sec]), sec


@pytest.mark.parametrize("way", ["eased", "tightened"])
@pytest.mark.parametrize("section", spec.SECTIONS)
def test_each_limit_one_step_past_fails_alone(section, way):
    """For every limit of the section, a copy of the table with that limit alone moved one
    step the given way: exactly one difference, naming the row, the side and the word for
    the way it moved (a maximum raised is eased, a minimum raised tightened)."""
    record = _record()
    base = _table()
    cases = _limits(record, [section])
    assert cases, section
    for sec, name, side in cases:
        sheet = copy.deepcopy(base)
        lim = sheet[sec][name]["spec"][side]
        up = (side == "maximum") == (way == "eased")
        lim["value"] = lim["value"] + (1 if up else -1) * _step(lim["value"])
        got = against_record(sheet, record)
        assert len(got) == 1 and got[0].startswith(f"{sec}.{name}: {side} ") \
            and got[0].endswith(f"({way})"), (sec, name, side, got)


@pytest.mark.parametrize("section", spec.SECTIONS)
def test_each_limit_dropped_or_its_fail_flag_off_fails_alone(section):
    """Each limit of the section removed from its row, or its fail flag turned off: one
    difference, eased."""
    record, base = _record(), _table()
    for sec, name, side in _limits(record, [section]):
        for how in ("dropped", "fail off"):
            sheet = copy.deepcopy(base)
            if how == "dropped":
                del sheet[sec][name]["spec"][side]
            else:
                sheet[sec][name]["spec"][side]["fail"] = False
            got = against_record(sheet, record)
            assert len(got) == 1 and got[0].startswith(f"{sec}.{name}: {side} ") \
                and got[0].endswith("(eased)"), (sec, name, side, how, got)


@pytest.mark.parametrize("section", spec.SECTIONS)
def test_a_limit_added_to_a_row_fails(section):
    """A side a row has no limit on, given one: a new limit on a quantity is a new row."""
    record, base = _record(), _table()
    one = [(n, s) for n, e in record[section].items() for s in SIDES if s not in e["spec"]]
    assert one, section
    name, side = one[0]
    sheet = copy.deepcopy(base)
    sheet[section][name]["spec"][side] = {"value": 0.5, "fail": True}
    got = against_record(sheet, record)
    assert got == [f"{section}.{name}: {side} {{'value': 0.5, 'fail': True}} added (a new "
                   f"limit is a new row)"]


@pytest.mark.parametrize("section", spec.SECTIONS)
def test_each_row_dropped_or_renamed_fails(section):
    """Each row of the section dropped: named alone. Renamed (v2i_vc_headroom's quantity
    changed under its name at 6320d9e; a rename is the other way to lose a row): the old name
    dropped and the new one not in the record."""
    record, base = _record(), _table()
    for name in record[section]:
        sheet = copy.deepcopy(base)
        row = sheet[section].pop(name)
        assert against_record(sheet, record) == [
            f"{section}.{name}: dropped (a row stays, its block gone or not)"], name
        sheet[section][name + "_v2"] = row
        got = against_record(sheet, record)
        assert len(got) == 2 and "not in the record" in got[1] and name + "_v2" in got[1], got


# each held field of a row that has it, changed one way: (section, row, key, new value)
HELD_CASES = [
    ("parameters", "f0_min", "unit", "kHz"),
    ("parameters", "idd_filter", "scale", 1.0e4),
    ("parameters", "f0_tracking", "figure", "cm_f0_tracking_worst"),
    ("parameters", "thd", "conditions", {"amplitude": 5}),
    ("parameters", "vm_thd_amp", "conditions", {"thd": 3.0}),
    ("parameters", "f0_tracking", "bias", ["design"]),
    ("parameters", "slave_master_mc", "bias", ["design"]),
    ("parameters", "thd", "scales_with", "ib"),
    ("parameters", "idd_filter", "scales_with", None),
    ("parameters", "lock_time", "status", "pending"),
    ("gates", "cz_cap", "unit", "pF"),
    ("blocks", "v2i_compliance", "status", "not measured"),
    ("blocks", "v2i_compliance", "unit", "mV"),
]


@pytest.mark.parametrize("section, name, key, value", HELD_CASES,
                         ids=[f"{c[1]}-{c[2]}" for c in HELD_CASES])
def test_a_held_field_changed_fails_alone(section, name, key, value):
    """What a limit applies to changed under it (a unit, a scale, the figure it reads, the
    THD rows' amplitude or THD, the operating points, the instance scaling, a measured row
    marked pending or not measured): one difference, naming the row and the field."""
    record, sheet = _record(), _table()
    if value is None:
        del sheet[section][name][key]
    else:
        sheet[section][name][key] = value
    got = against_record(sheet, record)
    assert len(got) == 1 and got[0].startswith(f"{section}.{name}: {key} ") \
        and got[0].endswith("(changed)"), got


def test_a_row_not_measured_may_be_measured_again():
    """A not-measured row whose block returns loses its status: no limit moves, no difference;
    its limits still held."""
    record, sheet = _record(), _table()
    del sheet["blocks"]["v2i_vc_10u"]["status"]
    assert against_record(sheet, record) == []
    sheet["blocks"]["v2i_vc_10u"]["spec"]["minimum"]["value"] = 0.4995
    assert against_record(sheet, record) == ["blocks.v2i_vc_10u: minimum 0.5 -> 0.4995 (eased)"]


@pytest.mark.parametrize("table, name, key, value", [
    ("default_conditions", "vdd", "maximum", 3.5),
    ("default_conditions", "vdd", "minimum", 3.1),
    ("default_conditions", "temperature", "minimum", -39),
    ("default_conditions", "temperature", "maximum", 126),
    ("default_conditions", "ib", "typical", 50),
    ("operating_points", "lock", "default", False),
    ("corners", "tt", "vdd", 3.2),
    ("corners", "ff_125_3v6_cl_rn", "temperature", 100),
    ("corners", "sf_m40_3v0_cl_rn", "extraction", "ngspice()"),
    ("corners", "sf_125_3v6_ch_rl", "res", "nom"),
    ("corners", "fs_m40_3v6_cl_rn", None, None),
    ("operating_points", "lock", None, None),
], ids=lambda x: str(x))
def test_a_condition_changed_or_dropped_fails_alone(table, name, key, value):
    """The default conditions, an operating point (its default flag) and each sign-off corner
    are held too: moved or dropped, one difference naming it."""
    record, sheet = _record(), _table()
    if key is None:
        del sheet[table][name]
        want = "dropped"
    else:
        sheet[table][name][key] = value
        want = "(changed)"
    got = against_record(sheet, record)
    assert len(got) == 1 and got[0].startswith(f"{table}.{name}: ") and got[0].endswith(want), got


def test_a_new_corner_or_operating_point_passes_a_new_row_needs_its_record():
    """A sign-off corner or an operating point added holds the rows at more points: no
    difference. A row added without its record: named."""
    record, sheet = _record(), _table()
    sheet["corners"]["ss_125_3v0_ch_rn"] = {**sheet["corners"]["tt"], "fet": "ss"}
    sheet["operating_points"]["top"] = {"description": "x", "default": False}
    assert against_record(sheet, record) == []
    sheet["blocks"]["v2i_new"] = {"unit": "V", "spec": {"maximum": {"value": 1, "fail": True}}}
    got = against_record(sheet, record)
    assert len(got) == 1 and got[0].startswith("blocks.v2i_new: not in the record"), got


# ------------------------------------------------------------------------------ the record

def test_record_that_is_not_there_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_record(tmp_path / "fixed_limits.yaml")


_ROW = "  v2i_compliance: {fixed: 705ffd1, spec: {maximum: {value: 1, fail: true}}, unit: V}\n"


@pytest.mark.parametrize("garble", [
    "empty", "a list", "no gates", "a table missing", "a section with no row",
    "a row without its commit", "a commit that is no commit", "a row without limits",
    "a limit without its fail flag", "a limit not a number", "a limit a flag",
    "an unknown key", "a row without its unit", "a corner without fields"])
def test_record_garbled_fails(tmp_path, garble):
    """A record that is empty, short of a section, a row or a field, or holding a word where
    a number or a commit goes, fails naming the file: it is never read as a record of fewer
    limits."""
    good = RECORD.read_text()
    assert _ROW in good
    text = {"empty": "",
            "a list": "- parameters\n- gates\n",
            "no gates": good.replace("\ngates:", "\ngates_:"),
            "a table missing": good.replace("\noperating_points:", "\noperating_point:"),
            "a section with no row": good[:good.index("\ngates:")] + "\ngates: {}\n"
            + good[good.index("\nblocks:"):],
            "a row without its commit": good.replace(_ROW, _ROW.replace("fixed: 705ffd1, ", "")),
            "a commit that is no commit": good.replace(_ROW, _ROW.replace("705ffd1", "first")),
            "a row without limits": good.replace(_ROW, _ROW.replace(
                "spec: {maximum: {value: 1, fail: true}}", "spec: {}")),
            "a limit without its fail flag": good.replace(_ROW, _ROW.replace(", fail: true", "")),
            "a limit not a number": good.replace(_ROW, _ROW.replace("value: 1,", "value: one,")),
            "a limit a flag": good.replace(_ROW, _ROW.replace("value: 1,", "value: true,")),
            "an unknown key": good.replace(_ROW, _ROW.replace("unit: V", "unit: V, limit: 1.5")),
            "a row without its unit": good.replace(_ROW, _ROW.replace(", unit: V", "")),
            "a corner without fields": good.replace(
                good[good.index("\n  tt: {fet"):good.index("\n", good.index("\n  tt: {fet") + 1)],
                "\n  tt: {}")}[garble]
    assert garble == "empty" or text != good, "the garble did not apply"
    path = tmp_path / "fixed_limits.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match="fixed_limits.yaml"):
        read_record(path)


def test_record_header_says_how_it_was_made():
    """The record's header names the commands that produced it and the commits it read."""
    head = "".join(ln for ln in RECORD.read_text().splitlines(True) if ln.startswith("#"))
    for words in ("git log --reverse", "git show", "6e0db1f", "6320d9e", "EASED", "REMOVED",
                  "tests/test_fixed_limits.py"):
        assert words in head, words
