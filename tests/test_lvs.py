"""LVS: netgen report parsing on real report snippets (tests/cases/lvs_*.rpt),
the xschem reference netlist, the ports of the extracted top cell (the cell's
GDS read back by Magic), and the real check on every registered cell, intact
and damaged (each diffusion contact removed in turn, wrong sizes)."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from distem import cells, lvs, paths, schematic, spice
from distem.artifacts import Run
from distem.errors import DistemError, ReportError

CASES = Path(__file__).parent / "cases"
REGISTRY = cells.registry()




def parse_case(name: str) -> lvs.LvsResult:
    p = CASES / name
    return lvs.parse_report(p.read_text(), p)


# ---- report parser

def test_parse_clean_match_passes():
    r = parse_case("lvs_match.rpt")
    assert r.ok and not r.property_errors
    assert r.summary == "Circuits match uniquely."


def test_parse_device_mismatch_fails():
    r = parse_case("lvs_mismatch.rpt")
    assert not r.ok
    assert r.summary == "Netlists do not match."


def test_parse_pin_mismatch_fails():
    r = parse_case("lvs_pinfail.rpt")
    assert not r.ok
    assert r.summary == "Top level cell failed pin matching."


def test_parse_property_error_fails_despite_unique_match():
    r = parse_case("lvs_property.rpt")
    assert r.summary == "Circuits match uniquely."
    assert r.property_errors and not r.ok


def test_parse_missing_summary_fails_loudly():
    with pytest.raises(ReportError, match="Final result"):
        parse_case("lvs_nosummary.rpt")


def test_parse_unknown_verdict_fails_loudly():
    text = (CASES / "lvs_match.rpt").read_text().replace("Circuits match uniquely.", "Something else.")
    with pytest.raises(ReportError, match="neither"):
        lvs.parse_report(text, Path("edited_match.rpt"))


# ---- guards

def test_compare_refuses_netlist_without_the_subckt(scratch):
    # netgen would make an empty placeholder of the missing cell and "match".
    empty = scratch / "empty.spice"
    empty.write_text("* no subcircuit here\n.end\n")
    other = scratch / "other.spice"
    other.write_text(".subckt other A Y\n.ends\n")
    for lay, sch in ((empty, other), (other, empty)):
        with pytest.raises(DistemError, match="has no '.subckt other'"):
            lvs.compare(lay, sch, "other", scratch / "r.rpt")


def test_extract_refuses_missing_gds(scratch):
    run = Run.of(REGISTRY["inv_2"], scratch)
    with pytest.raises(DistemError, match="GDS .* is missing"):
        lvs.extract(run)


# ---- the ports of the extracted top cell: exactly the cell's pins

PORTS_NETLIST = """* extracted
.subckt distem__t A Y VGND VNB
+ VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
T_PINS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")


def test_ports_exactly_the_cells_pass(scratch):
    net = scratch / "t.spice"
    net.write_text(PORTS_NETLIST)
    assert spice.subckt_pins(net.read_text(), "distem__t") == T_PINS
    lvs.require_ports(net, "distem__t", T_PINS)


@pytest.mark.parametrize("edit, words", [
    (("distem__t A Y", "distem__t Y"), "missing A"),            # a label lost on the way
    (("+ VPB VPWR", "+ VPB"), "missing VPWR"),                  # ... a supply's
    (("+ VPB VPWR", "+ VPB VPWR a_10_20#"), "not the cell's: a_10_20#"),   # an extra port
])
def test_ports_one_off_fail_loudly(scratch, edit, words):
    net = scratch / "t.spice"
    net.write_text(PORTS_NETLIST.replace(*edit))
    with pytest.raises(lvs.PortError, match=re.escape(words)):
        lvs.require_ports(net, "distem__t", T_PINS)


