#!/usr/bin/env python3
"""Run one cell-corner's whole grid under two bench settings and compare every table value."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mebus import ROOT  # noqa: E402
from mebus.char import dc, tran  # noqa: E402
from mebus.char.flow import (DISABLE_CRITERION, DISABLE_RATIO, ROWS_PER_DECK, Points, cell_info,  # noqa: E402
                             thresholds_of)
from mebus.char.tran import DISABLE, DRIVEN, Row, Setup, pack, tran_deck  # noqa: E402
from mebus.kits import get_kit  # noqa: E402
from mebus.liberty.header import read_header  # noqa: E402
from mebus.model import load_cell  # noqa: E402
from mebus.spice.runner import run_many  # noqa: E402

# a table value may move by this much, or by the relative part, between settings
LIMIT_ABS = 0.5e-12
LIMIT_REL = 0.005
KEYS = {"delay": 1e-12, "slew_out": 1e-12, "energy": 1e-15}


def grid_of(cell_json: Path) -> tuple[list[float], list[float], list[float]]:
    cell = load_cell(cell_json)
    output = next(pin for pin in cell.pins if pin.direction == "output")
    driven = next(arc for arc in output.timing if arc.timing_type == "combinational")
    disabled = next(arc for arc in output.timing if arc.timing_type == "three_state_disable")
    table = disabled.cell_rise or disabled.cell_fall
    return list(driven.cell_rise.index_1), list(driven.cell_rise.index_2), list(table.index_1)


def run_grid(kit, corner, setup: Setup, slews, loads, disable_slews, steps: int, max_loads: int,
             jobs: int) -> Points:
    tran.MAX_LOADS = max_loads
    rows = [Row(slew, list(loads), kinds=DRIVEN + (DISABLE if slew in disable_slews else ())) for slew in slews]
    rows += [Row(slew, []) for slew in disable_slews if slew not in slews]
    decks = [tran_deck(kit, corner, setup, group, f"compare.{number}", steps=steps)
             for number, group in enumerate(pack(rows, ROWS_PER_DECK))]
    points = Points()
    for result in run_many(decks, jobs):
        if points.take(result):
            raise SystemExit(f"{result.get('_deck_path')}: a row did not settle under steps={steps}")
    return points


def compare(first: Points, second: Points) -> dict:
    report = {}
    for kind in DRIVEN:
        if set(first.driven[kind]) != set(second.driven[kind]):
            raise SystemExit(f"{kind}: the two runs hold different points")
        for key, unit in KEYS.items():
            worst_abs, worst_rel, outside = 0.0, 0.0, 0
            for point, entry in first.driven[kind].items():
                a, b = entry[key], second.driven[kind][point][key]
                change = abs(b - a)
                relative = change / abs(a) if a else float("inf")
                worst_abs, worst_rel = max(worst_abs, change), max(worst_rel, relative)
                if key != "energy" and change > LIMIT_ABS and relative > LIMIT_REL:
                    outside += 1
            report[f"{kind}/{key}"] = {"points": len(first.driven[kind]), "worst_abs": worst_abs / unit,
                                      "worst_rel_pct": 100 * worst_rel, "outside": outside}
    for kind in DISABLE:
        changes = [abs(second.disable[kind][slew]["delay"] - entry["delay"])
                   for slew, entry in first.disable[kind].items()]
        relatives = [change / abs(first.disable[kind][slew]["delay"])
                     for change, slew in zip(changes, first.disable[kind])]
        outside = sum(1 for change, rel in zip(changes, relatives) if change > LIMIT_ABS and rel > LIMIT_REL)
        report[f"{kind}/delay"] = {"points": len(changes), "worst_abs": max(changes) / 1e-12,
                                   "worst_rel_pct": 100 * max(relatives), "outside": outside}
    return report


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--json", type=Path, help="the cell's characterised JSON (its grid is run)")
    parser.add_argument("--steps", type=int, nargs=2, default=[1000, tran.STEPS], metavar=("A", "B"))
    parser.add_argument("--max-loads", type=int, nargs=2, default=[tran.MAX_LOADS, tran.MAX_LOADS],
                        metavar=("A", "B"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()

    kit = get_kit(args.kit)
    corner = kit.corner(args.corner)
    cell_json = args.json or ROOT / "build" / "lib" / kit.name / corner.name / f"{args.cell}.json"
    slews, loads, disable_slews = grid_of(cell_json)
    info = cell_info(kit, args.cell)
    rows = run_many([dc.dc_deck(kit, corner, [info])], 1)[0][info.name]
    logic, _, _ = dc.derive_logic(info, rows)
    r_high, r_low = dc.on_resistance(info, logic, rows, corner.vdd)
    thresholds = thresholds_of(read_header(kit.nearest_liberty(corner)))
    setup = Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION, thresholds)

    runs = [run_grid(kit, corner, setup, slews, loads, disable_slews, steps, max_loads, args.jobs)
            for steps, max_loads in zip(args.steps, args.max_loads)]
    report = compare(*runs)
    print(f"{args.cell} {corner.name}: {len(slews)} slews x {len(loads)} loads, {len(disable_slews)} disable "
          f"slews; A: step cap tstop/{args.steps[0]}, {args.max_loads[0]} loads a transient; "
          f"B: tstop/{args.steps[1]}, {args.max_loads[1]} loads")
    print(f"{'table':<20} {'points':>6} {'worst change':>14} {'worst %':>8} {'outside':>8}")
    for name, item in report.items():
        unit = "fJ" if name.endswith("energy") else "ps"
        print(f"{name:<20} {item['points']:>6} {item['worst_abs']:>11.3f} {unit} {item['worst_rel_pct']:>8.3f} "
              f"{item['outside']:>8}")
    outside = sum(item["outside"] for item in report.values())
    print(f"points outside {LIMIT_ABS * 1e12:g} ps and {100 * LIMIT_REL:g}%: {outside}")
    if args.out:
        args.out.write_text(json.dumps({"cell": args.cell, "corner": corner.name, "steps": args.steps,
                                        "max_loads": args.max_loads, "tables": report}, indent=1))
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
