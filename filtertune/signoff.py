"""Sign-off runners: Magic/KLayout DRC, Magic LVS and RC extraction, netgen LVS.

Each runner writes its scripts, logs and outputs in a work folder under the given out
dir (use /work/main/build/...), never in the source tree. Command sequences follow
/work/shared/notes/signoff-flow.md.
"""
from __future__ import annotations

import re
import shutil
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import profile
from .kit import KitError, pdk_root

BUILD = Path(__file__).resolve().parent.parent / "build"


def _tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KitError(f"{name} is not on PATH: install it to run sign-off")
    return path


def _kit_file(rel: str) -> Path:
    path = pdk_root() / "libs.tech" / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def _workdir(out_dir, tag: str) -> Path:
    base = Path(out_dir).resolve() if out_dir else BUILD / "signoff"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=base))


# the profile's kind of a run, from its work folder's prefix (_workdir's tag)
KINDS = {"magic_drc": "DRC (Magic)", "klayout_drc": "DRC (KLayout)", "ext_lvs": "extraction (LVS)",
         "ext_rc": "extraction (RC)", "lvs": "LVS (netgen)", "lef": "LEF (Magic)"}


def _run(cmd: list[str], cwd: Path, log: str) -> str:
    t0 = time.time()
    name = Path(cwd).name          # mkdtemp's suffix may hold "_": match the tag as a prefix
    tag = max((t for t in KINDS if name.startswith(t + "_")), key=len, default=None)
    p = profile.run(cmd, cwd, kind=KINDS[tag] if tag else f"other ({Path(cmd[0]).name})")
    text = p.stdout + p.stderr
    (cwd / log).write_text(text + f"\n# exit {p.returncode}, {time.time() - t0:.2f} s\n")
    if p.returncode != 0:
        raise RuntimeError(f"{cmd[0]} failed ({p.returncode}), see {cwd / log}:\n{text[-2000:]}")
    return text


