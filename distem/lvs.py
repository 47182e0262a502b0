"""Layout versus schematic: Magic extracts the cell's GDS (the file the block
merges), netgen compares it with the xschem reference (distem.schematic)
using the kit's netgen setup.

Extraction for LVS (`ext2spice lvs`: devices only) and for simulation
(`ext2spice cthresh 0`: every parasitic capacitor kept) run in separate
folders (run.lvs_spice / run.pex_spice parents) so their .ext files never
mix.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import magic, paths, schematic, spice
from .artifacts import Run
from .errors import DistemError, ReportError
from .result import StepResult
from .spice import clean_netlist

MATCH = "Circuits match uniquely."
# Every line netgen's `lvs` can end on besides a clean match (netgen.tcl and
# its `verify` command): any of these present means the cell fails.
MISMATCH_LINES = (
    "Netlists do not match",
    "Top level cell failed pin matching",
    "Subcell(s) failed matching",
    "with port errors",
    "Netlists match with",        # "... N symmetries": not a unique match
    "The following subcells failed to match",
)
PROPERTY_ERRORS = ("Property errors were found", "The following cells had property errors")


@dataclass(frozen=True)
class LvsResult:
    ok: bool
    summary: str           # the "Final result" text, one line
    property_errors: bool
    report: Path

    @property
    def figure(self) -> str:
        return self.summary + (" (property errors)" if self.property_errors else "")


# ---------------------------------------------------------------- extraction

def _require_layout(path: Path, what: str) -> None:
    if not path.is_file():
        # `load` of a missing cell silently makes an empty one that extracts
        # to an empty netlist: refuse before Magic ever sees it.
        raise DistemError(f"{what} {path} is missing: draw the cell first (distem layout)")


def _extract_script(source: Path, cell: str, from_gds: bool, folder: Path,
                    options: list[str], out: Path) -> Path:
    t = magic.tcl_path
    if from_gds:
        # The GDS read into a fresh Magic: its labels on the pin layers
        # (67/16 etc., read as `labels ... port`) become the ports.
        read = [f"gds read {t(source)}",
                f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} "
                f"{{error \"GDS {source.name} has no cell {cell}\"}}",
                f"load {cell}"]
    else:
        # Loading by full path reads this file, not a same-named cell on the
        # kit's search path.
        read = [f"load {t(source)}"]
    lines = [
        f"cd {t(folder)}",
        *read,
        f"if {{[cellname list self] ne {{{cell}}}}} {{error \"loaded [cellname list self], not {cell}\"}}",
        # `extract path` keeps the .ext in this folder.
        f"extract path {t(folder)}",
        "extract all",
        *[f"ext2spice {o}" for o in options],
        f"ext2spice -o {t(out)}",
        "quit -noprompt",
    ]
    script = folder / f"{cell}.extract.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script


def _run_extract(source: Path, cell: str, from_gds: bool, folder: Path,
                 options: list[str], out: Path) -> Path:
    _require_layout(source, "GDS" if from_gds else "layout")
    folder.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()            # an old .ext is never read as this run's
    script = _extract_script(source, cell, from_gds, folder, options, out)
    log = magic.run(script, log=folder / "extract.log")
    if "exttospice finished" not in log or not out.is_file():
        raise DistemError(f"magic extraction of {source} wrote no netlist {out.name} (see {folder / 'extract.log'})")
    if f".subckt {cell} " not in out.read_text():
        raise DistemError(f"extracted netlist {out} has no '.subckt {cell}': cell has no ports?")
    return out


class PortError(DistemError):
    """The extracted top cell does not carry the cell's pins."""


def require_ports(netlist: Path, cell: str, pins: tuple[str, ...] | list[str]) -> None:
    """The top .subckt carries exactly the cell's pins (signal and supply):
    a label lost on the way through GDS drops a port, and netgen might
    still pair what is left."""
    got = list(spice.subckt_pins(Path(netlist).read_text(), cell))
    missing = sorted(set(pins) - set(got))
    extra = sorted(set(got) - set(pins))
    if missing or extra or len(got) != len(set(got)):
        raise PortError(f"extracted netlist {netlist}: '.subckt {cell}' has pins {' '.join(got) or 'none'}; "
                          f"the cell's are {' '.join(pins)}"
                          + (f" (missing {', '.join(missing)})" if missing else "")
                          + (f" (not the cell's: {', '.join(extra)})" if extra else ""))


def extract_mag(mag: Path, out: Path) -> Path:
    """Devices-only netlist of `mag` (ext2spice lvs) into `out`, extracting in out's folder."""
    return _run_extract(mag, mag.stem, False, out.parent, ["lvs"], out)


def extract_gds(gds: Path, cell: str, out: Path, pins: tuple[str, ...] | None = None) -> Path:
    """Devices-only netlist of cell `cell` read from `gds` (ext2spice lvs)
    into `out`; with `pins`, the top .subckt must carry exactly those."""
    out = _run_extract(Path(gds), cell, True, out.parent, ["lvs"], out)
    if pins is not None:
        require_ports(out, cell, pins)
    return out


