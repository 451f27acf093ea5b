"""The corners of spec/datasheet.yaml against what the code runs: every deck any bench writes
(filter benches of every mode, Monte Carlo, PLL loop and block benches, active resistor, device
characterisation) loads the corner's FET, MIM and resistor parameter files, runs at its
temperature and supply; each corner's extraction style is the one sign-off uses; and the
sign-off corners cover the spec's operating range (supply and temperature ends, typical).
The decks are written, not simulated: ngspice is replaced by a stub that keeps the deck."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from filtertune import active_r, check, corner_sweep, crosscheck, devchar, filter_bench, kit, mc, \
    ngspice, signoff, signoff_flow, spec, yamlfile
from filtertune import filter as flt
from filtertune.design import FilterDesign
from filtertune.pll import benches, loop_bench
from filtertune.pll.design import PLLDesign


ROOT = Path(__file__).resolve().parents[1]


class Kept(Exception):
    """Raised by the ngspice stub once it holds the deck."""


def _spec_file() -> dict:
    """The spec table read from its file, apart from the copy the package loaded."""
    return yamlfile.loads(spec.DATASHEET.read_text())


def _decks(corner: str, run_dir: Path, monkeypatch) -> dict[str, Path]:
    """Every kind of deck the project writes, at one corner: name -> deck path."""
    kept: list[Path] = []

    def stub(deck, *a, **k):
        kept.append(Path(deck))
        raise Kept

    monkeypatch.setattr(ngspice, "run_log", stub)
    c = kit.corner(corner)
    d = FilterDesign()
    out: dict[str, Path] = {}
    for mode in check.PLAN:
        paths = filter_bench.write_benches(check.mode_design(d, mode), c, run_dir / mode.lower(),
                                           **check.bench_plan(d, mode))
        out.update({f"filter_{mode}_{k}": p for k, p in paths.items()})
    pd = PLLDesign()
    calls = {
        "mc": lambda: mc.run(check.pll_design(d), c, run_dir / "mc", 1.2, 2, 1),
        "vco": lambda: loop_bench.vco_tuning(pd, corner, run_dir),
        "lock": lambda: loop_bench.lock(pd, corner, run_dir),
        "slave": lambda: loop_bench.slave_f0(pd, 1.4, corner, run_dir),
        "cp": lambda: benches.charge_pump(run_dir, corner, short=True),
        "cp_mc": lambda: benches.charge_pump_mc(run_dir, corner, n=2),
        "pfd": lambda: benches.pfd(run_dir, corner, short=True),
        "cmp": lambda: benches.comparator(run_dir, corner, short=True),
        "v2i": lambda: benches.v2i(run_dir, corner, short=True),
        "lf": lambda: benches.loop_filter(run_dir, corner),
        "active_r_fit": lambda: active_r.fit(c, run_dir / "fit"),
        "devchar": lambda: devchar.gate_sweep(run_dir / "devchar", "n", 10, 1, 1.0, corner),
        # the cross-checks' own decks (crosscheck.py)
        "xc_tran": lambda: crosscheck.tran_points(d, c, run_dir / "xc_tran", [1e7], 1e7),
        "xc_ota": lambda: crosscheck.ota_gm(d, c, run_dir / "xc_ota", c.vdd / 2),
        "xc_thd": lambda: crosscheck.thd_tran(d, c, run_dir / "xc_thd", 1e-5, 1e7),
        "xc_ap2": lambda: crosscheck._ap2_phase(d, c, run_dir / "xc_ap2", 1e7, {"f0": 1e7},
                                                None),
        "xc_slave": lambda: loop_bench.slave_tran(pd, 1.4, corner, run_dir, 8e6),
        "xc_idd": lambda: loop_bench.idd_open(pd, corner, run_dir, 1.2),
        "xc_cp": lambda: benches.charge_pump_pulsed(run_dir, corner, c.vdd / 2),
        "xc_mc": lambda: mc.rerun(check.pll_design(d), c, run_dir / "xc_mc", 1.2, 1,
                                  (0,)),
    }
    for name, call in calls.items():
        n = len(kept)
        with pytest.raises(Kept):
            call()
        assert len(kept) == n + 1, name
        out[name] = kept[-1]
    r_dir = run_dir / "active_r"
    r_dir.mkdir()
    (r_dir / "corner.lib").write_text(c.lib_text())
    (r_dir / "r.cir").write_text(active_r.bench_deck(d.sizes.r_act, c, 10e3))
    out["active_r"] = r_dir / "r.cir"
    return out


def _text(deck: Path) -> str:
    """The deck with its corner.lib include spliced in."""
    t = deck.read_text()
    lib = deck.parent / "corner.lib"
    return t.replace(".include corner.lib", lib.read_text()) if lib.exists() else t


def _last_number(s: str) -> float:
    return float(re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)[-1])


def mismatches(name: str, text: str, corner: str, sheet: dict) -> list[str]:
    """What in one deck differs from the spec table's corner (empty: it agrees)."""
    c = sheet["corners"][corner]
    cont = kit.combined_dir() / "continuous"
    bad = []
    for kind in ("fet", "cap", "res"):
        inc = re.findall(rf"^\.include\s+(\S*parameters_{kind}_(\w+)\.spice)", text, re.M)
        if [x[1] for x in inc] != [c[kind]] or not inc[0][0].startswith(str(cont)):
            bad.append(f"{name}: {kind} corner {[x[1] for x in inc]} != {c[kind]}")
    temps = [float(x) for x in re.findall(r"^\.temp\s+(\S+)", text, re.M)]
    if temps != [float(c["temperature"])]:
        bad.append(f"{name}: .temp {temps} != {c['temperature']}")
    for src, want in (("VDD", c["vdd"]), ("VCM", c["vdd"] / 2)):
        lines = re.findall(rf"^{src}\s+{src}\s+0\s+(.*)$", text, re.M)
        if lines and any(abs(_last_number(x.replace(")", "")) - want) > 1e-9 for x in lines):
            bad.append(f"{name}: {src} {lines} != {want}")
    if name not in ("devchar", "active_r_fit") and not re.search(r"^VDD\s+VDD\s+0\s", text, re.M):
        bad.append(f"{name}: no VDD source")
    return bad


