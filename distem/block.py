"""A real OpenROAD block with every Distem cell, and its sign-off.

flow/distem_block/ holds the design: hand-instantiated Distem cells (timed
from lib/distem__<corner>.lib), every registered cell among them, between
flops of two kinds side by side: Distem flops (distem__dff_1) launch into
and capture from half of the logic, hd flops (sky130_fd_sc_hd, timed from
hd's tt_025C_1v80 Liberty; hd has no Liberty near 0.5 V) the other half.
flow/distem_block/place_distem.tcl places the Distem cells, one column a
type. ORFS (sky130hd) builds it in build/block/ from the cells' LEFs with
their mcon cuts added (flow_lefs); then the sign-off steps:

  block.flow          the flow finished, final GDS/ODB exist, every Distem
                      instance of the source survived into 6_final.v
  block.drc.klayout   kit deck (feol, beol, offgrid) on 6_final.gds, pins
                      copied from datatype 16 to 20 first
  block.drc.magic     Magic drc(full), euclidean, on the flattened GDS
  block.lvs           Magic extraction of 6_final.gds vs OpenROAD's
                      power-aware Verilog + kit cell SPICE + our references
  block.sta.<corner>  OpenSTA with routed netlist and SPEF, the Distem cells
                      from their Liberty at each corner, and a path through
                      each Distem cell type, and each Distem flop type's
                      worst setup and hold checks (its Liberty's
                      setup_rising/hold_rising) and the clk-to-Q of the worst
                      path it launches, under the constraints of
                      flow/distem_block/spec.toml (distem.block_spec): every
                      slack >= 0, no limit violation but hd's known one

run_all() runs them in that order and returns their StepResults. A tool that
breaks, or a report without the summary a parser expects, raises.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import artifacts, block_spec, cells, klayout_drc, magic, paths
from .corners import all_corners, corner as get_corner
from .errors import DistemError, ReportError
from .result import StepResult

DESIGN = "distem_block"          # flow/distem_block/spec.toml [flow] design says the same
OR_SEED = 42                     # fixed: placement/routing are repeatable
# OpenROAD writes the supplies under these names (platform pdn.tcl, our
# pre_floorplan.tcl).
POWER, GROUND = "VDD", "VSS"


def design_dir() -> Path:
    return paths.REPO / "flow" / DESIGN


def results_dir(root: Path) -> Path:
    return root / "results" / "sky130hd" / DESIGN / "base"


def corner_lib(corner: str) -> Path:
    """lib/<the distem Liberty the spec pairs with `corner`>."""
    get_corner(corner)
    return paths.LIB / block_spec.load().corners[corner].distem_liberty


def block_cells() -> list[cells.Cell]:
    """Every registered cell: each one that lands joins the block."""
    return list(cells.registry().values())


def hd_spice() -> Path:
    return paths.hd_ref() / "spice" / "sky130_fd_sc_hd.spice"


def _need(p: Path, what: str) -> Path:
    if not p.is_file():
        raise DistemError(f"block: {what} {p} does not exist")
    return p


def _tail(text: str, n: int = 15) -> str:
    return "\n".join(text.splitlines()[-n:])


def _run(cmd: list[str], cwd: Path, log: Path, what: str, env: dict | None = None,
         timeout: int = 3600) -> str:
    proc = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=timeout, env=env)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        raise DistemError(f"block: {what} failed (exit {proc.returncode}), log {log}:\n{_tail(out)}")
    return out


# ---------------------------------------------------------------- the flow

INSTANCE_RE = re.compile(r"^\s*(?:\(\*[^)]*\*\)\s*)?(distem__\w+)\s+(\\?\S+)\s*\(", re.M)


def distem_instances(verilog_text: str) -> dict[str, list[str]]:
    """Distem cell name -> names of its instances in a (structural) Verilog text."""
    out: dict[str, list[str]] = {}
    for m in INSTANCE_RE.finditer(verilog_text):
        out.setdefault(m.group(1), []).append(m.group(2))
    return {c: sorted(v) for c, v in sorted(out.items())}


def design_instances() -> dict[str, list[str]]:
    """The Distem instances of flow/distem_block/distem_block.v; every
    registered cell must have one and no other distem cell may appear."""
    src = design_dir() / f"{DESIGN}.v"
    got = distem_instances(_need(src, "block Verilog").read_text())
    names = {c.name for c in block_cells()}
    missing = sorted(names - set(got))
    if missing:
        raise DistemError(f"block: {src.name} leaves out registered cell(s) {', '.join(missing)}: "
                          "every cell that lands joins the block")
    unknown = sorted(set(got) - names)
    if unknown:
        raise DistemError(f"block: {src.name} instantiates {', '.join(unknown)}, not registered cells")
    return got


# The cell abstracts the flow reads: each cell's Magic LEF with the cell's
# mcon cuts added as obstructions (tech.MCON_GDS, read from the cell's GDS).
# Without them the router, which sees a pin's li1 and met1 but not the cut
# joining them, placed its own li1-met1 via overlapping a cell's mcon (ct.1 in
# the kit's deck, mcon.1 in Magic's). The GDS the block merges is unchanged.
CUTS_SCRIPT = r'''
import json, sys
import klayout.db as db
args = json.load(open(sys.argv[1]))
out = {}
for name, gds in sorted(args["cells"].items()):
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(name)
    if cell is None:
        raise SystemExit("no cell %s in %s" % (name, gds))
    li = ly.find_layer(*args["layer"])
    rects = []
    if li is not None:
        for p in db.Region(cell.begin_shapes_rec(li)).each():
            if not p.is_box():
                raise SystemExit("%s: a cut of layer %s is not a rectangle: %s" % (name, args["layer"], p))
            b = p.bbox()
            rects.append([b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu])
    out[name] = sorted(rects)
json.dump(out, open(sys.argv[2], "w"))
'''


def lef_with_cuts(lef_text: str, macro: str, cuts: list[list[float]], layer: str) -> str:
    """A Magic LEF of `macro` with `cuts` (um rectangles) on `layer` in its OBS
    (a new OBS section when it has none); DistemError if the macro's END is missing."""
    if not cuts:
        return lef_text
    rects = "".join(f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in cuts)
    block = f"      LAYER {layer} ;\n{rects}"
    end = re.search(rf"^END {re.escape(macro)}\s*$", lef_text, re.M)
    if not end:
        raise DistemError(f"block: LEF of {macro} has no 'END {macro}' line")
    head, tail = lef_text[:end.start()], lef_text[end.start():]
    obs = re.search(r"^  OBS\s*$(.*?)^  END\s*$", head, re.M | re.S)
    if obs:
        return head[:obs.end(1)] + block + head[obs.end(1):] + tail
    return head + "  OBS\n" + block + "  END\n" + tail


