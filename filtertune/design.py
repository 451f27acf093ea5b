"""Typed design of one filter section: the single source every view is generated from.

Units: capacitance in pF, currents in uA, lengths in um, voltages in V.
Every field is validated on construction; a bad field raises DesignError naming the field,
the value and the allowed range, before anything is written.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import yaml

from . import kit, spec, yamlfile

MODES = ("CM", "VM", "TAM", "TIM")


class DesignError(ValueError):
    """A design field is outside what the generator and the hand analysis support."""


def _check(cond: bool, name: str, value, allowed: str) -> None:
    if not cond:
        raise DesignError(f"{name} = {value!r} is invalid: allowed {allowed}")


@dataclass(frozen=True)
class Dev:
    """One matched device group: total width per device (um), length (um), fingers."""
    w: float
    l: float
    nf: int = 1

    def validate(self, name: str) -> None:
        for f in ("w", "l"):
            v = getattr(self, f)
            _check(isinstance(v, (int, float)) and not isinstance(v, bool), f"{name}.{f}", v,
                   "a number (um)")
        _check(isinstance(self.nf, int) and self.nf >= 1, f"{name}.nf", self.nf, "an integer >= 1")
        _check(self.l >= kit.L_MIN, f"{name}.l", self.l, f">= {kit.L_MIN} um (HV gate minimum)")
        _check(self.l <= 20, f"{name}.l", self.l, "<= 20 um")
        _check(self.w / self.nf >= kit.W_MIN, f"{name}.w", self.w,
               f">= {kit.W_MIN} um per finger (nf={self.nf})")
        _check(self.w <= 500, f"{name}.w", self.w, "<= 500 um")


@dataclass(frozen=True)
class Sizes:
    """Device groups of the EXCCTA. Defaults: docs/hand_analysis.md, section Sizing."""
    x_in_n: Dev = Dev(40, 0.5, 4)     # Y input diode, NMOS (node A = Y + Vgs)
    x_in_p: Dev = Dev(40, 0.5, 4)     # Y input diode, PMOS, body = Y (node B = Y - Vsg)
    x_out_n: Dev = Dev(60, 0.5, 6)    # XP/XN class-AB output, NMOS: x_in_n scaled (Iq/I0)
    x_out_p: Dev = Dev(60, 0.5, 6)    # XP/XN class-AB output, PMOS, body = X: x_in_p scaled
    x_src_p: Dev = Dev(40, 1.0, 2)    # I0 source into A and its PREF diode, PMOS unit (low Vdsat:
                                      # A sits a body-affected Vgs above Y)
    z_n: Dev = Dev(2.4, 0.75, 1)      # X-to-Z current mirrors, NMOS unit (4 units = diode)
    z_p: Dev = Dev(4, 0.5, 1)         # X-to-Z current mirrors, PMOS unit
    z_nc: Dev = Dev(2, 0.5, 1)        # their cascodes, NMOS unit
    z_pc: Dev = Dev(5, 0.5, 1)        # their cascodes, PMOS unit
    ota_in: Dev = Dev(60, 1.0, 8)     # OTA input pair, NMOS (nf a multiple of 4: ABBA)
    ota_p: Dev = Dev(4.5, 0.75, 1)    # OTA loads and output copies, PMOS unit
    ota_pc: Dev = Dev(4, 0.5, 1)      # their cascodes, PMOS unit
    ota_nc: Dev = Dev(10, 0.5, 1)     # cascode of the OTA output sinks (bias_n units), NMOS unit
    cas_bias_p: Dev = Dev(10, 4.0, 1)    # VCP diode: long, for the PMOS threshold's rise with L
                                         # (+0.1 V over the old 2.5/1 at any bias)
    cas_bias_n: Dev = Dev(0.42, 1.2, 1)  # VCN diode: narrow, 3x the old density (low-bias margin)
    bias_n: Dev = Dev(20, 2.0, 2)     # bias mirrors, NMOS unit (4 units = reference diode); 20/2:
                                      # the OTA tail's Vds 0.41 V > Vdsat 0.33 V at 231 uA,
                                      # fs/125 C/3.0 V (in triode at 400 uA)
    bias_p: Dev = Dev(20, 2.0, 1)     # bias mirrors, PMOS unit (master-slave splitter, PLL)
    r_act: Dev = Dev(1.3, 1.0, 1)     # R1/R2 active resistor, NMOS unit (PMOS 3.5x; TAM/TIM/VM)

    def validate(self) -> None:
        for f in fields(self):
            getattr(self, f.name).validate(f"sizes.{f.name}")
        _check(self.ota_in.nf % 4 == 0, "sizes.ota_in.nf", self.ota_in.nf,
               "a multiple of 4 (the pair is drawn as ABBA groups of two fingers)")


@dataclass(frozen=True)
class Mirrors:
    """Current ratios. x_bias: X-stage input diode current I0 / IB; ota_tail: OTA tail / IB;
    x_to_z: Z copy / X current; ota_out: OTA output copy / input-pair current;
    cas_bias: current of each cascode-gate diode / IB."""
    x_bias: float = 0.75
    ota_tail: float = 1.0
    x_to_z: float = 1.0
    ota_out: float = 1.0
    cas_bias: float = 0.25

    def validate(self) -> None:
        for f in fields(self):
            v = getattr(self, f.name)
            _check(isinstance(v, (int, float)) and 0.25 <= v <= 8 and (v * 4).is_integer(),
                   f"mirrors.{f.name}", v,
                   "0.25 .. 8 in steps of 0.25 (unit devices of the mirror)")


# Bias range the hand analysis supports (uA of IB): below it the X stage is too slow
# against f0, above it the followers leave saturation at 3.0 V.
IB_MIN_UA = 10.0
IB_MAX_UA = 400.0
C_MAX_PF = 100.0


@dataclass(frozen=True)
class FilterDesign:
    name: str = "eff1"
    mode: str = "CM"
    c_pf: float = 10.0
    ib_ua: float = 100.0
    vdd: float = 3.3
    r1_kohm: float = 10.0       # TAM/VM input resistor (active MOS resistor), >> rx of XP
    r2_kohm: float = 10.0       # TIM/VM output resistor
    mirrors: Mirrors = field(default_factory=Mirrors)
    sizes: Sizes = field(default_factory=Sizes)

    def __post_init__(self) -> None:
        self.validate()

    def validate(self) -> None:
        _check(isinstance(self.name, str) and self.name.isidentifier(), "name", self.name,
               "a SPICE-safe identifier (letters, digits, _)")
        for f in ("c_pf", "ib_ua", "vdd", "r1_kohm", "r2_kohm"):
            v = getattr(self, f)
            _check(isinstance(v, (int, float)) and not isinstance(v, bool), f, v, "a number")
        _check(self.mode in MODES, "mode", self.mode, " | ".join(MODES))
        cmin = kit.mim_cap_f(kit.MIM_MIN_SIDE, kit.MIM_MIN_SIDE) * 1e12
        _check(isinstance(self.c_pf, (int, float)) and cmin <= self.c_pf <= C_MAX_PF, "c_pf",
               self.c_pf, f"{cmin:.4f} .. {C_MAX_PF} pF (smallest MIM plate .. area budget)")
        _check(IB_MIN_UA <= self.ib_ua <= IB_MAX_UA, "ib_ua", self.ib_ua,
               f"{IB_MIN_UA} .. {IB_MAX_UA} uA (hand-analysis bias range)")
        v = spec.load()["default_conditions"]["vdd"]
        _check(v["minimum"] <= self.vdd <= v["maximum"], "vdd", self.vdd,
               f"{v['minimum']} .. {v['maximum']} V (the spec table's supply range)")
        for r in ("r1_kohm", "r2_kohm"):
            _check(1 <= getattr(self, r) <= 50, r, getattr(self, r),
                   "1 .. 50 kohm (>> rx of XP; reachable by the active resistor)")
        self.mirrors.validate()
        self.sizes.validate()

    # -- derived values --------------------------------------------------------------
    @property
    def c_f(self) -> float:
        return self.c_pf * 1e-12

    def mim_plates(self) -> tuple[float, float, int]:
        """Square unit plates (side um, side um, count) that draw C within 0.5 %."""
        unit = kit.mim_cap_f(kit.MIM_MAX_SIDE, kit.MIM_MAX_SIDE)
        m = max(1, math.ceil(self.c_f / unit))
        a = self.c_f / m / (kit.MIM_DENSITY_FF_UM2 * 1e-15)
        side = round(math.sqrt(a) - kit.MIM_DW_UM, 2)
        return side, side, m

    def with_(self, **changes) -> "FilterDesign":
        return replace(self, **changes)

    def to_dict(self) -> dict:
        return asdict(self)


# -- hand analysis of f0 (docs/hand_analysis.md, Sizing) ------------------------------
# nfet_g5v0d10v5, L = 1 um, tt: gm/Id (1/V) against Id/(W/L) (uA/sq), docs/device_data.md
GM_ID = [(0.01, 18.0), (0.03, 18.5), (0.1, 18.7), (0.3, 17.3), (1, 13.1), (3, 8.3),
         (10, 4.4), (30, 2.2)]


def gm_hand(d: FilterDesign) -> float:
    """OTA gm (S) at the design's bias from the gm/Id table (log interpolation)."""
    i_side = d.ib_ua * d.mirrors.ota_tail / 2
    dens = i_side / (d.sizes.ota_in.w / d.sizes.ota_in.l)
    x = math.log(min(max(dens, GM_ID[0][0]), GM_ID[-1][0]))
    for (d0, g0), (d1, g1) in zip(GM_ID, GM_ID[1:]):
        if math.log(d0) <= x <= math.log(d1):
            g = g0 + (g1 - g0) * (x - math.log(d0)) / (math.log(d1) - math.log(d0))
            return i_side * 1e-6 * g * d.mirrors.ota_out
    raise AssertionError("unreachable")


