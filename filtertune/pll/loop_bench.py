"""Benches of the closed tuning loop: VCO, lock transient, slave f0, supply, charge pump.

Ideal sources (supply, VCM, reference clock, charge-pump reference current, control voltage
of the open-loop benches, AC test current) live only here. Every bench writes its deck into
run_dir/<bench>/ and returns figures; `measure(corner, run_dir, short)` returns the spec
figures slave_master_error (%), lock_time (us), cp_mismatch (%), idd_pll (A).
"""
from __future__ import annotations

import math
import time
import warnings
from pathlib import Path

import numpy as np

from .. import ngspice, spec
from ..filter_bench import ap_phase
from ..kit import Corner, corner as get_corner, write_dut
from . import benches, top, vco
from .design import PLLDesign

SHORT_T_US = 30.0
# the full lock transient's longest run is the lock_time maximum, read from the spec table: a
# lock later than the run reads as no lock (NaN), which fails the row
FULL_T_US = spec.limits("parameters", "lock_time")[1]
# max tran step = T_ref / STEPS_PER_PERIOD. 400 since issue 16: at 160 (0.78 ns) the solver
# stepped the PFD's FB flip-flop across within one step (DN pulses with no rising FB edge,
# 4 of 19 at fs/-40 C/3.6 V with the floored V-to-I), and the loop pulled VC to the floor.
# At 400 that corner locks in 7.18 us, the same to 20 ps as at 160 with a 7x tighter
# truncation-error control (trtol 1); the tt lock costs 1.3 times the 160-step run.
STEPS_PER_PERIOD = 400
# The lock transient stops early once VC has settled: checked every CHECK_US of simulated time
# from FIRST_CHECK_US, VC settled when, over the last microsecond, it rippled less than
# SETTLE_PP_V peak to peak and its mean moved less than SETTLE_DRIFT_V per microsecond since
# the previous check; then it runs TAIL_US more for the averages and the criterion's last
# periods. Seen on the nine sign-off corners: 2 .. 4 mV of ripple locked, 30 .. 480 mV while
# acquiring; all settled by 15 us, against the 20 us every run took before (issue 14: a third
# of the lock transients' time). Until issue 23 it checked every microsecond and wanted two
# settled checks running: one at half the interval stops the nine runs 1 .. 2 us sooner (the
# nine lock waveforms of the ec82c2e gate read again with both rules: locked VC within 0.94 mV,
# 0.13 % of f0 at the VCO's gain; the lock times identical; docs/gate_time.md).
SETTLE_PP_V, SETTLE_DRIFT_V, TAIL_US, FIRST_CHECK_US, CHECK_US = 0.010, 0.003, 2.0, 4.0, 0.5
# VC settled for the lock time's cross-check: within 5 mV of its final value, 1 % of f0 at the
# VCO's gain (14 MHz/V at tt: 8.2 .. 10.3 MHz over 1.2 .. 1.35 V, vco_tuning)
VC_SETTLE_V = 0.005
LOCK_HOLD = 16           # periods in the band that make a lock: 2 us, a loop time constant


def _corner(c) -> Corner:
    return c if isinstance(c, Corner) else get_corner(c)


def _deck(run_dir: Path, tag: str, cor: Corner, netlist: str, body: str, ctl: str) -> Path:
    d = Path(run_dir) / tag
    write_dut(d, netlist, cor)
    deck = d / "bench.cir"
    # Gear integration: with the default trapezoidal rule the PFD's edges rang (FB and DN
    # alternating in sign every step) and the solver walked VC from 0.9 V to 5.3 V within
    # 3 ns at ff_cold, a numerical state no circuit reaches; Gear damps that ringing
    deck.write_text(f"* {tag} bench, corner {cor.name}\n.include corner.lib\n.include dut.spice\n"
                    f".options method=gear\n"
                    f".temp {cor.temp:g}\n{body}\n.control\nset noaskquit\nset wr_singlescale\n"
                    f"set wr_vecnames\n{ctl}\n.endc\n.end\n")
    return deck


