"""Work done once (distem.reuse): a kept simulation result is found again by
the same deck and never by a deck that differs in corner, supply,
temperature, model section, netlist or bench; the driver's edge shapes
(distem.characterize.driver_shapes) are measured once and reused."""
from __future__ import annotations

import dataclasses
import json

import pytest

from distem import characterize as ch, cells, reuse, spice
from distem.corners import corner as get_corner
from distem.errors import DistemError
from test_models import extracted


def _deck(folder, netlist, model, temp="25.0", vdd="0.5", meas="when v(y)=0.25 fall=1"):
    return "\n".join([f"* bench", f".include {netlist}", f".include {model}", f".temp {temp}",
                      f"v1 a 0 {vdd}", f".meas tran t1 {meas}", ".end", ""])


@pytest.fixture
def files(tmp_path):
    n, m1, m2 = tmp_path / "cell.spice", tmp_path / "tt.spice", tmp_path / "ss.spice"
    n.write_text(".subckt c a y\nr1 a y 1k\n.ends\n")
    m1.write_text("* tt models\n")
    m2.write_text("* ss models\n")
    return tmp_path, n, m1, m2


def test_the_key_changes_with_each_part_of_the_deck_and_only_with_them(files):
    folder, n, tt, ss = files
    base = reuse.deck_key(_deck(folder, n, tt), folder)
    assert reuse.deck_key(_deck(folder, n, tt), folder) == base
    moved = folder / "elsewhere"
    moved.mkdir()
    (moved / "cell.spice").write_text(n.read_text())
    assert reuse.deck_key(_deck(folder, moved / "cell.spice", tt), folder) == base   # content, not path
    assert reuse.deck_key(_deck(folder, n, ss), folder) != base                   # model section
    assert reuse.deck_key(_deck(folder, n, tt, temp="-40.0"), folder) != base     # temperature
    assert reuse.deck_key(_deck(folder, n, tt, vdd="0.45"), folder) != base       # supply
    assert reuse.deck_key(_deck(folder, n, tt, meas="when v(y)=0.25 rise=1"), folder) != base  # bench
    n.write_text(n.read_text().replace("1k", "1.1k"))
    assert reuse.deck_key(_deck(folder, n, tt), folder) != base                   # netlist content


def test_a_deck_including_a_missing_file_has_no_key(files):
    folder, n, tt, _ = files
    with pytest.raises(DistemError, match="nokit_models.spice, which does not exist"):
        reuse.deck_key(_deck(folder, n, folder / "nokit_models.spice"), folder)


def test_a_kept_result_that_does_not_parse_is_an_error_naming_it(tmp_path, monkeypatch):
    monkeypatch.setattr(reuse, "root", lambda: tmp_path)
    reuse.put("shapes", "abc", {"x": 1})
    assert reuse.get("shapes", "abc") == {"x": 1}
    assert not list((tmp_path / "shapes").glob(".*.tmp"))
    (tmp_path / "shapes" / "abc.json").write_text('{"x": ')
    with pytest.raises(DistemError, match=r"abc\.json: a kept result that does not parse"):
        reuse.get("shapes", "abc")


def test_driver_shapes_are_measured_once_and_afresh_when_any_key_part_changes(tmp_path, monkeypatch):
    monkeypatch.setattr(reuse, "root", lambda: tmp_path / "cache")
    drv_cell = cells.get(ch.DRIVER)
    drv = ch.netlist(extracted(ch.DRIVER), drv_cell.name, drv_cell)
    tt = get_corner("tt_025C_0v50")
    folder = tmp_path / "run"

    def shapes(corner=tt, nl=drv):
        with spice.counting() as c:
            got = ch.driver_shapes(corner, nl, drv_cell, folder)
        return got, c.processes
    first, n = shapes()
    assert n == 1 and set(first) == {"rise", "fall"}
    again, n = shapes()
    assert n == 0 and again == first                                   # reused
    for changed in (dataclasses.replace(tt, temp=50.0),                # temperature
                    dataclasses.replace(tt, vdd=0.45),                 # supply
                    get_corner("ss_025C_0v50")):                       # model section
        got, n = shapes(changed)
        assert n >= 1 and got != first, changed     # a fresh run (a slow corner may double its window)
    text = drv.path.read_text()
    cap = next(ln for ln in text.splitlines() if ln.startswith("C"))
    edited = folder / "drv_edited.spice"
    edited.write_text(text.replace(cap, cap.rsplit(" ", 1)[0] + " 1.5f", 1))
    got, n = shapes(nl=dataclasses.replace(drv, path=edited))          # netlist
    assert n == 1 and got != first
    monkeypatch.setattr(ch, "CHAIN_CAP", 2.5e-15)                      # bench
    got, n = shapes()
    assert n == 1 and got != first
    assert len(list((tmp_path / "cache" / "shapes").glob("*.json"))) == 6
    kept = json.loads(next((tmp_path / "cache" / "shapes").glob("*.json")).read_text())
    assert {"window_ns", "shapes"} <= set(kept)


def test_a_cold_run_keeps_and_finds_nothing_outside_its_own_folder(tmp_path):
    default = reuse.root()
    with reuse.elsewhere(tmp_path / "cold"):
        assert reuse.root() == tmp_path / "cold"
        reuse.put("shapes", "k1", {"x": 1})
        assert reuse.get("shapes", "k1") == {"x": 1}
    assert reuse.root() == default
    assert (tmp_path / "cold" / "shapes" / "k1.json").is_file()
    assert not (default / "shapes" / "k1.json").exists()
