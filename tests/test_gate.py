"""The gate cannot pass by skipping: under CI=true a sim test whose tools are off PATH fails,
naming them, and a run that deselects tests fails; outside CI the same test skips."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _pytest(tmp_path, args, ci: bool, path: str | None = None) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k != "CI"}
    if ci:
        env["CI"] = "true"
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("ci", [True, False])
def test_sim_test_without_its_tools_fails_under_ci(tmp_path, ci):
    """ngspice, magic, netgen and klayout off PATH (an empty PATH): failed under CI=true,
    skipped (with the reason) otherwise."""
    p = _pytest(tmp_path, ["-rs", "tests/test_errors.py::test_failed_measurement_raises"], ci,
                path=str(tmp_path))
    out = p.stdout + p.stderr
    assert "ngspice is not on PATH" in out, out[-2000:]
    if ci:      # failed in the tools fixture's set-up: an error, never a skip
        assert p.returncode == 1 and "missing under CI=true" in out and "1 error" in out \
            and "skipped in" not in out, out[-2000:]
    else:
        assert p.returncode == 0 and "1 skipped" in out, out[-2000:]


@pytest.mark.parametrize("ci", [True, False])
def test_deselected_tests_fail_the_gate_under_ci(tmp_path, ci):
    p = _pytest(tmp_path, ["tests/test_spec.py", "-k", "rows_of_the_specification"], ci)
    out = p.stdout + p.stderr
    assert "1 passed" in out and "deselected" in out, out[-2000:]
    assert p.returncode == (1 if ci else 0), out[-2000:]


@pytest.mark.parametrize("text,why", [("# nothing but a comment\n", "no case"),
                                      ("tests/a.py::t\ntests/a.py::t\n", "listed twice")])
def test_planted_list_empty_or_doubled_fails(tmp_path, text, why):
    from conftest import planted_cases
    p = tmp_path / "planted.txt"
    p.write_text(text)
    with pytest.raises(ValueError, match=why):
        planted_cases(p)


def test_planted_list_names_collected_tests():
    """Every listed planted case is a test the gate collects (a name that no longer exists
    would read as not run and fail the whole gate: shown here without running it)."""
    from conftest import planted_cases
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                        "-p", "no:cacheprovider"], cwd=ROOT, capture_output=True, text=True)
    collected = {ln.strip() for ln in p.stdout.splitlines() if "::" in ln}
    missing = [i for i in planted_cases() if i not in collected]
    assert collected and not missing, missing


def test_whole_gate_is_a_run_with_nothing_chosen():
    from types import SimpleNamespace as NS
    from conftest import full_run
    opt = lambda **k: NS(option=NS(**{"file_or_dir": [], "keyword": "", "markexpr": "", **k}))
    assert full_run(opt())
    assert not full_run(opt(file_or_dir=["tests/test_spec.py"]))
    assert not full_run(opt(keyword="spec")) and not full_run(opt(markexpr="sim"))