def flow_lefs(root: Path) -> Path:
    """root/lef/<cell>.lef for every registered cell (see CUTS_SCRIPT's comment)."""
    from . import tech
    folder = root / "lef"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    runs = {c.name: artifacts.Run.of(c) for c in block_cells()}
    cuts = klayout_drc.run_klayout_python(
        CUTS_SCRIPT, {"cells": {n: str(r.gds) for n, r in runs.items()}, "layer": list(tech.MCON_GDS)},
        folder, "cell_cuts")
    for name, run in runs.items():
        if name not in cuts:
            raise ReportError(f"block: the cut reader returned nothing for {name}")
        (folder / run.lef.name).write_text(lef_with_cuts(run.lef.read_text(), name, cuts[name], tech.MCON_LEF))
    return folder


def num_cores() -> int:
    """NUM_CORES for the flow: $NUM_CORES if set (the 2-core budget), else nproc."""
    v = os.environ.get("NUM_CORES", "").strip()
    if v:
        if not v.isdigit() or int(v) < 1:
            raise DistemError(f"block: NUM_CORES='{v}' is not a positive integer")
        return int(v)
    return len(os.sched_getaffinity(0))


def flow(root: Path, lib: Path | None = None) -> StepResult:
    """Run ORFS from scratch in `root`; PASS when the final views exist and
    every Distem instance of flow/distem_block/distem_block.v is in 6_final.v.

    `lib` is the distem Liberty handed to the flow (ADDITIONAL_LIBS); it is
    the committed one of the spec's flow corner (tt_025C_0v50) unless a
    caller passes another one.
    """
    lib = _need(lib or corner_lib(block_spec.load().flow_corner), "distem Liberty")
    want = design_instances()
    for cell in block_cells():
        run = artifacts.Run.of(cell)
        _need(run.lef, "distem cell LEF (draw the cell first)")
        _need(run.gds, "distem cell GDS (draw the cell first)")
    config = _need(design_dir() / "config.mk", "design config")
    # A fresh run every time: ORFS reuses any result it finds, so a stale
    # folder would hide a change in the cell or the design.
    for sub in ("results", "logs", "objects", "reports"):
        shutil.rmtree(root / sub, ignore_errors=True)
    root.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, DISTEM_REPO=str(paths.REPO), DISTEM_LEFS=str(flow_lefs(root)))
    cores = num_cores()
    cmd = ["make", "-f", str(paths.flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
           f"NUM_CORES={cores}", f"OR_SEED={OR_SEED}", f"ADDITIONAL_LIBS={lib}"]
    t0 = time.monotonic()
    _run(cmd, root, root / "make.log", "ORFS flow (make)", env=env)
    secs = time.monotonic() - t0
    res = results_dir(root)
    missing = [n for n in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc")
               if not (res / n).is_file()]
    if missing:
        return StepResult("block.flow", False, f"missing {', '.join(missing)}", detail=str(res))
    got = distem_instances((res / "6_final.v").read_text())
    lost = sorted(f"{c} {i}" for c, insts in want.items() for i in set(insts) - set(got.get(c, [])))
    ok = not lost and got == want
    fig = ", ".join(f"{c} {len(got.get(c, []))}/{len(v)}" for c, v in want.items())
    fig += f", {secs:.0f} s on {cores} cores"
    return StepResult("block.flow", ok, fig, detail=f"lost: {', '.join(lost)}" if lost else str(res))


# ------------------------------------------------------------ KLayout DRC

PIN_COPY = r'''
import json, sys
import klayout.db as db
args = json.load(open(sys.argv[1]))
ly = db.Layout()
ly.read(args["gds"])
tops = ly.top_cells()
if len(tops) != 1 or tops[0].name != args["top"]:
    raise SystemExit("expected one top cell %s, found %s" % (args["top"], [c.name for c in tops]))
top = tops[0]
copied = {}
# ORFS writes the block's own pins on <layer>/16 only; the deck checks
# <layer>/20. Only the top cell: library cells carry their own drawing.
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16 or info.layer not in args["layers"]:
        continue
    shapes = top.shapes(li)
    if shapes.size():
        top.shapes(ly.layer(info.layer, 20)).insert(shapes)
        copied["%d/16" % info.layer] = shapes.size()
ly.write(args["out"])
json.dump({"copied": copied}, open(sys.argv[2], "w"))
'''
# li1, met1..met5 (sky130 GDS layer numbers, drawing datatype 20, pin 16)
ROUTING_GDS_LAYERS = [67, 68, 69, 70, 71, 72]


def drc_klayout(root: Path) -> StepResult:
    final = _need(results_dir(root) / "6_final.gds", "final GDS")
    folder = root / "drc_klayout"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    pinned = folder / f"{DESIGN}.pins.gds"
    out = klayout_drc.run_klayout_python(PIN_COPY, {"gds": str(final), "out": str(pinned), "top": DESIGN,
                                                    "layers": ROUTING_GDS_LAYERS}, folder, "pins_16_to_20")
    if not out.get("copied"):
        raise DistemError(f"block: no pin shapes on datatype 16 in {final}: is it ORFS's final GDS?")
    t0 = time.monotonic()
    res = klayout_drc.run_deck(pinned, DESIGN, folder / f"{DESIGN}.lyrdb")
    secs = time.monotonic() - t0
    detail = ", ".join(f"{r} {n}" for r, n in res.rules.items())
    return StepResult("block.drc.klayout", res.count == 0, f"count {res.count} ({secs:.1f} s)", detail=detail)


# -------------------------------------------------------------- Magic DRC

def drc_magic(root: Path) -> StepResult:
    """Magic full-style DRC of the final GDS: the one Magic DRC every layout of
    the project goes through (distem.drc_magic: gds read, flatten, drc(full))."""
    from .drc_magic import magic_drc
    final = _need(results_dir(root) / "6_final.gds", "final GDS")
    folder = root / "drc_magic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    t0 = time.monotonic()
    r = magic_drc(final, DESIGN, folder, "block")
    secs = time.monotonic() - t0
    detail = ", ".join(f"{w} {k}" for w, k in sorted(r.rules.items()))
    return StepResult("block.drc.magic", r.count == 0, f"count total {r.count} ({secs:.1f} s)", detail=detail)


# -------------------------------------------------------------------- LVS

WRITE_PWR_VERILOG = """\
read_db {odb}
write_verilog -include_pwr_gnd {out}
"""

MAGIC_EXTRACT = """\
cd {folder}
gds flatglob *VIA*
gds flatglob *via*
gds readonly true
gds read {gds}
load {top}
extract no all
extract all
ext2spice lvs
ext2spice -o {out}
quit -noprompt
"""

NETGEN = """\
set layout [readnet spice {layout}]
set ref [readnet spice {hd}]
{distem}
readnet verilog {verilog} $ref
lvs "$layout {top}" "$ref {top}" {setup} {report}
"""
NETGEN_MATCH = "Final result: Circuits match uniquely."
NETGEN_PROPERTY = ("Property errors were found", "The following cells had property errors")
FLATTENED_RE = re.compile(r"^Flattening unmatched subcell (\S+) in circuit", re.M)
COMPARED_RE = re.compile(r"^Circuit 1: (\S+)\s+\|Circuit 2: (\S+)", re.M)
PLACEHOLDER_RE = re.compile(r"cell (\S+) is a placeholder", re.M)


def empty_subckts(spice: Path) -> set[str]:
    """Subcircuits of a SPICE file that hold no element lines (fill, tap):
    netgen flattens them away, and that is the only flattening allowed."""
    empty, cur, body = set(), None, 0
    for ln in spice.read_text().splitlines():
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            cur, body = s.split()[1], 0
        elif low.startswith(".ends"):
            if cur is not None and body == 0:
                empty.add(cur)
            cur = None
        elif cur is not None and s and s[0] not in "*+.":
            body += 1
    return empty


def parse_netgen(text: str, report: Path, must_compare: tuple[str, ...],
                 may_flatten: set[str]) -> tuple[bool, str, str]:
    """(ok, figure, detail) from netgen's lvs report.

    PASS needs the final unique match, no property error, every cell in
    `must_compare` compared as a subcircuit, only device-less cells
    flattened, and no non-primitive cell left as an empty placeholder (a
    cell whose netlist was never read "matches" as a placeholder).
    """
    idx = text.rfind("Final result:")
    if idx < 0:
        raise ReportError(f"netgen report {report} has no 'Final result:' line (truncated?)")
    verdict = text[idx:].splitlines()[0].strip()
    if verdict == "Final result:":   # the verdict may follow on the next line
        rest = [ln.strip() for ln in text[idx:].splitlines()[1:] if ln.strip()]
        if not rest:
            raise ReportError(f"netgen report {report}: 'Final result:' carries no verdict")
        verdict = f"Final result: {rest[0]}"
    problems = []
    if verdict != NETGEN_MATCH:
        problems.append(verdict)
    if any(p in text for p in NETGEN_PROPERTY):
        problems.append("property errors")
    if "Netlists do not match" in text:
        problems.append("a subcircuit does not match")
    compared = {a for a, b in COMPARED_RE.findall(text) if a == b}
    # netgen pads names to a column; long ones are cut, so compare prefixes.
    for name in must_compare:
        if not any(name.startswith(c) or c.startswith(name) for c in compared):
            problems.append(f"{name} was never compared")
    flattened = sorted(set(FLATTENED_RE.findall(text)))
    bad_flat = [c for c in flattened if c not in may_flatten]
    if bad_flat:
        problems.append(f"flattened cells with devices: {', '.join(bad_flat)}")
    holders = sorted({c for c in PLACEHOLDER_RE.findall(text) if not c.startswith("sky130_fd_pr__")})
    if holders:
        problems.append(f"no netlist read for: {', '.join(holders)}")
    ok = not problems
    fig = ("match uniquely" if ok else "MISMATCH") + f", {len(compared)} circuits compared"
    detail = "; ".join(problems) if problems else f"flattened (no devices): {', '.join(flattened) or 'none'}"
    return ok, fig, detail


def lvs(root: Path) -> StepResult:
    res = results_dir(root)
    odb = _need(res / "6_final.odb", "final ODB")
    final = _need(res / "6_final.gds", "final GDS")
    # Each cell's reference is its schematic netlist (distem.schematic), never
    # an extracted one: run_all writes them before the flow.
    refs = [_need(artifacts.Run.of(c).schem_spice, f"{c.name} schematic reference netlist")
            for c in block_cells()]
    folder = root / "lvs"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    t0 = time.monotonic()

    verilog = folder / f"{DESIGN}.pwr.v"
    tcl = folder / "write_pwr_verilog.tcl"
    tcl.write_text(WRITE_PWR_VERILOG.format(odb=odb, out=verilog))
    _run([paths.tool("openroad"), "-exit", "-no_init", "-threads", "1", str(tcl)], folder,
         folder / "write_pwr_verilog.log", "OpenROAD write_verilog")
    _need(verilog, "power-aware Verilog")
    vtext = verilog.read_text()
    if f"inout {POWER};" not in vtext or f"inout {GROUND};" not in vtext:
        raise DistemError(f"block: {verilog} lacks the {POWER}/{GROUND} ports (-include_pwr_gnd)")

    layout = folder / f"{DESIGN}.ext.spice"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_EXTRACT.format(folder=magic.tcl_path(folder), gds=magic.tcl_path(final),
                                           top=DESIGN, out=magic.tcl_path(layout)))
    magic.run(script, folder / "extract.log")
    _need(layout, "extracted layout netlist")

    report = folder / f"{DESIGN}.lvs.rpt"
    ntcl = folder / "lvs.tcl"
    ntcl.write_text(NETGEN.format(layout=layout, hd=hd_spice(),
                                  distem="\n".join(f"readnet spice {r} $ref" for r in refs),
                                  verilog=verilog, top=DESIGN, setup=paths.netgen_setup(), report=report))
    out = _run([paths.tool("netgen"), "-batch", "source", str(ntcl)], folder, folder / "netgen.log", "netgen")
    if "LVS Done." not in out or not report.is_file():
        raise ReportError(f"block: netgen did not finish (no 'LVS Done.' / no {report}):\n{_tail(out)}")
    secs = time.monotonic() - t0
    ok, fig, detail = parse_netgen(report.read_text(), report,
                                   (DESIGN, *(c.name for c in block_cells())), empty_subckts(hd_spice()))
    return StepResult("block.lvs", ok, f"{fig} ({secs:.1f} s)", detail=detail)


