"""Facts about sky130_fd_sc_hd cells, read in place from the kit's LEF."""
from __future__ import annotations

import functools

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
