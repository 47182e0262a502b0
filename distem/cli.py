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
    results = block.run_all()
    block.report_path().write_text(block.report_text(results))
    print(f"wrote {block.report_path().relative_to(block.paths.REPO)}")
    return _print_results("block", results)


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
    cell beside its kit peer), the block, the generator's proofs, the list of
    what is not met, the summary."""
    from . import summary
    ok = cmd_check(argparse.Namespace(cells=[], all=True))
    ok &= cmd_views(args)
    ok &= cmd_report(argparse.Namespace(cells=[], all=True))
    ok &= cmd_block(args)
    ok &= cmd_proofs(args)
    from . import gaps
    print(f"wrote {gaps.write().name}: {len(gaps.rows())} rows")
    print(summary.table())
    return ok


def cmd_throughput(args) -> bool:
    if args.generator:
        from . import genbench
        genbench.main(args.repeat, args.write)
        return True
    if args.ci:
        from . import cibench
        cibench.main(args.repeat, args.write)
        return True
    from . import throughput
    throughput.main(args.cells, args.repeat, args.write)
    return True


def cmd_gaps(args) -> bool:
    """Print the computed list; --write replaces KNOWN_GAPS.md, --check
    compares the committed file with it (non-zero exit on a difference)."""
    from . import gaps, spec
    pj = gaps.Project(spec=spec.load(args.spec))
    if args.check:
        diff = gaps.check(pj)
        for line in diff:
            print(line)
        if diff:
            print("KNOWN_GAPS.md differs from the computed list: run `distem gaps --write`", file=sys.stderr)
        return not diff
    if args.write:
        print(f"wrote {gaps.write(pj).name}: {len(gaps.rows(pj))} rows")
        return True
    print(gaps.text(pj), end="")
    return True


def cmd_release(args) -> bool:
    from . import release
    print(f"wrote {release.make(args.spec)}")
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
    p.add_argument("--write", action="store_true", help="write the report (reports/throughput.md, "
                   "reports/generator.md or reports/ci.md)")
    p.add_argument("--generator", action="store_true", help="the row generator's Python time of one point")
    p.add_argument("--ci", action="store_true", help="the wall time of .ci/run on 2 cores, fresh clones, empty HOME")
    p.set_defaults(fn=cmd_throughput)
    p = sub.add_parser("gaps", help="the list of what the specification asks for and is not met")
    p.add_argument("--spec", default=None, help="the specification (default spec/library.toml)")
    p.add_argument("--write", action="store_true", help="write KNOWN_GAPS.md")
    p.add_argument("--check", action="store_true", help="fail when KNOWN_GAPS.md is not the computed list")
    p.set_defaults(fn=cmd_gaps)
    p = sub.add_parser("release", help="write build/release/distem-<version>/; refused while the list holds a row")
    p.add_argument("--spec", default=None, help="the specification (default spec/library.toml)")
    p.set_defaults(fn=cmd_release)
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