# -------------------------------------------------------------------- STA

# The script is rendered from flow/distem_block/spec.toml: the corner's two
# Liberty files, the routed SDC (which carries the spec's derates and design
# limits) and the SPEF of the corner's RC corner. distem.block_spec compares
# the rendered text with the spec (tests/test_block_spec.py).
STA = """\
# distem_block sign-off STA at {corner}: {hd_name} + {lib_name},
# RC corner {rc} ({rules} model {model_index}) from {spef_name}.
read_liberty {hd_lib}
read_liberty {lib}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
read_spef {spef}
puts "DISTEM_STA annotation"
report_parasitic_annotation -report_unannotated
puts "DISTEM_STA setup"
report_checks -path_delay max -digits 3
puts "DISTEM_STA hold"
report_checks -path_delay min -digits 3
puts "DISTEM_STA distem"
report_checks -path_delay max -digits 3 -through [get_pins -of_objects [get_cells -filter "ref_name =~ distem__*" *] -filter "direction == output"]
{through}{flops}puts "DISTEM_STA limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "DISTEM_STA done"
"""
# One section a Distem cell type: the worst setup path through its outputs.
STA_THROUGH = """\
puts "DISTEM_STA through {cell}"
report_checks -path_delay max -digits 3 -through [get_pins -of_objects [get_cells -filter "ref_name == {cell}" *] -filter "direction == output"]
"""

