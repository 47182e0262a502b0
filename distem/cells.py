"""The registry of cells: every folder under cells/ with a cell.toml is a cell.

cell.toml says what the cell is (name, pins, logic function);
point.toml is the committed sizing point, the width vector the sizing loop
writes and the generator reads, with the bounds it may move in;
placement.toml is the column plan the generator places the devices by.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from . import tech as T
from .errors import DistemError


@dataclass(frozen=True)
class Cell:
    key: str                   # folder name under cells/, e.g. "inv_2"
    name: str                  # library name, e.g. "distem__inv_2"
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]  # output -> Liberty function
    folder: Path
    kit_peer: str | None       # sky130_fd_sc_hd cell compared with in the report
    point: dict = field(hash=False, compare=False)
    bounds: dict = field(default_factory=dict, hash=False, compare=False)   # key -> (low, high)
    kind: str = "combinational"    # or "flop" (rising edge) / "latch" (transparent high)
    clock: str | None = None       # the clock (or gate) input of a sequential cell
    # A flop's Liberty ff group: state (IQ, IQ_N), clocked_on, next_state.
    ff: dict = field(default_factory=dict, hash=False, compare=False)

    @property
    def data_inputs(self) -> tuple[str, ...]:
        """The inputs that are not the clock."""
        return tuple(p for p in self.inputs if p != self.clock)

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
    def placement(self) -> Path:
        return self.folder / "placement.toml"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"


def _fail(path: Path, msg: str):
    raise DistemError(f"{path}: {msg}")


def _number(path: Path, key: str, v, integer: bool, where: str):
    if integer:
        if not isinstance(v, int) or isinstance(v, bool):
            _fail(path, f"malformed width vector: '{key}' = {v!r}{where} is not an integer")
        return v
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
        _fail(path, f"malformed width vector: '{key}' = {v!r}{where} is not a number of um")
    if abs(round(v / T.GRID) * T.GRID - v) > 1e-9:
        _fail(path, f"malformed width vector: '{key}' = {v}{where} um is off the {T.GRID} um grid")
    return round(float(v), 3)


def load_point(path: Path) -> tuple[dict, dict]:
    """Read and validate a width vector and its bounds; any fault names the file and key.

    [widths] holds the point (widths and lengths in um on the 5 nm grid, finger
    counts as integers), [bounds] each key's [low, high]: the range the sizing
    loop may move it in, inside which the generator draws a clean layout or
    refuses with a clear error. A key is an integer when its bounds are.
    """
    if not path.is_file():
        _fail(path, "sizing point file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        _fail(path, f"malformed width vector: {exc}")
    widths, bounds = data.get("widths"), data.get("bounds")
    if not isinstance(widths, dict):
        _fail(path, "malformed width vector: no [widths] table")
    if not isinstance(bounds, dict):
        _fail(path, "malformed width vector: no [bounds] table")
    unknown = sorted(set(widths) - set(bounds))
    if unknown:
        _fail(path, f"malformed width vector: unknown key(s) {', '.join(unknown)} (no [bounds] entry)")
    point, ranges = {}, {}
    for key, b in bounds.items():
        if key not in widths:
            _fail(path, f"malformed width vector: '{key}' is missing")
        if not (isinstance(b, list) and len(b) == 2):
            _fail(path, f"malformed bounds: '{key}' = {b!r} is not [low, high]")
        integer = all(isinstance(x, int) and not isinstance(x, bool) for x in b)
        lo, hi = (_number(path, key, x, integer, " (bound)") for x in b)
        if lo > hi:
            _fail(path, f"malformed bounds: '{key}' low {lo} above high {hi}")
        v = _number(path, key, widths[key], integer, "")
        if not lo <= v <= hi:
            _fail(path, f"malformed width vector: '{key}' = {v} outside [{lo}, {hi}]")
        point[key], ranges[key] = v, (lo, hi)
    return point, ranges


KINDS = ("combinational", "flop", "latch")


def load_cell(folder: Path) -> Cell:
    meta_path = folder / "cell.toml"
    try:
        meta = tomllib.loads(meta_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DistemError(f"{meta_path}: {exc}") from exc
    for key in ("name", "inputs", "outputs", "function"):
        if key not in meta:
            raise DistemError(f"{meta_path}: '{key}' is missing")
    name = meta["name"]
    if name != f"distem__{folder.name}":
        raise DistemError(f"{meta_path}: name '{name}' must be 'distem__{folder.name}'")
    point, bounds = load_point(folder / "point.toml")
    kind = meta.get("kind", "combinational")
    if kind not in KINDS:
        raise DistemError(f"{meta_path}: kind '{kind}' is not one of {', '.join(KINDS)}")
    clock = meta.get("clock")
    if (kind != "combinational") != (clock is not None) or (clock is not None and clock not in meta["inputs"]):
        raise DistemError(f"{meta_path}: a sequential cell names its clock input (clock = ...), "
                          "a combinational one none")
    if kind == "combinational" and set(meta["function"]) != set(meta["outputs"]):
        raise DistemError(f"{meta_path}: [function] must give every output of a combinational cell")
    ff = meta.get("ff", {})
    if kind == "flop":
        ff = _ff_group(meta_path, meta, ff)
    elif ff:
        raise DistemError(f"{meta_path}: only a flop has an [ff] table")
    return Cell(
        key=folder.name,
        name=name,
        inputs=tuple(meta["inputs"]),
        outputs=tuple(meta["outputs"]),
        functions=dict(meta["function"]),
        folder=folder,
        kit_peer=meta.get("kit_peer"),
        point=point,
        bounds=bounds,
        kind=kind,
        clock=clock,
        ff=ff,
    )


def _ff_group(meta_path: Path, meta: dict, ff: dict) -> dict:
    """A flop's [ff] table: two state names, clocked on its clock, a next state
    of its data inputs; every output's function names a state variable."""
    need = ("state", "clocked_on", "next_state")
    missing = [k for k in need if k not in ff]
    unknown = sorted(set(ff) - set(need))
    if missing or unknown:
        raise DistemError(f"{meta_path}: [ff] needs {', '.join(need)}"
                          + (f"; missing {', '.join(missing)}" if missing else "")
                          + (f"; unknown {', '.join(unknown)}" if unknown else ""))
    state = ff["state"]
    if not (isinstance(state, list) and len(state) == 2 and all(isinstance(x, str) for x in state)):
        raise DistemError(f"{meta_path}: [ff] state must be two names, e.g. [\"IQ\", \"IQ_N\"]")
    if ff["clocked_on"] != meta.get("clock"):
        raise DistemError(f"{meta_path}: [ff] clocked_on '{ff['clocked_on']}' is not the clock "
                          f"'{meta.get('clock')}'")
    if ff["next_state"] not in meta["inputs"] or ff["next_state"] == meta.get("clock"):
        raise DistemError(f"{meta_path}: [ff] next_state '{ff['next_state']}' is not a data input")
    for out in meta["outputs"]:
        if meta["function"].get(out) not in state:
            raise DistemError(f"{meta_path}: output {out} of a flop must be a state variable "
                              f"({' or '.join(state)}), not {meta['function'].get(out)!r}")
    return {"state": list(state), "clocked_on": ff["clocked_on"], "next_state": ff["next_state"]}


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