@pytest.fixture(scope="module", params=kit.SIGNOFF)
def decks(request, tmp_path_factory):
    mp = pytest.MonkeyPatch()        # the ngspice stub only while the decks are written
    try:
        paths = _decks(request.param, tmp_path_factory.mktemp(request.param), mp)
    finally:
        mp.undo()
    return request.param, paths


def test_every_deck_runs_at_its_spec_corner(decks):
    corner, paths = decks
    sheet = _spec_file()
    bad = [m for n, p in paths.items() for m in mismatches(n, _text(p), corner, sheet)]
    assert not bad, bad
    for n in ("mc", "cp_mc"):                       # Monte Carlo decks draw mismatch
        assert ".param MC_MM_SWITCH=1" in _text(paths[n]), n
    assert ".param MC_MM_SWITCH=0" in _text(paths["lock"])
    # unit FETs merged into m=N instances only where mismatch is off (kit.merged)
    dut = lambda n: (paths[n].parent / "dut.spice").read_text()
    assert " m=" in dut("lock") and " m=" in dut("filter_CM_ac")
    assert " m=" not in dut("mc") and " m=" not in dut("xc_mc")


def test_merged_netlist_keeps_what_differs():
    """kit.merged: FETs alike in every node and size become one m=N instance; FETs that differ
    in a node or a size, MIM plates and other subcircuits' devices stay as they are."""
    text = "\n".join([
        ".subckt a D G S", "XM1_0 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1",
        "XM1_1 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1",
        "XM2 D G D S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1",
        "XM3 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=1",
        "XC1_0 D S sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "XC1_1 D S sky130_fd_pr__cap_mim_m3_1 w=10 l=10", ".ends a",
        ".subckt b D G S", "XM1_0 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1", ".ends b"])
    out = kit.merged(text).splitlines()
    assert out[1] == "XM1_0 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 m=2"
    assert out[2:9] == text.splitlines()[3:10]


