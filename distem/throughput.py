"""`distem throughput`: what signing off the library costs.

For each cell (default: THROUGHPUT_CELLS) its whole sign-off, `distem check
<cell>` at every corner, runs cold: a fresh process in a fresh build folder of
its own (DISTEM_BUILD=build/throughput/signoff/<cell>: nothing the sign-off
built is touched, nothing is reused from an earlier run), on the cores this
process may use (distem.check.workers). Per cell: the wall time, whether every
step passed, the ngspice processes and transient analyses, and where the time
went (the step times of its check.json, summed by STEP_GROUPS). Before that,
the model load time of one ngspice process per corner, with the kit's full
combined library and with the trimmed copy (distem.models). Repeated; the
report gives the medians, beside the specification's target of each cell
(spec/library.toml, measure signoff_s, on 2 cores).

A cell's characteriser is found by its kind (CHARACTERISERS): the gates'
distem.characterize, the flops' distem.seqchar. A kind whose module is not in
this tree is reported as pending, by name.

Timing is a measurement here, never a gate in the tests: the report says
which targets are met; KNOWN_GAPS.md lists those that are not.
"""
from __future__ import annotations

import importlib
import os
import platform
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from typing import Callable

from . import check, paths, reuse, spice
from .cells import Cell, get as get_cell
from .corners import Corner, all_corners
from .errors import DistemError

THROUGHPUT_CELLS = ("inv_2", "error4_1", "dff_1")
# Where a sign-off's time goes: step name prefix -> group (first match wins).
STEP_GROUPS = (("draw", "draw"), ("driver", "draw"), ("drc.", "drc"), ("lvs", "lvs+pex"),
               ("extract", "lvs+pex"), ("characterize.", "characterize"), ("liberty.verify", "verify"),
               ("liberty.offgrid", "verify"), ("sim.", "sim"), ("seqreport.", "report bench"),
               ("seqvmin.", "vmin"))
GROUPS = ("draw", "drc", "lvs+pex", "characterize", "verify", "sim", "report bench", "vmin", "other")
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


def group_of(step: str) -> str:
    return next((g for pre, g in STEP_GROUPS if step.startswith(pre)), "other")


def target_s(cell: Cell, spec_path=None) -> float | None:
    """The specification's sign-off time of the cell on 2 cores (spec/library.toml,
    measure signoff_s), or None when it names none."""
    from . import spec
    v = spec.load(spec_path).limit(cell.key, "signoff_s")
    return None if v is None else float(v)


def summarise(cell: Cell, record: dict, wall: float, ok: bool) -> dict:
    """One run's row from its check.json record (distem.check.load)."""
    steps = [t for t in record["timings"] if t["step"] != check.PHASE]
    groups = {g: 0.0 for g in GROUPS}
    for t in steps:
        groups[group_of(t["step"])] += t["seconds"]
    return {"cell": cell.key, "wall_s": wall, "ok": ok,
            "processes": sum(t["processes"] for t in steps),
            "transients": sum(t["transients"] for t in steps),
            "other_analyses": sum(t["others"] for t in steps), "groups": groups}