def limit_scales(d: FilterDesign) -> dict[str, float]:
    """Scales of the spec rows marked `scales_with` for this instance (1 for the default).
    f0: the tuning range is measured at fixed IB ends, so it goes as 1/C alone; scaling by the
        hand f0 would excuse a mis-sized OTA (the fault case tests/cases/fault_ota_half.yaml).
    ib: supply current and signal-current headroom follow the bias, since every mirror of the
        section is ratioed to IB."""
    base = FilterDesign()
    return {"f0": base.c_pf / d.c_pf, "ib": d.ib_ua / base.ib_ua}


def f0_hand(d: FilterDesign) -> float:
    """f0 = gm/(2 pi C), paper Eq. 11, with gm_hand."""
    return gm_hand(d) / (2 * math.pi * d.c_f)


def _build(cls, data: dict, where: str):
    if not isinstance(data, dict):
        raise DesignError(f"{where} must be a mapping, got {data!r}")
    known = {f.name: f for f in fields(cls)}
    extra = set(data) - set(known)
    if extra:
        raise DesignError(f"{where}: unknown field(s) {', '.join(sorted(extra))}; "
                          f"allowed: {', '.join(known)}")
    return data


def from_dict(data: dict) -> FilterDesign:
    data = dict(_build(FilterDesign, data, "design"))
    if "mirrors" in data:
        data["mirrors"] = Mirrors(**_build(Mirrors, data["mirrors"], "mirrors"))
    if "sizes" in data:
        sz = _build(Sizes, data["sizes"], "sizes")
        base = Sizes()
        data["sizes"] = replace(base, **{k: Dev(**_build(Dev, v, f"sizes.{k}")) for k, v in sz.items()})
    try:
        return FilterDesign(**data)
    except TypeError as e:
        raise DesignError(str(e)) from None


