"""Post-layout sign-off of the voltage and transadmittance modes (the default C and bias):
DRC 0 on both decks, LVS clean, and the mode's post-layout rows held. TIM and VM are in spec;
TAM's XP node (R1's signal node) carries 95 fF of extracted wiring and straps, whose zero with
R1 lifts the HP gain near 10 f0: its failing rows are held exactly (README, Known open points).
Outside the CI gate with the instances (make test-instances). Outputs: build/test_modes_signoff/."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from conftest import assert_drc_lvs_clean, post_layout_failures
from filtertune import kit, signoff_flow
from filtertune.design import FilterDesign

pytestmark = [pytest.mark.signoff, pytest.mark.instances]

OUT = Path(__file__).resolve().parent.parent / "build" / "test_modes_signoff"

KNOWN_OPEN_POST = {
    "TAM": {("tam_hp_gain", "tt"), ("tam_hp_gain", "ff_cold"), ("tam_hp_f0", "tt"),
            ("tam_hp_f0", "ff_cold")},
    "TIM": set(),
    "VM": set(),
}


@pytest.fixture(scope="module", params=sorted(KNOWN_OPEN_POST))
def signed(request):
    try:
        kit.pdk_root()
    except kit.KitError as e:
        pytest.skip(str(e))
    d = FilterDesign(mode=request.param, name=f"eff1_{request.param.lower()}")
    out = OUT / d.name
    if out.exists():
        shutil.rmtree(out)
    return d, signoff_flow.signoff(out, d)


def test_mode_drc_lvs_clean(signed):
    assert_drc_lvs_clean(signed[1])


def test_mode_post_layout_rows(signed):
    d, r = signed
    assert any(x["parameter"].startswith(d.mode.lower()) for x in r["rows"])
    bad = post_layout_failures(r)
    assert bad == KNOWN_OPEN_POST[d.mode], sorted(bad ^ KNOWN_OPEN_POST[d.mode])
