"""Generator unit tests: validation errors name the field, value and range; netlist content."""
import math
import re
from pathlib import Path

import pytest
import yaml

from conftest import lef_problems, require_tools
from filtertune import cli, design, exccta, filter as flt, generate, kit, yamlfile
from filtertune.design import DesignError, Dev, FilterDesign


@pytest.mark.parametrize("change, field", [
    (dict(c_pf=-1.0), "c_pf"),
    (dict(c_pf=0.001), "c_pf"),            # below the smallest MIM plate
    (dict(c_pf=1000.0), "c_pf"),
    (dict(ib_ua=1.0), "ib_ua"),
    (dict(ib_ua=1000.0), "ib_ua"),
    (dict(mode="BP"), "mode"),
    (dict(vdd=5.0), "vdd"),
    (dict(name="bad name"), "name"),
])
def test_invalid_fields_are_named(change, field):
    with pytest.raises(DesignError, match=rf"^{field} = .* allowed"):
        FilterDesign(**change)


_DOWN, _UP = -math.inf, math.inf
_CMIN = kit.mim_cap_f(kit.MIM_MIN_SIDE, kit.MIM_MIN_SIDE) * 1e12     # the smallest MIM plate
_VDD = yamlfile.loads((Path(__file__).resolve().parents[1] / "spec" / "datasheet.yaml")
                      .read_text())["default_conditions"]["vdd"]
# (field, value at a limit of FilterDesign.validate, the nearest value past it, the range as
# the error quotes it): both sides of each numeric field. Floats: the next float past the
# limit (math.nextafter). The bias range is the hand analysis's, 10 .. 400 uA; C from the
# kit's smallest MIM plate to the area budget, 100 pF; the supply the spec table's range.
FILTER_LIMITS = [
    ("c_pf", _CMIN, math.nextafter(_CMIN, _DOWN), f"{_CMIN:.4f} .. 100.0 pF"),
    ("c_pf", 100.0, math.nextafter(100.0, _UP), f"{_CMIN:.4f} .. 100.0 pF"),
    ("ib_ua", 10.0, math.nextafter(10.0, _DOWN), "10.0 .. 400.0 uA"),
    ("ib_ua", 400.0, math.nextafter(400.0, _UP), "10.0 .. 400.0 uA"),
    ("vdd", _VDD["minimum"], math.nextafter(_VDD["minimum"], _DOWN),
     f"{_VDD['minimum']} .. {_VDD['maximum']} V"),
    ("vdd", _VDD["maximum"], math.nextafter(_VDD["maximum"], _UP),
     f"{_VDD['minimum']} .. {_VDD['maximum']} V"),
    ("r1_kohm", 1.0, math.nextafter(1.0, _DOWN), "1 .. 50 kohm"),
    ("r1_kohm", 50.0, math.nextafter(50.0, _UP), "1 .. 50 kohm"),
    ("r2_kohm", 1.0, math.nextafter(1.0, _DOWN), "1 .. 50 kohm"),
    ("r2_kohm", 50.0, math.nextafter(50.0, _UP), "1 .. 50 kohm"),
]


@pytest.mark.parametrize("field, at, past, quoted", FILTER_LIMITS,
                         ids=[f"{f}-{a:g}" for f, a, _, _ in FILTER_LIMITS])
def test_field_at_its_limit_passes_and_just_past_is_refused(field, at, past, quoted):
    """Each limit of each numeric field itself is accepted; the nearest value past it is
    refused, the error naming the field, the value and the range the cases hold."""
    assert getattr(FilterDesign(**{field: at}), field) == at
    with pytest.raises(DesignError, match=rf"^{field} = {re.escape(repr(past))} is invalid"
                                          rf": allowed {re.escape(quoted)}"):
        FilterDesign(**{field: past})


# Device groups and mirrors: (where, value at the limit, the nearest value past it, quoted)
DEV_LIMITS = [
    ({"sizes": {"ota_in": {"w": 60, "l": kit.L_MIN, "nf": 8}}},
     {"sizes": {"ota_in": {"w": 60, "l": math.nextafter(kit.L_MIN, _DOWN), "nf": 8}}},
     f"sizes.ota_in.l = .* >= {kit.L_MIN} um"),
    ({"sizes": {"ota_in": {"w": 60, "l": 20.0, "nf": 8}}},
     {"sizes": {"ota_in": {"w": 60, "l": math.nextafter(20.0, _UP), "nf": 8}}},
     "sizes.ota_in.l = .* <= 20 um"),
    ({"sizes": {"z_n": {"w": 4 * kit.W_MIN, "l": 1.0, "nf": 4}}},
     {"sizes": {"z_n": {"w": math.nextafter(4 * kit.W_MIN, _DOWN), "l": 1.0, "nf": 4}}},
     rf"sizes.z_n.w = .* >= {kit.W_MIN} um per finger"),
    ({"sizes": {"z_n": {"w": 500.0, "l": 1.0, "nf": 4}}},
     {"sizes": {"z_n": {"w": math.nextafter(500.0, _UP), "l": 1.0, "nf": 4}}},
     "sizes.z_n.w = .* <= 500 um"),
    ({"sizes": {"z_n": {"w": 2.4, "l": 0.75, "nf": 1}}},
     {"sizes": {"z_n": {"w": 2.4, "l": 0.75, "nf": 0}}}, "sizes.z_n.nf = 0 .* >= 1"),
    ({"mirrors": {"x_to_z": 0.25}}, {"mirrors": {"x_to_z": 0.0}}, "mirrors.x_to_z = 0.0 .* 0.25 .. 8"),
    ({"mirrors": {"x_to_z": 8.0}}, {"mirrors": {"x_to_z": 8.25}}, "mirrors.x_to_z = 8.25 .* 0.25 .. 8"),
]


