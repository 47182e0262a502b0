"""Corners are data (distem/corners.toml); this module only reads them.

A corner's name spells what it is, as the kit names its Liberty corners:
<process>_<temperature>C_<volts>v<hundredths>, e.g. tt_025C_0v50 (model
section tt, 25 C, 0.50 V) or ss_n40C_1v28 (-40 C). `parse_name` reads it, so
data that carries a corner's name can be checked against what it claims.
"""
from __future__ import annotations

import re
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


_NAME = re.compile(r"^([a-z]{2})_(n\d{2}|\d{3})C_(\d+)v(\d{2})$")


def parse_name(name: str) -> Corner:
    """What a corner's name says: model section, temperature and supply."""
    m = _NAME.match(name)
    if not m:
        raise DistemError(f"corner name '{name}' is not <process>_<ttt>C_<v>v<vv> like tt_025C_0v50")
    proc, temp, volts, frac = m.groups()
    return Corner(name, proc, float(f"{volts}.{frac}"), -float(temp[1:]) if temp[0] == "n" else float(temp))


def all_corners() -> dict[str, Corner]:
    data = tomllib.loads(_FILE.read_text())
    return {k: Corner(k, v["model"], float(v["vdd"]), float(v["temp"])) for k, v in data.items()}


def corner(name: str) -> Corner:
    corners = all_corners()
    if name not in corners:
        raise DistemError(f"unknown corner '{name}' (known: {', '.join(sorted(corners))})")
    return corners[name]
