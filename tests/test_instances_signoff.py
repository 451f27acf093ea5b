"""Sign-off of the two instances beside the default that differ from it in C and bias
(tests/cases/instance_low.yaml: IB 40 uA, 15 pF; instance_high.yaml: IB 200 uA, 20 pF):
DRC 0 on both decks, LVS clean, post-layout rows in spec (limits scaled per instance as the
spec table's `scales_with` says). The default instance is tests/test_block_signoff.py.
Outputs: build/test_instances_signoff/<name>/."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest
import yaml

from conftest import assert_drc_lvs_clean, post_layout_failures
from filtertune import kit, signoff_flow
from filtertune.design import from_dict

pytestmark = [pytest.mark.signoff, pytest.mark.instances]

CASES = Path(__file__).resolve().parent / "cases"
OUT = Path(__file__).resolve().parent.parent / "build" / "test_instances_signoff"


@pytest.fixture(scope="module", params=["instance_low", "instance_high"])
def signed(request):
    try:
        kit.pdk_root()
    except kit.KitError as e:
        pytest.skip(str(e))
    d = from_dict(yaml.safe_load((CASES / f"{request.param}.yaml").read_text())["filter"])
    out = OUT / d.name
    if out.exists():
        shutil.rmtree(out)
    return d, signoff_flow.signoff(out, d)


def test_instance_differs_from_default_in_c_and_bias(signed):
    d, _ = signed
    base = from_dict({})
    assert d.c_pf != base.c_pf and d.ib_ua != base.ib_ua


def test_instance_drc_lvs_clean(signed):
    assert_drc_lvs_clean(signed[1])


def test_instance_post_layout_rows_in_spec(signed):
    assert post_layout_failures(signed[1]) == set()
