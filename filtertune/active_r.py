"""MOS active resistor (paper section 2: R1 and R2 of the TAM, TIM and VM modes).

An NMOS and a PMOS g5v0d10v5 in parallel, in triode around VCM. The NMOS gate sits at VCN,
the PMOS gate at VCP = VDD - VCN, so both overdrives move together and their square-law terms
partly cancel. Hand model (docs/hand_analysis.md, Active resistors), per unit W/L of each device:
    1/R = k * (W/L) * (VCN - VCM - Vt)
with k and Vt (body-effected, Vsb = VCM) fitted per corner by `bench_deck` on the kit's models.
The generator inverts it to give the control voltage for a requested R; the bench then measures
the R it gets at each corner.
"""
from __future__ import annotations

from dataclasses import dataclass

from .design import Dev, DesignError
from .kit import Corner, fet

# (k [A/V^2 per W/L of the NMOS, PMOS P_RATIO wider], Vt [V]): slope and intercept of the
# conductance between VCN = VDD - 0.35 and VDD - 0.15 (the range the default R uses),
# NMOS 3/1 with PMOS 7.5/1, at VCM (docs/hand_analysis.md, Active resistors).
HAND = {"tt": (149e-6, 1.266), "ss_hot": (85e-6, 1.117), "ff_cold": (272e-6, 1.380)}
VOV_MIN = 0.08     # below it R depends on Vt more than on VC: refuse


@dataclass(frozen=True)
class Control:
    vcn: float
    vcp: float


def control(r_ohm: float, dev: Dev, c: Corner, field: str = "r") -> Control:
    """Gate voltages that give r_ohm at corner c (hand model); DesignError if unreachable."""
    k, vt = HAND.get(c.name, HAND["tt"])
    wl = dev.w / dev.l
    vcm = c.vdd / 2
    vov = 1.0 / (r_ohm * k * wl)
    vcn = vcm + vt + vov
    if vcn > c.vdd:
        rmin = 1.0 / (k * wl * (c.vdd - vcm - vt))
        raise DesignError(f"{field} = {r_ohm / 1e3:g} kohm is invalid: allowed >= {rmin / 1e3:.3g} "
                          f"kohm with sizes.r_act {dev.w}/{dev.l} at corner {c.name} "
                          f"(control would exceed VDD = {c.vdd} V)")
    if vov < VOV_MIN:
        rmax = 1.0 / (k * wl * VOV_MIN)
        raise DesignError(f"{field} = {r_ohm / 1e3:g} kohm is invalid: allowed <= {rmax / 1e3:.3g} "
                          f"kohm with sizes.r_act {dev.w}/{dev.l} at corner {c.name}")
    return Control(round(vcn, 4), round(c.vdd - vcn, 4))


P_RATIO = 2.5      # PMOS width / NMOS width = k'n/k'p: the Vds^2 terms cancel (HD2)


def lines(name: str, a: str, b: str, vcn: str, vcp: str, dev: Dev) -> list[str]:
    """The resistor between a and b; bodies at the rails. dev sizes the NMOS; the PMOS is
    P_RATIO times wider so both carry the same triode current at the same overdrive."""
    return [fet(f"{name}N", a, vcn, b, "VSS", "n", dev.w, dev.l, dev.nf),
            fet(f"{name}P", a, vcp, b, "VDD", "p", dev.w * P_RATIO, dev.l, dev.nf)]


def bench_deck(dev: Dev, c: Corner, r_ohm: float, dv: float = 0.01) -> str:
    """R at VCM with the computed control: +-dv across the device, R = 2 dv / I."""
    ctl = control(r_ohm, dev, c)
    vcm = c.vdd / 2
    return "\n".join([
        f"* active resistor {r_ohm:g} ohm at {c.name}", ".include corner.lib", f".temp {c.temp:g}",
        f"VDD VDD 0 {c.vdd:g}", "VSS VSS 0 0", f"VA A 0 {vcm + dv:g}", f"VB B 0 {vcm - dv:g}",
        f"VCN VCN 0 {ctl.vcn:g}", f"VCP VCP 0 {ctl.vcp:g}",
        *lines("R", "A", "B", "VCN", "VCP", dev),
        ".control", "op", f"let rmeas = {2 * dv:g}/(-i(va))", "print rmeas", ".endc", ".end", ""])
