"""PLL block tests (ngspice, SKY130A): short benches at every sign-off corner, held against the
block acceptance limits of spec/datasheet.yaml (`blocks`)."""
import math

import pytest

from conftest import apply_fault
from filtertune import kit, spec
from filtertune.pll import benches, blocks
from filtertune.pll.design import PLLDesign

ALLOWED = {kit.NFET, kit.PFET, kit.MIM, blocks.RES_XHIGH}
sim = pytest.mark.sim
BENCHES = {"cp": lambda d, c: benches.charge_pump(d, c, short=True),
           "pfd": lambda d, c: benches.pfd(d, c, short=True),
           "cmp": lambda d, c: benches.comparator(d, c, short=True, amp=0.05, freq=20e6),
           "v2i": lambda d, c: benches.v2i(d, c, short=True)}


@pytest.fixture(scope="module")
def at(tmp_path_factory):
    """Every block bench at every sign-off corner, one ngspice per core at a time."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    base = tmp_path_factory.mktemp("blocks")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as ex:
        futs = {(b, c): ex.submit(fn, base / b, c) for b, fn in BENCHES.items()
                for c in kit.SIGNOFF}
        return {k: f.result() for k, f in futs.items()}


def ok(name: str, value: float) -> bool:
    return spec.passes("blocks", name, value)


@pytest.mark.parametrize("text", [blocks.pfd(), blocks.charge_pump(), blocks.loop_filter(),
                                  blocks.comparator(), blocks.v2i()])
def test_blocks_are_kit_devices_only(text):
    body = [ln for ln in text.strip().splitlines()[1:-1] if not ln.startswith("*")]  # comments
    assert body
    for line in body:
        assert line[0] in "Xx", f"non-subcircuit element in block: {line}"
        model = line.split()[[i for i, t in enumerate(line.split()) if "=" in t][0] - 1]
        assert model in ALLOWED, line


def test_cp_mirror_fault_patch_changes_one_device():
    """tests/faults/cp_up_mirror_wide.patch applies to the generator's charge pump and changes
    the UP mirror's width only."""
    a = blocks.charge_pump()
    b = apply_fault("cp_up_mirror_wide", a)
    diff = [(x, y) for x, y in zip(a.splitlines(), b.splitlines()) if x != y]
    assert len(diff) == 1 and diff[0][1].startswith("Xp3 ") and " w=57.6 " in diff[0][1]


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_charge_pump_matching(at, corner):
    r = at["cp", corner]
    assert ok("cp_mid_mismatch", abs(r["mismatch_mid_pct"])), r["mismatch_mid_pct"]
    assert ok("cp_current_error", 100 * abs(r["i_up_mid"] / benches.ICP_NOM - 1)), r["i_up_mid"]
    # the usable range (mismatch and both-on current within the cp_mismatch row's limit)
    # reaches to cp_range_margin of each rail
    assert ok("cp_range_margin", max(r["range_lo"], r["vdd"] - r["range_hi"])), r
    assert spec.judge("cp_mismatch", corner, {"cp_mismatch": r["worst_mismatch_pct"]}).status \
        == "pass", r["worst_mismatch_pct"]


@sim
def test_charge_pump_planted_mirror_fault_is_caught(tmp_path):
    """The UP mirror 20 % wide (tests/faults/cp_up_mirror_wide.patch) on a copy of the charge
    pump, on the same bench as the good pump at tt: the good one passes cp_mid_mismatch, the
    faulty one gives a finite mid-range mismatch past its limit (about 20 %) and no usable
    range at all."""
    good = blocks.charge_pump()
    bad = apply_fault("cp_up_mirror_wide", good)
    assert bad != good                                         # the fault applied
    ok_r = benches.charge_pump(tmp_path / "good", "tt", short=True, netlist=good)
    assert math.isfinite(ok_r["mismatch_mid_pct"]), ok_r
    assert ok("cp_mid_mismatch", abs(ok_r["mismatch_mid_pct"])), ok_r["mismatch_mid_pct"]
    r = benches.charge_pump(tmp_path / "fault", "tt", short=True, netlist=bad)
    mid = r["mismatch_mid_pct"]
    assert math.isfinite(mid) and abs(mid) > spec.limits("blocks", "cp_mid_mismatch")[1], mid
    assert not ok("cp_mid_mismatch", abs(mid)) and abs(mid) > 10, mid
    assert math.isnan(r["range_lo"]), r["range_lo"]            # no usable range at all


@sim
def test_charge_pump_random_mismatch(tmp_path):
    r = benches.charge_pump_mc(tmp_path, "tt", n=20)
    assert ok("cp_mc_sigma", r["sigma_pct"]), r["sigma_pct"]      # measured 0.48 % (n=40)
    assert r["redraw_check"] < 1e-6      # alter + op keeps the sample of that seed


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_pfd_pulses_no_dead_zone(at, corner):
    r = at["pfd", corner]
    vdd = r["vdd"]
    for row in r["rows"]:
        dt = row["dt"]
        # full-height pulses on both outputs every cycle, even at dt = 0
        assert ok("pfd_pulse_width", 1e12 * min(row["w_up"], row["w_dn"])), row
        for out in ("up", "dn"):            # each output swings rail to rail
            assert ok("pfd_rail", 100 * max(1 - row[f"{out}_max"] / vdd,
                                            row[f"{out}_min"] / vdd)), (out, row)
        # UP - DN width tracks the phase error down to 20 ps
        assert ok("pfd_tracking", 1e12 * (abs(row["diff"] - dt) - 0.05 * abs(dt))), row
        assert ok("pfd_reset_width", 1e9 * row["w_rst"]), row


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_comparator_50mV_20MHz_rail_to_rail(at, corner):
    r = at["cmp", corner]
    assert ok("cmp_rail", 100 * max(1 - r["v_high"] / r["vdd"], r["v_low"] / r["vdd"])), r
    assert ok("cmp_freq_error", 100 * abs(r["f_out"] / 20e6 - 1)), r
    assert ok("cmp_duty", 100 * r["duty"]), r
    assert ok("cmp_delay", r["delay"] * 20e6), r   # OUT follows INP (not inverted), 4-9 ns


@sim
@pytest.mark.parametrize("corner", kit.SIGNOFF)
def test_v2i_range(at, corner):
    """The constant-gm V-to-I: floor and clamp inside the sections' bias range, its window
    inside the charge pump's range, the unit current flat against the supply, monotonic."""
    r = at["v2i", corner]
    assert r["monotonic"] and r["i_floor"] < r["i_clamp"], r
    assert ok("v2i_floor", 1e6 * r["i_floor"]) and ok("v2i_clamp", 1e6 * r["i_clamp"]), r
    assert ok("v2i_vc_low", r["vc_10"]) and ok("v2i_vc_headroom", r["vdd"] - r["vc_90"]), r
    assert ok("v2i_supply", r["supply_pct"]), r
    assert ok("v2i_compliance", r["v_compliance"]), r


@sim
def test_loop_filter_values(tmp_path):
    """The PLL design's loop filter, measured by its AC impedance, against its values."""
    pd = PLLDesign()
    r = benches.loop_filter(tmp_path, "tt")
    assert ok("lf_r_error", 100 * abs(r["r"] / pd.lf_r_ohm - 1)), r
    assert ok("lf_c1_error", 100 * abs(r["c1"] / (pd.lf_c1_pf * 1e-12) - 1)), r
    assert ok("lf_c2_error", 100 * abs(r["c2"] / (pd.lf_c2_pf * 1e-12) - 1)), r
