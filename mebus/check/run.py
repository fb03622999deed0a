"""mebus check: the project's own checks at one corner, with their reports."""

from __future__ import annotations

import json
import re
import traceback
from pathlib import Path

from mebus.check import cpin, heldout
from mebus.kits import ROOT


def library_cells(path: Path) -> list[str]:
    if not path.is_file():
        raise heldout.CheckError(f"{path} is missing")
    cells = re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', path.read_text(), re.MULTILINE)
    if not cells:
        raise heldout.CheckError(f"{path} holds no cell")
    return cells


def _write(out_dir: Path, name: str, report: dict) -> None:
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{name}.json").write_text(json.dumps(report, indent=1))


def print_heldout(report: dict) -> None:
    worst = report["worst"]
    print(f"heldout {report['kit']} {report['corner']}: {report['points']} points, worst "
          f"{worst['percent']:+.2f}% ({worst['error_ps']:+.2f} ps, {worst['ratio']:.2f} of the bound) at "
          f"{worst['cell']} {worst['kind']} {worst['key']}, slew {worst['slew_ps']:.1f} ps, "
          f"load {worst['load_fF']:.2f} fF: {'pass' if report['passed'] else 'FAIL'}")
    print("  signed error (%)   count")
    for item in report["histogram"]:
        low = "-inf" if item["from"] is None else f"{item['from']:g}"
        high = "+inf" if item["to"] is None else f"{item['to']:g}"
        print(f"  [{low:>5}, {high:>5})  {'#' * min(item['count'], 60)} {item['count']}")
    for key, item in sorted(report["per_arc"].items()):
        print(f"  {key:<45} worst {item['percent']:+7.2f}%  {item['error_ps']:+8.2f} ps")
    for item in report["max_capacitance"]:
        print(f"  max_capacitance {item['cell']} {item['kind']}: transition {item['transition'] * 1e12:.1f} ps "
              f"at {item['load'] * 1e15:.2f} fF, limit {item['max_transition'] * 1e12:.1f} ps")


def run_checks(kit, corner: str, jobs: int) -> int:
    out_dir = ROOT / "build" / "check" / kit.name / corner
    library = ROOT / "build" / "lib" / kit.name / corner / f"mebus_{kit.name}_{corner}.lib"
    netlist_dir = ROOT / "build" / "check" / "netlists" / kit.name / corner
    failed = False

    try:
        cells = library_cells(library)
        report = heldout.check_corner(kit, corner, cells, library, jobs, netlist_dir)
        print_heldout(report)
    except Exception as error:
        if not isinstance(error, heldout.CheckError):
            traceback.print_exc()
        print(f"heldout {kit.name} {corner}: FAIL: {error}")
        report = {"check": "heldout", "kit": kit.name, "corner": corner, "passed": False, "error": str(error)}
        cells = None
    _write(out_dir, "heldout", report)
    failed |= not report["passed"]

    try:
        if cells is None:
            raise heldout.CheckError("the held-back check did not run, so no fresh netlist exists")
        netlists = {name: netlist_dir / f"{name}.spice" for name in cells}
        report = cpin.check_corner(kit, corner, cells, library, netlists)
        for name, row in report["cells"].items():
            print(f"cpin_ac {kit.name} {corner} {name}: charge {row['charge_fF']:.3f} fF, "
                  f"AC {row['ac_fF']:.3f} fF ({row['error_pct']:+.1f}%): {'pass' if row['passed'] else 'FAIL'}")
    except Exception as error:
        if not isinstance(error, heldout.CheckError):
            traceback.print_exc()
        print(f"cpin_ac {kit.name} {corner}: FAIL: {error}")
        report = {"check": "cpin_ac", "kit": kit.name, "corner": corner, "passed": False, "error": str(error)}
    _write(out_dir, "cpin_ac", report)
    failed |= not report["passed"]
    return 1 if failed else 0
