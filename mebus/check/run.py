"""mebus check: the project's own checks at one corner, with their reports."""

from __future__ import annotations

import json
import re
import traceback
from pathlib import Path

from mebus import ROOT
from mebus.check import cpin, heldout, kitmedian, stapair
from mebus.check.pending import early_release_rows, omitted_arcs
from mebus.liberty.header import read_header


def library_cells(path: Path) -> list[str]:
    if not path.is_file():
        raise heldout.CheckError(f"{path} is missing")
    cells = re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', path.read_text(), re.MULTILINE)
    if not cells:
        raise heldout.CheckError(f"{path} holds no cell")
    return cells


RENDERINGS = ("", ".external", ".early")


def cell_libraries(folder: Path) -> list[str]:
    """Cells of a corner folder that have all three of their own Liberty files."""
    return sorted(path.name[:-len(".lib")] for path in folder.glob("*.lib")
                  if not path.name.startswith("mebus_") and path.name.count(".") == 1
                  and all((folder / f"{path.name[:-len('.lib')]}{suffix}.lib").is_file() for suffix in RENDERINGS))


def merge_cells(kit_name: str, corner: str, cell_dir: Path, out_dir: Path) -> Path:
    """The three renderings of every cell in cell_dir merged into out_dir, as make merges them."""
    from mebus.liberty.merge import LibertyError, merge_libraries
    cells = cell_libraries(cell_dir)
    if not cells:
        raise heldout.CheckError(f"{cell_dir} holds no cell with its three Liberty files; run mebus char "
                                 "and mebus liberty first")
    texts = {}
    for suffix in RENDERINGS:
        target = out_dir / f"mebus_{kit_name}_{corner}{suffix}.lib"
        try:
            texts[target] = merge_libraries([cell_dir / f"{cell}{suffix}.lib" for cell in cells], target.stem)
        except LibertyError as error:
            raise heldout.CheckError(str(error)) from None
    out_dir.mkdir(parents=True, exist_ok=True)
    for target, text in texts.items():
        target.write_text(text)
    library = out_dir / f"mebus_{kit_name}_{corner}.lib"
    print(f"check {kit_name} {corner}: no merged library in {cell_dir}, so the cells' own files "
          f"({', '.join(cells)}) are merged into {library}")
    return library


def _write(out_dir: Path, name: str, report: dict) -> None:
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{name}.json").write_text(json.dumps(report, indent=1))


def starts_text(item: dict) -> str:
    """One enable point: both starts beside the late and the early table, in delay and in slew."""
    parts = []
    for key, label in (("delay", "delay"), ("slew_out", "slew")):
        figures = item[key]
        parts.append(f"{label} DC start {figures['dc'] * 1e12:.2f}, driven {figures['driven'] * 1e12:.2f}, "
                     f"late table {figures['late'] * 1e12:.2f}, early table {figures['early'] * 1e12:.2f} ps")
    edge = f"; output {item['v_out_at_edge']:.3f} V before the edge" if "v_out_at_edge" in item else ""
    return f"at {item['slew'] * 1e12:.1f} ps, {item['load'] * 1e15:.3f} fF: " + "; ".join(parts) + edge


def release_text(item: dict) -> str:
    delay, slew = item["delay"], item["slew_out"]
    return (f"{item['cell']} {item['kind']} at {item['slew'] * 1e12:.1f} ps, {item['load'] * 1e15:.3f} fF, "
            f"released {item['ahead'] * 1e9:.1f} ns ahead: delay {delay['early_release'] * 1e12:.2f} against "
            f"{delay['at_ramp'] * 1e12:.2f} ps, slew {slew['early_release'] * 1e12:.2f} against "
            f"{slew['at_ramp'] * 1e12:.2f} ps at the ramp{': SLOWER' if item['slower'] else ''}")


def worst_text(worst: dict) -> str:
    rendering = "" if worst["rendering"] == "both" else f" ({worst['rendering']})"
    return (f"{worst['percent']:+.2f}% ({worst['error_ps']:+.2f} ps, {worst['ratio']:.2f} of the bound) at "
            f"{worst['cell']} {worst['kind']} {worst['key']}{rendering}, slew {worst['slew_ps']:.1f} ps, "
            f"load {worst['load_fF']:.2f} fF")


