"""Shared pytest set-up of the landing gate: the tools it needs (a failure under CI, never a
skip), the runs every test reads (one check of the default design, one sign-off per design the
gate signs off, each run once per session), the failing rows those runs give, and the gate's
closing summary (stages, planted faults, outcomes, the unmet list's state)."""
import os
import re
import shutil
import time
from collections import defaultdict
from pathlib import Path

import pytest

from filtertune import check, design, kit, profile, signoff_flow, unmet

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = Path(__file__).resolve().parent / "cases"
# CI=true (the landing gate): a missing tool, kit or fixture fails its test, and a skipped,
# xfailed or deselected test fails the run
CI = os.environ.get("CI", "").lower() not in ("", "0", "false", "no")
SIGNOFF_TOOLS = ("magic", "netgen", "klayout", "ngspice")

# every tool run of the session records its CPU seconds here (filtertune/profile.py); the
# closing summary prints them per bench kind x design x corner (issue 23)
PROFILE = BUILD / "profile" / f"session_{os.getpid()}"
if PROFILE.exists():
    shutil.rmtree(PROFILE)
os.environ[profile.ENV] = str(PROFILE)

_stage_time = defaultdict(float)
PLANTED_LIST = Path(__file__).resolve().parent / "planted.txt"


def planted_cases(path: Path = PLANTED_LIST) -> list[str]:
    """The gate's fixed list of planted faults and just-past cases (test node ids, one a
    line; `#` starts a comment): the summary counts these, and only these."""
    ids = [ln.split("#", 1)[0].strip() for ln in path.read_text().splitlines()]
    ids = [i for i in ids if i]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if not ids or dup:
        raise ValueError(f"{path}: {'no case' if not ids else 'listed twice: ' + ', '.join(dup)}")
    return ids


# each listed case: caught (its test passed), missed (its set-up, call or tear-down failed),
# or never reported (not run: a full gate run then fails)
_faults = {"planted": planted_cases(), "caught": set(), "missed": set(), "seen": set()}
_outcomes = {"skipped": [], "xfailed": [], "deselected": 0}
_state: dict = {}              # runs of this session, for the closing summary


def require_tools(*tools: str) -> None:
    """The kit and the named tools must be there: under CI a missing one fails the test,
    naming it; elsewhere it skips with the reason."""
    missing = []
    try:
        kit.pdk_root()
    except kit.KitError as e:
        missing.append(str(e))
    missing += [f"{t} is not on PATH" for t in tools if not shutil.which(t)]
    if missing:
        text = "; ".join(missing)
        if CI:
            pytest.fail(f"missing under CI=true: {text}", pytrace=False)
        pytest.skip(text)


@pytest.fixture(autouse=True)
def _tools_of_marks(request):
    """Tests marked sim need ngspice; signoff needs Magic, netgen, KLayout, xschem too."""
    need = []
    if request.node.get_closest_marker("sim"):
        need.append("ngspice")
    if request.node.get_closest_marker("signoff"):
        need += [*SIGNOFF_TOOLS, "xschem"]
    if need:
        require_tools(*need)


# ------------------------------------------------------------------ designs and their runs

def gate_designs() -> dict[str, design.FilterDesign]:
    """Every design the gate signs off: the default section, the two instances apart from it
    in C and bias, and the default section in the TAM, TIM and VM modes."""
    d = design.FilterDesign()
    out = {d.name: d}
    for case in ("instance_low", "instance_high"):
        x = design.load(CASES / f"{case}.yaml")
        out[x.name] = x
    for mode in ("TAM", "TIM", "VM"):
        x = check.mode_design(d, mode)
        out[x.name] = x
    return out


@pytest.fixture(scope="session")
def gate_check(tmp_path_factory):
    """`filtertune check` of the default design at every sign-off corner: every mode, the PLL
    and the 30-run Monte Carlo (seed 1). Returns the folder, exit code, rows and figures."""
    import json
    from filtertune import cli
    require_tools("ngspice")
    out = tmp_path_factory.mktemp("gate") / "eff1"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    code = cli.main(["check", str(out), "--corners", ",".join(kit.SIGNOFF)])
    r = {"dir": out, "code": code, "rows": json.loads((out / "results.json").read_text()),
         "figures": json.loads((out / "figures.json").read_text())}
    _state["check"] = r
    return r


