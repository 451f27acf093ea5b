"""Test benches of the PLL blocks: write a deck, run ngspice, return measured figures.

Ideal sources live only here, outside the block subcircuits.  Every runner takes the run
folder it writes its deck into (one folder per bench under it) and a corner name of the spec
table, uses that corner's models, temperature and supply, and returns a dict of figures plus
`runtime_s` (wall time of the ngspice process). `short=True` gives the coarse CI version of
each bench.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from .. import ngspice, spec
from ..kit import Corner, corner as get_corner
from . import blocks
from .design import PLLDesign

ICP_NOM = PLLDesign().icp_ua * 1e-6      # charge-pump reference current (A)


def cp_mismatch_limit() -> float:
    """|I_UP - I_DN| / mean (%) that bounds the usable output range: the spec row's limit."""
    return spec.limits("parameters", "cp_mismatch")[1]


def _corner(c: str | Corner) -> Corner:
    return c if isinstance(c, Corner) else get_corner(c)


def _write(run_dir: Path, tag: str, cor: Corner, body: str, control: str) -> Path:
    d = Path(run_dir) / f"{tag}_{cor.name}"
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "bench.cir"
    deck.write_text(f"* {tag} bench, corner {cor.name}\n{cor.lib_text()}"
                    f".temp {cor.temp}\n.option savecurrents=0\n{body}\n"
                    f".control\nset noaskquit\n{control}\n.endc\n.end\n")
    return deck


def _run(deck: Path) -> tuple[dict[str, float], float]:
    t0 = time.perf_counter()
    res = ngspice.run(deck)
    return res, time.perf_counter() - t0


def _read_xy(path: Path) -> tuple[np.ndarray, np.ndarray]:
    a = np.loadtxt(path)
    return a[:, 0], a[:, 1]


# --------------------------------------------------------------------------------------
def charge_pump(run_dir: Path, corner: str | Corner = "tt", short: bool = False,
                icp: float = ICP_NOM, spec_pct: float | None = None,
                netlist: str | None = None) -> dict:
    """DC sweep of the output voltage with (UP only), (DN only), (both on), of `netlist` (a
    subckt pll_cp: by default the generator's, blocks.charge_pump()).
    Returns I_UP, I_DN at mid-supply, the mismatch there, the worst mismatch and the
    net current with both on inside the usable range, and the usable range itself
    (the contiguous OUT interval around VDD/2 where both |mismatch| and |net|/I_mean stay
    within spec_pct, by default the cp_mismatch row's limit)."""
    spec_pct = cp_mismatch_limit() if spec_pct is None else spec_pct
    cor = _corner(corner)
    vdd = cor.vdd
    tag = "cp" + ("_s" if short else "")
    step = 0.05 if short else 0.01
    body = f"""{netlist or blocks.charge_pump()}
X1 UP UPB DN DNB OUT ICP VDD 0 pll_cp
VDD VDD 0 {vdd}
IREF VDD ICP {icp}
VOUT OUT 0 {vdd / 2}
VUP UP 0 0
VUPB UPB 0 {vdd}
VDN DN 0 0
VDNB DNB 0 {vdd}
"""
    hi, lo = vdd, 0.0

    def state(up: bool, dn: bool) -> str:
        return (f"alter @VUP[dc] = {hi if up else lo}\nalter @VUPB[dc] = {lo if up else hi}\n"
                f"alter @VDN[dc] = {hi if dn else lo}\nalter @VDNB[dc] = {lo if dn else hi}\n")

    ctl = ""
    for nm, up, dn in (("up", 1, 0), ("dn", 0, 1), ("both", 1, 1)):
        ctl += state(up, dn) + f"dc VOUT 0 {vdd:g} {step}\nwrdata {nm}.txt i(VOUT)\n"
    deck = _write(run_dir, tag, cor, body, ctl)
    _, rt = _run(deck)
    v, i_up = _read_xy(deck.parent / "up.txt")
    _, i_dn = _read_xy(deck.parent / "dn.txt")
    _, i_both = _read_xy(deck.parent / "both.txt")
    i_dn = -i_dn                      # current sunk from OUT
    mean = 0.5 * (i_up + i_dn)
    mm = 100.0 * (i_up - i_dn) / mean
    net = 100.0 * i_both / mean       # both on: ideally zero
    ok = (np.abs(mm) <= spec_pct) & (np.abs(net) <= spec_pct) & (mean > 0.5 * icp)
    mid = int(np.argmin(np.abs(v - vdd / 2)))
    lo_i = hi_i = mid
    if ok[mid]:
        while lo_i > 0 and ok[lo_i - 1]:
            lo_i -= 1
        while hi_i < len(v) - 1 and ok[hi_i + 1]:
            hi_i += 1
        rng = (float(v[lo_i]), float(v[hi_i]))
        sel = slice(lo_i, hi_i + 1)
        worst = float(np.max(np.abs(mm[sel])))
        worst_net = float(np.max(np.abs(net[sel])))
    else:
        rng = (float("nan"), float("nan"))
        worst = worst_net = float("nan")
    return dict(corner=cor.name, vdd=vdd,
                i_up_mid=float(i_up[mid]), i_dn_mid=float(i_dn[mid]),
                mismatch_mid_pct=float(mm[mid]), net_mid_pct=float(net[mid]),
                range_lo=rng[0], range_hi=rng[1], worst_mismatch_pct=worst,
                worst_net_pct=worst_net, spec_pct=spec_pct, runtime_s=rt,
                curve=dict(v=v, i_up=i_up, i_dn=i_dn, mismatch_pct=mm, net_pct=net))


