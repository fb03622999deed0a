"""Enable arc delays of a late and early library pair in OpenSTA against our own look-up of their tables."""

from __future__ import annotations

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from mebus import ROOT
from mebus.char.measure import bilinear
from mebus.check.heldout import CheckError, early_path
from mebus.check.nets import log_float, sta_output
from mebus.liberty.header import LibertyError, read_cell
from mebus.liberty.merge import read_library

SCRIPT = ROOT / "sta" / "enable_pair.tcl"
BOUND_REL = 1e-3
BOUND_ABS = 0.01e-12
# OpenSTA keeps slews and capacitances as single-precision floats
FLOAT_TOLERANCE = 1e-6
# The operating point lies this far along the span that every enable table covers
SPAN_SHARE = 0.3
PREFIX = "ENABLEPAIR"
EDGES = ("rise", "fall")
ANALYSES = {"late": "max", "early": "min"}


@dataclass
class StaArc:
    line: int
    cell: str
    related_pin: str
    pin: str
    from_edge: str
    to_edge: str
    when: str | None
    slew: dict[str, float]          # by min, max
    net_capacitance: dict[str, float]
    delay: dict[str, float]


@dataclass
class StaLog:
    libraries: tuple[str, str]
    cells: list[str]
    arcs: list[StaArc]


# OpenSTA log

def parse_log(text: str) -> StaLog:
    """The ENABLEPAIR lines of one run; a garbled, misplaced or missing line is an error."""
    libraries = None
    cells: list[str] = []
    arcs: list[StaArc] = []
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if PREFIX not in line:
            continue
        words = line.split()
        if words[0] != PREFIX or len(words) < 2:
            raise CheckError(f"line {number}: cannot parse '{line}'")
        if ended:
            raise CheckError(f"line {number}: '{line}' follows the end line")
        kind, rest = words[1], words[2:]

        if kind == "library":
            if len(rest) != 2 or libraries is not None:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            libraries = (rest[0], rest[1])
        elif libraries is None:
            raise CheckError(f"line {number}: '{line}' comes before the library line")
        elif kind == "cell":
            if len(rest) != 2 or rest[0] in cells:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            cells.append(rest[0])
        elif kind == "arc":
            if len(rest) < 12:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            cell, related, pin, from_edge, to_edge = rest[:5]
            if cell not in cells:
                raise CheckError(f"line {number}: cell {cell} has no cell line")
            if from_edge not in EDGES or to_edge not in EDGES:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            figures = [log_float(value, "figure", number) for value in rest[5:11]]
            if min(figures[:4]) <= 0:
                raise CheckError(f"line {number}: a slew or capacitance is not positive in '{line}'")
            when = "".join(rest[11:])
            arcs.append(StaArc(number, cell, related, pin, from_edge, to_edge, None if when == "-" else when,
                               dict(zip(("min", "max"), figures[0:2])),
                               dict(zip(("min", "max"), figures[2:4])),
                               dict(zip(("min", "max"), figures[4:6]))))
        elif kind == "end":
            if len(rest) != 1 or log_float(rest[0], "arc count", number) != len(arcs):
                raise CheckError(f"line {number}: the end line counts {' '.join(rest)} arcs, not {len(arcs)}")
            ended = True
        else:
            raise CheckError(f"line {number}: cannot parse '{line}'")

    if not ended:
        raise CheckError("the log has no end line, so OpenSTA stopped early")
    return StaLog(libraries, cells, arcs)


# Libraries

def _plain(value) -> str:
    return str(value.value if isinstance(value, EscapedString) else value)


