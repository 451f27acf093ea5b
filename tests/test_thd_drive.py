"""Case c-04 (tests/fixtures/c-04-thd-drive, issue 45): the THD rows against a transient of this
test's own, written as the case describes and apart from every deck of the package; the THD
rows' second measurement (crosscheck.thd_readings) on crafted waveforms; and a THD bench whose
drive is halved or doubled, planted into a copy of the package and run from it, which the
cross-checks must see while the good package's (the gate's check at tt) agree."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import result_line, run_faulted_copy
from filtertune import crosscheck as xc
from filtertune import filter as flt
from filtertune import filter_bench as fb
from filtertune import kit, ngspice, spec
from filtertune.design import FilterDesign

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "fixtures" / "c-04-thd-drive" / "README.md"

# the case's deck: 40 periods at 256 fixed steps a period, the FFT of the last 10 whole periods,
# harmonics 2 .. 10; at 10 uA (the thd row) and at 45 and 50 uA (around the 1 % point)
PERIODS, FFT_PERIODS, STEPS_PER_PERIOD, TOP_HARMONIC = 40, 10, 256, 10
AMPS_UA = (10.0, 45.0, 50.0)


def case_answers() -> tuple[dict[float, tuple[float, float]], float]:
    """The case's known answers: {input uA peak: (THD %, fundamental uA)} from its table, and
    the amplitude at 1 % THD it gives ("about N uA")."""
    text = CASE.read_text()
    rows = re.findall(r"^\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*%\s*\|\s*([\d.]+)\s*uA\s*\|\s*$", text,
                      re.M)
    amp = re.search(r"amplitude at 1 % THD is about ([\d.]+) uA", text)
    assert rows and amp, f"{CASE}: no table of answers or no 1 % amplitude"
    return {float(a): (float(t), float(i)) for a, t, i in rows}, float(amp[1])


def own_deck(d: FilterDesign, c: kit.Corner) -> str:
    """The case's deck, written here: the section with its outputs held at VCM by sources, a
    sine current into IN; an AC run finds the AP current's -90 deg frequency, then one
    fixed-step transient per amplitude keeps the AP current (own_<k>.txt)."""
    vcm = c.vdd / 2
    node = {"VSS": "0"}
    lines = ["* c-04: THD of the AP current, the case's own deck", ".include corner.lib",
             ".include dut.spice", f".temp {c.temp:g}", f"VDD VDD 0 {c.vdd:g}",
             f"VCM VCM 0 {vcm:g}", f"IB VDD IB {d.ib_ua:g}u",
             *(f"V{o} {o} 0 {vcm:g}" for o in ("HP", "LP", "AP")),
             "IIN 0 IN DC 0 AC 1 SIN(0 1u 1meg)",
             "X1 " + " ".join(node.get(p, p) for p in flt.pins(d)) + f" {d.name}",
             ".control", "ac dec 50 100k 100meg", "let iap = -i(vap)",
             "let ph = 180/pi*cph(iap)", "meas ac fap when ph=-90", 'set fm = "$&fap"',
             "destroy all"]
    for k, a in enumerate(AMPS_UA):
        lines += [f"alter @iin[sin] = [ 0 {a:g}u $fm ]", f"let h = 1/($fm*{STEPS_PER_PERIOD})",
                  f"let tend = {PERIODS}/$fm", "tran $&h $&tend 0 $&h", "let iap = -i(vap)",
                  f"wrdata own_{k}.txt iap", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def own_thd(path: Path, f: float) -> tuple[float, float]:
    """(THD %, fundamental peak) over the last FFT_PERIODS whole periods, resampled at
    STEPS_PER_PERIOD points a period."""
    a = np.loadtxt(path)
    t, y = a[:, 0], a[:, 1]
    n = FFT_PERIODS * STEPS_PER_PERIOD
    grid = t[-1] - FFT_PERIODS / f + np.arange(n) / (f * STEPS_PER_PERIOD)
    x = np.abs(np.fft.rfft(np.interp(grid, t, y)))
    harm = math.sqrt(sum(x[FFT_PERIODS * h] ** 2 for h in range(2, TOP_HARMONIC + 1)))
    return 100 * harm / x[FFT_PERIODS], 2 * x[FFT_PERIODS] / n


@pytest.fixture(scope="module")
def own_run(tmp_path_factory):
    """The case's deck of the default section at tt: one ngspice run (an AC of 151 points and
    three transients of 40 x 256 steps)."""
    d, c = FilterDesign(), kit.corner("tt")
    run = tmp_path_factory.mktemp("c04_own")
    kit.write_dut(run, flt.netlist(d), c)
    (run / "own.cir").write_text(own_deck(d, c))
    r = ngspice.run(run / "own.cir")
    f = r["fap"]
    return {"f": f, **{a: own_thd(run / f"own_{k}.txt", f) for k, a in enumerate(AMPS_UA)}}


@pytest.mark.sim
def test_own_deck_gives_the_cases_answers(own_run):
    """The deck written here reproduces the case's table: the -90 deg frequency (10.9 MHz), THD
    and fundamental at 10, 45 and 50 uA (the table's digits), the 1 % point between 45 and 50."""
    table, amp_1pct = case_answers()
    assert own_run["f"] == pytest.approx(10.9e6, rel=0.005)
    for a in AMPS_UA:
        thd, fund = own_run[a]
        assert thd == pytest.approx(table[a][0], rel=0.01), (a, thd)
        assert fund == pytest.approx(table[a][1] * 1e-6, rel=0.002), (a, fund)
    assert _one_pct(own_run) == pytest.approx(amp_1pct, rel=0.003)


def _one_pct(own_run) -> float:
    """The amplitude at 1 % THD between the deck's 45 and 50 uA (log-log: 5 uA apart, a linear
    reading differs by less than 0.01 %)."""
    (a0, a1), (t0, t1) = (45.0, 50.0), (own_run[45.0][0], own_run[50.0][0])
    assert t0 < 1.0 <= t1, (t0, t1)
    return a0 * (a1 / a0) ** (math.log(1.0 / t0) / math.log(t1 / t0))


@pytest.mark.sim
def test_thd_rows_at_tt_against_the_own_deck(gate_check, own_run):
    """The gate's check at tt (its figures, not re-run): thd within 10 % of the own deck's THD
    at 10 uA, thd_amp within 5 % of its 1 % point, the THD bench at the AC's f0 within 0.5 %
    of the deck's -90 deg frequency; each row's cross-check agrees."""
    f = gate_check["figures"]["tt"]
    own10, own1 = own_run[10.0][0], _one_pct(own_run)
    print(f"c-04 at tt: thd {f['cm_thd']:.5g} % against {own10:.5g} %; thd_amp "
          f"{f['cm_thd_amp']:.5g} uA against {own1:.5g} uA; f0 {f['cm_thd_f0']:.6g} Hz "
          f"against {own_run['f']:.6g} Hz")
    assert f["cm_thd"] == pytest.approx(own10, rel=0.1)
    assert f["cm_thd_amp"] == pytest.approx(own1, rel=0.05)
    assert f["cm_thd_f0"] == pytest.approx(own_run["f"], rel=0.005)
    rows = {r["parameter"]: r for r in gate_check["rows"] if r["corner"] == "tt"}
    for row in (*xc.thd_rows("CM"), *xc.thd_rows("VM")):
        assert rows[row]["xc"] == "agree", rows[row]


# ------------------------------------------------------------------ the readings, no simulator

F0 = 1e6


def _bench(tmp_path: Path, mode: str, drive: complex = 1.0, compress=(1.0, 1.0, 1.0)) -> dict:
    """A THD bench's folder and figures written by hand: an AC Bode file whose AP response at
    F0 is 1.058 at -90 deg, and three waveforms of 200 steps a period at the amplitudes
    5, 10 (the row's in CM), 20 uA (CM) or 12.5, 25 (the row's), 50 mV (VM), each the stated
    amplitude times that gain, times `drive` (the bench's error) and `compress`, with THD 0.5,
    0.9 and 1.6 % (second harmonic)."""
    f = np.logspace(4, 9, 201)
    h = 1.058 * np.exp(-2j * np.arctan(f / F0)) / abs(np.exp(-2j * np.arctan(1.0)))
    cols = [f, 0 * f, f, 0 * f, f, 20 * np.log10(np.abs(h)), f,
            np.degrees(np.unwrap(np.angle(h))) - fb.DC_PHASE[mode]]
    np.savetxt(tmp_path / "bode_0.txt", np.column_stack(cols))
    scale, amps = (1e-6, (5.0, 10.0, 20.0)) if mode == "CM" else (1e-3, (12.5, 25.0, 50.0))
    thd = (0.5, 0.9, 1.6)
    t = np.arange(3 * 200 + 1) / (F0 * 200)
    gain = 1.058 * np.exp(-0.5j * math.pi)
    for k, a in enumerate(amps):
        p = a * scale * gain * drive * compress[k]
        w = 2 * math.pi * F0 * t
        y = (p * np.exp(1j * w)).imag + thd[k] / 100 * abs(p) * np.sin(2 * w)
        np.savetxt(tmp_path / f"thd_{k}.txt", np.column_stack([t, y]))
    return {"thd_f0": F0, "f0": F0, "sweep": [{"ib_ua": 100.0}],
            "thd_curve": [(a, x) for a, x in zip(amps, thd)]}


@pytest.mark.parametrize("mode", ["CM", "VM"])
@pytest.mark.parametrize("drive", [1.0, 0.5, 2.0, -1.0, 1e-3, 1e3, 1j],
                         ids=["right", "half", "double", "sign", "unit_low", "unit_high", "turned"])
def test_drive_read_from_the_waveform_against_the_ac_gain(tmp_path, mode, drive):
    """thd_readings: the drive is the bench's fundamental at the row's amplitude over that
    amplitude (spec table) times the AC gain, whatever the bench labels it; the usable
    amplitude is the 1 % crossing over the amplitudes the waveforms imply. A right drive agrees
    (the crossing of 0.9 % at the row's and 1.6 % at twice it); each wrong one disagrees."""
    d = FilterDesign(mode=mode)
    figs = _bench(tmp_path, mode, drive)
    out = xc.thd_readings(d, tmp_path, figs, own=0.9)
    assert complex(*out["thd"][1:]) == pytest.approx(drive, rel=1e-3, abs=1e-6)
    row = fb.THD_AT[mode]
    cross = row * 2 ** (math.log(1 / 0.9) / math.log(1.6 / 0.9))
    assert out["thd_amp"][0] == pytest.approx(cross * abs(drive), rel=1e-3)
    ok = [xc.agree(r, first, out[k])[0] for r, k, first in
          zip(xc.thd_rows(mode), ("thd", "thd_amp"), (0.9, cross))]
    assert ok == [drive == 1.0] * 2, (drive, ok)


def test_usable_amplitude_reads_the_implied_drive_not_the_label(tmp_path):
    """The waveform at the top amplitude 6 % under its label (a compressing drive): the
    crossing moves by what it implies; the row's amplitude keeps the drive at 1."""
    figs = _bench(tmp_path, "CM", compress=(1.0, 1.0, 0.94))
    out = xc.thd_readings(FilterDesign(), tmp_path, figs, own=0.9)
    assert complex(*out["thd"][1:]) == pytest.approx(1.0, rel=1e-4)
    cross = 10 * (18.8 / 10) ** (math.log(1 / 0.9) / math.log(1.6 / 0.9))
    assert out["thd_amp"][0] == pytest.approx(cross, rel=1e-3)


@pytest.mark.parametrize("garble", ["short", "nan", "no_row_amplitude", "f_outside"])
def test_thd_readings_with_a_garbled_input_fail(tmp_path, garble):
    """A waveform shorter than a period or not finite, a bench without a waveform at the row's
    amplitude, a THD frequency outside the AC bench's sweep: each fails naming it."""
    figs = _bench(tmp_path, "CM")
    if garble == "short":
        a = np.loadtxt(tmp_path / "thd_1.txt")
        np.savetxt(tmp_path / "thd_1.txt", a[:150])
    elif garble == "nan":
        a = np.loadtxt(tmp_path / "thd_1.txt")
        a[-5, 1] = np.nan
        np.savetxt(tmp_path / "thd_1.txt", a)
    elif garble == "no_row_amplitude":
        figs["thd_curve"][1] = (11.0, 0.9)
    else:
        figs["thd_f0"] = 2e9
    with pytest.raises(ngspice.SimError):
        xc.thd_readings(FilterDesign(), tmp_path, figs, own=0.9)


@pytest.mark.parametrize("unit", ["mV", "A ", "uX", "", "kA"])
def test_amplitude_unit_of_another_quantity_is_refused(unit):
    """The THD row's amplitude unit must be a current for a current input (CM, TIM), a voltage
    for a voltage input (TAM, VM): another quantity, or a prefix not known, is an error naming
    the row, never a drive of 1 in some unit."""
    with pytest.raises(ValueError, match="spec row thd"):
        xc.si(unit, "CM", "spec row thd")
    assert xc.si("uA", "CM", "x") == 1e-6 and xc.si("mV", "VM", "x") == 1e-3
    with pytest.raises(ValueError):
        xc.si("uA", "VM", "spec row vm_thd")


def test_row_amplitudes_are_the_spec_tables():
    """The THD rows' drive, read from the table: 10 uA (CM), 25 mV (VM), each the unit of its
    mode's usable-amplitude row; the bench's own list holds each."""
    sheet = spec.load()["parameters"]
    for mode, want in (("CM", 10e-6), ("VM", 25e-3)):
        thd_row, amp_row = xc.thd_rows(mode)
        si, a = xc.row_amplitude(mode)
        assert si == pytest.approx(want) and a == fb.THD_AT[mode]
        assert sheet[thd_row]["conditions"]["amplitude_unit"] == sheet[amp_row]["unit"]
        assert a in (fb.SHORT.thd_amps_ua if mode == "CM" else fb.SHORT.thd_amps_mv)
    with pytest.raises(KeyError):
        xc.thd_rows("TIM")


# ------------------------------------------------------------------ planted drive faults

# each run (mode CM or VM, tt): the THD bench of the copy with its AC at the design's bias,
# then the THD rows' cross-check (crosscheck.thd_second), in a process of the copy's own
RUN_COPY = """
import json, sys
from pathlib import Path
from filtertune import check, crosscheck as xc, filter_bench as fb, kit
from filtertune.design import FilterDesign
print("PACKAGE " + fb.__file__)
mode, out = sys.argv[1], Path(sys.argv[2])
d, c = check.mode_design(FilterDesign(), mode), kit.corner("tt")
figs = fb.measure(d, c, out / "bench", sweep=False, thd=True, ap2=False)
second = xc.thd_second(d, c, out / "bench", out / "xc", figs)
rows = {}
for row, fig in zip(xc.thd_rows(mode), ("thd", "thd_amp")):
    ok, dev = xc.agree(row, figs[fig], second[fig])
    rows[row] = {"first": figs[fig], "second": second[fig], "agree": ok, "dev": dev}
print("RESULT " + json.dumps(rows))
"""


def run_copy(tmp_path: Path, fault: str, mode: str) -> dict:
    """The THD rows of a copy of the package with the fault applied to its filter_bench.py
    (conftest.run_faulted_copy), its decks under run/<corner> below a folder named for the
    fault (the profile's design and corner)."""
    out = tmp_path / fault / "run" / "tt"
    return result_line(run_faulted_copy(tmp_path, fault, "filter_bench.py", RUN_COPY, mode,
                                        str(out)))


@pytest.mark.sim
@pytest.mark.parametrize("fault, mode", [("thd_drive_half", "CM"), ("thd_drive_double", "CM"),
                                         ("thd_drive_half_vin", "VM"),
                                         ("thd_drive_double_vin", "VM")],
                         ids=["half-CM", "double-CM", "half-VM", "double-VM"])
def test_planted_thd_drive_fails_the_cross_check(gate_check, tmp_path, fault, mode):
    """The THD bench's drive halved or doubled (tests/faults/thd_drive_*.patch), in a copy of
    the package: both THD rows' cross-checks disagree, where the good package's (the gate's
    check at tt, the same benches and cross-check) agree; and the bench did change (THD moved
    by a third or more against the good check's), so the fault applied."""
    good = {r["parameter"]: r for r in gate_check["rows"] if r["corner"] == "tt"}
    figs = gate_check["figures"]["tt"]
    bad = run_copy(tmp_path, fault, mode)
    for row in xc.thd_rows(mode):
        assert good[row]["xc"] == "agree", good[row]
        assert not bad[row]["agree"], (row, bad[row])
    thd_row = xc.thd_rows(mode)[0]
    moved = bad[thd_row]["first"] / figs[spec.load()["parameters"][thd_row]["figure"]]
    assert not 0.67 < moved < 1.5, (fault, moved)
    print(f"{fault}: " + "; ".join(f"{r} {v['first']:.4g} against {v['second'][0]:.4g}, off by "
                                   f"{v['dev']:.3g}" for r, v in bad.items()))
