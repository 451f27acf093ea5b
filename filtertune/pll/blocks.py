"""Transistor-level subcircuits of the tuning PLL (SKY130A, 3.3 V g5v0d10v5 devices).

Each function returns the text of one `.subckt`.  Inside the subcircuits there are only
kit devices: nfet/pfet_g5v0d10v5, cap_mim_m3_1 and the xhigh_po poly resistor.
Sizes and the reasons for them are in the docstrings; measured figures come from benches.py.
"""
from __future__ import annotations

import math

from ..kit import MIM_DENSITY_FF_UM2, MIM_DW_UM, MIM_MAX_SIDE, fet, mim, mim_cap_f

RES_XHIGH = "sky130_fd_pr__res_xhigh_po"   # 2 kohm/sq poly resistor (kit)
RES_XHIGH_SHEET = 2000.0                   # ohm/sq, parameters_res_nom.spice
RES_XHIGH_HEAD = 188.2 / (1.0 - 0.056 + 1.41)  # per head at w=1 (models_resistors.spice)

# Standard logic gate sizes (um): L at the HV minimum, PMOS 2.5x for mobility.
LG = 0.5
WN = 1.0
WP = 2.5


def _inv(name: str, a: str, y: str, wn: float = WN, wp: float = WP, l: float = LG) -> list[str]:
    return [fet(f"{name}n", y, a, "VSS", "VSS", "n", wn, l),
            fet(f"{name}p", y, a, "VDD", "VDD", "p", wp, l)]


def _nand(name: str, ins: list[str], y: str, wn: float = WN, wp: float = WP) -> list[str]:
    """Static CMOS NAND; the series NMOS stack is widened by the input count."""
    k = len(ins)
    lines = []
    node = "VSS"
    for i, a in enumerate(reversed(ins)):
        d = y if i == k - 1 else f"{name}_s{i}"
        lines.append(fet(f"{name}n{i}", d, a, node, "VSS", "n", wn * k, LG))
        node = d
    for i, a in enumerate(ins):
        lines.append(fet(f"{name}p{i}", y, a, "VDD", "VDD", "p", wp, LG))
    return lines


def _sub(name: str, pins: str, body: list[str]) -> str:
    return f".subckt {name} {pins}\n" + "\n".join(body) + f"\n.ends {name}\n"


# --------------------------------------------------------------------------------------
def pfd(name: str = "pll_pfd", n_delay: int = 2) -> str:
    """Tri-state PFD: two 7474-style edge-triggered DFFs (D tied high, 6 NANDs each, 5 with
    D=1) with asynchronous clear, plus reset = NAND(UP, DN) through `n_delay` inverters
    (even).  The delay keeps both outputs on for a few hundred ps after the later edge so
    that a zero or tiny phase error still gives full-height pulses (no dead zone).
    Outputs are buffered; UPB/DNB come from one more inverter each.
    Pins: REF FB UP UPB DN DNB VDD VSS."""
    if n_delay % 2:
        raise ValueError("n_delay must be even (reset polarity)")
    b: list[str] = []
    for tag, clk, q in (("u", "REF", "qu"), ("d", "FB", "qd")):
        # 7474 positive-edge DFF, D = 1:  s1=NAND(s4,s2)  s2=NAND(s1,CLK,CLRB)
        # s3=NAND(s2,CLK,s4)  s4=NAND(s3,CLRB)  Q=NAND(s2,QB)  QB=NAND(Q,s3,CLRB)
        s = [f"{tag}s{i}" for i in range(1, 5)]
        b += _nand(f"{tag}g1", [s[3], s[1]], s[0])
        b += _nand(f"{tag}g2", [s[0], clk, "clrb"], s[1])
        b += _nand(f"{tag}g3", [s[1], clk, s[3]], s[2])
        b += _nand(f"{tag}g4", [s[2], "clrb"], s[3])
        b += _nand(f"{tag}g5", [s[1], f"{q}b"], q)
        b += _nand(f"{tag}g6", [q, s[2], "clrb"], f"{q}b")
    # reset: clrb = NOT(UP AND DN) delayed by an even inverter chain
    b += _nand("rst", ["qu", "qd"], "rd0")
    for i in range(n_delay):
        b += _inv(f"rdl{i}", f"rd{i}", f"rd{i + 1}" if i < n_delay - 1 else "clrb",
                  wn=WN, wp=WP, l=LG)
    # output buffers: Q -> qbuf (inv) -> UP (inv), UP -> UPB (inv)
    for q, out, outb in (("qu", "UP", "UPB"), ("qd", "DN", "DNB")):
        b += _inv(f"{out}b1", q, f"{out}_n", wn=2 * WN, wp=2 * WP)
        b += _inv(f"{out}b2", f"{out}_n", out, wn=4 * WN, wp=4 * WP)
        b += _inv(f"{out}b3", out, outb, wn=4 * WN, wp=4 * WP)
    return _sub(name, "REF FB UP UPB DN DNB VDD VSS", b)


