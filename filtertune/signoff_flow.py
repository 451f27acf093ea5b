"""`filtertune signoff DIR`: layout of the design, DRC on both decks, LVS, RC extraction,
post-layout benches at every sign-off corner, and DIR/signoff.md.

Everything runs concurrently where it can: the schematic benches (needed for the pre-layout
figures and the post-layout f0 prediction) start first, DRC/LVS/RC run in threads meanwhile,
and each post-layout corner starts as soon as its schematic figures and the RC netlist exist.
"""
from __future__ import annotations

import heapq
import json
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import filter as flt
from . import filter_bench, kit, ngspice, signoff as so, spec
from .check import bench_plan
from .design import FilterDesign, limit_scales
from .layout import block

CORNERS = kit.SIGNOFF
PAPER_AREA_UM = (51.47, 23.33)      # the paper's EXCCTA core, 180 nm
SUPPLY_NETS = block.SUPPLIES
# reduce_supply eliminates the supply nets' wire nodes up to this many neighbours each: the
# post-layout AC and THD benches of eff1 at tt took 11 s each with it, 13 s at 25, 17 s at 12,
# 38 .. 47 s unreduced, and every figure came out the same to five digits (issue 44)
SUPPLY_MAX_DEGREE = 40
# ... and then drops each reduced wire whose conductance is under this fraction of the total
# at both its ends: the elimination leaves a near-dense mesh among the terminals (eff1: 11 711
# wires among 705 nodes, their median 46 kohm beside ohms), which tripled the AC factor time
# against the lumped supplies. At 1e-3 (5 629 wires) eff1's post-layout benches at tt took 25
# CPU s against 37, f0 moved by +0.02 %, THD by +0.13 %, the supply current by 0.003 %
# (docs/gate_time.md, "Supply wiring"); the sign-off still meets case c-01's unreduced figures.
SUPPLY_PRUNE = 1e-3


# Where the post-layout benches run on the merged units (merge_units): the THD and cascade
# benches of the CM, TIM and VM sections, and every transient of their cross-checks (_xc).
# Held against the unmerged netlist at every corner and operating point of the gate's five such
# designs (docs/gate_time.md):
# THD moved by 1.6 % of itself at most, the usable amplitude by 1.1 %, the cascade's phase at
# f0 by 0.4 deg (tolerances 10 %, 5 %, 2 deg), no row changed its verdict. The AC benches do
# not: f0_max, the top of the range where the flatness row still passes, moved a whole bias
# point (eff1 tt: flatness 2.010 -> 1.989 dB at 400 uA against a 2 dB limit), and vm_hp_gain
# at ff_27_3v6_cl_rn crossed its 1 dB limit (1.039 -> 0.995 dB). Nor does TAM: at tt its f0
# tracking moved from -1.3 % to -16.5 %, and 18 of its 75 devices moved it by more than a
# point each when only that device's units were joined (up to 14 points); its post-layout
# rows are the failing ones of issue 30.
MERGED_MODES = ("CM", "TIM", "VM")


def wrap_extracted(spice: Path, d: FilterDesign) -> str:
    """The extracted top cell with its supply wiring reduced (reduce_supply), renamed
    <name>_ext, inside a subckt <name> with the schematic's pin order; the instance follows
    Magic's own port order."""
    text = reduce_supply(Path(spice).read_text(), str(spice))
    m = re.search(rf"^\.subckt\s+{d.name}\s+(.*)$", text, re.M)
    if not m:
        raise RuntimeError(f"no subckt {d.name} in {spice}")
    magic_ports = m.group(1).split()
    want = block.ports(d)
    if sorted(magic_ports) != sorted(want):
        raise RuntimeError(f"extracted ports {magic_ports} of {spice} differ from the "
                           f"schematic's {want}")
    text = text[:m.start()] + f".subckt {d.name}_ext {' '.join(magic_ports)}" + text[m.end():]
    return (text + f"\n.subckt {d.name} {' '.join(want)}\n"
            f"Xext {' '.join(magic_ports)} {d.name}_ext\n.ends {d.name}\n")


_UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _value(word: str, where: str) -> float:
    """A SPICE value as Magic writes it (a number, or one with a scale letter: 1.2f)."""
    try:
        return float(word[:-1]) * _UNIT[word[-1].lower()] if word[-1:].isalpha() else float(word)
    except (KeyError, ValueError):
        raise RuntimeError(f"{where}: {word!r} is not a value") from None


def _supply_graph(lines: list[str], nets, where: str):
    """The supply nets' wire resistors as conductances {node: {node: S}}, their line numbers,
    and the nodes to keep: every device terminal and the ports (bare net names)."""
    g: dict[str, dict[str, float]] = {}
    rows, keep = [], set()
    for i, ln in enumerate(lines):
        t = ln.split()
        kind = ln[:1].upper()
        if kind == "R" and len(t) != 4:
            raise RuntimeError(f"{where}: resistor line {ln!r} is not 'R a b value'")
        if kind == "R" and {_net(t[1]), _net(t[2])} & set(nets):
            if _net(t[1]) != _net(t[2]):
                raise RuntimeError(f"{where}: supply resistor {ln!r} is not one net's wire")
            r = _value(t[3], where)
            if not r > 0:
                raise RuntimeError(f"{where}: supply resistor {ln!r} is not positive")
            if t[1] != t[2]:
                for a, b in ((t[1], t[2]), (t[2], t[1])):
                    g.setdefault(a, {})[b] = g.get(a, {}).get(b, 0.0) + 1 / r
            rows.append(i)
        elif kind == "X":
            model = next((k for k, w in enumerate(t) if w.startswith("sky130_")), len(t))
            keep.update(t[1:model])
    keep.update(n for n in g if _net(n) == n)
    return g, rows, keep


def _eliminate(g: dict[str, dict[str, float]], keep: set[str], max_degree: int) -> None:
    """Star-mesh elimination of the nodes not kept, fewest neighbours first, while a node has
    at most max_degree of them: exact at DC (the kept nodes' voltages and currents stay)."""
    heap = [(len(nb), n) for n, nb in g.items() if n not in keep]
    heapq.heapify(heap)
    while heap:
        deg, n = heapq.heappop(heap)
        if n not in g or len(g[n]) != deg:
            if n in g:
                heapq.heappush(heap, (len(g[n]), n))
            continue
        if deg > max_degree:
            break
        nb = g.pop(n)
        total = sum(nb.values())
        for a in nb:
            del g[a][n]
        items = sorted(nb.items())
        for i, (a, ga) in enumerate(items):
            for b, gb in items[i + 1:]:
                g[a][b] = g[a].get(b, 0.0) + ga * gb / total
                g[b][a] = g[a][b]
        for a in nb:
            if a not in keep:
                heapq.heappush(heap, (len(g[a]), a))


def _prune(g: dict[str, dict[str, float]], frac: float) -> None:
    """Drop every wire under frac of the total conductance at both its ends, except the wires
    of a maximum spanning tree (by conductance): a weak wire that is a node's only way to
    the pin stays, so no terminal is ever cut off by it."""
    total = {n: sum(nb.values()) for n, nb in g.items()}
    wires = sorted(((ga, a, b) for a, nb in g.items() for b, ga in nb.items() if a < b),
                   reverse=True)
    root = {n: n for n in g}

    def find(n: str) -> str:
        while root[n] != n:
            root[n] = root[root[n]]
            n = root[n]
        return n
    for ga, a, b in wires:
        ra, rb = find(a), find(b)
        if ra != rb:
            root[ra] = rb                    # a tree wire: kept
        elif ga < frac * min(total[a], total[b]):
            del g[a][b], g[b][a]


def _reaches_port(g: dict[str, dict[str, float]], net: str) -> set[str]:
    seen, todo = {net}, [net]
    while todo:
        for b in g.get(todo.pop(), {}):
            if b not in seen:
                seen.add(b)
                todo.append(b)
    return seen


