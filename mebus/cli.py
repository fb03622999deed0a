"""Command line: mebus char, mebus liberty, mebus check, mebus net."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from mebus import ROOT
from mebus.kits import KitError, get_kit


def _cells(text: str) -> list[str]:
    cells = [name.strip() for name in text.split(",") if name.strip()]
    if not cells:
        raise argparse.ArgumentTypeError("no cell named")
    return cells


def cmd_char(args) -> int:
    from mebus.char.flow import characterise
    kit = get_kit(args.kit)
    out_dir = ROOT / "build" / "lib" / kit.name / args.corner
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = characterise(kit, args.corner, args.cells, args.jobs, out_dir)
    for cell in cells:
        print(f"wrote {out_dir / (cell.name + '.json')}")
    return 0


def cmd_models(args) -> int:
    kit = get_kit(args.kit)
    corner = kit.corner(args.corner)
    path = kit.models(corner, [kit.netlist(name) for name in args.cells])
    print(f"wrote {path}")
    return 0


def cmd_liberty(args) -> int:
    from mebus.check.pending import PendingError, omitted_arcs
    from mebus.liberty.writer import write_cells
    kit = get_kit(args.kit)
    out_dir = ROOT / "build" / "lib" / kit.name / args.corner
    try:
        omitted = omitted_arcs(Path(args.pending), kit.name, args.corner, args.cells)
        written = write_cells(kit, args.corner, args.cells, out_dir, omitted)
    except (OSError, ValueError, KeyError, TypeError, PendingError) as error:
        print(f"mebus liberty: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


def cmd_check(args) -> int:
    from mebus.check.run import run_checks, run_net_checks
    if not args.corner and not args.nets:
        print("mebus check: give --corner, --nets or both", file=sys.stderr)
        return 2
    if args.library and not args.corner:
        print("mebus check: --library needs --corner", file=sys.stderr)
        return 2
    status = 0
    if args.corner:
        status |= run_checks(get_kit(args.kit), args.corner, args.jobs, args.library, args.results)
    if args.nets:
        status |= run_net_checks(args.jobs, results=args.results)
    return status


def cmd_net(args) -> int:
    from mebus.wire.report import format_report, parse_slew, run
    from mebus.wire.tree import WireError
    try:
        slew = parse_slew(args.slew) if args.slew else None
        library = None
        if args.corner:
            kit = get_kit(args.kit)
            kit.corner(args.corner)
            library = ROOT / "build" / "lib" / kit.name / args.corner / f"mebus_{kit.name}_{args.corner}.lib"
        reports = run(Path(args.spef), args.net, args.source, args.driver, library)
    except WireError as error:
        print(f"mebus net: {error}", file=sys.stderr)
        return 2
    print("\n\n".join(format_report(report, slew, cell) for report, cell in reports))
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mebus")
    sub = parser.add_subparsers(dest="command", required=True)

    char = sub.add_parser("char", help="characterise cells at one corner")
    char.add_argument("--kit", required=True)
    char.add_argument("--corner", required=True)
    char.add_argument("--cells", required=True, type=_cells)
    char.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    char.set_defaults(func=cmd_char)

    models = sub.add_parser("models", help="cut a corner's model section to the devices the cells use")
    models.add_argument("--kit", required=True)
    models.add_argument("--corner", required=True)
    models.add_argument("--cells", required=True, type=_cells)
    models.set_defaults(func=cmd_models)

    liberty = sub.add_parser("liberty", help="write Liberty from the characterised cells of one corner")
    liberty.add_argument("--kit", required=True)
    liberty.add_argument("--corner", required=True)
    liberty.add_argument("--cells", required=True, type=_cells)
    liberty.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                         help="rows mebus:omitted:KIT/CORNER/CELL/KIND here are left out of the files")
    liberty.set_defaults(func=cmd_liberty)

    check = sub.add_parser("check", help="the project's own checks at one corner, or on the case nets")
    check.add_argument("--kit", default="sky130A")
    check.add_argument("--corner")
    check.add_argument("--nets", action="store_true", help="the case nets of tests/cases")
    check.add_argument("--library", type=Path,
                       help="the merged library to check (default: build/lib/KIT/CORNER/mebus_KIT_CORNER.lib)")
    check.add_argument("--results", type=Path,
                       help="results go to RESULTS/KIT/CORNER and RESULTS/nets (default: build/check)")
    check.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    check.set_defaults(func=cmd_check)

    net = sub.add_parser("net", help="Elmore delays, moments and pi models of the nets in a SPEF file")
    net.add_argument("spef")
    net.add_argument("--net", help="one net of the file (default: every net)")
    net.add_argument("--from", dest="source", metavar="INST/PIN", help="the driving pin, where a net has several outputs")
    net.add_argument("--driver", metavar="CELL", help="the driving cell; picks the output of that cell")
    net.add_argument("--slew", help="input slew of the driver, as 100ps")
    net.add_argument("--corner", help="add the sink pins' capacitances from this corner's library")
    net.add_argument("--kit", default="sky130A")
    net.set_defaults(func=cmd_net)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except KitError as error:
        print(f"mebus: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