def _read(path: str | Path) -> dict:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise
    except UnicodeDecodeError as e:
        raise DesignError(f"{path}: not valid YAML (not UTF-8 text): {e}") from None
    except OSError as e:                                # a folder, no permission
        raise DesignError(f"{path}: cannot be read as a design file: {e.strerror}") from None
    try:
        data = yamlfile.loads(text)
    except yamlfile.DuplicateKey as e:        # the value is ambiguous: refused (issue 55)
        raise DesignError(f"{path}: {e}") from None
    except yaml.YAMLError as e:
        raise DesignError(f"{path}: not valid YAML: {e}") from None
    # No `or {}` here: a file cut to nothing or saved empty (0 bytes, comments, `---`, `null`)
    # would build the default section without a word (issue 49)
    if data is None:
        raise DesignError(f"{path}: no `filter:` section: the file holds no YAML node "
                          "(empty, or comments only)")
    if not isinstance(data, dict):
        raise DesignError(f"{path}: expected a mapping with a `filter:` section")
    return data


def load(path: str | Path) -> FilterDesign:
    """The design of a file's `filter:` section (or of the whole file, its fields at the top).
    Every command that reads a design file (generate, sweep, check, signoff, datasheet) reads
    it here. The default section is built only when asked for, by `filter: {}`: a file or a
    section that names nothing (empty, comments only, `filter:` without a value, `{}`) is
    refused. A file with a `filter:` section and anything beside it is refused: the slave of
    the tuning loop is a replica of the section, never a design of its own (a `slave:`
    section was read until issue 24)."""
    data = _read(path)
    if "filter" not in data:
        if not data:
            raise DesignError(f"{path}: no `filter:` section and no design field")
        return from_dict(data)
    if set(data) != {"filter"}:
        extra = ", ".join(sorted(map(str, set(data) - {"filter"})))
        raise DesignError(f"{path}: unknown section(s) beside `filter:`: {extra}")
    section = data["filter"]
    if section is None:
        raise DesignError(f"{path}: the `filter:` section is empty (`filter: {{}}` asks for "
                          "the default section)")
    if not isinstance(section, dict):
        raise DesignError(f"{path}: the `filter:` section must be a mapping of design fields, "
                          f"got {section!r}")
    return from_dict(section)
