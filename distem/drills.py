"""Fault drills: damage a copy, run the real check on it, demand that it fails.

Each drill works in its own folder build/<cell>/drills/<drill>/ and never
touches the cell's own layout, GDS, LEF or Liberty. Layout damage ends as a
GDS (written by Magic from a damaged .mag, or edited in KLayout), since the
checks read the cell's GDS. A drill passes (is "caught") only when the check
reports the damage; a check that lets it through fails CI.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import drc_magic, generate, magic
from .artifacts import Run
from .errors import DistemError
from .layout.geometry import Rect
from .layout import rules as R
from .magic import tcl_path
from .result import StepResult


@dataclass(frozen=True)
class Drill:
    name: str
    what: str


def _folder(run: Run, name: str) -> Path:
    d = run.root / "drills" / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _layout(run: Run) -> Path:
    """The cell's drawn .mag, which every drill damages a copy of."""
    if not run.mag.is_file():
        raise DistemError(f"no layout {run.mag}: draw the cell first")
    return run.mag


def _damaged_mag(run: Run, folder: Path, edits: list[tuple[str, str]]) -> Path:
    """Copy the cell's .mag into folder/mag, apply (box, Magic command) edits
    with Magic and write the damaged GDS beside it, as distem.draw writes the
    cell's own (the file every check reads); return the GDS."""
    folder = folder / "mag"
    folder.mkdir()
    src = _layout(run)
    shutil.copyfile(src, folder / src.name)
    lines = [f"cd {tcl_path(folder)}", f"load {run.cell.name}"]
    for box, cmd in edits:
        lines += [f"box {box}", cmd]
    lines += [f"save {run.cell.name}", "select top cell", f"gds write {tcl_path(folder / run.gds.name)}",
              "quit -noprompt"]
    script = folder / "damage.tcl"
    text = "\n".join(lines) + "\n"
    generate.check_units(text, script.name)
    script.write_text(text)
    magic.run(script, folder / "damage.log")
    return _made(folder / run.gds.name)


def _gds_of_mag(run: Run, mags: Path) -> Path:
    """mags/<name>.mag (edited as text) written as GDS by Magic, beside it."""
    script = mags / "gds.tcl"
    script.write_text("\n".join([f"cd {tcl_path(mags)}", f"load {run.cell.name}", "select top cell",
                                 f"gds write {tcl_path(mags / run.gds.name)}", "quit -noprompt"]) + "\n")
    magic.run(script, mags / "gds.log")
    return _made(mags / run.gds.name)


def _made(p: Path) -> Path:
    if not p.is_file() or p.stat().st_size == 0:
        raise DistemError(f"drill: no damaged GDS {p} was written")
    return p


def _plan(run: Run):
    """The layout the generator draws for the run's cell (distem.layout.CellLayout)."""
    return generate.plan(run)


def spacing_cut(run: Run) -> tuple[bool, str]:
    """An li1 bar 0.10 um above the first input's pin (li.3 asks 0.17), in the
    tapped layout composed from the damaged GDS: both decks must fire."""
    from . import klayout_drc
    folder = _folder(run, "spacing_cut")
    a = _plan(run).pins[run.cell.inputs[0]]
    bar = Rect(a.x0, a.y1 + 100, a.x1, a.y1 + 100 + R.LI_W)
    gds = _damaged_mag(run, folder, [(bar.um(), "paint locali")])
    r = drc_magic.run_layout(run, "tapped", folder / "tapped", gds=gds)
    k = klayout_drc.run_deck(r.gds, r.top, folder / "tapped" / "klayout.lyrdb")
    caught = r.count > 0 and k.count > 0
    return caught, f"magic count total {r.count} ({', '.join(r.rules)}); klayout {k.count} ({', '.join(k.rules)})"


def _lvs_of_damaged(run: Run, name: str, edits) -> tuple[bool, str]:
    folder = _folder(run, name)
    return _lvs_of_gds(run, folder, _damaged_mag(run, folder, edits))


def _lvs_of_gds(run: Run, folder: Path, gds: Path, what: str = "") -> tuple[bool, str]:
    """The sign-off's LVS (lvs.check) of a damaged GDS, in a Run rooted at folder."""
    from . import lvs
    drun = Run.of(run.cell, folder)
    # The damaged GDS stands where the drill's Run expects the cell's GDS.
    if gds.resolve() != drun.gds.resolve():
        shutil.copyfile(gds, drun.gds)
    try:
        res = lvs.check(drun)
    except lvs.PortError as exc:
        # a port lost on the way: the check refuses the GDS, loudly
        return True, f"{what + ': ' if what else ''}LVS refused the GDS: {str(exc)[:200]}"
    return (not res.ok), f"{what + ': ' if what else ''}LVS {'passed' if res.ok else 'failed'}: {res.figure}"