# --------------------------------------------------------------------------------------
# Charge pump device sizes (um).  Mirrors: long L for matching and r_out, W*L = 128 um^2
# (nfet Vth sigma 8.2 mV*um / sqrt(128) = 0.7 mV; measured MC sigma of the UP/DN mismatch
# 0.48 % at tt, was 0.95 % with 8/4 devices); W/L = 2 keeps V_ov ~0.3 V at 20 uA so the
# cascoded output works from ~0.6 V; cascodes short (L=1); PMOS 3x wider for mobility.
CP_N = dict(w=16.0, l=8.0)
CP_NC = dict(w=8.0, l=1.0)
CP_P = dict(w=48.0, l=8.0)
CP_PC = dict(w=24.0, l=1.0)
CP_VCN_DIODE = dict(w=2.0, l=2.0)
CP_VCP_DIODE = dict(w=6.0, l=2.0)
CP_SW_N = dict(w=4.0, l=0.5)
CP_SW_P = dict(w=10.0, l=0.5)


def charge_pump(name: str = "pll_cp") -> str:
    """Cascoded current-steering charge pump, 1:1 to the reference current into ICP.

    ICP is an NMOS input: the bench pushes I_ref into it.  All precise branches are
    low-voltage cascodes (mirror device + cascode biased at VCN / VCP), so the reference,
    the PMOS reference and both output sources see the same V_DS and the UP/DN copies
    match over the range where the output cascodes stay saturated.
      ref:   ICP -> MNC0(g=VCN) -> MN0(g=ICP)                       (wide-swing ref)
      pref:  VBP -> MPC1(g=VCP) -> MP1(g=VBP)  fed by MNC1/MN1 copy  (PMOS reference)
      DN:    OUT <- swn(DN) <- MNC2(VCN) <- MN2(ICP); steered to VDD by DNB
      UP:    MP3(VBP) -> MPC3(VCP) -> swp(UPB) -> OUT; steered to VSS by UP
    VCN / VCP come from non-cascoded copies into 1/6-W/L diodes, which also avoids a
    zero-current state (the bias branches do not depend on VCN).
    Pins: UP UPB DN DNB OUT ICP VDD VSS."""
    n, nc, p, pc = CP_N, CP_NC, CP_P, CP_PC
    b = [
        # NMOS reference, wide-swing cascode
        fet("nc0", "ICP", "vcn", "x0", "VSS", "n", nc["w"], nc["l"]),
        fet("n0", "x0", "ICP", "VSS", "VSS", "n", n["w"], n["l"]),
        # VCN generator: NMOS copy -> PMOS diode (vbb) -> PMOS copy -> NMOS 1/6 diode
        fet("nb1", "vbb", "ICP", "VSS", "VSS", "n", n["w"], n["l"]),
        fet("pb1", "vbb", "vbb", "VDD", "VDD", "p", p["w"], p["l"]),
        fet("pb2", "vcn", "vbb", "VDD", "VDD", "p", p["w"], p["l"]),
        fet("nbv", "vcn", "vcn", "VSS", "VSS", "n", CP_VCN_DIODE["w"], CP_VCN_DIODE["l"]),
        # VCP generator: NMOS copy -> PMOS 1/6 diode
        fet("nb3", "vcp", "ICP", "VSS", "VSS", "n", n["w"], n["l"]),
        fet("pbv", "vcp", "vcp", "VDD", "VDD", "p", CP_VCP_DIODE["w"], CP_VCP_DIODE["l"]),
        # PMOS reference fed by a cascoded NMOS copy
        fet("nc1", "vbp", "vcn", "x1", "VSS", "n", nc["w"], nc["l"]),
        fet("n1", "x1", "ICP", "VSS", "VSS", "n", n["w"], n["l"]),
        fet("pc1", "vbp", "vcp", "y1", "VDD", "p", pc["w"], pc["l"]),
        fet("p1", "y1", "vbp", "VDD", "VDD", "p", p["w"], p["l"]),
        # DN current sink
        fet("n2", "x2", "ICP", "VSS", "VSS", "n", n["w"], n["l"]),
        fet("nc2", "dn_d", "vcn", "x2", "VSS", "n", nc["w"], nc["l"]),
        fet("swn", "OUT", "DN", "dn_d", "VSS", "n", CP_SW_N["w"], CP_SW_N["l"]),
        fet("swnb", "VDD", "DNB", "dn_d", "VSS", "n", CP_SW_N["w"], CP_SW_N["l"]),
        # UP current source
        fet("p3", "y3", "vbp", "VDD", "VDD", "p", p["w"], p["l"]),
        fet("pc3", "up_d", "vcp", "y3", "VDD", "p", pc["w"], pc["l"]),
        fet("swp", "OUT", "UPB", "up_d", "VDD", "p", CP_SW_P["w"], CP_SW_P["l"]),
        fet("swpb", "VSS", "UP", "up_d", "VDD", "p", CP_SW_P["w"], CP_SW_P["l"]),
    ]
    return _sub(name, "UP UPB DN DNB OUT ICP VDD VSS", b)


