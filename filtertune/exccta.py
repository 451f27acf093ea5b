"""EXCCTA at transistor level: class-AB translinear X stage with XP/XN, Z current copies, OTA.

Pin names (SPICE-safe, paper names in brackets):
  Y, XP, XN          X terminals follow V(Y) (Eq. 1)
  ZPP [ZP+]          sinks I_XP (Eq. 2)             - drives the integrating capacitor
  ZPM, ZPMA [ZP-]    source I_XP (two copies: HP output, AP sum)
  ZNP [ZN+]          sinks I_XN (Eq. 3)             - AP sum
  ZNM [ZN-]          sources I_XN                   - LP output
  OP, OM [O+, O-]    OTA outputs, deliver +-gm*(V(ZPP)-V(VREF)) (Eq. 4)
  VREF               OTA reference input (signal ground)
  IB                 bias reference current, sunk into the block
Current sign convention as the paper: a current entering XP leaves the load of ZPP.
Every device is a kit g5v0d10v5 FET; no ideal element.
"""
from __future__ import annotations

from .design import Dev, FilterDesign
from .kit import fet

PINS = "Y XP XN ZPP ZPM ZPMA ZNP ZNM OP OM VREF IB VDD VSS"
UNITS = 4   # a mirror reference is UNITS unit devices; ratios step by 1/UNITS


def _dev(name, d, g, s, b, kind, dev: Dev, units: float = UNITS) -> str:
    m = int(round(units))
    return fet(name, d, g, s, b, kind, dev.w, dev.l, dev.nf, m)


def _bias(d: FilterDesign) -> list[str]:
    s, m = d.sizes, d.mirrors
    n, p = s.bias_n, s.bias_p
    return [
        "* bias: IB into an NMOS reference; NMOS copies sink, a PMOS reference sources",
        _dev("MB0", "IB", "IB", "VSS", "VSS", "n", n),
        _dev("MBT", "TAIL", "IB", "VSS", "VSS", "n", n, UNITS * m.ota_tail),
        _dev("MBN", "B", "IB", "VSS", "VSS", "n", n, UNITS * m.x_bias),
        _dev("MBR", "PREF", "IB", "VSS", "VSS", "n", n, UNITS * m.x_bias),
        _dev("MBP0", "PREF", "PREF", "VDD", "VDD", "p", p),
        _dev("MBP", "A", "PREF", "VDD", "VDD", "p", p),
    ]


def _x_input(d: FilterDesign) -> list[str]:
    s = d.sizes
    return [
        "* X stage input: complementary followers of Y set the class-AB gate voltages",
        _dev("MFN", "VDD", "Y", "B", "VSS", "n", s.x_fol_n, 1),
        _dev("MFP", "VSS", "Y", "A", "A", "p", s.x_fol_p, 1),
    ]


def _x_output(d: FilterDesign, x: str, direct: list[str], crossed: list[str]) -> list[str]:
    """One X terminal: class-AB pair, its two mirror references, and the Z copies.

    direct Z copies sink I_X (PMOS copy of the top current, NMOS copy of the bottom one);
    crossed Z copies source I_X through the reflected references.
    """
    s, k = d.sizes, UNITS * d.mirrors.x_to_z
    t, b, tr, br = f"T{x}", f"BT{x}", f"TR{x}", f"BR{x}"
    out = [f"* {x}: class-AB output (translinear loop with MFN/MFP) and mirrors",
           _dev(f"MO{x}N", t, "A", x, "VSS", "n", s.x_out_n, 1),
           _dev(f"MO{x}P", b, "B", x, x, "p", s.x_out_p, 1),
           _dev(f"MD{x}P", t, t, "VDD", "VDD", "p", s.z_p),
           _dev(f"MD{x}N", b, b, "VSS", "VSS", "n", s.z_n),
           _dev(f"MR{x}P", tr, t, "VDD", "VDD", "p", s.z_p),
           _dev(f"MR{x}PD", tr, tr, "VSS", "VSS", "n", s.z_n),
           _dev(f"MR{x}N", br, b, "VSS", "VSS", "n", s.z_n),
           _dev(f"MR{x}ND", br, br, "VDD", "VDD", "p", s.z_p)]
    for z in direct:
        out += [_dev(f"M{z}P", z, t, "VDD", "VDD", "p", s.z_p, k),
                _dev(f"M{z}N", z, b, "VSS", "VSS", "n", s.z_n, k)]
    for z in crossed:
        out += [_dev(f"M{z}P", z, br, "VDD", "VDD", "p", s.z_p, k),
                _dev(f"M{z}N", z, tr, "VSS", "VSS", "n", s.z_n, k)]
    return out


def _ota(d: FilterDesign) -> list[str]:
    """NMOS pair with PMOS diode loads; each output is a PMOS copy of one side and an NMOS
    copy of the other, so OP delivers +gm*(V(ZPP)-V(VREF)) and OM the opposite."""
    s, k = d.sizes, UNITS * d.mirrors.ota_out
    return [
        "* OTA: gm = gm of one input device at half the tail current (x ota_out)",
        _dev("MI1", "D1", "ZPP", "TAIL", "VSS", "n", s.ota_in, 1),
        _dev("MI2", "D2", "VREF", "TAIL", "VSS", "n", s.ota_in, 1),
        _dev("ML1", "D1", "D1", "VDD", "VDD", "p", s.ota_p),
        _dev("ML2", "D2", "D2", "VDD", "VDD", "p", s.ota_p),
        _dev("MC1", "N1", "D1", "VDD", "VDD", "p", s.ota_p),
        _dev("MC1D", "N1", "N1", "VSS", "VSS", "n", s.ota_n),
        _dev("MC2", "N2", "D2", "VDD", "VDD", "p", s.ota_p),
        _dev("MC2D", "N2", "N2", "VSS", "VSS", "n", s.ota_n),
        _dev("MOPP", "OP", "D1", "VDD", "VDD", "p", s.ota_p, k),
        _dev("MOPN", "OP", "N2", "VSS", "VSS", "n", s.ota_n, k),
        _dev("MOMP", "OM", "D2", "VDD", "VDD", "p", s.ota_p, k),
        _dev("MOMN", "OM", "N1", "VSS", "VSS", "n", s.ota_n, k),
    ]


def subckt(d: FilterDesign) -> str:
    name = f"{d.name}_exccta"
    body = (_bias(d) + _x_input(d)
            + _x_output(d, "XP", ["ZPP"], ["ZPM", "ZPMA"])
            + _x_output(d, "XN", ["ZNP"], ["ZNM"])
            + _ota(d))
    return f".subckt {name} {PINS}\n" + "\n".join(body) + f"\n.ends {name}\n"


def gm_expr(d: FilterDesign, inst: str) -> str:
    """ngspice expression of the OTA transconductance from the operating point of
    the input pair inside instance `inst` (mean of the pair x output mirror ratio)."""
    g = [f"@m.{inst}.xmi{i}.msky130_fd_pr__nfet_g5v0d10v5[gm]" for i in (1, 2)]
    return f"(({g[0]}+{g[1]})/2*{d.mirrors.ota_out})"
