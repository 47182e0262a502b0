"""Magic full-style DRC on the lone cell, the tapped cell and an abutment array.

Each layout is composed from instances, written as (hierarchical) GDS for
KLayout, flattened (subcells keep their own error tiles), and checked with
`drc style drc(full)`, euclidean on. The count is `drc list count total`,
cross-checked against the number `drc count total` prints.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import generate, kitcells, magic, paths
from . import tech as T
from .artifacts import Run
from .errors import DistemError, ReportError
from .magic import tcl_path
from .result import StepResult

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_W = T.SITE_WIDTH


@dataclass(frozen=True)
class Place:
    name: str
    cell: str
    x: float            # left edge in the parent, um
    y: float            # bottom edge in the parent, um
    w: float
    flip_x: bool = False   # mirrored left-right
    flip_y: bool = False   # mirrored top-bottom

    def fields(self) -> dict:
        # getcell places the child's reference point at the parent's; the child
        # point is the corner that lands on the instance's lower-left after the flip.
        cx = self.w if self.flip_x else 0.0
        cy = T.ROW_HEIGHT if self.flip_y else 0.0
        transform = {(False, False): "", (True, False): "h",
                     (False, True): "v", (True, True): "180"}[(self.flip_x, self.flip_y)]
        return {"name": self.name, "cell": self.cell, "transform": transform,
                "child": f"{cx:.3f}um {cy:.3f}um", "parent": f"{self.x:.3f}um {self.y:.3f}um"}


@dataclass(frozen=True)
class DrcResult:
    layout: str
    count: int
    rules: dict[str, int]
    gds: Path
    top: str


def _row(cell: str, w: float, y: float, flip_y: bool, mirrored_pair: bool, tag: str) -> list[Place]:
    row = [Place(f"tapL{tag}", TAP, 0.0, y, TAP_W, False, flip_y),
           Place(f"c0{tag}", cell, TAP_W, y, w, False, flip_y)]
    x = TAP_W + w
    if mirrored_pair:
        row.append(Place(f"c1{tag}", cell, x, y, w, True, flip_y))
        x += w
    row.append(Place(f"tapR{tag}", TAP, x, y, TAP_W, False, flip_y))
    return row


# Kit neighbours for the mixed layout: a full-width npc stripe (clkbuf_4), a flop,
# an inverter with hvt pfets; row 3 puts clkbuf_1 on both sides, whose npc meets
# the side edges taller than ours (to 1.41 um against 1.345: the block found
# npc.2 between it and a poly contact's npc rising just inside our edge).
MIXED_ROW1 = ("sky130_fd_sc_hd__clkbuf_4", None, "sky130_fd_sc_hd__dfxtp_1")
MIXED_ROW2 = ("sky130_fd_sc_hd__inv_2", None, "sky130_fd_sc_hd__clkbuf_4")
MIXED_ROW3 = ("sky130_fd_sc_hd__clkbuf_1", None, "sky130_fd_sc_hd__clkbuf_1")
MIXED_ROWS = (MIXED_ROW1, MIXED_ROW2, MIXED_ROW3)


def _mixed(cell: str, w: float) -> tuple[list[Place], float, float]:
    """Three rows of kit cells around ours; row 2 (flipped) puts a copy of ours corner
    to corner with row 1's, the placement an OpenROAD block produced."""
    places, widths = [], []
    for r, names in enumerate(MIXED_ROWS):
        y, flip = r * T.ROW_HEIGHT, r % 2 == 1
        x = 0.0
        places.append(Place(f"tapL{r}", TAP, x, y, TAP_W, False, flip))
        x += TAP_W
        for i, name in enumerate(names):
            cw = w if name is None else kitcells.size(name)[0]
            places.append(Place(f"m{r}_{i}", name or cell, x, y, cw, False, flip))
            x += cw
        places.append(Place(f"tapR{r}", TAP, x, y, TAP_W, False, flip))
        widths.append(x + TAP_W)
    return places, max(widths), len(MIXED_ROWS) * T.ROW_HEIGHT


def layouts(cell: str, w: float) -> dict[str, tuple[list[Place], float, float]]:
    """name -> (placements, width, height) for lone, tapped, array and mixed."""
    H = T.ROW_HEIGHT
    tapped = _row(cell, w, 0.0, False, False, "")
    array = _row(cell, w, 0.0, False, True, "a") + _row(cell, w, H, True, True, "b")
    return {
        "lone": ([Place("c0", cell, 0.0, 0.0, w)], w, H),
        "tapped": (tapped, 2 * TAP_W + w, H),
        "array": (array, 2 * TAP_W + 2 * w, 2 * H),
        "mixed": _mixed(cell, w),
    }


