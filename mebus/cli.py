"""Command line: mebus char, mebus check."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from mebus.kits import ROOT, KitError, get_kit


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
        print(f"wrote {out_dir / (cell.name + '.lib')}")
    return 0


def cmd_check(args) -> int:
    from mebus.check.run import run_checks
    kit = get_kit(args.kit)
    return run_checks(kit, args.corner, args.jobs)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mebus")
    sub = parser.add_subparsers(dest="command", required=True)

    char = sub.add_parser("char", help="characterise cells at one corner")
    char.add_argument("--kit", required=True)
    char.add_argument("--corner", required=True)
    char.add_argument("--cells", required=True, type=_cells)
    char.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    char.set_defaults(func=cmd_char)

    check = sub.add_parser("check", help="the project's own checks at one corner")
    check.add_argument("--kit", default="sky130A")
    check.add_argument("--corner", required=True)
    check.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    check.set_defaults(func=cmd_check)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except KitError as error:
        print(f"mebus: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