# Three sections a Distem flop type: the worst setup and hold checks at its
# data inputs (the library setup/hold time from its Liberty) and the worst
# path it launches (its clk-to-Q arc), each over all its instances.
STA_FLOP = """\
puts "DISTEM_STA flop {cell} setup"
report_checks -path_delay max -digits 3 -to [get_pins {{{data}}}]
puts "DISTEM_STA flop {cell} hold"
report_checks -path_delay min -digits 3 -to [get_pins {{{data}}}]
puts "DISTEM_STA flop {cell} launch"
report_checks -path_delay max -digits 3 -from [get_pins {{{clock}}}] -fields {{slew cap}}
"""
FLOP_PARTS = ("setup", "hold", "launch")

SLACK_RE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", re.M)
UNANNOTATED_RE = re.compile(r"^Found (\d+) unannotated drivers\.", re.M)
PARTIAL_RE = re.compile(r"^Found (\d+) partially unannotated drivers\.", re.M)
# OpenSTA only warns when the SDC's set_units differ from the Liberty's.
UNITS_WARNING_RE = re.compile(r"^Warning \d+: .*scale .* does not match library scale.*$", re.M)
SECTIONS = ("annotation", "setup", "hold", "distem", "limits", "done")


def _sections(text: str, log: Path, cells_: tuple[str, ...] = (),
              flops: tuple[str, ...] = ()) -> dict[str, str]:
    parts: dict[str, str] = {}
    pos = []
    names = (SECTIONS[:4] + tuple(f"through {c}" for c in cells_)
             + tuple(f"flop {c} {k}" for c in flops for k in FLOP_PARTS) + SECTIONS[4:])
    for name in names:
        m = re.search(rf"^DISTEM_STA {name}$", text, re.M)
        if not m:
            raise ReportError(f"STA log {log} lacks 'DISTEM_STA {name}': the run stopped early")
        pos.append((name, m.start(), m.end()))
    for (name, _, end), (_, nxt, _) in zip(pos, pos[1:]):
        parts[name] = text[end:nxt]
    return parts