# --------------------------------------------------------------------------------------
PFD_OFFSETS = (-2e-9, -100e-12, -20e-12, 0.0, 20e-12, 100e-12, 2e-9)


# The PFD transient's largest step: 10 points on each 100 ps edge of REF and FB. At 5 ps (before
# issue 23) the widths read 0.13 .. 0.26 ps apart from these at tt (the rows' limits: 15 ps of
# tracking, 200 ps of pulse), in twice the points and 1.85 times the CPU.
PFD_STEP_PS = 10


def pfd(run_dir: Path, corner: str | Corner = "tt", short: bool = False, f_ref: float = 50e6,
        offsets=PFD_OFFSETS) -> dict:
    """One PFD instance per phase offset dt (FB lags REF by dt; negative = FB leads), all in
    one transient.  Measures, on the 3rd reference cycle, the UP and DN pulse widths, the
    internal reset (clrb low) width, and the resulting (UP - DN) width, which should equal
    dt including the tiny offsets (no dead zone).  Also the output rail levels of UP and DN."""
    cor = _corner(corner)
    vdd = cor.vdd
    T = 1.0 / f_ref
    t0 = 4e-9    # first REF edge; FB's first edge at t0 + dt, so it leads when dt < 0
    if min(offsets) < -2.5e-9:
        raise ValueError("offsets below -2.5 ns would put FB's first edge in the ramp")
    tr = 100e-12
    if short:
        offsets = (-100e-12, 0.0, 20e-12)
    # supply ramps up from 0 (transient starts from zero state, no DC operating point of
    # the bistable latches needed); cycles 1-2 settle, cycle 3 is measured
    lines = [blocks.pfd(), f"VDD VDD 0 PWL(0 0 1n {vdd})",
             f"VREF REF 0 PULSE(0 {vdd} {t0} {tr} {tr} {T / 2 - tr} {T})"]
    for k, dt in enumerate(offsets):
        lines.append(f"VFB{k} FB{k} 0 PULSE(0 {vdd} {t0 + dt} "
                     f"{tr} {tr} {T / 2 - tr} {T})")
        lines.append(f"XP{k} REF FB{k} UP{k} UPB{k} DN{k} DNB{k} VDD 0 pll_pfd")
        lines.append(f"CLU{k} UP{k} 0 50f\nCLD{k} DN{k} 0 50f")
    n_cyc = 3
    h = vdd / 2
    ctl = [f"tran {PFD_STEP_PS}p {t0 + n_cyc * T} 0 {PFD_STEP_PS}p uic",
           "rusage totiter traniter tranpoints time"]
    for k, _ in enumerate(offsets):
        w = f"td={t0 + 1.5 * T}"   # window: the 3rd REF cycle (the 2nd is settling)
        ctl += [f"meas tran wup{k} trig v(up{k}) val={h} {w} rise=1 "
                f"targ v(up{k}) val={h} {w} fall=1",
                f"meas tran wdn{k} trig v(dn{k}) val={h} {w} rise=1 "
                f"targ v(dn{k}) val={h} {w} fall=1",
                f"meas tran wrst{k} trig v(xp{k}.clrb) val={h} {w} fall=1 "
                f"targ v(xp{k}.clrb) val={h} {w} rise=1",
                f"meas tran upmax{k} max v(up{k}) from={t0 + 1.5 * T} to={t0 + 2.5 * T}",
                f"meas tran upmin{k} min v(up{k}) from={t0 + 1.5 * T} to={t0 + 2.5 * T}",
                f"meas tran ubmin{k} min v(upb{k}) from={t0 + 1.5 * T} to={t0 + 2.5 * T}",
                # DN's levels too: the rail row holds both outputs (measurements only: the
                # same transient)
                f"meas tran dnmax{k} max v(dn{k}) from={t0 + 1.5 * T} to={t0 + 2.5 * T}",
                f"meas tran dnmin{k} min v(dn{k}) from={t0 + 1.5 * T} to={t0 + 2.5 * T}"]
    deck = _write(run_dir, "pfd" + ("_s" if short else ""), cor, "\n".join(lines), "\n".join(ctl))
    res, rt = _run(deck)
    rows = []
    for k, dt in enumerate(offsets):
        wu, wd = res[f"wup{k}"], res[f"wdn{k}"]
        rows.append(dict(dt=dt, w_up=wu, w_dn=wd, w_rst=res[f"wrst{k}"], diff=wu - wd,
                         up_max=res[f"upmax{k}"], up_min=res[f"upmin{k}"],
                         upb_min=res[f"ubmin{k}"], dn_max=res[f"dnmax{k}"],
                         dn_min=res[f"dnmin{k}"]))
    return dict(corner=cor.name, vdd=vdd, rows=rows, runtime_s=rt)


