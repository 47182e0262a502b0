"""`distem check CELL`: every per-cell sign-off step, one line each.

Steps run in phases; the steps of a phase are independent and share the
machine's cores (each ngspice run is one thread). A step that raises is a
FAIL whose figure is the error, never a skip.
"""
from __future__ import annotations

import hashlib
import json
import os
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Callable

from . import paths, spice
from .artifacts import Run
from .cells import Cell, registry
from .corners import all_corners
from .errors import DistemError
from .result import StepResult

Step = Callable[[], "StepResult | list[StepResult]"]


def workers() -> int:
    """The cores this process may use (its CPU affinity, not the machine's count)."""
    return max(1, len(os.sched_getaffinity(0)))


@dataclass(frozen=True)
class Timing:
    """What one step cost: wall seconds (beside the other steps of its phase),
    and the ngspice processes, transient and other analyses it ran itself."""
    step: str
    phase: int
    seconds: float
    processes: int
    transients: int
    others: int


PHASE = "(phase)"      # the Timing of a whole phase: its wall time and its steps' sums


def _guard(name: str, fn: Step, phase: int = 0) -> tuple[list[StepResult], Timing]:
    t0 = time.monotonic()
    with spice.counting(this_thread=True) as n:
        try:
            r = fn()
        except Exception as exc:  # a crashed step is a failed step, with its cause
            msg = f"{type(exc).__name__}: {exc}".replace("\n", " ")
            r = [StepResult(name, False, msg[:300], traceback.format_exc())]
    t = Timing(name, phase, round(time.monotonic() - t0, 1), n.processes, n.transients, n.other_analyses)
    return (r if isinstance(r, list) else [r]), t


def _phase(steps: list[tuple[str, Step]], phase: int = 0,
           timings: list[Timing] | None = None) -> list[StepResult]:
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(workers(), len(steps))) as pool:
        futures = [pool.submit(_guard, name, fn, phase) for name, fn in steps]
        out: list[StepResult] = []
        for f in futures:
            res, t = f.result()
            out.extend(res)
            if timings is not None:
                timings.append(t)
    if timings is not None:     # the phase as a whole: its steps share the cores
        timings.append(Timing(PHASE, phase, round(time.monotonic() - t0, 1),
                              *(sum(getattr(t, f) for t in timings if t.phase == phase)
                                for f in ("processes", "transients", "others"))))
    return out


def timing_table(timings: list[Timing], title: str = "") -> str:
    """The step times of one sign-off, a line a step, each phase's own wall
    time (its steps run side by side on the allowed cores) and their sum."""
    lines = [f"{title}step times (wall s, ngspice processes, transient and other analyses)"]
    steps = [t for t in timings if t.step != PHASE]
    phases = [t for t in timings if t.step == PHASE]
    w = max([len(t.step) for t in steps] + [6])
    for t in steps:
        lines.append(f"  {t.step:<{w}}  {t.seconds:8.1f}  {t.processes:4d}  {t.transients:5d}  {t.others:4d}")
    lines.append(f"  {'phases':<{w}}  " + " + ".join(f"{p.seconds:.1f}" for p in phases)
                 + f" = {sum(p.seconds for p in phases):.1f} s wall; "
                 f"{sum(t.processes for t in steps)} processes, {sum(t.transients for t in steps)} transients")
    return "\n".join(lines)


def load(path) -> dict:
    """A check.json: {"cell", "workers", "steps": [results], "timings": [Timing]};
    a file without those keys is an error naming it."""
    data = json.loads(open(path).read())
    if not isinstance(data, dict) or "steps" not in data or "timings" not in data:
        raise DistemError(f"{path}: not a sign-off record (no 'steps' and 'timings'): rerun distem check")
    return data


def drc_steps(run: Run) -> tuple[Step, list[tuple[str, Step]]]:
    """Magic full-style DRC of every layout composed from the cell's GDS (one
    step, it writes the composed GDS of each), and the kit's KLayout deck on
    the tapped, array and mixed ones (steps of a later phase, reading the
    same composed GDS)."""
    from . import drc_magic, klayout_drc
    done: dict[str, drc_magic.DrcResult] = {}

    def magic_drc() -> list[StepResult]:
        done.update(drc_magic.run_layouts(run))
        return [drc_magic.judge(done[w]) for w in drc_magic.LAYOUTS]

    def klayout(which: str) -> Step:
        return lambda: klayout_drc.check(done[which].gds, done[which].top, f"drc.klayout.{which}")

    return magic_drc, [(f"drc.klayout.{w}", klayout(w)) for w in ("tapped", "array", "mixed")]


