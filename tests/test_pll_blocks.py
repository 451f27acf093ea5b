"""PLL block tests (ngspice, SKY130A).  Short benches by default; PLL_FULL=1 runs the
transient benches at all three corners and with the full sweeps."""
import os
import re
import shutil

import pytest

from filtertune import kit
from filtertune.pll import benches, blocks

FULL = os.environ.get("PLL_FULL") == "1"
CORNERS = ("tt", "ss_hot", "ff_cold")
SLOW_CORNERS = CORNERS if FULL else ("tt",)

needs_sim = pytest.mark.skipif(
    not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
    reason="ngspice or PDK_ROOT missing")

ALLOWED = {kit.NFET, kit.PFET, kit.MIM, blocks.RES_XHIGH}


@pytest.mark.parametrize("text", [blocks.pfd(), blocks.charge_pump(), blocks.loop_filter(),
                                  blocks.comparator(), blocks.v2i(n_out=3)])
def test_blocks_are_kit_devices_only(text):
    body = text.strip().splitlines()[1:-1]
    assert body
    for line in body:
        assert line[0] in "Xx", f"non-subcircuit element in block: {line}"
        model = line.split()[[i for i, t in enumerate(line.split()) if "=" in t][0] - 1]
        assert model in ALLOWED, line


def test_mirror_error_scales_one_device():
    a, b = blocks.charge_pump(), blocks.charge_pump(mirror_error=0.2)
    diff = [(x, y) for x, y in zip(a.splitlines(), b.splitlines()) if x != y]
    assert len(diff) == 1 and "w=57.6" in diff[0][1]


@needs_sim
@pytest.mark.parametrize("corner", CORNERS)
def test_charge_pump_matching(corner):
    r = benches.charge_pump(corner, short=not FULL)
    assert abs(r["mismatch_mid_pct"]) < 0.5
    assert abs(r["i_up_mid"] / benches.ICP_NOM - 1) < 0.05
    # usable range: at least 0.8 V .. VDD-0.8 V with |mismatch| and |net| < 1 %
    assert r["range_lo"] <= 0.8 and r["range_hi"] >= r["vdd"] - 0.8
    assert r["worst_mismatch_pct"] < r["spec_pct"]


@needs_sim
def test_charge_pump_planted_mirror_fault_is_caught():
    r = benches.charge_pump("tt", mirror_error=0.2, short=True)
    assert r["mismatch_mid_pct"] > 10 * benches.CP_MISMATCH_SPEC
    assert r["range_lo"] != r["range_lo"]   # NaN: no usable range at all


@needs_sim
def test_charge_pump_random_mismatch():
    r = benches.charge_pump_mc("tt", n=20)
    assert r["sigma_pct"] < 0.8          # measured 0.48 % (n=40)
    assert r["redraw_check"] < 1e-6      # alter + op keeps the sample of that seed


@needs_sim
@pytest.mark.parametrize("corner", SLOW_CORNERS)
def test_pfd_pulses_no_dead_zone(corner):
    r = benches.pfd(corner, short=not FULL)
    for row in r["rows"]:
        dt = row["dt"]
        # full-height pulses on both outputs every cycle, even at dt = 0
        assert row["w_up"] > 200e-12 and row["w_dn"] > 200e-12
        assert row["up_max"] > 0.95 * r["vdd"] and row["up_min"] < 0.05 * r["vdd"]
        # UP - DN width tracks the phase error down to 20 ps
        assert abs(row["diff"] - dt) < 15e-12 + 0.05 * abs(dt), row
        assert 200e-12 < row["w_rst"] < 3e-9


@needs_sim
@pytest.mark.parametrize("corner", SLOW_CORNERS)
def test_comparator_50mV_20MHz_rail_to_rail(corner):
    r = benches.comparator(corner, short=not FULL, amp=0.05, freq=20e6)
    assert r["v_high"] > 0.95 * r["vdd"] and r["v_low"] < 0.05 * r["vdd"]
    assert abs(r["f_out"] / 20e6 - 1) < 0.01
    assert 0.4 < r["duty"] < 0.6
    assert r["delay"] < 0.25 / 20e6      # OUT follows INP (not inverted), 4-9 ns measured


@needs_sim
@pytest.mark.parametrize("corner", CORNERS)
def test_v2i_range(corner):
    r = benches.v2i(corner, short=not FULL, n_out=2)
    assert 0.5 < r["vc_10u"] < r["vc_400u"] < r["vdd"] - 0.4
    assert r["copy_err_pct"] < 1.0
    assert r["v_compliance_400u"] < 1.0


@needs_sim
def test_loop_filter_values():
    r = benches.loop_filter("tt")
    assert abs(r["r"] / 20e3 - 1) < 0.03
    assert abs(r["c1"] / 20e-12 - 1) < 0.03 and abs(r["c2"] / 2e-12 - 1) < 0.05
