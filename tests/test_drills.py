"""Fault drills: each damaged copy must be caught by the real check (distem.drills)."""
import pytest

from distem import cells, draw, drills
from distem.artifacts import Run
from scratchdirs import scratch_dir
from conftest import FLOPS


@pytest.mark.parametrize("drill", list(drills.DRILLS))
def test_drill_is_caught(signoff, cell, drill):
    assert signoff[cell.key]["draw"].ok, "the cell did not draw"
    r = drills.run_drill(Run.of(cell), drill)
    print(f"{r.line()}  {r.detail}")
    assert r.ok, f"{cell.name}: damage '{drill}' was not caught: {r.detail}"


# ---- the swapped pair, and a flop's swap caught by both LVS and its bench

REGISTRY = cells.registry()


@pytest.mark.parametrize("key", list(REGISTRY))
def test_swap_pair_comes_from_the_cells_data(key):
    c = REGISTRY[key]
    a, b = drills.swap_pair(c)
    assert a != b and {a, b} <= set(c.pins)
    if c.kind == "flop":
        assert (a, b) == (c.clock, c.ff["next_state"])
    elif len(c.inputs) > 1:
        assert (a, b) == (c.inputs[0], c.inputs[-1])
    else:
        assert (a, b) == (c.inputs[0], c.outputs[0])


@pytest.fixture(scope="module")
def drawn_flops() -> dict[str, Run]:
    """Each flop drawn in a scratch run of its own (no sign-off needed)."""
    out = {}
    for key in FLOPS:
        run = Run.of(REGISTRY[key], scratch_dir(__file__, "drawn", key))
        assert draw.draw(run).ok
        out[key] = run
    return out


@pytest.mark.parametrize("key", FLOPS)
def test_flop_swapped_pins_fails_lvs_and_the_bench(drawn_flops, key):
    run = drawn_flops[key]
    clk, data = drills.swap_pair(run.cell)
    r = drills.run_drill(run, "swapped_pins")
    print(r.line(), r.detail)
    assert r.ok, r.detail
    assert f"{clk} and {data} swapped: LVS failed" in r.detail
    assert "sim.tt_025C_0v50 failed" in r.detail
    # the damaged copy's bench record: SPICE disagrees with the model
    rec = (run.root / "drills" / "swapped_pins" / "sim" / "tt_025C_0v50.json").read_text()
    assert '"ok": false' in rec


@pytest.mark.parametrize("key", FLOPS)
@pytest.mark.parametrize("lvs_fails, sim_fails", [(True, False), (False, True)])
def test_flop_swap_is_missed_unless_both_checks_fail(drawn_flops, key, lvs_fails, sim_fails, monkeypatch):
    """The drill's verdict needs both: either check passing the copy is a miss."""
    lvs_real, sim_real = drills._lvs_of_gds, drills._sim_of_damaged

    def lvs(*a, **k):
        caught, detail = lvs_real(*a, **k)
        assert caught
        return lvs_fails, detail

    def sim(*a, **k):
        caught, detail = sim_real(*a, **k)
        assert caught
        return sim_fails, detail
    monkeypatch.setattr(drills, "_lvs_of_gds", lvs)
    monkeypatch.setattr(drills, "_sim_of_damaged", sim)
    r = drills.run_drill(drawn_flops[key], "swapped_pins")
    assert not r.ok and r.figure == "MISSED"
