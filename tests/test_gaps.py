"""The specification as data (distem.spec) and the list of what is not met
computed from it (distem.gaps): the committed KNOWN_GAPS.md is the computed
list; each kind of entry has a case on each side of its limit; a check over
several corners or cells names the one item that fails; a malformed
specification is refused by file and key with nothing written; a release is
cut from a specification whose every entry is met and refused by one with a
single entry unmet."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from distem import cells, cli, drills, gaps, paths, release, spec
from distem.errors import DistemError

CASES = Path(__file__).parent / "cases" / "spec"
MET, UNMET = CASES / "met.toml", CASES / "unmet.toml"
REPO = paths.REPO
# What the list reads, copied into a scratch root that a test may damage.
PARTS = ("cells", "lib", "reports", "spec", "distem/corners.toml", "tests/cases/cells/report.md",
         "flow/distem_block/spec.toml", "flow/distem_block/report.md", "flow/distem_block/place_distem.tcl",
         "KNOWN_GAPS.md")


@pytest.fixture
def root(tmp_path) -> Path:
    for part in PARTS:
        src, dst = REPO / part, tmp_path / part
        dst.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if src.is_dir() else shutil.copyfile)(src, dst)
    return tmp_path


def _spec(tmp_path: Path, text: str, name: str = "library.toml") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _rows(root: Path, spec_path: Path) -> list[gaps.Row]:
    return gaps.rows(gaps.Project(root, spec.load(spec_path)))


def _met_with(tmp_path: Path, old: str, new: str) -> Path:
    text = MET.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {MET.name}"
    return _spec(tmp_path, text.replace(old, new), "edited.toml")


# ------------------------------------------------------------------ the committed list

def test_committed_list_is_the_computed_one():
    diff = gaps.check()
    assert not diff, "KNOWN_GAPS.md is not the computed list; run `distem gaps --write`:\n" + "\n".join(diff[:40])


@pytest.mark.parametrize("edit", ["drop a row", "change a figure", "add a row"])
def test_a_hand_edit_of_the_list_is_caught(root, edit):
    path = root / "KNOWN_GAPS.md"
    lines = path.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("| Area of distem__dff_1 |"))
    if edit == "drop a row":
        del lines[k]
    elif edit == "change a figure":
        lines[k] = lines[k].replace("20 sites", "18 sites")
    else:
        lines.insert(k, "| Something else | 1 | 0 | The mission |")
    path.write_text("\n".join(lines) + "\n")
    diff = gaps.check(gaps.Project(root))
    assert diff and any(ln.startswith(("-|", "+|")) for ln in diff)


def test_the_list_holds_what_is_not_built():
    """Every cell, drill, use case and figure of the specification not yet
    built has its row: the cells not registered, the drills without a cell
    or a drill, the detection-window test, the sizing loop, the adder block."""
    sp = spec.load()
    whats = [r.what for r in gaps.rows()]
    registry = cells.registry()
    for e in sp.first_cells():
        if e.data["key"] not in registry:
            assert any(w.startswith(f"Cell distem__{e.data['key']} ") for w in whats), e.data["key"]
    for e in sp.drills:
        if e.data["name"] not in drills.DRILLS or e.data["cell"] not in registry:
            assert f"Fault drill {e.data['name']} on distem__{e.data['cell']}" in whats
    for key in ("dsff_1", "tdff_1", "cnry_1"):
        assert f"Detection-window test of distem__{key}" in whats
    assert any("Pareto set" in w for w in whats)
    assert any("8-bit adder" in w for w in whats)


def test_every_registered_cell_is_in_the_specification():
    keys = {e.data["key"] for e in spec.load().first_cells()}
    assert set(cells.registry()) <= keys


def test_every_implemented_drill_of_the_specification_runs_in_ci():
    """A drill implemented (its cell registered) is run by tests/test_drills.py
    over every drill and every registered cell, which fails when it is not
    caught: such a drill is never a row and never silent."""
    import test_drills
    from conftest import CELL_KEYS
    marks = [m for m in test_drills.test_drill_is_caught.pytestmark if m.name == "parametrize"]
    assert marks and list(marks[0].args[1]) == list(drills.DRILLS)
    assert set(CELL_KEYS) == set(cells.registry())
    pj = gaps.Project()
    for e in spec.load().drills:
        if not gaps.drill_implemented(pj, e):
            assert e.data["name"] in drills.DRILLS and e.data["cell"] in CELL_KEYS


# ------------------------------------------------------------------ edges: cells

def test_met_spec_has_no_row():
    assert _rows(REPO, MET) == []


def test_a_cell_absent_from_cells_is_a_row_and_registering_it_removes_it(root):
    assert _rows(root, MET) == []
    shutil.move(root / "cells" / "inv_2", root / "inv_2.away")
    rs = _rows(root, MET)
    assert [r.what.split(" (")[0] for r in rs if r.what.startswith("Cell")] == ["Cell distem__inv_2"]
    assert rs[0].measured == "not built"
    shutil.move(root / "inv_2.away", root / "cells" / "inv_2")
    assert _rows(root, MET) == []


def test_a_failing_step_in_a_cells_report_is_a_row_naming_it(root):
    rep = root / "cells" / "inv_2" / "report.md"
    rep.write_text(rep.read_text().replace("| lvs | PASS |", "| lvs | FAIL |"))
    rs = _rows(root, MET)
    cell_rows = [r for r in rs if r.what.startswith("Cell distem__inv_2")]
    assert len(cell_rows) == 1 and cell_rows[0].measured == "sign-off steps failing: lvs"


def test_a_cell_registered_otherwise_than_specified_is_a_row(tmp_path):
    p = _met_with(tmp_path, 'kit_peer = "sky130_fd_sc_hd__inv_2"', 'kit_peer = "sky130_fd_sc_hd__inv_1"')
    rs = _rows(REPO, p)
    assert any("kit peer sky130_fd_sc_hd__inv_2, the specification says sky130_fd_sc_hd__inv_1" in r.measured
               for r in rs)


# ------------------------------------------------------------------ edges: figure targets

@pytest.mark.parametrize("limit, row", [("max = 2", True), ("max = 3", False), ("max = 4", False)])
def test_area_one_site_over_its_target_is_a_row_at_the_target_not(tmp_path, limit, row):
    p = _met_with(tmp_path, "max = 3\n", limit + "\n")
    assert any(r.what == "Area of distem__inv_2" for r in _rows(REPO, p)) is row


@pytest.mark.parametrize("limit, row", [("0.99", True), ("1.0", False), ("1.01", False)])
def test_area_against_the_kit_peer_on_each_side(tmp_path, limit, row):
    p = _met_with(tmp_path, 'max = 3\nunit = "sites"', f'max = {limit}\nunit = "x kit peer"')
    assert any(r.what == "Area of distem__inv_2" for r in _rows(REPO, p)) is row


def _tt_ratios(key: str) -> dict[str, float]:
    return gaps.gate_ratios(REPO / "cells" / key / "report.md", "tt_025C_0v50")


@pytest.mark.parametrize("measure, old", [("delay", "max = 0.10\n"), ("energy", "max = 1.10\n")])
@pytest.mark.parametrize("side, row", [(-1, True), (0, False), (1, False)])
def test_delay_and_energy_one_step_past_each_side(tmp_path, measure, old, side, row):
    """A step is 0.1 % of the figure (the report gives three digits)."""
    v = _tt_ratios("inv_2")[measure]
    p = _met_with(tmp_path, old, f"max = {v * (1 + side * 1e-3)!r}\n")
    hit = [r for r in _rows(REPO, p) if r.what.startswith(f"{measure.capitalize()} against the kit peer")]
    assert bool(hit) is row
    if row:
        assert hit[0].what.endswith("of distem__inv_2 at tt_025C_0v50")


VMIN_SPEC = '''
[[cell]]
key = "dff_1"
function = "Q = IQ"
drive = 1
kind = "flop"
clock = "CLK"
kit_peer = "sky130_fd_sc_hd__dfxtp_1"
central = false
section = "The mission, cells"

[[target]]
measure = "vmin"
cell = "dff_1"
corner = "tt_025C_0v50"
max = {tt}
unit = "V"
section = "The plain flop, against the kit"

[[target]]
measure = "vmin"
cell = "dff_1"
corner = "ss_025C_0v50"
max = {ss}
unit = "V"
section = "The plain flop, against the kit"
'''


def _vmin(key: str, corner: str) -> float:
    return gaps.flop_vmin(REPO / "cells" / key / "report.md", corner)


@pytest.mark.parametrize("step, row", [(-1, True), (0, False), (1, False)])
def test_supply_one_step_past_each_side_and_one_corner_of_two(tmp_path, step, row):
    """The lowest supply's grid is 10 mV; ss moves, tt stays met: exactly one
    row, naming ss."""
    tt, ss = _vmin("dff_1", "tt_025C_0v50"), _vmin("dff_1", "ss_025C_0v50")
    p = _spec(tmp_path, MET.read_text() + VMIN_SPEC.format(tt=tt, ss=round(ss + step * 0.01, 2)))
    rs = [r for r in _rows(REPO, p) if r.what.startswith("Lowest working supply")]
    assert [r.what for r in rs] == (["Lowest working supply of distem__dff_1 at ss_025C_0v50"] if row else [])


def test_a_min_target_is_met_at_and_above_its_limit():
    e = spec.Entry("target", 0, {"measure": "window", "min": 40, "unit": "% of period"})
    assert gaps._meets(e, 40) and gaps._meets(e, 40.1) and not gaps._meets(e, 39.9)
    e = spec.Entry("target", 0, {"measure": "area", "max": 3, "unit": "sites"})
    assert gaps._meets(e, 3) and gaps._meets(e, 2) and not gaps._meets(e, 4)


# ------------------------------------------------------------------ edges: drills

@pytest.mark.parametrize("name, cell_key, why", [
    ("spacing_cut", "inv_2", ""),
    ("no_such_drill", "inv_2", "no drill no_such_drill"),
])
def test_a_drill_not_implemented_is_a_row_one_implemented_is_not(tmp_path, name, cell_key, why):
    p = _met_with(tmp_path, 'name = "spacing_cut"', f'name = "{name}"')
    rs = [r for r in _rows(REPO, p) if r.what.startswith("Fault drill")]
    assert [r.measured for r in rs] == ([f"not built ({why})"] if why else [])


def test_a_drill_on_a_cell_not_registered_is_a_row(root):
    shutil.rmtree(root / "cells" / "inv_2")
    rs = [r for r in _rows(root, MET) if r.what.startswith("Fault drill")]
    assert [r.measured for r in rs] == ["not built (distem__inv_2 not built)"] * 2


# ------------------------------------------------------------------ edges: checks over several items

def _block_fig(root: Path, corner: str, new: str):
    rep = root / "flow" / "distem_block" / "report.md"
    lines = rep.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f"| block.sta.{corner} |"))
    lines[k] = re.sub(r" \(\+\d+ max slew[^)]*\)", new, lines[k])
    rep.write_text("\n".join(lines) + "\n")


HD_SLEW = '''
[[target]]
measure = "block_hd_slew"
max = {n}
unit = "violations"
section = "The spine, block"
'''


@pytest.mark.parametrize("limit, counts, rows", [
    (0, (0, 0, 0), []),
    (0, (1, 0, 0), ["tt_025C_0v50"]),
    (0, (0, 0, 1), ["ff_025C_0v50"]),
    (1, (1, 1, 1), []),
    (1, (1, 2, 1), ["ss_025C_0v50"]),
])
def test_block_hd_slew_one_corner_past_the_limit_is_one_row(root, tmp_path, limit, counts, rows):
    for c, n in zip(("tt_025C_0v50", "ss_025C_0v50", "ff_025C_0v50"), counts):
        _block_fig(root, c, f" (+{n} max slew at hd pins against hd's 1.8 V limits, known gap)" if n else "")
    p = _spec(tmp_path, MET.read_text() + HD_SLEW.format(n=limit))
    rs = [r for r in _rows(root, p) if r.what.startswith("Max-slew")]
    assert [r.what.rsplit(" at ", 1)[1] for r in rs] == rows


def test_a_cell_without_steps_at_one_corner_is_one_row_naming_it(root, tmp_path):
    p = _spec(tmp_path, MET.read_text().replace(
        'cells = "central"\ncorners = ["tt_025C_0v50", "ss_025C_0v50"]',
        'cells = ["inv_2", "error4_1"]\ncorners = ["tt_025C_0v50", "ss_025C_0v50"]') + '''
[[cell]]
key = "error4_1"
function = "X = A|B|C|D"
drive = 1
kind = "combinational"
kit_peer = "sky130_fd_sc_hd__or4_1"
central = true
section = "The mission, cells"
''')
    assert _rows(root, p) == []
    rep = root / "cells" / "error4_1" / "report.md"
    rep.write_text("\n".join(ln for ln in rep.read_text().splitlines() if ".ss_025C_0v50 |" not in ln) + "\n")
    rs = _rows(root, p)
    assert [(r.what, r.measured) for r in rs] == [
        ("Each central cell checked end to end at tt and ss: distem__error4_1", "no sign-off step at ss_025C_0v50")]


# ------------------------------------------------------------------ a malformed specification

MALFORMED = [
    ("an unknown key", 'central = true\nsection = "The mission, cells"',
     'central = true\ncolour = "red"\nsection = "The mission, cells"', r"\[\[cell\]\] 1 \(inv_2\): unknown key 'colour'"),
    ("a target with no unit", 'max = 3\nunit = "sites"\n', "max = 3\n",
     r"\[\[target\]\] 1 \(area inv_2\): 'unit' is missing"),
    ("a cell with no section", 'central = true\nsection = "The mission, cells"', "central = true",
     r"\[\[cell\]\] 1 \(inv_2\): 'section' is missing"),
    ("a section given as a number", 'section = "Use cases, fault drills"', 'section = "#4"',
     r"\[\[drill\]\] 1 \(spacing_cut inv_2\): section '#4' must be the specification's words"),
    ("a unit the measure is not given in", 'max = 3\nunit = "sites"', 'max = 3\nunit = "um"',
     r"\[\[target\]\] 1 \(area inv_2\): unit 'um' is not one area is given in"),
    ("an unknown measure", 'measure = "area"', 'measure = "beauty"', r"unknown measure 'beauty'"),
    ("a limit that is not a number", "max = 3\n", 'max = "3"\n', r"'max' must be a number"),
    ("a target with no limit", 'max = 3\nunit = "sites"', 'unit = "sites"', r"area is limited by max, not nothing"),
    ("an unknown table", "[library]", "[libary]", r"unknown table 'libary'"),
    ("a drill on a cell not specified", 'cell = "inv_2"\nwhat = "a flat', 'cell = "inv_9"\nwhat = "a flat',
     r"\[\[drill\]\] 1 \(spacing_cut inv_9\): cell 'inv_9' is not a \[\[cell\]\]"),
    ("a corner not named like the kit's", 'name = "ff_025C_0v50"', 'name = "fast"', r"not named like the kit's"),
    ("not TOML", "[library]", "[library", r"not TOML"),
]


@pytest.mark.parametrize("what, old, new, words", MALFORMED, ids=[m[0] for m in MALFORMED])
def test_a_malformed_specification_names_file_and_key(tmp_path, what, old, new, words):
    p = _met_with(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=re.escape(str(p)) + ".*" + words):
        spec.load(p)


def test_a_malformed_specification_writes_nothing(tmp_path, capsys):
    bad = _met_with(tmp_path, 'max = 3\nunit = "sites"\n', "max = 3\n")
    before = (REPO / "KNOWN_GAPS.md").read_bytes()
    assert cli.main(["gaps", "--write", "--spec", str(bad)]) != 0
    assert "'unit' is missing" in capsys.readouterr().err
    assert (REPO / "KNOWN_GAPS.md").read_bytes() == before


def test_a_report_the_list_cannot_read_leaves_the_list_as_it_was(root):
    before = (root / "KNOWN_GAPS.md").read_bytes()
    rep = root / "cells" / "dff_1" / "report.md"
    rep.write_text(rep.read_text().replace("| lowest working supply V |", "| lowest supply |"))
    with pytest.raises(DistemError, match="no 'lowest working supply V' row"):
        gaps.write(gaps.Project(root))
    assert (root / "KNOWN_GAPS.md").read_bytes() == before


def test_the_real_specification_loads_and_cites_every_entry():
    sp = spec.load()
    for kind in (sp.cells, sp.corners, sp.targets, sp.acceptances, sp.drills):
        for e in kind:
            assert e.section and not re.search(r"#\d", e.section)
    assert len(sp.first_cells()) == 14
    assert sp.first_corners() == ["tt_025C_0v50", "ss_025C_0v50", "ff_025C_0v50"]


# ------------------------------------------------------------------ the release

def test_a_release_is_cut_from_a_specification_whose_every_entry_is_met(tmp_path):
    from distem import liberty
    dest = release.make(MET, dest=tmp_path / "distem-0.0.1-test")
    assert sorted(p.name for p in dest.iterdir()) == ["MANIFEST.md", "distem.mk", "gds", "lef", "lib", "spice",
                                                      "verilog"]
    assert (dest / "lef" / "distem__inv_2.lef").read_text() == (REPO / "lib" / "distem__inv_2.lef").read_text()
    assert (dest / "gds" / "distem__inv_2.gds").stat().st_size > 1000
    assert re.search(r"^\.subckt distem__inv_2 ", (dest / "spice" / "distem__inv_2.spice").read_text(), re.M | re.I)
    for c in ("tt_025C_0v50", "ss_025C_0v50", "ff_025C_0v50"):
        lib = liberty.parse_file(dest / "lib" / f"distem__{c}.lib")
        assert [g.args for g in lib.groups if g.kind == "cell"] == [("distem__inv_2",)]
    v = (dest / "verilog" / "distem.v").read_text()
    assert "module distem__inv_2" in v and "module distem__dff_1" not in v
    assert "ADDITIONAL_LEFS += $(DISTEM_RELEASE)/lef/distem__inv_2.lef" in (dest / "distem.mk").read_text()
    man = (dest / "MANIFEST.md").read_text()
    assert all(f"| {p.relative_to(dest)} |" in man for p in dest.rglob("*") if p.is_file() and p.name != "MANIFEST.md")


def test_a_release_is_refused_by_one_unmet_entry_and_the_last_one_stays(tmp_path):
    dest = tmp_path / "distem-0.0.1-test"
    dest.mkdir()
    (dest / "kept").write_text("the last release\n")
    with pytest.raises(release.ReleaseRefused, match=r"holds 1 row \(first: Area of distem__inv_2"):
        release.make(UNMET, dest=dest)
    assert sorted(p.name for p in dest.iterdir()) == ["kept"]
    assert not any(p.name.endswith(".partial") for p in tmp_path.iterdir())


def test_the_real_release_is_refused_while_the_list_holds_rows(tmp_path):
    n = len(gaps.rows())
    with pytest.raises(release.ReleaseRefused, match=rf"holds {n} rows"):
        release.make(dest=tmp_path / "distem")
    assert not (tmp_path / "distem").exists()


REACH = '''
[[target]]
measure = "slew_reach"
cell = "inv_2"
corner = "{corner}"
min = 50
unit = "%"
section = "Guards that cannot weaken unseen"
'''


def _set_reach(root: Path, key: str, corner: str, pct: int):
    rep = root / "cells" / key / "report.md"
    lines = rep.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f"| liberty.verify.{corner} |"))
    words = f"slew rows read with at least {pct} % of the interpolation weight (A->Y cell_rise row 0)"
    new, n = re.subn(r"slew rows read with at least \d+ % of the interpolation weight \([^)]*\)", words, lines[k])
    lines[k] = new if n else lines[k][:-2] + "; " + words + " |"
    rep.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("pcts, rows", [
    ((50, 100, 100), []),
    ((49, 100, 100), ["tt_025C_0v50"]),
    ((100, 100, 49), ["ff_025C_0v50"]),
    ((51, 50, 100), []),
])
def test_slew_reach_one_corner_past_the_limit_is_one_row(root, tmp_path, pcts, rows):
    corners = ("tt_025C_0v50", "ss_025C_0v50", "ff_025C_0v50")
    for c, pct in zip(corners, pcts):
        _set_reach(root, "inv_2", c, pct)
    p = _spec(tmp_path, MET.read_text() + "".join(REACH.format(corner=c) for c in corners))
    rs = [r for r in _rows(root, p) if r.what.startswith("Least weight of a slew row")]
    assert [r.what.rsplit(" at ", 1)[1] for r in rs] == rows


# ------------------------------------------------------------------ benchmark figures

CI_TARGET = '''
[[target]]
measure = "ci_minutes"
max = 30
unit = "min"
section = "Sign-off at library scale, targets"
'''


@pytest.mark.parametrize("walls, row", [((29.0, 30.0, 31.0), False), ((30.1, 30.2, 29.0), True),
                                        ((40.0, 40.0, 10.0), True)])
def test_ci_minutes_read_from_the_benchmark_report_on_each_side(root, tmp_path, walls, row):
    """reports/ci.md as distem.cibench writes it; the median of the passing runs
    is judged (30.0 at a 30 min target is met, 30.1 is not)."""
    from distem import cibench
    res = [{"cores": f"{2 * i},{2 * i + 1}", "ok": True, "wall_min": w, "passed": 1400} for i, w in enumerate(walls)]
    (root / "reports" / "ci.md").write_text(cibench.report_text(res))
    p = _spec(tmp_path, MET.read_text() + CI_TARGET)
    rs = [r for r in _rows(root, p) if r.what == "Wall time of .ci/run on 2 cores"]
    assert bool(rs) is row
    if row:
        assert rs[0].measured.startswith(f"{sorted(walls)[1]:g} min, median")


def test_ci_minutes_not_measured_is_a_row(root, tmp_path):
    (root / "reports" / "ci.md").unlink(missing_ok=True)
    p = _spec(tmp_path, MET.read_text() + CI_TARGET)
    assert [r.measured for r in _rows(root, p)] == ["not measured (reports/ci.md)"]


GEN_TARGET = '''
[[target]]
measure = "generator_s"
cell = "error4_1"
max = {s}
unit = "s"
section = "Row generator, second form, speed"
'''


@pytest.mark.parametrize("limit, row", [(0.99, True), (1.0, False)])
def test_generator_time_read_from_the_benchmark_report_on_each_side(root, tmp_path, limit, row):
    from distem import genbench
    res = {"error4_1": [{"seconds": s, "sites": 6} for s in (0.9, 1.0, 1.2)]}
    (root / "reports" / "generator.md").write_text(genbench.report_text(res, 3))
    p = _spec(tmp_path, MET.read_text() + GEN_TARGET.format(s=limit))
    assert any(r.what == "Python time of the row generator on error4_1" for r in _rows(root, p)) is row
