"""Fault drills: each damaged copy must be caught by the real check (distem.drills)."""
import pytest

from distem import drills
from distem.artifacts import Run


@pytest.mark.parametrize("drill", list(drills.DRILLS))
def test_drill_is_caught(signoff, cell, drill):
    assert signoff[cell.key]["draw"].ok, "the cell did not draw"
    r = drills.run_drill(Run.of(cell), drill)
    print(f"{r.line()}  {r.detail}")
    assert r.ok, f"{cell.name}: damage '{drill}' was not caught: {r.detail}"
