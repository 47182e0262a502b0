"""The one list of what is not met (KNOWN_GAPS.md), computed from the
specification (distem.spec) and what exists and was measured.

Every state is read from committed files, so the list is the same on every
machine: the cell registry (cells/), the views (lib/), each cell's report
(cells/<cell>/report.md, whose sign-off table and figures a fresh sign-off
reproduces in CI), the row generator's proofs (tests/cases/cells/report.md),
the block's spec and report (flow/distem_block/), the benchmark reports
(reports/: times vary from run to run, so they come from there) and the
drills implemented (distem.drills.DRILLS). A row leaves only when what it
reads meets its entry.

`rows` gives a row per entry (or per failing item of an entry over several
cells or corners) not met; `text` renders the list; `write` replaces
KNOWN_GAPS.md only after the whole list is computed; `check` compares the
committed file with the computed one.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kitcells, paths, spec as S
from . import tech as T
from .errors import DistemError, ReportError

GAPS = "KNOWN_GAPS.md"


class GapsError(DistemError):
    """A committed file the list reads lacks what it must hold."""


@dataclass(frozen=True)
class Row:
    what: str
    measured: str
    target: str
    section: str

    def line(self) -> str:
        return f"| {self.what} | {self.measured} | {self.target} | {self.section} |"


# ------------------------------------------------------------------ readers

def _read(path: Path, what: str) -> str:
    if not path.is_file():
        raise GapsError(f"{path} is missing ({what})")
    return path.read_text()


def signoff_table(path: Path) -> dict[str, tuple[bool, str]]:
    """step -> (passed, figure) of a report's "## Sign-off" table."""
    text = _read(path, "a cell's report")
    m = re.search(r"^## Sign-off\n\n\| step \| result \| figure \|\n\|---\|---\|---\|\n((?:\|.*\n?)+)", text, re.M)
    if not m:
        raise ReportError(f"{path}: no '## Sign-off' table (| step | result | figure |)")
    out = {}
    for line in m.group(1).splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) < 3 or cols[1] not in ("PASS", "FAIL"):
            raise ReportError(f"{path}: sign-off row cannot be read: {line}")
        out[cols[0]] = (cols[1] == "PASS", "|".join(cols[2:]).strip())
    return out


_NUM = r"([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"


def gate_ratios(path: Path, corner: str) -> dict[str, float]:
    """delay and energy of a combinational cell against its kit peer at
    `corner`, from its report's "Against <peer>:" line: delay = the larger
    of rise and fall (ours / the peer's worst tpd), energy = ours / peer's."""
    text = _read(path, "a cell's report")
    line = re.search(r"^Against (\S+): .*$", text, re.M)
    if not line:
        raise ReportError(f"{path}: no 'Against <kit peer>:' line")
    m = re.search(rf"{re.escape(corner)} worst tpd {_NUM}x / {_NUM}x faster \(rise / fall\), energy {_NUM}x",
                  line.group(0))
    if not m:
        raise ReportError(f"{path}: the 'Against' line gives no figures at {corner}")
    rise, fall, energy = (float(x) for x in m.groups())
    return {"delay": max(1 / rise, 1 / fall), "energy": energy}


def _flop_section(path: Path, corner: str) -> str:
    text = _read(path, "a flop's report")
    m = re.search(rf"^### {re.escape(corner)}\n(.*?)(?=^### |\Z)", text, re.M | re.S)
    if not m:
        raise ReportError(f"{path}: no '### {corner}' section")
    return m.group(1)


def _flop_row(path: Path, corner: str, name: str) -> list[str]:
    sec = _flop_section(path, corner)
    m = re.search(rf"^\| {re.escape(name)} \|(.*)\|\s*$", sec, re.M)
    if not m:
        raise ReportError(f"{path}: no '{name}' row at {corner}")
    return [c.strip() for c in m.group(1).split("|")]


def flop_ratios(path: Path, corner: str) -> dict[str, float]:
    """clk-to-Q (the larger of rise and fall) and energy per cycle at activity
    1 against the kit peer at `corner`, from a flop's report table."""
    def ratio(name):
        ours, kit = (float(x) for x in _flop_row(path, corner, name)[:2])
        return ours / kit
    return {"delay": max(ratio("clk-to-Q rise ns"), ratio("clk-to-Q fall ns")),
            "energy": ratio("energy per cycle, activity 1, fJ")}


