"""Corners are data (distem/corners.toml); this module only reads them."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import DistemError

_FILE = Path(__file__).with_name("corners.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    vdd: float
    temp: float


def all_corners() -> dict[str, Corner]:
    data = tomllib.loads(_FILE.read_text())
    return {k: Corner(k, v["model"], float(v["vdd"]), float(v["temp"])) for k, v in data.items()}


def corner(name: str) -> Corner:
    corners = all_corners()
    if name not in corners:
        raise DistemError(f"unknown corner '{name}' (known: {', '.join(sorted(corners))})")
    return corners[name]
