"""Mismatch Monte Carlo of the master-slave pair as the PLL builds it, at its locked control.

The PLL's own bias block (V-to-I and splitter, pll/top.bias_subckt: split_master units per
master section, split_slave units for the slave) is driven at the loop's locked control voltage
VC; its copies bias the two master sections of the VCO and the slave. One ngspice process runs
every sample (the model library loads once): `setseed`, `reset`, then AC of the three
sections; each sample is a new, reproducible draw of the kit's mismatch models (the corner's
mismatch section, Corner.with_mismatch).

The figure bounds the slave's f0 error against the PLL's reference, systematic and random
together. Without mismatch (`alterparam MC_MM_SWITCH=0`, in the same deck) the slave's f0 at
the locked VC is e0 off the reference (the AC figure of row slave_master_error). With a
sample's mismatch the master ring, whose frequency goes as sqrt(f1 f2) of its two sections
(two first-order all-passes reach -180 deg where atan(f/f1) + atan(f/f2) = 90 deg), would run
off the reference by sqrt(f1 f2)/sqrt(f1_0 f2_0); the loop moves VC until it is back, which
moves every copy's f0 alike, so the sample's slave error is
    e = (1 + e0) (fs / sqrt(f1 f2)) / (fs_0 / sqrt(f1_0 f2_0)) - 1
(docs/hand_analysis.md, Master-slave error). The row is |mean| + 3 sigma of e over the samples.
"""
from __future__ import annotations

import re
import statistics
from pathlib import Path

from . import filter as flt
from . import ngspice
from .design import DesignError
from .filter_bench import ap_phase
from .kit import Corner, write_dut

FIGURES = ("slave_master_mc",)   # spec figures this bench measures
# Sample k of seed S draws with ngspice seed S * SEED_STRIDE + k, so two seeds give disjoint
# sample sets (seed + k made seeds 1 and 2 share 29 of 30 samples) as long as runs <= stride.
# ngspice takes seeds 1 .. 2**31 - 1 (`setseed 0` is ignored with a warning): the top seed's
# last sample, 1 000 000 999, is inside.
SEED_STRIDE = 1000
SEED_MIN, SEED_MAX = 1, 1_000_000
SECTIONS = ("M1", "M2", "S")     # the VCO's two master sections and the slave


def validate(runs: int, seed: int) -> None:
    if not 2 <= runs <= SEED_STRIDE:
        raise DesignError(f"--mc = {runs} is invalid: allowed 2 .. {SEED_STRIDE} samples")
    if not SEED_MIN <= seed <= SEED_MAX:
        raise DesignError(f"--seed = {seed} is invalid: allowed {SEED_MIN} .. {SEED_MAX}")


def seeds(seed: int, samples) -> list[int]:
    """The ngspice seed of each sample k of `seed`: seed * SEED_STRIDE + k."""
    return [seed * SEED_STRIDE + k for k in samples]


def _ac(tag: str) -> list[str]:
    """AC of the three sections and their AP -90 deg frequencies f<section><tag>."""
    out = ["ac dec 40 100k 50Meg"]      # the slaves' f0 at lock: 8 MHz
    for s in SECTIONS:
        out += [*ap_phase(f"-i(vap{s})", "CM", f"p{s}"), f"meas ac f{s}{tag} when p{s}=$&p{s}t"]
    return out


def _circuit(pd, c: Corner, vc: float, title: str) -> list[str]:
    """The bias block at VC and the three sections with their AC sources and output loads."""
    from .pll import top
    vcm = c.vdd / 2
    m, s = pd.section.name, pd.slave.name
    secs = {"M1": ("IB1", m), "M2": ("IB2", m), "S": ("IBS", s)}
    lines = [f"* {title}, master {m} (x2), slave {s}, VC = {vc:.4g} V", ".include corner.lib",
             ".include dut.spice", f".temp {c.temp:g}",
             f"VDD VDD 0 {c.vdd:g}", f"VCM VCM 0 {vcm:g}", f"VC VC 0 {vc:.6g}",
             f"XB VC IB1 IB2 IBI IBS VDD 0 {top.bias_name(pd)}", "VIBI IBI 0 1.0"]
    for k, (ib, sub) in secs.items():
        lines += [f"IIN{k} 0 IN{k} DC 0 AC 1",
                  *(f"V{o}{k} {o}{k} 0 {vcm:g}" for o in ("HP", "LP", "AP")),
                  f"X{k} IN{k} VCM HP{k} LP{k} AP{k} {ib} VDD 0 {sub}"]
    return lines


def dut_netlist(pd) -> str:
    """The Monte Carlo's circuit: the master section, the slave and the bias block."""
    from .pll import top
    return flt.netlist(pd.section) + flt.netlist(pd.slave) + top.bias_subckt(pd)


def nominal_nodes(pd, c: Corner, run_dir: Path, vc: float, dut: str | None = None
                  ) -> dict[str, float]:
    """The node voltages of the circuit without mismatch at VC (a deck of its own in
    run_dir/op): each sample's operating point starts from them. From zero, every sample's
    took gmin stepping, about three quarters of its time (issue 23). dut: as run()'s."""
    d = Path(run_dir) / "op"
    write_dut(d, dut or dut_netlist(pd), c.with_mismatch())
    deck = d / "op.cir"
    deck.write_text("\n".join(_circuit(pd, c, vc, "Monte Carlo: operating point without "
                                                   "mismatch")
                              + [".control", "alterparam MC_MM_SWITCH=0", "reset", "op",
                                 "print all", ".endc", ".end", ""]))
    return ngspice.node_voltages(ngspice.run_log(deck)[1])


