"""`distem throughput`: what characterising the library costs in simulation.

For each cell (default: THROUGHPUT_CELLS) its characteriser runs at every
corner, the corners side by side on the cores this process may use (as the
sign-off's phases run them, distem.check.workers), into build/throughput/ so
nothing the sign-off built is touched. Per cell: wall time, ngspice processes
and transient analyses (distem.spice.counting). Before that, the model load time
of one ngspice process per corner, with the kit's full combined library and with
the trimmed copy (distem.models). Repeated; the report gives the medians.

A cell's characteriser is found by its kind (CHARACTERISERS): the gates'
distem.characterize, the flops' distem.seqchar, both `characterize(cell,
corner, out=..., folder=...)`. A kind whose module is not in this tree is
reported as pending, by name; it joins the benchmark as soon as the module exists.

Timing is a measurement here, never a limit: nothing passes or fails on it.
"""
from __future__ import annotations

import importlib
import platform
import shutil
import statistics
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

from . import check, paths, spice
from .cells import Cell, get as get_cell
from .corners import Corner, all_corners
from .errors import DistemError

THROUGHPUT_CELLS = ("inv_2", "error4_1", "dff_1")
CHARACTERISERS = {"combinational": "distem.characterize", "flop": "distem.seqchar"}
REPORT = paths.REPO / "reports" / "throughput.md"

# One inverter of the two devices every distem cell uses, at its operating point:
# the least a deck can place, so the process time is the model load.
LOAD_DECK = """* model load time, {what} models, {corner}
{models}
vp p 0 {vdd}
va a 0 0
xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
xp y a p p sky130_fd_pr__pfet_01v8 w=1 l=0.15
.control
op
print i(vp)
quit
.endc
.end
"""


def characteriser(cell: Cell) -> Callable | None:
    """`characterize(cell, corner, ...)` of the cell's kind, or None while the
    module that holds it is not in this tree (a kind with no entry is an error)."""
    if cell.kind not in CHARACTERISERS:
        raise DistemError(f"{cell.key}: no characteriser for kind '{cell.kind}' "
                          f"(known: {', '.join(sorted(CHARACTERISERS))})")
    name = CHARACTERISERS[cell.kind]
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as exc:
        if exc.name == name:
            return None
        raise
    return module.characterize