def reduce_supply(text: str, where: str = "extracted netlist", nets=SUPPLY_NETS,
                  max_degree: int = SUPPLY_MAX_DEGREE, prune: float = SUPPLY_PRUNE) -> str:
    """The extracted netlist with its supply nets' wiring reduced for the benches: every
    device terminal on VDD and VSS stays a node of its own, joined to the pin through the
    wire resistance Magic extracted, with the wire nodes between them eliminated (_eliminate,
    exact at DC) and the weakest wires of what is left dropped (_prune, which keeps every
    terminal's way to the pin); a capacitor on a supply node goes to the supply pin's node,
    whose wiring puts ohms in series with femtofarads: a time constant of femtoseconds, where
    the benches run at 1 .. 100 MHz.

    Fails, naming the netlist, when a supply net carries no wire resistance or a device
    terminal on it does not reach its pin through the wiring: the post-layout figures hold the
    supply drop only where the extraction kept it (issue 44: without it, the IR drop of the
    0.4 um spines was in no figure)."""
    lines = text.splitlines()
    g, rows, keep = _supply_graph(lines, nets, where)
    for net in nets:
        terms = {n for n in keep if _net(n) == net}
        if not any(_net(n) == net for n in g):
            raise RuntimeError(f"{where}: supply net {net} carries no wire resistance "
                               f"(lumped at extraction?)")
        cut = terms - _reaches_port(g, net)
        if cut:
            raise RuntimeError(f"{where}: {len(cut)} terminal(s) of {net} do not reach its pin "
                               f"through the wiring, e.g. {sorted(cut)[0]}")
    _eliminate(g, keep, max_degree)
    _prune(g, prune)
    end = next(i for i in range(rows[-1], len(lines)) if lines[i].startswith(".ends"))
    wires = [f"Rsup{k} {a} {b} {1 / ga:.9g}" for k, (a, b, ga) in enumerate(
        sorted((a, b, ga) for a, nb in g.items() for b, ga in nb.items() if a < b))]
    caps: dict[tuple[str, str], float] = {}     # moved to a pin: summed per node pair
    drop, out = set(rows), []
    for i, ln in enumerate(lines):
        t = ln.split()
        if i == end:
            out += wires + [f"Csup{k} {a} {b} {c:.9g}" for k, ((a, b), c) in
                            enumerate(sorted(caps.items()))]
        if i in drop:
            continue
        if ln[:1].upper() == "C" and len(t) != 4:
            raise RuntimeError(f"{where}: capacitor line {ln!r} is not 'C a b value'")
        if ln[:1].upper() == "C" and {_net(t[1]), _net(t[2])} & set(nets):
            a, b = sorted(_net(x) if _net(x) in nets else x for x in t[1:3])
            if a != b:
                caps[a, b] = caps.get((a, b), 0.0) + _value(t[3], where)
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


_FET = re.compile(r"__[np]fet_")
_SUFFIX = re.compile(r"\.[tn]\d+$")      # Magic's nodes of one net: NET.t3 (a terminal), NET.n2


def _net(node: str) -> str:
    return _SUFFIX.sub("", node)


def _fet_key(t: list[str]) -> tuple[tuple, bool, list[str], dict]:
    """A FET line's merge key (model, W, L and the nets of G, D, S, B, with D and S in the
    order of their net names: the device is symmetric), whether D and S were swapped for it,
    the terminal nodes in that order (D G S B) and the parameters."""
    d, g, s, b = t[1:5]
    par = dict(kv.split("=", 1) for kv in t[6:])
    flip = _net(d) > _net(s)
    if flip:
        d, s = s, d
        par = {**par, "ad": par["as"], "as": par["ad"], "pd": par["ps"], "ps": par["pd"]}
    return (t[5], par["w"], par["l"], _net(g), _net(d), _net(s), _net(b)), flip, [d, g, s, b], par


