"""Command line: filtertune generate | check | sweep | signoff | datasheet | unmet | corners |
robustness."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import check, datasheet, design, generate, mc, targets, unmet
from .kit import SIGNOFF, KitError, corner
from .ngspice import SimError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="filtertune", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("generate", help="write netlist, benches and views of a design")
    g.add_argument("config", type=Path)
    g.add_argument("--out", type=Path, required=True)
    lo, hi = targets.tuning_range(design.FilterDesign())
    g.add_argument("--f0", help=f"comma-separated f0 targets (Hz), {lo / 1e6:.3g} .. "
                               f"{hi / 1e6:.3g} MHz for the default section: one design each, "
                               "written to OUT/<name>_f<MHz>; C picked by the hand analysis at "
                               f"the base bias, or, where it would pass {design.C_MAX_PF:g} pF, "
                               f"C = {design.C_MAX_PF:g} pF and the bias lowered to the target "
                               f"(never under {targets.IB_TARGET_MIN_UA:g} uA). A target outside "
                               "is refused (exit 2, nothing written). On the schematic TAM/VM "
                               "HP gain rows fail at the 3.0 V sign-off corners for targets "
                               "below the default's f0 (README, Known open points)")
    w = sub.add_parser("sweep", help="generate and check many f0 targets in parallel")
    w.add_argument("config", type=Path)
    w.add_argument("--f0", required=True, help="comma-separated f0 targets (Hz)")
    w.add_argument("--out", type=Path, required=True)
    w.add_argument("--corners", default=",".join(SIGNOFF),
                   help="comma-separated corners of the spec table (default: all)")
    w.add_argument("--mc", type=int, default=30)
    w.add_argument("--scheduler", help="Dask scheduler address (default: local threads)")
    c = sub.add_parser("check", help="run the short benches and hold them against the spec")
    c.add_argument("dir", type=Path)
    c.add_argument("--corners", default=",".join(SIGNOFF),
                   help="comma-separated corners of the spec table (default: all)")
    c.add_argument("--full", action="store_true", help="full bench forms (datasheet)")
    c.add_argument("--mc", type=int, default=30, help="master-slave Monte Carlo samples")
    c.add_argument("--seed", type=int, default=1, help="first Monte Carlo seed")
    c.add_argument("--no-pll", action="store_true",
                   help="skip the PLL benches (their rows are reported as not run)")
    so = sub.add_parser("signoff", help="DRC (Magic, KLayout), LVS, RC extraction, "
                                        "post-layout benches; writes DIR/signoff.md")
    so.add_argument("dir", type=Path)
    ds = sub.add_parser("datasheet", help="datasheet.md with plots from a checked design")
    ds.add_argument("dir", type=Path)
    sub.add_parser("unmet", help="print the one list of unmet figures (spec/unmet.yaml)")
    cs = sub.add_parser("corners", help="corner sweep of the default section and the PLL "
                                        "blocks on the schematic; writes docs/corners.md")
    cs.add_argument("--run", type=Path, default=Path("build/corners"), help="run folder")
    cs.add_argument("--out", type=Path, default=Path("docs/corners.md"))
    cs.add_argument("--workers", type=int, help="parallel ngspice runs (default: every core)")
    cs.add_argument("--report-only", action="store_true",
                    help="write the report from RUN/corners.json without simulating")
    cs.add_argument("--styles", action="store_true",
                    help="also extract the sign-off set's layouts in every Magic style and "
                         "pick each corner's (RUN/styles.json)")
    rb = sub.add_parser("robustness", help="lock transients of the default PLL at every "
                                           "sign-off corner with each loop element at +-20 %%")
    rb.add_argument("--run", type=Path, default=Path("build/robustness"), help="run folder")
    rb.add_argument("--corners", default=",".join(SIGNOFF),
                    help="comma-separated corners of the spec table (default: all)")
    rb.add_argument("--workers", type=int, help="parallel ngspice runs (default: every core)")
    a = ap.parse_args(argv)
    if a.cmd == "unmet":
        print(unmet.text())
        return 0
    try:
        if a.cmd == "generate":
            d = design.load(a.config)
            if a.f0 is None:                   # `--f0 ""` is an empty list, refused below
                print(f"wrote {generate.generate(d, a.out)}")
                return _views_written([a.out])
            ds = [targets.plan(f, d) for f in _floats(a.f0)]     # all valid before any write
            for x in ds:
                print(f"wrote {generate.generate(x, a.out / x.name)} (C {x.c_pf} pF, IB {x.ib_ua} uA)")
            return _views_written([a.out / x.name for x in ds])
        if a.cmd == "sweep":
            return _sweep(a)
        if a.cmd == "signoff":
            from . import signoff_flow                 # needs magic, netgen, klayout
            d = design.load(a.dir / "design.yaml")
            # after a check of this folder, the sections are benched at its lock biases too
            figs = a.dir / "figures.json"
            pre = {k: f for k, f in signoff_flow.check_figures(
                json.loads(figs.read_text()), d).items() if "@" in k} if figs.exists() else None
            res = signoff_flow.signoff(a.dir / "signoff", d, pre=pre)
            return 0 if res["ok"] else 1
        if a.cmd == "robustness":
            from .pll import robustness
            from .pll.design import PLLDesign
            rows = robustness.run(PLLDesign(), _corner_list(a.corners), a.run, workers=a.workers)
            robustness.write(rows, a.run)
            print(f"wrote {a.run / 'robustness.md'}")
            return 1 if robustness.hunted(rows) else 0
        if a.cmd == "corners":
            return _corners(a)
        if a.cmd == "datasheet":
            print(f"wrote {datasheet.write(a.dir)}")
            return 0
        mc.validate(a.mc, a.seed)
        return check.check(a.dir, _corner_list(a.corners), a.full, a.mc, a.seed, not a.no_pll)
    except (ValueError, KitError, SimError, FileNotFoundError) as e:   # DesignError is a ValueError
        print(f"filtertune: error: {e}", file=sys.stderr)
        return 2


def _corner_list(text: str) -> list[str]:
    """The corners of `--corners`, each one of the spec table's (else KitError). An empty item
    is refused, not skipped, as in `--f0`: an empty list must not run no corner and pass."""
    items = [x.strip() for x in text.split(",")]
    if not all(items):
        raise design.DesignError(f"--corners = {text!r} is invalid: allowed comma-separated "
                                 "corners of the spec table, at least one, no item empty")
    return [corner(c).name for c in items]


def _floats(text: str) -> list[float]:
    """The f0 targets of `--f0`. An empty item is refused, not skipped: an empty list (`""`,
    `" , "`) or one cut short (`4e6,`) must not pass for fewer designs or the default one."""
    items = [x.strip() for x in text.split(",")]
    try:
        if all(items):
            return [float(x) for x in items]
    except ValueError:                 # not a number
        pass
    raise design.DesignError(f"--f0 = {text!r} is invalid: allowed comma-separated numbers (Hz), "
                             "at least one, no item empty")


def _corners(a) -> int:
    from . import corner_sweep
    from .kit import Corner
    res = json.loads((a.run / "corners.json").read_text()) if a.report_only else \
        corner_sweep.sweep(a.run, workers=a.workers)
    meta, styles = a.run / "meta.json", a.run / "styles.json"
    if a.styles:
        pts = {corner_sweep._name_of(r): r for r in res}
        study = corner_sweep.style_study(a.run / "styles", {
            n: Corner(n, fet=pts[n]["fet"], cap=pts[n]["cap"], temp=float(pts[n]["temp"]),
                      vdd=float(pts[n]["vdd"]), res=pts[n]["res"])
            for n in corner_sweep.choose(res)}, a.workers)
        styles.write_text(json.dumps(study, indent=1))
    a.out.write_text(corner_sweep.report(
        res, json.loads(meta.read_text()) if meta.exists() else None,
        json.loads(styles.read_text()) if styles.exists() else None))
    print(f"wrote {a.out}")
    return 0 if all("error" not in r for r in res) else 1


def _views_written(outs) -> int:
    """1, naming them, when a generated folder lacks a view (generate.missing_views)."""
    missing = [m for o in outs for m in generate.missing_views(o)]
    for m in missing:
        print(f"error: {m}", file=sys.stderr)
    return 1 if missing else 0


def _sweep(a) -> int:
    mc.validate(a.mc, 1)
    base = design.load(a.config)
    ds = [targets.plan(f, base) for f in _floats(a.f0)]
    ex = None
    if a.scheduler:
        from dask.distributed import Client          # only when a cluster is asked for
        ex = Client(a.scheduler).get_executor()
    rows = targets.run(ds, a.out, _corner_list(a.corners), a.mc, ex)
    if any(r["status"] not in ("pass", "not all measured") for r in rows):
        return 1
    return 3 if any(r["status"] != "pass" for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