@pytest.fixture(scope="session")
def signed_designs(gate_check, tmp_path_factory):
    """signoff(name): `filtertune signoff` of one gate design, run once per session in a
    temporary folder of the session's own. The
    schematic figures of the check above serve as the sign-off's pre-layout run (the same
    short benches of the same design)."""
    designs, cache = gate_designs(), {}

    def get(name: str) -> dict:
        if name not in cache:
            require_tools(*SIGNOFF_TOOLS)
            d = designs[name]
            # a folder of this test run's own (the profile reads the design after gate_signoff)
            out = tmp_path_factory.getbasetemp() / "gate_signoff" / name
            same = d.with_(name="x") == check.mode_design(designs["eff1"], d.mode).with_(name="x")
            pre = signoff_flow.check_figures(gate_check["figures"], d) if same else None
            cache[name] = signoff_flow.signoff(out, d, pre=pre)
            _state.setdefault("signoff", {})[name] = cache[name]
        return cache[name]
    return get


def row_design(parameter: str, base: str = "eff1") -> str:
    """The design a row of the default check belongs to: mode rows to the mode's design."""
    m = re.match(r"(tam|tim|vm)_", parameter)
    return f"{base}_{m.group(1)}" if m else base


def failing_rows(check_rows: list[dict], signoffs: dict[str, dict]) -> dict[tuple, float | None]:
    """(design, stage, parameter, corner) -> measured value of every row of the runs that is
    not a pass: the check's schematic rows, each sign-off's pre- and post-layout rows."""
    out = {}
    for r in check_rows:
        if r["status"] != "pass":
            out[(row_design(r["parameter"]), "schematic", r["parameter"], r["corner"])] = r["value"]
    for name, s in signoffs.items():
        for stage, rows in (("schematic", s["pre_rows"]), ("post-layout", s["rows"])):
            for r in rows:
                if r["status"] != "pass":
                    out[(name, stage, r["parameter"], r["corner"])] = r["value"]
    return out


def listed(design_name: str | None = None, stage: str | None = None) -> set[tuple]:
    """The unmet list's spec rows (`parameters`: the check's and the sign-offs' rows; its block
    rows are tests/test_pll_blocks.py's) as (design, stage, parameter, corner), optionally of
    one design and stage."""
    rows, _ = unmet.load()
    return {r.key for r in rows if r.section == "parameters"
            and (design_name in (None, r.design)) and stage in (None, r.stage)}


FAULTS = Path(__file__).resolve().parent / "faults"


def apply_fault(name: str, text: str) -> str:
    """The text with the planted fault tests/faults/<name>.patch (a unified diff) or
    <name>.edit (a short script of edits: `s|pattern|replacement|` lines, Python regular
    expressions, multi-line mode) applied; its first line says it is a deliberate test bug.
    Every hunk must apply exactly once (its old lines, context and removed, found once in the
    text), every edit match exactly once, or the test fails here: a fault that did not apply
    is never a fault caught."""
    if (FAULTS / f"{name}.edit").exists():
        return _apply_edits(name, text)
    lines = (FAULTS / f"{name}.patch").read_text().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG"), f"{name}.patch: no test-bug header"
    hunks, cur = [], None
    for ln in lines:
        if ln.startswith("@@"):
            cur = ([], [])
            hunks.append(cur)
        elif cur is not None and ln[:1] in (" ", "-", "+"):
            if ln[0] in " -":
                cur[0].append(ln[1:])
            if ln[0] in " +":
                cur[1].append(ln[1:])
    assert hunks, f"{name}.patch: no hunk"
    out = text
    for old, new in hunks:
        a, b = "\n".join(old) + "\n", "\n".join(new) + "\n"
        assert out.count(a) == 1, f"{name}.patch does not apply: its hunk is found {out.count(a)} times"
        out = out.replace(a, b)
    assert out != text, f"{name}.patch changes nothing"
    return out


def _apply_edits(name: str, text: str) -> str:
    lines = (FAULTS / f"{name}.edit").read_text().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG"), f"{name}.edit: no test-bug header"
    edits = [ln for ln in lines if ln and not ln.startswith("#")]
    assert edits, f"{name}.edit: no edit"
    out = text
    for ln in edits:
        assert ln.startswith("s") and ln.endswith(ln[1]), f"{name}.edit: not s|a|b|: {ln}"
        _, pat, rep, _ = ln.split(ln[1])
        n = len(re.findall(pat, out, re.M))
        assert n == 1, f"{name}.edit does not apply: {pat!r} matches {n} times"
        out = re.sub(pat, rep, out, flags=re.M)
    assert out != text, f"{name}.edit changes nothing"
    return out