def merge_units(text: str) -> str:
    """The extracted netlist with each device's parallel units (FETs alike in model, W, L and
    the nets of all four terminals) written as one `m=N` instance, the units' terminal nodes
    of each pin joined into one node; every resistor and capacitor kept, less those whose two
    ends became that one node. Area and perimeter of the drains and sources are the units'
    mean, so m=N gives their sum.

    Why: ngspice's time on an extracted section is the evaluation of its BSIM4 instances, and
    Magic writes every unit as a device of its own with its terminals on nodes of their own
    (eff1: 348 FETs, 75 once merged; its AC, THD and cascade benches 2.2 .. 2.7 times faster).
    What it leaves out: the wire resistance from one unit's terminal to another's, of the same
    pin (each unit's own path to the rest of the net stays, the paths in parallel as drawn).
    Putting all N units at one of their terminals instead (the resistance of one unit's path
    carrying N units' current) moved the eff1 tt f0 by 4 %; this by 0.4 % at most over the
    bias range. Where it is used: MERGED_MODES."""
    lines = text.splitlines()
    root: dict[str, str] = {}

    def find(x: str) -> str:
        while root.get(x, x) != x:
            x = root[x]
        return x

    def join(a: str, b: str) -> None:
        a, b = find(a), find(b)
        if a != b:                 # a bare net name (a label, a port) stays the node's name
            a, b = (b, a) if _net(b) == b else (a, b)
            root[b] = a

    units: dict[tuple, list] = {}
    for i, ln in enumerate(lines):
        t = ln.split()
        if ln[:1] in "Xx" and len(t) > 5 and _FET.search(t[5]):
            key, _, nodes, par = _fet_key(t)
            if key in units:
                for a, b in zip(units[key][0][1], nodes):
                    join(a, b)
            units.setdefault(key, []).append((i, nodes, par))
    first = {us[0][0]: us for us in units.values()}
    drop = {i for us in units.values() for i, _, _ in us[1:]}
    out = []
    for i, ln in enumerate(lines):
        t = ln.split()
        if i in drop:
            continue
        if i in first and len(first[i]) == 1:
            out.append(ln)                       # a device of one unit stays as written
        elif i in first:
            us = first[i]
            d, g, s, b = (find(n) for n in us[0][1])
            area = {k: sum(float(p[k]) for _, _, p in us) / len(us) for k in ("ad", "as", "pd", "ps")}
            par = us[0][2]
            out.append(f"{t[0]} {d} {g} {s} {b} {t[5]} "
                       + " ".join(f"{k}={area[k]:.6g}" for k in ("ad", "pd", "as", "ps"))
                       + f" w={par['w']} l={par['l']}" + (f" m={len(us)}" if len(us) > 1 else ""))
        elif ln[:1] in "RrCc" and len(t) >= 4:
            a, b = find(t[1]), find(t[2])
            if a != b:
                out.append(" ".join([t[0], a, b, *t[3:]]))
        elif ln[:1] in "Xx" and any(x.startswith("sky130_") for x in t):
            # the MIM plates: their nodes as joined
            k = next(j for j, x in enumerate(t) if x.startswith("sky130_"))
            out.append(" ".join([t[0], *map(find, t[1:k]), *t[k:]]))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def schematic_op(d: FilterDesign, corner: str, run_dir: Path) -> dict[str, float]:
    """The flat schematic's operating point at the corner and d's bias, in the AC bench's
    circuit: the voltage of every net the layout labels (its names are block.flat_netlist's)."""
    return operating_point(d, corner, run_dir, block.flat_netlist(d))


def operating_point(d: FilterDesign, corner: str, run_dir: Path, dut: str) -> dict[str, float]:
    """The operating point of the section netlist dut (the flat schematic, or a wrapped
    extracted netlist with or without its nodesets) at the corner and d's bias, in the AC
    bench's circuit: every node voltage under the instance, by its name below it."""
    c = kit.corner(corner)
    run_dir = Path(run_dir)
    kit.write_dut(run_dir, dut, c)
    io, _ = filter_bench._io(d, c)
    deck = run_dir / "op.cir"
    deck.write_text("\n".join(filter_bench._header(d, c, "section operating point")
                              + [*io, filter_bench._dut(d, "F", "IN", ""), ".control", "op",
                                 "print all", ".endc", ".end", ""]))
    return ngspice.node_voltages(ngspice.run_log(deck)[1], "xf.")