def load_time(corner: Corner, full: bool, folder: Path) -> float:
    """Wall time of one ngspice process that loads the models and solves one operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "load.spice"
    what = "full" if full else "trimmed"
    deck.write_text(LOAD_DECK.format(what=what, corner=corner.name, vdd=corner.vdd,
                                     models=spice.model_lines(corner, full=full).rstrip()))
    spice.model_lines(corner)                 # the trimmed file exists before the clock starts
    t = time.monotonic()
    out = spice.run(deck, log=folder / "load.log")
    dt = time.monotonic() - t
    if "i(vp) =" not in out:
        raise DistemError(f"{deck}: the load deck printed no operating point")
    return dt


def bench_cell(cell: Cell, corners: list[str], root: Path) -> dict:
    """Characterise `cell` at `corners` (side by side on the allowed cores): wall
    time, processes, transients. A cell whose characteriser is pending says so."""
    fn = characteriser(cell)
    if fn is None:
        return {"cell": cell.key, "pending": CHARACTERISERS[cell.kind]}
    shutil.rmtree(root / cell.key, ignore_errors=True)

    def one(c: str):
        return fn(cell, c, out=root / cell.key / f"{c}.json", folder=root / cell.key / c)
    t = time.monotonic()
    with spice.counting() as n:
        with ThreadPoolExecutor(max_workers=min(check.workers(), len(corners))) as pool:
            list(pool.map(one, corners))
    return {"cell": cell.key, "wall_s": time.monotonic() - t, "processes": n.processes,
            "transients": n.transients, "other_analyses": n.other_analyses, "failed": n.failed}


def run(cells: list[Cell], repeats: int, echo=print) -> dict:
    corners = list(all_corners())
    root = paths.run_dir("throughput")
    loads: dict[str, dict[str, list[float]]] = {c: {"full": [], "trimmed": []} for c in corners}
    rows: dict[str, list[dict]] = {c.key: [] for c in cells}
    for r in range(repeats):
        for name, c in all_corners().items():
            for what in ("full", "trimmed"):
                dt = load_time(c, what == "full", root / "load" / name / what)
                loads[name][what].append(dt)
                echo(f"repeat {r + 1}: load {name} {what} {dt:.2f} s")
        for cell in cells:
            row = bench_cell(cell, corners, root)
            rows[cell.key].append(row)
            echo(f"repeat {r + 1}: " + _row_line(row))
    return {"repeats": repeats, "corners": corners, "workers": check.workers(),
            "loads": loads, "rows": rows}


def _row_line(row: dict) -> str:
    if "pending" in row:
        return f"{row['cell']}: pending ({row['pending']} not in this tree)"
    return (f"{row['cell']}: {row['wall_s']:.1f} s, {row['processes']} ngspice processes, "
            f"{row['transients']} transients, {row['other_analyses']} other analyses")


def _same(rows: list[dict], key: str) -> str:
    vals = sorted({r[key] for r in rows})
    return str(vals[0]) if len(vals) == 1 else " / ".join(str(v) for v in vals) + " (differ between runs)"


def _ngspice_version() -> str:
    out = subprocess.run([paths.tool("ngspice"), "--version"], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL).stdout
    for ln in out.splitlines():
        for word in ln.split():
            if word.startswith("ngspice-"):
                return word
    raise DistemError("ngspice --version printed no 'ngspice-' line")


def _commit() -> str:
    out = subprocess.run(["git", "-C", str(paths.REPO), "rev-parse", "--short", "HEAD"],
                         capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(paths.REPO), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return out.stdout.strip() + (" with uncommitted changes" if dirty else "")


def report_text(res: dict) -> str:
    n = res["repeats"]
    lines = ["# Simulation throughput of the characterisation", "",
             f"Generated by `distem throughput --repeat {n} --write` (distem.throughput) at commit "
             f"{_commit()}, {time.strftime('%Y-%m-%d', time.gmtime())}; {_ngspice_version()}, "
             f"{res['workers']} cores allowed (`taskset -c 0,1`), one thread a ngspice process; "
             f"medians of {n} run{'s' if n > 1 else ''}. Models: the kit's combined library "
             "($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice), in full or trimmed to the "
             "devices the benches place (distem.models). Wall times are this machine's "
             f"({platform.machine()}); counts are the code's own and repeat exactly.", "",
             "## Model load, one ngspice process", "",
             "An inverter's operating point (the deck of distem.throughput.LOAD_DECK), wall time per process.", "",
             "| corner | full library (s) | trimmed (s) | ratio |", "|---|---:|---:|---:|"]
    for c in res["corners"]:
        f, t = (statistics.median(res["loads"][c][w]) for w in ("full", "trimmed"))
        lines.append(f"| {c} | {f:.2f} | {t:.2f} | {f / t:.0f} |")
    saved = statistics.mean(statistics.median(res["loads"][c]["full"]) - statistics.median(res["loads"][c]["trimmed"])
                            for c in res["corners"])
    lines += ["", f"## Characterisation, {len(res['corners'])} corners a cell "
              f"({', '.join(res['corners'])}), trimmed models", "",
              "Corners side by side on the allowed cores. Load time saved: processes x the mean "
              "difference of the load times above (the CPU time the full library would add).", "",
              "| cell | wall (s) | ngspice processes | transient analyses | other analyses | load time saved (CPU s) |",
              "|---|---:|---:|---:|---:|---:|"]
    for key, rows in res["rows"].items():
        if "pending" in rows[0]:
            lines.append(f"| {key} | pending: its characteriser {rows[0]['pending']} is not in this tree "
                         "| | | | |")
            continue
        procs = statistics.median(r["processes"] for r in rows)
        lines.append(f"| {key} | {statistics.median(r['wall_s'] for r in rows):.1f} | {_same(rows, 'processes')} "
                     f"| {_same(rows, 'transients')} | {_same(rows, 'other_analyses')} | {procs * saved:.0f} |")
    lines.append("")
    return "\n".join(lines)


def main(cell_keys: list[str], repeats: int, write: bool, echo=print) -> dict:
    if repeats < 1:
        raise DistemError(f"--repeat {repeats}: at least one run")
    cells = [get_cell(k) for k in (cell_keys or THROUGHPUT_CELLS)]
    res = run(cells, repeats, echo)
    text = report_text(res)
    echo(text)
    if write:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(text)
        echo(f"wrote {REPORT.relative_to(paths.REPO)}")
    return res