def removed_contact(run: Run) -> tuple[bool, str]:
    """Every poly contact of the first input removed (its gates lose the pin): LVS must fail."""
    net = run.cell.inputs[0]
    pcs = [s.rect for s in _plan(run).of(net, "pc")]
    if not pcs:
        raise DistemError(f"{run.cell.name}: input {net} has no poly contact")
    edits = [e for r in pcs for e in ((r.um(), "erase pc"), (r.um(), "paint poly"))]
    return _lvs_of_damaged(run, "removed_contact", edits)


# Runs under $PYTHON_EXE: the cell's GDS with the cuts of one layer inside
# given boxes deleted, written elsewhere (the cell's own GDS is only read).
_CUT_SCRIPT = r'''
import json, sys
import klayout.db as db
a = json.load(open(sys.argv[1]))
ly = db.Layout()
ly.read(a["gds"])
if not ly.has_cell(a["cell"]):
    sys.exit("no cell %s in %s" % (a["cell"], a["gds"]))
top = ly.cell(a["cell"])
li = ly.find_layer(*a["layer"])
if li is None:
    sys.exit("%s has no layer %d/%d" % (a["gds"], a["layer"][0], a["layer"][1]))
gone = []
for x0, y0, x1, y1 in a["boxes"]:
    box = db.Box(x0, y0, x1, y1)
    hit = [s for s in top.shapes(li).each_touching(box) if s.bbox().inside(box)]
    for s in hit:
        gone.append(str(s.bbox()))
        top.shapes(li).erase(s)
ly.write(a["out"])
json.dump({"removed": gone}, open(sys.argv[2], "w"))
'''
LICON = (66, 44)      # licon1.drawing: the cut of a poly (or diffusion) contact


def lost_contact_gds(run: Run) -> tuple[bool, str]:
    """The cell's GDS (the file the block merges) with the licon1 cuts of the
    first input's first poly contact deleted, edited in KLayout: the
    sign-off's LVS of that GDS must fail."""
    from .klayout_drc import run_klayout_python
    folder = _folder(run, "lost_contact_gds")
    net = run.cell.inputs[0]
    pcs = [s.rect for s in _plan(run).of(net, "pc")]
    if not pcs:
        raise DistemError(f"{run.cell.name}: input {net} has no poly contact")
    pc = pcs[0]
    if not run.gds.is_file():
        raise DistemError(f"no GDS {run.gds}: draw the cell first")
    out = folder / "gds" / run.gds.name
    out.parent.mkdir()
    res = run_klayout_python(_CUT_SCRIPT, {"gds": str(run.gds), "cell": run.cell.name, "layer": list(LICON),
                                           "boxes": [[pc.x0, pc.y0, pc.x1, pc.y1]], "out": str(out)},
                             folder, "lost_contact")
    if not res["removed"]:
        raise DistemError(f"{run.gds}: no licon1 {LICON[0]}/{LICON[1]} cut inside {net}'s poly contact {pc.um()}")
    return _lvs_of_gds(run, folder, _made(out),
                       f"{len(res['removed'])} licon1 cut(s) of {net}'s poly contact at {pc.um()} removed")


def cut_inner_node(run: Run) -> tuple[bool, str]:
    """The first output's wiring (li1 or met1) cut across the band between the
    n and p rows: LVS must fail."""
    lay = _plan(run)
    net = run.cell.outputs[0]
    mid = (lay.placement.n_top + lay.placement.p_bottom) // 2 // R.GRID * R.GRID
    slab = Rect(0, mid - 100, lay.width, mid + 100)
    magic_type = {"li": "locali", "m1": "metal1"}
    cuts = sorted({(Rect(s.rect.x0, slab.y0, s.rect.x1, slab.y1), magic_type[s.layer])
                   for layer in magic_type for s in lay.of(net, layer) if s.rect.overlaps(slab)})
    if not cuts:
        raise DistemError(f"{run.cell.name}: no li1 or met1 of {net} crosses the middle band at y {mid} nm")
    return _lvs_of_damaged(run, "cut_inner_node", [(c.um(), f"erase {m}") for c, m in cuts])