# Runs under $PYTHON_EXE: the GDS with every text of one string removed.
_DROP_TEXT = r'''
import json, sys
import klayout.db as db
a = json.load(open(sys.argv[1]))
ly = db.Layout()
ly.read(a["gds"])
n = 0
for li in ly.layer_indexes():
    sh = ly.cell(a["cell"]).shapes(li)
    for s in [s for s in sh.each() if s.is_text() and s.text_string == a["text"]]:
        sh.erase(s)
        n += 1
ly.write(a["out"])
json.dump({"removed": n}, open(sys.argv[2], "w"))
'''


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_gds_round_trip_keeps_every_port(key, scratch):
    """The cell's GDS, read back by Magic, extracts with every pin as a port;
    the same GDS without the first input's label is refused, naming it."""
    from distem.klayout_drc import run_klayout_python
    cell = REGISTRY[key]
    run = built(cell)
    ok = lvs.extract_gds(run.gds, cell.name, scratch / "ok" / "x.spice", cell.pins + cell.supplies)
    assert sorted(spice.subckt_pins(ok.read_text(), cell.name)) == sorted(cell.pins + cell.supplies)
    pin = cell.inputs[0]
    bad = scratch / "bad" / run.gds.name
    bad.parent.mkdir()
    res = run_klayout_python(_DROP_TEXT, {"gds": str(run.gds), "cell": cell.name, "text": pin, "out": str(bad)},
                             scratch, "drop_text")
    assert res["removed"] >= 1
    with pytest.raises(lvs.PortError, match=f"missing {pin}"):
        lvs.extract_gds(bad, cell.name, scratch / "bad" / "ext" / "x.spice", cell.pins + cell.supplies)


def test_set_defaults_names_missing_parameter():
    line = ".subckt distem__inv_2 A VGND VNB VPB VPWR Y WN=0.5 WP=1"
    assert schematic.set_defaults(line, {"WN": "0.6", "WP": "1"}, "x").endswith("WN=0.6 WP=1")
    with pytest.raises(DistemError, match="NF"):
        schematic.set_defaults(line, {"WN": "0.6", "NF": "2"}, "x")


def test_xschem_missing_symbol_is_an_error(scratch):
    folder = scratch / "cells" / "bad_1"
    folder.mkdir(parents=True)
    (folder / "distem__bad_1.sym").write_text((REGISTRY["inv_2"].symbol).read_text())
    (folder / "distem__bad_1.sch").write_text(
        "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {sky130_fd_pr/no_such_device.sym} 0 0 0 0 {name=M1}\n"
        "C {ipin.sym} -100 0 0 0 {name=p1 lab=A}\n")
    base = REGISTRY["inv_2"]
    cell = dataclasses.replace(base, key="bad_1", name="distem__bad_1", folder=folder)
    with pytest.raises(DistemError, match="xschem"):
        schematic.netlist(Run.of(cell, scratch / "run"))


# ---- schematic vs committed point

def symbol_defaults(sym: Path) -> dict[str, str]:
    m = re.search(r'template="([^"]*)"', sym.read_text())
    assert m, f"{sym} has no template"
    return dict(re.findall(r"(\w+)=(\S+)", m.group(1)))


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_symbol_defaults_equal_point(key):
    cell = REGISTRY[key]
    defaults = symbol_defaults(cell.symbol)
    for k, v in cell.point.items():
        assert float(defaults[k.upper()]) == pytest.approx(v), k


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_netlist_carries_the_run_point(key, scratch):
    cell = REGISTRY[key]
    point = {k: (v + 1 if isinstance(v, int) else round(v + 0.05, 3)) for k, v in cell.point.items()}
    out = schematic.netlist(Run.of(dataclasses.replace(cell, point=point), scratch))
    line = next(ln for ln in out.read_text().splitlines() if ln.startswith(".subckt"))
    for k, v in schematic.parameter_values(point).items():
        assert f" {k}={v}" in line, (k, line)
    text = out.read_text()
    for root in (str(paths.REPO), str(paths.pdk_root())):
        assert root not in text, f"machine path {root} leaked into the netlist"


# ---- the real check on every registered cell