def with_nodeset(dut: str, d: FilterDesign, nets: dict[str, float]) -> str:
    """The wrapped extracted netlist with a `.nodeset` at every labelled internal net it has,
    from the schematic's operating point (schematic_op). Without one, every operating point
    of an extracted section (each AC, each transient's start) failed Newton from zero and
    took ngspice's gmin stepping: 700 iterations, three quarters of the post-layout AC
    bench's time; from these it converges in 8 .. 14, to the same solution (issue 23). A
    nodeset is a starting point only: the solution is still the circuit's own, to the
    tighter reltol it carries (ngspice.RELTOL_FROM_NODESET)."""
    m = re.search(rf"^\.subckt\s+{d.name}_ext\s+(.*)$", dut, re.M)
    body = dut[m.end():dut.index(".ends", m.end())]
    ports = {p.lower() for p in m.group(1).split()}
    nodes = {t.lower() for ln in body.splitlines() if ln[:1] in "RCXrcx"
             for t in ln.split()[1:5]}
    lines = [f".nodeset v(xext.{n})={v:.6g}" for n, v in sorted(nets.items())
             if n in nodes and n not in ports]
    at = dut.index(f"\nXext ", m.end())
    return (f".options reltol={ngspice.RELTOL_FROM_NODESET:g}\n" + dut[:at + 1] + "\n".join(lines) + "\n"
            + dut[at + 1:])


def transient_netlist(dut: str, d: FilterDesign) -> str | None:
    """The netlist of d's post-layout THD and cascade benches where it is not dut itself:
    dut with its parallel units merged, in the modes of MERGED_MODES, and its supply wiring
    reduced again to the merged devices' terminals (reduce_supply; eff1's THD and cascade
    benches at tt: 8.0 s against 9.7 s merged alone, the same figures to six digits)."""
    return reduce_supply(merge_units(dut)) if d.mode in MERGED_MODES else None


def _bench(d: FilterDesign, corner: str, run_dir: str, dut: str | None, fixed,
           sweep: bool = True) -> dict:
    """The short benches `filtertune check` runs for d's mode (without the bias sweep at an
    operating point other than the design's, as the check); a TAM cascade's second (CM)
    section stays a schematic while the TAM section is the extracted layout."""
    plan = bench_plan(d, d.mode)
    plan["sweep"] = plan["sweep"] and sweep
    tran = None
    if dut:
        dut, tran = _started(d, corner, Path(run_dir), dut)
    return filter_bench.measure(d, kit.corner(corner), Path(run_dir), filter_bench.SHORT,
                                dut=dut, fixed=fixed, dut_tran=tran, **plan)


def _started(d: FilterDesign, corner: str, run_dir: Path, dut: str) -> tuple[str, str | None]:
    """The extracted netlist and its transient_netlist, each with the nodesets of the
    schematic's operating point at this corner and d's bias (with_nodeset), worked out in
    run_dir/op."""
    nets = schematic_op(d, corner, Path(run_dir) / "op")
    tran = transient_netlist(dut, d)
    return with_nodeset(dut, d, nets), tran and with_nodeset(tran, d, nets)


def _figs_for_spec(f: dict, d: FilterDesign) -> dict:
    """Bench figures under both plain and `<mode>_` names (the spec table reads either)."""
    return {**f, **{f"{d.mode.lower()}_{k}": v for k, v in f.items()}}


def styles(corners) -> dict[str, list[str]]:
    """Extraction style -> the corners whose post-layout netlist it gives (spec table)."""
    out: dict[str, list[str]] = {}
    for c in corners:
        out.setdefault(kit.corner(c).extraction, []).append(c)
    return out


def post_name(d: FilterDesign, style: str) -> str:
    """File name of the wrapped post-layout netlist of one extraction style."""
    variant = style[style.index("(") + 1:-1] if "(" in style else style
    return f"{d.name}.post.spice" if variant == "" else f"{d.name}.post.{variant}.spice"


def gates(n_magic: int, n_klayout: int, lvs_ok: bool, cz_ff: float) -> dict[str, bool]:
    """Every sign-off gate of the spec table's `gates` against what the tools gave."""
    return {"drc_magic": spec.passes("gates", "drc_magic", n_magic),
            "drc_klayout": spec.passes("gates", "drc_klayout", n_klayout),
            "lvs_mismatches": spec.passes("gates", "lvs_mismatches", 0 if lvs_ok else 1),
            "cz_cap": spec.passes("gates", "cz_cap", cz_ff)}