@pytest.mark.parametrize("at, past, quoted", DEV_LIMITS, ids=range(len(DEV_LIMITS)))
def test_device_and_mirror_limits_at_and_just_past(at, past, quoted):
    """A device group's L, W per finger, W and fingers, a mirror ratio (steps of 0.25): at each
    limit accepted, the nearest value past it refused naming the field."""
    design.from_dict(at)
    with pytest.raises(DesignError, match=quoted):
        design.from_dict(past)


def test_gate_length_below_kit_minimum():
    with pytest.raises(DesignError, match=r"sizes.ota_in.l = 0.3 .* >= 0.5 um"):
        design.from_dict({"sizes": {"ota_in": {"w": 10, "l": 0.3}}})


def test_finger_width_below_minimum():
    with pytest.raises(DesignError, match=r"sizes.z_n.w"):
        design.from_dict({"sizes": {"z_n": {"w": 1.0, "l": 1.0, "nf": 4}}})


def test_unknown_field_rejected():
    with pytest.raises(DesignError, match="unknown field.*c_nf"):
        design.from_dict({"c_nf": 3})


def test_mirror_ratio_grid():
    with pytest.raises(DesignError, match="mirrors.x_to_z"):
        design.from_dict({"mirrors": {"x_to_z": 1.1}})


def test_invalid_config_writes_nothing(tmp_path, capsys):
    cfg = tmp_path / "bad.yaml"
    cfg.write_text(yaml.safe_dump({"filter": {"c_pf": -3}}))
    out = tmp_path / "out"
    assert cli.main(["generate", str(cfg), "--out", str(out)]) == 2
    assert "c_pf = -3" in capsys.readouterr().err
    assert not out.exists() and list(tmp_path.iterdir()) == [cfg]


def test_generate_writes_views(tmp_path):
    out = tmp_path / "d"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    assert (out / "eff1.spice").is_file() and (out / "benches" / "ac.cir").is_file()
    assert (out / "pll" / "eff1_pll.spice").is_file() and (out / "eff1.gds").is_file()
    assert design.load(out / "design.yaml") == FilterDesign()


def _element_lines(text):
    """Element lines inside .subckt blocks."""
    inside, out = False, []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and low and low[0] not in "*.+":
            out.append(line)
    return out


def test_netlist_uses_kit_devices_only():
    lines = _element_lines(flt.netlist(FilterDesign()))
    kit_models = {kit.NFET, kit.PFET, kit.MIM}
    for line in lines:
        assert line[0] in "Xx", f"non-subcircuit element in block: {line}"
        model = [t for t in line.split() if "=" not in t][-1]
        assert model in kit_models or model.startswith("eff1"), line


def test_mim_plates_draw_requested_c():
    for c in (0.5, 10.0, 47.0):
        d = FilterDesign(c_pf=c)
        w, l, m = d.mim_plates()
        assert kit.mim_cap_f(w, l, m) == pytest.approx(c * 1e-12, rel=0.005)
        assert kit.MIM_MIN_SIDE <= w <= kit.MIM_MAX_SIDE


def test_multiplier_expands_to_instances():
    lines = kit.fet("MA", "d", "g", "s", "b", "n", 10, 1, 2, 3).splitlines()
    assert [l.split()[0] for l in lines] == ["XMA_0", "XMA_1", "XMA_2"]
    assert all("w=10 l=1 nf=2" in l for l in lines)


def test_mirror_ratio_sets_copy_count():
    d = FilterDesign(mirrors=design.Mirrors(ota_tail=2.0))
    tail = [l for l in exccta.subckt(d).splitlines() if l.startswith("XMBT")]
    assert len(tail) == 2 * exccta.UNITS


def test_sizes_reach_netlist():
    d = design.from_dict({"sizes": {"ota_in": {"w": 30, "l": 2, "nf": 4}}})
    pair = [l for l in exccta.subckt(d).splitlines() if re.match(r"XMI[12] ", l)]
    assert len(pair) == 2 and all("w=30 l=2 nf=4" in l for l in pair)


