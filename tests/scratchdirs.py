"""Fresh folders under build/_pytest/ for tests (never committed)."""
import re
import shutil
from pathlib import Path

from distem import paths


def scratch_dir(test_file: str, *parts: str) -> Path:
    """build/_pytest/<test file stem>/<parts...>, emptied."""
    d = paths.BUILD / "_pytest" / Path(test_file).stem / Path(*[re.sub(r"[^\w.-]", "_", p) for p in parts])
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d