def run_faulted_copy(tmp_path: Path, fault: str, module: str, script: str, *args: str) -> str:
    """Run `script` (python -c, with args) in a copy of the package (filtertune/ and the spec
    table it reads) whose filtertune/<module> has the planted fault applied, in a process of its
    own on the copy alone (PYTHONPATH and the working folder the copy's). The script prints
    `PACKAGE <the module's __file__>` first, so the run is shown to be the copy's. Its stdout;
    the test fails on a non-zero exit."""
    import subprocess
    import sys
    copy = tmp_path / "pkg"
    ignore = shutil.ignore_patterns("__pycache__")
    shutil.copytree(ROOT / "filtertune", copy / "filtertune", ignore=ignore)
    shutil.copytree(ROOT / "spec", copy / "spec", ignore=ignore)
    target = copy / "filtertune" / module
    target.write_text(apply_fault(fault, target.read_text()))
    p = subprocess.run([sys.executable, "-c", script, *args], cwd=copy, capture_output=True,
                       env={**os.environ, "PYTHONPATH": str(copy)}, text=True)
    line = [ln for ln in p.stdout.splitlines() if ln.startswith("PACKAGE ")]
    assert p.returncode == 0 and line, (p.stdout[-2000:], p.stderr[-3000:])
    assert Path(line[0][len("PACKAGE "):]).resolve() == target.resolve(), line[0]
    return p.stdout


def result_line(stdout: str) -> dict:
    """The JSON of the last `RESULT {...}` line a faulted copy's script printed."""
    import json
    line = [ln for ln in stdout.splitlines() if ln.startswith("RESULT ")]
    assert line, stdout[-2000:]
    return json.loads(line[-1][len("RESULT "):])


def fresh_layout(d, out: Path, gds_name: str):
    """Build d's layout into an emptied folder: (block, GDS path, LVS schematic: the netlist
    the benches simulate, filter.netlist, as the sign-off's)."""
    from filtertune import filter as flt
    from filtertune.layout import block
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    blk = block.build(d)
    gds = out / gds_name
    blk.layout.write(str(gds))
    sch = out / "sch.spice"
    sch.write_text(flt.netlist(d))
    return blk, gds, sch


def charge_pump_on_curves(monkeypatch, tmp_path, v, up, dn, both) -> dict:
    """benches.charge_pump (tt, short) read on crafted UP, DN and both-on currents over the OUT
    points v, no simulator run: the reductions over the curves alone."""
    from filtertune.pll import benches
    curves = {"up.txt": up, "dn.txt": dn, "both.txt": both}
    deck = tmp_path / "cp" / "bench.cir"
    monkeypatch.setattr(benches, "_write", lambda *a: deck)
    monkeypatch.setattr(benches, "_run", lambda deck: ({}, 0.0))
    monkeypatch.setattr(benches, "_read_xy", lambda path: (v, curves[Path(path).name]))
    return benches.charge_pump(tmp_path, "tt", short=True)


def assert_drc_lvs_clean(r: dict) -> None:
    """A signoff_flow.signoff result: every gate of the spec table passes (DRC on both decks,
    LVS without property errors, the extracted capacitance gate)."""
    assert r["gates"] == {g: True for g in r["gates"]}, (
        r["gates"], r["drc_magic_msgs"][:5], r["drc_klayout_msgs"][:5], r["lvs_verdict"])
    assert r["lvs_ok"] and not r["lvs_property_errors"], r["lvs_verdict"]


def post_layout_failures(r: dict) -> set[tuple[str, str]]:
    """(parameter, corner) of the post-layout rows out of spec; every corner must be measured,
    and every lock bias the check gave the sign-off."""
    measured = [x for x in r["rows"] if x["status"] != "pending"]
    assert {x["corner"] for x in measured} == set(signoff_flow.CORNERS) | set(r["lock_bias_ua"])
    return {(x["parameter"], x["corner"]) for x in measured if x["status"] != "pass"}



# ------------------------------------------------------------------ the LEF view (issue 54)

