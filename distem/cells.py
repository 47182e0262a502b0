"""The registry of cells: every folder under cells/ with a cell.toml is a cell.

cell.toml says what the cell is (name, template, pins, logic function);
point.toml is the committed sizing point, the width vector the sizing loop
writes and the generator reads.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .errors import DistemError


@dataclass(frozen=True)
class Cell:
    key: str                   # folder name under cells/, e.g. "inv_2"
    name: str                  # library name, e.g. "distem__inv_2"
    template: str              # generator template, e.g. "inv"
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]  # output -> Liberty function
    folder: Path
    kit_peer: str | None       # sky130_fd_sc_hd cell compared with in the report
    point: dict = field(hash=False, compare=False)

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + self.outputs

    @property
    def supplies(self) -> tuple[str, ...]:
        return ("VGND", "VNB", "VPB", "VPWR")

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.sch"

    @property
    def symbol(self) -> Path:
        return self.folder / f"{self.name}.sym"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"


# What each template's width vector holds: key -> (kind, low, high).
# Widths in um on the 0.005 um manufacturing grid; bounds from the row: an n
# diffusion wider than 0.515 um comes within licon.14 of the A contact in the
# npc stripe, a p diffusion wider than 1.0 um leaves the n-well (diff/tap.8)
# (see distem/layout.py and distem/tech.py).
POINT_SCHEMA = {
    "inv": {
        "wn": ("um", 0.42, 0.515),
        "wp": ("um", 0.42, 1.00),
        "nf": ("int", 1, 2),
    },
}


def _fail(path: Path, msg: str):
    raise DistemError(f"{path}: {msg}")


def load_point(path: Path, template: str) -> dict:
    """Read and validate a width vector; any fault names the file and key."""
    if not path.is_file():
        _fail(path, "sizing point file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        _fail(path, f"malformed width vector: {exc}")
    widths = data.get("widths")
    if not isinstance(widths, dict):
        _fail(path, "malformed width vector: no [widths] table")
    schema = POINT_SCHEMA.get(template)
    if schema is None:
        _fail(path, f"no width schema for template '{template}'")
    unknown = sorted(set(widths) - set(schema))
    if unknown:
        _fail(path, f"malformed width vector: unknown key(s) {', '.join(unknown)}")
    out = {}
    for key, (kind, lo, hi) in schema.items():
        if key not in widths:
            _fail(path, f"malformed width vector: '{key}' is missing")
        v = widths[key]
        if kind == "int":
            if not isinstance(v, int) or isinstance(v, bool):
                _fail(path, f"malformed width vector: '{key}' = {v!r} is not an integer")
        else:
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
                _fail(path, f"malformed width vector: '{key}' = {v!r} is not a number of um")
            if abs(round(v / 0.005) * 0.005 - v) > 1e-9:
                _fail(path, f"malformed width vector: '{key}' = {v} um is off the 0.005 um grid")
            v = round(float(v), 3)
        if not lo <= v <= hi:
            _fail(path, f"malformed width vector: '{key}' = {v} outside [{lo}, {hi}]")
        out[key] = v
    return out


def load_cell(folder: Path) -> Cell:
    meta_path = folder / "cell.toml"
    try:
        meta = tomllib.loads(meta_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DistemError(f"{meta_path}: {exc}") from exc
    for key in ("name", "template", "inputs", "outputs", "function"):
        if key not in meta:
            raise DistemError(f"{meta_path}: '{key}' is missing")
    name = meta["name"]
    if name != f"distem__{folder.name}":
        raise DistemError(f"{meta_path}: name '{name}' must be 'distem__{folder.name}'")
    point = load_point(folder / "point.toml", meta["template"])
    return Cell(
        key=folder.name,
        name=name,
        template=meta["template"],
        inputs=tuple(meta["inputs"]),
        outputs=tuple(meta["outputs"]),
        functions=dict(meta["function"]),
        folder=folder,
        kit_peer=meta.get("kit_peer"),
        point=point,
    )


def registry() -> dict[str, Cell]:
    """Every registered cell, keyed by folder name, in a fixed order."""
    return {f.name: load_cell(f) for f in sorted(paths.CELLS.iterdir()) if (f / "cell.toml").is_file()}


def get(key: str) -> Cell:
    """A cell by folder name ('inv_2') or library name ('distem__inv_2')."""
    key = key.removeprefix("distem__")
    folder = paths.CELLS / key
    if not (folder / "cell.toml").is_file():
        known = ", ".join(registry())
        raise DistemError(f"unknown cell '{key}' (registered: {known})")
    return load_cell(folder)
