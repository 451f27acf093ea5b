"""Readers of the sign-off tools' output (issue 24): each fails, naming the file, when its input
is missing or garbled; none reads a count of 0 or a pass where it saw nothing. For each, one
test removes the input and one garbles it; a good input still reads as before."""
from pathlib import Path

import klayout.db as kdb
import pytest

from filtertune import design, signoff, spec, unmet
from filtertune.pll import loop_bench


def _gds(path: Path, cell: str = "c1") -> Path:
    """One met1 box (1 x 1 um, clean on both decks) in a cell of its own."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(path))
    return path


# ------------------------------------------------------------------ Magic DRC

@pytest.mark.signoff
def test_magic_drc_of_a_gds_that_is_not_there_fails(tmp_path):
    """On 7ed7101 this read (0, []): Magic made an empty cell, counted 0 and exited 0."""
    with pytest.raises(FileNotFoundError, match="no GDS at .*none.gds"):
        signoff.magic_drc(tmp_path / "none.gds", "c1", tmp_path)


@pytest.mark.signoff
def test_magic_drc_of_a_cell_the_gds_does_not_hold_fails(tmp_path):
    gds = _gds(tmp_path / "one.gds")
    assert signoff.magic_drc(gds, "c1", tmp_path) == (0, [])      # the good input reads
    with pytest.raises(RuntimeError, match="no cell nosuch in .*one.gds"):
        signoff.magic_drc(gds, "nosuch", tmp_path)


@pytest.mark.parametrize("text", ["no count here\n", "DRCCOUNT\n12 errors\n", "DRCCOUNT abc\n",
                                  "DRCCOUNT 3.5\n", "DRCCOUNT -1\n"])
def test_magic_drc_count_missing_or_not_a_number_fails(text):
    """`DRCCOUNT\\s+(\\S+)` read the first word of the next line; a count that was not a number
    read 0."""
    with pytest.raises(RuntimeError, match="magic DRC"):
        signoff.drc_count("DRCMSG x\n" + text, Path("drc.log"))


def test_magic_drc_count_of_its_own_line():
    assert signoff.drc_count("x\nDRCCOUNT 0\nDRCCOUNT 7\n", Path("drc.log")) == 7


# ------------------------------------------------------------------ KLayout DRC

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>c1</top-cell>
 <categories/>
 <cells/>
 <items>
{items} </items>
</report-database>
"""
ITEM = ("  <item><category>'m1.1'</category><cell>c1</cell><values>"
        "<value>polygon: (0,0;0,0.1;0.1,0.1;0.1,0)</value></values></item>\n")


def test_klayout_report_reads_its_items(tmp_path):
    rep = tmp_path / "r.lyrdb"
    rep.write_text(REPORT.format(items=""))
    assert signoff._lyrdb_items(rep, "c1") == (0, [])
    rep.write_text(REPORT.format(items=ITEM * 2))
    n, msgs = signoff._lyrdb_items(rep, "c1")
    assert n == 2 and msgs[0].startswith("m1.1: polygon")


def test_klayout_report_that_is_not_there_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no DRC report at .*r.lyrdb"):
        signoff._lyrdb_items(tmp_path / "r.lyrdb", "c1")


@pytest.mark.parametrize("garble", ["empty", "truncated", "no items", "other cell"])
def test_klayout_report_garbled_fails(tmp_path, garble):
    """On 7ed7101 a report without items, or cut short of them, counted 0."""
    text = REPORT.format(items=ITEM)
    text = {"empty": "",
            "truncated": text[:text.index("<items>") + 20],
            "no items": text[:text.index(" <items>")] + "</report-database>\n",
            "other cell": text.replace("<top-cell>c1<", "<top-cell>c2<")}[garble]
    rep = tmp_path / "r.lyrdb"
    rep.write_text(text)
    with pytest.raises(RuntimeError, match=r"r\.lyrdb"):
        signoff._lyrdb_items(rep, "c1")


@pytest.mark.signoff
def test_klayout_drc_of_a_gds_that_is_not_there_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no GDS at .*none.gds"):
        signoff.klayout_drc(tmp_path / "none.gds", "c1", tmp_path)


