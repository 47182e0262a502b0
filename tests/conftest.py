"""Shared fixtures: the kit guard, one sign-off run of every registered cell,
and the order tests run in: the users' order (see ORDER)."""
from __future__ import annotations

from pathlib import Path

import pytest

from distem import cells, paths
from distem.errors import NoKit
from scratchdirs import scratch_dir


def pytest_sessionstart(session):
    # Without the kit nothing here means anything: report nokit and fail the run.
    try:
        paths.pdk_root()
    except NoKit as exc:
        pytest.exit(str(exc), returncode=3)   # the message starts with "nokit"


REGISTRY = cells.registry()
CELL_KEYS = list(REGISTRY)
# Tests of what only one kind has (a gate's truth table and unate arcs, a
# flop's clocked arcs and constraints) run over every cell of that kind.
COMBINATIONAL = [k for k, c in REGISTRY.items() if c.kind == "combinational"]
FLOPS = [k for k, c in REGISTRY.items() if c.kind == "flop"]

# The users' order: the central cells first (each cell's tests together, in
# this order), then the routed block, then the sequential cells with their
# Liberty arcs (and the generator's flop and latch proofs), then the rest.
# The first failure printed is then the first thing to read.
CENTRAL = ("inv_2", "error4_1", "dsff_1", "tdff_1", "cnry_1")
BLOCK_FILES = ("test_block.py", "test_block_spec.py")
SEQUENTIAL_FILES = ("test_seqbench.py", "test_proofs.py")


def cell_key_of(item) -> str | None:
    """The registered cell a test item is parametrised on (param `cell` or `key`)."""
    params = getattr(getattr(item, "callspec", None), "params", {})
    for name in ("cell", "key"):      # the `cell` fixture's param is its key
        k = params.get(name)
        if isinstance(k, cells.Cell):
            return k.key
        if isinstance(k, str) and k in REGISTRY:
            return k
    return None


def rank(item) -> tuple[int, int]:
    key = cell_key_of(item)
    if key in CENTRAL:
        return (0, CENTRAL.index(key))
    if item.path.name in BLOCK_FILES:
        return (1, 0)
    if key is not None and REGISTRY[key].kind != "combinational":
        return (2, 0)
    if item.path.name in SEQUENTIAL_FILES:
        return (2, 1)
    return (3, 0)


def pytest_collection_modifyitems(session, config, items):
    # A stable sort: within a rank, files and tests keep pytest's own order.
    items.sort(key=rank)


# cell key -> its sign-off's step-time table, printed at the end of the run
SIGNOFF_TIMES: dict[str, str] = {}


@pytest.fixture(scope="session")
def signoff() -> dict[str, dict]:
    """cell key -> {step: StepResult}: every cell rebuilt from source and checked once."""
    from distem import check
    out = {}
    for key, cell in REGISTRY.items():
        out[key] = {r.step: r for r in check.check(cell, echo=None)}
        rec = check.load(paths.BUILD / key / "check.json")
        SIGNOFF_TIMES[key] = check.timing_table([check.Timing(**t) for t in rec["timings"]],
                                                f"{cell.name}, {rec['workers']} core(s): ")
    return out


def pytest_terminal_summary(terminalreporter):
    """Where the sign-off's time went, a table a cell (read, not guessed)."""
    if SIGNOFF_TIMES:
        terminalreporter.section("sign-off step times")
        for text in SIGNOFF_TIMES.values():
            terminalreporter.write_line(text)


@pytest.fixture
def scratch(request) -> Path:
    """A fresh folder build/_pytest/<test file>/<test name> (never committed)."""
    return scratch_dir(request.node.path.name, request.node.name)


@pytest.fixture(params=CELL_KEYS)
def cell(request) -> cells.Cell:
    return REGISTRY[request.param]
