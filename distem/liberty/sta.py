"""OpenSTA reads every Liberty file without an error or a warning."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import paths
from ..errors import ReportError
from ..result import StepResult



def sta_check(libs: list[Path], folder: Path | None = None) -> StepResult:
    """OpenSTA reads every file; any 'Error' or a warning naming a file fails it."""
    folder = folder or paths.run_dir("lib_sta")
    script = folder / "read.tcl"
    missing = [str(p) for p in libs if not Path(p).is_file()]
    if missing:
        return StepResult("liberty.sta", False, f"missing: {', '.join(missing)}")
    script.write_text("".join(f"read_liberty {{{Path(p).resolve()}}}\n" for p in libs)
                      + "puts \"distem: read [llength [get_libs *]] libraries\"\n")
    proc = subprocess.run([paths.tool("sta"), "-exit", str(script.resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    (folder / "sta.log").write_text(out)
    # An Error stops the script (no summary line); a Warning names the file and line.
    bad = [ln for ln in out.splitlines()
           if "error" in ln.lower() or
           ("Warning" in ln and any(Path(p).name in ln for p in libs))]
    summary = re.search(r"distem: read (\d+) libraries", out)
    if summary is None and not bad:
        raise ReportError(f"OpenSTA output lacks the 'distem: read N libraries' line:\n{out[-800:]}")
    n = int(summary.group(1)) if summary else 0
    ok = proc.returncode == 0 and not bad and n == len(libs)
    fig = f"{n}/{len(libs)} libraries read, {len(bad)} errors/warnings"
    return StepResult("liberty.sta", ok, fig, "\n".join(bad[:10]))