def _run(deck: Path) -> tuple[dict, float]:
    t0 = time.perf_counter()
    res = ngspice.run(deck)
    return res, time.perf_counter() - t0


def _load(path: Path) -> tuple[np.ndarray, list[str]]:
    """A waveform the deck wrote (wrdata with its vector names): the names and one row per
    point, a column per name (wr_singlescale) and every value a finite number; else SimError
    naming the file (a line cut short, a word that is not a number, a header alone)."""
    with open(path) as f:
        names = f.readline().split()
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")             # numpy warns on a file of no data
            a = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as e:
        raise ngspice.SimError(f"waveform {path} garbled: {e}") from None
    if not names or a.shape[0] == 0 or a.shape[1] != len(names) or not np.isfinite(a).all():
        raise ngspice.SimError(f"waveform {path}: {a.shape[0]} rows of {a.shape[1]} columns "
                               f"for {len(names)} names, or a value not finite")
    return a, names


def _rising(t: np.ndarray, x: np.ndarray, level: float) -> np.ndarray:
    """Interpolated times where x crosses level upwards."""
    a, b = x[:-1] - level, x[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-a[k]) / (b[k] - a[k])


def _ramp(cor: Corner) -> str:
    return (f"VDD VDD 0 PWL(0 0 0.1u {cor.vdd:g})\nVDDS VDDS 0 PWL(0 0 0.1u {cor.vdd:g})\n"
            f"VCM VCM 0 PWL(0 0 0.1u {cor.vdd / 2:g})")


# --------------------------------------------------------------------------------------
def vco_tuning(pd: PLLDesign, corner, run_dir: Path, short: bool = True,
               vcs: tuple | None = None) -> dict:
    """Open loop: control voltages VC (ideal sources) -> bias block -> VCO, one instance per
    VC in one transient. Per point: frequency, OTA swing amplitude of both sections (mV),
    AP2 current amplitude (uA), quadrature phase between the sections' capacitor voltages
    (deg, ideally 90) and the supply current of VCO + bias. Kvco (Hz/V) from the slope
    around the middle point."""
    cor = _corner(corner)
    run_dir = Path(run_dir)
    if vcs is None:
        vcs = (1.2, 1.35, 1.5) if short else tuple(np.round(np.arange(1.0, 2.05, 0.1), 3))
    t_stop, t_meas = (6e-6, 3e-6) if short else (10e-6, 5e-6)
    lines = [_ramp(cor).replace("VDDS VDDS", "* VDDS")]
    for k, v in enumerate(vcs):
        lines += [f"VC{k} VC{k} 0 {v:g}",
                  f"XB{k} VC{k} IB1_{k} IB2_{k} IBI_{k} IBS_{k} VDD 0 {top.bias_name(pd)}",
                  f"VS{k} IBS_{k} 0 1.0",
                  f"XO{k} VCM IB1_{k} IB2_{k} IBI_{k} OUT{k} VDD 0 {vco.name(pd)}"]
    vecs = " ".join(f"v(out{k}) v(xo{k}.xs1.cz) v(xo{k}.xs2.cz)" for k in range(len(vcs)))
    ctl = (f"tran 0.5n {t_stop:g} 0 0.5n uic\nwrdata vco.txt {vecs}\n"
           f"meas tran idd avg i(VDD) from={t_meas:g} to={t_stop:g}\n"
           + "\n".join(f"meas tran ib{k} avg i(VS{k}) from={t_meas:g} to={t_stop:g}"
                       for k in range(len(vcs))))
    net = top.netlist(pd, with_pll=False)
    deck = _deck(run_dir, "vco", cor, net, "\n".join(lines), ctl)
    res, rt = _run(deck)
    a, _ = _load(deck.parent / "vco.txt")
    t = a[:, 0]
    sel = t > t_meas
    pts = []
    for k, v in enumerate(vcs):
        o, c1, c2 = (a[sel, 1 + 3 * k + j] for j in range(3))
        e1 = _rising(t[sel], c1, float(c1.mean()))
        e2 = _rising(t[sel], c2, float(c2.mean()))
        if len(e1) < 3 or np.ptp(c1) < 1e-3:      # no oscillation: no frequency, not 0 Hz
            nan = float("nan")
            pts.append(dict(vc=v, f=nan, ib=res[f"ib{k}"], amp_mv=0.25e3 * (np.ptp(c1) + np.ptp(c2)),
                            amp_ua=0.5e6 * np.ptp(o) / pd.inv_r_ohm, quad_deg=nan))
            continue
        per = float(np.mean(np.diff(e1)))
        # phase of section 2's capacitor voltage against section 1's (lag positive)
        lag = [((x - e1[e1 <= x][-1]) / per) * 360 for x in e2 if (e1 <= x).any()]
        pts.append(dict(vc=v, f=1 / per, ib=res[f"ib{k}"],
                        amp_mv=0.25e3 * (np.ptp(c1) + np.ptp(c2)),
                        amp_ua=0.5e6 * np.ptp(o) / pd.inv_r_ohm,
                        quad_deg=float(np.median(lag))))
    f = np.array([p["f"] for p in pts])
    m = len(vcs) // 2
    kvco = (f[m + 1] - f[m - 1]) / (vcs[m + 1] - vcs[m - 1]) if len(vcs) >= 3 else float("nan")
    ib = np.array([p["ib"] for p in pts])
    kvco_i = (f[m + 1] - f[m - 1]) / (ib[m + 1] - ib[m - 1]) if len(vcs) >= 3 else float("nan")
    quad = [abs(p["quad_deg"] % 180 - 90) for p in pts if p["f"] == p["f"]]   # +-90 either way
    return dict(corner=cor.name, points=pts, kvco_hz_per_v=float(kvco),
                kvco_hz_per_a=float(kvco_i), quad_err_deg=max(quad) if quad else float("nan"),
                idd_vco=-res["idd"] / len(vcs), runtime_s=rt)