def forced_short(run: Run) -> tuple[bool, str]:
    """A router that shorts the first input to the first output: the generator
    must refuse at generation time and write nothing."""
    from .layout import routing
    from .layout.geometry import Shape
    cell = run.cell
    folder = _folder(run, "forced_short")

    def shorting_router(pl, fixed, ports, order=None):
        routed = routing.route(pl, fixed, ports, order)
        a, y = (routed.pins[n] for n in (cell.inputs[0], cell.outputs[0]))
        routed.shapes.append(Shape("li", a.hull(y), cell.inputs[0], "locali", "drill short"))
        return routed

    try:
        generate.plan(Run.of(cell, folder), route=shorting_router)
    except DistemError as exc:
        # the short check's own words: another check refusing the damage for
        # another reason would hide a short check that no longer works
        return "refusing to draw a short between" in str(exc), str(exc)[:200]
    return False, "the generator accepted a routed short"


def pasted_short(run: Run) -> tuple[bool, str]:
    """li1 pasted between the first input's and the first output's pins in a drawn copy: LVS must fail."""
    lay = _plan(run)
    a, y = (lay.pins[n] for n in (run.cell.inputs[0], run.cell.outputs[0]))
    return _lvs_of_damaged(run, "pasted_short", [(a.hull(y).um(), "paint locali")])


def swap_pair(cell) -> tuple[str, str]:
    """The two pins whose labels swapped_pins exchanges, from the cell's data:
    a sequential cell's clock and the data input it captures (the [ff] next
    state), a gate's first and last input (for error4_1 A and D, the two ends
    of its series stack), or a one-input gate's input and output."""
    if cell.kind != "combinational":
        data = cell.ff.get("next_state") if cell.ff else None
        data = data if data in cell.data_inputs else cell.data_inputs[0]
        return cell.clock, data
    if len(cell.inputs) > 1:
        return cell.inputs[0], cell.inputs[-1]
    return cell.inputs[0], cell.outputs[0]


def swapped_pins(run: Run) -> tuple[bool, str]:
    """The labels of swap_pair's two pins swapped in a drawn copy: LVS must
    fail; for a sequential cell (clock and data swapped) so must its
    functional bench (distem.seqfunc at tt) on the copy's extraction: the drill
    is caught only when both fail."""
    cell = run.cell
    a, b = swap_pair(cell)
    folder = _folder(run, "swapped_pins")
    lines = _layout(run).read_text().splitlines()
    swap = {a: b, b: a}
    hits = []
    for i, ln in enumerate(lines):
        words = ln.split()
        if words[:1] in (["rlabel"], ["flabel"]) and words[-1] in swap:
            hits.append(words[-1])
            lines[i] = " ".join(words[:-1] + [swap[words[-1]]])
    if sorted(hits) != sorted({a, b}):
        raise DistemError(f"{run.mag}: expected one label each of {a} and {b}, found {hits}")
    mags = folder / "mag"
    mags.mkdir()
    (mags / run.mag.name).write_text("\n".join(lines) + "\n")
    caught, detail = _lvs_of_gds(run, folder, _gds_of_mag(run, mags), f"{a} and {b} swapped")
    if cell.kind == "combinational":
        return caught, detail
    sim_caught, sim_detail = _sim_of_damaged(Run.of(cell, folder), SIM_CORNER)
    return caught and sim_caught, f"{detail}; {sim_detail}"


SIM_CORNER = "tt_025C_0v50"


def _sim_of_damaged(drun: Run, corner: str) -> tuple[bool, str]:
    """The sign-off's functional bench of a sequential cell (seqfunc.check) on
    the damaged GDS standing in drun: extracted with parasitic C as the
    cell's own, then benched; caught when the bench fails."""
    from . import lvs, seqfunc
    try:
        lvs.extract_pex(drun)
    except lvs.PortError as exc:
        return True, f"extraction refused the GDS: {str(exc)[:200]}"
    r = seqfunc.check(drun, corner)
    first = r.detail.split("; ")[0] if r.detail else ""
    return (not r.ok), f"sim.{corner} {'passed' if r.ok else 'failed'}: {r.figure}" + (f" ({first})" if first else "")


