"""Command line: mebus char, mebus liberty, mebus check, mebus net."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from mebus import ROOT
from mebus.kits import KitError, checked_cells, corner_names, get_kit, kit_names, kit_of_cells


def _cells(text: str) -> list[str]:
    cells = [name.strip() for name in text.split(",") if name.strip()]
    if not cells:
        raise argparse.ArgumentTypeError("no cell named")
    return cells


def default_jobs() -> int:
    """The cores this process may run on, which taskset or a CI runner can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _jobs(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number of workers")
    return value


def all_corners() -> list[str]:
    return list(dict.fromkeys(corner for name in kit_names() for corner in corner_names(name)))


def known(kit_name: str, corner: str, cells: list[str] | None = None):
    """The kit, with its corner and cells checked before anything is written."""
    kit = get_kit(kit_name)
    kit.corner(corner)
    if cells:
        kit.check_cells(cells)
    return kit


def probe_text(item: dict) -> str:
    where = f"{item['slew'] * 1e12:.1f} ps" + (f", {item['load'] * 1e15:.3f} fF" if item.get("load") is not None else "")
    return (f"{item['kind']} {item['table']} at {where}: {item['ratio']:.2f} times the tolerance "
            f"(1% or 0.5 ps), its {item['axis'].replace('_', ' ')} interval not split")


def cmd_char(args) -> int:
    from mebus.char.flow import characterise
    kit = known(args.kit, args.corner, args.cells)
    checked = checked_cells(kit.name)
    for name in args.cells:
        if name not in checked:
            print(f"mebus char: {name} is not among the cells the project checks on {kit.name} "
                  f"(CELLS_{kit.name} in the Makefile: {', '.join(checked)}), so make check and signoff "
                  "do not check its tables", file=sys.stderr)
    out_dir = ROOT / "build" / "lib" / kit.name / args.corner
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = characterise(kit, args.corner, args.cells, args.jobs, out_dir)
    for cell in cells:
        print(f"wrote {out_dir / (cell.name + '.json')}")
    for cell in cells:
        if not cell.unresolved_probes:
            print(f"{cell.name}: every refinement probe is within 1% or 0.5 ps")
            continue
        print(f"{cell.name}: {len(cell.unresolved_probes)} refinement probes still missed when refinement ended")
        for item in cell.unresolved_probes:
            print(f"  {probe_text(item)}")
    return 0


def cmd_models(args) -> int:
    kit = known(args.kit, args.corner, args.cells)
    corner = kit.corner(args.corner)
    path = kit.models(corner, [kit.netlist(name) for name in args.cells])
    print(f"wrote {path}")
    return 0


def cmd_liberty(args) -> int:
    from mebus.check.pending import PendingError, omitted_arcs
    from mebus.liberty.writer import write_cells
    kit = known(args.kit, args.corner, args.cells)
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


def check_targets(args, lib_root: Path | None = None) -> list[tuple[object, Path | None]]:
    """The kits to check at the corner, each with its library (None for the default one).
    Everything is looked up before any check writes a file."""
    from mebus.check.heldout import CheckError
    from mebus.check.run import cell_libraries, library_cells
    lib_root = lib_root or ROOT / "build" / "lib"
    if args.library:
        try:
            names = library_cells(args.library)
        except CheckError as error:
            raise KitError(str(error)) from None
        found = kit_of_cells(names)
        if args.kit and args.kit != found:
            raise KitError(f"{args.library} holds {found} cells, not {args.kit} ones")
        return [(known(found, args.corner, names), args.library)]
    if args.kit:
        return [(known(args.kit, args.corner), None)]
    kits = [name for name in kit_names() if args.corner in corner_names(name)
            and ((lib_root / name / args.corner / f"mebus_{name}_{args.corner}.lib").is_file()
                 or cell_libraries(lib_root / name / args.corner))]
    if not kits:
        known_corners = all_corners()
        if args.corner not in known_corners:
            raise KitError(f"no kit has a corner {args.corner!r}; known: {', '.join(known_corners)}")
        raise KitError(f"no kit has a library or cell files at {args.corner} under {lib_root}; run mebus char "
                       f"and mebus liberty first, or give --kit ({' or '.join(kit_names())}) and --library")
    return [(known(name, args.corner), None) for name in kits]


def cmd_check(args) -> int:
    from mebus.check.heldout import CheckError
    from mebus.check.run import run_checks, run_net_checks
    if not args.corner and not args.nets:
        print("mebus check: give --corner, --nets or both", file=sys.stderr)
        return 2
    if (args.library or args.kit) and not args.corner:
        print("mebus check: --library and --kit need --corner", file=sys.stderr)
        return 2
    targets = check_targets(args) if args.corner else []
    status = 0
    for kit, library in targets:
        if len(targets) > 1:
            print(f"== mebus check {kit.name} {args.corner}")
        try:
            status |= run_checks(kit, args.corner, args.jobs, library, args.results)
        except CheckError as error:
            print(f"mebus check: {error}", file=sys.stderr)
            return 2
    if args.nets:
        status |= run_net_checks(args.jobs, results=args.results)
    return status


def cmd_net(args) -> int:
    from mebus.wire.report import Libraries, corner_libraries, format_report, parse_slew, run, spef_cells
    from mebus.wire.spef import read_spef
    from mebus.wire.tree import WireError
    kit = None
    if args.kit and args.corner:
        kit = get_kit(args.kit)
        kit.corner(args.corner)
    try:
        slew = parse_slew(args.slew) if args.slew is not None else None
        spef = read_spef(args.spef)
        libraries = None
        if args.corner:
            if kit is None:
                kit = get_kit(kit_of_cells(spef_cells(spef) + ([args.driver] if args.driver else [])))
                kit.corner(args.corner)
            libraries = corner_libraries(kit.name, args.corner)
        if args.library:
            libraries = Libraries([args.library])
        reports = run(spef, args.net, args.source, args.driver, libraries)
    except WireError as error:
        print(f"mebus net: {error}", file=sys.stderr)
        return 2
    print("\n\n".join(format_report(report, slew, cell) for report, cell in reports))
    return 0


def main(argv: list[str] | None = None) -> int:
    # argparse would read the -100ps of "--slew -100ps" as an option, so pass it as --slew=-100ps
    # and let cmd_net refuse it
    words, argv = list(sys.argv[1:] if argv is None else argv), []
    while words:
        word = words.pop(0)
        if word == "--slew" and words and words[0].startswith("-") and not words[0].startswith("--"):
            word = f"--slew={words.pop(0)}"
        argv.append(word)

    try:
        args = build_parser().parse_args(argv)
        return args.func(args)
    except KitError as error:
        print(f"mebus: {error}", file=sys.stderr)
        return 2


def build_parser() -> argparse.ArgumentParser:
    kits = kit_names()
    corners = all_corners()
    kit_help = f"process kit: {' or '.join(kits)}"
    corner_help = f"corner: {', '.join(corners)} (the [[corner]] entries of signoff/*.limits.toml)"
    cells_help = "comma-separated cell names of the kit, as in its LEF"
    jobs_help = ("ngspice runs at once, one thread each (default: the cores this process may use, "
                 f"{default_jobs()} here)")
    parser = argparse.ArgumentParser(
        prog="mebus", description="Characterise tri-state bus drivers in ngspice, write Liberty, and time bus nets.",
        epilog="PDK_ROOT must name the folder that holds the kits (sky130A, ihp-sg13g2); their SPICE models, "
               "netlists, LEF and shipped Liberty are read from there. ngspice, and for the checks OpenSTA and "
               "signoff, must be on PATH.")
    sub = parser.add_subparsers(dest="command", required=True)

    char = sub.add_parser("char", help="characterise cells at one corner",
                          description="Simulate the cells at one corner and write build/lib/KIT/CORNER/CELL.json.")
    char.add_argument("--kit", required=True, help=kit_help)
    char.add_argument("--corner", required=True, help=corner_help)
    char.add_argument("--cells", required=True, type=_cells, help=cells_help)
    char.add_argument("--jobs", type=_jobs, default=default_jobs(), help=jobs_help)
    char.set_defaults(func=cmd_char)

    models = sub.add_parser("models", help="cut a corner's model section to the devices the cells use")
    models.add_argument("--kit", required=True, help=kit_help)
    models.add_argument("--corner", required=True, help=corner_help)
    models.add_argument("--cells", required=True, type=_cells, help=cells_help)
    models.set_defaults(func=cmd_models)

    liberty = sub.add_parser("liberty", help="write Liberty from the characterised cells of one corner",
                             description="Write CELL.lib, CELL.external.lib and CELL.early.lib beside each "
                                         "cell's JSON in build/lib/KIT/CORNER, without running ngspice.")
    liberty.add_argument("--kit", required=True, help=kit_help)
    liberty.add_argument("--corner", required=True, help=corner_help)
    liberty.add_argument("--cells", required=True, type=_cells, help=cells_help + ", characterised by char")
    liberty.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                         help="rows mebus:omitted:KIT/CORNER/CELL/KIND here are left out of the files "
                              "(default: %(default)s)")
    liberty.set_defaults(func=cmd_liberty)

    check = sub.add_parser("check", help="the project's own checks at one corner, or on the case nets")
    check.add_argument("--kit", help=f"{kit_help} (default: the kit of the library's cells, or every kit "
                                     "with a library or cell files at the corner)")
    check.add_argument("--corner", help=corner_help + " (default: none; give --corner, --nets or both)")
    check.add_argument("--nets", action="store_true", help="the case nets of tests/cases (default: off)")
    check.add_argument("--library", type=Path,
                       help="the merged library to check (default: build/lib/KIT/CORNER/mebus_KIT_CORNER.lib, "
                            "else a merge of the cells' own files in that folder)")
    check.add_argument("--results", type=Path,
                       help="results go to RESULTS/KIT/CORNER and RESULTS/nets (default: build/check)")
    check.add_argument("--jobs", type=_jobs, default=default_jobs(), help=jobs_help)
    check.set_defaults(func=cmd_check)

    net = sub.add_parser("net", help="Elmore delays, moments and pi models of the nets in a SPEF file")
    net.add_argument("spef", help="SPEF file of *D_NET nets")
    net.add_argument("--net", help="one net of the file (default: every net, or every net on --from)")
    net.add_argument("--from", dest="source", metavar="INST/PIN",
                     help="the driving pin, as u_drv0/Z (default: the net's one output, or the output of --driver)")
    net.add_argument("--driver", metavar="CELL",
                     help="the driving cell, as sky130_fd_sc_hd__ebufn_8; picks its output among several "
                          "(default: none, the net's one output drives)")
    net.add_argument("--slew", metavar="TIME",
                     help="input slew of the driver, a positive time in ps or ns, as 100ps or 0.1ns (default: "
                          "none). The driver stage is not timed yet, so the slew is only printed")
    net.add_argument("--corner",
                     help=corner_help + "; adds the sink pins' capacitances from build/lib/KIT/CORNER, the merged "
                          "library where it exists, else each cell's CELL.lib (default: none, wire only)")
    net.add_argument("--library", type=Path, metavar="FILE",
                     help="one Liberty file to read the sink cells from instead, with or without --corner "
                          "(default: none)")
    net.add_argument("--kit", help=f"{kit_help}, used with --corner (default: the kit of the cells named by "
                                   "the SPEF's *D entries and --driver)")
    net.set_defaults(func=cmd_net)
    return parser


if __name__ == "__main__":
    sys.exit(main())
