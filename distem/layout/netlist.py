"""The cell's transistors, read from the xschem netlist of its schematic.

The generator draws what the LVS reference holds: each `X...` line of the
cell's `.subckt` (device, drain, gate, source, bulk, W, L, mult). Sizes that
name a parameter (`W=WN`) take the value the `.subckt` line gives it, which
distem.schematic has already set from the cell's point: the layout and the
reference cannot disagree on a size.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import DistemError
from . import rules as R

# Kit device -> (row, Magic gate type). Other devices are refused by name.
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "nfetlvt"),
    "sky130_fd_pr__nfet_01v8": ("n", "nfet"),
    "sky130_fd_pr__pfet_01v8": ("p", "pfet"),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "pfethvt"),
}
BULK = {"n": "VNB", "p": "VPB"}


@dataclass(frozen=True)
class Device:
    name: str          # instance name as in the schematic (xschem's spiceprefix X removed)
    row: str           # "n" or "p"
    model: str
    magic: str         # Magic gate layer
    d: str
    g: str
    s: str
    w: int             # nm, one finger
    l: int             # nm
    m: int             # fingers (mult)
    w_param: str | None   # the point key that sets w, for messages
    l_param: str | None


@dataclass(frozen=True)
class Netlist:
    cell: str
    pins: tuple[str, ...]
    params: dict[str, str]
    devices: tuple[Device, ...]

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise DistemError(f"{self.cell}: no device '{name}' in the schematic "
                          f"(devices: {', '.join(x.name for x in self.devices)})")

    @property
    def nets(self) -> list[str]:
        seen: dict[str, None] = {}
        for d in self.devices:
            for n in (d.d, d.g, d.s):
                seen.setdefault(n)
        return list(seen)


def _joined_lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _size(value: str, params: dict[str, str], what: str, cell: str) -> tuple[int, str | None]:
    """A size in um (number or parameter name) -> (nm, parameter key or None)."""
    key = None
    v = value.strip("{}'\"")
    if v.upper() in params:
        key = v.lower()
        v = params[v.upper()]
    try:
        um = float(v)
    except ValueError:
        raise DistemError(f"{cell}: {what} = '{value}' is neither a number nor a parameter "
                          f"of the .subckt line ({', '.join(params) or 'none'})") from None
    n = R.nm(um)
    if abs(n - um * 1000) > 1e-6 or n % R.GRID:
        raise DistemError(f"{cell}: {what} = {um} um is off the {R.GRID} nm grid")
    return n, key


def parse(text: str, cell: str) -> Netlist:
    """The `.subckt cell` of an xschem (lvs_netlist) SPICE text."""
    lines = _joined_lines(text)
    start = next((i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise DistemError(f"netlist has no '.subckt {cell}'")
    head = lines[start].split()[2:]
    pins = tuple(w for w in head if "=" not in w)
    params = dict(w.split("=", 1) for w in head if "=" in w)
    params = {k.upper(): v for k, v in params.items()}
    devices = []
    for ln in lines[start + 1:]:
        words = ln.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].upper().startswith("X") or len(words) < 6:
            raise DistemError(f"{cell}: netlist line not a transistor: {ln.strip()}")
        inst, d, g, s, b, model = words[:6]
        kv = {k.lower(): v for k, v in (w.split("=", 1) for w in words[6:] if "=" in w)}
        name = inst[1:]
        if model not in DEVICES:
            raise DistemError(f"{cell}: device {name} is {model}; the generator draws "
                              f"{', '.join(DEVICES)}")
        row, magic = DEVICES[model]
        if b != BULK[row]:
            raise DistemError(f"{cell}: device {name} has bulk {b}; a {row}-row device sits on {BULK[row]}")
        for k in ("w", "l"):
            if k not in kv:
                raise DistemError(f"{cell}: device {name} has no {k.upper()}=")
        w, wp = _size(kv["w"], params, f"W of {name}", cell)
        l, lp = _size(kv["l"], params, f"L of {name}", cell)
        if kv.get("nf", "1") != "1":
            raise DistemError(f"{cell}: device {name} has nf={kv['nf']}; draw fingers with mult (m=) instead")
        m_text = kv.get("m", kv.get("mult", "1"))
        m_val = params.get(m_text.upper(), m_text)
        try:
            m = int(m_val)
        except ValueError:
            raise DistemError(f"{cell}: device {name} has m={m_text}, not a whole number") from None
        if m < 1:
            raise DistemError(f"{cell}: device {name} has m={m}; a device has one finger at least")
        devices.append(Device(name, row, model, magic, d, g, s, w, l, m, wp, lp))
    else:
        raise DistemError(f"{cell}: '.subckt {cell}' has no .ends")
    if not devices:
        raise DistemError(f"{cell}: the schematic has no transistors")
    names = [d.name for d in devices]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise DistemError(f"{cell}: device names repeat: {', '.join(dup)}")
    return Netlist(cell, pins, params, tuple(devices))