def print_heldout(report: dict) -> None:
    print(f"heldout {report['kit']} {report['corner']}: {report['points']} points, worst "
          f"{worst_text(report['worst'])}: {'pass' if report['passed'] else 'FAIL'}")
    for rendering, worst in report["renderings"].items():
        print(f"  {rendering} rendering: worst {worst_text(worst)}")
    print("  signed error (%)   count")
    for item in report["histogram"]:
        low = "-inf" if item["from"] is None else f"{item['from']:g}"
        high = "+inf" if item["to"] is None else f"{item['to']:g}"
        print(f"  [{low:>5}, {high:>5})  {'#' * min(item['count'], 60)} {item['count']}")
    for key, item in sorted(report["per_arc"].items()):
        print(f"  {key:<52} worst {item['percent']:+7.2f}%  {item['error_ps']:+8.2f} ps")
    for item in report["max_capacitance"]:
        kind, value = max(item["transitions"].items(), key=lambda pair: pair[1])
        side = "within" if item["reached"] else "at or below"
        print(f"  max_capacitance {item['cell']}: {kind} slew {value * 1e12:.1f} ps at {item['load'] * 1e15:.2f} fF "
              f"and input slew {item['slew'] * 1e12:.1f} ps, must be {side} max_transition "
              f"{item['max_transition'] * 1e12:.1f} ps (5% or 2 ps)")
    rows = [item for item in report["enable"] if item["source"] == "rows"]
    print(f"  enable points from both starts in the table decks: {len(rows)}; with the whole driven history:")
    for item in report["enable"]:
        if item["source"] == "prefix":
            print(f"    {item['cell']} {item['kind']} {starts_text(item)}")
    for item in report["early_release"]:
        print(f"  early release {release_text(item)}")
    for key, item in sorted(report["left_out"].items()):
        text = (f"worst {worst_text(item['worst'])} over {item['points']} points" if item["worst"]
                else "no table point")
        print(f"  left out of the library, measured from its JSON: {key}: {text}")
        for entry in item["enable"]:
            if entry["source"] == "prefix":
                print(f"    {starts_text(entry)}")
    if not report["passed"]:
        print(f"heldout {report['kit']} {report['corner']}: numbers outside the bound: {report['points_outside']} "
              f"table points, {len(report['max_capacitance_misses'])} max_capacitance points")


def early_release_listing(items: list[dict], listed: set[tuple[str, str]]) -> dict:
    """Every enable edge that a hold released early made slower must stand in signoff/pending
    as mebus:early-release:KIT/CORNER/CELL/KIND, and every such row must still miss."""
    if not items:
        raise heldout.CheckError("no early release was run")
    missed = {(item["cell"], item["kind"]) for item in items if item["slower"]}
    run = {(item["cell"], item["kind"]) for item in items}
    unlisted = sorted(missed - listed)
    stale = sorted(listed - missed)
    return {"passed": not unlisted and not stale, "points": len(items), "misses": sorted(missed),
            "unlisted": unlisted, "stale": stale, "not_run": sorted(listed - run)}


def print_early_release(report: dict) -> None:
    print(f"early-release {report['kit']} {report['corner']}: {report['points']} points, "
          f"{len(report['misses'])} slower than the release at the ramp: {'pass' if report['passed'] else 'FAIL'}")
    for cell, kind in report["unlisted"]:
        print(f"  {cell} {kind} is slower with the early release but not listed as "
              f"mebus:early-release:{report['kit']}/{report['corner']}/{cell}/{kind}")
    for cell, kind in report["stale"]:
        print(f"  mebus:early-release:{report['kit']}/{report['corner']}/{cell}/{kind} is listed but does not miss")


def print_cpin(report: dict) -> None:
    for name, row in report["cells"].items():
        print(f"cpin_ac {report['kit']} {report['corner']} {name}: charge {row['charge_fF']:.3f} fF, "
              f"AC {row['ac_fF']:.3f} fF ({row['error_pct']:+.1f}%): {'pass' if row['passed'] else 'FAIL'}")


def print_kit_median(report: dict) -> None:
    print(f"kit-median {report['kit']} {report['corner']}: {report['median_external_pct']:.2f}% at equal "
          f"external load ({report['median_index_pct']:.2f}% at equal index) over {report['entries']} entries, "
          f"limit {report['limit_pct']:g}%: {'pass' if report['passed'] else 'FAIL'}")
    for name, item in report["cells"].items():
        caps = report["pin_capacitance"][name]
        print(f"  {name}: median {item['median_external_pct']:.2f}% at equal external load "
              f"({item['median_index_pct']:.2f}% at equal index) over {item['entries']} entries, "
              f"output capacitance ours {caps['ours_fF'][0]:.3f}/{caps['ours_fF'][1]:.3f} fF, "
              f"kit {caps['kit_fF'][0]:.3f}/{caps['kit_fF'][1]:.3f} fF")
    for name, keys in sorted(report.get("not_in_kit", {}).items()):
        print(f"  {name}: not compared, the kit ships no such table: {', '.join(keys)}")


