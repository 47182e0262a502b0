"""Which rows and columns of a table an independent bench samples.

The specification's "Guards that cannot weaken unseen": a bench that re-measures a
Liberty table at a few points lets a wrong entry elsewhere reach lib/ unseen. Every
table a bench checks is sampled in every row and every column at least once; the
points are derived from the table's shape (so a table of another size is covered
too), and the step that judges the bench's record refuses one whose points leave a
row or a column out (so an edit that shrinks the plan fails the sign-off).
"""
from __future__ import annotations

import math


def _spread(k: int, n: int, m: int) -> int:
    """The k-th of n steps spread evenly over the indices 0..m-1 (m <= n): every
    index is reached, consecutive steps move by at most one."""
    return 0 if n == 1 else round(k * (m - 1) / (n - 1))


def spread_points(rows: int, cols: int, n: int | None = None) -> tuple[tuple[int, int], ...]:
    """max(rows, cols) (or n, if more) (row, column) points of a rows x cols table,
    every row and every column at least once, along the anti-diagonal: from the first
    row and last column (low slew, large load) to the last row and first column (high
    slew, small load). Rise and fall, and a table and its transpose, differ most there; a point
    (i, j) of a square table has its transposed partner (j, i) among them, where the
    transpose reads other values (only the centre of an odd square is its own)."""
    if rows < 1 or cols < 1:
        raise ValueError(f"a table of {rows} x {cols} points has nothing to sample")
    n = max(rows, cols, n or 0)
    return tuple((_spread(k, n, rows), cols - 1 - _spread(k, n, cols)) for k in range(n))


def spread_index(k: int, n: int, m: int) -> int:
    """Index of a one-index table of m points sampled at the k-th of n runs (m <= n)."""
    if m > n:
        raise ValueError(f"{n} runs cannot sample {m} index points")
    return _spread(k, n, m)


def missing(points, rows: int, cols: int | None = None) -> tuple[list[int], list[int], list]:
    """(rows not sampled, columns not sampled, points outside the table) of `points`
    ((row, column) pairs, or bare rows for a one-index table when cols is None)."""
    pts = [(p, 0) if cols is None else tuple(p) for p in points]
    nc = 1 if cols is None else cols
    outside = [p for p in pts if not (0 <= p[0] < rows and 0 <= p[1] < nc)]
    inside = [p for p in pts if p not in outside]
    return (sorted(set(range(rows)) - {i for i, _ in inside}),
            sorted(set(range(nc)) - {j for _, j in inside}) if cols is not None else [],
            outside)


def problems(table: str, points, rows: int, cols: int | None = None,
             row_name: str = "row", col_name: str = "column") -> list[str]:
    """What keeps `points` from covering `table` (rows x cols, or rows alone for a
    one-index table): each missing row and column named by its index, and any point
    outside the table. Empty when every row and column is sampled."""
    no_rows, no_cols, outside = missing(points, rows, cols)
    out = []
    shape = f"{rows}" if cols is None else f"{rows} x {cols}"
    if no_rows:
        out.append(f"{table} ({shape}): {row_name} index {', '.join(map(str, no_rows))} not sampled")
    if no_cols:
        out.append(f"{table} ({shape}): {col_name} index {', '.join(map(str, no_cols))} not sampled")
    if outside:
        out.append(f"{table} ({shape}): point(s) {', '.join(map(str, outside))} outside the table")
    return out


def reach(values, index) -> list[float]:
    """The largest interpolation weight each point of `index` gets from the
    measured `values`: a value between two index points weighs them linearly
    (1 at a point itself, 0 at its neighbours); a value beyond either end reads
    no point of the table. A point a real edge never comes near weighs 0: a
    bench that aims at it but cannot reach it has not read it."""
    idx = list(index)
    out = [0.0] * len(idx)
    for v in values:
        for k in range(len(idx) - 1):
            a, b = idx[k], idx[k + 1]
            if a <= v <= b:
                w = (b - v) / (b - a)
                out[k], out[k + 1] = max(out[k], w), max(out[k + 1], 1 - w)
    return out


def least_reach(tables: dict[str, tuple[list[float], list[float]]]) -> tuple[float, str]:
    """(the least weight any index point of any table gets, "<table> row <k>")
    over tables given as name -> (measured values, index)."""
    worst, where = math.inf, ""
    for name, (vals, idx) in tables.items():
        for k, w in enumerate(reach(vals, idx)):
            if w < worst:
                worst, where = w, f"{name} row {k}"
    if not tables:
        raise ValueError("no table to judge the reach of")
    return worst, where


REACH_WORDS = "slew rows read with at least {pct:.0f} % of the interpolation weight ({where})"
