"""SKY130A facts the generator relies on: model files, corners, device instance lines.

Everything that names a kit file or a kit device lives here, so a kit move touches one module.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, replace
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Rule/model limits of the 3.3 V (g5v0d10v5) devices and the MIM cap, um.
L_MIN = 0.5
W_MIN = 0.42
MIM_MIN_SIDE = 1.0          # capm.1 width
MIM_MAX_SIDE = 30.0         # largest unit plate the generator draws; bigger C tiles units
MIM_DENSITY_FF_UM2 = 2.0    # sw_cap_mim_ca, parameters_cap_nom.spice
MIM_DW_UM = 0.15            # sw_cap_mim_dw: drawn-to-effective side growth


class KitError(RuntimeError):
    """The process kit or a field tool is missing."""


def pdk_name() -> str:
    """The process kit the spec table is written for (`PDK:`)."""
    from . import spec
    return spec.load()["PDK"]


def pdk_root() -> Path:
    name = pdk_name()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: point it at the folder that holds {name}")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} has no {name} folder")
    return path


def combined_dir() -> Path:
    return pdk_root() / "libs.tech" / "combined"


@dataclass(frozen=True)
class Corner:
    """A PVT corner: FET process section, MIM cap and resistor corners, temperature, supply,
    and the Magic extraction style its post-layout netlist is extracted with."""
    name: str
    fet: str = "tt"      # tt ss ff sf fs
    cap: str = "nom"     # nom low high
    temp: float = 27.0
    vdd: float = 3.3
    mismatch: bool = False
    res: str = "nom"     # nom low high
    extraction: str = "ngspice()"   # sky130A.tech: ngspice() nominal; (hrhc) (lrlc) (hrlc) (lrhc)

    def with_mismatch(self) -> "Corner":
        return replace(self, mismatch=True)

    def lib_text(self) -> str:
        """The model set of this corner, composed from the kit's continuous files.

        The kit's .lib sections pair a FET corner only with nominal caps and resistors;
        f0 = gm/(2 pi C) moves with both, so the corners compose FET, cap and resistor files.
        """
        c = combined_dir() / "continuous"
        lines = [
            f".param MC_MM_SWITCH={1 if self.mismatch else 0}",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1",
            f".include {c}/parameters_fet_{self.fet}.spice",
            f".include {c}/parameters_res_{self.res}.spice",
            f".include {c}/parameters_cap_{self.cap}.spice",
        ]
        for m in ("global", "fet", "resistors", "capacitors", "diodes"):
            lines.append(f".include {c}/models_{m}.spice")
        return "\n".join(lines) + "\n"


def _spec_corners() -> dict[str, Corner]:
    """The PVT corners of the specification table (spec/datasheet.yaml, `corners`).
    Why these extremes: docs/hand_analysis.md, section Corners."""
    from . import spec
    return {name: Corner(name, fet=c["fet"], cap=c["cap"], temp=float(c["temperature"]),
                         vdd=float(c["vdd"]), res=c["res"], extraction=c["extraction"])
            for name, c in spec.load()["corners"].items()}


CORNERS = _spec_corners()
SIGNOFF = tuple(CORNERS)        # every corner of the spec table is a sign-off corner


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def fet(name: str, d: str, g: str, s: str, b: str, kind: str, w: float, l: float,
        nf: int = 1, m: int = 1) -> str:
    """Instance line(s) of a kit FET. w is the total width over all fingers (um).

    A multiplier m is written as m separate instances, not as `m=`: the kit's mismatch
    term divides by sqrt(mult), so an `m=N` device would get one unit-sized random draw
    (measured: docs/device_data.md); separate instances draw independently, as the
    layout's separate devices do, and netgen merges them in LVS.
    """
    model = {"n": NFET, "p": PFET}[kind]
    # Junction area and perimeter as drawn: nf+1 strips of 0.29 um contacted diffusion
    # shared between fingers, the inner ones alternating; drains take floor((nf+1)/2).
    wf = w / nf
    nd, ns = (nf + 1) // 2, nf + 1 - (nf + 1) // 2
    ad, as_ = round(0.29 * wf * nd, 4), round(0.29 * wf * ns, 4)
    pd, ps = round((0.58 + 2 * wf) * nd, 4), round((0.58 + 2 * wf) * ns, 4)
    line = (f"{model} w={w:g} l={l:g} nf={nf} "
            f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")
    names = [name] if m == 1 else [f"{name}_{i}" for i in range(m)]
    return "\n".join(f"X{n} {d} {g} {s} {b} {line}" for n in names)


def merged(netlist: str) -> str:
    """The netlist with each set of FET instances alike in every node and size written as one
    `m=N` instance, at the place of the first. Exact where the kit's mismatch is off (the
    separate instances of fet() exist for a Monte Carlo's independent draws), and cheaper:
    ngspice evaluates every instance, and the PLL's 575 unit FETs are 212 instances merged
    (its tt lock transient 233 s against 1071 s, VC and the supply the same to 1e-5)."""
    out, first = [], {}
    for ln in netlist.splitlines():
        low = ln.lower()
        if low.startswith((".subckt", ".ends")):
            first = {}                        # merge within one subcircuit only
        head, _, rest = ln.partition(" ")
        if head[:1] in "Xx" and (NFET in rest or PFET in rest) and " m=" not in rest:
            if rest in first:
                out[first[rest]][1] += 1
                continue
            first[rest] = len(out)
        out.append([ln, 1])
    return "\n".join(ln if n == 1 else f"{ln} m={n}" for ln, n in out) + "\n"


def write_dut(run_dir: Path, netlist: str, c: "Corner", name: str = "dut.spice") -> None:
    """A bench folder's dut.spice (or the file named) and corner.lib: the netlist merged
    (merged()) unless the corner draws mismatch."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / name).write_text(netlist if c.mismatch else merged(netlist))
    (run_dir / "corner.lib").write_text(c.lib_text())


def mim(name: str, top: str, bot: str, w: float, l: float, m: int = 1) -> str:
    """cap_mim_m3_1 instance(s): c0 is the top plate (met4), c1 the met3 bottom plate.
    Unit plates are separate instances for the same reason as in fet()."""
    names = [name] if m == 1 else [f"{name}_{i}" for i in range(m)]
    return "\n".join(f"X{n} {top} {bot} {MIM} w={w:g} l={l:g}" for n in names)


def mim_cap_f(w: float, l: float, m: int = 1, density: float = MIM_DENSITY_FF_UM2) -> float:
    """Nominal capacitance of a drawn MIM plate, F."""
    return m * density * 1e-15 * (w + MIM_DW_UM) * (l + MIM_DW_UM)