# --------------------------------------------------------------------------------------
def _mim_tiles(prefix: str, top: str, bot: str, c_f: float) -> list[str]:
    """A MIM cap of about c_f farads as m parallel square plates of at most MIM_MAX_SIDE."""
    unit = mim_cap_f(MIM_MAX_SIDE, MIM_MAX_SIDE)
    m = max(1, math.ceil(c_f / unit - 1e-9))
    side = max(1.0, (c_f / m / (MIM_DENSITY_FF_UM2 * 1e-15)) ** 0.5 - MIM_DW_UM)
    return [mim(prefix, top, bot, round(side, 2), round(side, 2), m=m)]


def loop_filter(name: str = "pll_lf", r_ohm: float = 20e3, c1_f: float = 20e-12,
                c2_f: float = 2e-12) -> str:
    """Second-order passive loop filter: OUT - R - C1 - VSS, C2 from OUT to VSS.
    R is an xhigh_po poly resistor (2 kohm/sq, w = 1 um; length from the model's body and
    head terms), C1/C2 are tiled MIM caps (bottom plate at VSS).  Pins: OUT VSS."""
    l_um = (r_ohm - 2 * RES_XHIGH_HEAD) / RES_XHIGH_SHEET * (1.0 - 0.056) + 0.0592
    b = [f"Xr OUT mid VSS {RES_XHIGH} w=1 l={l_um:.3f}"]
    b += _mim_tiles("c1", "mid", "VSS", c1_f)
    b += _mim_tiles("c2", "OUT", "VSS", c2_f)
    return _sub(name, "OUT VSS", b)


