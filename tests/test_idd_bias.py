"""Case c-06 (tests/fixtures/c-06-idd-bias, issue 53): the supply current with the bias current
included. An operating point of this test's own, written as the case describes and apart from
every deck of the package, holds the check's idd_filter at tt; and a bench header that feeds IB
from a source of its own (tests/faults/idd_ib_own_source.patch, planted into a copy of the
package and run from it) must fail the row's cross-check, whose decks are wired apart from the
benches' (crosscheck.wiring). Until issue 53 both were written on filter_bench._header and the
planted header agreed with itself (1.394 mA, "agree 2e-06").

Cost in the gate: 4 ngspice runs (two operating points; the copy's AC bench at one bias and its
supply transient at f0)."""
import re
from pathlib import Path

import pytest

from conftest import result_line, run_faulted_copy
from filtertune import crosscheck as xc
from filtertune import filter as flt
from filtertune import kit, ngspice
from filtertune.design import FilterDesign

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "fixtures" / "c-06-idd-bias" / "README.md"
PAIR = xc.FILTER_PAIRS["idd_filter"]


def case_answers() -> dict[str, float]:
    """The case's operating points on the project's tt corner file and on the kit's
    sky130.lib.spice tt (mA): IB from VDD, and IB from a source of its own (kit only)."""
    text = CASE.read_text()
    vdd = re.search(r"([\d.]+) mA on the kit's sky130.lib.spice tt, ([\d.]+) mA on\s+the "
                    r"project's tt corner file", text)
    own = re.search(r"`IBIAS IBS IB 100u`\): ([\d.]+) mA \(kit\)", text)
    assert vdd and own, f"{CASE}: the measured operating points are not where the case has them"
    return {"kit": float(vdd[1]), "project": float(vdd[2]), "own_kit": float(own[1])}


def own_op(run_dir: Path, own_source: bool) -> float:
    """-i(VDD) (A) of the case's operating point of the default section at tt: VDD 3.3 V, VCM
    1.65 V, 100 uA into IB drawn from VDD (or, own_source, from a 3.3 V source of its own), IN
    at DC 0, HP, LP and AP held at 1.65 V."""
    d, c = FilterDesign(), kit.corner("tt")
    kit.write_dut(run_dir, flt.netlist(d), c)
    bias = ["VIBS IBS 0 3.3", "IBIAS IBS IB 100u"] if own_source else ["IBIAS VDD IB 100u"]
    lines = ["* c-06: the section's supply current, the case's own operating point",
             ".include corner.lib", ".include dut.spice", ".temp 27", "VDD VDD 0 3.3",
             "VCM VCM 0 1.65", *bias, "IIN 0 IN DC 0",
             *(f"VO{o} {o} 0 1.65" for o in ("HP", "LP", "AP")),
             f"XF IN VCM HP LP AP IB VDD 0 {d.name}", ".control", "op",
             "let idd = -i(vdd)", "print idd", ".endc", ".end", ""]
    assert flt.pins(d) == ["IN", "VCM", "HP", "LP", "AP", "IB", "VDD", "VSS"]
    deck = run_dir / "op.cir"
    deck.write_text("\n".join(lines))
    return ngspice.run(deck)["idd"]


@pytest.fixture(scope="module")
def ops(tmp_path_factory):
    root = tmp_path_factory.mktemp("c06")
    return {k: own_op(root / k, k == "own") for k in ("vdd", "own")}


@pytest.mark.sim
def test_own_operating_point_gives_the_cases_answers(ops):
    """The case's figures on the project's tt corner file within 0.1 % (its four digits and
    the solver's tolerance); the bias from a source of its own within 0.3 % of the case's kit
    figure (the two model files differ by under 0.3 % here), 6.7 % under IB from VDD."""
    want = case_answers()
    assert ops["vdd"] * 1e3 == pytest.approx(want["project"], rel=1e-3)
    assert ops["own"] * 1e3 == pytest.approx(want["own_kit"], rel=3e-3)
    assert ops["own"] / ops["vdd"] == pytest.approx(want["own_kit"] / want["kit"], abs=1e-3)