# --------------------------------------------------------------------------------------
def comparator(run_dir: Path, corner: str | Corner = "tt", short: bool = False,
               amp: float = 0.05, freq: float = 20e6, vcm: float | None = None) -> dict:
    """Sine of amplitude `amp` (V, peak) at `freq` on INP around vcm, INN on VCM.
    Measures output high/low levels after settling, the number of rising edges in the
    window (must equal the number of input cycles), duty cycle and propagation delay.
    vcm: the input common mode, VDD/2 of the corner by default (where the VCO's VCM sits)."""
    cor = _corner(corner)
    vdd = cor.vdd
    vcm = vdd / 2 if vcm is None else vcm
    T = 1.0 / freq
    n_cyc = 6 if short else 10
    tstop = n_cyc * T
    body = f"""{blocks.comparator()}
X1 INP VCM OUT VDD 0 pll_cmp
VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
VINP INP 0 SIN({vcm} {amp} {freq})
COUT OUT 0 20f
"""
    h = vdd / 2
    win = f"from={2 * T} to={tstop}"
    ctl = [f"tran {T / 400} {tstop}",
           f"meas tran vhi max v(out) {win}", f"meas tran vlo min v(out) {win}",
           f"meas tran tr1 when v(out)={h} rise=3", f"meas tran tr2 when v(out)={h} rise=4",
           f"meas tran tf1 when v(out)={h} fall=3",
           f"meas tran tin when v(inp)={vcm} rise=3"]
    ctl.append("let period = tr2 - tr1\nlet thigh = tf1 - tr1\nprint period thigh")
    deck = _write(run_dir, f"cmp_a{amp * 1e3:g}m_f{freq / 1e6:g}M" + ("_s" if short else ""), cor,
                  body, "\n".join(ctl))
    res, rt = _run(deck)
    period = res["period"]
    thigh = res["thigh"] if res["thigh"] > 0 else res["thigh"] + period
    return dict(corner=cor.name, vdd=vdd, amp=amp, freq=freq, v_high=res["vhi"],
                v_low=res["vlo"], period=period, f_out=1.0 / period, duty=thigh / period,
                delay=(res["tr1"] - res["tin"]) % period, runtime_s=rt)