# --------------------------------------------------------------------------------------
def phase_span(edges: np.ndarray, tref: float) -> float:
    """How far the VCO's phase walks against the reference over these edges, in cycles: the
    span (largest less least) of (t_k - t_0) / T_ref - k. A loop in lock holds it to its
    settling and ripple; a cycle slip spans a whole cycle, whether through one period far out
    of the lock band or through many a little out of tune."""
    k = np.arange(len(edges))
    theta = (edges - edges[0]) / tref - k
    return float(theta.max() - theta.min())


def lock_time(edges: np.ndarray, tref: float, t_stop: float) -> float:
    """The lock: the start of the first run of LOCK_HOLD periods inside the lock band (spec
    gate lock_band on |T / T_ref - 1|); NaN when the run ends unlocked (no such run, too few
    periods, no edge in the last three reference periods) or slips after it: a period outside
    the band once locked (issue 15, a slip must not read as lock), or the phase walking
    further against the reference than the gate lock_phase from the lock to the run's end
    (issue 17: a slip through periods each inside the band)."""
    per = np.diff(edges)
    if len(per) < 10 or edges[-1] < t_stop - 3 * tref:
        return float("nan")
    bad = np.array([not spec.passes("gates", "lock_band", 100 * abs(x / tref - 1)) for x in per])
    for i in range(len(bad) - LOCK_HOLD + 1):
        if not bad[i:i + LOCK_HOLD].any():
            slipped = bad[i:].any() or not spec.passes("gates", "lock_phase",
                                                        phase_span(edges[i:], tref))
            return float("nan") if slipped else float(edges[i])
    return float("nan")