def _seq_steps(run: Run) -> dict[str, Callable]:
    """The steps that differ for a flop: its characteriser, functional bench and
    the independent checks of its Liberty (each module imported when the step
    runs, so a failure there is that step's FAIL)."""
    def verify(c):
        from .liberty import verify_seq
        return verify_seq.check(run, c)

    def offgrid(c):
        from .liberty import verify_seq
        return verify_seq.offgrid_check(run, c)

    def sim(c):
        from . import seqfunc
        return seqfunc.check(run, c)

    def report(c):
        from . import seqreport
        return seqreport.report_check(run, c)

    def order(corners):
        from .liberty import verify_seq
        return verify_seq.order_check([run.cell], corners)

    def sta_path():
        from . import sta_path as sp
        return sp.path_check(run)

    def report_bench(c):
        from . import seqreport
        return seqreport.bench_check(run, c)

    def vmin(c):
        from . import seqvmin
        return seqvmin.check(run, c)

    from . import seqchar
    return {"characterize": seqchar.characterize, "verify": verify, "offgrid": offgrid, "sim": sim,
            "report": report, "order": order, "sta_path": sta_path, "report_bench": report_bench,
            "vmin": vmin}


def _comb_steps(run: Run) -> dict[str, Callable]:
    from . import bench, characterize, liberty
    from .liberty import verify as libverify
    return {"characterize": characterize.characterize,
            "verify": lambda c: libverify.check(run, c),
            "offgrid": lambda c: liberty.offgrid_check(run, c),
            "sim": lambda c: bench.check(run, c),
            "report": lambda c: libverify.report_check(run, c),
            "order": lambda corners: libverify.order_check([run.cell], corners)}


# What a drawn and extracted cell follows from: its own folder, and the code,
# templates and rules that draw and extract it.
_DRAWN_FROM = ("layout/*.py", "templates/*.j2", "generate.py", "draw.py", "magic.py", "lvs.py",
               "tech.py", "schematic.py", "paths.py")