@pytest.mark.sim
def test_check_supply_current_includes_ib(gate_check, ops):
    """The check's idd_filter at tt against the case's operating point, within the row's pair
    tolerance; IB left out (6.7 % low) is 13 times that tolerance off. Its cross-check agrees."""
    row = next(r for r in gate_check["rows"]
               if r["parameter"] == "idd_filter" and r["corner"] == "tt")
    got = row["value"] * 1e-3 if row["unit"] == "mA" else row["value"]
    print(f"idd_filter tt {got * 1e3:.4f} mA; own operating point {ops['vdd'] * 1e3:.4f} mA "
          f"(IB from VDD), {ops['own'] * 1e3:.4f} mA (IB apart)")
    assert abs(got / ops["vdd"] - 1) <= PAIR.tol, (got, ops)
    assert abs(ops["own"] / ops["vdd"] - 1) > 10 * PAIR.tol
    assert row["xc"] == "agree", row


RUN_COPY = """
import json, sys
from pathlib import Path
from filtertune import crosscheck as xc, filter_bench as fb, kit
from filtertune.design import FilterDesign
print("PACKAGE " + fb.__file__)
out = Path(sys.argv[1])
d, c = FilterDesign(), kit.corner("tt")
figs = fb.measure(d, c, out / "bench", sweep=False, thd=False, ap2=False)
second = xc.tran_points(d, c, out / "xc", [figs["f0"]], figs["f0"])[0]["idd"]
ok, dev = xc.agree("idd_filter", figs["idd_filter"], second)
print("RESULT " + json.dumps({"first": figs["idd_filter"], "second": second,
                              "agree": ok, "dev": dev}))
"""


def run_copy(tmp_path: Path, fault: str) -> dict:
    """The supply row of a copy of the package with the fault applied to its filter_bench.py
    (conftest.run_faulted_copy), its decks under run/tt below a folder named for the fault."""
    out = tmp_path / fault / "run" / "tt"          # the profile's design and corner
    return result_line(run_faulted_copy(tmp_path, fault, "filter_bench.py", RUN_COPY, str(out)))


@pytest.mark.sim
def test_planted_bias_apart_from_vdd_fails_the_supply_cross_check(tmp_path, ops):
    """The benches' header with IB fed apart from VDD: the bench reads the supply current with
    IB left out (within 0.5 % of the case's own operating point so wired: the fault applied),
    and the cross-check, on its own wiring, disagrees by the bias current's share."""
    got = run_copy(tmp_path, "idd_ib_own_source")
    print(f"planted header: idd {got['first'] * 1e3:.4f} mA, cross-check "
          f"{got['second'] * 1e3:.4f} mA, off by {got['dev']:.3g} (tolerance {PAIR.tol})")
    assert got["first"] == pytest.approx(ops["own"], rel=5e-3)
    assert got["second"] == pytest.approx(ops["vdd"], rel=PAIR.tol)
    assert not got["agree"] and got["dev"] > 10 * PAIR.tol, got


def test_cross_check_decks_draw_every_bias_current_from_vdd(tmp_path):
    """The head of every filter cross-check deck (crosscheck.wiring): each bias current source
    runs from VDD into an IB pin, one per section (issue 53)."""
    d, c = FilterDesign(), kit.corner("tt")
    heads = [xc.wiring(d, c, "t"), xc.wiring(d, c, "t", (d,))]
    for head in heads:
        src = [ln for ln in head if ln.startswith("I")]
        assert src and all(re.fullmatch(r"I\S+ VDD IB\d* DC [\d.]+u", s) for s in src), head
    assert len([ln for ln in heads[1] if ln.startswith("I")]) == 2
