"""The summary table `make` prints: every step of every cell and of the block."""
from __future__ import annotations

import json

from . import cells, paths
from .check import load


def _rows() -> list[tuple[str, str, bool, str]]:
    rows = []
    for key, cell in cells.registry().items():
        f = paths.BUILD / key / "check.json"
        if not f.is_file():
            rows.append((cell.name, "check", False, "not run"))
            continue
        rows += [(cell.name, r["step"], r["ok"], r["figure"]) for r in load(f)["steps"]]
    f = paths.BUILD / "block" / "block.json"
    if f.is_file():
        rows += [("block", r["step"], r["ok"], r["figure"]) for r in json.loads(f.read_text())]
    else:
        rows.append(("block", "block", False, "not run"))
    return rows


def table() -> str:
    rows = _rows()
    w0 = max(len(r[0]) for r in rows)
    w1 = max(len(r[1]) for r in rows)
    lines = [f"{'unit':<{w0}}  {'step':<{w1}}  result  figure", "-" * (w0 + w1 + 30)]
    lines += [f"{u:<{w0}}  {s:<{w1}}  {'PASS' if ok else 'FAIL':<6}  {fig}" for u, s, ok, fig in rows]
    n_fail = sum(1 for r in rows if not r[2])
    lines.append(f"summary: {len(rows) - n_fail} PASS, {n_fail} FAIL")
    return "\n".join(lines)


def all_pass() -> bool:
    return all(r[2] for r in _rows())