@pytest.mark.sim
def test_merged_section_solves_as_its_units(tmp_path):
    """The default section's AC bench with its unit FETs merged (as every bench without
    mismatch writes it) and as separate instances: the same supply current, OTA gm and f0."""
    d, c = FilterDesign(), kit.corner("tt")
    merged = filter_bench.ac_points(d, c, tmp_path / "merged", [100.0])[0]
    assert " m=" in (tmp_path / "merged" / "dut.spice").read_text()
    run = tmp_path / "units"
    run.mkdir()
    (run / "dut.spice").write_text(flt.netlist(d))            # the unit FETs as generated
    (run / "corner.lib").write_text(c.lib_text())
    (run / "ac.cir").write_text(filter_bench.ac_deck(d, c, filter_bench.SHORT, None, [100.0]))
    units = filter_bench._points(ngspice.run(run / "ac.cir"), [100.0])[0]
    for k in ("idd", "gm", "f0ap"):
        assert merged[k] == pytest.approx(units[k], rel=1e-6), k


@pytest.mark.parametrize("key,value", [("temperature", 100), ("vdd", 3.1), ("fet", "tt"),
                                       ("cap", "nom"), ("res", "high")])
def test_planted_fault_edited_corner_fails_the_comparison(decks, key, value):
    """The decks written from the spec against a copy of it with one field of the corner
    edited (a corner at 100 C, say): the comparison names the difference."""
    corner, paths = decks
    sheet = copy.deepcopy(_spec_file())
    if sheet["corners"][corner][key] == value:
        value = {"temperature": 0, "vdd": 3.2, "fet": "ss", "cap": "low", "res": "low"}[key]
    sheet["corners"][corner][key] = value
    bad = [m for n, p in paths.items() for m in mismatches(n, _text(p), corner, sheet)]
    assert bad and len({m.split(":")[0] for m in bad}) == len(paths) - (
        2 if key == "vdd" else 0), bad


@pytest.mark.parametrize("garble", ["corner.lib missing", "corner.lib cut short"])
def test_deck_without_its_corner_includes_fails_the_comparison(decks, tmp_path, garble):
    """A copy of every deck that includes corner.lib, with that file missing beside it or cut
    after its first include: the comparison with the spec table names each deck."""
    corner, paths = decks
    sheet = _spec_file()
    named = []
    for name, deck in paths.items():
        lib = deck.parent / "corner.lib"
        if ".include corner.lib" not in deck.read_text():
            continue
        copy = tmp_path / name
        copy.mkdir()
        (copy / deck.name).write_text(deck.read_text())
        if garble == "corner.lib cut short":
            keep = lib.read_text().split("parameters_fet_")[0] + "parameters_fet_"
            (copy / "corner.lib").write_text(keep)
        if mismatches(name, _text(copy / deck.name), corner, sheet):
            named.append(name)
    assert named and named == [n for n, p in paths.items()
                               if ".include corner.lib" in p.read_text()]


def test_kit_corners_are_the_spec_tables():
    sheet = _spec_file()
    assert kit.SIGNOFF == tuple(sheet["corners"]) == signoff_flow.CORNERS
    for name, c in sheet["corners"].items():
        k = kit.corner(name)
        assert (k.fet, k.cap, k.res, k.temp, k.vdd, k.extraction) == (
            c["fet"], c["cap"], c["res"], float(c["temperature"]), float(c["vdd"]),
            c["extraction"]), name
        for kind in ("fet", "cap", "res"):
            assert (kit.combined_dir() / "continuous" / f"parameters_{kind}_{c[kind]}.spice").is_file()


