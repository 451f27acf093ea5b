"""The one list of unmet figures (spec/unmet.yaml) against the gate's runs: the failing rows of
the check and of every sign-off (schematic and post-layout, every design the gate signs off)
are exactly the list's spec rows, with the figures the list gives; each row's cause records
what was tried; the package stays a pre-release while the list holds a row that blocks a
release; `filtertune unmet` prints all of it."""
import re
from pathlib import Path

import pytest

from conftest import failing_rows, gate_designs
from filtertune import __version__, cli, kit, spec, unmet

ROOT = Path(__file__).resolve().parents[1]


def diff(failing: dict[tuple, float | None], rows) -> list[str]:
    """Every disagreement between the run's failing rows and the list's spec rows: a failure
    outside the list, a listed row that passes, a figure that moved from the list's by more
    than 2 % (the list quotes the last gate run; 2 % is far below any failing margin here)."""
    listed = {r.key: r.measured for r in rows}
    out = [f"failing, not in the list: {k} = {v}" for k, v in failing.items() if k not in listed]
    out += [f"in the list, passes now: {k}" for k in listed if k not in failing]
    for k, v in failing.items():
        w = listed.get(k, v)
        if (v is None) != (w is None) or (v is not None and abs(v - w) > 0.02 * abs(w) + 1e-6):
            out.append(f"measured {v} against the list's {w}: {k}")
    return out


def test_list_names_real_rows_designs_and_corners():
    rows, items = unmet.load()
    names = gate_designs()
    for r in rows:
        assert r.design in names and spec.split_key(r.corner)[0] in kit.SIGNOFF, r
        assert r.parameter in spec.load()[r.section] and r.cause in unmet.causes(), r
        if r.section == "parameters":
            assert spec.split_key(r.corner)[1] in spec.bias_of(r.parameter), r
        else:           # a block row: the default design's loop, schematic, at a corner
            assert (r.design, r.stage, spec.split_key(r.corner)[1]) == \
                ("eff1", "schematic", "design"), r
    assert all(o.why.strip() and o.item.strip() for o in items)
    assert len({r.key for r in rows}) == len(rows)


def test_every_row_not_measured_is_named_by_one_open_item():
    """A row of the spec table marked pending or not measured (its block not there) is named by
    exactly one open item of the list, and an item names only such rows: a row that no bench
    measures is never left out of the one list, nor passed."""
    sheet = spec.load()
    marked = sorted(n for sec in spec.SECTIONS for n, p in sheet[sec].items() if p.get("status"))
    _, items = unmet.load()
    named = sorted(n for o in items for n in o.rows)
    assert named == marked
    assert {"v2i_vc_10u", "v2i_vc_headroom", "v2i_copy_error"} <= set(marked)


@pytest.mark.parametrize("garble", ["a block row not measured listed as failing",
                                    "a block row at an operating point",
                                    "a row of an unknown section",
                                    "an open item naming a measured row",
                                    "an open item naming no row of the table"])
def test_list_with_a_block_row_garbled_fails(tmp_path, garble):
    """The list's block rows and its items' rows are read against the spec table: a failing
    figure of a row marked not measured, a block row at an operating point, a section other
    than parameters or blocks, an item naming a row that is measured or not in the table."""
    good = unmet.UNMET.read_text()
    first = "- parameter: v2i_compliance\n  section: blocks\n  corner: tt\n"
    assert first in good
    text = {"a block row not measured listed as failing":
                good.replace(first, first.replace("v2i_compliance", "v2i_vc_10u")),
            "a block row at an operating point":
                good.replace(first, first.replace("corner: tt", "corner: tt@lock")),
            "a row of an unknown section":
                good.replace(first, first.replace("section: blocks", "section: gates")),
            "an open item naming a measured row":
                good.replace("rows: [v2i_vc_10u,", "rows: [v2i_vc_low, v2i_vc_10u,"),
            "an open item naming no row of the table":
                good.replace("rows: [v2i_vc_10u,", "rows: [v2i_vc_1ou, v2i_vc_10u,")}[garble]
    assert text != good, "the garble did not apply"
    path = tmp_path / "unmet.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match="unmet.yaml"):
        unmet.read(path)


def test_version_stays_a_prerelease_while_the_list_holds_a_row():
    version = re.search(r'^version = "(.+)"', (ROOT / "pyproject.toml").read_text(), re.M)[1]
    assert version == __version__
    if unmet.release_blockers():
        assert ".dev" in version, version


def _write_list(tmp_path, causes: list[tuple[str | None, int]], n_open: int = 0):
    """A list of one failing row per cause: each cause with its analysis (or none) and that
    many recorded attempts; and n_open open items."""
    rows = "".join(f"- {{parameter: f0_tracking, corner: {c}, design: eff1, stage: schematic, "
                   f"measured: -12.0, cause: c{i}}}\n"
                   for i, c in enumerate(["tt", "ff_125_3v6_cl_rn"][:len(causes)]))
    cs = "".join(f"- id: c{i}\n  why: w\n  out_of_reach: {'null' if a is None else a}\n"
                 f"  attempts: [" + ", ".join(f"{{tried: t{k}, figure: f{k}, run: r{k}}}"
                                              for k in range(n)) + "]\n"
                 for i, (a, n) in enumerate(causes))
    items = "".join(f"- {{item: i{k}, kind: block, why: w}}\n" for k in range(n_open))
    path = tmp_path / "unmet.yaml"
    path.write_text(f"spec:\n{rows}causes:\n{cs}open:{' []' if not n_open else ''}\n{items}")
    return path