def rendering(path: Path) -> str:
    """The library's mebus_rendering, which every enable arc must repeat."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise CheckError(f"{path}: cannot parse ({error})") from None
    values = library.get_attributes("mebus_rendering")
    if len(values) != 1:
        raise CheckError(f"{path}: the library gives mebus_rendering {len(values)} times, not once")
    value = _plain(values[0])
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for arc in pin.get_groups("timing"):
                if str(arc["timing_type"]) != "three_state_enable":
                    continue
                given = [_plain(item) for item in arc.get_attributes("mebus_rendering")]
                if given != [value]:
                    raise CheckError(f"{path}: an enable arc of {_plain(cell.args[0])} pin {_plain(pin.args[0])} "
                                     f"gives mebus_rendering {given}, the library {value!r}")
    return value


def _cells(path: Path) -> list[str]:
    try:
        return list(read_library(path).cells)
    except LibertyError as error:
        raise CheckError(str(error)) from None


def enable_tables(cell) -> list[tuple[str, object, str, object]]:
    """(pin, arc, edge, delay table) of every enable arc of a cell read with read_cell."""
    found = []
    for name, pin in cell.pins.items():
        for arc in pin.timing:
            if arc.timing_type != "three_state_enable":
                continue
            for edge in EDGES:
                table = getattr(arc, f"cell_{edge}")
                if table is not None:
                    found.append((name, arc, edge, table))
    return found


def output_capacitance(pin, edge: str) -> float:
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    if value is None:
        raise CheckError(f"pin {pin.name} has no {edge}_capacitance")
    return value


def operating_point(cells: dict) -> tuple[float, float]:
    """Input slew and external load inside every enable table of the late library."""
    tables = [(cell.pins[pin], table) for cell in cells.values() for pin, _, _, table in enable_tables(cell)]
    if not tables:
        raise CheckError("the late library holds no enable arc")
    for _, table in tables:
        if len(table.index_1_si) < 2 or len(table.index_2_si) < 2:
            raise CheckError(f"an enable table ({table.template}) has fewer than two points on an axis")
    low_slew = max(table.index_1_si[0] for _, table in tables)
    high_slew = min(table.index_1_si[-1] for _, table in tables)
    low_load = max(table.index_2_si[0] for _, table in tables)
    high_load = min(table.index_2_si[-1] for _, table in tables)
    if high_slew <= low_slew or high_load <= low_load:
        raise CheckError("the enable tables share no slew and load range")
    largest = max(output_capacitance(pin, edge) for pin, _ in tables for edge in EDGES)
    load = low_load + SPAN_SHARE * (high_load - low_load) - largest
    if load <= 0:
        raise CheckError(f"no positive external load inside every enable table ({load:.3g} F)")
    return low_slew + SPAN_SHARE * (high_slew - low_slew), load


def _same_when(liberty: str | None, opensta: str | None) -> bool:
    def plain(text):
        return "".join(text.split()) if text else None
    return plain(liberty) == plain(opensta)


def library_arc(cell, arc: StaArc, source: str):
    """The one enable arc of the cell that an OpenSTA line reports, with its delay table."""
    matches = [(pin, entry, table) for pin, entry, edge, table in enable_tables(cell)
               if pin == arc.pin and entry.related_pin == arc.related_pin and edge == arc.to_edge
               and _same_when(entry.when, arc.when)]
    if len(matches) != 1:
        raise CheckError(f"line {arc.line}: {len(matches)} enable arcs of {arc.cell} in the {source} library match "
                         f"{arc.related_pin} to {arc.pin} {arc.to_edge} when {arc.when}")
    return matches[0]


# Comparison

def compare(opensta: float, ours: float) -> dict:
    bound = max(BOUND_REL * abs(ours), BOUND_ABS)
    error = opensta - ours
    return {"opensta": opensta, "table": ours, "error_ps": error * 1e12,
            "error_pct": 100.0 * error / ours if ours else None, "bound_ps": bound * 1e12,
            "ratio": abs(error) / bound, "passed": abs(error) <= bound}


def _close(opensta: float, ours: float) -> bool:
    return abs(opensta - ours) <= FLOAT_TOLERANCE * abs(ours)


def judge(log: StaLog, names: list[str], pairs: dict[str, dict], slew: float, load: float) -> dict:
    """Every reported arc against both tables; pairs holds the late and early read_cell of each cell."""
    if sorted(log.cells) != sorted(names):
        raise CheckError(f"OpenSTA instantiated {log.cells}, the library holds {names}")
    rows = []
    seen = set()
    for arc in log.arcs:
        key = (arc.cell, arc.related_pin, arc.pin, arc.to_edge, arc.when)
        if key in seen:
            raise CheckError(f"line {arc.line}: {arc.cell} {arc.related_pin} to {arc.pin} {arc.to_edge} "
                             f"is reported twice")
        seen.add(key)
        for bound, analysis in ANALYSES.items():
            cell = pairs[arc.cell][bound]
            pin_name, _, table = library_arc(cell, arc, bound)
            pin = cell.pins[pin_name]
            own = output_capacitance(pin, arc.to_edge)
            # OpenSTA gives the net capacitance only as the least and greatest over both edges,
            # so each is held to the load plus the library's pin capacitance of that edge.
            extremes = {"min": min(output_capacitance(pin, edge) for edge in EDGES),
                        "max": max(output_capacitance(pin, edge) for edge in EDGES)}
            if not _close(arc.slew[analysis], slew):
                raise CheckError(f"line {arc.line}: OpenSTA holds a {analysis} slew of {arc.slew[analysis]:.6g} s "
                                 f"on {arc.related_pin}, not the {slew:.6g} s it was given")
            for side, extreme in extremes.items():
                if not _close(arc.net_capacitance[side], load + extreme):
                    raise CheckError(f"line {arc.line}: OpenSTA's {side} net capacitance on {arc.pin} is "
                                     f"{arc.net_capacitance[side]:.6g} F, not the load plus the {bound} library's "
                                     f"pin capacitance ({load + extreme:.6g} F)")
            total = load + own
            ours = bilinear(table.index_1_si, table.index_2_si, table.values_si, slew, total)
            rows.append({"cell": arc.cell, "arc": f"{arc.related_pin} to {arc.pin} {arc.to_edge}",
                         "when": arc.when, "bound": bound, "analysis": analysis, "slew": slew, "load": total,
                         **compare(arc.delay[analysis], ours)})

    for name in names:
        wanted = {(name, entry.related_pin, pin, edge) for pin, entry, edge, _ in enable_tables(pairs[name]["late"])}
        reported = {key[:4] for key in seen if key[0] == name}
        if not reported:
            raise CheckError(f"OpenSTA reports no enable arc of {name}")
        if wanted != reported:
            raise CheckError(f"{name}: the library's enable arcs {sorted(wanted)} are not the reported "
                             f"{sorted(reported)}")
    return {"arcs": rows, "worst": max(rows, key=lambda row: row["ratio"]),
            "passed": all(row["passed"] for row in rows)}


# Run

def run_sta(late: Path, early: Path, slew: float, load: float, work: Path, log_path: Path,
            program: str = "sta", script: Path = SCRIPT) -> str:
    executable = shutil.which(program)
    if executable is None:
        raise CheckError(f"OpenSTA ({program}) is not on PATH")
    if not Path(script).is_file():
        raise CheckError(f"{script} is missing")
    # OpenSTA runs in the work folder's parent, so every path it is given is absolute
    env = dict(os.environ, MEBUS_LATE=str(Path(late).resolve()), MEBUS_EARLY=str(Path(early).resolve()),
               MEBUS_WORK=str(Path(work).resolve()), MEBUS_SLEW=repr(slew), MEBUS_LOAD=repr(load))
    log_path.parent.mkdir(parents=True, exist_ok=True)
    command = [executable, "-no_init", "-no_splash", "-exit", str(Path(script).resolve())]
    # no time limit in seconds: limits are counts in this project, and a hung run is left to CI's own
    result = subprocess.run(command, env=env, cwd=work.parent, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    return sta_output(result, log_path)


def check(late: Path, out_dir: Path, early: Path | None = None, program: str = "sta",
          script: Path = SCRIPT) -> dict:
    late = Path(late)
    early = Path(early) if early is not None else early_path(late)
    for bound, path in (("late", late), ("early", early)):
        if not path.is_file():
            raise CheckError(f"the {bound} library {path} is missing")
        found = rendering(path)
        if found != bound:
            raise CheckError(f"{path} is given as the {bound} library but is the {found!r} rendering")

    names = _cells(late)
    early_names = _cells(early)
    if early_names != names:
        raise CheckError(f"{early} holds {early_names}, {late} holds {names}")
    try:
        pairs = {name: {"late": read_cell(late, name), "early": read_cell(early, name)} for name in names}
    except (LibertyError, KeyError) as error:
        raise CheckError(str(error)) from None
    slew, load = operating_point({name: pair["late"] for name, pair in pairs.items()})

    log_path = out_dir / "sta-pair.sta.log"
    text = run_sta(late, early, slew, load, out_dir / "sta-pair", log_path, program, script)
    log = parse_log(text)
    if log.libraries[0] == log.libraries[1]:
        raise CheckError(f"both files are library {log.libraries[0]}")
    report = judge(log, names, pairs, slew, load)
    report.update(late=str(late), early=str(early), libraries=list(log.libraries), cells=names, slew=slew,
                  load=load, bound_pct=BOUND_REL * 100, bound_ps=BOUND_ABS * 1e12, log=str(log_path))
    return report


def print_report(report: dict) -> None:
    worst = report["worst"]
    print(f"sta-pair {report['kit']} {report['corner']}: {len(report['arcs'])} enable delays over "
          f"{len(report['cells'])} cells at {report['slew'] * 1e12:.1f} ps and {report['load'] * 1e15:.3f} fF, "
          f"worst {worst['error_ps']:+.4f} ps ({worst['ratio']:.2f} of the bound) in {worst['cell']} {worst['arc']} "
          f"{worst['bound']}: {'pass' if report['passed'] else 'FAIL'}")
