"""Small GDS files drawn at test time (tests/cases/klayout_make_gds.py under $PYTHON_EXE)."""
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