def _lock_control(tstep: float, t_stop: float) -> str:
    """The lock transient's control: run to t_stop, or stop TAIL_US after VC has settled
    (SETTLE_*), checked every CHECK_US from FIRST_CHECK_US at a breakpoint; then the
    waveform and the averages over the last TAIL_US."""
    return "\n".join([
        f"let tnext = {FIRST_CHECK_US:g}u", "let quiet = 0", "let vprev = -1", "let tail = 0",
        "let done = 0", "stop when time > $&tnext", f"tran {tstep:g} {t_stop:g} 0 {tstep:g} uic",
        "dowhile done = 0",
        "  let tnow = time[length(time) - 1]",
        f"  if tnow > {t_stop - tstep:g} or tail = 1",
        "    let done = 1",
        "  else",
        "    let tfrom = tnow - 1u",
        "    meas tran vcw avg v(vc) from=$&tfrom to=$&tnow",
        "    meas tran vcwpp pp v(vc) from=$&tfrom to=$&tnow",
        f"    if vcwpp < {SETTLE_PP_V:g} and abs(vcw - vprev) < {SETTLE_DRIFT_V * CHECK_US:g}",
        "      let quiet = 1",
        "    end",
        "    let vprev = vcw",
        f"    let tnext = tnow + {CHECK_US:g}u",
        "    if quiet = 1",
        f"      let tnext = tnow + {TAIL_US:g}u",
        "      let tail = 1",
        "    end",
        "    delete all", "    stop when time > $&tnext", "    resume",
        "  end",
        "end",
        "let tend = time[length(time) - 1]", f"let tavg = tend - {TAIL_US:g}u", "print tend",
        "let data_rows = length(time)", "print data_rows",
        "wrdata lock.txt v(fb) v(vc) v(xpll.vout)",
        "meas tran idd avg i(VDD) from=$&tavg to=$&tend",
        "meas tran vcl avg v(vc) from=$&tavg to=$&tend",
        "meas tran vcpp pp v(vc) from=$&tavg to=$&tend"])


def lock(pd: PLLDesign, corner, run_dir: Path, short: bool = True,
         steps: int = STEPS_PER_PERIOD) -> dict:
    """Closed loop from a cold start (supply ramp, loop filter at 0 V) to the reference,
    stopped TAIL_US after VC settles (or at the run's longest). lock_time: end of the last
    VCO period outside the lock band (lock_time()). Locked VC and the PLL's supply current
    (VDD; the slave has its own VDDS) are averaged over the last TAIL_US."""
    cor = _corner(corner)
    run_dir = Path(run_dir)
    tref = 1 / pd.f_ref_hz
    t_stop = (SHORT_T_US if short else FULL_T_US) * 1e-6
    tstep = tref / steps
    tr = 1e-9
    body = "\n".join([
        _ramp(cor),
        f"VREF REF 0 PULSE(0 {cor.vdd:g} {0.3e-6:g} {tr:g} {tr:g} {tref / 2 - tr:g} {tref:g})",
        f"IICP VDD ICP {pd.icp_ua:g}u",
        f"VSIN SIN 0 {cor.vdd / 2:g}",
        f"VSAP SAP 0 {cor.vdd / 2:g}",
        f"XPLL REF ICP VCM SIN SAP VC FB VDD VDDS 0 {top.name(pd)}"])
    # the slave's f0 is slave_f0's AC bench at the locked VC: leave its devices out here
    tag = "lock" if steps == STEPS_PER_PERIOD else f"lock_{steps}"
    deck = _deck(run_dir, tag, cor, top.netlist(pd, with_slave=False), body,
                 _lock_control(tstep, t_stop))
    res, rt = _run(deck)
    t_stop = res["tend"]                       # where the run stopped (settled or at t_stop)
    t_avg = t_stop - TAIL_US * 1e-6
    a, _ = _load(deck.parent / "lock.txt")
    t, fb = a[:, 0], a[:, 1]
    edges = _rising(t, fb, cor.vdd / 2)
    per = np.diff(edges)
    lock_t = lock_time(edges, tref, t_stop)
    # the phase's walk after the lock (where there is one), for the datasheet and the check
    span = phase_span(edges[edges >= lock_t], tref) if lock_t == lock_t else float("nan")
    tail = per[edges[1:] > t_avg]
    vc = a[:, 2]
    off = np.nonzero(np.abs(vc - res["vcl"]) > VC_SETTLE_V)[0]
    vc_settle = float(t[off[-1] + 1]) if len(off) and off[-1] + 1 < len(t) else float("nan")
    return dict(corner=cor.name, lock_time_us=lock_t * 1e6, vc_locked=res["vcl"],
                vc_settle_us=vc_settle * 1e6, lock_phase_span=span,
                vc_ripple=res["vcpp"], idd_pll=-res["idd"],
                f_vco_end=float(1 / tail.mean()) if len(tail) else float("nan"),
                period_spread_pct=float(100 * np.ptp(tail) / tref) if len(tail) else float("nan"),
                t_stop_us=t_stop * 1e6, runtime_s=rt,
                trace=dict(t=t[::20], vc=a[::20, 2]), periods=dict(t=edges[1:], T=per))


