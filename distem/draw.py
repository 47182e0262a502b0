"""Draw a cell: render its Magic script, run Magic, put .mag/GDS/LEF in place.

Magic runs in a fresh staging folder (`load X -force` would paint over an
old X.mag), and the results replace the previous ones only once all three
exist, so a failed run leaves the last good layout untouched.
"""
from __future__ import annotations

import json
import os
import shutil

from . import generate, magic
from .artifacts import Run
from .errors import DistemError
from .result import StepResult


def draw(run: Run) -> StepResult:
    stage = run.root / ".layout.new"
    shutil.rmtree(stage, ignore_errors=True)
    stage.mkdir(parents=True)
    lay = generate.plan(run)
    script = generate.render(run, stage, lay)
    (stage / "layout.json").write_text(json.dumps(lay.stats, indent=1, sort_keys=True) + "\n")
    magic.run(script, stage / "draw.log")
    made = {p: stage / p.name for p in (run.mag, run.gds, run.lef)}
    missing = [str(s.name) for s in made.values() if not s.is_file() or s.stat().st_size == 0]
    if missing:
        raise DistemError(f"magic did not write {', '.join(missing)} for {run.cell.name}")
    final = run.mag.parent
    old = run.root / ".layout.old"
    shutil.rmtree(old, ignore_errors=True)
    if final.exists():
        os.replace(final, old)
    os.replace(stage, final)
    shutil.rmtree(old, ignore_errors=True)
    for p in (run.gds, run.lef):
        shutil.copyfile(final / p.name, p)
    w, h = _size(run)
    st = lay.stats
    return StepResult("draw", True, f"{w:.2f} x {h:.2f} um = {w * h:.4f} um2",
                      f"{st['sites']} sites, {st['devices']} devices in {st['columns']} columns; "
                      f"li1 {st['li_um']} um on {st['li_tracks']} rows, met1 {st['m1_um']} um on "
                      f"{st['m1_tracks']} rows, {st['pc']} poly contacts, {st['mcon']} mcons; "
                      f"generator {st['seconds']} s")


def _size(run: Run) -> tuple[float, float]:
    for line in run.lef.read_text().splitlines():
        parts = line.split()
        if parts[:1] == ["SIZE"] and len(parts) >= 4:
            return float(parts[1]), float(parts[3])
    raise DistemError(f"{run.lef}: no SIZE line")