# Each pin's (DIRECTION, USE) by its role in the section, stated here apart from the package's
# table (filter.PIN_TABLE), so that a wrong entry there fails: the input, the signal ground,
# the bias current and the active resistors' gate controls are driven in; the three responses
# come out; the supplies are power and ground pins, as the kit's macros state theirs.
LEF_ROLES = {**{p: ("INPUT", "SIGNAL")
                for p in ("IN", "VCM", "IB", "VC1N", "VC1P", "VC2N", "VC2P")},
             **{p: ("OUTPUT", "SIGNAL") for p in ("HP", "LP", "AP")},
             "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
# OpenROAD's reading of each role: {pin: (sig type, io type)}
OR_ROLES = {p: (use, dr) for p, (dr, use) in LEF_ROLES.items()}
TECH_LEF = "sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"     # under the kit's libs.ref


def lef_pins_expected(d) -> list[str]:
    """d's pins by its mode: the six signal pins, R1's controls (TAM, VM), R2's (TIM, VM),
    the supplies."""
    return (["IN", "VCM", "HP", "LP", "AP", "IB"]
            + ["VC1N", "VC1P"] * (d.mode in ("TAM", "VM"))
            + ["VC2N", "VC2P"] * (d.mode in ("TIM", "VM")) + ["VDD", "VSS"])


def read_lef(text: str) -> tuple[str | None, dict[str, dict[str, str]]]:
    """(the macro's CLASS, {pin: {"DIRECTION": .., "USE": ..}} in the file's order) of a
    one-macro LEF, read line by line: a pin's statements before its first PORT."""
    cls, pins, pin, in_port = None, {}, None, False
    for ln in text.splitlines():
        t = ln.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "PIN":
            pin, in_port = t[1], False
            pins[pin] = {}
        elif pin is None:
            if t[0] == "CLASS" and cls is None:
                cls = t[1]
        elif t[0] == "PORT":
            in_port = True
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif not in_port and t[0] in ("DIRECTION", "USE"):
            pins[pin][t[0]] = t[1]
    return cls, pins


def lef_problems(text: str, d) -> list[str]:
    """What a LEF of d states wrong: its CLASS (BLOCK), its pins (d's, in the netlist's
    order), each pin's DIRECTION and USE (LEF_ROLES). Empty when right."""
    from filtertune.layout import block
    cls, pins = read_lef(text)
    out = [] if cls == "BLOCK" else [f"CLASS {cls}"]
    if list(pins) != lef_pins_expected(d) or list(pins) != block.ports(d):
        out.append(f"pins {list(pins)}")
    for p in lef_pins_expected(d):
        got = pins.get(p, {})
        out += [f"{p} {k} {got.get(k)}" for k, v in zip(("DIRECTION", "USE"), LEF_ROLES[p])
                if got.get(k) != v]
    return out


def openroad_read(lefs: list[Path], wd: Path) -> dict[str, tuple[str, dict[str, tuple]]]:
    """{macro: (master type, {pin: (sig type, io type)})} as OpenROAD reads each LEF after the
    kit's tech LEF (one OpenROAD run, in wd)."""
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "read.tcl").write_text(
        f"read_lef {kit.pdk_root() / 'libs.ref' / TECH_LEF}\n"
        + "".join(f"read_lef {Path(x).resolve()}\n" for x in lefs)
        + "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
        "  puts \"MASTER [$m getName] [$m getType]\"\n"
        "  foreach t [$m getMTerms] { puts \"MTERM [$m getName] [$t getName] [$t getSigType]"
        " [$t getIoType]\" } } }\nexit\n")
    p = profile.run([shutil.which("openroad"), "-no_init", "-no_splash", "-threads", "1",
                     "-exit", "read.tcl"], wd, kind="LEF read (OpenROAD)")
    text = p.stdout + p.stderr
    (wd / "read.log").write_text(text)
    assert p.returncode == 0 and "ERROR" not in text, text[-2000:]
    out: dict = {}
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == ["MASTER"]:
            out[t[1]] = (t[2], {})
        elif t[:1] == ["MTERM"]:
            out[t[1]][1][t[2]] = (t[3], t[4])
    return out


def openroad_problems(reading: dict, d) -> list[str]:
    """What OpenROAD's reading of d's macro has wrong: master type BLOCK, each pin's sig and
    io type (OR_ROLES), no pin missing or extra. Empty when right."""
    if d.name not in reading:
        return [f"no macro {d.name}"]
    typ, terms = reading[d.name]
    out = [] if typ == "BLOCK" else [f"master type {typ}"]
    want = {p: OR_ROLES[p] for p in lef_pins_expected(d)}
    return out + [f"{p} {terms.get(p)}" for p in sorted(set(want) | set(terms))
                  if terms.get(p) != want.get(p)]


# ------------------------------------------------------------------ the gate's summary

def full_run(config) -> bool:
    """The whole gate: no file, keyword or marker chosen on the command line."""
    o = config.option
    return not (o.file_or_dir or o.keyword or o.markexpr)


