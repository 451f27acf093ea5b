"""Readers of the sign-off tools' output (issue 24): each fails, naming the file, when its input
is missing or garbled; none reads a count of 0 or a pass where it saw nothing. For each, one
test removes the input and one garbles it; a good input still reads as before."""
from pathlib import Path

import klayout.db as kdb
import pytest

from filtertune import signoff, spec, unmet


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


# ------------------------------------------------------------------ the project's own tables

def test_spec_table_that_is_not_there_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spec.load.__wrapped__(tmp_path / "datasheet.yaml")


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


def test_unmet_list_that_is_not_there_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        unmet.load.__wrapped__(tmp_path / "unmet.yaml")


@pytest.mark.parametrize("garble", ["empty", "misspelled key", "a list left blank"])
def test_unmet_list_garbled_fails(tmp_path, garble):
    """An empty file or a misspelled key read as a list with no row on 7ed7101."""
    text = unmet.UNMET.read_text()
    text = {"empty": "",
            "misspelled key": text.replace("\nopen:", "\nopne:"),
            "a list left blank": "spec:\nopen: []\n"}[garble]
    path = tmp_path / "unmet.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match="unmet.yaml"):
        unmet.load.__wrapped__(path)


def test_unmet_list_of_nothing_written_out_reads_empty(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text("spec: []\nopen: []\n")
    assert unmet.load.__wrapped__(path) == ((), ())
