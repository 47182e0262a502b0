"""Names of the files one cell's run folder build/<key>/ holds.

Every stage reads and writes through these, so a stage finds what the one
before it wrote without guessing names.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import paths
from .cells import Cell


@dataclass(frozen=True)
class Run:
    cell: Cell
    root: Path

    @classmethod
    def of(cls, cell: Cell, root: Path | None = None) -> "Run":
        r = root if root is not None else paths.BUILD / cell.key
        r.mkdir(parents=True, exist_ok=True)
        return cls(cell, r.resolve())

    def sub(self, name: str) -> Path:
        d = self.root / name
        d.mkdir(parents=True, exist_ok=True)
        return d

    # layout
    @property
    def script(self) -> Path:          # generated Magic Tcl
        return self.root / "layout" / f"{self.cell.name}.tcl"

    @property
    def mag(self) -> Path:
        return self.root / "layout" / f"{self.cell.name}.mag"

    @property
    def gds(self) -> Path:
        return self.root / f"{self.cell.name}.gds"

    @property
    def lef(self) -> Path:             # regenerated LEF (compared with lib/)
        return self.root / f"{self.cell.name}.lef"

    # schematic and extraction
    @property
    def schem_spice(self) -> Path:     # xschem netlist: the LVS reference
        return self.root / "schem" / f"{self.cell.name}.spice"

    @property
    def lvs_spice(self) -> Path:       # ext2spice lvs (devices only)
        return self.root / "ext" / f"{self.cell.name}.spice"

    @property
    def pex_spice(self) -> Path:       # ext2spice cthresh 0 (with parasitic C)
        return self.root / "pex" / f"{self.cell.name}.spice"
