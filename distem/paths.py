"""Where things are: the repository, the kit, the tools, the run folders."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from .errors import MissingTool, NoKit

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "cells"
LIB = REPO / "lib"
# Run folders: build/, or DISTEM_BUILD (a benchmark's cold sign-off runs in a
# folder of its own, touching nothing the sign-off built).
BUILD = Path(os.environ["DISTEM_BUILD"]).resolve() if os.environ.get("DISTEM_BUILD") else REPO / "build"
TEMPLATES = Path(__file__).resolve().parent / "templates"


def pdk_root() -> Path:
    """$PDK_ROOT holding sky130A, or NoKit naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set")
    p = Path(root)
    if not (p / "sky130A").is_dir():
        raise NoKit(f"nokit: $PDK_ROOT/sky130A does not exist ({p / 'sky130A'})")
    return p


def sky130a() -> Path:
    return pdk_root() / "sky130A"


def magicrc() -> Path:
    return sky130a() / "libs.tech" / "magic" / "sky130A.magicrc"


def netgen_setup() -> Path:
    return sky130a() / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def klayout_deck() -> Path:
    return sky130a() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def spice_models() -> Path:
    """The continuous ('combined') models: fast to load, valid across W and L."""
    return sky130a() / "libs.tech" / "combined" / "sky130.lib.spice"


def hd_ref() -> Path:
    return sky130a() / "libs.ref" / "sky130_fd_sc_hd"


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise MissingTool("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    return Path(home)


def tool(name: str) -> str:
    """Absolute path of a program, or MissingTool naming it."""
    found = shutil.which(name)
    if not found:
        raise MissingTool(f"required tool '{name}' is not on PATH")
    return found


def run_dir(*parts: str) -> Path:
    """A run folder under build/, made if missing."""
    d = BUILD.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def portable(p: Path) -> str:
    """A path without machine prefixes: repo-relative or $PDK_ROOT/..."""
    p = Path(p).resolve()
    for base, name in ((REPO, ""), (pdk_root().resolve(), "$PDK_ROOT/")):
        try:
            return name + str(p.relative_to(base))
        except ValueError:
            pass
    return p.name