# --------------------------------------------------------------------------------------
def slave_f0(pd: PLLDesign, vc: float, corner, run_dir: Path, short: bool = True,
             netlist: str | None = None) -> dict:
    """AC of the slave section biased through the same bias block at the locked VC:
    f0 where its AP phase is -90 deg (filter_bench.ap_phase), and the slave's bias current
    there (the bias the loop runs the slave at). netlist: the circuit to bench (default:
    pd's own, top.netlist without the loop)."""
    cor = _corner(corner)
    run_dir = Path(run_dir)
    vcm = cor.vdd / 2
    body = "\n".join([
        f"VDD VDD 0 {cor.vdd:g}", f"VCM VCM 0 {vcm:g}", f"VC VC 0 {vc:.6g}",
        f"XB VC IB1 IB2 IBI IBS VDD 0 {top.bias_name(pd)}",
        *(f"V{n} {n} 0 1.0" for n in ("IB1", "IB2", "IBI")),
        "IIN 0 SIN DC 0 AC 1", f"VAP SAP 0 {vcm:g}", "VIBS IBS IBSX 0",
        f"XS SIN VCM VCM VCM SAP IBSX VDD 0 {pd.slave.name}"])
    ppd = 100 if short else 400
    ctl = "\n".join(["op", "let ibslave = i(vibs)", "print ibslave",
                     f"ac dec {ppd} 100k 100Meg", *ap_phase("-i(vap)", "CM", "p"),
                     "meas ac fs when p=$&pt"])
    deck = _deck(run_dir, "slave", cor, netlist or top.netlist(pd, with_pll=False), body, ctl)
    res, rt = _run(deck)
    return dict(corner=cor.name, f0_slave=res["fs"], ib_slave=res["ibslave"],
                error_pct=100 * (res["fs"] * pd.divider / pd.f_ref_hz - 1), runtime_s=rt)


def slave_tran(pd: PLLDesign, vc: float, corner, run_dir: Path, f0: float) -> float:
    """The slave's f0 by another method than slave_f0's AC: small current sines at 0.95, 1
    and 1.05 f0 into the slave biased through the bias block at vc, its AP fitted over whole
    periods (crosscheck.fit), the -90 deg crossing interpolated."""
    from .. import crosscheck as xc
    cor = _corner(corner)
    vcm = cor.vdd / 2
    freqs = [0.95 * f0, f0, 1.05 * f0]
    body = "\n".join([
        f"VDD VDD 0 {cor.vdd:g}", f"VCM VCM 0 {vcm:g}", f"VC VC 0 {vc:.6g}",
        f"XB VC IB1 IB2 IBI IBS VDD 0 {top.bias_name(pd)}",
        *(f"V{n} {n} 0 1.0" for n in ("IB1", "IB2", "IBI")),
        "IIN 0 SIN SIN(0 1u 1meg)", f"VAP SAP 0 {vcm:g}",
        f"XS SIN VCM VCM VCM SAP IBS VDD 0 {pd.slave.name}"])
    ctl = []
    for k, f in enumerate(freqs):
        ctl += [f"alter @iin[sin] = [ 0 1u {f:.6g} ]",
                f"tran {1 / (f * xc.STEPS):.6g} {xc.tstop(f, f0):.6g}",
                "let apw = -i(vap)", f"wrdata sl_{k}.txt apw", "destroy all"]
    deck = _deck(run_dir, "slave_tran", cor, top.netlist(pd, with_pll=False), body,
                 "\n".join(ctl))
    _run(deck)
    pts = []
    for k, f in enumerate(freqs):
        a, _ = _load(deck.parent / f"sl_{k}.txt")
        _, ph, _ = xc.fit(a[:, 0], a[:, 1], f)
        pts.append({"f": f, "ap_deg": (ph + 270) % 360 - 270})
    return xc.f0_from_phase(pts)


