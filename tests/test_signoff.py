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


# How far a ratio to the kit peer that the list of what is not met reads from
# the committed report may sit from a fresh sign-off's: the benches repeat to
# well under 1 % on one machine; 3 % still tells a factor of 2 or a swapped
# edge, and the lowest supply moves by at most one 10 mV step.
REPORT_RATIO_AGREE = 0.03
REPORT_VMIN_AGREE_V = 0.01


def test_committed_report_is_the_fresh_signoff(signoff, cell, tmp_path):
    """KNOWN_GAPS.md is computed from cells/<cell>/report.md: its sign-off
    table holds the fresh run's steps with the same verdicts, and the ratios
    to the kit peer and the lowest supply the list reads agree with the
    report a fresh `distem report` writes."""
    from distem import gaps, report
    committed = cell.folder / "report.md"
    fresh = tmp_path / "report.md"
    fresh.write_text(report.text(cell))
    have = {s: ok for s, (ok, _) in gaps.signoff_table(committed).items()}
    assert have == {s: r.ok for s, r in signoff[cell.key].items()}, "run `distem report` and commit the report"
    for c in CORNERS:
        read = gaps.flop_ratios if cell.kind == "flop" else gaps.gate_ratios
        old, new = read(committed, c), read(fresh, c)
        for k in old:
            assert abs(old[k] / new[k] - 1) <= REPORT_RATIO_AGREE, f"{cell.name} {k} ratio at {c}: {old[k]} vs {new[k]}"
        if cell.kind == "flop":
            assert abs(gaps.flop_vmin(committed, c) - gaps.flop_vmin(fresh, c)) <= REPORT_VMIN_AGREE_V + 1e-9
