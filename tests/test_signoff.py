"""Every sign-off step of every registered cell passes (one session run, see conftest)."""
import pytest

from distem.corners import all_corners
from conftest import FLOPS

CORNERS = list(all_corners())
STEPS = (
    ["draw", "drc.magic.lone", "drc.magic.tapped", "drc.magic.array", "drc.magic.mixed",
     "drc.klayout.tapped", "drc.klayout.array", "drc.klayout.mixed", "lvs", "extract.pex", "kit_xor",
     "lef.equal", "lef.pins", "liberty.sta", "verilog.specify"]
    + [f"sim.{c}" for c in CORNERS]
    + [f"liberty.{c}.regen" for c in CORNERS]
    + [f"liberty.shape.{c}" for c in CORNERS]
    + [f"liberty.offgrid.{c}" for c in CORNERS]
    + [f"liberty.verify.{c}" for c in CORNERS]
    + [f"report.liberty.{c}" for c in CORNERS]
    + ["liberty.order"]
)


# A flop's own steps: the flop-to-flop path OpenSTA times, its report bench
# beside the kit peer and its lowest working supply.
FLOP_STEPS = ["sta.path"] + [f"seqreport.{c}" for c in CORNERS] + [f"seqvmin.{c}" for c in CORNERS]


@pytest.mark.parametrize("step", FLOP_STEPS)
@pytest.mark.parametrize("key", FLOPS)
def test_flop_step_passes(signoff, key, step):
    results = signoff[key]
    assert step in results, f"{key}: step {step} did not run (ran: {sorted(results)})"
    r = results[step]
    print(r.line())
    assert r.ok, f"{key} {step}: {r.figure}\n{r.detail}"


@pytest.mark.parametrize("step", STEPS)
def test_step_passes(signoff, cell, step):
    results = signoff[cell.key]
    assert step in results, f"{cell.name}: step {step} did not run (ran: {sorted(results)})"
    r = results[step]
    print(r.line())
    assert r.ok, f"{cell.name} {step}: {r.figure}\n{r.detail}"


def test_no_unexpected_failures(signoff, cell):
    """A step outside the list above that failed is still a failure."""
    bad = [r.line() for r in signoff[cell.key].values() if not r.ok]
    assert not bad, "\n".join(bad)