# --------------------------------------------------------------------------------------
def bias_curve(pd: PLLDesign, corner, run_dir: Path, step: float = 0.02) -> dict:
    """DC sweep of the control voltage VC through the PLL's own bias block (V-to-I and
    splitter); every copy into a 1 V source (about where the sections' IB diodes sit).
    Returns VC and the slave's and one master section's bias current (A)."""
    cor = _corner(corner)
    body = "\n".join([f"VDD VDD 0 {cor.vdd:g}", "VC VC 0 0",
                      f"XB VC IB1 IB2 IBI IBS VDD 0 {top.bias_name(pd)}",
                      *(f"V{n} {n} 0 1.0" for n in ("IB1", "IB2", "IBI", "IBS"))])
    ctl = f"dc VC 0 {cor.vdd:g} {step:g}\nwrdata bias.txt i(VIBS) i(VIB1)"
    deck = _deck(run_dir, "bias", cor, top.bias_subckt(pd), body, ctl)
    _run(deck)
    a, _ = _load(deck.parent / "bias.txt")
    return dict(vc=a[:, 0], ib_slave=a[:, 1], ib_master=a[:, 2])


def vc_for(pd: PLLDesign, corner, run_dir: Path, ib_slave_ua: float) -> float:
    """The control voltage at which the bias block gives the slave ib_slave_ua (NaN when
    out of its range)."""
    b = bias_curve(pd, corner, run_dir)
    if not b["ib_slave"].min() <= ib_slave_ua * 1e-6 <= b["ib_slave"].max():
        return float("nan")
    return float(np.interp(ib_slave_ua * 1e-6, b["ib_slave"], b["vc"]))


def idd_op(pd: PLLDesign, corner, run_dir: Path, vc: float) -> float:
    """The PLL's VDD current (A) at the operating point with VC held at vc: the corner sweep's
    cheap estimate of the supply at lock (the ring at its DC point, the reference held low;
    its latches and the comparator sit at threshold, so it moves 2.67 .. 3.20 mA within 40 mV
    of VC at tt). The sign-off corners' figure is the lock transient's, and its cross-check
    idd_open's: 2 us of transient a point would cost the 405-point sweep hours."""
    cor = _corner(corner)
    body = "\n".join([f"VDD VDD 0 {cor.vdd:g}", f"VDDS VDDS 0 {cor.vdd:g}",
                      f"VCM VCM 0 {cor.vdd / 2:g}", "VREF REF 0 0", f"IICP VDD ICP {pd.icp_ua:g}u",
                      f"VCTL VC 0 {vc:.6g}", f"VSIN SIN 0 {cor.vdd / 2:g}",
                      f"VSAP SAP 0 {cor.vdd / 2:g}",
                      f"XPLL REF ICP VCM SIN SAP VC FB VDD VDDS 0 {top.name(pd)}"])
    deck = _deck(run_dir, "idd_op", cor, top.netlist(pd, with_slave=False), body,
                 "op\nlet iddop = -i(VDD)\nprint iddop")
    return _run(deck)[0]["iddop"]


