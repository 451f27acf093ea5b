"""The one list of unmet figures (spec/unmet.yaml) against the gate's runs: the failing rows of
the check and of every sign-off (schematic and post-layout, every design the gate signs off)
are exactly the list's spec rows, with the figures the list gives; the package stays a
pre-release while the list holds a row; `filtertune unmet` prints all of it."""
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
        assert spec.split_key(r.corner)[1] in spec.bias_of(r.parameter), r
        assert r.parameter in spec.load()["parameters"] and r.why.strip(), r
    assert all(o.why.strip() and o.item.strip() for o in items)
    assert len({r.key for r in rows}) == len(rows)


def test_version_stays_a_prerelease_while_the_list_holds_a_row():
    version = re.search(r'^version = "(.+)"', (ROOT / "pyproject.toml").read_text(), re.M)[1]
    assert version == __version__
    if unmet.count():
        assert ".dev" in version, version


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
        lo, hi = spec.limits("parameters", r.parameter)
        p = spec.load()["parameters"][r.parameter]
        limits = _words(f"{'' if lo is None else f'{lo:g}'} .. {'' if hi is None else f'{hi:g}'} "
                        f"{p['unit']}" + (" (x instance scale)" if "scales_with" in p else ""))
        why = _words(f"why: {r.why}" + (f" (issue {r.issue})" if r.issue else ""))
        m = re.search(rf"(?:^| ){re.escape(r.design)} {re.escape(r.stage)} "
                      rf"{re.escape(r.parameter)} {re.escape(r.corner)} (\S+) "
                      rf"{re.escape(limits)} {re.escape(why)}(?: |$)", flat)
        assert m, (r.key, limits, why)
        if r.measured is None:
            assert m[1] == "none", (r.key, m[1])
        else:
            assert float(m[1]) == pytest.approx(r.measured, rel=5e-4), (r.key, m[1])
    at = 0
    for n, o in enumerate(items, 1):
        head = _words(f"{n}. [{o.kind}] {o.item}" + (f" (issue {o.issue})" if o.issue else "")
                      + f" why: {o.why}")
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
    """Every failing row of the gate's runs is in the list, and every listed row fails."""
    signoffs = {name: signed_designs(name) for name in gate_designs()}
    rows, _ = unmet.load()
    problems = diff(failing_rows(gate_check["rows"], signoffs), rows)
    assert not problems, "\n".join(problems)
