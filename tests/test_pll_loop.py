"""Closed-loop PLL tests: design validation, kit-only netlists, in-spec figures per corner,
planted faults (mis-sized slave OTA pair -> slave_master_error; charge-pump mirror 20 % off
-> cp_mismatch). PLL_FULL=1 adds ss_hot and ff_cold (about 3-4 min of ngspice each)."""
import os
from dataclasses import replace

import pytest

from filtertune import kit, spec
from filtertune.design import DesignError, Dev
from filtertune.pll import blocks, loop_bench, top, vco
from filtertune.pll.design import PLLDesign

FULL = os.environ.get("PLL_FULL") == "1"
CORNERS = ("tt", "ss_hot", "ff_cold") if FULL else ("tt",)
ALLOWED = {kit.NFET, kit.PFET, kit.MIM, blocks.RES_XHIGH}


def _limits(name):
    p = spec.load()["parameters"][name]["spec"]
    return (p.get("minimum") or {}).get("value"), (p.get("maximum") or {}).get("value")


def _in_spec(name, value, scale=1.0):
    lo, hi = _limits(name)
    v = value * scale
    return v == v and (lo is None or v >= lo) and (hi is None or v <= hi)


@pytest.mark.parametrize("field,value", [("f_ref_hz", 50e6), ("icp_ua", 1.0), ("divider", 2),
                                         ("lf_c2_pf", 30.0), ("split_slave", 3),
                                         ("inv_bias", 0.3), ("inv_r_ohm", 100.0)])
def test_design_rejects_bad_field(field, value):
    with pytest.raises(DesignError, match=field):
        PLLDesign(**{field: value})


def test_netlist_blocks_are_kit_devices_only():
    """Inside every subcircuit: instances of kit devices or of other subcircuits only."""
    pd = PLLDesign()
    text = top.netlist(pd)
    subckts = {l.split()[1] for l in text.splitlines() if l.lower().startswith(".subckt")}
    for line in text.splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s.startswith("+"):
            continue
        assert s[0] in "Xx", f"non-subcircuit element in a block: {s}"
        toks = [t for t in s.split() if "=" not in t]
        assert toks[-1] in ALLOWED | subckts, s


def test_vco_instantiates_generated_sections():
    pd = PLLDesign()
    v = vco.subckt(pd)
    assert v.count(f" {pd.section.name}\n") == 2          # two instances of the section
    assert "_exccta" not in v                              # no copy of the filter netlist


@pytest.fixture(scope="module")
def tmp_build(tmp_path_factory):
    return tmp_path_factory.mktemp("pll_loop")


_RESULTS: dict = {}


def _result(corner, tmp_build):
    if corner not in _RESULTS:
        _RESULTS[corner] = loop_bench.measure(corner, tmp_build / corner, short=True)
    return _RESULTS[corner]


def _tt_result(tmp_build):
    """The tt lock of the landing gate's check (test_filter_benches), when it ran in this
    session; else a lock run of its own."""
    import json
    from conftest import GATE
    figs = GATE / "figures.json"
    if figs.exists():
        tt = json.loads(figs.read_text()).get("tt", {})
        if "vc_locked" in tt:
            return tt
    return _result("tt", tmp_build)


@pytest.mark.sim
@pytest.mark.skipif(not FULL, reason="the landing gate's check holds the PLL rows at every "
                    "corner (test_filter_benches); PLL_FULL=1 runs them here too")
@pytest.mark.parametrize("corner", CORNERS)
def test_pll_in_spec(corner, tmp_build):
    r = _result(corner, tmp_build)
    assert _in_spec("lock_time", r["lock_time"]), r
    assert _in_spec("slave_master_error", r["slave_master_error"]), r
    assert _in_spec("cp_mismatch", r["cp_mismatch"]), r
    assert _in_spec("idd_pll", r["idd_pll"], 1e3), r


@pytest.mark.sim
def test_planted_slave_ota_fault_fails_slave_master_error(tmp_build):
    """The slave's pair at 40 % width (tests/cases/fault_slave_ota.yaml). The master loop
    is the good one, so the slave is re-biased at the good loop's locked VC (tt run)."""
    pd = PLLDesign()
    bad = pd.slave.with_(sizes=replace(pd.slave.sizes, ota_in=Dev(24.0, 1.0, 4)))
    good = _tt_result(tmp_build)
    r = loop_bench.slave_f0(pd.with_(slave=bad), good["vc_locked"], "tt",
                            tmp_build / "fault_slave", short=True)
    assert not _in_spec("slave_master_error", r["error_pct"]), r


@pytest.mark.sim
def test_planted_cp_mirror_fault_fails_cp_mismatch():
    r = loop_bench.cp_mismatch("tt", short=True, mirror_error=0.2)
    assert not _in_spec("cp_mismatch", r["cp_mismatch"]), r
    assert r["cp_mismatch"] > 10


def test_v2i_degeneration_resistor_is_wide():
    """The V-to-I's 2.5 kohm must not be the 1.16 um xhigh_po of blocks.v2i: the kit model's
    voltage coefficient goes negative past ~10.7 V at that length and the ff_cold transient
    fell into that spurious state (idd 64 mA). docs/pll_design.md, V-to-I."""
    import re
    from filtertune.pll import top
    from filtertune.pll.design import PLLDesign
    lines = [l for l in top.netlist(PLLDesign()).splitlines() if l.startswith("Xrdeg")]
    assert len(lines) == 1
    w = float(re.search(r"\bw=(\S+)", lines[0]).group(1))
    l = float(re.search(r"\bl=(\S+)", lines[0]).group(1))
    assert w >= 4 and l >= 4.5