def deck(pd, c: Corner, vc: float, seed: int, samples, nodes: dict[str, float]) -> str:
    """The Monte Carlo deck of the given sample numbers of `seed`; `nodes` (nominal_nodes)
    are its operating points' nodesets. Each sample's ngspice seed is written whole by Python
    (`foreach` over the words): until issue 37 the deck computed it as a vector and handed
    `$&s` to setseed, which ngspice prints with six digits, so from seed 1000 on (1e6 and
    more) every sample read as `setseed 1.218E+06`, that is seed 1: one draw, repeated. Each
    sample echoes the seed ngspice then holds ($rndseed), which parse() holds against it."""
    ks = list(samples)
    lines = _circuit(pd, c, vc, f"Monte Carlo: samples {ks[0]} .. {ks[-1]} of seed {seed}") + [
        f".options reltol={ngspice.RELTOL_FROM_NODESET:g}",
        *(f".nodeset v({n})={v:.6g}" for n, v in sorted(nodes.items()))]
    return "\n".join(lines + [
        ".control", "alterparam MC_MM_SWITCH=0", "reset", *_ac("0"),
        "echo MCNOM $&fM10 $&fM20 $&fS0", "destroy all", "alterparam MC_MM_SWITCH=1",
        f"foreach sd {' '.join(map(str, seeds(seed, ks)))}",
        "  setseed $sd", "  reset", *(f"  {x}" for x in _ac("")),
        "  echo MCRUN $rndseed $&fM1 $&fM2 $&fS", "  destroy all", "end",
        ".endc", ".end", ""])


def parse(log: str, want: list[int], where) -> tuple[tuple[float, float, float],
                                                     list[tuple[int, float, float, float]]]:
    """The mismatch-free (f1, f2, fs) and the samples' (seed, f1, f2, fs) a Monte Carlo deck
    echoed (MCNOM, MCRUN): one of the first; one of the second per seed of `want`, in its
    order, each echoing the seed ngspice held (a setseed it ignored or read otherwise shows
    as another); every frequency finite and positive; as many distinct samples as seeds
    (a draw repeated is no sample). Else SimError naming `where` (the deck)."""
    nom = re.findall(r"^MCNOM (\S+) (\S+) (\S+)\s*$", log, re.M)
    raw = re.findall(r"^MCRUN (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
    if len(nom) != 1 or len(raw) != len(want):
        raise ngspice.SimError(f"Monte Carlo: {len(nom)} nominal line(s) and {len(raw)} of "
                               f"{len(want)} samples came back ({where})")
    try:
        f0 = tuple(float(x) for x in nom[0])
        rows = [(int(k), float(a), float(b), float(s)) for k, a, b, s in raw]
    except ValueError as e:
        raise ngspice.SimError(f"Monte Carlo: a line that is not numbers in {where} ({e})") from None
    ngspice.check_draws(f"Monte Carlo {where}", want, [r[0] for r in rows],
                        [r[1:] for r in rows])
    fs = [x for r in rows for x in r[1:]] + list(f0)
    if not all(0 < x < float("inf") for x in fs):
        raise ngspice.SimError(f"Monte Carlo: frequencies not finite and positive in {where}")
    return f0, rows


def run(pd, c: Corner, run_dir: Path, vc: float, runs: int = 30, seed: int = 1,
        dut: str | None = None) -> dict:
    """The slave's f0 error against the reference over `runs` mismatch samples at control
    voltage vc (the module's docstring): mean, sigma, worst, |mean| + 3 sigma (%), and e0,
    the error without mismatch. dut: the netlist of the sections and the bias block to bench
    (default: pd's own, dut_netlist)."""
    validate(runs, seed)
    dut = dut or dut_netlist(pd)
    nodes = nominal_nodes(pd, c, run_dir, vc, dut)
    write_dut(run_dir, dut, c.with_mismatch())
    path = run_dir / "mc.cir"
    path.write_text(deck(pd, c, vc, seed, range(runs), nodes))
    _, log = ngspice.run_log(path)
    (f1, f2, fs0), rows = parse(log, seeds(seed, range(runs)), path)
    ratio0 = fs0 / (f1 * f2) ** 0.5
    e0 = fs0 * pd.divider / pd.f_ref_hz - 1
    err = [100 * ((1 + e0) * fs / (a * b) ** 0.5 / ratio0 - 1) for _, a, b, fs in rows]
    mean, sd = statistics.fmean(err), statistics.stdev(err)
    if not sd > 0:
        raise ngspice.SimError(f"Monte Carlo: sigma {sd} over {runs} samples in {path}")
    return {"mc_runs": runs, "mc_seed": seed, "mc_vc": vc, "mc_ratio0": ratio0,
            "mc_e0": 100 * e0, "mc_mean": mean, "mc_sigma": sd, "mc_worst": max(err, key=abs),
            "slave_master_mc": abs(mean) + 3 * sd,
            "mc_f0_master": [(a * b) ** 0.5 for _, a, b, _ in rows], "mc_err": err,
            "mc_samples": [[a, b, fs] for _, a, b, fs in rows]}


def rerun(pd, c: Corner, run_dir: Path, vc: float, seed: int, samples: tuple[int, ...]
          ) -> list[list[float]]:
    """The (f1, f2, fs) of the given samples of `seed`, each in a deck of its own (the same
    ngspice seed as run() gives it): the Monte Carlo's draws are the samples' own."""
    out = []
    nodes = nominal_nodes(pd, c, run_dir, vc)
    for k in samples:
        d = Path(run_dir) / f"sample_{k}"
        write_dut(d, dut_netlist(pd), c.with_mismatch())
        (d / "mc.cir").write_text(deck(pd, c, vc, seed, (k,), nodes))
        _, log = ngspice.run_log(d / "mc.cir")
        _, rows = parse(log, seeds(seed, (k,)), d / "mc.cir")
        out.append(list(rows[0][1:]))
    return out