@dataclass(frozen=True)
class LimitRow:
    """One row of report_check_types: a pin's slew, capacitance or fanout
    against its limit (the smaller of the design's and its Liberty's)."""
    kind: str          # "slew", "capacitance", "fanout"
    pin: str           # inst/PIN, or a top-level port
    limit: float
    actual: float
    slack: float
    violated: bool
    digits: int        # decimals the report printed

    def text(self) -> str:
        return f"{self.pin} max {self.kind} {self.actual:g} > {self.limit:g}"


LIMIT_KINDS = {"max slew": ("slew", "Slew"), "max capacitance": ("capacitance", "Cap"),
               "max fanout": ("fanout", "Fanout")}
NUM = r"(-?\d+(?:\.(\d+))?)"
LIMIT_ROW_RE = re.compile(rf"^(\S+)\s+{NUM}\s+{NUM}\s+{NUM}\s+\((VIOLATED|MET)\)\s*$")


def parse_limits(text: str, log: Path) -> list[LimitRow]:
    """The rows of report_check_types' max slew/capacitance/fanout tables.
    A line that is none of a table's title, column header, rule or row
    raises ReportError, and so does a row whose slack is not limit - actual."""
    rows: list[LimitRow] = []
    kind, header = None, False
    for n, ln in enumerate(text.splitlines(), 1):
        s = ln.strip()
        if not s:
            continue
        if s in LIMIT_KINDS:
            kind, header = s, False
            continue
        if kind is None:
            raise ReportError(f"STA log {log}, limits line {n}: '{s}' before any max slew/capacitance/fanout title")
        if s.startswith("Pin "):
            cols = s.split()
            if cols != ["Pin", "Limit", LIMIT_KINDS[kind][1], "Slack"]:
                raise ReportError(f"STA log {log}, limits line {n}: columns {cols} under '{kind}'")
            header = True
            continue
        if set(s) == {"-"}:
            continue
        m = LIMIT_ROW_RE.match(s)
        if not m or not header:
            raise ReportError(f"STA log {log}, limits line {n}: cannot read '{s}' under '{kind}'")
        pin, lim, dl, act, _, sl, ds, word = m.groups()
        digits = max(len(dl or ""), len(ds or ""))
        limit, actual, slack = float(lim), float(act), float(sl)
        if abs((limit - actual) - slack) > 1.5 * 10 ** -digits:
            raise ReportError(f"STA log {log}, limits line {n}: slack {sl} is not limit {lim} - {act}")
        rows.append(LimitRow(LIMIT_KINDS[kind][0], pin, limit, actual, slack,
                             word == "VIOLATED" or slack < 0, digits))
    return rows


