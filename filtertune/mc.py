"""Mismatch Monte Carlo of a master and a slave section sharing one bias.

One ngspice process runs every sample (the model library loads once): `setseed`, `reset`,
then AC of both sections; each sample is a new, reproducible draw of the kit's mismatch
models (the tt_mm family: Corner(mismatch=True)). The figure is the slave's AP f0 against the
master's, in percent.
"""
from __future__ import annotations

import re
import statistics
from pathlib import Path

from . import filter as flt
from . import ngspice
from .design import DesignError, FilterDesign
from .kit import Corner, fet

FIGURES = ("slave_master_mc",)   # spec figures this bench measures
SPLIT_UNITS = 16   # PMOS units per bias copy: 0.4 % mismatch each (docs/hand_analysis.md)
# Sample k of seed S draws with ngspice seed S * SEED_STRIDE + k, so two seeds give disjoint
# sample sets (seed + k made seeds 1 and 2 share 29 of 30 samples) as long as runs <= stride.
SEED_STRIDE = 1000
SEED_MAX = 1_000_000


def bias_split(d: FilterDesign, n: int) -> str:
    """Copies of one reference current (sunk into IREF) as n currents sourced into IB1..IBn,
    from kit devices: NMOS diode -> NMOS copy -> PMOS diode -> n PMOS copies."""
    bn, bp = d.sizes.bias_n, d.sizes.bias_p
    outs = " ".join(f"IB{k}" for k in range(1, n + 1))
    lines = [f".subckt {d.name}_split IREF {outs} VDD VSS",
             fet("MN0", "IREF", "IREF", "VSS", "VSS", "n", bn.w, bn.l, bn.nf, SPLIT_UNITS),
             fet("MN1", "PR", "IREF", "VSS", "VSS", "n", bn.w, bn.l, bn.nf, SPLIT_UNITS),
             fet("MP0", "PR", "PR", "VDD", "VDD", "p", bp.w, bp.l, bp.nf, SPLIT_UNITS)]
    lines += [fet(f"MP{k}", f"IB{k}", "PR", "VDD", "VDD", "p", bp.w, bp.l, bp.nf, SPLIT_UNITS)
              for k in range(1, n + 1)]
    return "\n".join(lines + [f".ends {d.name}_split", ""])


def validate(runs: int, seed: int) -> None:
    if not 2 <= runs <= SEED_STRIDE:
        raise DesignError(f"--mc = {runs} is invalid: allowed 2 .. {SEED_STRIDE} samples")
    if not 0 <= seed <= SEED_MAX:
        raise DesignError(f"--seed = {seed} is invalid: allowed 0 .. {SEED_MAX}")


def deck(master: FilterDesign, slave: FilterDesign, c: Corner, runs: int, seed: int) -> str:
    vcm = c.vdd / 2
    loads = [f"V{o}{s} {o}{s} 0 {vcm:g}" for s in "MS" for o in ("HP", "LP", "AP")]
    return "\n".join([
        f"* Monte Carlo: {runs} samples from seed {seed}, master {master.name}, slave {slave.name}",
        ".include corner.lib", ".include dut.spice", f".temp {c.temp:g}",
        f"VDD VDD 0 {c.vdd:g}", f"VCM VCM 0 {vcm:g}", f"IREF VDD IREF {master.ib_ua:g}u",
        f"XB IREF IBM IBS VDD 0 {master.name}_split",
        "IINM 0 INM DC 0 AC 1", "IINS 0 INS DC 0 AC 1", *loads,
        f"XM INM VCM HPM LPM APM IBM VDD 0 {master.name}",
        f"XS INS VCM HPS LPS APS IBS VDD 0 {slave.name}",
        ".control", "let k = 0",
        f"dowhile k < {runs}",
        f"  let s = {seed * SEED_STRIDE} + k",
        "  setseed $&s", "  reset",
        "  ac dec 40 100k 300Meg",
        "  let rm = cph(-i(vapm))", "let pm = 180/pi*(rm - rm[0])",
        "  let rs = cph(-i(vaps))", "let ps = 180/pi*(rs - rs[0])",
        "  meas ac fm when pm=-90", "  meas ac fs when ps=-90",
        "  echo MCRUN $&k $&fm $&fs",
        "  destroy all", "  let k = k + 1", "end", ".endc", ".end", ""])


def run(master: FilterDesign, slave: FilterDesign, c: Corner, run_dir: Path,
        runs: int = 30, seed: int = 1) -> dict:
    """Slave-to-master f0 error over `runs` mismatch samples: mean, sigma, worst, 3 sigma (%)."""
    validate(runs, seed)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "corner.lib").write_text(c.with_mismatch().lib_text())
    (run_dir / "dut.spice").write_text(flt.netlist(master) + flt.netlist(slave)
                                       + bias_split(master, 2))
    path = run_dir / "mc.cir"
    path.write_text(deck(master, slave, c, runs, seed))
    _, log = ngspice.run_log(path)
    rows = [(int(float(k)), float(fm), float(fs))
            for k, fm, fs in re.findall(r"^MCRUN (\S+) (\S+) (\S+)", log, re.M)]
    if len(rows) != runs:
        raise ngspice.SimError(f"Monte Carlo: {len(rows)} of {runs} samples came back ({path})")
    err = [100 * (fs / fm - 1) for _, fm, fs in rows]
    mean, sd = statistics.fmean(err), statistics.stdev(err)
    return {"mc_runs": runs, "mc_seed": seed, "mc_mean": mean, "mc_sigma": sd,
            "mc_worst": max(err, key=abs), "slave_master_mc": abs(mean) + 3 * sd,
            "mc_f0_master": [fm for _, fm, _ in rows], "mc_err": err}