def _magic(script: str, wd: Path, log: str) -> str:
    rc = _kit_file("magic/sky130A.magicrc")
    (wd / "run.tcl").write_text(script + "\nquit -noprompt\n")
    return _run([_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"], wd, log)


def _read(gds, top) -> str:
    """The head of every Magic script: read the GDS, load its top cell. A GDS that is not
    there raises here; a top cell the file does not hold stops Magic with exit 3, as `load`
    of an absent cell makes an empty one, on which DRC counts 0 and extraction finds nothing."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    # no `gds flatglob`: it hid 118 errors in the notes' measurement
    return (f"gds read {gds}\n"
            f"if {{[lsearch -exact [cellname list allcells] {top}] < 0}} "
            f"{{puts \"no cell {top} in {gds}\"; exit 3}}\n"
            f"load {top}\nselect top cell\n")


def drc_count(text: str, log: Path) -> int:
    """The count of Magic's own `DRCCOUNT n` line (the last one); none, or one that is not a
    whole number, fails naming the log."""
    m = re.findall(r"^DRCCOUNT(.*)$", text, re.M)
    if not m:
        raise RuntimeError(f"magic DRC gave no count, see {log}")
    if not re.fullmatch(r"\d+", m[-1].strip()):
        raise RuntimeError(f"magic DRC count {m[-1].strip()!r} is not a number, see {log}")
    return int(m[-1])


def magic_drc(gds, top: str, out_dir=None) -> tuple[int, list[str]]:
    """Magic full-deck DRC: (error count, messages "rule: box ...")."""
    _tool("magic"), _kit_file("magic/sky130A.magicrc")
    wd = _workdir(out_dir, "magic_drc")
    script = _read(gds, top) + (
        "drc style drc(full)\ndrc euclidean on\ndrc check\ndrc catchup\n"
        "set n [drc list count total]\nputs \"DRCCOUNT $n\"\n"
        "set why [drc listall why]\n"
        "foreach {msg boxes} $why { foreach b $boxes { puts \"DRCMSG $msg :: $b\" } }\n")
    text = _magic(script, wd, "drc.log")
    count = drc_count(text, wd / "drc.log")
    msgs = [ln[7:] for ln in text.splitlines() if ln.startswith("DRCMSG ")]
    return max(count, len(msgs)), msgs


def klayout_drc(gds, top: str, out_dir=None) -> tuple[int, list[str]]:
    """KLayout sky130A_mr.drc with feol, beol, offgrid (no density/fill): (count, messages)."""
    deck, exe = _kit_file("klayout/drc/sky130A_mr.drc"), _tool("klayout")
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS at {Path(gds).resolve()}")
    wd = _workdir(out_dir, "klayout_drc")
    report = wd / f"{top}.lyrdb"
    _run([exe, "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
          "-rd", f"top_cell={top}", "-rd", f"report={report}",
          "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"], wd, "drc.log")
    return _lyrdb_items(report, top)


def _lyrdb_items(report: Path, top: str) -> tuple[int, list[str]]:
    """(count, messages) of a KLayout report database. A report that is not there, not whole
    XML, of another top cell or without its items section fails naming the file: only an
    items section with no item reads 0."""
    import xml.etree.ElementTree as ET
    if not Path(report).is_file():
        raise RuntimeError(f"KLayout wrote no DRC report at {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise RuntimeError(f"KLayout DRC report {report} is not whole: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise RuntimeError(f"KLayout DRC report {report} has no items section")
    if root.findtext("top-cell") != top:
        raise RuntimeError(f"KLayout DRC report {report} is of cell "
                           f"{root.findtext('top-cell')!r}, not {top}")
    msgs = []
    for item in items.iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        val = item.find("values")
        geo = val[0].text if val is not None and len(val) else ""
        msgs.append(f"{cat}: {geo}")
    return len(msgs), msgs


def extract_lvs(gds, top: str, out_dir=None) -> Path:
    """Magic device extraction for LVS; returns the SPICE netlist path."""
    _tool("magic"), _kit_file("magic/sky130A.magicrc")
    wd = _workdir(out_dir, "ext_lvs")
    out = wd / f"{top}.spice"
    _magic(_read(gds, top) + "extract no all\nextract do local\nextract all\n"
           f"ext2spice lvs\next2spice -o {out}\n", wd, "ext.log")
    if not out.is_file():
        raise RuntimeError(f"magic wrote no netlist, see {wd / 'ext.log'}")
    return out


def extract_rc(gds, top: str, out_dir=None, style: str = "ngspice()") -> Path:
    """Magic R and C (with coupling) extraction in the given extraction style (the RC corner
    a spec corner pairs with), every net with its wire resistance, the supplies too (issue
    44: lumped, their IR drop was in no post-layout figure); returns the SPICE netlist path.
    Capacitance is switched on explicitly: `extract no all` would leave a netlist of
    resistors and no C. signoff_flow.reduce_supply makes the supply wiring small enough for
    the benches."""
    _tool("magic"), _kit_file("magic/sky130A.magicrc")
    wd = _workdir(out_dir, "ext_rc")
    out = wd / f"{top}.rc.spice"
    _magic(_read(gds, top) + f"extract style {style}\n"
           "extract do local\nextract do capacitance\n"
           "extract do coupling\nextract do resistance\nextract do adjust\nextract all\n"
           "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
           "ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n"
           f"ext2spice -o {out}\n", wd, "ext.log")
    if not out.is_file():
        raise RuntimeError(f"magic wrote no netlist, see {wd / 'ext.log'}")
    return out


def netgen_tolerance(device: str) -> dict[str, float]:
    """The property tolerances (relative) the kit's netgen setup gives a device, e.g.
    {"w": 0.01, "l": 0.01}: the smallest size change LVS reports."""
    text = _kit_file("netgen/sky130A_setup.tcl").read_text()
    at = text.find(f"lappend devices {device}\n")
    m = re.compile(r"tolerance\s+((?:\{\w+\s+[\d.]+\}\s*)+)").search(text, at)
    if at < 0 or not m:
        raise KitError(f"no property tolerance for {device} in the kit's netgen setup")
    return {k: float(v) for k, v in re.findall(r"\{(\w+)\s+([\d.]+)\}", m.group(1))}


@dataclass
class LvsResult:
    ok: bool
    verdict: str                 # last "Final result" / mismatch line
    property_errors: bool
    report: Path
    notes: list[str] = field(default_factory=list)

    def __bool__(self) -> bool:
        return self.ok


def netgen_lvs(layout_spice, sch_spice, top: str, sch_top: str | None = None,
               out_dir=None) -> LvsResult:
    """netgen LVS with the kit setup; ok only on a unique match without property errors and
    with the top cell's ports in the schematic's order (port_order)."""
    layout_spice = Path(layout_spice).resolve()
    exe, setup = _tool("netgen"), _kit_file("netgen/sky130A_setup.tcl")
    wd = _workdir(out_dir or layout_spice.parent.parent, "lvs")
    report = wd / "lvs.out"
    text = _run([exe, "-batch", "lvs", f"{layout_spice} {top}",
                 f"{Path(sch_spice).resolve()} {sch_top or top}", str(setup), str(report),
                 "-json"], wd, "netgen.log")
    r = lvs_report(report, wd / "netgen.log", text)
    order = port_order(layout_spice, top, Path(sch_spice), sch_top or top)
    if r.ok and order:
        return LvsResult(False, order, r.property_errors, report, r.notes + [order])
    return r


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """The ports of `.subckt cell` in a SPICE file, in order (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {cell} in {spice}")
    return m.group(1).split()


def port_order(layout_spice: Path, top: str, sch_spice: Path, sch_top: str) -> str:
    """'' when the layout's top cell lists its ports in the schematic's order, else what
    differs. netgen pairs a top cell's pins by name, so two ports swapped in the schematic's
    .subckt line pass it, while every bench and the PLL connect the section by position
    (issue 25); the layout's order is the order its pin labels are drawn in (Magic numbers
    ports as it reads them), which the generator takes from the netlist's .subckt line."""
    lay, sch = subckt_ports(layout_spice, top), subckt_ports(sch_spice, sch_top)
    if lay == sch:
        return ""
    return f"port order differs: layout {' '.join(lay)}, schematic {' '.join(sch)}"


def lvs_report(report: Path, log: Path, text: str = "") -> LvsResult:
    """The verdict of a netgen report. No report, or one without a final result (netgen exits
    0 even when it cannot read a netlist, e.g. a '.sch' file name), fails naming the log."""
    rep = report.read_text() if report.is_file() else ""
    if "Final result" not in rep:
        raise RuntimeError(f"netgen gave no verdict in {report}, see {log}:\n{text[-1500:]}")
    return _verdict(rep, report)


def _verdict(rep: str, report: Path) -> LvsResult:
    """Verdict from the report's last 'Final result:' (text may sit on the next line)."""
    lines = rep.splitlines()
    verdict = "no verdict"
    for i, ln in enumerate(lines):
        if ln.startswith("Final result:"):
            rest = ln[len("Final result:"):].strip()
            verdict = rest or (lines[i + 1].strip() if i + 1 < len(lines) else "")
    # a sub-cell's property errors show only in its own section ("match uniquely with
    # property errors") while the final line can still read "Circuits match uniquely"
    prop = bool(re.search(r"Property errors were found|with property errors|had property errors",
                          rep))
    notes = [ln.strip() for ln in lines
             if re.search(r"mismatch|do not match|failed pin matching|property", ln, re.I)][:30]
    ok = verdict.startswith("Circuits match uniquely") and not prop
    return LvsResult(ok, verdict, prop, report, notes)


def node_cap_ff(spice_text: str, net: str) -> float:
    """Total extracted capacitance (fF) on every node of `net` (net, net.t1, net.n2 ...)."""
    mult = {"a": 1e-3, "f": 1.0, "p": 1e3}
    total, found = 0.0, False
    for ln in spice_text.splitlines():
        t = ln.split()
        if len(t) >= 4 and t[0][:1].upper() == "C" and net in (t[1].split(".")[0],
                                                                t[2].split(".")[0]):
            v = t[3].lower()
            total += float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v) * 1e15
            found = True
    if not found:        # a net the extraction lost (unlabelled, renamed) is not 0 fF
        raise RuntimeError(f"no capacitor on a node of {net} in the extracted netlist")
    return total


def mim_top_net(spice_text: str) -> str:
    """The net on the MIM top plate, whatever Magic named it (CZ when labelled)."""
    for ln in spice_text.splitlines():
        t = ln.split()
        if len(t) > 3 and "cap_mim_m3_1" in t[3]:
            return t[1].split(".")[0]
    raise RuntimeError("no MIM device in the extracted netlist")