def instance_cells(netlist: str) -> dict[str, str]:
    """Instance -> cell of a structural Verilog netlist (escaped names unescaped,
    as OpenSTA prints them)."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", netlist, re.M):
        cell, inst = m.groups()
        if cell in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        out[inst.removeprefix("\\")] = cell
    return out


def judge_limits(rows: list[LimitRow], inst_cells: dict[str, str], spec: block_spec.Spec,
                 log: Path) -> tuple[list[tuple[LimitRow, str]], list[LimitRow]]:
    """(gating violations with their reason, known-gap violations).

    A violation at a Distem cell's pin, at a port, or against the spec's
    design limit gates. A violation at an hd pin whose limit is below the
    design limit (so it is hd's own, from its 1.8 V Liberty) and whose value
    is still within the design limit is the known gap: hd has no Liberty
    near 0.5 V. A fanout violation always gates (neither Liberty sets one).
    """
    design = {"slew": spec.max_transition, "capacitance": spec.max_capacitance, "fanout": spec.max_fanout}
    gating, gap = [], []
    for r in rows:
        if not r.violated:
            continue
        tol = 10 ** -r.digits
        if "/" not in r.pin:
            gating.append((r, "at a port, against the design limit"))
            continue
        inst = r.pin.rsplit("/", 1)[0]
        if inst not in inst_cells:
            raise ReportError(f"STA log {log}: limit row {r.pin}: instance {inst} is not in the routed netlist")
        cell = inst_cells[inst]
        if cell.startswith("distem__"):
            gating.append((r, f"at a Distem pin ({cell})"))
        elif (r.kind != "fanout" and cell.startswith("sky130_fd_sc_hd__")
              and r.limit < design[r.kind] - tol and r.actual <= design[r.kind] + tol / 2):
            gap.append(r)
        elif r.limit >= design[r.kind] - tol:
            gating.append((r, f"against the spec's design limit {design[r.kind]:g}"))
        else:
            gating.append((r, f"beyond the spec's design limit {design[r.kind]:g} ({cell})"))
    return gating, gap


PATH_ROW_RE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$", re.M)
# A row of a report with -fields {slew cap}: [cap] [slew] delay time, edge, pin, (cell).
FIELDS_ROW_RE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([v^])\s+(\S+)\s+\((\S+)\)\s*$", re.M)
LIBRARY_CHECK_RE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+library (setup|hold) time\s*$", re.M)
POINT_RE = {"Startpoint": re.compile(r"^Startpoint: (\S+)", re.M), "Endpoint": re.compile(r"^Endpoint: (\S+)", re.M)}


@dataclass(frozen=True)
class FlopPaths:
    """The block's worst paths at one Distem flop type (ns)."""
    setup_slack: float
    setup: float        # the library setup time of that check
    hold_slack: float
    hold: float         # the library hold time of that check
    clk_to_q: float     # the clock-to-output delay of the worst path it launches (derated)
    clk_slew: float     # the clock slew at that flop's clock pin
    q_load: float       # the load on its output (pF)
    endpoint: str       # instance of the setup check
    startpoint: str     # instance that launches the worst path


def _flop_paths(sec: dict[str, str], cell: str, clock: str, log: Path) -> tuple[FlopPaths, dict]:
    """The setup/hold checks at a flop type's data inputs and the clk-to-Q of
    the worst path it launches. ReportError when a report lacks the library
    check row, or when its end (start) point is not an instance of `cell`."""
    slacks, values, points = {}, {}, {}
    for kind in FLOP_PARTS:
        name = f"flop {cell} {kind}"
        text = sec[name]
        m = SLACK_RE.search(text)
        if not m:
            raise ReportError(f"STA log {log}: no slack line in the {name} report")
        slacks[kind] = (float(m.group(1)), m.group(2) == "VIOLATED")
        which = "Startpoint" if kind == "launch" else "Endpoint"
        pm = POINT_RE[which].search(text)
        if not pm:
            raise ReportError(f"STA log {log}: no {which} line in the {name} report")
        inst = pm.group(1)
        rows = [(r[0].split(), r[2], r[3]) for r in FIELDS_ROW_RE.findall(text)
                if r[2].rsplit("/", 1)[0] == inst]
        if not any(r[2] == cell for r in rows):
            raise ReportError(f"STA log {log}: the {name} report's {which.lower()} {inst} is not a {cell}")
        points[kind] = inst
        if kind == "launch":
            clk = [r for r in rows if r[2] == cell and r[1].rsplit("/", 1)[1] == clock]
            out = [r for r in rows if r[2] == cell and r[1].rsplit("/", 1)[1] != clock]
            if not out or not clk:
                raise ReportError(f"STA log {log}: the {name} report has no clock and output rows of {inst}")
            if len(out[0][0]) != 4 or len(clk[0][0]) < 3:
                raise ReportError(f"STA log {log}: the {name} report lacks the slew and cap columns")
            values[kind] = float(out[0][0][-2])
            values["clk_slew"] = float(clk[0][0][-3])
            values["q_load"] = float(out[0][0][0])
        else:
            checks = LIBRARY_CHECK_RE.findall(text)
            if len(checks) != 1 or checks[0][2] != kind:
                raise ReportError(f"STA log {log}: the {name} report has no single 'library {kind} time' row")
            # the setup time is subtracted from the required time: its row shows -setup
            values[kind] = -float(checks[0][0]) if kind == "setup" else float(checks[0][0])
    fp = FlopPaths(slacks["setup"][0], values["setup"], slacks["hold"][0], values["hold"], values["launch"],
                   values["clk_slew"], values["q_load"], points["setup"], points["launch"])
    return fp, {f"flop {cell} {k}": v for k, v in slacks.items()}


def parse_sta(text: str, log: Path, cells_: tuple[str, ...] = (),
              flops: dict[str, str] | None = None) -> dict:
    """Slacks and checks from the STA script's log; ReportError if any
    section or summary line is missing, or if the path reported through a
    cell type of `cells_` does not pass through an instance of it. `flops`
    (flop cell name -> its clock pin) adds each flop type's setup, hold and
    launch reports (_flop_paths)."""
    flops = flops or {}
    errors = [ln for ln in text.splitlines() if re.match(r"^(Error|\[ERROR)", ln)]
    errors += UNITS_WARNING_RE.findall(text)
    sec = _sections(text, log, cells_, tuple(flops))
    un, part = UNANNOTATED_RE.search(sec["annotation"]), PARTIAL_RE.search(sec["annotation"])
    if not un or not part:
        raise ReportError(f"STA log {log}: report_parasitic_annotation summary is missing")

    def slack(name: str) -> tuple[float, bool]:
        m = SLACK_RE.search(sec[name])
        if not m:
            raise ReportError(f"STA log {log}: no slack line in the {name} report")
        return float(m.group(1)), m.group(2) == "VIOLATED"

    # -report_unannotated lists each driver pin, indented, under its summary line.
    listed = re.findall(r"^\s+(\S+/\S+)\s*$", sec["annotation"], re.M)
    through = {}
    slacks = {n: slack(n) for n in ("setup", "hold", "distem")}
    for c in cells_:
        if not re.search(rf"\({re.escape(c)}\)", sec[f"through {c}"]):
            raise ReportError(f"STA log {log}: the path reported through {c} passes no instance of it")
        slacks[f"through {c}"] = slack(f"through {c}")
        through[c] = slacks[f"through {c}"][0]
    flop_paths = {}
    for c, clock in flops.items():
        flop_paths[c], more = _flop_paths(sec, c, clock, log)
        slacks.update(more)
    limits = parse_limits(sec["limits"], log)
    return {
        "errors": errors,
        "through": through,
        "flops": flop_paths,
        "unannotated": int(un.group(1)) + int(part.group(1)),
        "unannotated_pins": listed,
        "setup": slacks["setup"][0],
        "hold": slacks["hold"][0],
        "distem_setup": slacks["distem"][0],
        # a report that says VIOLATED fails even when it prints -0.000
        "violated": sorted(n for n, (v, bad) in slacks.items() if bad or v < 0),
        "limit_rows": limits,
        "limit_violations": sum(r.violated for r in limits),
        "limits": sec["limits"].strip(),
    }


def _unconnected(netlist: str, pin: str) -> bool:
    """True when instance `inst` of pin 'inst/P' is in the netlist without a connection on P."""
    inst, port = pin.rsplit("/", 1)
    m = re.search(r"^\s*\S+\s+" + re.escape(inst) + r"\s*\((.*?)\);", netlist, re.M | re.S)
    if not m:
        raise ReportError(f"unannotated driver {pin}: instance {inst} not in the routed netlist")
    conn = re.search(r"\." + re.escape(port) + r"\s*\(\s*([^)]*?)\s*\)", m.group(1))
    return conn is None or conn.group(1) == ""


def judge_sta(text: str, log: Path, cells_: tuple[str, ...], netlist: str, spec: block_spec.Spec,
              step: str, flops: dict[str, str] | None = None) -> StepResult:
    """The verdict of one corner's STA log: PASS needs no tool error, every
    driver with a net annotated, every slack >= 0 (0.000 passes, -0.001
    fails; the setup and hold checks at each Distem flop type among them),
    and no limit violation but the known hd one (judge_limits)."""
    r = parse_sta(text, log, cells_, flops)
    if len(r["unannotated_pins"]) != r["unannotated"]:
        raise ReportError(f"STA log {log}: {r['unannotated']} unannotated drivers but "
                          f"{len(r['unannotated_pins'])} listed")
    # A driver whose output is connected to nothing (a clock-tree dummy load) has no
    # net to annotate; any other unannotated driver fails the step.
    floating = [pin for pin in r["unannotated_pins"] if _unconnected(netlist, pin)]
    missing = len(r["unannotated_pins"]) - len(floating)
    gating, gap = judge_limits(r["limit_rows"], instance_cells(netlist), spec, log)
    ok = not r["errors"] and missing == 0 and not r["violated"] and not gating
    gap_kinds = sorted({g.kind for g in gap})
    fig = (f"setup {r['setup']:.3f} ns, hold {r['hold']:.3f} ns, "
           + ", ".join(f"via {c.removeprefix('distem__')} {s:.3f} ns" for c, s in r["through"].items())
           + "".join(f", at {c.removeprefix('distem__')}: setup {f.setup_slack:.3f} ns (library setup "
                     f"{f.setup:.3f}), hold {f.hold_slack:.3f} ns (library hold {f.hold:.3f}), "
                     f"clk-to-Q {f.clk_to_q:.3f} ns (CLK slew {f.clk_slew:.3f} ns, Q load {f.q_load:.4f} pF)"
                     for c, f in r["flops"].items())
           + f", unannotated {missing} (+{len(floating)} unconnected outputs), "
           f"limit violations {len(gating)}"
           + (f" (+{len(gap)} max {'/'.join(gap_kinds)} at hd pins against hd's 1.8 V limits, known gap)"
              if gap else ""))
    problems = list(r["errors"][:3])
    problems += [f"slack below 0 in the {n} report" for n in r["violated"]]
    problems += [f"{g.text()} {why}" for g, why in gating]
    if gap:
        problems.append("known gap: " + ", ".join(g.text() for g in gap))
    return StepResult(step, ok, fig, detail="; ".join(problems))


def block_flops() -> dict[str, str]:
    """Flop cell name -> its clock pin, for every registered flop."""
    return {c.name: c.clock for c in block_cells() if c.kind == "flop"}


def flop_pins() -> list[tuple[cells.Cell, list[str], list[str]]]:
    """(flop cell, its instances' data input pins, their clock pins) of the
    block Verilog, for each registered flop."""
    insts = design_instances()
    out = []
    for c in block_cells():
        if c.kind != "flop":
            continue
        names = [i.removeprefix("\\") for i in insts[c.name]]
        out.append((c, [f"{i}/{p}" for i in names for p in c.data_inputs], [f"{i}/{c.clock}" for i in names]))
    return out


def sta_script(spec: block_spec.Spec, corner: str, res: Path) -> str:
    """The STA script of `corner`, from the spec (see STA)."""
    c = spec.corners[corner]
    rc = spec.rc[c.rc]
    hd = paths.flow_home() / "platforms" / spec.platform / "lib" / c.hd_liberty
    return STA.format(corner=corner, hd_name=c.hd_liberty, lib_name=c.distem_liberty, rc=rc.name,
                      rules=rc.rules, model_index=rc.model_index, spef_name=rc.spef,
                      hd_lib=hd, lib=paths.LIB / c.distem_liberty, verilog=res / "6_final.v", top=spec.design,
                      sdc=res / spec.routed_sdc, spef=res / rc.spef,
                      through="".join(STA_THROUGH.format(cell=cl.name) for cl in block_cells()),
                      flops="".join(STA_FLOP.format(cell=cl.name, data=" ".join(data), clock=" ".join(clk))
                                    for cl, data, clk in flop_pins()))


def sta(root: Path, corner: str) -> StepResult:
    """block.sta.<corner>: the routed block with the Distem cells timed from
    lib/distem__<corner>.lib (the hd cells from their one platform corner),
    under the spec's constraints, which the routed SDC must still carry."""
    spec = block_spec.load()
    c = spec.corners[get_corner(corner).name]
    _need(corner_lib(corner), "distem Liberty")
    names = tuple(cl.name for cl in block_cells())
    res = results_dir(root)
    for n in ("6_final.v", spec.routed_sdc, spec.rc[c.rc].spef):
        _need(res / n, "routed view")
    step = f"block.sta.{corner}"
    # The routed SDC is what OpenSTA times with: it must still say what the spec says.
    ports = block_spec.design_ports(_need(design_dir() / f"{DESIGN}.v", "block Verilog").read_text(),
                                    f"{DESIGN}.v")
    off = block_spec.compare_sdc(spec, (res / spec.routed_sdc).read_text(), spec.routed_sdc, ports, routed=True)
    folder = root / "sta" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = folder / "sta.tcl"
    script.write_text(sta_script(spec, corner, res))
    off += block_spec.compare_sta(spec, corner, script.read_text(), script.name)
    if off:
        return StepResult(step, False, f"{len(off)} disagreement(s) with {spec.where}", detail="; ".join(off))
    log = folder / "sta.log"
    out = _run([paths.tool("sta"), "-exit", str(script)], folder, log, "OpenSTA")
    return judge_sta(out, log, names, (res / "6_final.v").read_text(), spec, step, block_flops())


# ---------------------------------------------------------------- all

def run_all(root: Path | None = None) -> list[StepResult]:
    """`make block`: the flow in build/block/ and its sign-off steps."""
    root = Path(root) if root is not None else paths.run_dir("block")
    # Every cell's GDS/LEF and schematic reference are rebuilt from source first,
    # so the block never reads views left by an older layout.
    from . import draw, schematic
    design_instances()
    for cell in block_cells():
        run = artifacts.Run.of(cell)
        drawn = draw.draw(run)
        if not drawn.ok:
            raise DistemError(f"block: {cell.name} {drawn.line()}")
        schematic.netlist(run)
    first = flow(root)
    results = [first]
    if not first.ok:
        # Without the block's final views the sign-off has nothing to read.
        raise DistemError(f"block: flow failed: {first.figure} {first.detail}")
    results.append(drc_klayout(root))
    results.append(drc_magic(root))
    results.append(lvs(root))
    results += [sta(root, c) for c in all_corners()]
    (root / "block.json").write_text(json.dumps(
        [{"step": r.step, "ok": r.ok, "figure": r.figure, "detail": r.detail} for r in results],
        indent=1) + "\n")
    return results


def report_path() -> Path:
    return design_dir() / "report.md"


def report_text(results: list[StepResult]) -> str:
    """flow/distem_block/report.md: the block's sign-off table, committed so
    that the list of what is not met (distem.gaps) reads the block's figures
    on any machine; tests/test_block.py compares it with a fresh run."""
    lines = [f"# {DESIGN}", "",
             "Generated by `distem block` (distem.block) from its last run. Do not edit.", "",
             "## Sign-off", "", "| step | result | figure |", "|---|---|---|"]
    lines += [f"| {r.step} | {'PASS' if r.ok else 'FAIL'} | {r.figure.replace('|', '/')} |" for r in results]
    return "\n".join(lines) + "\n"