def _measured_rows(figs: dict, d: FilterDesign, keys, ib: dict | None = None
                   ) -> tuple[list, list[str]]:
    """The spec rows whose figure the filter benches produce (PLL and Monte Carlo rows are
    listed as not measured here, never as a pass), and the names of the others. keys: results
    keys (corner, corner@lock); ib: the bias of each key that is not at the design's, whose
    limits scale with it (as the check's)."""
    rows_all = spec.rows({k: _figs_for_spec(figs[k], d) for k in keys}, scales=limit_scales(d),
                         scales_by={k: limit_scales(d.with_(ib_ua=v))
                                    for k, v in (ib or {}).items()})
    sheet = spec.load()["parameters"]
    # a figure the benches gave at any key is measured at every key (where it is missing its
    # row fails): read from the first key alone, a figure missing there and failing elsewhere
    # went into not_measured and spec_ok stayed true
    produced = set().union(*(_figs_for_spec(figs[k], d) for k in keys))
    rows = [r for r in rows_all if sheet[r.parameter]["figure"] in produced]
    return rows, sorted({r.parameter for r in rows_all if r not in rows})


def _xc(d: FilterDesign, corner: str, bench_dir: str, run_dir: str, figs: dict, dut: str) -> dict:
    """The post-layout rows' second measurements (crosscheck.filter_second on the extracted
    netlist), under the spec table's figure names. Their transients run on the merged units
    where the mode's THD and cascade benches do (transient_netlist): against the first
    measurement's unmerged AC they are a second netlist as well as a second method, and they
    take a third of the CPU (eff1 at tt: 54 against 151 s; docs/gate_time.md, "Supply
    wiring"); eff1's and the VM section's at tt used at most 28 % of a pair's tolerance
    (VM's AP flatness; 30 % unmerged), f0_max 27 % (6 % unmerged)."""
    from . import crosscheck
    dut, tran = _started(d, corner, Path(run_dir), dut)
    second = crosscheck.filter_second(d, kit.corner(corner), Path(bench_dir), Path(run_dir),
                                      figs, tran or dut, tran)
    return {f"xc_{d.mode.lower()}_{k}": v for k, v in second.items()}


def check_figures(figs: dict, d: FilterDesign) -> dict:
    """A check's figures (figures.json) of d's mode per results key, without the mode prefix,
    and the bias of each operating point the loop set (`ib_ua` of <corner>@lock): signoff's
    `pre`."""
    p = f"{d.mode.lower()}_"
    return {c: {**{k[len(p):]: v for k, v in f.items() if k.startswith(p)},
                **({"ib_ua": f["ib_ua"]} if "ib_ua" in f else {})} for c, f in figs.items()}


