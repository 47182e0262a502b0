"""Run ngspice in batch, one thread a run, with the kit's continuous models.

Every deck includes $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
(section tt, ss, ...), which loads several times faster than the ngspice
folder's and is continuous across W and L. A `.spiceinit` beside the deck
carries the kit's combined/spinit settings plus `set num_threads=1`.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import paths
from .corners import Corner
from .errors import DistemError

# Node charges at 0.5 V are about a femtocoulomb: tighter than the defaults.
OPTIONS = ".option chgtol=1e-17 abstol=1e-15 reltol=1e-4 method=gear"
# gmin for every static figure (leakage). ngspice's default 1e-12 S from every
# node is comparable with real leakage at 0.5 V: it made 97 % of a kit flop's
# simulated leakage (3.35 pW against 0.10 pW) and 65 % of distem__inv_2's with
# A low (1.54 pA against 0.54 pA at tt). At 1e-15 S, and again at 1e-16 S,
# leakage no longer moves (tests/test_libverify.py moves it ten times lower).
GMIN_STATIC = 1e-15


def spiceinit_text() -> str:
    spinit = paths.sky130a() / "libs.tech" / "combined" / "spinit"
    base = spinit.read_text() if spinit.is_file() else ""
    return base.rstrip() + "\nset num_threads=1\n"


def model_lines(corner: Corner) -> str:
    return (f".lib {paths.spice_models()} {corner.model}\n"
            f".temp {corner.temp}\n{OPTIONS}\n")


def clean_netlist(text: str) -> str:
    """ext2spice may append '**FLOATING' to capacitor lines; ngspice rejects it."""
    return "\n".join(ln.split("**FLOATING")[0].rstrip() for ln in text.splitlines()) + "\n"


def run(deck: Path, log: Path | None = None) -> str:
    """Run `ngspice -b deck` in the deck's folder; return stdout+stderr."""
    ngspice = paths.tool("ngspice")
    (deck.parent / ".spiceinit").write_text(spiceinit_text())
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=3600)
    out = proc.stdout + proc.stderr
    if log is not None:
        log.write_text(out)
    # ngspice exits 0 after a transient it gave up on ("Timestep too small"):
    # the waveform then ends early, which must never pass for a short run.
    if proc.returncode != 0 or "simulation(s) aborted" in out or "Timestep too small" in out:
        tail = "\n".join(out.splitlines()[-15:])
        raise DistemError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
    return out


def subckt_pins(text: str, name: str) -> tuple[str, ...]:
    """Pin order of `.subckt name` (continuation lines included)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        words = ln.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for cont in lines[i + 1:]:
                if not cont.startswith("+"):
                    break
                pins += cont[1:].split()
            pins = [p for p in pins if "=" not in p]     # parameters are not pins
            if not pins:
                raise DistemError(f".subckt {name} has no pins")
            return tuple(pins)
    raise DistemError(f"no '.subckt {name}' line in the netlist")


def require_pins(subckt: str, pins: tuple[str, ...], known) -> None:
    """Every pin of `.subckt subckt` is one the deck drives, and every one it drives is a pin."""
    unknown = [p for p in pins if p not in known]
    missing = [p for p in known if p not in pins]
    if unknown or missing:
        raise DistemError(f".subckt {subckt} pins {' '.join(pins)}: "
                          f"unknown {unknown or 'none'}, missing {missing or 'none'} "
                          f"(expected {' '.join(known)})")