# ------------------------------------------------------------------ netgen

def test_lvs_report_that_is_not_there_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no verdict in .*lvs.out"):
        signoff.lvs_report(tmp_path / "lvs.out", tmp_path / "netgen.log")


@pytest.mark.parametrize("text", ["", "Subcircuit summary:\nCircuit 1 contains 4 devices\n"])
def test_lvs_report_without_a_final_result_fails(tmp_path, text):
    rep = tmp_path / "lvs.out"
    rep.write_text(text)
    with pytest.raises(RuntimeError, match="no verdict"):
        signoff.lvs_report(rep, tmp_path / "netgen.log")


def test_lvs_report_cut_after_final_result_is_no_match(tmp_path):
    rep = tmp_path / "lvs.out"
    rep.write_text("Netlists match uniquely.\nFinal result:")
    assert not signoff.lvs_report(rep, tmp_path / "netgen.log").ok
    rep.write_text("Final result: Circuits match uniquely.\n")
    assert signoff.lvs_report(rep, tmp_path / "netgen.log").ok          # the good input


# ------------------------------------------------------------------ RC extraction

def test_capacitance_of_a_net_the_extraction_lost_fails():
    text = "C0 CZ VSS 10f\nC1 CZ.t3 XP 0.5f\nC2 A B 1f\n"
    assert signoff.node_cap_ff(text, "CZ") == pytest.approx(10.5)
    with pytest.raises(RuntimeError, match="no capacitor on a node of CZ"):
        signoff.node_cap_ff(text.replace("CZ", "a_12_34#"), "CZ")
    with pytest.raises(RuntimeError, match="no capacitor"):
        signoff.node_cap_ff("", "CZ")


def _extracted(ports: str) -> str:
    """A netlist as Magic writes it, its supplies wired (signoff_flow.reduce_supply)."""
    return (f".subckt eff1 {ports}\nX0 CZ CZ VSS.t1 VSS.t2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
            "X1 CZ CZ VDD.t1 VDD.t1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n"
            "R0 VSS VSS.t1 1.0\nR1 VSS.t1 VSS.t2 2.0\nR2 VDD VDD.t1 1.0\n"
            "C0 CZ VSS 10f\n.ends eff1\n")


@pytest.mark.parametrize("garble", ["good", "missing", "no cell", "a port lost", "a port more"])
def test_extracted_netlist_of_another_cell_or_other_ports_fails(tmp_path, garble):
    """The RC netlist wrapped for the benches: it must hold the design's cell with exactly
    the schematic's ports (in any order: the wrapper maps them by name)."""
    from filtertune import signoff_flow
    from filtertune.layout import block
    d = design.FilterDesign()
    ports = block.ports(d)
    path = tmp_path / "eff1.rc.spice"
    text = {"good": _extracted(" ".join(reversed(ports))),
            "no cell": _extracted(" ".join(ports)).replace("eff1", "other"),
            "a port lost": _extracted(" ".join(ports[:-1])),
            "a port more": _extracted(" ".join(ports + ["XP"]))}.get(garble)
    if text is not None:
        path.write_text(text)
    if garble == "good":
        assert f"Xext {' '.join(reversed(ports))} eff1_ext" in signoff_flow.wrap_extracted(path, d)
        return
    with pytest.raises((OSError, RuntimeError), match="eff1"):
        signoff_flow.wrap_extracted(path, d)


# ------------------------------------------------------------------ simulator logs

THD_LOG = "THDAMP 1e-06\n THD:  0.0859 %\nTHDAMP 2e-06\n THD:  0.17 %\n"


@pytest.mark.parametrize("garble", ["good", "empty", "a result lost", "not a number", "nan"])
def test_thd_log_missing_or_garbled_fails(garble):
    from filtertune import filter_bench, ngspice
    log = {"good": THD_LOG, "empty": "", "a result lost": THD_LOG.replace(" THD:  0.17 %\n", ""),
           "not a number": THD_LOG.replace("0.17", "abc"),
           "nan": THD_LOG.replace("0.17", "nan")}[garble]
    if garble == "good":
        assert filter_bench.parse_thd(log, "thd.cir") == [(1e-6, 0.0859), (2e-6, 0.17)]
        return
    with pytest.raises(ngspice.SimError, match="thd.cir"):
        filter_bench.parse_thd(log, "thd.cir")


