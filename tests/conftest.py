"""Shared pytest set-up and the landing gate's closing summary (stages, faults, rows)."""
import json
import re
import shutil
import time
from collections import defaultdict
from pathlib import Path

import pytest

GATE = Path(__file__).resolve().parents[1] / "build" / "gate"
_stage_time = defaultdict(float)
_faults = {"planted": 0, "caught": 0, "missed": []}


def require_tools(*tools: str) -> None:
    """Skip (with the reason) when the kit or a field tool is missing."""
    from filtertune import kit
    try:
        kit.pdk_root()
    except kit.KitError as e:
        pytest.skip(str(e))
    for t in tools:
        if not shutil.which(t):
            pytest.skip(f"{t} not installed")


def fresh_layout(d, out: Path, gds_name: str):
    """Build d's layout into an emptied folder: (block, GDS path, flat schematic for LVS)."""
    from filtertune.layout import block
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    blk = block.build(d)
    gds = out / gds_name
    blk.layout.write(str(gds))
    sch = out / "sch.spice"
    sch.write_text(block.flat_netlist(d))
    return blk, gds, sch


def assert_drc_lvs_clean(r: dict) -> None:
    """A signoff_flow.signoff result: DRC 0 on both decks, LVS clean without property errors."""
    assert (r["drc_magic"], r["drc_klayout"]) == (0, 0), (r["drc_magic_msgs"][:5],
                                                          r["drc_klayout_msgs"][:5])
    assert r["lvs_ok"] and not r["lvs_property_errors"], r["lvs_verdict"]


def post_layout_failures(r: dict) -> set[tuple[str, str]]:
    """(parameter, corner) of the post-layout rows out of spec; every corner must be measured."""
    from filtertune import signoff_flow
    measured = [x for x in r["rows"] if x["status"] != "pending"]
    assert {x["corner"] for x in measured} == set(signoff_flow.CORNERS)
    return {(x["parameter"], x["corner"]) for x in measured if x["status"] != "pass"}


def pytest_collection_modifyitems(config, items):
    """Sim and sign-off tests need the field tools; say so instead of failing obscurely."""
    need = {"sim": ["ngspice"], "signoff": ["magic", "netgen", "klayout", "xschem"]}
    for item in items:
        for mark, tools in need.items():
            missing = [t for t in tools if item.get_closest_marker(mark) and not shutil.which(t)]
            if missing:
                item.add_marker(pytest.mark.skip(reason=f"missing tool(s): {', '.join(missing)}"))


def _is_fault(nodeid: str) -> bool:
    """A planted-fault test: its check must catch a fault planted in a copy of a design.
    (Word match: 'default' is not a fault.)"""
    name = nodeid.split("::")[-1]
    return bool(re.search(r"planted|(^|_)fault(_|\[|$)", name))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t0 = time.monotonic()
    yield
    _stage_time[Path(item.fspath).stem] += time.monotonic() - t0


def pytest_runtest_logreport(report):
    if report.when != "call" or not _is_fault(report.nodeid):
        return
    _faults["planted"] += 1
    if report.passed:
        _faults["caught"] += 1
    else:
        _faults["missed"].append(report.nodeid)


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("landing gate summary")
    res = GATE / "results.json"
    if res.exists():
        rows = json.loads(res.read_text())
        n = defaultdict(int)
        for r in rows:
            n[r["status"]] += 1
        tr.write_line(f"spec rows (default design, all corners): {n['pass']} in spec, "
                      f"{n['fail']} failing, {n['pending']} pending")
    sign = GATE / "signoff.json"
    if sign.exists():
        s = json.loads(sign.read_text())
        tr.write_line(f"sign-off: {s}")
    tr.write_line(f"planted faults caught: {_faults['caught']} of {_faults['planted']}"
                  + (f" (missed: {', '.join(_faults['missed'])})" if _faults["missed"] else ""))
    tr.write_line("time per stage (s): " + ", ".join(
        f"{k} {v:.0f}" for k, v in sorted(_stage_time.items(), key=lambda kv: -kv[1])))
