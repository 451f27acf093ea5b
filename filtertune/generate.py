"""`filtertune generate`: write every view of a design into a folder, atomically.

Views are written into a temporary sibling folder and moved into place only when all of
them are complete, so an invalid design or an interrupted run leaves nothing half-written.
"""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

import yaml

from . import filter as flt
from . import behav, filter_bench, kit, xschem
from .design import DesignError, FilterDesign


def write_views(d: FilterDesign, out: Path) -> None:
    doc = {"filter": d.to_dict()}
    (out / "design.yaml").write_text(yaml.safe_dump(doc, sort_keys=False))
    (out / f"{d.name}.spice").write_text(flt.netlist(d))
    behav.write(d, out)               # the behavioural model (Verilog-A), same pins as the netlist
    # The full-form benches at tt, ready to run by hand (ngspice -b) or by `filtertune check`.
    filter_bench.write_benches(d, kit.corner("tt"), out / "benches", filter_bench.FULL)
    xschem.write(d, out / "xschem")
    _write_pll(d, out)
    from .layout import block                          # GDS and LEF (klayout.db, Magic)
    try:
        block.write_lef(block.write_gds(d, out), d, out)
    except block.Unsupported as e:     # a device the generator cannot draw (e.g. a pair off its rail)
        (out / "NO_LAYOUT.txt").write_text(f"no GDS/LEF for {d.name}: {e}\n")


def _write_pll(d: FilterDesign, out: Path) -> None:
    """The tuning PLL around this section: VCO of two of its sections, slave, loop. The
    reference follows the section's hand f0 (8 MHz for the default design, whose loop
    `filtertune check` locks at every sign-off corner, writing its decks)."""
    from .design import f0_hand
    from .pll import top
    from .pll.design import PLLDesign
    f_ref = 8e6 * f0_hand(d) / f0_hand(FilterDesign())
    (out / "pll").mkdir()
    try:
        pd = PLLDesign(f_ref_hz=round(f_ref, -3), section=d.with_(name=f"{d.name}_vco"),
                       slave=d.with_(name=f"{d.name}_slave"))
    except DesignError as e:      # the filter is valid; only its PLL is out of the PLL's range
        (out / "pll" / "NOT_GENERATED.txt").write_text(f"no PLL view for {d.name}: {e}\n")
        return
    (out / "pll" / f"{d.name}_pll.spice").write_text(top.netlist(pd))


# the notes write_views leaves where a view could not be drawn or derived
NOT_WRITTEN = ("NO_LAYOUT.txt", "pll/NOT_GENERATED.txt")


def missing_views(out: Path) -> list[str]:
    """What a generated folder says it does not hold: each note's text."""
    return [(Path(out) / n).read_text().strip() for n in NOT_WRITTEN if (Path(out) / n).exists()]


def generate(d: FilterDesign, out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        write_views(d, tmp)
        if out.exists():
            shutil.rmtree(out)
        tmp.rename(out)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return out