MC_LOG = "MCNOM 8e6 8.1e6 7.9e6\nMCRUN 1000 8e6 8.1e6 7.9e6\nMCRUN 1001 8.01e6 8.1e6 7.92e6\n"


@pytest.mark.parametrize("garble", ["good", "empty", "a sample lost", "no nominal",
                                    "not a number", "zero", "out of order", "a seed ignored",
                                    "a seed read short", "a draw repeated"])
def test_monte_carlo_log_missing_or_garbled_fails(garble):
    """The samples must be what the deck asked: one per seed written, each echoing that seed
    (ngspice ignores `setseed 0` and read `setseed 1.218E+06` as seed 1), every one a new
    draw (issue 37: 30 copies of one draw read as a sigma of 0)."""
    from filtertune import mc, ngspice
    second = "MCRUN 1001 8.01e6 8.1e6 7.92e6\n"
    log = {"good": MC_LOG, "empty": "",
           "a sample lost": MC_LOG.replace(second, ""),
           "no nominal": MC_LOG.replace("MCNOM 8e6 8.1e6 7.9e6\n", ""),
           "not a number": MC_LOG.replace("7.92e6", "7.92e6x"),
           "zero": MC_LOG.replace("7.92e6", "0"),
           "out of order": MC_LOG.replace("MCRUN 1000", "MCRUN 1002"),
           "a seed ignored": MC_LOG.replace("MCRUN 1001", "MCRUN 1000"),
           "a seed read short": MC_LOG.replace("MCRUN 1001", "MCRUN 1"),
           "a draw repeated": MC_LOG.replace(second, "MCRUN 1001 8e6 8.1e6 7.9e6\n")}[garble]
    want = mc.seeds(1, range(2))
    if garble == "good":
        assert mc.parse(log, want, "mc.cir") == ((8e6, 8.1e6, 7.9e6), [
            (1000, 8e6, 8.1e6, 7.9e6), (1001, 8.01e6, 8.1e6, 7.92e6)])
        return
    with pytest.raises(ngspice.SimError, match="mc.cir"):
        mc.parse(log, want, "mc.cir")


# ------------------------------------------------------------------ the project's own tables

@pytest.mark.parametrize("table", ["spec", "unmet"])
def test_project_table_that_is_not_there_fails(tmp_path, table):
    load = {"spec": spec.load.__wrapped__, "unmet": unmet.read}[table]
    with pytest.raises(FileNotFoundError):
        load(tmp_path / f"{table}.yaml")


@pytest.mark.parametrize("garble", ["empty", "no gates", "a row without limits"])
def test_spec_table_garbled_fails(tmp_path, garble):
    """A row, gate or block with no limits passed any value on 7ed7101."""
    text = spec.DATASHEET.read_text()
    if garble == "empty":
        text = ""
    elif garble == "no gates":
        text = text.replace("\ngates:", "\ngates_:")
    else:                         # f0_max's limits gone, the row still there
        at = text.index("\n  f0_max:")
        end = text.index("\n  ", text.index("spec:", at))
        text = text[:at] + text[at:end].split("spec:")[0] + "spec: {}" + text[end:]
    path = tmp_path / "datasheet.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match="datasheet.yaml"):
        spec.load.__wrapped__(path)


_NO_FIGURE = ("  - tried: met3 trunks 0.6 um apart instead of 0.3 um\n"
              "    figure: f0_tracking +0.6 points\n")


@pytest.mark.parametrize("garble", ["empty", "misspelled key", "a list left blank",
                                    "an attempt without its figure", "a cause not written",
                                    "a cause no row names", "a best figure without its run"])
