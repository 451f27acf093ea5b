"""README sentences that restate a constant of the code, each held to that constant (issue 57:
the README gave the gate's work budget as 913 ngspice runs and 1 590 510 points while
tests/test_budget.py held 916 and 1 593 348). Each claim is found by its sentence; a sentence
that is gone or reworded past its pattern fails, as does a figure that differs."""
import re
from pathlib import Path

import pytest

from filtertune import behav
from test_budget import BUDGET

README = Path(__file__).resolve().parents[1] / "README.md"


def _num(s: str) -> float:
    """A README number: digits grouped by spaces (1 644 879), a decimal point."""
    return float(re.sub(r"\s", "", s))


# name -> (the sentence's pattern, whitespace free between words; the constants, in its order)
CLAIMS = {
    "budget": (r"holds the gate's work by count: ([\d ]+) ngspice runs and ([\d ]+) points "
               r"\(its `BUDGET`",
               lambda: (BUDGET["ngspice_runs"], BUDGET["points"])),
    "model_tolerances": (
        r"Tolerances \(`behav.TOL`, each with its reason there\): f0 \(AP -90 deg\) ([\d.]+) %, "
        r"the LP and HP -3 dB points ([\d.]+) %, LP and HP gains ([\d.]+) dB, the AP phase at the "
        r"predicted f0 ([\d.]+) deg, the supply current ([\d.]+) %, V\(IB\) ([\d.]+) mV, each "
        r"output's sign the same, and the model's own f0 within ([\d.]+) % of",
        lambda: (100 * behav.F0_REL, 100 * behav.EDGE_REL, behav.GAIN_DB, behav.PHASE_DEG,
                 100 * behav.IDD_REL, 1e3 * behav.VIB_V, behav.LAW_PCT)),
    "model_sweep_keys": (r"the tuning law's \(`behav.SWEEP_KEYS`: f0, the AP phase at the "
                         r"predicted f0, the supply current, V\(IB\), the model's own law\)",
                         lambda: ()),
}
_WORDS = {"f0ap": "f0", "phf0": "phase", "idd": "supply", "vib": "V(IB)", "track": "own law"}


def claim_errors(text: str) -> list[str]:
    """Every claim of CLAIMS whose sentence is not in text, or whose figures differ from the
    code's constants (a relative 1e-9: the README prints them whole)."""
    flat = re.sub(r"\s+", " ", text)
    out = []
    for name, (pattern, want) in CLAIMS.items():
        m = re.search(pattern, flat)
        if not m:
            out.append(f"{name}: its sentence is not in the README")
            continue
        got = tuple(_num(g) for g in m.groups())
        if len(got) != len(want()) or any(abs(g - w) > 1e-9 * max(1.0, abs(w))
                                          for g, w in zip(got, want())):
            out.append(f"{name}: the README says {got}, the code {want()}")
    return out


def test_readme_restates_the_codes_constants():
    assert claim_errors(README.read_text()) == []


def test_the_sweep_keys_sentence_names_each_key():
    """The sentence naming behav.SWEEP_KEYS names each of them, and no other."""
    assert set(behav.SWEEP_KEYS) == set(_WORDS)


@pytest.mark.parametrize("name", list(CLAIMS))
def test_a_claim_reworded_away_fails(name):
    text = re.sub(r"\s+", " ", README.read_text())
    m = re.search(CLAIMS[name][0], text)
    assert m
    got = claim_errors(text[:m.start()] + text[m.end():])
    assert got == [f"{name}: its sentence is not in the README"], got


@pytest.mark.parametrize("name", [n for n in CLAIMS if CLAIMS[n][1]()])
@pytest.mark.parametrize("step", [1, -1], ids=["one-up", "one-down"])
def test_a_figure_one_step_off_fails_alone(name, step):
    """Each figure of each claim one in its last printed digit off, on each side: that claim
    fails alone."""
    text = re.sub(r"\s+", " ", README.read_text())
    m = re.search(CLAIMS[name][0], text)
    for k in range(1, len(m.groups()) + 1):
        s = m.group(k).strip()
        digits = s.replace(" ", "")
        dec = len(digits.split(".")[1]) if "." in digits else 0
        off = f"{_num(s) + step * 10 ** -dec:.{dec}f}"
        edited = text[:m.start(k)] + off + text[m.end(k):]
        got = claim_errors(edited)
        assert len(got) == 1 and got[0].startswith(f"{name}: the README says"), (k, got)
