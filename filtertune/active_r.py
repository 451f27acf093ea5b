"""MOS active resistor (paper section 2: R1 and R2 of the TAM, TIM and VM modes).

An NMOS and a PMOS g5v0d10v5 in parallel, in triode between a signal node and VCM. Both bodies
sit at the VCM terminal (the PMOS in its own n-well, the NMOS in an isolated p-well over deep
n-well), so neither threshold carries the 1.65 V of body effect that a body at a rail gives: the
overdrive at 3.3 V doubles (0.25 .. 0.55 V at 10 kOhm instead of 0.13 .. 0.27 V), and with it
the headroom against the Z-copy offsets and the signal swing. The NMOS gate sits at
VCN = VCM + u, the PMOS gate at VCP = VCM - u - DVT (DVT = |Vtp| - Vtn at tt), so both overdrives
move together and, with the PMOS P_RATIO wider, their Vds^2 terms cancel. Hand model
(docs/hand_analysis.md, Active resistors), per unit W/L of the NMOS:
    1/R = k * (W/L) * (u - Vt)
with k and Vt fitted per corner on the kit's models (fit error under 0.5 % from 5 to 20 kOhm).
The generator inverts it to give the control voltages for a requested R; the bench measures the
R it gets at each corner.
"""
from __future__ import annotations

from dataclasses import dataclass

from .design import Dev, DesignError
from .kit import Corner, fet

# (k [A/V^2 per W/L of the NMOS, PMOS P_RATIO wider], Vt [V]): least-squares line through the
# conductance of NMOS 1.5/1 with PMOS 5.25/1, bodies at VCM, for R from 5 to 20 kOhm
# (docs/hand_analysis.md, Active resistors); `fit` re-measures them.
HAND = {"tt": (263.9e-6, 0.770), "ff_125_3v6_cl_rn": (179.5e-6, 0.551),
        "sf_m40_3v0_cl_rn": (365.5e-6, 0.881), "sf_m40_3v0_ch_rn": (365.5e-6, 0.881),
        "fs_125_3v0_ch_rn": (171.4e-6, 0.573), "fs_125_3v6_ch_rn": (171.0e-6, 0.572),
        "fs_m40_3v6_cl_rn": (343.0e-6, 0.848), "ff_27_3v6_cl_rn": (273.7e-6, 0.729),
        "sf_125_3v6_ch_rl": (179.1e-6, 0.621)}
DVT = 0.26         # |Vtp| - Vtn without body effect at tt (docs/device_data.md): equal overdrives
VOV_MIN = 0.08     # below it R depends on Vt more than on the control: refuse


@dataclass(frozen=True)
class Control:
    vcn: float
    vcp: float


_FITTED: dict[Corner, tuple[float, float]] = {}


def hand(c: Corner) -> tuple[float, float]:
    """(k, Vt) of the hand model at corner c: HAND for the spec table's corners (held to the
    fit by tests/test_filter_benches.py), else fitted on the kit's models once per corner."""
    from dataclasses import replace
    from . import kit
    if c.name in HAND and kit.CORNERS.get(c.name) == replace(c, mismatch=False):
        return HAND[c.name]
    if c not in _FITTED:
        import tempfile
        with tempfile.TemporaryDirectory(prefix="active_r_fit_") as tmp:
            _FITTED[c] = fit(c, tmp)
    return _FITTED[c]


def control(r_ohm: float, dev: Dev, c: Corner, field: str = "r") -> Control:
    """Gate voltages that give r_ohm at corner c (hand model); DesignError if unreachable."""
    k, vt = hand(c)
    wl = dev.w / dev.l
    vcm = c.vdd / 2
    u_max = min(c.vdd - vcm, vcm - DVT)        # VCN <= VDD and VCP >= VSS
    vov = 1.0 / (r_ohm * k * wl)
    if vt + vov > u_max:
        rmin = 1.0 / (k * wl * (u_max - vt))
        raise DesignError(f"{field} = {r_ohm / 1e3:g} kohm is invalid: allowed >= {rmin / 1e3:.3g} "
                          f"kohm with sizes.r_act {dev.w}/{dev.l} at corner {c.name} "
                          f"(the gates would leave 0 .. {c.vdd} V)")
    if vov < VOV_MIN:
        rmax = 1.0 / (k * wl * VOV_MIN)
        raise DesignError(f"{field} = {r_ohm / 1e3:g} kohm is invalid: allowed <= {rmax / 1e3:.3g} "
                          f"kohm with sizes.r_act {dev.w}/{dev.l} at corner {c.name}")
    u = vt + vov
    return Control(round(vcm + u, 4), round(vcm - u - DVT, 4))


P_RATIO = 3.5      # PMOS width / NMOS width: the Vds^2 terms cancel best (VM THD at 50 mV, all corners)


def lines(name: str, a: str, b: str, vcn: str, vcp: str, dev: Dev) -> list[str]:
    """The resistor between a and b (b: the VCM terminal, which carries both bodies). dev sizes
    the NMOS; the PMOS is P_RATIO times wider so both carry the same triode current at the same
    overdrive."""
    return [fet(f"{name}N", a, vcn, b, b, "n", dev.w, dev.l, dev.nf),
            fet(f"{name}P", a, vcp, b, b, "p", dev.w * P_RATIO, dev.l, dev.nf)]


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


def fit(c: Corner, run_dir, w: float = 1.5, l: float = 1.0) -> tuple[float, float]:
    """(k, Vt) of HAND at corner c: conductance of NMOS w/l || PMOS, bodies at VCM, against u
    in one ngspice run, least-squares line over R = 5 .. 20 kOhm with both gates in range."""
    import numpy as np
    from pathlib import Path
    from . import ngspice
    vcm = c.vdd / 2
    us = np.arange(0.90, 1.26, 0.025)
    us = us[(vcm - us - DVT >= 0) & (vcm + us <= c.vdd)]
    body = [".include corner.lib", f".temp {c.temp:g}", f"VA A 0 {vcm}", f"VB B 0 {vcm}",
            "VCN VCN 0 0", "VCP VCP 0 0", *lines("R", "A", "B", "VCN", "VCP", Dev(w, l, 1)),
            ".control"]
    for i, u in enumerate(us):
        body += [f"alter VCN dc={vcm + u:.4f}", f"alter VCP dc={vcm - u - DVT:.4f}"]
        for tag, dv in (("p", 0.01), ("m", -0.01)):
            body += [f"alter VA dc={vcm + dv:.4f}", "op", f"let i{tag}{i} = -i(va)", f"print i{tag}{i}"]
    d = Path(run_dir)
    d.mkdir(parents=True, exist_ok=True)
    (d / "corner.lib").write_text(c.lib_text())
    (d / "fit.cir").write_text("\n".join(body + [".endc", ".end", ""]))
    r = ngspice.run(d / "fit.cir")
    g = np.array([(r[f"ip{i}"] - r[f"im{i}"]) / 0.02 for i in range(len(us))])
    sel = (g > 1 / 20e3) & (g < 1 / 5e3)
    a, b = np.polyfit(us[sel], g[sel], 1)
    return float(a / (w / l)), float(-b / a)
