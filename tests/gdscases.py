"""Small GDS files drawn at test time, and areas measured in GDS files
(tests/cases/klayout_make_gds.py and klayout_areas.py under $PYTHON_EXE)."""
import json
import os
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def make_gds(folder: Path, spec: dict) -> Path:
    """Draw a GDS with tests/cases/klayout_make_gds.py under $PYTHON_EXE."""
    spec_file = folder / f"{spec['top']}.json"
    spec_file.write_text(json.dumps(spec))
    out = folder / f"{spec['top']}.gds"
    subprocess.run([os.environ["PYTHON_EXE"], str(CASES / "klayout_make_gds.py"), str(spec_file), str(out)],
                   check=True, capture_output=True, text=True)
    return out


def layer_areas(folder: Path, name: str, gds: Path, cell: "str | list[str]", queries: list):
    """Merged areas (um2) of `cell` of `gds`, one a query [layer, datatype, box or None],
    with tests/cases/klayout_areas.py under $PYTHON_EXE; for a list of cells,
    {cell: [areas]}."""
    spec_file, out = folder / f"{name}.areas.json", folder / f"{name}.areas.out.json"
    which = {"cells": cell} if isinstance(cell, list) else {"cell": cell}
    spec_file.write_text(json.dumps({"gds": str(gds), **which, "queries": queries}))
    subprocess.run([os.environ["PYTHON_EXE"], str(CASES / "klayout_areas.py"), str(spec_file), str(out)],
                   check=True, capture_output=True, text=True)
    return json.loads(out.read_text())