@pytest.mark.parametrize("analysis, attempts, n_open, blocked", [
    ("shown by the analysis", 3, 0, False),       # the rule at its limit: the row may stand
    ("shown by the analysis", 2, 0, True),        # one attempt short
    (None, 3, 0, True),                           # no analysis
    (None, 2, 0, True),
    ("shown by the analysis", 3, 1, True),        # an open item never stands
], ids=["analysis_3", "analysis_2", "none_3", "none_2", "analysis_3_open"])
def test_release_rule_each_term(tmp_path, analysis, attempts, n_open, blocked):
    """The release rule (unmet.release_blockers): a failing row stands at a release only with an
    analysis and three recorded attempts; an open item never."""
    path = _write_list(tmp_path, [(analysis, attempts)], n_open)
    got = unmet.release_blockers(path)
    assert bool(got) == blocked, got
    assert len(got) == (blocked and n_open == 0) + n_open
    assert ("release: not blocked" in unmet.text(path)) == (not blocked)


@pytest.mark.parametrize("short", [0, 1], ids=["first", "second"])
@pytest.mark.parametrize("term", ["attempts", "analysis"])
def test_release_rule_one_row_short_alone(tmp_path, short, term):
    """Two rows of two causes, each with an analysis and three attempts, but one short of one
    term: that row alone blocks the release."""
    causes = [("shown", 3), ("shown", 3)]
    causes[short] = ("shown", 2) if term == "attempts" else (None, 3)
    got = unmet.release_blockers(_write_list(tmp_path, causes))
    assert len(got) == 1 and f"cause c{short} has" in got[0], got


def _words(text: str) -> str:
    """The text with every run of white space one space, and a word the list's wrapping broke
    at its hyphen ("cross-" at a line's end, "checks" on the next) whole again."""
    return " ".join(re.sub(r"(?<=\w)-\n\s+", "-", text).split())


def test_cli_prints_the_whole_list(capsys):
    """Every row with its figure, its limits from the spec table and its whole reason; every
    item with its kind, its whole text and its whole reason, in the list's order."""
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    flat = _words(out)
    rows, items = unmet.load()
    assert f"{len(rows)} spec row(s) failing, {len(items)} item(s)" in out
    for r in rows:
        lo, hi = spec.limits(r.section, r.parameter)
        p = spec.load()[r.section][r.parameter]
        limits = _words(f"{'' if lo is None else f'{lo:g}'} .. {'' if hi is None else f'{hi:g}'} "
                        f"{p['unit']}" + (" (x instance scale)" if "scales_with" in p else ""))
        m = re.search(rf"(?:^| ){re.escape(r.design)} {re.escape(r.stage)} "
                      rf"{re.escape(r.parameter)} {re.escape(r.corner)} (\S+) (\S+) "
                      rf"{re.escape(limits)}; {re.escape(r.cause)}(?: |$)", flat)
        assert m, (r.key, limits, r.cause)
        best = r.measured if r.best is None else r.best
        for got, want in ((m[1], r.measured), (m[2], best)):
            if want is None:
                assert got == "none", (r.key, got)
            else:
                assert float(got) == pytest.approx(want, rel=5e-4), (r.key, got)
        if r.best_run:
            assert _words(f"best figure from: {r.best_run}") in flat, r.key
    at = 0
    for c in unmet.causes().values():
        head = _words(f"[{c.id}]" + (f" (issue {c.issue})" if c.issue else "")
                      + f", {sum(r.cause == c.id for r in rows)} row(s): {c.why}")
        head += " " + _words("out of reach: " + (c.out_of_reach or "not shown (no analysis)"))
        head += f" attempts recorded: {len(c.attempts)}" + ("" if unmet.out_of_reach(c) else
            f" (a row may stand at a release with an analysis and {unmet.ATTEMPTS_FOR_RELEASE})")
        for n, a in enumerate(c.attempts, 1):
            head += " " + _words(f"{n}. tried: {a.tried}; figure: {a.figure}; run: {a.run}")
        found = flat.find(head, at)
        assert found >= 0, head
        at = found + len(head)
    blockers = unmet.release_blockers()
    assert f"release: blocked by {len(blockers)} row(s) and item(s)" in out
    at = 0
    for n, o in enumerate(items, 1):
        head = _words(f"{n}. [{o.kind}] {o.item}" + (f" (issue {o.issue})" if o.issue else "")
                      + f" why: {o.why}"
                      + (f" rows not measured: {', '.join(o.rows)}" if o.rows else ""))
        found = flat.find(head, at)
        assert found >= 0, head
        at = found + len(head)


def test_planted_fault_comparison_sees_each_kind_of_disagreement():
    """A failure left out of the list, a listed row that passes, a figure off by 3 %: each is
    named; the list against itself agrees."""
    rows, _ = unmet.load()
    assert rows, "the comparison needs a listed row to plant against"
    failing = {r.key: r.measured for r in rows}
    assert diff(failing, rows) == []
    extra = ("eff1", "schematic", "f0_max", "tt")
    assert diff({**failing, extra: 9.0}, rows) == [f"failing, not in the list: {extra} = 9.0"]
    k0 = rows[0].key
    assert diff({k: v for k, v in failing.items() if k != k0}, rows) == \
        [f"in the list, passes now: {k0}"]
    moved = {**failing, k0: failing[k0] * 1.03 if failing[k0] is not None else 1.0}
    assert len(diff(moved, rows)) == 1


@pytest.mark.signoff
def test_failing_rows_of_the_run_are_the_list(gate_check, signed_designs):
    """Every failing row of the gate's runs is in the list, and every listed row fails (the
    list's block rows: tests/test_pll_blocks.py, against the block benches)."""
    signoffs = {name: signed_designs(name) for name in gate_designs()}
    rows = [r for r in unmet.load()[0] if r.section == "parameters"]
    problems = diff(failing_rows(gate_check["rows"], signoffs), rows)
    assert not problems, "\n".join(problems)
