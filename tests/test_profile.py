"""The gate's profile (filtertune/profile.py): each tool run is counted once, under its bench
kind, design and corner, with the CPU seconds of its own process."""
import sys
from pathlib import Path

import pytest

from filtertune import profile

RUN = Path("/x/gate0/eff1/run")


@pytest.mark.parametrize("path,kind", [
    (RUN / "tt/pll/lock/bench.cir", "lock transient"),
    (RUN / "tt/xc_lock/lock_800/bench.cir", "cross-check"),
    (RUN / "tt@lock/mc/bench.cir", "Monte Carlo"),
    (RUN / "tt/xc_cm/sine_0/bench.cir", "cross-check"),
    (RUN / "tt/pll/slave/bench.cir", "PLL other (slave AC, charge pump, supply)"),
    (RUN / "tt/cm/thd.cir", "THD transient"),
    (RUN / "tt/cm/ap2.cir", "cascade (second-order AP)"),
    (Path("/w/gate_signoff/eff1/run/post/tt/thd.cir"), "THD transient, after layout"),
    (Path("/w/gate_signoff/eff1/run/xc/tt/sine_1/bench.cir"), "cross-check"),
    (Path("/t/blocks0/v2i/v2i_s_tt/bench.cir"), "loop block benches"),
    (Path("/w/gate_signoff/eff1/run/post/tt/op/op.cir"), "operating point (nodesets), after layout"),
    (RUN / "tt@lock/mc/op/op.cir", "Monte Carlo"),
    (Path("/t/blocks0/cp/cp_s_fs_125_3v6_ch_rn/bench.cir"), "loop block benches"),
])
def test_kind_of_a_deck(path, kind):
    assert profile.classify(path) == kind


def test_ac_deck_with_a_bias_sweep_is_the_tuning_sweep(tmp_path):
    one, many = tmp_path / "a" / "ac.cir", tmp_path / "b" / "ac.cir"
    for p, n in ((one, 1), (many, 9)):
        p.parent.mkdir()
        p.write_text("\n".join(f"alter IB dc = {10 * (k + 1)}u" for k in range(n)))
    assert profile.classify(one) == "AC"
    assert profile.classify(many) == "AC + tuning sweep"


@pytest.mark.parametrize("path,where", [
    (RUN / "sf_m40_3v0_cl_rn@lock/tam/ac.cir", ("eff1", "sf_m40_3v0_cl_rn@lock")),
    (Path("/w/build/gate_signoff/eff1_vm/run/post/fs_125_3v6_ch_rn@lock/ac.cir"),
     ("eff1_vm", "fs_125_3v6_ch_rn@lock")),
    (Path("/w/build/gate_signoff/eff1/run/xc/tt/sine_1/bench.cir"), ("eff1", "tt")),
    (Path("/w/build/gate_signoff/eff1_low/magic_drc_k2_x"), ("eff1_low", "-")),
])
def test_design_and_corner_of_a_run(path, where):
    assert profile.place(path) == where


def test_run_records_the_childs_cpu_once(tmp_path, monkeypatch):
    """A child that spins about 0.3 s of CPU is recorded once with that CPU (not its parent's),
    under the kind given; without the variable nothing is written."""
    monkeypatch.setenv(profile.ENV, str(tmp_path / "prof"))
    spin = "import time\nt=time.process_time()\nwhile time.process_time()-t<0.3: pass\nprint('ok')"
    d = profile.run([sys.executable, "-c", spin], tmp_path, kind="probe")
    assert d.returncode == 0 and d.stdout.strip() == "ok"
    rec = profile.load(tmp_path / "prof")
    assert len(rec) == 1 and rec[0]["kind"] == "probe"
    assert 0.25 < rec[0]["cpu_s"] < 2.0, rec
    monkeypatch.setenv(profile.ENV, "")
    profile.run([sys.executable, "-c", "pass"], tmp_path, kind="probe")
    assert len(profile.load(tmp_path / "prof")) == 1


def test_failed_run_keeps_its_exit_code_and_output(tmp_path, monkeypatch):
    monkeypatch.setenv(profile.ENV, str(tmp_path / "prof"))
    d = profile.run([sys.executable, "-c", "import sys; print('x', file=sys.stderr); sys.exit(3)"],
                    tmp_path, kind="probe")
    assert d.returncode == 3 and d.stderr.strip() == "x"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_sums_and_puts_the_most_cpu_first_both_orders(order):
    recs = [{"kind": "AC", "design": "eff1", "corner": "tt", "cpu_s": 1.0, "points": 10},
            {"kind": "lock transient", "design": "eff1", "corner": "tt", "cpu_s": 5.0,
             "points": 7},
            {"kind": "AC", "design": "eff1", "corner": "tt", "cpu_s": 2.0, "points": 20}]
    recs = [recs[order[0]], recs[order[1]], recs[2]]
    lines = profile.table(recs).splitlines()
    assert lines[1].split() == ["lock", "transient", "1", "5", "7"]
    assert lines[2].split() == ["AC", "2", "3", "30"]
    assert lines[3].split() == ["all", "3", "8", "37"]


def test_ngspice_run_counts_its_data_rows(tmp_path, monkeypatch):
    """An ngspice deck of a 5-point DC sweep and an operating point records 6 points."""
    from conftest import require_tools
    from filtertune import ngspice
    require_tools("ngspice")
    monkeypatch.setenv(profile.ENV, str(tmp_path / "prof"))
    deck = tmp_path / "d" / "dc.cir"
    deck.parent.mkdir()
    deck.write_text("* dc\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.25\nop\n"
                    "print v(a)\n.endc\n.end\n")
    ngspice.run(deck)
    rec = profile.load(tmp_path / "prof")
    assert [r["points"] for r in rec] == [6], rec


def test_output_has_universal_newlines(tmp_path, monkeypatch):
    """A result printed after a progress line ended by a carriage return alone (as ngspice's
    "Reference value" lines are) starts a line of its own, as with subprocess.run(text=True)."""
    monkeypatch.setenv(profile.ENV, str(tmp_path / "prof"))
    code = "import sys; sys.stdout.write('Reference value :  1.2e-05\\rtend = 1.4e-05\\r\\n')"
    d = profile.run([sys.executable, "-c", code], tmp_path, kind="probe")
    assert d.stdout.splitlines() == ["Reference value :  1.2e-05", "tend = 1.4e-05"]
