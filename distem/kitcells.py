"""Facts about sky130_fd_sc_hd cells, read in place from the kit's LEF."""
from __future__ import annotations

import functools
import re

from . import paths
from .errors import DistemError


@functools.cache
def _sizes() -> dict[str, tuple[float, float]]:
    lef = paths.hd_ref() / "lef" / "sky130_fd_sc_hd.lef"
    out, name = {}, None
    for line in lef.read_text().splitlines():
        parts = line.split()
        if parts[:1] == ["MACRO"]:
            name = parts[1]
        elif parts[:1] == ["SIZE"] and name:
            out[name] = (float(parts[1]), float(parts[3]))
    return out


def size(name: str) -> tuple[float, float]:
    try:
        return _sizes()[name]
    except KeyError:
        raise DistemError(f"{name} is not a cell of the kit's sky130_fd_sc_hd LEF") from None


def library_gds() -> "paths.Path":
    """The kit's hd GDS library, the file the block merges for kit cells."""
    p = paths.hd_ref() / "gds" / "sky130_fd_sc_hd.gds"
    if not p.is_file():
        raise DistemError(f"the kit's hd GDS {p} is missing")
    return p


PEX_SUFFIX = "__pex"


def mag(name: str) -> "paths.Path":
    """The kit's Magic layout of an hd cell, read in place."""
    size(name)                      # a name the kit does not have fails here, by name
    p = paths.hd_ref() / "mag" / f"{name}.mag"
    if not p.is_file():
        raise DistemError(f"{name}: the kit has no Magic layout {p.name}")
    return p


def extracted(name: str) -> "paths.Path":
    """The kit cell as drawn: Magic extracts its layout with every parasitic
    capacitor (cthresh 0, as our own cells are extracted) into
    build/kit/<name>/pex/<name>.spice. The subcircuit is renamed <name>__pex
    so that a deck may hold it beside the kit's pre-layout netlist (whose
    inverters load every bench output)."""
    from . import lvs
    folder = paths.run_dir("kit", name, "pex")
    text = lvs.extract_pex_mag(mag(name), folder / f"{name}.raw.spice").read_text()
    renamed = re.sub(rf"^(\.subckt|\.ends)\s+{re.escape(name)}\b", rf"\1 {name}{PEX_SUFFIX}",
                     text, flags=re.M | re.I)
    if not re.search(rf"^\.subckt {re.escape(name)}{PEX_SUFFIX} ", renamed, re.M):
        raise DistemError(f"extracted netlist of {name} in {folder} has no '.subckt {name}'")
    out = folder / f"{name}.spice"
    out.write_text(f"* {name} extracted by Magic from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/"
                   f"{name}.mag (cthresh 0: parasitic C), subcircuit renamed {name}{PEX_SUFFIX}\n"
                   + renamed)
    return out