def test_signoff_corners_cover_the_operating_range():
    """tt at the typical supply and temperature; the corners reach both ends of the spec's
    supply and temperature ranges (a corner moved inside the range fails here)."""
    sheet = _spec_file()
    cond, cs = sheet["default_conditions"], sheet["corners"].values()
    assert (sheet["corners"]["tt"]["temperature"], sheet["corners"]["tt"]["vdd"]) == \
        (cond["temperature"]["typical"], cond["vdd"]["typical"])
    for key, cond_key in (("temperature", "temperature"), ("vdd", "vdd")):
        vals = [c[key] for c in cs]
        assert (min(vals), max(vals)) == (cond[cond_key]["minimum"], cond[cond_key]["maximum"]), key


def test_extraction_uses_each_corners_style(monkeypatch, tmp_path):
    """signoff_flow groups the corners by the spec's extraction style, and extract_rc sets
    that style in Magic before it extracts."""
    sheet = _spec_file()
    want = {}
    for n, c in sheet["corners"].items():
        want.setdefault(c["extraction"], []).append(n)
    assert signoff_flow.styles(kit.SIGNOFF) == want
    scripts = []
    monkeypatch.setattr(signoff, "_magic", lambda script, wd, log: scripts.append(script))
    monkeypatch.setattr(signoff, "_tool", lambda name: name)
    (tmp_path / "x.gds").write_bytes(b"")      # there (Magic is not run): _read checks that
    for style in want:
        with pytest.raises(RuntimeError, match="wrote no netlist"):
            signoff.extract_rc(tmp_path / "x.gds", "x", tmp_path, style)
        assert f"extract style {style}\n" in scripts[-1]
        assert scripts[-1].index("extract style") < scripts[-1].index("extract all")


# ------------------------------------------------------------------ the sign-off set

def _sweep_name(c: dict) -> str:
    return corner_sweep.name(c["fet"], float(c["temperature"]), float(c["vdd"]), c["cap"],
                             c["res"])


def test_signoff_set_holds_every_rows_worst_point():
    """docs/corners.md (the committed sweep): every row's worst point, at each operating
    point, is a corner of the spec table; the table's corners are distinct points of the
    sweep, the sign-off set, and each but tt (the typical point) is the worst point of a row
    (no corner there for no row)."""
    corners = _spec_file()["corners"]
    spec_points = {_sweep_name(c) for c in corners.values()}
    md = (ROOT / "docs" / "corners.md").read_text()
    table = md.split("## Worst point of every row")[1].split("\n## ")[0]
    rows = [[x.strip() for x in ln.strip("|").split("|")] for ln in table.splitlines()
            if ln.startswith("| ") and not ln.startswith("| row ")]
    cs = corner_sweep
    assert len(rows) == 2 * len(cs.CM_ROWS) + len(cs.MODE_ROWS) + len(cs.RANGE_ROWS) + 2
    missing = [(r[0], r[1]) for r in rows if not {p.strip() for p in r[5].split(",")} & spec_points]
    assert not missing, missing
    assert len(spec_points) == len(corners) and set(corners) == set(kit.SIGNOFF), spec_points
    worst = {p.strip() for r in rows for p in r[5].split(",")}
    idle = {n for n, c in corners.items() if n != "tt" and _sweep_name(c) not in worst}
    assert not idle, idle


@pytest.mark.sim
def test_sweep_point_measures_every_row_it_reports(tmp_path):
    """One point of the sweep (tt) gives every row of the sweep at each operating point."""
    c = kit.corner("tt")
    r = corner_sweep.measure_point(c, tmp_path)
    design = set(corner_sweep.CM_ROWS + corner_sweep.MODE_ROWS + corner_sweep.RANGE_ROWS
                 + ("cp_mismatch",))
    assert set(r["rows"]["design"]) == design
    assert set(r["rows"]["lock"]) == set(corner_sweep.CM_ROWS) | {"idd_pll"}
    assert all(v is not None and v == v for op in r["rows"].values() for v in op.values())
    assert 40 < r["loop"]["ib_lock_ua"] < 100      # below the design's bias at tt (sim ~64 uA)