def parse(out: str, layout: str) -> tuple[int, dict[str, int]]:
    """Count and rules from the script's output; ReportError if a line is missing."""
    m = re.search(r"^DISTEM_DRC_LIST_TOTAL (\d+)\s*$", out, re.M)
    printed = re.search(r"^Total DRC errors found: (\d+)\s*$", out, re.M)
    if not m or not printed:
        raise ReportError(f"magic DRC ({layout}): summary line missing "
                          f"({'DISTEM_DRC_LIST_TOTAL' if not m else 'Total DRC errors found'})")
    if "DISTEM_DRC_WHY_END" not in out:
        raise ReportError(f"magic DRC ({layout}): rule list did not finish")
    count, shown = int(m.group(1)), int(printed.group(1))
    if count != shown:
        raise ReportError(f"magic DRC ({layout}): drc list count total {count} "
                          f"!= drc count total {shown}")
    rules: dict[str, int] = {}
    for rm in re.finditer(r"^DISTEM_DRC_RULE (\d+) (.*)$", out, re.M):
        rules[rm.group(2).strip()] = rules.get(rm.group(2).strip(), 0) + int(rm.group(1))
    return count, rules


def run_layout(run: Run, which: str, folder: Path | None = None,
               mag_dir: Path | None = None) -> DrcResult:
    """Compose `which` (lone|tapped|array) from the cell's .mag; DRC the flat copy."""
    cell = run.cell.name
    mag_dir = mag_dir or run.mag.parent
    if not (mag_dir / f"{cell}.mag").is_file():
        raise DistemError(f"no layout {mag_dir / (cell + '.mag')}: draw the cell first")
    w = _width(mag_dir / f"{cell}.mag")
    places, lw, lh = layouts(cell, w)[which]
    out = folder or run.root / "drc" / which
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    top = f"{cell}_{which}"
    subcells = sorted({p.cell for p in places})
    tap_dir = paths.hd_ref() / "mag"
    text = generate.environment().get_template("compose.tcl.j2").render(
        provenance=f"generated by distem.drc_magic: {which} layout of {cell}",
        outdir=tcl_path(out),
        paths=[tcl_path(mag_dir), tcl_path(tap_dir)],
        subcells=subcells,
        top=top,
        placements=[p.fields() for p in places],
        bbox=f"0um 0um {lw:.3f}um {lh:.3f}um",
        gds=tcl_path(out / f"{top}.gds"),
    )
    generate.check_units(text, f"compose.tcl.j2 ({which})")
    script = out / f"{top}.tcl"
    script.write_text(text)
    log = magic.run(script, out / "magic.log")
    count, rules = parse(log, which)
    return DrcResult(which, count, rules, out / f"{top}.gds", top)


def _width(mag: Path) -> float:
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", mag.read_text(), re.M)
    if not m:
        raise DistemError(f"{mag}: no FIXED_BBOX property")
    scale = 0.005   # magscale 1 2: internal units of 5 nm
    return round((int(m.group(3)) - int(m.group(1))) * scale, 3)


LAYOUTS = ("lone", "tapped", "array", "mixed")
# The hd row keeps its taps in tap cells: on a lone cell only these may fire.
LONE_ALLOWED = re.compile(r"\((nwell\.4|LU\.2|LU\.3)\)")


def judge(r: DrcResult) -> StepResult:
    """Tapped and array must be 0; the lone count is reported, and only tap rules may fire there."""
    rules = ", ".join(f"{k} x{v}" for k, v in sorted(r.rules.items())) or "none"
    if r.layout == "lone":
        ok = all(LONE_ALLOWED.search(k) for k in r.rules)
    else:
        ok = r.count == 0
    # Rule names (the part in parentheses of Magic's text) go in the figure itself.
    names = sorted({(re.search(r"\(([^()]+)\)\s*$", k) or re.search(r"(.*)", k)).group(1) for k in r.rules})
    figure = f"count total {r.count}" + (f" ({', '.join(names)})" if names else "")
    return StepResult(f"drc.magic.{r.layout}", ok, figure, f"rules: {rules}")