def all_pins(run: Run) -> tuple[str, ...]:
    return run.cell.pins + run.cell.supplies


def extract(run: Run) -> Path:
    """run.gds (the file the block merges) -> run.lvs_spice (ext2spice lvs:
    devices only, for netgen), every port of the cell present."""
    return extract_gds(run.gds, run.cell.name, run.lvs_spice, all_pins(run))


PEX_OPTIONS = ["format ngspice", "subcircuit top on", "cthresh 0"]


def extract_pex_mag(mag: Path, out: Path) -> Path:
    """`mag` -> `out` with every parasitic capacitor (cthresh 0), extracting in
    out's folder.

    Not the lvs preset, which also raises the capacitance threshold so no
    parasitic survives. '**FLOATING' tails are cut (ngspice rejects them).
    """
    out = _run_extract(mag, mag.stem, False, out.parent, PEX_OPTIONS, out)
    out.write_text(sort_capacitors(clean_netlist(out.read_text())))
    return out


def extract_pex(run: Run) -> Path:
    """run.gds -> run.pex_spice, as extract_pex_mag but read from the cell's
    GDS (what ships is what is characterised), every port present."""
    out = _run_extract(run.gds, run.cell.name, True, run.pex_spice.parent, PEX_OPTIONS, run.pex_spice)
    require_ports(out, run.cell.name, all_pins(run))
    out.write_text(sort_capacitors(clean_netlist(out.read_text())))
    return out


def sort_capacitors(text: str) -> str:
    """Two-terminal capacitor lines in a fixed order, renumbered C0, C1, ...

    Magic writes the same capacitors in a different order from run to run;
    sorting (nodes ordered within each line) makes the netlist repeatable.
    """
    lines = text.splitlines()
    caps = [i for i, ln in enumerate(lines) if re.match(r"C\S*\s+\S+\s+\S+\s+\S+\s*$", ln)]
    if not caps:
        return text
    if caps != list(range(caps[0], caps[0] + len(caps))):
        raise DistemError("parasitic capacitors are not one block in the extracted netlist")
    keys = []
    for i in caps:
        _, a, b, val = lines[i].split()
        keys.append((*sorted((a, b)), val))
    keys.sort()
    lines[caps[0]:caps[-1] + 1] = [f"C{n} {a} {b} {v}" for n, (a, b, v) in enumerate(keys)]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- comparison

def subckt_names(netlist: Path) -> set[str]:
    names = set()
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt":
            names.add(parts[1].lower())
    return names


def _require_subckt(netlist: Path, cell_name: str) -> None:
    if not netlist.is_file():
        raise DistemError(f"netlist {netlist} is missing")
    # netgen turns a missing subcircuit into an empty placeholder on both
    # sides, and two empty cells "match uniquely".
    if cell_name.lower() not in subckt_names(netlist):
        raise DistemError(f"netlist {netlist} has no '.subckt {cell_name}'")


def parse_report(text: str, report: Path) -> LvsResult:
    """Verdict from netgen's lvs report text; ReportError without a verdict."""
    idx = text.rfind("Final result:")
    if idx < 0:
        raise ReportError(f"netgen report {report} has no 'Final result:' line")
    final = text[idx + len("Final result:"):]
    lines = [ln.strip() for ln in final.splitlines() if ln.strip()]
    matched = MATCH in final
    mismatch = [m for m in MISMATCH_LINES if m in final]
    properr = any(p in text for p in PROPERTY_ERRORS)
    if not matched and not mismatch:
        raise ReportError(f"netgen report {report}: 'Final result:' carries neither "
                          f"'{MATCH}' nor a mismatch line: {' | '.join(lines[:3])!r}")
    summary = lines[0] if lines else ""
    ok = matched and not mismatch and not properr
    return LvsResult(ok=ok, summary=summary, property_errors=properr, report=report)


def compare(layout_spice: Path, schem_spice: Path, cell_name: str, report_path: Path) -> LvsResult:
    """netgen -batch lvs with the kit's setup; PASS only on a unique match without property errors."""
    _require_subckt(layout_spice, cell_name)
    _require_subckt(schem_spice, cell_name)
    netgen = paths.tool("netgen")
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs",
           f"{layout_spice} {cell_name}", f"{schem_spice} {cell_name}",
           str(paths.netgen_setup()), str(report_path)]
    proc = subprocess.run(cmd, cwd=report_path.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    report_path.with_suffix(".out").write_text(out)
    if proc.returncode != 0 or "LVS Done." not in out or not report_path.is_file():
        raise DistemError(f"netgen failed on {cell_name} (exit {proc.returncode}): "
                          + "\n".join(out.splitlines()[-10:]))
    return parse_report(report_path.read_text(), report_path)


def check(run: Run) -> StepResult:
    """Step 'lvs': schematic netlist + layout extraction + netgen compare."""
    schem = schematic.netlist(run)
    layout = extract(run)
    res = compare(layout, schem, run.cell.name, run.root / "lvs" / f"{run.cell.name}.lvs.rpt")
    return StepResult("lvs", res.ok, res.figure, detail=str(res.report))
