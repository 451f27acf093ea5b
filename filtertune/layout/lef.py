"""LEF view of a generated block through Magic's `lef write` (pins from pin-layer shapes)."""
from __future__ import annotations

import shutil
from pathlib import Path

from .. import signoff


def write_lef(gds, name: str, out_dir) -> Path:
    """Read the GDS in Magic, mark it a CORE macro and write out_dir/<name>.lef."""
    out_dir = Path(out_dir).resolve()
    wd = signoff._workdir(out_dir, "lef")
    lef = out_dir / f"{name}.lef"
    signoff._magic(signoff._read(gds, name) +
                   f"property LEFclass CORE\nlef write {wd / name}.lef -hide\n", wd, "lef.log")
    made = wd / f"{name}.lef"
    if not made.is_file():
        raise RuntimeError(f"magic wrote no LEF, see {wd / 'lef.log'}")
    shutil.copyfile(made, lef)
    shutil.rmtree(wd)
    return lef