# --------------------------------------------------------------------------------------
def v2i(run_dir: Path, corner: str | Corner = "tt", short: bool = False,
        v_out: float | None = None) -> dict:
    """DC sweep of VC with OUT held at v_out (default VDD - 1.2 V, about where the splitter's
    PMOS diode holds it). Returns the floor (output at VC = 0), the clamp (at VC = VDD), the
    control voltages at 10 % and 90 % of the span between them, the floor's change from 3.0 to
    3.6 V (supply_pct: the unit I_c, same corner otherwise) and the compliance: the OUT voltage
    at which the current at the top of the loop's control range (VC = VDD - cp_range_margin)
    falls 2 % (OUT swept down from VDD)."""
    cor = _corner(corner)
    vdd = cor.vdd
    vo = vdd - 1.2 if v_out is None else v_out
    body = f"""{blocks.v2i()}
X1 VC OUT VDD 0 pll_v2i
VDD VDD 0 {vdd}
VC VC 0 0
VO OUT 0 {vo}
"""
    step = 0.05 if short else 0.01
    lo, hi = kit_vdd_range()
    m = spec.limits("blocks", "cp_range_margin")[1]    # the top of the loop's control range
    ctl = [f"dc VC 0 {vdd:g} {step}", "wrdata v2i.txt i(VO)",
           "let ifloor = -i(VO)[0]", "let iclamp = -i(VO)[length(i(VO)) - 1]",
           "print ifloor iclamp",
           f"alter VDD dc = {lo:g}", "op", "let ilo = -i(VO)", "print ilo",
           f"alter VDD dc = {hi:g}", "op", "let ihi = -i(VO)", "print ihi",
           f"alter VDD dc = {vdd:g}", f"alter VC dc = {vdd - m:g}", f"dc VO {vdd:g} 0 -0.01",
           "let ic = -i(VO)", "let ilim = 0.98 * ic[0]",
           "meas dc vcomp when ic=ilim fall=1"]
    deck = _write(run_dir, "v2i" + ("_s" if short else ""), cor, body, "\n".join(ctl))
    res, rt = _run(deck)
    a = np.loadtxt(deck.parent / "v2i.txt", ndmin=2)
    vc, iout = a[:, 0], -a[:, 1]
    i_lo, i_hi = res["ifloor"], res["iclamp"]
    at = lambda frac: float(np.interp(i_lo + frac * (i_hi - i_lo), iout, vc))
    return dict(corner=cor.name, vdd=vdd, i_floor=i_lo, i_clamp=i_hi,
                vc_10=at(0.1), vc_90=at(0.9),
                supply_pct=100 * abs(res["ihi"] / res["ilo"] - 1),
                v_compliance=res["vcomp"], monotonic=bool(np.all(np.diff(iout) >= -1e-9)),
                runtime_s=rt, curve=dict(vc=vc, iout=iout))


def kit_vdd_range() -> tuple[float, float]:
    """The supply range of the spec table's default conditions (V)."""
    v = spec.load()["default_conditions"]["vdd"]
    return float(v["minimum"]), float(v["maximum"])


# --------------------------------------------------------------------------------------
def loop_filter(run_dir: Path, corner: str | Corner = "tt", r_ohm: float | None = None,
                c1_f: float | None = None, c2_f: float | None = None) -> dict:
    """AC impedance of the loop filter (1 A AC current into OUT).  From Z at 1 kHz:
    C1 + C2; from Re(Z) at 100 kHz (omega R C2 << 1): R = Re(Z) (1 + C2/C1)^2, with
    C2 from |Z| at 1 GHz where C2 dominates. Values default to the PLL design's."""
    pd = PLLDesign()
    r_ohm = pd.lf_r_ohm if r_ohm is None else r_ohm
    c1_f = pd.lf_c1_pf * 1e-12 if c1_f is None else c1_f
    c2_f = pd.lf_c2_pf * 1e-12 if c2_f is None else c2_f
    cor = _corner(corner)
    body = f"""{blocks.loop_filter(r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f)}
X1 OUT 0 pll_lf
VDD VDD 0 {cor.vdd}
IIN 0 OUT DC 0 AC 1
RDC OUT 0 1e12
"""
    ctl = ["ac dec 10 100 10e9",
           "meas ac zlo find vm(out) at=1e3", "meas ac rmid find vr(out) at=1e5",
           "meas ac zhi find vm(out) at=1e9"]
    deck = _write(run_dir, "lf", cor, body, "\n".join(ctl))
    res, rt = _run(deck)
    ctot = 1 / (2 * np.pi * 1e3 * res["zlo"])
    c2 = 1 / (2 * np.pi * 1e9 * res["zhi"])
    c1 = ctot - c2
    r = res["rmid"] * (1 + c2 / c1) ** 2
    return dict(corner=cor.name, c1=c1, c2=c2, r=r, f_zero=1 / (2 * np.pi * r * c1),
                f_pole=(c1 + c2) / (2 * np.pi * r * c1 * c2), runtime_s=rt)


