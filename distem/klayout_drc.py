"""The kit's KLayout DRC deck (sky130A_mr.drc) on one GDS, and its report.

The deck runs no rule group unless named on the command line: feol=1,
beol=1 and offgrid=1 switch on the FEOL, BEOL and OFFGRID-ANGLES groups
(seal ring and floating-metal groups stay off: a cell has neither). The deck
logs "FEOL section" etc. as each group starts; a run whose log lacks one of
these checked nothing in that group, so it is an error, not a clean result.
"""
from __future__ import annotations

import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import paths
from .errors import DistemError, MissingTool, ReportError
from .result import StepResult

# Log lines the deck prints when a requested rule group runs.
GROUP_MARKERS = ("FEOL section", "BEOL section", "OFFGRID-ANGLES section")


@dataclass(frozen=True)
class DrcResult:
    count: int                                   # items in the report, all rules
    rules: dict[str, int] = field(default_factory=dict)  # rule -> items, only rules with items


def parse_lyrdb(report: Path) -> DrcResult:
    """Count the items per category of a KLayout report database (.lyrdb).

    Raises ReportError if the file is missing, not XML, not a report
    database, or lacks its <categories>/<items> sections.
    """
    if not report.is_file():
        raise ReportError(f"{report}: KLayout DRC report is missing")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise ReportError(f"{report}: not a valid report database ({exc})") from exc
    if root.tag != "report-database":
        raise ReportError(f"{report}: root element <{root.tag}> is not <report-database>")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise ReportError(f"{report}: report database lacks <categories> or <items>")
    known = {_name(c) for c in cats.iter("category")}
    rules: dict[str, int] = {}
    for item in items.findall("item"):
        cat = item.findtext("category")
        if cat is None:
            raise ReportError(f"{report}: an <item> names no category")
        # The deck quotes names that are not plain identifiers ('m1.1').
        cat = cat.strip().strip("'")
        # Sub-categories are written as parent.child; the deck uses none, so
        # an unknown name means the file is not what this parser expects.
        if cat not in known:
            raise ReportError(f"{report}: item category '{cat}' is not declared in <categories>")
        rules[cat] = rules.get(cat, 0) + 1
    return DrcResult(count=sum(rules.values()), rules=dict(sorted(rules.items())))


def _name(cat: ET.Element) -> str:
    return (cat.findtext("name") or "").strip().strip("'")


def run_deck(gds: Path, top: str, report: Path) -> DrcResult:
    """Run the kit deck with FEOL, BEOL and off-grid groups on cell `top` of `gds`.

    The report's folder is the run folder: the log goes beside it
    (klayout_drc.log) and a previous report there is removed first, so an
    old report is never read as the new one.
    """
    gds = Path(gds).resolve()
    report = Path(report).resolve()
    if not gds.is_file():
        raise DistemError(f"KLayout DRC: GDS file {gds} does not exist")
    if not top:
        raise DistemError(f"KLayout DRC: no top cell named for {gds}")
    deck = paths.klayout_deck()
    if not deck.is_file():
        raise DistemError(f"KLayout DRC: kit deck {deck} is missing")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    log = report.parent / "klayout_drc.log"
    cmd = [paths.tool("klayout"), "-b", "-r", str(deck),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    proc = subprocess.run(cmd, cwd=report.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=3600)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0:
        errs = [ln for ln in out.splitlines() if ln.startswith("ERROR")]
        raise DistemError(f"KLayout DRC on {gds.name} (top {top}) failed with exit "
                          f"{proc.returncode}: {'; '.join(errs[:3]) or 'see ' + str(log)}")
    missing = [m for m in GROUP_MARKERS if m not in out]
    if missing:
        raise ReportError(f"KLayout DRC on {gds.name}: log {log} lacks {', '.join(missing)}: "
                          "those rule groups did not run")
    return parse_lyrdb(report)


def check(gds: Path, top: str, name: str, root: Path | None = None) -> StepResult:
    """Step `name` (e.g. "drc.klayout.tapped"): PASS when the deck reports no item.

    Runs in its own folder <root>/<name>, emptied first. root defaults to
    klayout_drc/ beside the GDS when the GDS is under build/, else to
    build/klayout_drc/<top> (a kit GDS is read in place, never written beside).
    """
    if not name or "/" in name or name.startswith("."):
        raise DistemError(f"KLayout DRC: bad run name '{name}'")
    gds = Path(gds).resolve()
    if root is None:
        root = (gds.parent / "klayout_drc" if gds.is_relative_to(paths.BUILD.resolve())
                else paths.BUILD / "klayout_drc" / top)
    folder = Path(root) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return judge(run_deck(gds, top, folder / f"{top}.lyrdb"), name)


def judge(res: DrcResult, name: str) -> StepResult:
    """PASS only when the deck reported no item at all."""
    detail = ", ".join(f"{r} {n}" for r, n in res.rules.items())
    return StepResult(step=name, ok=res.count == 0, figure=f"count {res.count}", detail=detail)


def run_klayout_python(script: str, payload: dict, folder: Path, name: str) -> dict:
    """Run a klayout.db script under $PYTHON_EXE (the project's Python has no
    klayout module): `python name.py name.in.json name.out.json`.

    The script, its input and output stay in `folder` for inspection; the
    output file is removed first so a stale answer is never read.
    """
    import json
    import os

    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise MissingTool("PYTHON_EXE is not set to a Python that has the klayout module")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    py, inp, outp = folder / f"{name}.py", folder / f"{name}.in.json", folder / f"{name}.out.json"
    py.write_text(f"# generated by distem ({name}); run with $PYTHON_EXE\n" + script.lstrip())
    inp.write_text(json.dumps(payload, indent=1, sort_keys=True) + "\n")
    outp.unlink(missing_ok=True)
    proc = subprocess.run([exe, str(py), str(inp), str(outp)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stderr.strip().splitlines() or ["no output"])[-1]
        raise DistemError(f"klayout script {py} failed (exit {proc.returncode}): {tail}")
    if not outp.is_file():
        raise ReportError(f"klayout script {py} wrote no result {outp}")
    try:
        return json.loads(outp.read_text())
    except json.JSONDecodeError as exc:
        raise ReportError(f"{outp}: not valid JSON ({exc})") from exc