def built(cell) -> Run:
    run = Run.of(cell)
    assert run.mag.is_file(), f"{run.mag} missing: run `python3 -m distem.cli layout {cell.key}` first"
    return run


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_built_cell_passes_lvs(key):
    step = lvs.check(built(REGISTRY[key]))
    assert step.step == "lvs"
    assert step.ok, f"{step.line()}: {step.detail}"
    assert step.figure == "Circuits match uniquely."


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_pex_keeps_parasitics(key):
    out = lvs.extract_pex(built(REGISTRY[key]))
    text = out.read_text()
    assert "**FLOATING" not in text
    caps = [ln for ln in text.splitlines() if ln.startswith("C")]
    assert caps, "no parasitic capacitor survived cthresh 0"


def _wrong_point(cell, key: str) -> dict:
    """The point with `key` moved one step inside its bounds."""
    lo, hi = cell.bounds[key]
    integer = isinstance(lo, int)
    step = 1 if integer else 0.05
    v = cell.point[key]
    v = v + step if v + step <= hi else v - step
    return {**cell.point, key: v if integer else round(v, 3)}


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_lvs_fails_on_sizes_other_than_drawn(key, scratch):
    cell = REGISTRY[key]
    layout = lvs.extract(built(cell))
    for pkey in cell.point:
        wrong = dataclasses.replace(cell, point=_wrong_point(cell, pkey))
        schem = schematic.netlist(Run.of(wrong, scratch / pkey))
        res = lvs.compare(layout, schem, cell.name, scratch / pkey / "lvs.rpt")
        assert not res.ok, f"{pkey}={wrong.point[pkey]} passed LVS against the layout drawn at {cell.point}"
        assert res.property_errors, res.figure


def diffusion_contacts(mag_text: str) -> list[tuple[str, str]]:
    """(contact section, rect line) of every ndiffc/pdiffc rectangle."""
    out, section = [], None
    for line in mag_text.splitlines():
        m = re.match(r"<< (\w+) >>", line)
        if m:
            section = m.group(1)
        elif section in ("ndiffc", "pdiffc") and line.startswith("rect "):
            out.append((section, line))
    return out


def without_contact(mag_text: str, section: str, rect: str) -> str:
    """The layout with one diffusion contact replaced by bare diffusion and li1.

    Edited as text so Magic cannot shrink or move the labels as an erase does:
    the only change is the missing cut between diffusion and li1.
    """
    diff = {"ndiffc": "ndiff", "pdiffc": "pdiff"}[section]
    lines = mag_text.splitlines()
    start = lines.index(f"<< {section} >>")
    at = lines.index(rect, start)
    del lines[at]
    for layer in (diff, "locali"):
        if f"<< {layer} >>" not in lines:
            raise AssertionError(f"layout has no {layer} section")
        lines.insert(lines.index(f"<< {layer} >>") + 1, rect)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("key", sorted(REGISTRY))
def test_lvs_fails_with_any_diffusion_contact_removed(key, scratch):
    cell = REGISTRY[key]
    run = built(cell)
    schem = schematic.netlist(Run.of(cell, scratch / "schem"))
    text = run.mag.read_text()
    contacts = diffusion_contacts(text)
    assert contacts, f"{run.mag} has no diffusion contacts"
    for n, (section, rect) in enumerate(contacts):
        d = scratch / f"c{n}"
        mag = d / run.mag.name
        d.mkdir()
        mag.write_text(without_contact(text, section, rect))
        layout = lvs.extract_mag(mag, d / "ext" / f"{cell.name}.spice")
        res = lvs.compare(layout, schem, cell.name, d / "lvs.rpt")
        assert not res.ok, f"LVS passed with {section} '{rect}' removed: {res.figure}"


def test_schematic_netlists_in_parallel_from_a_fresh_home(scratch, monkeypatch):
    """Two xschem runs starting together in an empty HOME (as on CI) both
    succeed: each run has a HOME of its own (xschem creates ~/.xschem)."""
    from concurrent.futures import ThreadPoolExecutor
    home = scratch / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    keys = sorted(REGISTRY) * 2
    with ThreadPoolExecutor(len(keys)) as pool:
        outs = list(pool.map(lambda ik: schematic.netlist(Run.of(REGISTRY[ik[1]], scratch / f"r{ik[0]}")),
                             enumerate(keys)))
    assert all(o.is_file() and ".subckt" in o.read_text() for o in outs)
    assert not (home / ".xschem").exists()