def signoff_cell(cell: Cell, root: Path) -> dict:
    """`distem check <cell>` in a fresh process and a fresh build folder `root`."""
    if characteriser(cell) is None:
        return {"cell": cell.key, "pending": CHARACTERISERS[cell.kind]}
    shutil.rmtree(root, ignore_errors=True)
    root.mkdir(parents=True)
    env = {**os.environ, "DISTEM_BUILD": str(root)}
    t = time.monotonic()
    proc = subprocess.run([sys.executable, "-m", "distem.cli", "check", cell.key], cwd=paths.REPO, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - t
    (root / "check.out").write_text(proc.stdout + proc.stderr)
    rec = root / cell.key / "check.json"
    if not rec.is_file():
        raise DistemError(f"distem check {cell.key} wrote no {rec} (exit {proc.returncode}): see {root / 'check.out'}")
    return summarise(cell, check.load(rec), wall, proc.returncode == 0)


def bench_cell(cell: Cell, corners: list[str], root: Path) -> dict:
    """Characterise `cell` at `corners` (side by side on the allowed cores) on the
    sign-off's extracted netlists, nothing kept from an earlier run (the driver's
    edge shapes measured afresh): wall time, processes, transients."""
    fn = characteriser(cell)
    if fn is None:
        return {"cell": cell.key, "pending": CHARACTERISERS[cell.kind]}
    shutil.rmtree(root / cell.key, ignore_errors=True)

    def one(c: str):
        return fn(cell, c, out=root / cell.key / f"{c}.json", folder=root / cell.key / c)
    t = time.monotonic()
    with spice.counting() as n, reuse.elsewhere(root / cell.key / "cache"):
        with spice.pool(max_workers=min(check.workers(), len(corners))) as pool:
            list(pool.map(one, corners))
    return {"cell": cell.key, "wall_s": time.monotonic() - t, "processes": n.processes,
            "transients": n.transients, "other_analyses": n.other_analyses, "failed": n.failed}


def run(cells: list[Cell], repeats: int, echo=print) -> dict:
    corners = list(all_corners())
    root = paths.run_dir("throughput")
    loads: dict[str, dict[str, list[float]]] = {c: {"full": [], "trimmed": []} for c in corners}
    rows: dict[str, list[dict]] = {c.key: [] for c in cells}
    chars: dict[str, list[dict]] = {c.key: [] for c in cells}
    for r in range(repeats):
        for name, c in all_corners().items():
            for what in ("full", "trimmed"):
                dt = load_time(c, what == "full", root / "load" / name / what)
                loads[name][what].append(dt)
                echo(f"repeat {r + 1}: load {name} {what} {dt:.2f} s")
        for cell in cells:
            row = signoff_cell(cell, root / "signoff" / cell.key)
            rows[cell.key].append(row)
            echo(f"repeat {r + 1}: " + _row_line(row))
        for cell in cells:
            row = bench_cell(cell, corners, root / "characterise")
            chars[cell.key].append(row)
            echo(f"repeat {r + 1}: characterisation " + _char_line(row))
    return {"repeats": repeats, "corners": corners, "workers": check.workers(),
            "loads": loads, "rows": rows, "chars": chars,
            "targets": {c.key: target_s(c) for c in cells}}


def _row_line(row: dict) -> str:
    if "pending" in row:
        return f"{row['cell']}: pending ({row['pending']} not in this tree)"
    return (f"{row['cell']}: sign-off {'PASS' if row['ok'] else 'FAIL'} in {row['wall_s']:.1f} s, "
            f"{row['processes']} ngspice processes, {row['transients']} transients, "
            f"{row['other_analyses']} other analyses")


def _char_line(row: dict) -> str:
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
    lines = ["# What signing off a cell costs", "",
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
    lines += ["", f"## Whole sign-off, {len(res['corners'])} corners a cell ({', '.join(res['corners'])})", "",
              "`distem check <cell>` from a fresh build folder, in a fresh process (nothing reused from an "
              "earlier run), every step and corner. Target: the specification's (spec/library.toml, "
              "measure signoff_s, on 2 cores). The step groups are the steps' own wall times summed (steps of a "
              "phase run side by side, so the groups add up to more than the wall).", "",
              "| cell | wall (s) | min-max (s) | target (s) | met | every step passed | ngspice processes "
              "| transient analyses | " + " | ".join(f"{g} (s)" for g in GROUPS) + " |",
              "|---|---:|---:|---:|---|---|---:|---:|" + "---:|" * len(GROUPS)]
    for key, rows in res["rows"].items():
        if "pending" in rows[0]:
            lines.append(f"| {key} | pending: its characteriser {rows[0]['pending']} is not in this tree |"
                         + " |" * (6 + len(GROUPS)))
            continue
        walls = [r["wall_s"] for r in rows]
        med = statistics.median(walls)
        tgt = res["targets"].get(key)
        met = "no target" if tgt is None else ("yes" if med <= tgt else "no")
        passed = "yes" if all(r["ok"] for r in rows) else "NO"
        groups = " | ".join(f"{statistics.median(r['groups'][g] for r in rows):.1f}" for g in GROUPS)
        lines.append(f"| {key} | {med:.1f} | {min(walls):.1f}-{max(walls):.1f} | "
                     f"{'' if tgt is None else f'{tgt:g}'} | {met} | {passed} | {_same(rows, 'processes')} "
                     f"| {_same(rows, 'transients')} | {groups} |")
    lines += ["", f"## Characterisation alone, {len(res['corners'])} corners a cell", "",
              "The cell's characteriser at every corner, corners side by side on the allowed cores, on "
              "the sign-off's extracted netlists, the driver's edge shapes measured afresh.", "",
              "| cell | wall (s) | ngspice processes | transient analyses | other analyses |",
              "|---|---:|---:|---:|---:|"]
    for key, rows in res.get("chars", {}).items():
        if "pending" in rows[0]:
            lines.append(f"| {key} | pending: its characteriser {rows[0]['pending']} is not in this tree | | | |")
            continue
        lines.append(f"| {key} | {statistics.median(r['wall_s'] for r in rows):.1f} | {_same(rows, 'processes')} "
                     f"| {_same(rows, 'transients')} | {_same(rows, 'other_analyses')} |")
    lines.append("")
    return "\n".join(lines)


def missed(res: dict) -> list[str]:
    """The cells whose median sign-off time is over their target."""
    out = []
    for key, rows in res["rows"].items():
        tgt = res["targets"].get(key)
        if "pending" not in rows[0] and tgt is not None and \
                statistics.median(r["wall_s"] for r in rows) > tgt:
            out.append(key)
    return out


def main(cell_keys: list[str], repeats: int, write: bool, echo=print) -> dict:
    if repeats < 1:
        raise DistemError(f"--repeat {repeats}: at least one run")
    cells = [get_cell(k) for k in (cell_keys or THROUGHPUT_CELLS)]
    res = run(cells, repeats, echo)
    publish(report_text(res), REPORT, write, echo)
    return res


def publish(text: str, path: Path, write: bool, echo=print) -> None:
    """Print a benchmark's report; with --write, commit-ready at `path`."""
    echo(text)
    if write:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        echo(f"wrote {path.relative_to(paths.REPO)}")
