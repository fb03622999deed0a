#!/usr/bin/env python3
"""The same points of one table, one deck a point and through our batched decks, side by side."""

from __future__ import annotations

import argparse
import re
import resource
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mebus.char import dc  # noqa: E402
from mebus.char.flow import (DISABLE_CRITERION, DISABLE_RATIO, ROWS_PER_DECK, cell_info, kit_grid,  # noqa: E402
                             thresholds_of)
from mebus.char.tran import DRIVEN, Row, Setup, pack, tran_deck  # noqa: E402
from mebus.kits import get_kit  # noqa: E402
from mebus.liberty.header import read_cell, read_header  # noqa: E402
from mebus.spice.runner import run_one  # noqa: E402

LOAD_TIME = re.compile(r"^Netlist (loading|parsing) time\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def load_seconds(log: Path) -> float:
    """ngspice's own netlist loading plus parsing time, from a deck's log."""
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    found = {}
    for kind, value in LOAD_TIME.findall(log.read_text(errors="replace")):
        try:
            found[kind] = float(value)
        except ValueError:
            raise BenchError(f"{log}: cannot read netlist {kind} time {value!r}") from None
    if set(found) != {"loading", "parsing"}:
        raise BenchError(f"{log}: no netlist loading and parsing times")
    return found["loading"] + found["parsing"]


def run_way(decks, root: Path) -> dict:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = [run_one(deck, measure, root) for deck, measure in decks]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if any(result["_cached"] for result in results):
        raise BenchError("a deck came from the cache, so its CPU was not measured")
    loads = [load_seconds(Path(result["_deck_path"]).parent / "deck.log") for result in results]
    delays = {}
    for result in results:
        for row in result["rows"]:
            for entry in row["results"]:
                if entry["kind"] == "comb_rise":
                    delays[(entry["slew"], entry["load"])] = entry["delay"]
    return {"decks": len(decks), "transients": sum(len(result["rows"]) for result in results),
            "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
            "load_s": sum(loads), "delays": delays}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__einvp_2")
    parser.add_argument("--slews", type=int, default=5)
    parser.add_argument("--loads", type=int, default=4)
    parser.add_argument("--root", type=Path, help="run folder root (default: a fresh one, so no deck is cached)")
    args = parser.parse_args()

    kit = get_kit(args.kit)
    corner = kit.corner(args.corner)
    root = args.root or Path(tempfile.mkdtemp(prefix="one_per_point."))
    # decks name files inside the project relative to its own run folders, so the netlist
    # must lie outside it when the runs go elsewhere
    netlist = kit.extract([args.cell], root / "netlists")[args.cell]
    info = cell_info(kit, args.cell, netlist)
    liberty = kit.nearest_liberty(corner)
    slews, loads = kit_grid(read_cell(liberty, args.cell), info.output)
    slews, loads = slews[:args.slews], loads[:args.loads]
    if len(slews) < args.slews or len(loads) < args.loads:
        raise BenchError(f"the kit grid has {len(slews)} slews and {len(loads)} loads")

    rows = run_one(*dc.dc_deck(kit, corner, [info]), root)[info.name]
    logic, _, _ = dc.derive_logic(info, rows)
    r_high, r_low = dc.on_resistance(info, logic, rows, corner.vdd)
    setup = Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION,
                  thresholds_of(read_header(liberty)))

    # the combinational rise table; its transients also carry the enable rise, as every row does
    single = [tran_deck(kit, corner, setup, [Row(slew, [load], edge="rise", kinds=DRIVEN)], f"point.{number}")
              for number, (slew, load) in enumerate((s, l) for s in slews for l in loads)]
    batched = [tran_deck(kit, corner, setup, group, f"batched.{number}") for number, group in
               enumerate(pack([Row(slew, list(loads), edge="rise", kinds=DRIVEN) for slew in slews],
                              ROWS_PER_DECK))]
    ways = {"one deck a point": run_way(single, root / "single"), "batched": run_way(batched, root / "batched")}

    points = len(slews) * len(loads)
    print(f"{args.cell} {corner.name}, cell_rise at {points} points ({len(slews)} slews x {len(loads)} loads), "
          f"run folders under {root}")
    print(f"{'way':<18} {'model loads':>11} {'transients':>10} {'load s':>8} {'CPU s':>8}")
    for name, way in ways.items():
        print(f"{name:<18} {way['decks']:>11} {way['transients']:>10} {way['load_s']:>8.2f} {way['cpu_s']:>8.2f}")
    one, many = ways["one deck a point"], ways["batched"]
    if set(one["delays"]) != set(many["delays"]) or len(one["delays"]) != points:
        raise BenchError("the two ways measured different points")
    change = max(abs(one["delays"][key] - many["delays"][key]) for key in one["delays"])
    print(f"CPU ratio (one deck a point / batched): {one['cpu_s'] / many['cpu_s']:.2f}; "
          f"model loads {one['decks']} against {many['decks']}; largest delay difference {change * 1e12:.3f} ps")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"one_per_point: {error}", file=sys.stderr)
        sys.exit(1)