def charge_pump_mc(run_dir: Path, corner: str | Corner = "tt", n: int = 30,
                   icp: float = ICP_NOM) -> dict:
    """Monte Carlo (device mismatch, kit `MC_MM_SWITCH`) of the UP/DN mismatch at
    OUT = VDD/2: per sample setseed + reset, then .op with UP only and with DN only."""
    base = _corner(corner)
    cor = base.with_mismatch()
    vdd = cor.vdd
    body = f"""{blocks.charge_pump()}
X1 UP UPB DN DNB OUT ICP VDD 0 pll_cp
VDD VDD 0 {vdd}
IREF VDD ICP {icp}
VOUT OUT 0 {vdd / 2}
VUP UP 0 {vdd}
VUPB UPB 0 0
VDN DN 0 0
VDNB DNB 0 {vdd}
"""
    def st(up: bool) -> str:
        u, d = (vdd, 0) if up else (0, vdd)
        return (f"alter @VUP[dc] = {u}\nalter @VUPB[dc] = {d}\n"
                f"alter @VDN[dc] = {d}\nalter @VDNB[dc] = {u}\n")

    ctl = ""
    seeds = [k + 11 for k in range(n)]
    for k in range(n):   # unrolled: each op makes a new plot, so no loop vectors
        ctl += (f"setseed {seeds[k]}\necho \"cpseed{k} = $rndseed\"\nreset\n" + st(True)
                + f"op\nlet iu{k} = i(VOUT)\n"
                f"print iu{k}\n" + st(False) + f"op\nlet idn{k} = -i(VOUT)\nprint idn{k}\n"
                + st(True) + f"op\nlet iuu{k} = i(VOUT)\nprint iuu{k}\n")
    deck = _write(run_dir, "cp_mc", cor, body, ctl)
    res, rt = _run(deck)
    iu = np.array([res[f"iu{k}"] for k in range(n)])
    idn = np.array([res[f"idn{k}"] for k in range(n)])
    iu2 = np.array([res[f"iuu{k}"] for k in range(n)])
    ngspice.check_draws(deck, seeds, [res.get(f"cpseed{k}", -1) for k in range(n)],
                        list(zip(iu, idn)))
    mm = 100 * (iu - idn) / (0.5 * (iu + idn))
    return dict(corner=cor.name, n=n, mean_pct=float(mm.mean()), sigma_pct=float(mm.std(ddof=1)),
                max_abs_pct=float(np.abs(mm).max()),
                sigma_iup_pct=float(100 * iu.std(ddof=1) / iu.mean()),
                redraw_check=float(np.max(np.abs(iu2 - iu) / iu)), runtime_s=rt)


def charge_pump_pulsed(run_dir: Path, corner: str | Corner, vout: float, icp: float = ICP_NOM,
                       f: float | None = None, width: float = 20e-9) -> dict:
    """The UP and DN currents in a transient: UP pulsed alone, then DN pulsed alone, `width`
    long every 1/f (the reference), OUT held at vout; each current averaged over the middle
    half of the second pulse (past the switching), and the charge of that whole cycle. The
    mismatch of the currents is the DC bench's at vout by another method; the charges carry
    the switches' injection too (the loop's static phase offset, not its frequency)."""
    cor = _corner(corner)
    vdd, tr = cor.vdd, 0.2e-9
    f = PLLDesign().f_ref_hz if f is None else f
    T = 1 / f
    t1 = T + T / 4                      # the second pulse's start
    res = {}
    for side in ("up", "dn"):
        on = f"PULSE(0 {vdd} {T / 4:g} {tr:g} {tr:g} {width:g} {T:g})"
        off = f"PULSE({vdd} 0 {T / 4:g} {tr:g} {tr:g} {width:g} {T:g})"
        src = {"up": (on, off, "0", f"{vdd}"), "dn": ("0", f"{vdd}", on, off)}[side]
        body = "\n".join([blocks.charge_pump(), "X1 UP UPB DN DNB OUT ICP VDD 0 pll_cp",
                          f"VDD VDD 0 {vdd}", f"IREF VDD ICP {icp}", f"VOUT OUT 0 {vout:.6g}",
                          f"VUP UP 0 {src[0]}", f"VUPB UPB 0 {src[1]}", f"VDN DN 0 {src[2]}",
                          f"VDNB DNB 0 {src[3]}"])
        ctl = "\n".join([f"tran {T / 2000:g} {2 * T:g}",
                         f"meas tran i{side} avg i(VOUT) from={t1 + width / 4:g} "
                         f"to={t1 + 3 * width / 4:g}",
                         f"meas tran q{side} integ i(VOUT) from={T:g} to={2 * T:g}"])
        r, _ = _run(_write(run_dir, f"cpp_{side}", cor, body, ctl))
        res[side] = (r[f"i{side}"], r[f"q{side}"])
    i_up, i_dn = res["up"][0], -res["dn"][0]
    return dict(corner=cor.name, vout=vout, i_up=i_up, i_dn=i_dn,
                mismatch_pct=100 * (i_up - i_dn) / (0.5 * (i_up + i_dn)),
                q_up=res["up"][1], q_dn=-res["dn"][1])
