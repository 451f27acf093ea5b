"""xschem views: xschem netlists the generated schematic into the generator's circuit."""
import pytest

from filtertune import filter as flt, signoff, xschem
from filtertune.design import FilterDesign

pytestmark = pytest.mark.signoff


def _compare(tmp_path, d, edit=None):
    views = tmp_path / "xschem"
    xschem.write(d, views)
    if edit:
        sch = views / "eff1_exccta.sch"
        text = sch.read_text()
        assert edit(text) != text, "the planted fault did not apply"
        sch.write_text(edit(text))
    got = xschem.netlist(views / f"{d.name}.sch", tmp_path / "net")
    ref = tmp_path / "gen.spice"
    ref.write_text(flt.netlist(d))
    return signoff.netgen_lvs(got, ref, d.name, out_dir=tmp_path)


@pytest.mark.parametrize("mode", ["CM", "VM"])
def test_xschem_netlist_matches_generator(tmp_path, mode):
    assert _compare(tmp_path, FilterDesign(mode=mode)).ok


def test_planted_edited_device_in_schematic_is_caught(tmp_path):
    # planted fault: one OTA input device drawn 10 % narrower in the schematic
    res = _compare(tmp_path, FilterDesign(),
                   lambda t: t.replace("name=MI1 model=nfet_g5v0d10v5 W=60",
                                       "name=MI1 model=nfet_g5v0d10v5 W=54", 1))
    assert not res.ok