# --------------------------------------------------------------------------------------
def comparator(name: str = "pll_cmp") -> str:
    """Open-loop two-stage comparator + inverter buffers (sine -> rail-to-rail clock).
    Self-biased: a PMOS diode + NMOS diode stack from VDD to VSS sets ~40 uA, mirrored
    into the NMOS tail (80 uA) and the second-stage sink.
      stage 1: NMOS pair (10/0.5) with PMOS mirror load, gain ~40 dB, GBW > 1 GHz
      stage 2: PMOS common source (gate at stage-1 output, same V_SG as the load diode)
      stage 3: two inverters to square the edges.
    Pins: INP INN OUT VDD VSS (OUT high when INP > INN)."""
    b = [
        # bias: VDD - pdiode - ndiode - VSS
        fet("pb", "nb", "nb", "VDD", "VDD", "p", 1.0, 4.0),
        fet("nb", "nb", "nb", "VSS", "VSS", "n", 2.0, 1.0),
        # stage 1
        fet("tail", "t", "nb", "VSS", "VSS", "n", 4.0, 1.0),
        # INP on the diode side: INP up -> a down -> o1 up (o1 follows INP)
        fet("in1", "a", "INP", "t", "VSS", "n", 10.0, 0.5),
        fet("in2", "o1", "INN", "t", "VSS", "n", 10.0, 0.5),
        fet("ld1", "a", "a", "VDD", "VDD", "p", 5.0, 0.5),
        fet("ld2", "o1", "a", "VDD", "VDD", "p", 5.0, 0.5),
        # stage 2: PMOS CS, output low when o1 high -> o2 = NOT(INP>INN)
        fet("cs", "o2", "o1", "VDD", "VDD", "p", 10.0, 0.5),
        fet("sk", "o2", "nb", "VSS", "VSS", "n", 8.0, 1.0),
    ]
    b += _inv("b1", "o2", "o3", wn=2.0, wp=5.0)
    b += _inv("b2", "o3", "o4", wn=4.0, wp=10.0)
    b += _inv("b3", "o4", "OUT", wn=4.0, wp=10.0)
    return _sub(name, "INP INN OUT VDD VSS", b)


# --------------------------------------------------------------------------------------
# V-to-I on a constant-gm reference (issue 16; docs/pll_design.md, "Issue 16").
# A beta multiplier sets a unit current I_c whose M1 has gm = 1/R_CGM (K = 4, strong
# inversion), so the sections' OTA pair, biased by a multiple of I_c through the loop, has a gm
# that follows 1/R and not the FET corner and temperature: f0 ~ 1/(R C) untuned. The output
# sinks FLOOR I_c (the ring always runs at a current where it starts) plus the VC side of an
# NMOS pair whose tail is SPAN I_c (the clamp: the output never exceeds (FLOOR + SPAN) I_c,
# below the sections' top bias of 400 uA at every sign-off corner).
CGM_M1 = dict(w=15.0, l=1.0, nf=2)     # a quarter of an OTA input device (60/1 nf 8)
CGM_K = 4                              # M2 = K x M1 (60/1 nf 8)
CGM_R_OHM = 7.6e3                      # beta multiplier's resistor, xhigh_po w = CGM_R_W
CGM_R_W = 4.0                          # wide: the kit fit's negative-R branch far past 3.6 V
# VC/VR pair, no degeneration: W/L = 8 sets the window (10 .. 90 % of the span) 0.78 V wide at
# tt, inside the charge pump's range at every sign-off corner. A 3 kohm xhigh_po between the
# pair's sources (two half tails) gave the same window, but the DC sweeps fell into the kit
# fit's negative-resistance branch (45 V across it, 6.9 mA out, fs/-40 C/3.6 V, VC = 1.28 V):
# between two current-source nodes nothing holds the resistor's voltage.
CGM_PAIR = dict(w=16.0, l=2.0, nf=1)
V2I_FLOOR = 3                          # floor, units of I_c
V2I_SPAN = 16                          # pair tail, units of I_c (FLOOR + SPAN = 19)


def res_len(r_ohm: float, w: float = 1.0) -> float:
    """Length (um) of a w-um-wide xhigh_po of r_ohm (kit model: two heads + the sheet)."""
    weff = w - 0.056
    return (r_ohm - 2 * 188.2 / (weff + 1.41)) / RES_XHIGH_SHEET * weff + 0.0592


def _res(name: str, a: str, b: str, r_ohm: float, w: float) -> str:
    return f"X{name} {a} {b} VSS {RES_XHIGH} w={w:g} l={res_len(r_ohm, w):.3f}"


