"""Run Magic in batch: `magic -dnull -noconsole` with the kit's rcfile.

Scripts `cd` into their folder before any `addpath` (Magic saves in its own
working directory and addpath keeps the path as typed).
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import paths
from .errors import DistemError


def run(script: Path, log: Path | None = None) -> str:
    """Run a Magic Tcl script; return its output, raise on a Tcl error.

    The script must end with `quit -noprompt`. Magic exits 0 even when a
    command fails, so errors are read from the output.
    """
    magic = paths.tool("magic")
    # The kit's rcfile, then file locking off: parallel steps read the same
    # .mag, and a locked file opens read-only and half-loaded in the second run.
    rc = script.parent / f".{script.stem}.magicrc"
    rc.write_text(f"source {tcl_path(paths.magicrc())}\nlocking disable\n")
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    proc = subprocess.run(cmd, cwd=script.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=1800)
    out = proc.stdout + proc.stderr
    if log is not None:
        log.write_text(out)
    bad = [ln for ln in out.splitlines()
           if ln.startswith("Error") or "invalid command name" in ln
           or ln.startswith("couldn't") or "while executing" in ln]
    if proc.returncode != 0 or bad:
        raise DistemError(f"magic failed on {script.name} (exit {proc.returncode}): "
                          + "; ".join(bad[:5]))
    return out


def tcl_path(p: Path) -> str:
    """A path quoted for Tcl (braces keep spaces and brackets literal)."""
    return "{" + str(p) + "}"
