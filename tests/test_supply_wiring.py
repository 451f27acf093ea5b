"""The supply wiring in the post-layout figures (issue 44; case c-01-supply-rails, its text in
tests/fixtures/c-01-supply-rails/README.md).

- The case as written: Magic's own R+C extraction of the signed-off default layout with no net
  left out, in a script of this test's own (the case's steps, not signoff.extract_rc), the
  unreduced netlist in the project's CM AC bench at tt: its figures equal the sign-off's
  post-layout ones within the case's tolerances, and every row's verdict is the same.
- Every post-layout netlist of every signed-off design carries the supply wiring.
- Planted on copies of the case's netlist: the supplies lumped as the extraction wrote them
  before (each net alone, and both), one device terminal cut from its supply's wiring, and
  garbled resistor lines: reduce_supply refuses each, naming it.
- The elimination is exact at DC: on a crafted network (no wire in it weak enough to be
  pruned), node voltages before and after agree.
- Its pruning drops a wire just under SUPPLY_PRUNE of the total at both its ends and keeps one
  just over at the smaller end, whichever end that is, and never a spanning tree's wire.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import gate_designs
from filtertune import filter_bench, kit, signoff, signoff_flow
from filtertune.design import FilterDesign

CASE = Path(__file__).resolve().parent / "fixtures" / "c-01-supply-rails"
# the case's tolerances: the cross-checks' own (f0 1 %, supply current 0.5 %, gains 0.2 dB)
TOL = {"f0": ("rel", 0.01), "idd_filter": ("rel", 0.005), "lp_gain_db": ("abs", 0.2),
       "hp_gain_db": ("abs", 0.2), "ap_flatness": ("abs", 0.2)}
ROWS = {"f0_tracking", "idd_filter", "lp_gain", "hp_gain", "ap_flatness"}


def case_script(gds: Path, top: str, out: Path) -> str:
    """Step 1 of the case, as its README lists it (no `extresist ignore` of any net)."""
    return (f"gds read {gds}\nload {top}\nselect top cell\nextract style ngspice()\n"
            "extract do resistance\nextract all\next2sim labels on\next2sim\n"
            "extresist tolerance 10\nextresist all\next2spice lvs\next2spice cthresh 0\n"
            f"ext2spice extresist on\next2spice -o {out}\n")


@pytest.fixture(scope="module")
def signed(signed_designs):
    return signed_designs(FilterDesign().name)


@pytest.fixture(scope="module")
def case_netlist(signed, tmp_path_factory) -> Path:
    """The case's full extraction of the gate's signed-off default layout."""
    out = tmp_path_factory.mktemp("c01")
    net = out / "eff1.rc.spice"
    signoff._magic(case_script(Path(signed["gds"]), signed["name"], net), out, "ext.log")
    assert net.is_file(), f"Magic wrote no netlist, see {out / 'ext.log'}"
    return net


def wrap_unreduced(text: str, d: FilterDesign) -> str:
    """The extracted top cell inside the schematic's pins, every wire node kept (this test's
    own wrapper: signoff_flow.wrap_extracted reduces the supply wiring)."""
    m = re.search(rf"^\.subckt\s+{d.name}\s+(.*)$", text, re.M)
    ports = m.group(1).split()
    want = signoff_flow.block.ports(d)
    assert sorted(ports) == sorted(want)
    text = text[:m.start()] + f".subckt {d.name}_ext {' '.join(ports)}" + text[m.end():]
    return (text + f"\n.subckt {d.name} {' '.join(want)}\nXext {' '.join(ports)} {d.name}_ext\n"
            f".ends {d.name}\n")


def close(key: str, a: float, b: float) -> bool:
    kind, tol = TOL[key]
    return abs(a - b) <= (tol * abs(b) if kind == "rel" else tol)


@pytest.mark.signoff
@pytest.mark.sim
def test_case_c01_full_extraction_equals_the_signoff(signed, case_netlist, tmp_path):
    """The case's expected result: at tt, IB 100 uA, the figures of the case's own unreduced
    full extraction equal the sign-off's post-layout figures within the case's tolerances, and
    each row's verdict is the same."""
    d = FilterDesign()
    assert (CASE / "README.md").is_file()
    pre, post = signed["pre"]["tt"], signed["post"]["tt"]
    dut = wrap_unreduced(case_netlist.read_text(), d)
    nets = signoff_flow.schematic_op(d, "tt", tmp_path / "op")
    got = filter_bench.measure(d, kit.corner("tt"), tmp_path / "ac", filter_bench.SHORT,
                               dut=signoff_flow.with_nodeset(dut, d, nets),
                               fixed={d.ib_ua: (pre["gm"], pre["c"])}, sweep=False,
                               thd=False, ap2=False)
    off = {k: (got[k], post[k]) for k in TOL if not close(k, got[k], post[k])}
    assert not off, off
    rows, _ = signoff_flow._measured_rows({"tt": got}, d, ["tt"])
    mine = {r.parameter: r.status for r in rows if r.parameter in ROWS}
    theirs = {r["parameter"]: r["status"] for r in signed["rows"]
              if r["corner"] == "tt" and r["parameter"] in ROWS}
    assert mine == theirs and len(mine) == len(ROWS), (mine, theirs)