def signoff(out_dir, d: FilterDesign, corners=CORNERS, log=print, k_pairs: int | None = None,
            pre: dict | None = None, xcheck: tuple = ("tt",)) -> dict:
    """Layout, DRC, LVS, RC extraction per extraction style, post-layout benches, and at the
    corners of xcheck the post-layout rows' cross-checks. `pre`: the schematic figures per
    results key of the same short benches, when a check already has them (they predict the
    post-layout f0 and give the pre-layout rows); else they run here. Its `<corner>@lock`
    keys (the bias the PLL locked the slave at, `ib_ua`) are benched after layout too, at
    that bias: the post-layout rows at the operating point where the loop runs the section."""
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = tuple(corners)
    t0 = time.monotonic()
    times = {}

    def lap(name, t):
        times[name] = round(time.monotonic() - t, 1)
        log(f"{name}: {times[name]} s")

    t = time.monotonic()
    blk = block.build(d, k_pairs)
    gds = out / f"{d.name}.gds"
    blk.layout.write(str(gds))
    w_um, h_um = blk.bbox_um
    lap("layout", t)
    t = time.monotonic()
    lef = block.write_lef(gds, d, out)
    lap("lef", t)
    sch = out / f"{d.name}.lvs.spice"
    # LVS against the netlist the benches simulate (filter.netlist, hierarchical: netgen
    # flattens the EXCCTA it has no layout cell for), not block.flat_netlist, the device list
    # the layout is drawn from: a device lost in that flattening would be missing from both
    sch.write_text(flt.netlist(d))

    res: dict = {"name": d.name, "gds": str(gds), "lef": str(lef),
                 "area_um": [w_um, h_um], "k_pairs": blk.k_pairs}
    by_style = styles(corners)
    locks = {k: f["ib_ua"] for k, f in (pre or {}).items()     # key -> the locked bias (uA)
             if spec.split_key(k)[1] == "lock" and spec.split_key(k)[0] in corners
             and f and "ib_ua" in f}
    keys = (*corners, *sorted(locks))
    # one ngspice per core: more only thrash the caches (the post-layout decks are large)
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as px, \
            ThreadPoolExecutor(max_workers=3 + len(by_style)) as tx:
        pre_f = {c: px.submit(_bench, d, c, str(out / "run" / "pre" / c), None, None)
                 for c in corners if pre is None or c not in pre}

        def pre_of(c: str) -> dict:
            return pre[c] if pre and c in pre else pre_f[c].result()

        def timed(name, fn, *a):
            t1 = time.monotonic()
            r = fn(*a)
            lap(name, t1)
            return r

        f_mag = tx.submit(timed, "drc_magic", so.magic_drc, gds, d.name, out)
        f_kl = tx.submit(timed, "drc_klayout", so.klayout_drc, gds, d.name, out)

        def lvs():
            sp = so.extract_lvs(gds, d.name, out)
            return sp, so.netgen_lvs(sp, sch, d.name, out_dir=out)
        f_lvs = tx.submit(timed, "lvs", lvs)
        f_rc = {s: tx.submit(timed, f"rc_extraction {s}", so.extract_rc, gds, d.name, out, s)
                for s in by_style}

        post_f, cz, duts = {}, {}, {}
        for s, cs in by_style.items():
            rc_text = f_rc[s].result().read_text()
            cz[s] = so.node_cap_ff(rc_text, "CZ")
            dut = wrap_extracted(f_rc[s].result(), d)
            (out / post_name(d, s)).write_text(dut)
            for c in cs:
                duts[c] = dut
                post_f[c] = px.submit(_bench, d, c, str(out / "run" / "post" / c), dut,
                                      filter_bench.fixed_from(pre_of(c)))
                for k in (k for k in locks if spec.split_key(k)[0] == c):
                    post_f[k] = px.submit(_bench, d.with_(ib_ua=locks[k]), c,
                                          str(out / "run" / "post" / k), dut,
                                          filter_bench.fixed_from(pre[k]), False)
        t = time.monotonic()
        # each cross-checked key's second measurements go to the pool as soon as its own
        # post-layout benches are done: submitted after every corner's, they left one of the
        # pool's workers idle while the slowest corner finished
        post, xc_f = {}, {}
        for k in sorted(keys, key=lambda k: spec.split_key(k)[0] not in xcheck):
            post[k] = post_f[k].result()
            if spec.split_key(k)[0] in xcheck:
                xc_f[k] = px.submit(_xc, d.with_(ib_ua=locks.get(k, d.ib_ua)),
                                    spec.split_key(k)[0], str(out / "run" / "post" / k),
                                    str(out / "run" / "xc" / k), post[k],
                                    duts[spec.split_key(k)[0]])
        lap("post_layout_benches(wait)", t)
        n_m, msg_m = f_mag.result()
        n_k, msg_k = f_kl.result()
        lvs_layout, lv = f_lvs.result()
        pre_figs = {**{c: pre_of(c) for c in corners}, **{k: pre[k] for k in locks}}
        t = time.monotonic()
        second = {c: f.result() for c, f in xc_f.items()}
        lap("cross-checks", t)
    times["total"] = round(time.monotonic() - t0, 1)

    from . import crosscheck
    rows, not_here = _measured_rows(post, d, keys, locks)
    rows = crosscheck.attach(rows, {k: {**_figs_for_spec(post[k], d), **second.get(k, {})}
                                    for k in keys})
    pre_rows, _ = _measured_rows(pre_figs, d, keys, locks)
    measured = [r for r in rows if r.status != "pending"]
    spec_ok = bool(measured) and all(r.status == "pass" for r in measured)
    g = gates(n_m, n_k, lv.ok, min(cz.values()))
    res.update(drc_magic=n_m, drc_klayout=n_k, drc_magic_msgs=msg_m[:50],
               drc_klayout_msgs=msg_k[:50], lvs_ok=lv.ok, lvs_verdict=lv.verdict,
               lvs_property_errors=lv.property_errors, lvs_report=str(lv.report),
               lvs_layout=str(lvs_layout), lvs_schematic=str(sch),
               cz_ff=cz, extraction=by_style, gates=g,
               pre={k: _strip(pre_figs[k]) for k in keys}, post={k: _strip(post[k]) for k in keys},
               lock_bias_ua=locks,
               rows=[r.as_dict() for r in rows], pre_rows=[r.as_dict() for r in pre_rows],
               not_measured=not_here, spec_ok=spec_ok, times=times)
    res["ok"] = all(g.values()) and spec_ok
    (out / "signoff.json").write_text(json.dumps(res, indent=1, default=str))
    (out / "signoff.md").write_text(report_md(res, rows))
    log(f"wrote {out / 'signoff.md'}")
    return res