def flop_vmin(path: Path, corner: str) -> float:
    cell = _flop_row(path, corner, "lowest working supply V")[0]
    m = re.match(rf"{_NUM} V?", cell)
    if not m:
        raise ReportError(f"{path}: lowest working supply at {corner} cannot be read: {cell}")
    return float(m.group(1))


def bench_table(path: Path, title: str) -> dict[str, list[str]]:
    """first column -> the other columns of the table under `## <title>` of a
    benchmark report."""
    text = _read(path, "a benchmark report")
    m = re.search(rf"^## {re.escape(title)}[^\n]*\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise ReportError(f"{path}: no '## {title}' section")
    rows = [ln for ln in m.group(1).splitlines() if ln.startswith("|")]
    if len(rows) < 3:
        raise ReportError(f"{path}: the '{title}' section has no table rows")
    return {c[0]: c[1:] for c in ([x.strip() for x in r.strip().strip("|").split("|")] for r in rows[2:])}


def lef_width(path: Path) -> float:
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", _read(path, "a cell's LEF"), re.M)
    if not m:
        raise ReportError(f"{path}: no SIZE line")
    return float(m.group(1))


def sites(width_um: float) -> int:
    n = width_um / T.SITE_WIDTH
    if abs(n - round(n)) > 1e-6:
        raise GapsError(f"width {width_um} um is not a whole number of {T.SITE_WIDTH} um sites")
    return round(n)


# ------------------------------------------------------------------ context

class Project:
    """What the list reads, under one root (the repository, or a copy a test
    damages)."""

    def __init__(self, root: Path | None = None, spec: S.Spec | None = None):
        self.root = Path(root) if root is not None else paths.REPO
        self.spec = spec if spec is not None else S.load()
        self._cells: dict[str, object] = {}
        self._libs: dict[str, object] = {}
        self._problems: dict[str, list[str]] = {}

    def p(self, *parts: str) -> Path:
        return self.root.joinpath(*parts)

    def cell(self, key: str):
        """The registered cell, or None when cells/<key>/ holds no cell.toml."""
        if key not in self._cells:
            from .cells import load_cell
            folder = self.p("cells", key)
            self._cells[key] = load_cell(folder) if (folder / "cell.toml").is_file() else None
        return self._cells[key]

    def lib(self, corner: str):
        if corner not in self._libs:
            from . import liberty
            path = self.p("lib", f"distem__{corner}.lib")
            self._libs[corner] = liberty.parse_file(path) if path.is_file() else None
        return self._libs[corner]

    def report(self, key: str) -> Path:
        return self.p("cells", key, "report.md")

    def built(self, key: str) -> bool:
        return not self.cell_problems(key)

    def cell_problems(self, key: str) -> list[str]:
        """Why cell `key` is not a built cell of the library, or [] (read once)."""
        if key not in self._problems:
            self._problems[key] = self._cell_problems(key)
        return self._problems[key]

    def _cell_problems(self, key: str) -> list[str]:
        c = self.cell(key)
        if c is None:
            return ["not built"]
        e = self.spec.cell(key).data
        out = []
        for what, want, have in (("kind", e["kind"], c.kind), ("clock", e.get("clock"), c.clock),
                                 ("kit peer", e["kit_peer"], c.kit_peer)):
            if want != have:
                out.append(f"registered with {what} {have}, the specification says {want}")
        if not self.report(key).is_file():
            out.append("no committed report (cells/" + key + "/report.md)")
        else:
            failing = [s for s, (ok, _) in signoff_table(self.report(key)).items() if not ok]
            if failing:
                out.append("sign-off steps failing: " + ", ".join(failing))
        if not self.p("lib", f"distem__{key}.lef").is_file():
            out.append(f"no LEF lib/distem__{key}.lef")
        for corner in self.spec.first_corners():
            lib = self.lib(corner)
            if lib is None or not any(g.kind == "cell" and g.args == (c.name,) for g in lib.groups):
                out.append(f"not in lib/distem__{corner}.lib")
        return out


# ------------------------------------------------------------------ measures

def _limit_text(t: S.Entry) -> str:
    d = t.data
    if "max" in d:
        return f"at most {d['max']:g} {d['unit']}"
    if "min" in d:
        return f"at least {d['min']:g} {d['unit']}"
    return ""


def _meets(t: S.Entry, value: float) -> bool:
    if "max" in t.data:
        return value <= t.data["max"] + 1e-12
    return value >= t.data["min"] - 1e-12


def _target_what(t: S.Entry, key: str | None) -> str:
    names = {"area": "Area", "delay_ratio": "Delay against the kit peer", "energy_ratio": "Energy against the kit peer",
             "vmin": "Lowest working supply", "window": "Detection window", "signoff_s": "Whole sign-off time on 2 cores",
             "char_s": "Characterisation time, three corners on 2 cores", "bounds": "Width bounds",
             "slew_reach": "Least weight of a slew row read by the Liberty bench"}
    corner = f" at {t.get('corner')}" if t.get("corner") else ""
    return f"{names.get(t.data['measure'], t.data['measure'])} of distem__{key}{corner}"


def _cell_figure(pj: Project, t: S.Entry, key: str) -> tuple[str, bool]:
    """(measured text, met) of a per-cell target on a built cell."""
    m, c = t.data["measure"], pj.cell(key)
    corner = t.get("corner")
    if m == "area":
        n = sites(lef_width(pj.p("lib", f"distem__{key}.lef")))
        peer_n = sites(kitcells.size(c.kit_peer)[0])
        ratio = n / peer_n
        text = f"{n} sites ({n * T.SITE_WIDTH:.2f} um), {ratio:.2f} x {c.kit_peer} ({peer_n} sites)"
        return text, _meets(t, n if t.data["unit"] == "sites" else ratio)
    if m in ("delay_ratio", "energy_ratio"):
        r = (flop_ratios if c.kind != "combinational" else gate_ratios)(pj.report(key), corner)
        v = r["delay" if m == "delay_ratio" else "energy"]
        what = ("worst clk-to-Q" if c.kind != "combinational" else "worst tpd") if m == "delay_ratio" \
            else ("energy per cycle at activity 1" if c.kind != "combinational" else "energy per transition")
        return f"{v:.3g} x {c.kit_peer} ({what}, cells/{key}/report.md)", _meets(t, v)
    if m == "vmin":
        if c.kind != "flop":
            return "not measured (no lowest-supply search for this kind of cell)", False
        v = flop_vmin(pj.report(key), corner)
        return f"{v:.2f} V (cells/{key}/report.md)", _meets(t, v)
    if m == "window":
        table = signoff_table(pj.report(key))
        step = f"window.{corner}"
        if step not in table:
            return "not measured (no detection-window bench)", False
        mm = re.search(rf"window {_NUM} % of the period", table[step][1])
        if not mm:
            raise ReportError(f"{pj.report(key)}: step {step} gives no 'window N % of the period'")
        return f"{float(mm.group(1)):g} % of the period", _meets(t, float(mm.group(1)))
    if m == "slew_reach":
        step = f"liberty.verify.{corner}"
        table = signoff_table(pj.report(key))
        if step not in table:
            raise ReportError(f"{pj.report(key)}: no step {step}")
        mm = re.search(r"slew rows read with at least (\d+) % of the interpolation weight \(([^)]*)\)", table[step][1])
        if not mm:
            raise ReportError(f"{pj.report(key)}: step {step} gives no 'slew rows read with at least N %'")
        return (f"{mm.group(1)} % ({mm.group(2)}: the fastest edge of the bench's driver chain lies above it)",
                _meets(t, float(mm.group(1))))
    if m in ("signoff_s", "char_s"):
        title = ("Whole sign-off, 3 corners a cell" if m == "signoff_s" else "Characterisation alone, 3 corners a cell")
        rows = bench_table(pj.p("reports", "throughput.md"), title)
        if key not in rows:
            return f"not measured (reports/throughput.md has no {key})", False
        v = float(rows[key][0])
        return f"{v:g} s, median (reports/throughput.md)", _meets(t, v)
    if m == "bounds":
        bounds = c.bounds
        short = []
        for k, (lo, hi) in t.data["span"].items():
            have = bounds.get(k)
            if have is None or have[0] > lo + 1e-9 or have[1] < hi - 1e-9:
                short.append(k)
        have_text = ", ".join(f"{k} {lo:g}-{hi:g}" for k, (lo, hi) in sorted(bounds.items()))
        return f"{have_text} (cells/{key}/point.toml)" + (f"; short: {', '.join(short)}" if short else ""), not short
    raise GapsError(f"no reader for measure {m}")


def _target_phrase(t: S.Entry) -> str:
    """A cell's target in a few words: "area at most 18 sites"."""
    what = _target_what(t, "x").split(" of ")[0].lower()
    corner = f" at {t.get('corner')}" if t.get("corner") else ""
    limit = _span_text(t) if t.data["measure"] == "bounds" else _limit_text(t)
    return f"{what}{corner} {limit}"


def _span_text(t: S.Entry) -> str:
    return "bounds spanning " + ", ".join(f"{k} {lo:g}-{hi:g}" for k, (lo, hi) in t.data["span"].items()) + " um"


def cell_rows(pj: Project) -> list[Row]:
    out = []
    for e in pj.spec.first_cells():
        key = e.data["key"]
        probs = pj.cell_problems(key)
        targets = pj.spec.cell_targets(key)
        if probs:
            tt = "; ".join(_target_phrase(t) for t in targets if t.data["measure"] != "block_clk_slew")
            out.append(Row(f"Cell distem__{key} ({e.data['kind']}, {e.data['function']}; beside {e.data['kit_peer']})",
                           "; ".join(probs),
                           "registered, every sign-off step passing at every corner, in lib/"
                           + (f"; then {tt}" if tt else ""),
                           e.section))
            continue
        for t in targets:
            if t.data["measure"] == "block_clk_slew":
                out += block_rows(pj, t)
                continue
            fig = _cell_figure(pj, t, key)
            text, ok = fig
            if not ok:
                tgt = _span_text(t) if t.data["measure"] == "bounds" else _limit_text(t)
                if t.data["measure"] in ("delay_ratio", "energy_ratio"):
                    tgt = f"{tgt} ({pj.cell(key).kit_peer})"
                out.append(Row(_target_what(t, key), text, tgt, t.section))
    return out


def corner_rows(pj: Project) -> list[Row]:
    out = []
    known = tomllib.loads(_read(pj.p("distem", "corners.toml"), "the corners"))
    for e in pj.spec.corners:
        if e.release != "first":
            continue
        name = e.data["name"]
        missing = []
        if name not in known:
            missing.append("not in distem/corners.toml")
        if not pj.p("lib", f"distem__{name}.lib").is_file():
            missing.append(f"no lib/distem__{name}.lib")
        if missing:
            out.append(Row(f"Corner {name}", "; ".join(missing), "characterised, its Liberty in lib/", e.section))
    return out


def _proof_sites(pj: Project) -> dict[str, int]:
    text = _read(pj.p("tests", "cases", "cells", "report.md"), "the row generator's proofs")
    out = {}
    for m in re.finditer(r"^\| distem__(\w+) \| \d+ \| \d+ \| (\d+) \| [\d.]+ \|", text, re.M):
        out[m.group(1)] = int(m.group(2))
    if not out:
        raise ReportError(f"{pj.p('tests', 'cases', 'cells', 'report.md')}: no proof rows (| case | devices | ...)")
    return out


def library_rows(pj: Project) -> list[Row]:
    """Targets that are not a cell's: the generator, CI, the block, the views."""
    out = []
    for t in pj.spec.targets:
        if t.release != "first" or t.data["measure"] in S.PER_CELL:
            continue
        m = t.data["measure"]
        if m == "proof_sites":
            name = t.data["proof"]
            have = _proof_sites(pj)
            if name not in have:
                out.append(Row(f"Row generator proof {name}", "not built", _limit_text(t), t.section))
            elif not _meets(t, have[name]):
                out.append(Row(f"Width of the row generator proof {name}", f"{have[name]} sites "
                               "(tests/cases/cells/report.md)", _limit_text(t), t.section))
        elif m == "generator_s":
            name = t.get("proof") or t.get("cell")
            path = pj.p("reports", "generator.md")
            rows = bench_table(path, "Python time of one point") if path.is_file() else {}
            if name not in rows:
                out.append(Row(f"Python time of the row generator on {name}", "not measured (reports/generator.md)",
                               _limit_text(t), t.section))
            elif not _meets(t, float(rows[name][0])):
                out.append(Row(f"Python time of the row generator on {name}",
                               f"{float(rows[name][0]):g} s, median (reports/generator.md)", _limit_text(t), t.section))
        elif m == "ci_minutes":
            path = pj.p("reports", "ci.md")
            rows = bench_table(path, "Wall time of .ci/run") if path.is_file() else {}
            if "median" not in rows:
                out.append(Row("Wall time of .ci/run on 2 cores", "not measured (reports/ci.md)",
                               _limit_text(t), t.section))
            elif not _meets(t, float(rows["median"][0])):
                out.append(Row("Wall time of .ci/run on 2 cores",
                               f"{float(rows['median'][0]):g} min, median (reports/ci.md)", _limit_text(t), t.section))
        elif m == "lef_contacts":
            bare = [p.name for p in sorted(pj.p("lib").glob("distem__*.lef"))
                    if not re.search(r"^\s*LAYER mcon\s*;", p.read_text(), re.M)]
            if bare:
                out.append(Row("Contacts in the committed LEFs", f"no mcon in {', '.join(bare)} (the block adds "
                               "each cell's mcons as obstructions to its own copies)",
                               "every lib/ LEF with the contacts the block needs", t.section))
        else:
            out += block_rows(pj, t)
    return out


# ------------------------------------------------------------------ the block

def _block_spec(pj: Project) -> dict:
    return tomllib.loads(_read(pj.p("flow", "distem_block", "spec.toml"), "the block's spec"))


def block_report(pj: Project) -> dict[str, tuple[bool, str]]:
    return signoff_table(pj.p("flow", "distem_block", "report.md"))


def block_rows(pj: Project, t: S.Entry) -> list[Row]:
    m = t.data["measure"]
    bs = _block_spec(pj)
    corners = [c for c in pj.spec.first_corners()]
    out = []
    if m == "block_hd_corner":
        for c in corners:
            hd = bs["corners"][c]["hd_liberty"]
            if hd != f"sky130_fd_sc_hd__{c}.lib":
                out.append(Row(f"Timing corner of the block's hd cells at {c}",
                               f"{hd} (flow/distem_block/spec.toml; the kit has none below 1.28 V)",
                               f"hd cells characterised at {c}, beside distem's", t.section))
    elif m == "block_rc_corners":
        for c, want in t.data["want"].items():
            rc = bs["corners"][c]["rc"]
            bound = bs["rc"][rc].get("bound")
            if bound != want:
                out.append(Row(f"Parasitic RC corner of the block at {c}",
                               f"RC corner {rc} ({bs['rc'][rc]['rules']}), "
                               + ("shared by every Liberty corner" if len({bs['corners'][x]['rc'] for x in corners}) == 1
                                  else f"bound {bound}"),
                               f"a {'worst' if want == 'max' else 'best'}-case ({want}) RC corner", t.section))
    elif m == "block_derate":
        d = bs["derate"]
        if d.get("source") != t.data["want"]:
            out.append(Row("On-chip-variation derate of the block",
                           f"early {d['early']:.2f}, late {d['late']:.2f}: "
                           + (f"from {d['source']}" if d.get("source") else "a judgement, no measured source"),
                           "a derate computed from Monte-Carlo (mismatch) delay figures of the cells at 0.5 V",
                           t.section))
    elif m == "block_hd_slew":
        rep = block_report(pj)
        for c in corners:
            n = hd_slew_count(_block_step(pj, rep, f"block.sta.{c}"))
            if not _meets(t, n):
                out.append(Row(f"Max-slew violations at hd pins in the block at {c}",
                               f"{n}, against the 1.5 ns limit of hd's 1.8 V Liberty (flow/distem_block/report.md)",
                               f"{_limit_text(t)}, judged against hd Liberty at 0.5 V", t.section))
    elif m == "block_clk_slew":
        key = t.data["cell"]
        if not pj.built(key):
            return []
        rep = block_report(pj)
        c_name = pj.cell(key).name
        for c in corners:
            slew = clk_slew(_block_step(pj, rep, f"block.sta.{c}"), key, f"block.sta.{c}")
            lo = _slew_index_min(pj, c, c_name, pj.cell(key).clock)
            if slew < lo:
                out.append(Row(f"CLK slew at the block's distem__{key} at {c}",
                               f"{slew:g} ns from the hd clock tree (timed with hd's 1.8 V Liberty), below "
                               f"distem__{key}'s smallest CLK slew index {lo:g} ns: OpenSTA extrapolates",
                               "clock cells timed at 0.5 V, CLK slews inside the tables", t.section))
    elif m == "block_free_placement":
        fixed = pj.p("flow", "distem_block", "place_distem.tcl")
        if fixed.is_file():
            out.append(Row("Placement of the Distem cells in the block",
                           "fixed columns (flow/distem_block/place_distem.tcl): placed freely, a Distem cell "
                           "overlapping one in the next row by a site breaks hvtp.1 and hvtp.2",
                           "a row convention clean in any placement, the cells placed by OpenROAD", t.section))
    else:
        raise GapsError(f"no reader for measure {m}")
    return out


def hd_slew_count(fig: str) -> int:
    """The max-slew violations at hd pins a block.sta figure reports (0 when
    it names none)."""
    mm = re.search(r"\(\+(\d+) max slew[^)]* at hd pins", fig)
    return int(mm.group(1)) if mm else 0


def clk_slew(fig: str, key: str, step: str) -> float:
    """The CLK slew at flop `key` a block.sta figure reports, ns."""
    mm = re.search(rf"at {re.escape(key)}: .*?\(CLK slew {_NUM} ns", fig)
    if not mm:
        raise ReportError(f"flow/distem_block/report.md: {step} gives no CLK slew at {key}")
    return float(mm.group(1))


def _block_step(pj: Project, rep: dict, step: str) -> str:
    if step not in rep:
        raise ReportError(f"flow/distem_block/report.md: no step {step}")
    return rep[step][1]


def _slew_index_min(pj: Project, corner: str, cell: str, pin: str) -> float:
    from . import liberty
    lib = pj.lib(corner)
    if lib is None:
        raise GapsError(f"lib/distem__{corner}.lib is missing")
    g = lib.find("cell", cell)
    lows = []
    for p in g.groups:
        if p.kind != "pin":
            continue
        for tg in p.groups:
            if tg.kind == "timing" and tg.attr("related_pin") == (pin,):
                for tab in tg.groups:
                    if tab.kind in ("cell_rise", "cell_fall"):
                        lows.append(liberty.table_of(tab, f"{cell}/{p.args[0]}").index_1[0])
    if not lows:
        raise GapsError(f"{cell} has no delay table related to {pin} at {corner}")
    return min(lows)


# ------------------------------------------------------------------ use cases and drills

def _cells_of(pj: Project, e: S.Entry) -> list[str]:
    cs = e.data["cells"]
    return pj.spec.central() if cs == "central" else list(cs)


def acceptance_rows(pj: Project) -> list[Row]:
    out = []
    for e in pj.spec.acceptances:
        if e.release != "first":
            continue
        m = e.data["measure"]
        if m == "signed_off":
            for key in _cells_of(pj, e):
                if not pj.built(key):
                    out.append(Row(f"{e.data['what'].capitalize()}: distem__{key}", "not built",
                                   "every sign-off step passing at " + ", ".join(e.data["corners"]), e.section))
                    continue
                table = signoff_table(pj.report(key))
                missing = [c for c in e.data["corners"] if not any(s.endswith("." + c) for s in table)]
                if missing:
                    out.append(Row(f"{e.data['what'].capitalize()}: distem__{key}",
                                   "no sign-off step at " + ", ".join(missing),
                                   "every sign-off step passing at " + ", ".join(e.data["corners"]), e.section))
        elif m == "window_test":
            for key in _cells_of(pj, e):
                corners = pj.spec.first_corners()
                if not pj.built(key):
                    measured = "not built"
                else:
                    table = signoff_table(pj.report(key))
                    lack = [c for c in corners if not table.get(f"window.{c}", (False,))[0]]
                    measured = "no passing window step at " + ", ".join(lack) if lack else ""
                if measured:
                    out.append(Row(f"Detection-window test of distem__{key}", measured,
                                   e.data["what"] + ", at " + ", ".join(corners), e.section))
        elif m == "report":
            if not pj.p(e.data["path"]).is_file():
                out.append(Row(e.data["what"][0].upper() + e.data["what"][1:], f"not built ({e.data['path']})",
                               "built, its report committed", e.section))
        elif m == "liberty_arcs":
            for key in _cells_of(pj, e):
                if not pj.built(key):
                    out.append(Row(f"Views of distem__{key}", "not built", e.data["what"], e.section))
                    continue
                lack = []
                for c in pj.spec.first_corners():
                    g = pj.lib(c).find("cell", pj.cell(key).name)
                    for o in pj.cell(key).outputs:
                        pin = g.find("pin", o)
                        if not any(x.kind == "timing" for x in pin.groups):
                            lack.append(f"{o} at {c}")
                if lack:
                    out.append(Row(f"Views of distem__{key}", "no timing arc to " + ", ".join(lack),
                                   e.data["what"], e.section))
        elif m == "block_design":
            d = pj.p("flow", e.data["design"])
            rep = d / "report.md"
            if not d.is_dir():
                out.append(Row(e.data["what"][0].upper() + e.data["what"][1:], f"not built (flow/{e.data['design']})",
                               "routed, every block step passing", e.section))
            elif not rep.is_file() or not all(ok for ok, _ in signoff_table(rep).values()):
                out.append(Row(e.data["what"][0].upper() + e.data["what"][1:],
                               f"flow/{e.data['design']}/report.md missing or with a failing step",
                               "routed, every block step passing", e.section))
        else:
            raise GapsError(f"no reader for measure {m}")
    return out


def drill_implemented(pj: Project, e: S.Entry) -> str:
    """'' when drill `e` runs in CI, else why not."""
    from .drills import DRILLS
    name, key = e.data["name"], e.data["cell"]
    why = []
    if name not in DRILLS:
        why.append(f"no drill {name}")
    if pj.cell(key) is None:
        why.append(f"distem__{key} not built")
    return "; ".join(why)


def drill_rows(pj: Project) -> list[Row]:
    out = []
    for e in pj.spec.drills:
        if e.release != "first":
            continue
        why = drill_implemented(pj, e)
        if why:
            out.append(Row(f"Fault drill {e.data['name']} on distem__{e.data['cell']}", f"not built ({why})",
                           e.data["what"], e.section))
    return out


# ------------------------------------------------------------------ the list

def rows(pj: Project | None = None) -> list[Row]:
    pj = pj or Project()
    return cell_rows(pj) + corner_rows(pj) + library_rows(pj) + acceptance_rows(pj) + drill_rows(pj)


def later(pj: Project) -> list[Row]:
    """Entries of a later release: shown, not counted."""
    out = []
    for e in pj.spec.cells:
        if e.release == "later":
            out.append(Row(f"Cell distem__{e.data['key']} ({e.data['kind']}, {e.data['function']})",
                           "not built" if pj.cell(e.data["key"]) is None else "registered",
                           f"beside {e.data['kit_peer']}", e.section))
    for e in pj.spec.corners:
        if e.release == "later":
            name = e.data["name"]
            out.append(Row(f"Corner {name}",
                           "in lib/" if pj.p("lib", f"distem__{name}.lib").is_file() else "not built",
                           "characterised, its Liberty in lib/", e.section))
    for kind in (pj.spec.targets, pj.spec.acceptances, pj.spec.drills):
        for e in kind:
            if e.release == "later":
                out.append(Row(e.get("what") or e.data.get("measure", e.data.get("name")), "not built",
                               _limit_text(e) if e.kind == "target" else "", e.section))
    return out


HEADER = """# Known gaps

Generated by `distem gaps --write` from spec/library.toml and what the project holds and measured
(cells/, lib/, each cell's report, the row generator's proofs, flow/distem_block/, reports/, the drills
implemented). Do not edit: CI compares this file with the computed list.

The one list of what the specification asks for and is not yet built or met. CI prints it; nothing else
is skipped or xfailed. No release is cut while a row remains (`distem release`).
"""


def text(pj: Project | None = None) -> str:
    pj = pj or Project()
    rs = rows(pj)
    lines = [HEADER, f"{len(rs)} rows.", "", "| what | measured | target | specification |", "|---|---|---|---|"]
    lines += [r.line() for r in rs]
    lt = later(pj)
    if lt:
        lines += ["", "## A later release (listed, not counted)", "",
                  "| what | state | target | specification |", "|---|---|---|---|"]
        lines += [r.line() for r in lt]
    return "\n".join(lines) + "\n"


def write(pj: Project | None = None) -> Path:
    """Compute the whole list, then replace KNOWN_GAPS.md in one rename."""
    pj = pj or Project()
    body = text(pj)
    out = pj.p(GAPS)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(body)
    tmp.replace(out)
    return out


def check(pj: Project | None = None) -> list[str]:
    """The lines where the committed KNOWN_GAPS.md differs from the computed list."""
    pj = pj or Project()
    want = text(pj).splitlines()
    have = _read(pj.p(GAPS), "the committed list").splitlines()
    import difflib
    return [ln for ln in difflib.unified_diff(have, want, "KNOWN_GAPS.md (committed)", "computed", lineterm="", n=0)]
