"""Shared fixtures: the kit guard and one sign-off run of every registered cell."""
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


@pytest.fixture(scope="session")
def signoff() -> dict[str, dict]:
    """cell key -> {step: StepResult}: every cell rebuilt from source and checked once."""
    from distem import check
    out = {}
    for key, cell in REGISTRY.items():
        out[key] = {r.step: r for r in check.check(cell, echo=None)}
    return out


@pytest.fixture
def scratch(request) -> Path:
    """A fresh folder build/_pytest/<test file>/<test name> (never committed)."""
    return scratch_dir(request.node.path.name, request.node.name)


@pytest.fixture(params=CELL_KEYS)
def cell(request) -> cells.Cell:
    return REGISTRY[request.param]