@pytest.mark.parametrize("key", sorted(TOL))
def test_case_tolerance_just_past_fails_on_each_side(key):
    """Each figure's tolerance passes at the limit and fails just past it on either side."""
    kind, tol = TOL[key]
    b = 10.0
    step = tol * b if kind == "rel" else tol
    assert close(key, b + step * 0.999, b) and close(key, b - step * 0.999, b)
    assert not close(key, b + step * 1.001, b) and not close(key, b - step * 1.001, b)


@pytest.mark.signoff
@pytest.mark.parametrize("name", sorted(gate_designs()))
def test_every_post_layout_netlist_carries_the_supply_wiring(signed_designs, name):
    """Each signed-off design's post-layout netlist of each extraction style holds wire
    resistors on VDD and on VSS, and devices on supply nodes other than the pins."""
    s = signed_designs(name)
    folder = Path(s["gds"]).parent
    for style in s["extraction"]:
        text = (folder / signoff_flow.post_name(FilterDesign(name=name), style)).read_text()
        wires = [ln.split() for ln in text.splitlines() if ln.startswith("Rsup")]
        for net in signoff_flow.SUPPLY_NETS:
            assert any(signoff_flow._net(t[1]) == net for t in wires), (name, style, net)
            assert re.search(rf"^X\S* .*\b{net}\.t\d+\b", text, re.M), (name, style, net)


# ---------------------------------------------------------------- planted on copies

def lump(text: str, nets) -> str:
    """The netlist as the extraction wrote it with `extresist ignore` of nets: their wire
    resistors gone, every node of theirs the pin's."""
    keep = [ln for ln in text.splitlines()
            if not (ln[:1] == "R" and signoff_flow._net(ln.split()[1]) in nets)]
    pat = re.compile(rf"\b({'|'.join(nets)})\.[tn]\d+\b")
    return "\n".join(pat.sub(r"\1", ln) for ln in keep) + "\n"


@pytest.mark.signoff
@pytest.mark.parametrize("nets", [("VDD",), ("VSS",), ("VDD", "VSS")])
def test_planted_lumped_supply_is_refused(case_netlist, nets):
    """The supplies lumped (each alone, the other wired, and both): refused, naming the net."""
    text = lump(case_netlist.read_text(), nets)
    with pytest.raises(RuntimeError, match=rf"supply net {nets[0]} carries no wire resistance"):
        signoff_flow.reduce_supply(text)


@pytest.mark.signoff
def test_planted_terminal_cut_from_its_supply_is_refused(case_netlist):
    """One device terminal on VSS with every wire resistor at it removed (the rest wired)."""
    text = case_netlist.read_text()
    term = next(w for ln in text.splitlines() if ln.startswith("X")
                for w in ln.split()[1:5] if w.startswith("VSS.t")
                and re.search(rf"^R\S* (\S+ )?{re.escape(w)}\b", text, re.M))
    cut = "\n".join(ln for ln in text.splitlines()
                    if not (ln.startswith("R") and term in ln.split()[1:3])) + "\n"
    assert cut != text
    with pytest.raises(RuntimeError, match="terminal.* of VSS do not reach its pin"):
        signoff_flow.reduce_supply(cut)


SMALL = """.subckt top A VDD VSS
X0 A A VDD.t1 VDD.t2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X1 A A VSS.t1 VSS.t1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 A A VDD.t3 VDD.t3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
R0 VDD VDD.n1 2.0
R1 VDD.n1 VDD.n2 3.0
R2 VDD.n2 VDD.t1 1.0
R3 VDD.n2 VDD.t2 4.0
R4 VDD.n1 VDD.n3 5.0
R5 VDD.n3 VDD.t3 1.5
R6 VDD.n3 VDD.n2 7.0
R7 VSS VSS.n1 1.0
R8 VSS.n1 VSS.t1 2.0
C0 A VDD.n2 1.5f
C1 VDD.n3 VSS.n1 2f
C2 VDD.n1 VDD.n3 1f
.ends
"""


