"""What the decks ask of ngspice beyond the circuit (issue 23): each saves only the vectors its
control block reads, and a vector the block reads but the deck does not save fails the run;
the nodesets of an extracted cell go on its internal nets only, after the tighter reltol
(with_nodeset), and an operating point started from them lands where a cold start does;
parallel units of an extracted device merge into one instance."""
from pathlib import Path

import pytest

from conftest import apply_fault, gate_designs
from filtertune import design, kit, ngspice, signoff_flow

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


# Two units of one NFET (the second drawn with D and S the other way round), a third FET of
# another width on the same nets, a MIM plate and the wires between them, as Magic writes them.
EXTRACTED = """.subckt s1_ext A B G VSS
X0 A.t1 G.t1 VSS.t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 VSS.t3 G.t2 A.t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4 w=10 l=0.5
X2 A.t4 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 A.t2 B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 A.t1 A 10
R1 A.t2 A 12
R2 G.t1 G 3
R3 G.t2 G 3
R4 VSS.t2 VSS 1
R5 VSS.t3 VSS 1
C0 A.t1 A.t2 1f
C1 G.t1 VSS 2f
.ends
"""


def test_parallel_units_of_an_extracted_device_become_one_instance():
    out = signoff_flow.merge_units(EXTRACTED)
    fets = [ln for ln in out.splitlines() if "fet_" in ln]
    # the two units: one m=2 instance at the place of the first, their D (A.t1, A.t2), G and
    # S nodes joined; D and S areas are the units' mean with the second unit's turned round
    assert fets[0] == ("X0 A.t1 G.t1 VSS.t2 VSS sky130_fd_pr__nfet_g5v0d10v5 "
                       "ad=1 pd=4 as=2.5 ps=7 w=10 l=0.5 m=2")
    assert fets[1].startswith("X2 A.t4 G VSS VSS ") and " m=" not in fets[1]   # another W
    assert len(fets) == 2
    # every wire kept, on the joined nodes; the capacitor between two joined nodes is gone
    assert "R1 A.t1 A 12" in out and "R3 G.t1 G 3" in out and "R5 VSS.t2 VSS 1" in out
    assert "C0" not in out and "C1 G.t1 VSS 2f" in out
    assert "X3 A.t1 B sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out


def test_a_labelled_net_keeps_its_name_when_its_units_are_joined():
    """A unit whose terminal is the net's own node (a label, a port) gives the joined node
    that name: the ports and the nodesets at labelled nets still find it."""
    text = EXTRACTED.replace("X1 VSS.t3 G.t2 A.t2", "X1 VSS.t3 G A.t2")
    out = signoff_flow.merge_units(text)
    assert "X0 A.t1 G VSS.t2 VSS " in out and "R2 G G 3" not in out and "R3 G G" not in out
    assert not any(ln.split()[1:3].count("G.t1") for ln in out.splitlines() if ln[:1] == "R")


# How far apart two operating points of one netlist may be and still be the same solution:
# ngspice prints node voltages to 1 uV here, and the two solves stop within reltol 1e-6 of
# about 3 V. The planted fault below moves the solution by 80 .. 270 uV.
SAME_OP_UV = 10.0


def _worst_apart(a: dict[str, float], b: dict[str, float]) -> tuple[str, float]:
    """The node two operating points of one netlist put furthest apart, and by how much (uV);
    they must hold the same nodes."""
    assert set(a) == set(b) and a, (sorted(set(a) ^ set(b))[:5], len(a))
    node = max(a, key=lambda n: abs(a[n] - b[n]))
    return node, abs(a[node] - b[node]) * 1e6


@pytest.mark.parametrize("a, b", [({"x": 1.0, "y": 2.0}, {"x": 1.0, "y": 2.00002}),
                                  ({"x": 1.00002, "y": 2.0}, {"x": 1.0, "y": 2.0})],
                         ids=["second", "first"])
def test_worst_apart_both_orders(a, b):
    """The node furthest apart, whichever node it is and whichever side is larger."""
    for p, q in ((a, b), (b, a)):
        node, uv = _worst_apart(p, q)
        assert uv == pytest.approx(20.0) and abs(p[node] - q[node]) > 1e-5


@pytest.mark.signoff
@pytest.mark.parametrize("corner", ["fs_m40_3v6_cl_rn", "tt"])
def test_nodeset_operating_point_is_the_cold_starts(signed_designs, tmp_path, corner):
    """The VM section's extracted netlist (the gate's sign-off) at the corner's extraction
    style: its operating point started from the schematic's nodesets (with_nodeset, as every
    post-layout bench starts) against a cold start at the same reltol, every node within
    SAME_OP_UV; with the planted fault (the nodesets at the default reltol) at least one node
    is further apart. fs_m40_3v6_cl_rn is where the loose start was first seen."""
    d = gate_designs()["eff1_vm"]
    out = Path(signed_designs("eff1_vm")["gds"]).parent
    dut = (out / signoff_flow.post_name(d, kit.corner(corner).extraction)).read_text()
    nets = signoff_flow.schematic_op(d, corner, tmp_path / "schematic")
    started = signoff_flow.with_nodeset(dut, d, nets)
    tight = f".options reltol={ngspice.RELTOL_FROM_NODESET:g}\n"
    assert started.startswith(tight) and ".nodeset" in started
    cold = signoff_flow.operating_point(d, corner, tmp_path / "cold", tight + dut)
    good = signoff_flow.operating_point(d, corner, tmp_path / "nodeset", started)
    node, uv = _worst_apart(good, cold)
    assert uv <= SAME_OP_UV, (node, uv)
    loose = apply_fault("nodeset_default_reltol", started)
    assert tight not in loose
    bad = signoff_flow.operating_point(d, corner, tmp_path / "loose", loose)
    node, uv = _worst_apart(bad, cold)
    assert uv > SAME_OP_UV and uv < 1e6, (node, uv)
