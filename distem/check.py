"""`distem check CELL`: every per-cell sign-off step, one line each.

Steps run in phases; the steps of a phase are independent and share the
machine's cores (each ngspice run is one thread). A step that raises is a
FAIL whose figure is the error, never a skip.
"""
from __future__ import annotations

import json
import os
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from typing import Callable

from . import spice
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
    with ThreadPoolExecutor(max_workers=min(workers(), len(steps))) as pool:
        futures = [pool.submit(_guard, name, fn, phase) for name, fn in steps]
        out: list[StepResult] = []
        for f in futures:
            res, t = f.result()
            out.extend(res)
            if timings is not None:
                timings.append(t)
    return out


def timing_table(timings: list[Timing], title: str = "") -> str:
    """The step times of one sign-off, a line a step, the phases' wall times
    (a phase lasts as long as its slowest step) and their sum."""
    lines = [f"{title}step times (wall s, ngspice processes, transient and other analyses)" if title
             else "step times (wall s, ngspice processes, transient and other analyses)"]
    w = max([len(t.step) for t in timings] + [4])
    for t in timings:
        lines.append(f"  {t.step:<{w}}  {t.seconds:8.1f}  {t.processes:4d}  {t.transients:5d}  {t.others:4d}")
    phases = sorted({t.phase for t in timings})
    walls = [max(t.seconds for t in timings if t.phase == p) for p in phases]
    lines.append(f"  {'phases':<{w}}  " + " + ".join(f"{x:.1f}" for x in walls)
                 + f" = {sum(walls):.1f} s; {sum(t.processes for t in timings)} processes, "
                 f"{sum(t.transients for t in timings)} transients")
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

    def pex() -> StepResult:
        p = lvs.extract_pex(run)
        return StepResult("extract.pex", p.is_file(), p.name)

    def driver() -> StepResult:
        """The cell whose real edges shape every characterisation input
        (characterize.DRIVER) drawn and extracted afresh: never a stale copy."""
        drv = Run.of(registry()[characterize.DRIVER])
        d = draw.draw(drv)
        if not d.ok:
            return StepResult("driver", False, f"{drv.cell.name}: {d.figure}", d.detail)
        p = lvs.extract_pex(drv)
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
        klayout_steps
        + [(f"characterize.{c}", (lambda c=c: characterize_one(c))) for c in corners]
        # the committed Liberty re-measured by a bench of its own
        + [(f"liberty.verify.{c}", (lambda c=c: kind["verify"](c))) for c in corners],
        # the report's bench drives the input edges the characterisation measured
        [(f"sim.{c}", (lambda c=c: kind["sim"](c))) for c in corners]
        + [(f"liberty.{c}.regen", (lambda c=c: liberty_regen(c))) for c in corners]
        + [(f"liberty.offgrid.{c}", (lambda c=c: kind["offgrid"](c))) for c in corners]
        + late + bench_steps,
        [(f"report.liberty.{c}", (lambda c=c: kind["report"](c))) for c in corners] + vmin_steps,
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