def node_voltages(text: str, inject: dict[str, float]) -> dict[str, float]:
    """DC node voltages of the VDD wiring (VDD at 0 V) with currents drawn at nodes."""
    rs = [ln.split() for ln in text.splitlines() if ln[:1] == "R" and "VDD" in ln.split()[1]]
    nodes = sorted({n for t in rs for n in t[1:3]} - {"VDD"})
    ix = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for _, a, b, r in rs:
        for x, y in ((a, b), (b, a)):
            if x != "VDD":
                g[ix[x], ix[x]] += 1 / float(r)
                if y != "VDD":
                    g[ix[x], ix[y]] -= 1 / float(r)
    v = np.linalg.solve(g, np.array([-inject.get(n, 0.0) for n in nodes]))
    return dict(zip(nodes, v))


def test_supply_reduction_is_exact_at_dc():
    """The wire nodes go, the terminals stay, and each terminal's voltage under the same
    currents is the same to 1e-9 V; capacitors on supply nodes go to the pin's node."""
    out = signoff_flow.reduce_supply(SMALL)
    draw = {"VDD.t1": 1e-3, "VDD.t2": 0.0, "VDD.t3": 2e-3}
    before, after = node_voltages(SMALL, draw), node_voltages(out, draw)
    assert set(after) == {"VDD.t1", "VDD.t2", "VDD.t3"}
    for n in after:
        assert after[n] == pytest.approx(before[n], abs=1e-9), n
    caps = {tuple(ln.split()[1:3]): float(ln.split()[3]) for ln in out.splitlines()
            if ln[:1] == "C"}
    assert caps == {("A", "VDD"): 1.5e-15, ("VDD", "VSS"): 2e-15}   # C2 joins VDD to itself
    assert out.index("Rsup") < out.index(".ends")


def _triangle(x: float, heavy: str) -> dict[str, dict[str, float]]:
    """Three terminals A, B, C in a ring (A-B and B-C 1 S, A-C x S) and D on `heavy` (5 S):
    the A-C wire is the ring's weakest, off the maximum spanning tree."""
    g: dict[str, dict[str, float]] = {n: {} for n in "ABCD"}
    for a, b, ga in (("A", "B", 1.0), ("B", "C", 1.0), ("A", "C", x), (heavy, "D", 5.0)):
        g[a][b] = g[b][a] = ga
    return g


@pytest.mark.parametrize("heavy", ["A", "C"])
def test_prune_reads_the_smaller_end(heavy):
    """A-C is dropped just under SUPPLY_PRUNE of the total at its lighter end (1 + x S) and
    kept just over it, with the heavy end (6 + x S) on either side: the weaker end decides."""
    f = signoff_flow.SUPPLY_PRUNE
    edge = f / (1 - f)                       # x = f * (1 + x)
    for x, kept in ((edge * (1 - 1e-6), False), (edge * (1 + 1e-6), True)):
        g = _triangle(x, heavy)
        signoff_flow._prune(g, f)
        assert ("C" in g["A"]) is kept and ("A" in g["C"]) is kept, (x, heavy)
        assert g["A"]["B"] == g["B"]["C"] == 1.0 and g[heavy]["D"] == 5.0


def test_prune_keeps_a_weak_wire_that_is_the_only_way_to_the_pin():
    """Two strongly wired pairs joined by one weak wire (under SUPPLY_PRUNE of both ends): it
    is a wire of the spanning tree, and t2, t3 still reach VDD after reduce_supply."""
    g = {"VDD": {"VDD.t1": 1e3}, "VDD.t1": {"VDD": 1e3, "VDD.t2": 0.5},
         "VDD.t2": {"VDD.t1": 0.5, "VDD.t3": 1e3}, "VDD.t3": {"VDD.t2": 1e3}}
    signoff_flow._prune(g, signoff_flow.SUPPLY_PRUNE)
    assert g["VDD.t1"]["VDD.t2"] == 0.5
    text = (".subckt top A VDD\nX0 A A VDD.t1 VDD.t1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n"
            "X1 A A VDD.t2 VDD.t3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n"
            "R0 VDD VDD.t1 1m\nR1 VDD.t1 VDD.t2 2\nR2 VDD.t2 VDD.t3 1m\n.ends\n")
    out = signoff_flow.reduce_supply(text, nets=("VDD",))
    assert "VDD.t1 VDD.t2 2" in out


@pytest.mark.parametrize("line,what", [
    ("R9 VDD.n1 VDD.n2 abc", "not a value"),
    ("R9 VDD.n1 VSS.n1 1.0", "not one net's wire"),
    ("R9 VDD.n1 1.0", "is not 'R a b value'"),
    ("R9 VDD.n1 VDD.n2 0", "not positive"),
    ("C9 VDD.n1 1f", "is not 'C a b value'"),
    ("C9 A VDD.n1 1x", "not a value"),
])
def test_garbled_supply_wire_is_refused(line, what):
    text = SMALL.replace("R8 VSS.n1 VSS.t1 2.0\n", f"R8 VSS.n1 VSS.t1 2.0\n{line}\n")
    with pytest.raises(RuntimeError, match=what):
        signoff_flow.reduce_supply(text, "x.spice")
