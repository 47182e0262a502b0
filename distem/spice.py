"""Run ngspice in batch, one thread a run, with the kit's continuous models.

Every deck's models come from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
(section tt, ss, ...), which loads several times faster than the ngspice
folder's and is continuous across W and L. By default a deck includes the copy
of that section trimmed to the devices the benches place (distem.models: 0.2 s
a process to load instead of 6 s, the same results); `model_lines(corner,
full=True)` names the kit's library itself. A `.spiceinit` beside the deck
carries the kit's combined/spinit settings plus `set num_threads=1`.

`run` counts what every ngspice process did: within `with counting() as c:`,
c.processes and c.transients say how many processes and transient analyses the
code inside took (threads included; `counting(this_thread=True)` for a step
that runs beside others, which then also counts the threads it starts through
`pool()`), for a sign-off step or a benchmark to read.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator

from . import models, paths
from .corners import Corner
from .errors import DistemError, ReportError

# Node charges at 0.5 V are about a femtocoulomb: tighter than the defaults.
OPTIONS = ".option chgtol=1e-17 abstol=1e-15 reltol=1e-4 method=gear"
# ngspice's truncation-error factor (default 7) for transients whose largest step
# is loose (a window / 100): the edges are then resolved by the error estimate,
# not by the bound. On error4_1's A->X rise at tt, 30 table points at trtol 0.2
# and window / 100 came within 0.014 % (delay), 0.15 % (slew) and 0.04 %
# (charge) of window / 16000 at the default, eight times faster than window / 4000;
# trtol 1 and window / 200 was 0.34 % off in slew.
TRTOL = 0.2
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


def write_spiceinit(folder: Path) -> Path:
    """The folder's .spiceinit, written only when missing or different, and then
    whole under a temporary name and renamed. Runs started at once in one folder
    (distem.seqchar starts three) must never read a file another is rewriting: a
    truncated one gave a process without `set num_threads=1` and without the
    kit's `ngbehavior=hsa` (measured: 1 start in 45 with three runs started at
    once; two flop decks of 31 s and 62 s then ran over 30 minutes each)."""
    path = folder / ".spiceinit"
    text = spiceinit_text()
    if path.is_file() and path.read_text() == text:
        return path
    fd, tmp = tempfile.mkstemp(dir=folder, prefix=".spiceinit.", suffix=".tmp")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, path)
    return path


# The kit's spinit asks for HSPICE compatibility; ngspice says so at start. A run
# whose output lacks the line did not read the .spiceinit.
_COMPAT = re.compile(r"^\s*set\s+ngbehavior\s*=\s*hsa\b", re.M)
COMPAT_NOTE = "Compatibility modes selected: hs a"


def check_spiceinit_read(out: str, deck: Path) -> None:
    if _COMPAT.search(spiceinit_text()) and COMPAT_NOTE not in out:
        raise DistemError(f"ngspice on {deck} did not read its .spiceinit (no '{COMPAT_NOTE}' "
                          "line): the kit's settings and one thread a run are not in force")


def model_lines(corner: Corner, full: bool = False) -> str:
    """Model, temperature and option lines of a deck at `corner`: the trimmed
    copy of the kit's section (distem.models), or with `full` the kit's library."""
    lib = (f".lib {paths.spice_models()} {corner.model}" if full
           else f".include {models.model_file(corner.model)}")
    return f"{lib}\n.temp {corner.temp}\n{OPTIONS}\n"


def clean_netlist(text: str) -> str:
    """ext2spice may append '**FLOATING' to capacitor lines; ngspice rejects it."""
    return "\n".join(ln.split("**FLOATING")[0].rstrip() for ln in text.splitlines()) + "\n"


# ---------------------------------------------------------------- counting

@dataclass
class Count:
    """ngspice work done inside a `counting()` block: processes started, transient
    and other analyses (operating points, DC sweeps) they ran, and one
    (deck name, transients) entry a process."""
    processes: int = 0
    transients: int = 0
    other_analyses: int = 0
    failed: int = 0                   # processes that failed (counted in `processes` too)
    runs: list[tuple[str, int]] = field(default_factory=list)
    thread: int | None = None         # counts only this thread's runs (None: every thread's)

    def add(self, deck: str, analyses: "Analyses", failed: bool = False) -> None:
        self.processes += 1
        self.failed += failed
        self.transients += analyses.transients
        self.other_analyses += analyses.others
        self.runs.append((deck, analyses.transients))


def _lineage(me: int) -> set[int]:
    """This thread and every thread that started it through `pool()`."""
    out = {me}
    while me in _PARENT:
        me = _PARENT[me]
        out.add(me)
    return out


def _record(deck: str, analyses: "Analyses", failed: bool = False) -> None:
    with _COUNTS_LOCK:
        mine = _lineage(threading.get_ident())
        for c in _COUNTS:
            if c.thread is None or c.thread in mine:
                c.add(deck, analyses, failed)


_COUNTS: list[Count] = []
_COUNTS_LOCK = threading.Lock()
_PARENT: dict[int, int] = {}      # a pool() worker thread -> the thread that submitted to it


class pool(ThreadPoolExecutor):
    """A thread pool whose workers count, while they run a task, as the thread
    that submitted it: a step's `counting(this_thread=True)` then sees the
    ngspice processes its own workers start."""

    def submit(self, fn, /, *args, **kwargs):
        parent = threading.get_ident()

        def task():
            me = threading.get_ident()
            with _COUNTS_LOCK:
                _PARENT[me] = parent
            try:
                return fn(*args, **kwargs)
            finally:
                with _COUNTS_LOCK:
                    _PARENT.pop(me, None)
        return super().submit(task)


@contextmanager
def counting(this_thread: bool = False) -> Iterator[Count]:
    """Count every ngspice process `run` starts while the block runs, in any
    thread; blocks may nest, each counting what ran inside it. With
    `this_thread`, only the processes this thread starts: a sign-off step that
    runs beside other steps (distem.check runs a phase's steps in threads)
    counts its own work and none of theirs; threads the step starts itself are
    then not counted."""
    c = Count(thread=threading.get_ident() if this_thread else None)
    with _COUNTS_LOCK:
        _COUNTS.append(c)
    try:
        yield c
    finally:
        with _COUNTS_LOCK:
            _COUNTS.remove(c)


@dataclass(frozen=True)
class Analyses:
    transients: int
    others: int


# ngspice 45 opens every analysis with this line and closes it with
# "No. of Data Rows : N"; a transient prints its initial solution (or, with
# uic, that it skipped it) in between.
_ANALYSIS = "Doing analysis at TEMP"
_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*\d+", re.M)
_TRAN_MARKS = ("Initial Transient Solution", "Operating point simulation skipped by 'uic'")
_TRAN_IN_DECK = re.compile(r"^\s*\.?tran\s", re.I | re.M)


def count_analyses(out: str, deck_text: str | None = None, strict: bool = True) -> Analyses:
    """Transient and other analyses in one ngspice process's output. Every
    analysis must end with its 'No. of Data Rows' line, and a deck that asks for
    a transient must show one: else ReportError, naming what is missing.
    `strict=False` (a process that failed) counts only the finished analyses."""
    chunks = out.split(_ANALYSIS)[1:]
    tran = other = 0
    for i, chunk in enumerate(chunks):
        if not _ROWS.search(chunk):
            if not strict:
                continue
            raise ReportError(f"ngspice output: analysis {i + 1} of {len(chunks)} has no "
                              "'No. of Data Rows' line: cannot count it")
        if any(m in chunk for m in _TRAN_MARKS):
            tran += 1
        else:
            other += 1
    if not strict:
        return Analyses(tran, other)
    if len(_ROWS.findall(out)) != len(chunks):
        raise ReportError(f"ngspice output: {len(_ROWS.findall(out))} 'No. of Data Rows' lines "
                          f"for {len(chunks)} '{_ANALYSIS}' lines: cannot count the analyses")
    if deck_text is not None and tran == 0 and _TRAN_IN_DECK.search(deck_text):
        raise ReportError("ngspice output shows no transient analysis, though the deck asks for one")
    return Analyses(tran, other)


# ---------------------------------------------------------------- running

def run(deck: Path, log: Path | None = None) -> str:
    """Run `ngspice -b deck` in the deck's folder; return stdout+stderr. The
    process and its analyses are added to every active `counting()` block."""
    ngspice = paths.tool("ngspice")
    write_spiceinit(deck.parent)
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=3600)
    out = proc.stdout + proc.stderr
    if log is not None:
        log.write_text(out)
    failed = (proc.returncode != 0 or "simulation(s) aborted" in out or "Timestep too small" in out)
    if failed:
        # a failed process still cost a process: counted, with what it finished
        _record(deck.name, count_analyses(out, strict=False), failed=True)
    unknown = models.unknown_devices(out)
    if unknown:
        raise DistemError(f"ngspice failed on {deck}: no model for device(s) {', '.join(unknown)} "
                          f"(the trimmed model files hold only {', '.join(models.DEVICES)}; "
                          "a device a bench places belongs in distem.models.DEVICES)")
    # ngspice exits 0 after a transient it gave up on ("Timestep too small"):
    # the waveform then ends early, which must never pass for a short run.
    if failed:
        tail = "\n".join(out.splitlines()[-15:])
        raise DistemError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
    check_spiceinit_read(out, deck)
    _record(deck.name, count_analyses(out, deck.read_text()))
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
