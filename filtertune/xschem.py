"""xschem views of the generated blocks: a symbol and a schematic per subcircuit.

The schematic is written from the same netlist the generator simulates: every device is the
kit's xschem symbol, and every pin carries a net label, so xschem netlists it back into the
same circuit (tests/test_xschem.py compares the two with netgen). Hierarchy is kept: the filter
schematic instantiates the EXCCTA's symbol.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import filter as flt
from .design import FilterDesign
from .kit import KitError, pdk_root

# Pin offsets of the kit's symbols (libs.tech/xschem/sky130_fd_pr/*.sym), in xschem units.
KIT_PINS = {
    "nfet_g5v0d10v5": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet_g5v0d10v5": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
}
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
STEP = 160       # grid pitch of placed instances
PINS_Y = 40      # pitch of a symbol's pins


def _subckts(netlist: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """name -> (pins, element lines as token lists) of every .subckt."""
    out, cur = {}, None
    for line in netlist.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            out[cur] = (tok[2:], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur:
            out[cur][1].append(tok)
    return out


def _label(x: float, y: float, net: str, n: int) -> str:
    return f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{n} sig_type=std_logic lab={net}}}"


def _instance(tok: list[str], x: int, y: int, n0: int) -> tuple[list[str], int]:
    """One element line as a placed symbol plus a label on each pin."""
    params = dict(t.split("=", 1) for t in tok if "=" in t)
    nodes = [t for t in tok[1:] if "=" not in t]
    model = nodes.pop()
    name = tok[0][1:]
    if model.startswith("sky130_fd_pr__"):
        kind = model[len("sky130_fd_pr__"):]
        pins = KIT_PINS[kind]
        if kind == "cap_mim_m3_1":
            attrs = f"name={name} model={kind} W={params['w']} L={params['l']} MF=1 spiceprefix=X"
        else:
            attrs = (f"name={name} model={kind} W={params['w']} L={params['l']} nf={params['nf']} "
                     f"mult=1 spiceprefix=X")
        sym = f"sky130_fd_pr/{kind}.sym"
        offs = list(pins.values())
    else:                                   # one of our own subcircuits
        sym, attrs = f"{model}.sym", f"name={tok[0]}"
        offs = [(-60, PINS_Y * k) for k in range(len(nodes))]
    lines = [f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}"]
    for k, (net, (dx, dy)) in enumerate(zip(nodes, offs)):
        lines.append(_label(x + dx, y + dy, net, n0 + k))
    return lines, n0 + len(nodes)


def schematic(name: str, pins: list[str], elements: list[list[str]]) -> str:
    lines, n, cols = [], 0, 8
    for k, p in enumerate(pins):                # ports as labelled iopins on the left edge
        lines.append(f"C {{iopin.sym}} -400 {k * PINS_Y} 0 0 {{name=p{k} lab={p}}}")
    for k, tok in enumerate(elements):
        x, y = (k % cols) * STEP, (k // cols) * STEP * 2
        inst, n = _instance(tok, x, y, n)
        lines += inst
    return HEADER + "\n".join(lines) + "\n"


def symbol(name: str, pins: list[str]) -> str:
    h = PINS_Y * len(pins)
    lines = [f"L 4 -40 -20 40 -20 {{}}", f"L 4 -40 {h} 40 {h} {{}}",
             f"L 4 -40 -20 -40 {h} {{}}", f"L 4 40 -20 40 {h} {{}}",
             f"T {{@symname}} -35 {h + 5} 0 0 0.2 0.2 {{}}", f"T {{@name}} -35 -40 0 0 0.2 0.2 {{}}"]
    for k, p in enumerate(pins):
        y = PINS_Y * k
        lines += [f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={p} dir=inout}}",
                  f"L 7 -60 {y} -40 {y} {{}}", f"T {{{p}}} -35 {y - 5} 0 0 0.15 0.15 {{}}"]
    k_line = (f'K {{type=subcircuit\nformat="@name @pinlist @symname"\n'
              f'template="name=x1"\n}}\n')
    return HEADER.replace("K {}\n", k_line) + "\n".join(lines) + "\n"


def write(d: FilterDesign, out: Path) -> list[Path]:
    """<sub>.sym and <sub>.sch for every subcircuit of the filter netlist."""
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, (pins, elements) in _subckts(flt.netlist(d)).items():
        for ext, text in (("sch", schematic(name, pins, elements)), ("sym", symbol(name, pins))):
            paths.append(out / f"{name}.{ext}")
            paths[-1].write_text(text)
    return paths


def netlist(sch: Path, out_dir: Path) -> Path:
    """Netlist a schematic with xschem (batch) and the kit's xschemrc; as a .subckt."""
    exe = shutil.which("xschem")
    if not exe:
        raise KitError("xschem is not on PATH")
    rc = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    out_dir.mkdir(parents=True, exist_ok=True)
    sch, out_dir = sch.resolve(), out_dir.resolve()
    # xschem keeps state in ~/.xschem and exits 1 without a netlist where that folder is
    # missing, or when many runs start at once with file-based undo (shared/notes): each run
    # gets a home of its own in its run folder and in-memory undo
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out_dir),
           "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{sch.parent}", str(sch)]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=sch.parent,
                          env={**os.environ, "HOME": str(home)})
    spice = out_dir / (sch.stem + ".spice")
    if proc.returncode != 0 or not spice.exists():
        raise KitError(f"xschem could not netlist {sch}:\n{(proc.stdout + proc.stderr)[-800:]}")
    # xschem writes the top level as a commented subcircuit; make it a real one
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", spice.read_text(), flags=re.M)
    spice.write_text(text)
    return spice
