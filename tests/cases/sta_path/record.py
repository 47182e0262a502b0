"""Records the sta.path cases of tests/test_sta_path.py (run from the repo root
with the project's Python after lib/ holds the flop's Liberty):

  <corner>.log     OpenSTA's log of distem.sta_path.path_check on distem__dff_1
  <corner>.lib     lib/distem__<corner>.lib cut to distem__dff_1 (the Liberty
                   the log is judged against; cut_library)
  truncated.log    the ss log cut inside its 'max fall' report
  clkq_high.log    the tt log with the max-rise clk-to-Q row set just past the
  clkq_low.log     tolerance (REL_TOL x 1.05) above / below the Liberty's value

Each edited copy says so on its first line.
"""
import re
import sys
from pathlib import Path

from distem import cells, liberty, sta_path
from distem.artifacts import Run
from distem.corners import all_corners

HERE = Path(__file__).parent
CELL = "dff_1"
PAST = 1.05          # x REL_TOL: just past the tolerance


def edit_q_delay(text: str, section: str, factor: float, note: str) -> str:
    """`text` with the launch output row's delay in `section` scaled to `factor`
    x the Liberty's value (given as factor x the recorded one: they agree to 1e-7)."""
    i = text.index(f"{sta_path.MARK} {section}\n")
    m = re.compile(r"^(\s*\S+\s+\S+\s+)(\S+)(\s+\S+\s+[v^]\s+launch/Q .*)$", re.M).search(text, i)
    new = f"{float(m.group(2)) * factor:.6f}"
    return f"# {note}: {m.group(2)} -> {new}\n" + text[:m.start(2)] + new + text[m.end(2):]


def main() -> None:
    run = Run.of(cells.get(CELL))
    r = sta_path.path_check(run)
    print(r.line())
    if not r.ok:
        sys.exit(f"not recorded: {r.detail}")
    for c in all_corners():
        lib = liberty.lib_path(c)
        (HERE / f"{c}.lib").write_text(sta_path.cut_library(lib.read_text(), run.cell.name, f"lib/{lib.name}"))
        (HERE / f"{c}.log").write_text((run.root / "sta_path" / f"{c}.log").read_text())
    ss = (HERE / "ss_025C_0v50.log").read_text()
    cut = ss.index(f"{sta_path.MARK} max fall\n")
    cut = ss.index("library setup time", cut) - 40
    (HERE / "truncated.log").write_text("# ss_025C_0v50.log cut inside its max fall report\n" + ss[:cut])
    tt = (HERE / "tt_025C_0v50.log").read_text()
    for name, f in (("clkq_high", 1 + PAST * sta_path.REL_TOL), ("clkq_low", 1 - PAST * sta_path.REL_TOL)):
        (HERE / f"{name}.log").write_text(
            edit_q_delay(tt, "max rise", f, f"tt_025C_0v50.log, max rise clk-to-Q x {f:.6f}"))


if __name__ == "__main__":
    main()
