"""LEF view of a generated block through Magic's `lef write` (pins from pin-layer shapes).

The macro is a BLOCK (a hard macro, as the kit's own: sky130_sram_macros), and each pin states
the DIRECTION and USE its role in the section gives it (filter.pin_roles, the one statement of
them): Magic's `port <name> class` and `port <name> use` set them on the labelled ports."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .. import filter as flt
from .. import signoff
from ..design import FilterDesign


def pin_roles_of(text: str) -> dict[str, tuple[str | None, str | None]]:
    """{pin: (direction, use)} as a LEF's PIN blocks state them (None: not stated), lower case."""
    out = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S):
        head = body.split("PORT", 1)[0]
        dr = re.search(r"^\s*DIRECTION (\S+)", head, re.M)
        use = re.search(r"^\s*USE (\S+)", head, re.M)
        out[name] = tuple(m.group(1).lower() if m else None for m in (dr, use))
    return out


def write_lef(gds, d: FilterDesign, out_dir) -> Path:
    """Read the GDS in Magic, mark it a BLOCK macro, give every port its direction and use
    (filter.pin_roles) and write out_dir/<d.name>.lef. Raises when the LEF Magic wrote does
    not state exactly those pins with exactly those roles (a port without a role, a role
    without its port's label)."""
    name, roles = d.name, flt.pin_roles(d)
    out_dir = Path(out_dir).resolve()
    wd = signoff._workdir(out_dir, "lef")
    lef = out_dir / f"{name}.lef"
    ports = "".join(f"port {p} class {dr}\nport {p} use {use}\n" for p, (dr, use) in roles.items())
    signoff._magic(signoff._read(gds, name) + "property LEFclass BLOCK\n" + ports +
                   f"lef write {wd / name}.lef -hide\n", wd, "lef.log")
    made = wd / f"{name}.lef"
    if not made.is_file():
        raise RuntimeError(f"magic wrote no LEF, see {wd / 'lef.log'}")
    # LEF's words lower-cased are Magic's (INPUT, OUTPUT, INOUT; SIGNAL, POWER, GROUND)
    text = made.read_text()
    got = pin_roles_of(text)
    if not re.search(r"^\s*CLASS BLOCK ;", text, re.M):
        raise RuntimeError(f"magic's LEF of {name} is not a CLASS BLOCK macro, see {made}")
    if got != roles:
        bad = sorted(set(got) ^ set(roles)) or [p for p in roles if got[p] != roles[p]]
        raise RuntimeError(f"magic's LEF of {name} does not state the pins' roles "
                           f"(filter.pin_roles) for {', '.join(bad)}, see {wd / 'lef.log'}")
    shutil.copyfile(made, lef)
    shutil.rmtree(wd)
    return lef
