"""`distem release`: a versioned folder of the library's views, ready for an
OpenROAD-flow-scripts platform, cut only when the list of what is not met
(distem.gaps) is empty.

build/release/distem-<version>/ holds, for the specification's first-release
cells and corners:

  lef/distem__<cell>.lef        the committed LEF (equal to the one the fresh
                                drawing below writes, provenance aside)
  lib/distem__<corner>.lib      the committed Liberty, the release's cells
  verilog/distem.v              the committed models, the release's cells
  gds/distem__<cell>.gds        drawn from source (the width vector, the
                                placement, the generator, Magic) in the
                                release's own run folder
  spice/distem__<cell>.spice    the xschem netlist of the schematic (the LVS
                                reference)
  distem.mk                     ADDITIONAL_LEFS / ADDITIONAL_LIBS /
                                ADDITIONAL_GDS for a flow's config.mk
  MANIFEST.md                   what is in it, each file's sha256

The folder is built beside its destination and renamed into place only when
whole, so a refused or failed release leaves the last one as it was.
"""
from __future__ import annotations

import hashlib
import re
import shutil
from pathlib import Path

from . import gaps, paths, spec as S
from .errors import DistemError


class ReleaseRefused(DistemError):
    """The list of what is not met holds rows."""


def _cell_group(text: str, name: str, where: str) -> str:
    """The `cell ("name") { ... }` group of a Liberty text, braces matched."""
    m = re.search(rf'^\s*cell \("?{re.escape(name)}"?\) \{{', text, re.M)
    if not m:
        raise DistemError(f"{where}: no cell {name}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1] + "\n"
        i += 1
    raise DistemError(f"{where}: cell {name} is not closed")


def liberty_of(text: str, names: list[str], where: str) -> str:
    """The Liberty text with only the cell groups of `names` (the library's
    header and closing brace kept)."""
    first = re.search(r'^\s*cell \(', text, re.M)
    if not first:
        raise DistemError(f"{where}: holds no cell")
    head = text[:first.start()]
    body = "".join(_cell_group(text, n, where) for n in names)
    return head + body + "}\n"


def verilog_of(text: str, names: list[str], where: str) -> str:
    """The library's Verilog with only the sections of `names` (each section
    starts at its `// ---- <name>` line, as distem.views writes it)."""
    parts = re.split(r"^(?=// ---- distem__)", text, flags=re.M)
    head, sections = parts[0], {re.match(r"// ---- (\S+)", p).group(1): p for p in parts[1:]}
    missing = [n for n in names if n not in sections]
    if missing:
        raise DistemError(f"{where}: no model of {', '.join(missing)}")
    return head + "".join(sections[n] for n in names)


def _sha(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def make(spec_path: Path | None = None, root: Path | None = None, dest: Path | None = None) -> Path:
    """Cut the release; ReleaseRefused (writing nothing) while gaps holds rows."""
    from . import draw, lef_check, schematic
    from .artifacts import Run
    from .cells import load_cell
    sp = S.load(spec_path)
    pj = gaps.Project(root, sp)
    rows = gaps.rows(pj)
    if rows:
        raise ReleaseRefused(f"release refused: the list of what is not met holds {len(rows)} row"
                             f"{'s' if len(rows) != 1 else ''} (first: {rows[0].what}; see `distem gaps`)")
    version = sp.library["version"]
    dest = Path(dest) if dest is not None else paths.BUILD / "release" / f"distem-{version}"
    part = dest.with_name(f".{dest.name}.partial")
    shutil.rmtree(part, ignore_errors=True)
    for sub in ("lef", "lib", "verilog", "gds", "spice"):
        (part / sub).mkdir(parents=True)
    keys = [e.data["key"] for e in sp.first_cells()]
    cells_ = [load_cell(pj.p("cells", k)) for k in keys]
    names = [c.name for c in cells_]
    for c in cells_:
        run = Run.of(c, part / "build" / c.key)
        drawn = draw.draw(run)
        if not drawn.ok:
            raise DistemError(f"release: drawing {c.name} failed: {drawn.figure} {drawn.detail}")
        committed = pj.p("lib", f"{c.name}.lef")
        same, why = lef_check.compare_lef(committed, run.lef)
        if not same:
            raise DistemError(f"release: {c.name}'s fresh LEF differs from lib/{committed.name}: {why}")
        shutil.copyfile(committed, part / "lef" / committed.name)
        shutil.copyfile(run.gds, part / "gds" / run.gds.name)
        shutil.copyfile(schematic.netlist(run), part / "spice" / f"{c.name}.spice")
    for corner in sp.first_corners():
        src = pj.p("lib", f"distem__{corner}.lib")
        (part / "lib" / src.name).write_text(liberty_of(src.read_text(), names, str(src)))
    v = pj.p("lib", "distem.v")
    (part / "verilog" / "distem.v").write_text(verilog_of(v.read_text(), names, str(v)))
    shutil.rmtree(part / "build")
    mk = ["# distem " + version + ": views for an OpenROAD-flow-scripts design (include from config.mk,",
          "# with DISTEM_RELEASE set to this folder). Generated by `distem release`.",
          "export ADDITIONAL_LEFS += " + " ".join(f"$(DISTEM_RELEASE)/lef/{n}.lef" for n in names),
          "export ADDITIONAL_GDS += " + " ".join(f"$(DISTEM_RELEASE)/gds/{n}.gds" for n in names),
          "export ADDITIONAL_LIBS += " + " ".join(f"$(DISTEM_RELEASE)/lib/distem__{c}.lib"
                                                 for c in sp.first_corners()[:1]),
          "# Every corner: " + ", ".join(f"lib/distem__{c}.lib" for c in sp.first_corners()), ""]
    (part / "distem.mk").write_text("\n".join(mk))
    files = sorted(p for p in part.rglob("*") if p.is_file())
    man = [f"# distem {version}", "", "Generated by `distem release` from spec/library.toml, lib/ and the cells' "
           "sources; every entry of the specification met (KNOWN_GAPS.md empty).", "",
           "Cells: " + ", ".join(names), "", "Corners: " + ", ".join(sp.first_corners()), "",
           "| file | sha256 |", "|---|---|"]
    man += [f"| {p.relative_to(part)} | {_sha(p)} |" for p in files]
    (part / "MANIFEST.md").write_text("\n".join(man) + "\n")
    if dest.exists():
        old = dest.with_name(f".{dest.name}.old")
        shutil.rmtree(old, ignore_errors=True)
        dest.rename(old)
        part.rename(dest)
        shutil.rmtree(old)
    else:
        part.rename(dest)
    return dest