@pytest.mark.parametrize("mode, r1, r2", [("CM", 0, 0), ("TAM", 1, 0), ("TIM", 0, 3), ("VM", 1, 3)])
def test_modes_place_active_resistors(mode, r1, r2):
    """Same topology in every mode; R1 at XP for voltage input, one R2 per output."""
    text = flt.subckt(FilterDesign(mode=mode))
    body = text.split(".ends")[-2]
    assert body.count("XR1N ") == r1 and body.count("XR2") == 2 * r2
    assert ("VC1N" in flt.pins(FilterDesign(mode=mode))) == bool(r1)


def test_unreachable_resistance_is_refused():
    from filtertune import active_r
    with pytest.raises(DesignError, match=r"r1_kohm = 1 kohm is invalid: allowed >= .* kohm"):
        active_r.control(1e3, FilterDesign().sizes.r_act, kit.corner("fs_125_3v0_ch_rn"), "r1_kohm")


@pytest.mark.parametrize("mode", ["TAM", "TIM", "VM"])
def test_modes_with_isolated_nmos_get_a_layout(tmp_path, mode):
    """The resistors' NMOS (body on VCM) is drawn in an isolated p-well over deep n-well:
    generate writes the GDS and the LEF (sign-off of the layout: tests/test_modes_layout.py).
    It exits 1: the tuning PLL takes CM sections only, so its view is not written (an item of
    the unmet list)."""
    require_tools("magic")                     # the LEF
    cfg = tmp_path / "m.yaml"
    name = f"{mode.lower()}1"
    cfg.write_text(yaml.safe_dump({"filter": {"name": name, "mode": mode}}))
    out = tmp_path / "m"
    assert cli.main(["generate", str(cfg), "--out", str(out)]) == 1
    assert generate.missing_views(out) == [
        f"no PLL view for {name}: section.mode = '{mode}' is invalid: allowed CM "
        "(current-mode AP section)"]
    assert not (out / "NO_LAYOUT.txt").exists()
    assert (out / f"{name}.gds").stat().st_size > 0
    # every pin's DIRECTION and USE, the controls' too (each gate design's: tests/test_lef.py)
    assert lef_problems((out / f"{name}.lef").read_text(), FilterDesign(name=name, mode=mode)) == []


def test_isolated_cells_only_for_nmos_bodies_off_vss():
    """One isolated p-well (one dnwell) per NMOS whose body is not VSS; the CM design has none."""
    import klayout.db as kdb
    from filtertune.layout import block
    from filtertune.layout.route import L
    for mode, n_iso in (("CM", 0), ("TAM", 1), ("TIM", 3), ("VM", 4)):
        b = block.build(FilterDesign(mode=mode), k_pairs=2)
        dnw = kdb.Region(b.top.begin_shapes_rec(b.layout.layer(*L["dnwell"]))).merged()
        assert dnw.count() == n_iso, mode


def test_undrawable_bodies_raise_unsupported(tmp_path, monkeypatch, capsys):
    """What the layout generator still cannot draw is refused with a clear error, never drawn
    with a ring that shorts the body to a rail: a FET whose body is neither its row supply nor
    its source, a matched pair with its body off its rail. generate says so in NO_LAYOUT.txt
    and on stderr, and exits 1: a folder without its GDS is not a generated design."""
    import klayout.db as kdb
    from filtertune.layout import block
    ly = kdb.Layout()
    ly.dbu = 0.001
    f = block.Fet("XM1", "n", "D", "G", "S", "VB", 2.0, 0.5, 1, 1)
    with pytest.raises(block.Unsupported, match=r"XM1: body VB is neither the row supply VSS "
                                                r"nor the source S"):
        block._draw_fet(ly, f, "c1", "VSS")
    a = block.Fet("XMA", "n", "DA", "G", "S", "VCM", 15.0, 1.0, 4, 1)
    b = block.Fet("XMB", "n", "DB", "G", "S", "VCM", 15.0, 1.0, 4, 1)
    pf = block.PairFet("XM", "n", "", "", "S", "VCM", 15.0, 1.0, 4, 1, a=a, b_dev=b)
    with pytest.raises(block.Unsupported, match=r"matched pair with its body on VCM"):
        block._draw_pair(ly, pf, "c2")

    def refuse(d, out, *a, **k):
        raise block.Unsupported("XM1: body VB is neither the row supply VSS nor the source S")
    monkeypatch.setattr(block, "write_gds", refuse)
    cfg = tmp_path / "cm.yaml"
    cfg.write_text(yaml.safe_dump({"filter": {"name": "cm1"}}))
    out = tmp_path / "cm"
    assert cli.main(["generate", str(cfg), "--out", str(out)]) == 1
    assert not (out / "cm1.gds").exists()
    assert "neither the row supply" in (out / "NO_LAYOUT.txt").read_text()
    assert "error: no GDS/LEF for cm1" in capsys.readouterr().err


def test_pair_fingers_must_form_abba_groups():
    with pytest.raises(DesignError, match=r"sizes.ota_in.nf = 6 .* multiple of 4"):
        design.from_dict({"sizes": {"ota_in": {"w": 60, "l": 1.0, "nf": 6}}})
