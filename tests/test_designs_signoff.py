"""Sign-off of every design the gate signs off beside the default section (tests/conftest.py
gate_designs): the two instances that differ from it in C and bias (tests/cases/instance_low.yaml:
IB 40 uA, 15 pF; instance_high.yaml: IB 200 uA, 20 pF) and the default section in the TAM, TIM
and VM modes. Each: every sign-off gate passes (DRC 0 on both decks, LVS clean, extracted
capacitance), and its failing pre- and post-layout rows are exactly the unmet list's (limits
scaled per instance as the spec table's `scales_with` says). The default section:
tests/test_block_signoff.py. Outputs: the session's temporary gate_signoff/<name>/ (conftest)."""
from __future__ import annotations

import pytest

from conftest import assert_drc_lvs_clean, gate_designs, listed, post_layout_failures
from filtertune import kit
from filtertune.design import FilterDesign

pytestmark = pytest.mark.signoff

OTHERS = [n for n in gate_designs() if n != FilterDesign().name]


@pytest.fixture(scope="module", params=OTHERS)
def signed(request, signed_designs):
    return gate_designs()[request.param], signed_designs(request.param)


def test_gate_signs_off_instances_apart_in_c_and_bias_and_every_mode():
    ds = gate_designs()
    base = FilterDesign()
    inst = [d for d in ds.values() if d.mode == "CM" and d != base]
    assert len(inst) == 2 and all(d.c_pf != base.c_pf and d.ib_ua != base.ib_ua for d in inst)
    assert {d.mode for d in ds.values()} == {"CM", "TAM", "TIM", "VM"}


def test_design_drc_lvs_clean(signed):
    assert_drc_lvs_clean(signed[1])


def test_design_post_layout_rows(signed):
    d, r = signed
    prefix = "" if d.mode == "CM" else f"{d.mode.lower()}_"
    assert r["rows"] and all(x["parameter"].startswith(prefix) for x in r["rows"])
    # the default section's modes are benched after layout at the PLL's lock bias too; the
    # instances have no loop of their own yet (spec/unmet.yaml, issue 18)
    locked = d.c_pf == FilterDesign().c_pf and d.ib_ua == FilterDesign().ib_ua
    assert set(r["lock_bias_ua"]) == ({f"{c}@lock" for c in kit.SIGNOFF} if locked else set())
    bad = post_layout_failures(r)
    want = {k[2:] for k in listed(d.name, "post-layout")}
    assert bad == want, sorted(bad ^ want)