def idd_open(pd: PLLDesign, corner, run_dir: Path, vc: float, t_us: float = 2.0) -> float:
    """The PLL's VDD current (A) with VC held at vc and the reference running: a transient of
    t_us from the supply ramp, the current averaged over its last microsecond (the ring
    oscillating near the reference, the PFD and charge pump switching). An estimate of the
    supply at lock by another deck and method than the lock transient's average (the
    cross-check of idd_pll)."""
    cor = _corner(corner)
    tref = 1 / pd.f_ref_hz
    tr = 1e-9
    body = "\n".join([_ramp(cor),
                      f"VREF REF 0 PULSE(0 {cor.vdd:g} {0.3e-6:g} {tr:g} {tr:g} {tref / 2 - tr:g} "
                      f"{tref:g})", f"IICP VDD ICP {pd.icp_ua:g}u", f"VCTL VC 0 {vc:.6g}",
                      f"VSIN SIN 0 {cor.vdd / 2:g}", f"VSAP SAP 0 {cor.vdd / 2:g}",
                      f"XPLL REF ICP VCM SIN SAP VC FB VDD VDDS 0 {top.name(pd)}"])
    tstep = tref / STEPS_PER_PERIOD
    ctl = (f"tran {tstep:g} {t_us:g}u 0 {tstep:g} uic\n"
           f"meas tran iddo avg i(VDD) from={t_us - 1:g}u to={t_us:g}u")
    deck = _deck(run_dir, "idd_open", cor, top.netlist(pd, with_slave=False), body, ctl)
    return -_run(deck)[0]["iddo"]


# --------------------------------------------------------------------------------------
def cp_mismatch(corner, run_dir: Path, short: bool = True, icp_ua: float | None = None,
                netlist: str | None = None) -> dict:
    """The charge pump's DC bench (pll/benches.py); the figure is the worst |I_UP - I_DN|
    over OUT = m .. VDD - m, m the block limit cp_range_margin (the control range the loop
    uses). netlist: the charge pump to bench (benches.charge_pump)."""
    icp_ua = PLLDesign().icp_ua if icp_ua is None else icp_ua
    r = benches.charge_pump(run_dir, corner, short=short, icp=icp_ua * 1e-6, netlist=netlist)
    c = r["curve"]
    m = spec.limits("blocks", "cp_range_margin")[1]
    sel = (c["v"] >= m - 1e-9) & (c["v"] <= r["vdd"] - m + 1e-9)
    return dict(corner=r["corner"], cp_mismatch=float(np.max(np.abs(c["mismatch_pct"][sel]))),
                mismatch_mid_pct=r["mismatch_mid_pct"], runtime_s=r["runtime_s"])


# --------------------------------------------------------------------------------------
def measure(corner, run_dir, short: bool = True, pd: PLLDesign | None = None) -> dict:
    """Spec figures of the PLL at one corner: slave_master_error (%), lock_time (us),
    cp_mismatch (%), idd_pll (A); plus the details behind them."""
    pd = pd or PLLDesign()
    cor = _corner(corner)
    run_dir = Path(run_dir)
    t0 = time.perf_counter()
    lk = lock(pd, cor, run_dir, short)
    out = dict(lock_time=lk["lock_time_us"], idd_pll=lk["idd_pll"], vc_locked=lk["vc_locked"],
               vc_settle_us=lk["vc_settle_us"], lock_phase_span=lk["lock_phase_span"],
               vc_ripple=lk["vc_ripple"], f_vco_end=lk["f_vco_end"],
               lock_runtime_s=lk["runtime_s"])
    if math.isnan(lk["lock_time_us"]):
        out["slave_master_error"] = float("nan")   # no lock: no locked control to read
    else:
        sl = slave_f0(pd, lk["vc_locked"], cor, run_dir, short)
        out.update(slave_master_error=sl["error_pct"], f0_slave=sl["f0_slave"],
                   ib_slave=sl["ib_slave"])
    cp = cp_mismatch(cor, run_dir, short, pd.icp_ua)
    out.update(cp_mismatch=cp["cp_mismatch"], runtime_s=time.perf_counter() - t0)
    return out