def guarded(name: str, kit, corner: str, out_dir: Path, body, show) -> dict:
    """Run one check; any error is a failed report with its reason, never a pass."""
    try:
        report = body()
        report.update(check=name, kit=kit.name, corner=corner)
        show(report)
    except Exception as error:
        if not isinstance(error, heldout.CheckError):
            traceback.print_exc()
        print(f"{name} {kit.name} {corner}: FAIL: {error}")
        report = {"check": name, "kit": kit.name, "corner": corner, "passed": False, "error": str(error)}
    _write(out_dir, name, report)
    return report


def run_checks(kit, corner: str, jobs: int, library: Path | None = None, results: Path | None = None) -> int:
    # The cells' JSON stays in build/lib whichever merged library is checked, because
    # every cell set shares the per-cell files.
    cell_dir = ROOT / "build" / "lib" / kit.name / corner
    results = Path(results) if results else ROOT / "build" / "check"
    out_dir = results / kit.name / corner
    if library:
        library = Path(library)
    elif (cell_dir / f"mebus_{kit.name}_{corner}.lib").is_file() or not cell_libraries(cell_dir):
        library = cell_dir / f"mebus_{kit.name}_{corner}.lib"
    else:
        library = merge_cells(kit.name, corner, cell_dir, out_dir / "cells")
    netlist_dir = results / "netlists" / kit.name / corner
    reports = []

    def cells() -> list[str]:
        return library_cells(library)

    def heldout_body():
        names = cells()
        omitted = omitted_arcs(ROOT / "signoff" / "pending", kit.name, corner, names)
        return heldout.check_corner(kit, corner, names, library, jobs, netlist_dir, omitted, cell_dir)

    reports.append(guarded("heldout", kit, corner, out_dir, heldout_body, print_heldout))

    def cpin_body():
        if not reports[0]["passed"] and "error" in reports[0]:
            raise heldout.CheckError("the held-back check did not run, so no fresh netlist exists")
        names = cells()
        netlists = {name: netlist_dir / f"{name}.spice" for name in names}
        return cpin.check_corner(kit, corner, names, library, netlists)

    reports.append(guarded("cpin_ac", kit, corner, out_dir, cpin_body, print_cpin))

    # kit tables exist at this corner only when a shipped library has its supply and temperature
    corner_spec = kit.corner(corner)
    kit_library = kit.nearest_liberty(corner_spec)
    kit_header = read_header(kit_library)
    if (abs(kit_header.nom_voltage - corner_spec.vdd) < 1e-6
            and abs(kit_header.nom_temperature - corner_spec.temp) < 1e-6):
        def median_body():
            names = cells()
            return kitmedian.check(library, kit_library, names, kitmedian_output(kit, names),
                                   kit.kit_median_limit)

        reports.append(guarded("kit-median", kit, corner, out_dir, median_body, print_kit_median))

    def release_body():
        if "early_release" not in reports[0]:
            raise heldout.CheckError("the held-back check did not run, so no early release was compared")
        listed = early_release_rows(ROOT / "signoff" / "pending", kit.name, corner)
        return early_release_listing(reports[0]["early_release"], listed)

    reports.append(guarded("early-release", kit, corner, out_dir, release_body, print_early_release))

    # The early library lies beside the late one as NAME.early.lib.
    reports.append(guarded("sta-pair", kit, corner, out_dir, lambda: stapair.check(library, out_dir),
                           stapair.print_report))
    return 0 if all(report["passed"] for report in reports) else 1


CASES = ROOT / "tests" / "cases" / "cases.json"


def run_net_checks(jobs: int, cases: Path = CASES, results: Path | None = None) -> int:
    """The case nets: moments against ngspice AC, capacitance and Elmore against OpenSTA."""
    from mebus.check import acmoments, nets

    out_dir = (Path(results) if results else ROOT / "build" / "check") / "nets"
    reports = []
    for name, body, show in (("ac-moments", lambda: acmoments.check(cases, jobs), acmoments.print_report),
                             ("net-check", lambda: nets.check(cases, log_dir=out_dir), nets.print_report)):
        try:
            report = body()
            report["check"] = name
            show(report)
        except Exception as error:
            if not isinstance(error, heldout.CheckError):
                traceback.print_exc()
            print(f"{name}: FAIL ({error})")
            report = {"check": name, "passed": False, "error": str(error)}
        _write(out_dir, name, report)
        reports.append(report)
    return 0 if all(report["passed"] for report in reports) else 1


def kitmedian_output(kit, cells: list[str]) -> str:
    outputs = {name for cell in cells for name, direction in kit.signal_pins(cell).items() if direction == "output"}
    if len(outputs) != 1:
        raise heldout.CheckError(f"expected one output pin name over the cells, found {sorted(outputs)}")
    return outputs.pop()
