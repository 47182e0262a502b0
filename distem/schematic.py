"""The LVS reference netlist: xschem netlists the cell's schematic in batch.

xschem never writes parameters on the top-level `.subckt` line, so the cell
is netlisted through a one-instance wrapper schematic generated in the run
folder: the cell then appears as a subcircuit and its `.subckt` line carries
the symbol's parameters (WN=... WP=... NF=...). Only that `.subckt` block is
kept.

The defaults on that line are then rewritten from the cell's point
(`cell.point`, keys wn/wp/nf -> WN/WP/NF), not left at the symbol's template
defaults: netgen takes device sizes from these defaults, so the check is
against the point the layout was drawn from (the committed point, or the one
a sizing run has loaded into the Cell). A parameter missing from the line
means the schematic and the point disagree, which is an error, never a skip.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from . import paths
from .artifacts import Run
from .errors import DistemError

# xschem exits 10 when it warned (undriven node, open net, missing symbol):
# every warning means the reference netlist may be wrong, so all are errors.
_XSCHEM_WARNINGS = 10

_PIN_BOX = re.compile(r"^B\s+5\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{(.*)\}\s*$")
_ATTR = re.compile(r"(\w+)=(\S+)")
_PIN_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def parameter_values(point: dict) -> dict[str, str]:
    """Point keys uppercased -> SPICE value text (0.5 -> '0.5', 2 -> '2')."""
    out = {}
    for key, value in point.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DistemError(f"point value {key}={value!r} is not a number")
        out[key.upper()] = str(value) if isinstance(value, int) else format(value, "g")
    return out


def symbol_pins(sym: Path) -> list[tuple[str, str, float, float]]:
    """(name, dir, x, y) of each pin box of an xschem symbol, in file order."""
    if not sym.is_file():
        raise DistemError(f"symbol {sym} is missing")
    pins = []
    for line in sym.read_text().splitlines():
        m = _PIN_BOX.match(line)
        if not m:
            continue
        attrs = dict(_ATTR.findall(m.group(5)))
        if "name" not in attrs:
            raise DistemError(f"{sym}: pin box without a name: {line}")
        x = (float(m.group(1)) + float(m.group(3))) / 2
        y = (float(m.group(2)) + float(m.group(4))) / 2
        pins.append((attrs["name"], attrs.get("dir", "inout"), x, y))
    if not pins:
        raise DistemError(f"symbol {sym} has no pins")
    return pins


def wrapper_text(sym: Path, params: dict[str, str]) -> str:
    """A schematic holding one instance of `sym`, each pin on a port of the same name."""
    inst = " ".join(f"{k}={v}" for k, v in params.items())
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym.resolve()}}} 0 0 0 0 {{name=x1 {inst}}}"]
    for i, (name, direction, x, y) in enumerate(symbol_pins(sym), 1):
        pin = _PIN_SYMBOL.get(direction)
        if pin is None:
            raise DistemError(f"{sym}: pin {name} has unknown dir '{direction}'")
        lines.append(f"C {{{pin}}} {x:g} {y:g} 0 0 {{name=p{i} lab={name}}}")
    return "\n".join(lines) + "\n"


def subckt_block(text: str, name: str, source: str) -> list[str]:
    """The lines from `.subckt name` to its `.ends`, continuation lines joined."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = next((i for i, ln in enumerate(joined)
                  if ln.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise DistemError(f"xschem netlist of {source} has no '.subckt {name}'")
    end = next((i for i in range(start, len(joined)) if joined[i].strip().lower() == ".ends"), None)
    if end is None:
        raise DistemError(f"xschem netlist of {source}: '.subckt {name}' has no .ends")
    return joined[start:end + 1]


def set_defaults(subckt_line: str, params: dict[str, str], source: str) -> str:
    """Replace each KEY=value on the .subckt line; a missing KEY is an error."""
    out = subckt_line
    for key, value in params.items():
        pat = re.compile(rf"(?<=\s){re.escape(key)}=\S+")
        if not pat.search(out):
            raise DistemError(f"{source}: parameter {key} (from point key {key.lower()}) "
                              f"is not on the .subckt line: {subckt_line.strip()}")
        out = pat.sub(f"{key}={value}", out)
    return out


def netlist(run: Run) -> Path:
    """Write run.schem_spice: the cell's .subckt with the point's sizes as defaults."""
    cell = run.cell
    for f in (cell.schematic, cell.symbol):
        if not f.is_file():
            raise DistemError(f"cell {cell.key}: {f.name} is missing in {f.parent}")
    params = parameter_values(cell.point)
    out = run.schem_spice
    work = out.parent
    work.mkdir(parents=True, exist_ok=True)
    wrapper = work / f"{cell.name}__lvs_wrapper.sch"
    wrapper.write_text(wrapper_text(cell.symbol, params))
    raw = work / f"{cell.name}__xschem.spice"
    log = run_xschem(wrapper, raw)
    (work / "xschem.log").write_text(log)
    block = subckt_block(raw.read_text(), cell.name, str(cell.schematic))
    block[0] = set_defaults(block[0], params, str(cell.symbol))
    sizes = " ".join(f"{k.lower()}={v}" for k, v in params.items())
    header = [f"* {cell.name}: LVS reference netlist, generated by distem.schematic",
              f"* from cells/{cell.key}/{cell.schematic.name} (xschem, lvs_netlist 1)",
              f"* .subckt defaults from the cell point: {sizes}"]
    body = [ln for ln in block if not ln.startswith("**")]
    out.write_text("\n".join(header + body) + "\n")
    return out


def run_xschem(top: Path, raw: Path) -> str:
    """Netlist `top` in batch (LVS format) into `raw`; raise naming xschem on any warning."""
    xschem = paths.tool("xschem")
    rc = paths.sky130a() / "libs.tech" / "xschem" / "xschemrc"
    # -r keeps stdout open when piped (otherwise the warnings are lost);
    # -q and stdin closed so it never waits in a Tcl shell; no bespice port,
    # so parallel runs do not fight over a TCP port. The wrapper names the
    # cell symbol by absolute path (appending to XSCHEM_LIBRARY_PATH from
    # --tcl does not reach the symbol search), so nothing else is needed.
    tcl = "set lvs_netlist 1; set bespice_listen_port {}"
    cmd = [xschem, "-r", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
           "-o", str(raw.parent), "-N", raw.name, top.name]
    raw.unlink(missing_ok=True)
    # xschem creates ~/.xschem at start-up; two runs starting together in a
    # fresh HOME race to create it and the loser exits. Each run gets a HOME
    # of its own in its work folder (the kit's rcfile is passed explicitly).
    home = top.parent / ".xschem_home"
    home.mkdir(exist_ok=True)
    proc = subprocess.run(cmd, cwd=top.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, HOME=str(home)))
    out = proc.stdout + proc.stderr
    bad = [ln.strip() for ln in out.splitlines()
           if ln.startswith(("Warning", "Error")) or "not found" in ln]
    if proc.returncode != 0 or bad or not raw.is_file():
        why = "warnings" if proc.returncode == _XSCHEM_WARNINGS else f"exit {proc.returncode}"
        raise DistemError(f"xschem failed netlisting {top} ({why}): "
                          + ("; ".join(bad[:8]) or out.strip()[-500:]))
    return out