def test_unmet_list_garbled_fails(tmp_path, garble):
    """An empty file or a misspelled key read as a list with no row on 7ed7101; an attempt
    without its figure is a claim, not a record; a row's cause must be one of the list's."""
    good = unmet.UNMET.read_text()
    text = {"empty": "",
            "misspelled key": good.replace("\nopen:", "\nopne:"),
            "a list left blank": "spec:\ncauses: []\nopen: []\n",
            "an attempt without its figure": good.replace(_NO_FIGURE, _NO_FIGURE.split("\n")[0]
                                                          + "\n"),
            "a cause not written": good.replace("  cause: layout_c_cold", "  cause: layout_c", 1),
            "a cause no row names": good.replace("  cause: vm_layout_c", "  cause: tam_xp_zero"),
            "a best figure without its run": good.replace("  cause: layout_c_cold",
                                                          "  cause: layout_c_cold\n  best: -9.9",
                                                          1)}[garble]
    assert garble == "empty" or text != good, "the garble did not apply"
    path = tmp_path / "unmet.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match="unmet.yaml"):
        unmet.read(path)[:2]


def test_unmet_list_of_nothing_written_out_reads_empty(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text("spec: []\ncauses: []\nopen: []\n")
    assert unmet.read(path)[:2] == ((), ())


# ------------------------------------------------------------------ the lock criterion

def _edges(n: int, tref: float = 125e-9) -> "np.ndarray":
    import numpy as np
    return np.arange(n) * tref


def test_lock_of_a_ring_that_never_oscillates_is_no_lock():
    """No FB edge, or too few: no lock time, never 0. The fewest edges that can lock are
    LOCK_HOLD + 1 (LOCK_HOLD periods in the band, the run's end among them); one edge fewer is
    no lock. (lock_time's own floor, 10 periods, lies below that: any run it lets through
    short of LOCK_HOLD periods finds no run of LOCK_HOLD and reads NaN as well.)"""
    import math
    import numpy as np
    tref = 125e-9
    assert math.isnan(loop_bench.lock_time(np.array([]), tref, 10e-6))
    assert math.isnan(loop_bench.lock_time(_edges(1), tref, 0.0))
    for n in (10, 11):                       # each side of lock_time's floor of 10 periods
        e = _edges(n)
        assert math.isnan(loop_bench.lock_time(e, tref, e[-1])), n
    e = _edges(loop_bench.LOCK_HOLD + 1)
    assert loop_bench.lock_time(e, tref, e[-1]) == 0.0                   # at the count: lock
    e = _edges(loop_bench.LOCK_HOLD)
    assert math.isnan(loop_bench.lock_time(e, tref, e[-1]))              # one fewer: none


@pytest.mark.parametrize("held, locked", [(loop_bench.LOCK_HOLD, True),
                                          (loop_bench.LOCK_HOLD - 1, False)])
def test_lock_needs_exactly_the_hold_count_of_periods_in_the_band(held, locked):
    """Twenty periods 3 % long (outside the 1 % band), then `held` periods on the reference to
    the run's end: exactly LOCK_HOLD in the band locks, at the first of them; one fewer does
    not (the run is long enough either way: 20 + held periods >= lock_time's floor)."""
    import numpy as np
    tref = 125e-9
    per = np.r_[np.full(20, 1.03 * tref), np.full(held, tref)]
    e = np.r_[0.0, np.cumsum(per)]
    t = loop_bench.lock_time(e, tref, e[-1])
    assert (t == t) == locked, (held, t)
    if locked:
        assert t == e[20]


def test_lock_of_a_waveform_cut_short_is_no_lock():
    """Edges that stop before the run's end (a truncated waveform, a ring that died): the last
    edge may lie 3 reference periods before the end and still lock; 3 periods and 5 ps
    before it is no lock. (The period is 2^-23 s, 119 ns, so that 3 periods past the last
    edge is that time exactly in floating point.)"""
    import math
    tref = 2.0 ** -23
    e = _edges(60, tref)
    assert loop_bench.lock_time(e, tref, e[-1]) == 0.0                  # the whole run
    assert loop_bench.lock_time(e, tref, e[-1] + 3 * tref) == 0.0       # at the limit
    assert math.isnan(loop_bench.lock_time(e, tref, e[-1] + 3 * tref + 5e-12))
    assert math.isnan(loop_bench.lock_time(e[:-1], tref, e[-1] + 2 * tref + 5e-12))


@pytest.mark.parametrize("garble", ["missing", "truncated line", "not numbers"])
def test_lock_waveform_file_missing_or_garbled_fails(tmp_path, garble):
    """The lock waveform reader (loop_bench._load) on the good file and on each garbled one:
    a missing file, a line cut short, a word that is not a number; each fails naming the
    file."""
    from filtertune import ngspice
    path = tmp_path / "lock.txt"
    good = " time v(fb) v(vc)\n 0.0 0.0 0.0\n 1e-9 1.0 0.1\n"
    path.write_text(good)
    a, names = loop_bench._load(path)                                  # the good input reads
    assert a.shape == (2, 3) and names == ["time", "v(fb)", "v(vc)"]
    if garble == "missing":
        path.unlink()
        with pytest.raises(FileNotFoundError, match="lock.txt"):
            loop_bench._load(path)
        return
    path.write_text({"truncated line": good + " 2e-9 1.2\n",
                     "not numbers": good.replace("0.1", "nan?")}[garble])
    with pytest.raises(ngspice.SimError, match="lock.txt"):
        loop_bench._load(path)


@pytest.mark.parametrize("text", [" time v(fb) v(vc)\n", "", " time v(fb) v(vc)\n 0 1 nan\n",
                                  " time v(fb) v(vc)\n 0 1\n 1e-9 1\n"])
def test_lock_waveform_file_without_data_fails(tmp_path, text):
    """A lock waveform of its header alone, of nothing, with a value not finite, or with
    fewer columns than names: no waveform, and the reader fails naming the file (until this
    change a header alone read as an empty array, and the lock bench failed later on an
    IndexError that named neither the file nor the cause)."""
    from filtertune import ngspice
    path = tmp_path / "lock.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimError, match="lock.txt"):
        loop_bench._load(path)


# ------------------------------------------------------------------ the check's verdict

def _row(status: str, xc: str | None = None) -> spec.Row:
    return spec.Row("f0_max", "tt", None if status in ("pending", "not run") else 1.0, "MHz",
                    10.0, None, None, None, status, xc=xc)


@pytest.mark.parametrize("statuses, code", [
    (["pass", "pass"], 0),
    (["pass", "not run"], 3), (["not run", "pass"], 3), (["pass", "pending"], 3),
    (["pass", "fail"], 1), (["fail", "not run"], 1), (["not run", "fail"], 1)])
def test_check_exit_code_never_passes_a_row_it_did_not_measure(statuses, code):
    """On 7ed7101 `check` exited 0 with rows pending or not run."""
    from filtertune import check
    assert check.exit_code([_row(s) for s in statuses]) == code


def test_check_exit_code_of_a_disagreeing_cross_check_is_a_failure():
    from filtertune import check
    assert check.exit_code([_row("pass"), _row("pass", "disagree")]) == 1
    assert check.exit_code([_row("pass", "disagree"), _row("not run")]) == 1


# ------------------------------------------------------------------ the corner sweep

def _point(name: str, v) -> dict:
    fet, temp, vdd, cap, res = name.split("_")
    return {"point": name, "fet": fet, "temp": float(temp), "vdd": float(vdd.replace("v", ".")),
            "cap": cap[1:], "res": res[1:], "rows": {"design": {"ap_flatness": v}}}


@pytest.mark.parametrize("order", [0, 1])
def test_corner_sweep_point_that_could_not_measure_a_row_is_its_worst(order):
    """On 7ed7101 a None or NaN figure left the worst set silently (f0_min is None exactly
    when the design's own bias fails)."""
    from filtertune import corner_sweep
    pts = [_point("tt_27_3v3_cn_rn", 0.5), _point("ss_27_3v3_cn_rn", None)]
    pts = pts if order == 0 else pts[::-1]
    v, m, at = corner_sweep.worst_sets(pts)[("ap_flatness", "design")]
    assert m == -float("inf") and at == {"ss_27_3v3_cn_rn"}
    pts[order]["rows"]["design"]["ap_flatness"] = float("nan")
    assert corner_sweep.worst_sets(pts)[("ap_flatness", "design")][2] == \
        {"ss_27_3v3_cn_rn", "tt_27_3v3_cn_rn"}


def test_corner_sweep_with_a_point_that_failed_fails():
    from filtertune import corner_sweep
    pts = [_point("tt_27_3v3_cn_rn", 0.5), {**_point("ss_27_3v3_cn_rn", 0.4), "error": "boom"}]
    del pts[1]["rows"]
    with pytest.raises(RuntimeError, match="ss_27_3v3_cn_rn: boom"):
        corner_sweep.worst_sets(pts)


# ------------------------------------------------------------------ planted faults as patches

def test_a_fault_patch_that_does_not_apply_fails(tmp_path, monkeypatch):
    """apply_fault: a hunk whose lines are not in the text (the generator moved on), or a
    patch without the test-bug header, fails the test that plants it."""
    import conftest
    from filtertune.pll import blocks
    text = blocks.charge_pump().replace("w=48 l=8", "w=50 l=8")
    with pytest.raises(AssertionError, match="does not apply"):
        conftest.apply_fault("cp_up_mirror_wide", text)
    body = (conftest.FAULTS / "cp_up_mirror_wide.patch").read_text()
    (tmp_path / "x.patch").write_text("\n".join(body.splitlines()[4:]) + "\n")
    monkeypatch.setattr(conftest, "FAULTS", tmp_path)
    with pytest.raises(AssertionError, match="no test-bug header"):
        conftest.apply_fault("x", blocks.charge_pump())


@pytest.mark.parametrize("edit", ["s|^XNONE |X |", "s|^X|Y|", "s|a|b"])
def test_a_fault_edit_that_does_not_apply_once_fails(tmp_path, monkeypatch, edit):
    """A fault script of edits: an edit that matches nothing, one that matches more than
    once, a line that is not s|a|b|: each fails before any check runs."""
    import conftest
    (tmp_path / "x.edit").write_text("# DELIBERATE TEST BUG: a test of the reader\n" + edit + "\n")
    monkeypatch.setattr(conftest, "FAULTS", tmp_path)
    with pytest.raises(AssertionError, match="x.edit"):
        conftest.apply_fault("x", "XA 1 2\nXB 3 4\n")


def test_no_planted_fault_switch_in_the_product():
    """Faults live in tests/faults/ as patches applied to copies, never as switches of the
    product (issue 24: the charge pump's mirror_error, the layout's draw_w, the cross-check's
    planted readings): no such name in the package."""
    import re
    root = Path(__file__).resolve().parents[1] / "filtertune"
    hits = [f"{p.relative_to(root)}:{n}" for p in root.rglob("*.py")
            for n, ln in enumerate(p.read_text().splitlines(), 1)
            if re.search(r"draw_w|mirror_error|planted", ln)]
    assert hits == []


def test_every_fault_patch_says_it_is_a_deliberate_test_bug():
    """Each patch under tests/faults/ opens with the test-bug header and says what it breaks."""
    faults = sorted((Path(__file__).resolve().parent / "faults").glob("*.patch"))
    assert faults
    for f in faults:
        head = f.read_text().splitlines()[0]
        assert head.startswith("# DELIBERATE TEST BUG"), f.name


def test_a_design_file_with_a_slave_section_is_refused(tmp_path):
    """The loop's slave is a replica of the section: a `slave:` section beside `filter:`
    (read as the slave's own sizes until issue 24) is an error naming it, not ignored."""
    path = tmp_path / "d.yaml"
    path.write_text("filter:\n  name: eff1\nslave:\n  sizes:\n    ota_in: {w: 24.0, l: 1.0, nf: 4}\n")
    with pytest.raises(design.DesignError, match="slave"):
        design.load(path)


def test_a_loop_whose_slave_is_not_the_section_is_refused():
    """PLLDesign takes a slave only as the section itself, renamed."""
    from dataclasses import replace
    from filtertune.pll.design import PLLDesign
    pd = PLLDesign()
    bad = pd.slave.with_(sizes=replace(pd.slave.sizes, ota_in=design.Dev(24.0, 1.0, 4)))
    with pytest.raises(design.DesignError, match="slave"):
        pd.with_(slave=bad)
    assert pd.with_(slave=pd.section.with_(name="other")).slave.name == "other"
