"""The `distem` command line (the Makefile calls it)."""
from __future__ import annotations

import argparse
import sys

from . import cells
from .errors import DistemError, NoKit
from .result import StepResult


def _cells(args) -> list[cells.Cell]:
    if getattr(args, "all", False) or not args.cells:
        return list(cells.registry().values())
    return [cells.get(c) for c in args.cells]


def _print_results(title: str, results: list[StepResult]) -> bool:
    print(f"== {title}")
    for r in results:
        print("  " + r.line())
    return all(r.ok for r in results)


def cmd_layout(args) -> bool:
    from . import draw
    from .artifacts import Run
    return _print_results("layout", [draw.draw(Run.of(c)) for c in _cells(args)])


def cmd_check(args) -> bool:
    from . import check
    ok = True
    for c in _cells(args):
        print(f"== check {c.name}")
        res = check.check(c, echo=lambda s: print("  " + s, flush=True))
        ok &= all(r.ok for r in res)
    return ok


def cmd_views(args) -> bool:
    from . import views
    return _print_results("views", views.write_all())


def cmd_block(args) -> bool:
    from . import block
    return _print_results("block", block.run_all())


def cmd_drills(args) -> bool:
    from . import drills
    from .artifacts import Run
    res = []
    for c in _cells(args):
        run = Run.of(c)
        res += [drills.run_drill(run, name) for name in drills.DRILLS]
    return _print_results("drills", res)


def cmd_report(args) -> bool:
    from . import report
    for c in _cells(args):
        print(f"wrote {report.write(c)}")
    return True


def cmd_proofs(args) -> bool:
    from . import proofs
    results = proofs.run_all()
    ok = True
    for key, res in results.items():
        ok &= _print_results(f"proof {key}", res)
    proofs.REPORT.write_text(proofs.report_text(results))
    print(f"wrote {proofs.REPORT.relative_to(proofs.paths.REPO)}")
    return ok


def cmd_all(args) -> bool:
    """What `make` runs: every cell's sign-off, the views, the reports (each
    cell beside its kit peer), the block, the generator's proofs, the summary."""
    from . import summary
    ok = cmd_check(argparse.Namespace(cells=[], all=True))
    ok &= cmd_views(args)
    ok &= cmd_report(argparse.Namespace(cells=[], all=True))
    ok &= cmd_block(args)
    ok &= cmd_proofs(args)
    print(summary.table())
    return ok


def cmd_throughput(args) -> bool:
    from . import throughput
    throughput.main(args.cells, args.repeat, args.write)
    return True


def cmd_summary(args) -> bool:
    from . import summary
    print(summary.table())
    return summary.all_pass()


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="distem", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn, help_ in [
        ("layout", cmd_layout, "draw cells (Magic) into build/<cell>/"),
        ("check", cmd_check, "every per-cell sign-off step, one line each"),
        ("drills", cmd_drills, "damage copies; each damage must be caught"),
        ("report", cmd_report, "write cells/<cell>/report.md from the last check"),
    ]:
        p = sub.add_parser(name, help=help_)
        p.add_argument("cells", nargs="*", help="cell keys (inv_2) or names; default all")
        p.add_argument("--all", action="store_true", help="every registered cell")
        p.set_defaults(fn=fn)
    p = sub.add_parser("throughput", help="time the characterisation: wall time, ngspice processes "
                       "and transients per cell, model load time full and trimmed (a measurement, no gate)")
    p.add_argument("cells", nargs="*", help="cell keys; default distem.throughput.THROUGHPUT_CELLS")
    p.add_argument("--repeat", type=int, default=3, help="runs; the report gives medians (default 3)")
    p.add_argument("--write", action="store_true", help="write reports/throughput.md")
    p.set_defaults(fn=cmd_throughput)
    for name, fn, help_ in [
        ("views", cmd_views, "write lib/ (LEF, Liberty per corner, Verilog) from build/"),
        ("block", cmd_block, "run the OpenROAD block and its sign-off"),
        ("summary", cmd_summary, "print the summary table of the last runs"),
        ("proofs", cmd_proofs, "draw and sign off the row generator's latch and flop test cases"),
        ("all", cmd_all, "check every cell, write views, run the block and the proofs, print the summary"),
    ]:
        p = sub.add_parser(name, help=help_)
        p.set_defaults(fn=fn, cells=[], all=True)
    args = ap.parse_args(argv)
    try:
        from . import paths
        paths.pdk_root()    # every command needs the kit: say nokit before anything runs
        ok = args.fn(args)
    except NoKit as exc:
        print(exc, file=sys.stderr)   # the message starts with "nokit"
        return 3
    except DistemError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
