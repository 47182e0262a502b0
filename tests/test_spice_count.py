"""Counting ngspice's work (distem.spice.counting, count_analyses) on outputs
ngspice 45 printed for the decks beside them in tests/fixtures/ngspice/ (each
deck's MODELS placeholder was the trimmed tt model file), and on live runs."""
from __future__ import annotations

import threading
from pathlib import Path

import pytest

from distem import models, spice
from distem.errors import DistemError, ReportError

FIX = Path(__file__).parent / "fixtures" / "ngspice"

# deck -> (transients, other analyses), read off each deck's own text
RECORDED = {
    "tran_loop": (3, 2),      # op, three tran with alter between, a dc sweep
    "tran_netlist": (1, 0),   # a .tran card with a .meas, no .control
    "tran_uic": (2, 1),       # .tran by `run`, a `tran ... uic` (no initial solution), op
    "op_only": (0, 1),
}


def recorded(name: str) -> tuple[str, str]:
    return (FIX / f"{name}.out").read_text(), (FIX / f"{name}.spice").read_text()


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_recorded_outputs_are_counted(name):
    out, deck = recorded(name)
    a = spice.count_analyses(out, deck)
    assert (a.transients, a.others) == RECORDED[name]


def test_an_analysis_without_its_rows_line_cannot_be_counted():
    out, deck = recorded("tran_loop")
    i = out.index("No. of Data Rows", out.index("Initial Transient Solution"))   # the first tran's
    cut = out[:i] + out[out.index("\n", i) + 1:]
    with pytest.raises(ReportError, match=r"analysis 2 of 5 has no 'No. of Data Rows' line"):
        spice.count_analyses(cut, deck)


def test_rows_lines_without_analysis_headers_cannot_be_counted():
    out, deck = recorded("tran_netlist")
    with pytest.raises(ReportError, match=r"1 'No. of Data Rows' lines for 0"):
        spice.count_analyses(out.replace("Doing analysis at TEMP", "Doing nothing at TEMP"), deck)


def test_a_deck_asking_for_a_transient_that_shows_none_fails():
    out, _ = recorded("op_only")
    _, tran_deck = recorded("tran_netlist")
    assert spice.count_analyses(out, None).transients == 0
    with pytest.raises(ReportError, match="no transient analysis, though the deck asks for one"):
        spice.count_analyses(out, tran_deck)


def _live_deck(folder: Path, name: str) -> Path:
    d = folder / f"{name}.spice"
    d.write_text((FIX / f"{name}.spice").read_text().replace("MODELS", str(models.model_file("tt"))))
    return d


def test_counting_sees_every_process_and_transient_in_nested_blocks_and_threads(scratch):
    (scratch / "a").mkdir()
    (scratch / "b").mkdir()
    with spice.counting() as outer:
        spice.run(_live_deck(scratch, "tran_loop"))
        with spice.counting() as inner:
            threads = [threading.Thread(target=spice.run, args=(_live_deck(scratch / s, n),))
                       for s, n in (("a", "tran_uic"), ("b", "tran_netlist"))]
            for t in threads:
                t.start()
            for t in threads:
                t.join()
    spice.run(_live_deck(scratch, "op_only"))          # outside every block: counted by none
    assert (inner.processes, inner.transients, inner.other_analyses) == (2, 3, 1)
    assert (outer.processes, outer.transients, outer.other_analyses) == (3, 6, 3)
    assert sorted(outer.runs) == [("tran_loop.spice", 3), ("tran_netlist.spice", 1), ("tran_uic.spice", 2)]


def test_a_failed_process_is_counted_as_one(scratch):
    bad = scratch / "bad.spice"
    bad.write_text("* no such device\nv1 a 0 1\nxbad a 0 nokit_cell\n.tran 1n 10n\n.end\n")
    with spice.counting() as c:
        with pytest.raises(DistemError, match="nokit_cell"):
            spice.run(bad)
    assert (c.processes, c.failed, c.transients) == (1, 1, 0)


def test_a_thread_scoped_block_counts_only_its_own_thread(scratch):
    got = {}

    def step(name: str):
        (scratch / name).mkdir()
        with spice.counting(this_thread=True) as c:
            spice.run(_live_deck(scratch / name, name))
        got[name] = (c.processes, c.transients)
    with spice.counting() as every:
        threads = [threading.Thread(target=step, args=(n,)) for n in ("tran_loop", "tran_netlist")]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    assert got == {"tran_loop": (1, 3), "tran_netlist": (1, 1)}
    assert (every.processes, every.transients) == (2, 4)


# ---- the .spiceinit every run reads

def test_an_unchanged_spiceinit_is_not_rewritten_and_a_stale_one_is_replaced_whole(scratch):
    init = spice.write_spiceinit(scratch)
    assert init.read_text() == spice.spiceinit_text() and "set num_threads=1" in init.read_text()
    before = (init.stat().st_ino, init.stat().st_mtime_ns)
    spice.run(_live_deck(scratch, "op_only"))
    assert (init.stat().st_ino, init.stat().st_mtime_ns) == before    # never truncated under a running start
    init.write_text("* stale\n")
    stale_ino = init.stat().st_ino
    spice.write_spiceinit(scratch)
    assert init.read_text() == spice.spiceinit_text() and init.stat().st_ino != stale_ino   # renamed in
    assert not list(scratch.glob(".spiceinit.*.tmp"))


def test_a_run_that_did_not_read_its_spiceinit_fails():
    out, _ = recorded("op_only")
    spice.check_spiceinit_read(out, FIX / "op_only.spice")
    assert spice.COMPAT_NOTE in out
    with pytest.raises(DistemError, match=r"did not read its \.spiceinit"):
        spice.check_spiceinit_read(out.replace(spice.COMPAT_NOTE, "No compatibility mode selected!"),
                                   FIX / "op_only.spice")


def test_a_thread_scoped_block_counts_the_pool_workers_its_thread_starts(scratch):
    """A sign-off step runs beside others and spreads its own runs over a pool:
    its count holds its workers' processes and none of its neighbour's."""
    got = {}

    def step(name: str, decks: tuple[str, ...]):
        with spice.counting(this_thread=True) as c:
            with spice.pool(max_workers=2) as p:
                for f in [p.submit(spice.run, _live_deck(scratch / name / d, d))
                          for d in decks]:
                    f.result()
        got[name] = (c.processes, c.transients, c.other_analyses)
    for name, decks in (("s1", ("tran_loop", "op_only")), ("s2", ("tran_uic",))):
        for d in decks:
            (scratch / name / d).mkdir(parents=True)
    threads = [threading.Thread(target=step, args=a)
               for a in (("s1", ("tran_loop", "op_only")), ("s2", ("tran_uic",)))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert got == {"s1": (2, 3, 3), "s2": (1, 2, 1)}
    assert not spice._PARENT          # no worker left counted under a finished step
