"""The LEF view (issue 54): a BLOCK macro whose pins state the direction and use of their role
in the section (VDD a power pin, VSS a ground pin, both INOUT; IN, VCM, IB and the active
resistors' controls VC1N/VC1P/VC2N/VC2P inputs; HP, LP, AP outputs), as the file says it (read
by the tests' own parser, conftest.read_lef) and as OpenROAD reads it after the kit's tech LEF.
Every gate design's LEF (the four modes, the two instances) is the one its sign-off wrote
(conftest.signed_designs: this module writes no LEF); the committed view, and planted faults
on copies of it, cost one OpenROAD run each (a fraction of a second). Outputs: a temporary
folder per test."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import (ROOT, gate_designs, lef_problems, openroad_problems, openroad_read,
                      require_tools)
from filtertune.design import FilterDesign

VIEW = ROOT / "views" / "eff1.lef"         # the default design's (test_views: what generate writes)


@pytest.mark.signoff
@pytest.mark.parametrize("name", tuple(gate_designs()))
def test_lef_states_each_pins_role(signed_designs, name, tmp_path):
    """CM, TAM, TIM and VM (check.mode_design of the default section) and the two instances:
    CLASS BLOCK, every pin in the netlist's order with its DIRECTION and USE, and OpenROAD's
    reading of them (master type BLOCK, VDD POWER, VSS GROUND, each signal pin's io type)."""
    require_tools("openroad")
    d, lef = gate_designs()[name], Path(signed_designs(name)["lef"])
    assert lef_problems(lef.read_text(), d) == []
    assert openroad_problems(openroad_read([lef], tmp_path), d) == []


def test_committed_lef_reads_as_a_block_with_power_pins(tmp_path):
    """The default design's view (views/eff1.lef), as OpenROAD reads it."""
    require_tools("openroad")
    d = FilterDesign()
    assert lef_problems(VIEW.read_text(), d) == []
    reading = openroad_read([VIEW], tmp_path)
    assert reading[d.name] == ("BLOCK", {
        "IN": ("SIGNAL", "INPUT"), "VCM": ("SIGNAL", "INPUT"), "HP": ("SIGNAL", "OUTPUT"),
        "LP": ("SIGNAL", "OUTPUT"), "AP": ("SIGNAL", "OUTPUT"), "IB": ("SIGNAL", "INPUT"),
        "VDD": ("POWER", "INOUT"), "VSS": ("GROUND", "INOUT")})


def _in_pin(pin: str, old: str, new: str):
    """An edit of one statement inside PIN <pin>'s block only (new "" drops its line)."""
    def edit(text: str) -> str:
        m = re.search(rf"^\s*PIN {pin}\n.*?^\s*END {pin}\n", text, re.M | re.S)
        block = m.group(0)
        done = re.sub(rf"^(\s*){re.escape(old)}\n", (rf"\g<1>{new}\n" if new else ""), block,
                      count=1, flags=re.M)
        return text[:m.start()] + done + text[m.end():]
    return edit


# each planted fault on a copy of the committed LEF: the edit, what the parser finds, what
# OpenROAD reads (a pin without DIRECTION reads INPUT, without USE reads SIGNAL)
GARBLED = {
    "vdd_use_dropped": (_in_pin("VDD", "USE POWER ;", ""),
                        ["VDD USE None"], ["VDD ('SIGNAL', 'INOUT')"]),
    "hp_direction_dropped": (_in_pin("HP", "DIRECTION OUTPUT ;", ""),
                             ["HP DIRECTION None"], ["HP ('SIGNAL', 'INPUT')"]),
    "vss_use_power": (_in_pin("VSS", "USE GROUND ;", "USE POWER ;"),
                      ["VSS USE POWER"], ["VSS ('POWER', 'INOUT')"]),
    "class_core": (lambda t: t.replace("  CLASS BLOCK ;\n", "  CLASS CORE ;\n", 1),
                   ["CLASS CORE"], ["master type CORE"]),
}


@pytest.mark.parametrize("case", GARBLED)
def test_planted_garbled_lef_fails_the_check(case, tmp_path):
    """Each fault planted in a copy of the committed LEF is found by both checks, and only it."""
    require_tools("openroad")
    edit, in_file, in_openroad = GARBLED[case]
    good = VIEW.read_text()
    bad = edit(good)
    assert bad != good and len(bad.splitlines()) >= len(good.splitlines()) - 1
    lef = tmp_path / "eff1.lef"
    lef.write_text(bad)
    d = FilterDesign()
    assert lef_problems(bad, d) == in_file
    assert openroad_problems(openroad_read([lef], tmp_path / "read"), d) == in_openroad