def v2i(name: str = "pll_v2i", floor: int = V2I_FLOOR, span: int = V2I_SPAN) -> str:
    """Control voltage VC to a current sunk from OUT, on a constant-gm reference:
      I_OUT = I_c (FLOOR + SPAN x share of the pair's tail on the VC side)
    Beta multiplier, cascoded (wide-swing): NMOS side M1 (diode at N1 over its cascode) and
    M2 = 4 M1 on R_CGM; PMOS 1:1 mirror (diode at PG over its cascode). Cascode gates: VCN
    from an I_c copy into a 0.42/4 NMOS diode, VCP from an I_c copy into a 2/8 PMOS diode.
    Start-up: SU is pulled up by a 0.42/20 PMOS and held low by a 20/1 NMOS on N1 once the
    cell runs; while SU is high it pulls PG and VCP down and VCN up (0.42/2 devices).
    VR: an I_c copy into a 0.8/1 NMOS diode (about 1.25 V), the pair's other input: the window's
    centre, where the output is (FLOOR + SPAN/2) I_c.
    Pins: VC OUT VDD VSS (OUT sinks; the PLL's splitter diode sits on it)."""
    m1, pr = CGM_M1, CGM_PAIR
    nm1 = lambda n, d, m=1: fet(n, d, "N1", "VSS", "VSS", "n", m1["w"], m1["l"], m1["nf"], m)
    b = [
        "* beta multiplier: M1 (diode, N1) and M2 = 4 M1 on R; PMOS 1:1 mirror (diode, PG)",
        fet("m1c", "N1", "VCN", "s1", "VSS", "n", 20.0, 0.5),
        nm1("m1", "s1"),
        fet("m2c", "PG", "VCN", "s2", "VSS", "n", 80.0, 0.5),
        fet("m2", "s2", "N1", "r2", "VSS", "n", CGM_K * m1["w"], m1["l"], CGM_K * m1["nf"]),
        _res("rcgm", "r2", "VSS", CGM_R_OHM, CGM_R_W),
        fet("p1", "y1", "PG", "VDD", "VDD", "p", 20.0, 2.0),
        fet("p1c", "N1", "VCP", "y1", "VDD", "p", 20.0, 0.5),
        fet("p2", "y2", "PG", "VDD", "VDD", "p", 20.0, 2.0),
        fet("p2c", "PG", "VCP", "y2", "VDD", "p", 20.0, 0.5),
        "* cascode gates: I_c copies into a dense NMOS diode (VCN) and a long PMOS diode (VCP)",
        fet("p3", "VCN", "PG", "VDD", "VDD", "p", 20.0, 2.0),
        fet("dn", "VCN", "VCN", "VSS", "VSS", "n", 0.42, 4.0),
        nm1("m3", "VCP"),
        fet("dp", "VCP", "VCP", "VDD", "VDD", "p", 2.0, 8.0),
        "* start-up",
        fet("supu", "SU", "VSS", "VDD", "VDD", "p", 0.42, 20.0),
        fet("sukill", "SU", "N1", "VSS", "VSS", "n", 20.0, 1.0),
        fet("su1", "PG", "SU", "VSS", "VSS", "n", 0.42, 2.0),
        fet("su2", "VCP", "SU", "VSS", "VSS", "n", 0.42, 2.0),
        fet("su3", "VDD", "SU", "VCN", "VSS", "n", 0.42, 2.0),
        "* VR: an I_c copy into a 0.8/1 NMOS diode",
        fet("p4", "VR", "PG", "VDD", "VDD", "p", 20.0, 2.0),
        fet("dr", "VR", "VR", "VSS", "VSS", "n", 0.8, 1.0),
        f"* floor: {floor} I_c sunk from OUT; pair, VC side to OUT, tail {span} I_c",
        nm1("fl", "OUT", floor),
        nm1("tl", "T", span),
        fet("pa", "OUT", "VC", "T", "VSS", "n", pr["w"], pr["l"], pr["nf"]),
        fet("pb", "VDD", "VR", "T", "VSS", "n", pr["w"], pr["l"], pr["nf"]),
    ]
    return _sub(name, "VC OUT VDD VSS", b)
