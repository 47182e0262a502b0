"""The row generator's proofs (tests/cases/cells): a transmission-gate latch and
a master-slave flop, drawn by the generator and signed off as cells are (Magic
full-style DRC on lone, tapped, array and mixed layouts, the kit's KLayout
deck, netgen LVS), the extracted flop and latch through the capture bench at
tt; and the committed report beside the kit's latch and flop is the one the
sign-off writes."""
from __future__ import annotations

import pytest

from distem import proofs
from scratchdirs import scratch_dir

CASES = proofs.cases()
STEPS = (["draw", "drc.magic.lone", "drc.magic.tapped", "drc.magic.array", "drc.magic.mixed",
          "drc.klayout.tapped", "drc.klayout.array", "drc.klayout.mixed", "lvs", f"capture.{proofs.CORNER}"])


@pytest.fixture(scope="session")
def proof_runs():
    root = scratch_dir(__file__, "proofs")
    return root, {key: {r.step: r for r in proofs.signoff(cell, root / key)} for key, cell in CASES.items()}


@pytest.mark.parametrize("key", sorted(CASES))
@pytest.mark.parametrize("step", STEPS)
def test_proof_step_passes(proof_runs, key, step):
    _, runs = proof_runs
    results = runs[key]
    assert step in results, f"{key}: step {step} did not run (ran: {sorted(results)})"
    r = results[step]
    print(r.line())
    assert r.ok, f"{key} {step}: {r.figure}\n{r.detail}"


def test_no_proof_step_failed(proof_runs):
    _, runs = proof_runs
    bad = [f"{k}: {r.line()}" for k, res in runs.items() for r in res.values() if not r.ok]
    assert not bad, "\n".join(bad)


def test_committed_report_is_the_signoff(proof_runs):
    """Areas and results in tests/cases/cells/report.md equal a fresh sign-off's."""
    root, runs = proof_runs
    fresh = proofs.report_text({k: list(v.values()) for k, v in runs.items()}, root)
    assert proofs.REPORT.read_text() == fresh, "run `distem proofs` and commit tests/cases/cells/report.md"


def test_flop_is_a_flop_of_the_kit_kind():
    """The report's kit peers: the latch beside dlxtp_1, the flop beside dfxtp_1."""
    assert CASES["proof_dff"].kit_peer == "sky130_fd_sc_hd__dfxtp_1" and CASES["proof_dff"].kind == "flop"
    assert CASES["proof_latch"].kit_peer == "sky130_fd_sc_hd__dlxtp_1" and CASES["proof_latch"].kind == "latch"