def driver_key(cell: Cell, extra: tuple = ()) -> str:
    """SHA-256 over the cell's source files (its report aside) and the drawing
    and extracting code (_DRAWN_FROM), names and contents, and Magic's setup
    file: any change gives a new key."""
    pkg = Path(__file__).parent
    files = sorted(f for f in cell.folder.iterdir() if f.name != "report.md")
    files += sorted(f for g in _DRAWN_FROM for f in pkg.glob(g)) + [paths.magicrc(), *extra]
    h = hashlib.sha256()
    for f in files:
        if f.is_file():
            h.update(f.name.encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


def steps_for(run: Run) -> list[list[tuple[str, Step]]]:
    """The phases of a cell's sign-off, in order. A flop's characterisation,
    functional bench and Liberty checks are its own (_seq_steps); every other
    step is the gates'."""
    from . import characterize, draw, kit_xor, lef_check, liberty, lvs, verilog
    corners = list(all_corners())
    magic_drc, klayout_steps = drc_steps(run)
    kind = _seq_steps(run) if run.cell.kind == "flop" else _comb_steps(run)

    def characterize_one(c: str) -> StepResult:
        data = kind["characterize"](run.cell, c)
        n = len(data.get("arcs", [])) + len(data.get("constraints", []))
        return StepResult(f"characterize.{c}", True, f"{n} arc(s) characterised")

    def liberty_regen(c: str) -> StepResult:
        """This cell's group of lib/ against one written from this run's characterisation."""
        out = liberty.write(c, run.sub("lib") / liberty.lib_path(c).name, [run.cell])
        probs = liberty.compare(liberty.lib_path(c), out, [run.cell.name])
        return StepResult(f"liberty.{c}.regen", not probs,
                          f"{len(probs)} figures outside 1 % / 0.5 ps", "\n".join(probs[:20]))

    def liberty_shape(c: str) -> StepResult:
        """Every table of this cell's group of lib/ monotone and smooth (liberty.shape)."""
        from .liberty import shape
        return shape.check(liberty.lib_path(c), [run.cell.name], f"liberty.shape.{c}")

    def pex() -> StepResult:
        p = lvs.extract_pex(run)
        return StepResult("extract.pex", p.is_file(), p.name)

    def driver() -> StepResult:
        """The cell whose real edges shape every characterisation input
        (characterize.DRIVER), drawn and extracted once a run: reused while its
        sources and the code that draws and extracts it are unchanged
        (driver_key), never a stale copy."""
        drv = Run.of(registry()[characterize.DRIVER])
        key = driver_key(drv.cell)
        stamp = drv.root / "driver.key"
        if drv.pex_spice.is_file() and stamp.is_file() and stamp.read_text() == key:
            # the figure is the same either way: a report must not depend on the order cells ran in
            return StepResult("driver", True, f"{drv.cell.name} drawn and extracted",
                              f"kept from an earlier step of this run (sources {key[:12]})")
        stamp.unlink(missing_ok=True)
        d = draw.draw(drv)
        if not d.ok:
            return StepResult("driver", False, f"{drv.cell.name}: {d.figure}", d.detail)
        p = lvs.extract_pex(drv)
        stamp.write_text(key)
        return StepResult("driver", p.is_file(), f"{drv.cell.name} drawn and extracted")

    first: list[tuple[str, Step]] = [("draw", lambda: draw.draw(run))]
    if run.cell.key != characterize.DRIVER:
        first.append(("driver", driver))
    late: list[tuple[str, Step]] = [
        ("liberty.sta", lambda: liberty.sta_check([liberty.lib_path(c) for c in corners], run.sub("lib_sta"))),
        ("liberty.order", lambda: kind["order"](corners)),
        ("verilog.specify", lambda: verilog.check([run.cell]))]
    if "sta_path" in kind:
        late.append(("sta.path", kind["sta_path"]))
    # a flop's report bench (beside its kit peer) and its lowest working supply
    bench_steps = [(f"seqreport.{c}", (lambda c=c: kind["report_bench"](c))) for c in corners] \
        if "report_bench" in kind else []
    vmin_steps = [(f"seqvmin.{c}", (lambda c=c: kind["vmin"](c))) for c in corners] if "vmin" in kind else []
    phases: list[list[tuple[str, Step]]] = [
        first,
        [("drc.magic", magic_drc),
         ("lvs", lambda: lvs.check(run)),
         ("extract.pex", pex),
         ("kit_xor", lambda: kit_xor.check(run)),
         ("lef", lambda: lef_check.check(run))],
        # a flop's report bench needs only the extractions: it starts beside the
        # characterisation, the longest steps first (fewer idle cores at a phase's end)
        bench_steps
        + [(f"characterize.{c}", (lambda c=c: characterize_one(c))) for c in corners]
        # the committed Liberty re-measured by a bench of its own
        + [(f"liberty.verify.{c}", (lambda c=c: kind["verify"](c))) for c in corners]
        + klayout_steps,
        # the gate bench drives the input edges the characterisation measured;
        # the lowest-supply search starts from the report bench's period
        vmin_steps
        + [(f"sim.{c}", (lambda c=c: kind["sim"](c))) for c in corners]
        + [(f"liberty.{c}.regen", (lambda c=c: liberty_regen(c))) for c in corners]
        # every table of the committed group judged whole: a wrong entry the benches'
        # points miss and the regeneration repeats still fails here
        + [(f"liberty.shape.{c}", (lambda c=c: liberty_shape(c))) for c in corners]
        + [(f"liberty.offgrid.{c}", (lambda c=c: kind["offgrid"](c))) for c in corners]
        + late,
        [(f"report.liberty.{c}", (lambda c=c: kind["report"](c))) for c in corners],
    ]
    return phases


def check(cell: Cell, echo: Callable[[str], None] | None = print) -> list[StepResult]:
    run = Run.of(cell)
    results: list[StepResult] = []
    timings: list[Timing] = []
    for i, phase in enumerate(steps_for(run)):
        got = _phase(phase, i, timings)
        for r in got:
            if echo:
                echo(r.line())
        results.extend(got)
        if any(r.step == "draw" and not r.ok for r in got):
            break   # nothing to check without a layout
    if echo:
        echo(timing_table(timings))
    (run.root / "check.json").write_text(json.dumps(
        {"cell": cell.name, "workers": workers(),
         "steps": [{"step": r.step, "ok": r.ok, "figure": r.figure, "detail": r.detail} for r in results],
         "timings": [asdict(t) for t in timings]}, indent=1) + "\n")
    return results
