"""What the decks ask of ngspice beyond the circuit (issue 23): each saves only the vectors its
control block reads, and an operating point started from nodesets lands on the solution a
cold start finds. A vector the block reads but the deck does not save fails the run."""
import pytest

from filtertune import design, ngspice, signoff_flow

DECK = ("* t\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\nR3 b c 1k\nR4 c 0 1k\n.control\nop\n"
        "let x = v(b)\nprint x\nlet y = v(c)\nprint y\nprint i(V1)\n.endc\n.end\n")


def test_saves_are_the_vectors_the_control_block_reads():
    out = ngspice.with_saves(DECK)
    assert ".save i(v1) v(b) v(c)\n.control" in out
    # a deck that names its own saves, or reads no vector, is left as written
    own = DECK.replace(".control", ".save all\n.control")
    assert ngspice.with_saves(own) == own
    assert ngspice.with_saves("* t\nV1 a 0 1\n.control\nop\n.endc\n.end\n").count(".save") == 0


def test_function_calls_are_not_vectors():
    deck = DECK.replace("let x = v(b)", "let x = cph(v(b)) + mag(i(V1))")
    assert ".save i(v1) v(b) v(c)\n" in ngspice.with_saves(deck)


@pytest.mark.sim
def test_a_vector_read_but_not_saved_fails(tmp_path):
    deck = tmp_path / "d.cir"
    deck.write_text(DECK.replace(".control", ".save v(a)\n.control"))
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck)


@pytest.mark.sim
def test_saved_deck_gives_the_same_numbers(tmp_path):
    deck = tmp_path / "d.cir"
    deck.write_text(DECK)
    got = ngspice.run(deck)
    assert got["x"] == pytest.approx(0.4) and got["y"] == pytest.approx(0.2)
    assert ".save i(v1) v(b) v(c)" in deck.read_text()      # the file is the deck that ran


def test_node_voltages_leave_out_device_nodes_and_branches():
    log = ("xf.cz = 1.65\nxf.xm1.msky130#dbody = 0.1\nvdd#branch = -1e-3\nxf.a = 2.8e+00\n"
           "other = 3\n")
    assert ngspice.node_voltages(log, "xf.") == {"cz": 1.65, "a": 2.8}
    assert ngspice.node_voltages(log)["other"] == 3


def test_no_node_voltage_fails():
    with pytest.raises(ngspice.SimError, match="no node voltage"):
        ngspice.node_voltages("x = \nNote: nothing\n", "xf.")


def test_nodesets_only_at_internal_nets_of_the_extracted_cell():
    d = design.FilterDesign(name="s1")
    dut = (".subckt s1_ext IN VCM HP LP AP IB VSS VDD\nR0 CZ CZ.t1 1\nC0 CZ VSS 1f\n"
           "X0 TAIL CZ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n"
           ".subckt s1 IN VCM HP LP AP IB VDD VSS\nXext IN VCM HP LP AP IB VSS VDD s1_ext\n"
           ".ends s1\n")
    out = signoff_flow.with_nodeset(dut, d, {"cz": 1.6, "tail": 0.5, "ib": 1.0, "gone": 2})
    assert out.startswith(f".options reltol={ngspice.RELTOL_FROM_NODESET:g}\n")
    sets = [ln for ln in out.splitlines() if ln.startswith(".nodeset")]
    # IB is a port (the bench drives it), `gone` is not in the cell
    assert sets == [".nodeset v(xext.cz)=1.6", ".nodeset v(xext.tail)=0.5"]
    assert out.index(".nodeset") > out.index(".subckt s1 ") and out.index("Xext") > \
        out.index(".nodeset v(xext.tail)")