def pytest_collection_modifyitems(session, config, items):
    """The gate's budget test last: it counts the work of every test before it."""
    last = [i for i in items if i.name == "test_gate_work_within_its_budget"]
    items[:] = [i for i in items if i not in last] + last


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t0 = time.monotonic()
    yield
    _stage_time[Path(item.fspath).stem] += time.monotonic() - t0


def pytest_deselected(items):
    _outcomes["deselected"] += len(items)


def pytest_runtest_logreport(report):
    if report.skipped:
        _outcomes["xfailed" if hasattr(report, "wasxfail") else "skipped"].append(report.nodeid)
    if report.nodeid not in _faults["planted"]:
        return
    _faults["seen"].add(report.nodeid)
    if report.failed or report.skipped:
        _faults["missed"].add(report.nodeid)
    elif report.when == "call" and report.passed:
        _faults["caught"].add(report.nodeid)


def _planted_not_run() -> list[str]:
    return [i for i in _faults["planted"] if i not in _faults["seen"]]


def _gate_breaches() -> list[str]:
    o = _outcomes
    return ([f"{len(o['skipped'])} skipped: {', '.join(o['skipped'][:5])}"] if o["skipped"] else []) + \
        ([f"{len(o['xfailed'])} xfailed: {', '.join(o['xfailed'][:5])}"] if o["xfailed"] else []) + \
        ([f"{o['deselected']} deselected"] if o["deselected"] else [])


def pytest_sessionfinish(session, exitstatus):
    """Under CI nothing may be skipped, xfailed or deselected, and in the whole gate every
    listed planted case must run and be caught: else the run fails."""
    whole = full_run(session.config)
    _state["full_run"] = whole
    if session.exitstatus != 0:
        return
    if CI and _gate_breaches():
        session.exitstatus = 1
    if whole and (_planted_not_run() or _faults["missed"]):
        session.exitstatus = 1


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.section("landing gate summary")
    if "check" in _state:
        n = defaultdict(int)
        for r in _state["check"]["rows"]:
            n[r["status"]] += 1
        tr.write_line(f"spec rows (default design, schematic, every corner): {n['pass']} in "
                      f"spec, {n['fail']} failing, {n['pending']} pending, {n['not run']} not run")
        x = defaultdict(int)
        for r in _state["check"]["rows"] + [r for s in _state.get("signoff", {}).values()
                                            for r in s["rows"]]:
            x[r.get("xc")] += 1
        tr.write_line(f"cross-checks (tt, schematic and post-layout): {x['agree']} agree, "
                      f"{x['disagree']} disagree")
    for name, s in sorted(_state.get("signoff", {}).items()):
        bad = sum(r["status"] != "pass" for r in s["rows"])
        tr.write_line(f"sign-off {name}: DRC Magic {s['drc_magic']}, KLayout {s['drc_klayout']}; "
                      f"LVS {s['lvs_verdict']}; gates {'pass' if all(s['gates'].values()) else 'FAIL'}; "
                      f"post-layout rows {len(s['rows']) - bad} in spec, {bad} failing")
    f = _faults
    not_run = _planted_not_run()
    tr.write_line(f"planted faults and just-past cases caught (tests/planted.txt): "
                  f"{len(f['caught'] - f['missed'])} of {len(f['planted'])}"
                  + (f"; missed: {', '.join(sorted(f['missed']))}" if f["missed"] else "")
                  + (f"; not run: {len(not_run)}"
                     + (" -> the gate fails" if _state.get("full_run") else " (a partial run)")
                     if not_run else ""))
    breaches = _gate_breaches()
    tr.write_line("skipped, xfailed, deselected: " + ("; ".join(breaches) if breaches else "none")
                  + (" -> the gate fails (CI=true)" if breaches and CI else ""))
    tr.write_line("time per stage (s): " + ", ".join(
        f"{k} {v:.0f}" for k, v in sorted(_stage_time.items(), key=lambda kv: -kv[1])))
    runs = profile.load(PROFILE) if PROFILE.exists() else []
    tr.write_line(f"profile: {len(runs)} tool runs, CPU seconds per bench kind x design x corner "
                  "(filtertune/profile.py):")
    for line in profile.table(runs).splitlines():
        tr.write_line("  " + line)
    tr.write_line(f"unmet list: {unmet.count()} row(s) in spec/unmet.yaml, a release blocked "
                  f"by {len(unmet.release_blockers())} (printed in full at the end of .ci/run; "
                  "`filtertune unmet`)")