def _strip(f: dict) -> dict:
    return {k: v for k, v in f.items() if k not in ("sweep", "thd_curve")}


def report_md(r: dict, rows) -> str:
    w, h = r["area_um"]
    pw, ph = PAPER_AREA_UM
    g = lambda v, s=1.0, n=4: "n/a" if v is None else f"{v * s:.{n}g}"
    lines = [
        f"# Sign-off of `{r['name']}`", "",
        f"Layout: `{Path(r['gds']).name}`, LEF `{Path(r['lef']).name}`, "
        f"{r['k_pairs']} row pair(s) + MIM array.", "",
        "| check | result |", "|---|---|",
        f"| DRC Magic (drc(full)) | {r['drc_magic']} errors |",
        f"| DRC KLayout sky130A_mr.drc (feol, beol, offgrid; no density) | {r['drc_klayout']} errors |",
        "| LVS netgen vs filter.netlist (the benches' netlist; port order held) | "
        f"{'clean' if r['lvs_ok'] else 'FAIL'}: "
        f"{r['lvs_verdict']}{' (property errors)' if r['lvs_property_errors'] else ''} |",
        f"| RC extraction (Magic style: corners) | "
        + "; ".join(f"{s}: {', '.join(cs)}, CZ {r['cz_ff'][s]:.0f} fF" for s, cs in r["extraction"].items())
        + f" (gate cz_cap: {'pass' if r['gates']['cz_cap'] else 'FAIL'}) |",
        f"| Area | {w:.2f} um x {h:.2f} um = {w * h:.0f} um^2 "
        f"(paper EXCCTA, 180 nm: {pw} x {ph} um = {pw * ph:.0f} um^2, no capacitor) |",
        f"| Post-layout spec rows | {'all pass' if r['spec_ok'] else 'FAIL'} |", "",
        "## Pre- vs post-layout (RC extracted), IB at the design value (corner) or at the bias "
        "the PLL locked the slave at (corner@lock)", "",
        "| corner | f0 pre (MHz) | f0 post (MHz) | shift % | AP flatness pre/post (dB) | "
        "IDD pre/post (uA) |", "|---|---|---|---|---|---|"]
    for c in r["post"]:
        a, b = r["pre"][c], r["post"][c]
        shift = 100 * (b["f0"] / a["f0"] - 1) if a.get("f0") and b.get("f0") else None
        lines.append(f"| {c} | {g(a.get('f0'), 1e-6)} | {g(b.get('f0'), 1e-6)} | "
                     f"{g(shift, 1, 3)} | {g(a.get('ap_flatness'), 1, 3)} / "
                     f"{g(b.get('ap_flatness'), 1, 3)} | {g(a.get('idd_filter'), 1e6)} / "
                     f"{g(b.get('idd_filter'), 1e6)} |")
    fails = [x for x in rows if x.status == "fail"]
    lines += ["", "## Spec rows (post-layout)", "",
              f"{len(rows) - len(fails)} pass, {len(fails)} fail"
              + "".join(f"; FAIL {x.parameter} at {x.corner}: {x.value:.4g} {x.unit}"
                        f" (limits {x.min} .. {x.max})" for x in fails if x.value is not None), "",
              "Not measured by the filter benches (other blocks): "
              + (", ".join(r["not_measured"]) or "none"), "",
              "```", spec.table(rows), "```", "",
              "## Run times (s)", "",
              ", ".join(f"{k} {v}" for k, v in r["times"].items()), ""]
    if r["drc_magic"] or r["drc_klayout"]:
        lines += ["## DRC messages (first 50 per deck)", "", "```",
                  *r["drc_magic_msgs"], *r["drc_klayout_msgs"], "```", ""]
    return "\n".join(lines)