def moved_lef_pin(run: Run) -> tuple[bool, str]:
    """The first input's pin rectangle moved 0.5 um off its shape: the LEF pin check must fail."""
    from . import lef_check
    folder = _folder(run, "moved_lef_pin")
    text = run.lef.read_text()
    pin = run.cell.inputs[0]
    m = re.search(rf"(PIN {re.escape(pin)}\b.*?RECT )([\d.\-]+) ([\d.\-]+) ([\d.\-]+) ([\d.\-]+)", text, re.S)
    if not m:
        raise DistemError(f"{run.lef}: no RECT for pin {pin}")
    x0, y0, x1, y1 = (float(m.group(i)) for i in range(2, 6))
    moved = f"{m.group(1)}{x0 + 0.5:.3f} {y0:.3f} {x1 + 0.5:.3f} {y1:.3f}"
    bad = folder / run.lef.name
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    problems = lef_check.pins_on_geometry(bad, run.gds, run.cell.name)
    return bool(problems), f"pin {pin}: {len(problems)} pin problem(s): {'; '.join(map(str, problems))[:200]}"


def halved_delay(run: Run) -> tuple[bool, str]:
    """The cell's first cell_rise table in the committed Liberty halved: the Liberty check must fail."""
    from . import liberty, paths
    folder = _folder(run, "halved_delay")
    committed = paths.LIB / "distem__tt_025C_0v50.lib"
    text = committed.read_text()
    start = text.find(f'cell ("{run.cell.name}")')
    if start < 0:
        raise DistemError(f"{committed}: no cell {run.cell.name}")
    m = re.compile(r"cell_rise\s*\([^)]*\)\s*\{.*?values\s*\((.*?)\)\s*;", re.S).search(text, start)
    if not m or text.find('\n  cell ("', start + 1, m.start()) >= 0:
        raise DistemError(f"{committed}: no cell_rise values in cell {run.cell.name}")

    def half(num: re.Match) -> str:
        return f"{float(num.group(0)) / 2:.6g}"
    vals = re.sub(r"\d+\.\d+(e[-+]?\d+)?", half, m.group(1))
    bad = folder / committed.name
    bad.write_text(text[:m.start(1)] + vals + text[m.end(1):])
    problems = liberty.compare(committed, bad)
    return bool(problems), f"{len(problems)} figure(s) out of tolerance"


def halved_capacitance(run: Run) -> tuple[bool, str]:
    """The cell's pin capacitances halved in a copy of the committed tt Liberty:
    the independent Liberty bench of the cell's kind (the sign-off step
    liberty.verify: distem.liberty.verify for a gate, verify_seq for a flop)
    must fail it."""
    from . import liberty
    if run.cell.kind == "flop":
        from .liberty import verify_seq as libverify
    else:
        from .liberty import verify as libverify
    folder = _folder(run, "halved_capacitance")
    committed = liberty.lib_path("tt_025C_0v50")
    text = committed.read_text()
    start = text.index(f'cell ("{run.cell.name}")')
    end = text.find('\n  cell ("', start + 1)
    end = len(text) if end < 0 else end

    def half(m: re.Match) -> str:
        return f"{m.group(1)}{float(m.group(2)) / 2:.6g};"
    body = re.sub(r"(\b(?:rise_|fall_)?capacitance : )([\d.e+-]+);", half, text[start:end])
    if body == text[start:end]:
        raise DistemError(f"{committed}: no pin capacitance of {run.cell.name}")
    bad = folder / committed.name
    bad.write_text(text[:start] + body + text[end:])
    r = libverify.check(run, "tt_025C_0v50", bad, folder / "verify")
    return (not r.ok), f"liberty.verify {'passed' if r.ok else 'failed'}: {r.detail.splitlines()[0] if r.detail else r.figure}"


def bare_coordinate(run: Run) -> tuple[bool, str]:
    """A coordinate written without um in the generated script: the generator refuses it."""
    folder = _folder(run, "bare_coordinate")
    script = generate.render(run, folder)
    lines = script.read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("box ") and "um" in ln:
            lines[i] = ln.replace("um", "", 1)
            break
    else:
        raise DistemError("no box line to damage")
    try:
        generate.check_units("\n".join(lines), script.name)
    except DistemError as exc:
        return True, str(exc)[:160]
    return False, "a bare number went through"


DRILLS = {
    "spacing_cut": spacing_cut,
    "removed_contact": removed_contact,
    "lost_contact_gds": lost_contact_gds,
    "cut_inner_node": cut_inner_node,
    "moved_lef_pin": moved_lef_pin,
    "halved_delay": halved_delay,
    "halved_capacitance": halved_capacitance,
    "bare_coordinate": bare_coordinate,
    "forced_short": forced_short,
    "pasted_short": pasted_short,
    "swapped_pins": swapped_pins,
}


def run_drill(run: Run, name: str) -> StepResult:
    caught, detail = DRILLS[name](run)
    return StepResult(f"drill.{name}", caught, "caught" if caught else "MISSED", detail)
