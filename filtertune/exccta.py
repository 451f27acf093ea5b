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

Every current mirror of the signal path is a wide-swing cascode mirror: a main device and a
cascode whose gate sits at VCP (PMOS) or VCN (NMOS). The reference is diode-connected over
both (gate of the main device at the cascode's drain), so reference and copies run their main
devices at the same Vds: the copy gain no longer depends on where the output sits (the Z and
O outputs swing in the TAM, TIM and VM modes) and the output resistance is gm ro^2.
docs/hand_analysis.md, section Sizing.
"""
from __future__ import annotations

from .design import Dev, FilterDesign
from .kit import fet

PINS = "Y XP XN ZPP ZPM ZPMA ZNP ZNM OP OM VREF IB VDD VSS"
UNITS = 4   # a mirror reference is UNITS unit devices; ratios step by 1/UNITS
RAIL = {"n": "VSS", "p": "VDD"}
VCAS = {"n": "VCN", "p": "VCP"}


def _dev(name, d, g, s, b, kind, dev: Dev, units: float = UNITS) -> str:
    m = int(round(units))
    return fet(name, d, g, s, b, kind, dev.w, dev.l, dev.nf, m)


# The common-centroid pairs of the layout: (device A, device B, its two end dummies).
MATCHED = (("XMI1", "XMI2", ("XMID1", "XMID2")),)


def dummy(dev: Dev) -> Dev:
    """An end dummy of a pair drawn from `dev`: one finger of the same width and length."""
    return Dev(dev.w / dev.nf, dev.l, 1)


def _mirror(name: str, out: str, ref: str, kind: str, main: Dev, cas: Dev,
            units: float = UNITS) -> list[str]:
    """One branch of a wide-swing cascode mirror whose reference node (gate of every main
    device) is `ref`: main device from the rail to <name>S, cascode from there to `out`.
    out == ref makes the branch the reference itself."""
    rail, mid = RAIL[kind], f"{name}S"
    return [_dev(name, mid, ref, rail, rail, kind, main, units),
            _dev(f"{name}C", out, VCAS[kind], mid, rail, kind, cas, units)]


def _bias(d: FilterDesign) -> list[str]:
    s, m = d.sizes, d.mirrors
    n = s.bias_n
    return [
        "* bias: IB into an NMOS reference; NMOS copies sink, a PMOS reference sources",
        _dev("MB0", "IB", "IB", "VSS", "VSS", "n", n),
        _dev("MBT", "TAIL", "IB", "VSS", "VSS", "n", n, UNITS * m.ota_tail),
        _dev("MBN", "B", "IB", "VSS", "VSS", "n", n, UNITS * m.x_bias),
        _dev("MBR", "PREF", "IB", "VSS", "VSS", "n", n),
        _dev("MBP0", "PREF", "PREF", "VDD", "VDD", "p", s.x_src_p),
        _dev("MBP", "A", "PREF", "VDD", "VDD", "p", s.x_src_p, UNITS * m.x_bias),
        "* cascode gates: a diode at a quarter of IB, denser than the cascodes (VCN) or longer",
        "* (VCP: higher |Vth|): the main devices keep 0.18 .. 0.24 V of Vds at IB = 10 uA",
        _dev("MBCN", "VCP", "IB", "VSS", "VSS", "n", n, UNITS * m.cas_bias),
        _dev("MCP", "VCP", "VCP", "VDD", "VDD", "p", s.cas_bias_p, 1),
        _dev("MBCP", "VCN", "PREF", "VDD", "VDD", "p", s.x_src_p, UNITS * m.cas_bias),
        _dev("MCN", "VCN", "VCN", "VSS", "VSS", "n", s.cas_bias_n, 1),
    ]


def _x_input(d: FilterDesign) -> list[str]:
    """Y sits between two diodes carried by the same current I0 = x_bias IB: an NMOS diode up to
    A (fed from MBP) and a PMOS diode down to B (into MBN). A and B drive the class-AB pair of
    each X terminal, so the translinear loop pairs like with like: V(X) - V(Y) = Vgs(MYN) -
    Vgs(MOxN) = Vsg(MOxP) - Vsg(MYP), zero by construction when the output pair is the
    input pair scaled (Iq = I0 x scale), over every corner. The diodes' sources sit at Y and
    the output sources at X, at the same potential, so their body effect cancels too and
    V(X)/V(Y) is 1 up to gds. Y draws only the difference of the two I0 sources."""
    s = d.sizes
    return [
        "* X stage input: NMOS diode Y->A and PMOS diode B->Y at I0 (MBP, MBN)",
        _dev("MYN", "A", "A", "Y", "VSS", "n", s.x_in_n, 1),
        _dev("MYP", "B", "B", "Y", "Y", "p", s.x_in_p, 1),
    ]


def _x_output(d: FilterDesign, x: str, direct: list[str], crossed: list[str]) -> list[str]:
    """One X terminal: class-AB pair, its two mirror references, their reflections, and the
    Z copies. Direct Z copies sink I_X (PMOS copy of the top current, NMOS copy of the bottom
    one); crossed Z copies source I_X through the reflected references."""
    s, k = d.sizes, UNITS * d.mirrors.x_to_z
    t, b, tr, br = f"T{x}", f"BT{x}", f"TR{x}", f"BR{x}"
    zp, zpc, zn, znc = s.z_p, s.z_pc, s.z_n, s.z_nc
    out = [f"* {x}: class-AB output (translinear loop with MYN/MYP) and cascode mirrors",
           _dev(f"MO{x}N", t, "A", x, "VSS", "n", s.x_out_n, 1),
           _dev(f"MO{x}P", b, "B", x, x, "p", s.x_out_p, 1),
           *_mirror(f"MD{x}P", t, t, "p", zp, zpc),
           *_mirror(f"MD{x}N", b, b, "n", zn, znc),
           *_mirror(f"MR{x}P", tr, t, "p", zp, zpc),
           *_mirror(f"MR{x}PD", tr, tr, "n", zn, znc),
           *_mirror(f"MR{x}N", br, b, "n", zn, znc),
           *_mirror(f"MR{x}ND", br, br, "p", zp, zpc)]
    for z in direct:
        out += [*_mirror(f"M{z}P", z, t, "p", zp, zpc, k), *_mirror(f"M{z}N", z, b, "n", zn, znc, k)]
    for z in crossed:
        out += [*_mirror(f"M{z}P", z, br, "p", zp, zpc, k), *_mirror(f"M{z}N", z, tr, "n", zn, znc, k)]
    return out


def _ota(d: FilterDesign) -> list[str]:
    """NMOS pair with PMOS diode loads. Each output is a PMOS copy of one side at twice the
    ratio, less a fixed NMOS sink of the same DC current: OP delivers +gm*(V(ZPP)-V(VREF)),
    OM the opposite (Eq. 4). One mirror between the pair and each output (no reflected
    half), so the OTA adds one pole per output and only ML1/MOPP set O+'s gain gamma'."""
    s, m = d.sizes, d.mirrors
    k = 2 * UNITS * m.ota_out
    p, pc, nc = s.ota_p, s.ota_pc, s.ota_nc
    sink = UNITS * m.ota_tail * m.ota_out     # bias_n units: the DC of the PMOS copy
    return [
        "* OTA: gm = gm of one input device at half the tail current (x ota_out); the pair is",
        "* drawn common-centroid (ABBA) on one shared source rail, with an end dummy each side",
        _dev("MI1", "D1", "ZPP", "TAIL", "VSS", "n", s.ota_in, 1),
        _dev("MI2", "D2", "VREF", "TAIL", "VSS", "n", s.ota_in, 1),
        *(_dev(f"MID{k}", "TAIL", "TAIL", "TAIL", "VSS", "n", dummy(s.ota_in), 1) for k in (1, 2)),
        *_mirror("ML1", "D1", "D1", "p", p, pc), *_mirror("ML2", "D2", "D2", "p", p, pc),
        *_mirror("MOPP", "OP", "D1", "p", p, pc, k), *_mirror("MOMP", "OM", "D2", "p", p, pc, k),
        *_mirror("MOPN", "OP", "IB", "n", s.bias_n, nc, sink),
        *_mirror("MOMN", "OM", "IB", "n", s.bias_n, nc, sink),
    ]


def subckt(d: FilterDesign) -> str:
    name = f"{d.name}_exccta"
    body = (_bias(d) + _x_input(d)
            + _x_output(d, "XP", ["ZPP"], ["ZPM", "ZPMA"])
            + _x_output(d, "XN", ["ZNP"], ["ZNM"])
            + _ota(d))
    return f".subckt {name} {PINS}\n" + "\n".join(body) + f"\n.ends {name}\n"


def gm_expr(d: FilterDesign, inst: str) -> str:
    """ngspice expression of the OTA transconductance from the operating point of the input
    pair inside the EXCCTA instance `inst`: with the tail an AC open, each side carries
    i = g1 g2/(g1 + g2) v, and each output is two of one side (times ota_out), so gm is the
    harmonic mean 2 g1 g2/(g1 + g2); the arithmetic mean overstates it where the pair is
    unbalanced (issue 15: the tracking at ss/125 C/400 uA moved by 0.8 % between the two)."""
    g1, g2 = (f"@m.{inst}.xmi{i}.msky130_fd_pr__nfet_g5v0d10v5[gm]" for i in (1, 2))
    return f"(2*{g1}*{g2}/({g1}+{g2})*{d.mirrors.ota_out})"
