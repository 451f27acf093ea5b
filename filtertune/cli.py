"""Command line: filtertune generate | check | datasheet."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import check, datasheet, design, generate
from .kit import KitError
from .ngspice import SimError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="filtertune", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("generate", help="write netlist, benches and views of a design")
    g.add_argument("config", type=Path)
    g.add_argument("--out", type=Path, required=True)
    c = sub.add_parser("check", help="run the short benches and hold them against the spec")
    c.add_argument("dir", type=Path)
    c.add_argument("--corners", default="tt,ss_hot,ff_cold")
    c.add_argument("--full", action="store_true", help="full bench forms (datasheet)")
    c.add_argument("--mc", type=int, default=30, help="master-slave Monte Carlo samples")
    c.add_argument("--seed", type=int, default=1, help="first Monte Carlo seed")
    ds = sub.add_parser("datasheet", help="datasheet.md with plots from a checked design")
    ds.add_argument("dir", type=Path)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "generate":
            d, slave = design.load(a.config), design.load_slave(a.config)
            print(f"wrote {generate.generate(d, a.out, slave)}")
            return 0
        if a.cmd == "datasheet":
            print(f"wrote {datasheet.write(a.dir)}")
            return 0
        if a.mc < 2:
            raise design.DesignError(f"--mc = {a.mc} is invalid: allowed >= 2 samples")
        return check.check(a.dir, [s for s in a.corners.split(",") if s], a.full, a.mc, a.seed)
    except (ValueError, KitError, SimError, FileNotFoundError) as e:   # DesignError is a ValueError
        print(f"filtertune: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
