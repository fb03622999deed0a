"""Characterisation of one corner: DC, grid, refinement and tables."""

from __future__ import annotations

import json
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from mebus.char import dc, measure
from mebus.char.bench import CellInfo
from mebus.char.tran import (DISABLE, DRIVEN, ENABLE, KINDS, MAX_LOADS, Row, Setup, Thresholds, pack,
                              state_deck, state_key, tran_deck)
from mebus.liberty.header import read_cell, read_header
from mebus.model import (Cell, DisableLoad, InternalPower, Leakage, Pin, Table, Timing,
                         save_cell)
from mebus.progress import Progress
from mebus.spice.runner import SpiceError, run_many

DISABLE_RATIO = 10.0
DISABLE_CRITERION = 0.10
PROBE_REL = 0.01
PROBE_ABS = 0.5e-12
MAX_ADDED = 12
MAX_REFINE = 6
# The disable index refines on rows of one load, so it may take more rounds and points.
MAX_DISABLE_ADDED = 24
MAX_DISABLE_REFINE = 6
PROBE_AT = 0.3
MAX_RERUNS = 3
ROWS_PER_DECK = 4
SNAP = 1e-18            # grid values are rounded to attoseconds and attofarads


class CharError(Exception):
    pass


@dataclass
class Counters:
    decks: int = 0
    cached: int = 0
    transients: int = 0
    model_loads: int = 0
    wall: float = 0.0

    def add(self, result: dict, transients: int) -> None:
        self.decks += 1
        if result.get("_cached"):
            self.cached += 1
        else:
            self.model_loads += 1
            self.transients += transients


def snap(value: float) -> float:
    return round(value / SNAP) * SNAP


def cell_info(kit, name: str, netlist: Path | None = None) -> CellInfo:
    netlist = netlist or kit.netlist(name)
    ports = kit.ports(netlist, name)
    pins = kit.signal_pins(name)
    inputs = [port for port in ports if pins.get(port) == "input"]
    outputs = [port for port in ports if pins.get(port) == "output"]
    if len(outputs) != 1:
        raise CharError(f"{name}: expected one output, found {outputs}")
    supplies = {supply.name: supply.rail for supply in kit.supplies}
    return CellInfo(name=name, netlist=netlist, ports=ports, inputs=inputs, output=outputs[0],
                    supplies=supplies)


def thresholds_of(header) -> Thresholds:
    return Thresholds(input_pct=header.input_threshold_pct_rise, output_pct=header.output_threshold_pct_rise,
                      lower_pct=header.slew_lower_threshold_pct_rise, upper_pct=header.slew_upper_threshold_pct_rise,
                      derate=header.slew_derate_from_library)


def _check_thresholds(header) -> None:
    pairs = [("input_threshold_pct_rise", "input_threshold_pct_fall"),
             ("output_threshold_pct_rise", "output_threshold_pct_fall"),
             ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
             ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")]
    for rise, fall in pairs:
        if getattr(header, rise) != getattr(header, fall):
            raise CharError(f"{header.path}: {rise} and {fall} differ, which the bench does not support")


def kit_grid(kit_cell, output: str) -> tuple[list[float], list[float]]:
    """Kit slew index and the external load index (kit index less the kit's pin capacitance)."""
    pin = kit_cell.pins[output]
    slews, loads = set(), set()
    for arc in pin.timing:
        for name, cap in (("cell_rise", pin.rise_capacitance), ("cell_fall", pin.fall_capacitance)):
            table = getattr(arc, name)
            if table is None or len(table.index_2_si) < 2:
                continue
            own = cap if cap is not None else pin.capacitance
            if own is None:
                raise CharError(f"{kit_cell.name}: the kit gives {output} no capacitance")
            slews.update(snap(value) for value in table.index_1_si)
            loads.update(snap(value - own) for value in table.index_2_si)
    if not slews or not loads:
        raise CharError(f"{kit_cell.name}: the kit has no two-axis timing table on {output}")
    if min(loads) <= 0:
        raise CharError(f"{kit_cell.name}: the kit index less its pin capacitance is not positive")
    return sorted(slews), sorted(loads)


class Points:
    """Every simulated point of one cell, by edge kind. Enable points come from two starts:
    `driven` holds the DC start of every driven edge, `history` the driven history's."""

    def __init__(self):
        self.driven: dict[str, dict[tuple[float, float], dict]] = {kind: {} for kind in DRIVEN}
        self.history: dict[str, dict[tuple[float, float], dict]] = {kind: {} for kind in ENABLE}
        self.disable: dict[str, dict[float, dict]] = {kind: {} for kind in DISABLE}
        self.zcap: list[dict] = []

    def take(self, result: dict) -> list[Row]:
        """Store a deck's results; return the rows that have not settled."""
        unsettled = []
        self.zcap += result["zcap"]
        for row in result["rows"]:
            if not all(entry["settled"] for entry in row["results"]):
                spec = row["row"]
                unsettled.append(Row(spec["slew"], spec["loads"], 2 * spec["stretch"], spec["edge"],
                                     tuple(spec["kinds"]), spec["tag"]))
                continue
            for entry in row["results"]:
                key = (snap(entry["slew"]), snap(entry["load"]))
                if entry["kind"] in DISABLE:
                    self.disable[entry["kind"]][snap(entry["slew"])] = entry
                elif entry["start"] == "driven":
                    self.history[entry["kind"]][key] = entry
                else:
                    self.driven[entry["kind"]][key] = entry
        return unsettled

    def has(self, kind: str, slew: float, load: float | None = None) -> bool:
        """Whether a point of one edge kind has run (from both starts for an enable kind); a
        disable point has a slew only."""
        if kind in DISABLE:
            return slew in self.disable[kind]
        found = (slew, load) in self.driven[kind]
        return found and ((slew, load) in self.history[kind] if kind in ENABLE else True)

    def value(self, kind: str, key: str, bound: str, slew: float, load: float) -> float:
        """A table entry: the DC start's, or for an enable edge the larger (late) or smaller
        (early) of both starts. Energy tables keep the DC start (bound dc)."""
        dc_value = self.driven[kind][(slew, load)][key]
        if kind not in ENABLE or bound == "dc":
            return dc_value
        driven_value = self.history[kind][(slew, load)][key]
        if bound == "late":
            return max(dc_value, driven_value)
        if bound == "early":
            return min(dc_value, driven_value)
        raise CharError(f"bound is late, early or dc, not {bound!r}")


def _probes(axis: list[float]) -> list[tuple[float, float, float]]:
    """The t = 0.3 point of every interval, with the interval ends."""
    return [(snap(low + PROBE_AT * (high - low)), low, high) for low, high in zip(axis, axis[1:])]


def probe_points(slews: list[float], loads: list[float], done: set,
                 full: tuple[bool, bool] = (False, False)) -> list[tuple]:
    """Probes of the intervals not probed yet, as (slew, load, axis).

    Each new interval is probed near t = 0.3 on the grid lines of the other axis, where
    bilinear interpolation of a convex curve misses most, and every table cell of a new
    slew interval at its centre. An axis that is full (slew, load) gets no probe, because
    a miss there could add no point.
    """
    slew_probes = [] if full[0] else [p for p in _probes(slews) if ("s", p[1], p[2]) not in done]
    load_probes = [] if full[1] else [p for p in _probes(loads) if ("l", p[1], p[2]) not in done]
    load_centres = [snap((a + b) / 2) for a, b in zip(loads, loads[1:])]
    points = []
    for value, low, high in slew_probes:
        points += [(value, load, "s") for load in loads]
        middle = snap((low + high) / 2)
        points += [(middle, load, "c") for load in load_centres]
        done.add(("s", low, high))
    for slew in slews:
        points += [(slew, p[0], "l") for p in load_probes]
    for _, low, high in load_probes:
        done.add(("l", low, high))
    return points


def disable_probes(slews: list[float], done: set) -> list[float]:
    """The t = 0.3 point and the midpoint of every disable interval not probed yet."""
    found = []
    for value, low, high in _probes(slews):
        if (low, high) not in done:
            done.add((low, high))
            found += [value, snap((low + high) / 2)]
    return found


def plan_rows(points: Points, wanted: dict[str, dict[float, set]]) -> list[Row]:
    """Rows that run every wanted point (kind -> slew -> loads, no load for a disable kind)
    that has not run yet. At each slew the loads that the same kinds want share a row."""
    rows = []
    for slew in sorted({slew for by_slew in wanted.values() for slew in by_slew}):
        kinds_at = {}
        for kind in DRIVEN:
            for load in wanted.get(kind, {}).get(slew, ()):
                if not points.has(kind, slew, load):
                    kinds_at.setdefault(load, set()).add(kind)
        groups: dict[tuple, list[float]] = {}
        for load in sorted(kinds_at):
            groups.setdefault(tuple(kind for kind in KINDS if kind in kinds_at[load]), []).append(load)
        rows += [Row(slew, loads, kinds=kinds) for kinds, loads in sorted(groups.items())]
        disable = tuple(kind for kind in DISABLE if slew in wanted.get(kind, {}) and not points.has(kind, slew))
        if disable:
            rows.append(Row(slew, [], kinds=disable))
    return rows


def table_values(points: Points, kind: str, key: str, slews, loads, bound: str = "late") -> list[list[float]]:
    return [[points.value(kind, key, bound, s, l) for l in loads] for s in slews]


def kind_table(points: Points, grid: "Grid", key: str, bound: str = "late") -> Table:
    """One table of an edge kind on that kind's own index."""
    return Table(list(grid.slews), list(grid.loads),
                 table_values(points, grid.kind, key, grid.slews, grid.loads, bound))


def bounds(kind: str) -> tuple[str, ...]:
    return ("late", "early") if kind in ENABLE else ("late",)


def table_name(kind: str, key: str, bound: str = "late") -> str:
    """The Liberty table of an edge kind's figure, with the rendering for an enable kind."""
    edge = "rise" if kind in ("comb_rise", "en_rise", "dis_low") else "fall"
    name = f"cell_{edge}" if key == "delay" else f"{edge}_transition"
    return f"{name} ({bound})" if kind in ENABLE else name


def misses(points: Points, kind: str, slews, loads, probes, details: dict | None = None) -> tuple[dict, dict, dict]:
    """Probes where bilinear interpolation of one edge kind's tables misses, with the miss as a
    multiple of the allowed 1% or 0.5 ps (the largest over its written tables, both
    renderings): slew probes by slew, load probes by load and cell centres by (slew, load).
    `details`, when given, gets the worst table and point of each miss by (axis, where)."""
    if kind not in DRIVEN:
        raise CharError(f"{kind} has no two-axis tables")
    found = {"s": {}, "l": {}, "c": {}}
    for key, bound in [(key, bound) for key in ("delay", "slew_out") for bound in bounds(kind)]:
        values = table_values(points, kind, key, slews, loads, bound)
        for slew, load, axis in probes:
            simulated = points.value(kind, key, bound, slew, load)
            predicted = measure.bilinear(slews, loads, values, slew, load)
            ratio = abs(predicted - simulated) / max(PROBE_REL * abs(simulated), PROBE_ABS)
            if ratio <= 1:
                continue
            where = {"s": slew, "l": load, "c": (slew, load)}[axis]
            if ratio > found[axis].get(where, 0.0):
                found[axis][where] = ratio
                if details is not None:
                    details[(axis, where)] = {"table": table_name(kind, key, bound), "slew": slew, "load": load}
    return found["s"], found["l"], found["c"]


def interval_of(axis: list[float], value: float) -> tuple[float, float]:
    for low, high in zip(axis, axis[1:]):
        if low < value < high:
            return low, high
    raise CharError(f"probe {value:g} lies in no interval of the index")


def disable_misses(points: Points, kind: str, slews: list[float], probes: list[float],
                   details: dict | None = None) -> dict[float, float]:
    """Probe slews where linear interpolation of a disable table misses, with the miss as a
    multiple of the allowed 1% or 0.5 ps."""
    if kind not in DISABLE:
        raise CharError(f"{kind} is not a disable kind")
    missed = {}
    ys = [points.disable[kind][s]["delay"] for s in slews]
    for slew in probes:
        predicted = float(_interp1(slews, ys, slew))
        simulated = points.disable[kind][slew]["delay"]
        ratio = abs(predicted - simulated) / max(PROBE_REL * abs(simulated), PROBE_ABS)
        if ratio > 1:
            missed[slew] = ratio
            if details is not None:
                details[("s", slew)] = {"table": table_name(kind, "delay"), "slew": slew, "load": None}
    return missed


def worst_first(axis: list[float], missed: dict[float, float], room: int) -> list[float]:
    """Midpoints of the intervals with the largest misses, at most `room` of them, so a
    full axis keeps its worst misses rather than its lowest intervals."""
    scores = {}
    for slew, ratio in missed.items():
        for midpoint in split(axis, {slew}):
            scores[midpoint] = max(ratio, scores.get(midpoint, 0.0))
    ranked = sorted((point for point in scores if point not in axis), key=lambda point: (-scores[point], point))
    return ranked[:max(room, 0)]


def split(axis: list[float], probes: set) -> set:
    """Midpoints of the intervals that hold a missed probe, one point an interval."""
    return {snap(sum(interval_of(axis, value)) / 2) for value in probes}


def _interp1(xs, ys, x):
    table = [[y, y] for y in ys]
    return measure.bilinear(xs, [0.0, 1.0], table, x, 0.0)


@dataclass
class Grid:
    """The index of one edge kind's tables. A disable kind's tables are flat over load, so its
    grid has slews only."""
    kind: str
    slews: list[float]
    loads: list[float]
    added: dict = field(default_factory=lambda: {"slew": 0, "load": 0})
    probed: set = field(default_factory=set)
    # misses whose interval has no point yet, by axis: probe value -> ratio
    missed: dict = field(default_factory=lambda: {"slew": {}, "load": {}})
    # the worst table and point behind each of those misses
    where: dict = field(default_factory=lambda: {"slew": {}, "load": {}})

    @property
    def cap(self) -> int:
        return MAX_ADDED if self.kind in DRIVEN else MAX_DISABLE_ADDED

    @property
    def rounds(self) -> int:
        return MAX_REFINE if self.kind in DRIVEN else MAX_DISABLE_REFINE

    def probe(self) -> list[tuple]:
        """Probe points (slew, load, axis) of the intervals not probed yet; a disable probe
        has no load."""
        if self.kind in DISABLE:
            if self.added["slew"] >= self.cap:
                return []
            return [(slew, None, "s") for slew in disable_probes(self.slews, self.probed)]
        full = (self.added["slew"] >= self.cap, self.added["load"] >= self.cap)
        return probe_points(self.slews, self.loads, self.probed, full)

    def waiting(self) -> bool:
        """Misses are left that an axis with room could still split."""
        return any(found and self.added[axis] < self.cap for axis, found in self.missed.items())

    def grow(self, points: Points, probes: list[tuple]) -> bool:
        """Judge the probes, and split the intervals with the largest misses so far, at most
        half the room left on an axis in one round, so later rounds can still split worse
        misses that the new intervals show. Returns whether the grid grew."""
        details = {}
        if self.kind in DISABLE:
            found = {"slew": disable_misses(points, self.kind, self.slews, [slew for slew, _, _ in probes], details)}
            origin = {"slew": {slew: ("s", slew) for slew in found["slew"]}}
        else:
            slew_misses, load_misses, centres = misses(points, self.kind, self.slews, self.loads, probes, details)
            origin = {"slew": {slew: ("s", slew) for slew in slew_misses},
                      "load": {load: ("l", load) for load in load_misses}}
            # A centre whose load interval misses along load too is bent by load, and splitting
            # its slew interval would spend the slew cap on it.
            bent = {interval_of(self.loads, value) for value in list(load_misses) + list(self.missed["load"])}
            for (slew, load), ratio in centres.items():
                axis, value, pool = (("load", load, load_misses) if interval_of(self.loads, load) in bent
                                     else ("slew", slew, slew_misses))
                if ratio > pool.get(value, 0.0):
                    pool[value] = ratio
                    origin[axis][value] = ("c", (slew, load))
            found = {"slew": slew_misses, "load": load_misses}
        grew = False
        for axis_name, new_misses in found.items():
            pool = self.missed[axis_name]
            for value, ratio in new_misses.items():
                if ratio > pool.get(value, 0.0):
                    pool[value] = ratio
                    self.where[axis_name][value] = details[origin[axis_name][value]]
            axis = self.slews if axis_name == "slew" else self.loads
            room = self.cap - self.added[axis_name]
            new = worst_first(axis, pool, (room + 1) // 2)
            split_now = set(new)
            self.missed[axis_name] = {value: ratio for value, ratio in pool.items()
                                      if not split(axis, {value}) & split_now}
            self.where[axis_name] = {value: spot for value, spot in self.where[axis_name].items()
                                     if value in self.missed[axis_name]}
            self.added[axis_name] += len(new)
            if axis_name == "slew":
                self.slews = sorted(set(self.slews) | split_now)
            else:
                self.loads = sorted(set(self.loads) | split_now)
            grew = grew or bool(new)
        return grew

    def unresolved(self) -> list[dict]:
        """Misses left without a point when refinement ended."""
        name = {"slew": "slew", "load": "load"} if self.kind in DRIVEN else {"slew": "disable_slew"}
        return [{"kind": self.kind, "axis": name[axis], "value": value, "ratio": ratio,
                 **self.where[axis].get(value, {"table": None, "slew": None, "load": None})}
                for axis in name for value, ratio in sorted(self.missed[axis].items())]

    def wanted(self) -> dict[float, set]:
        return {slew: set(self.loads) for slew in self.slews}


def wanted_points(probes: dict[str, list[tuple]]) -> dict[str, dict[float, set]]:
    """Probe points by kind as plan_rows takes them."""
    wanted: dict[str, dict[float, set]] = {}
    for kind, found in probes.items():
        for slew, load, _ in found:
            loads = wanted.setdefault(kind, {}).setdefault(slew, set())
            if load is not None:
                loads.add(load)
    return wanted


@dataclass
class CellRun:
    info: CellInfo
    setup: Setup
    function: str
    three_state: str
    leakage: list[Leakage]
    points: Points = field(default_factory=Points)
    # the kit's grid, where every kind starts
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)
    grids: dict[str, Grid] = field(default_factory=dict)
    kit_cell: object = None
    unresolved: list[dict] = field(default_factory=list)
    # the driven history's node voltages when the enable ramp starts, by (kind, external load)
    states: dict = field(default_factory=dict)

    def start_grids(self) -> None:
        self.grids = {kind: Grid(kind, list(self.slews), list(self.loads) if kind in DRIVEN else [])
                      for kind in KINDS}


def _run_states(kit, corner, runs: list[CellRun], rows_by_cell: dict, phase: str, jobs: int,
                counters: Counters) -> None:
    """Run the driven history up to the enable edge at every load of these rows that has no
    state yet, MAX_LOADS loads of one kind a deck."""
    jobs_list, order = [], []
    for run in runs:
        rows = rows_by_cell.get(run.info.name, [])
        for kind in ENABLE:
            loads = sorted({load for row in rows if kind in row.kinds for load in row.loads})
            need = [load for load in loads if state_key(kind, load) not in run.states]
            for start in range(0, len(need), MAX_LOADS):
                group = [(kind, load) for load in need[start:start + MAX_LOADS]]
                jobs_list.append(state_deck(kit, corner, run.setup, group, f"state-{phase}.{len(order)}"))
                order.append(run)
    progress = Progress(f"char {kit.name} {corner.name}", f"state-{phase}", [run.info.name for run in order])
    for run, result in zip(order, run_many(jobs_list, jobs, progress=progress)):
        counters.add(result, 1)
        for state in result["states"]:
            run.states[state_key(state["kind"], state["load"])] = state


def _run_rows(kit, corner, runs: list[CellRun], rows_by_cell: dict, phase: str, jobs: int,
              counters: Counters) -> None:
    """Run rows, re-running unsettled ones with twice the stop time, at most three times."""
    pending = {name: rows for name, rows in rows_by_cell.items() if rows}
    _run_states(kit, corner, runs, pending, phase, jobs, counters)
    decks: list[str] = []
    for attempt in range(MAX_RERUNS + 1):
        if not pending:
            return
        if attempt == MAX_RERUNS:
            names = ", ".join(pending)
            raise CharError(f"{phase}: rows of {names} did not settle after {MAX_RERUNS} re-runs "
                            f"(last decks: {', '.join(decks)})")
        jobs_list, order = [], []
        for run in runs:
            if run.info.name not in pending:
                continue
            label = phase if attempt == 0 else f"{phase}-rerun{attempt}"
            for number, group in enumerate(pack(pending[run.info.name], ROWS_PER_DECK)):
                zcap = phase == "grid" and attempt == 0 and number == 0
                jobs_list.append(tran_deck(kit, corner, run.setup, group, f"{label}.{number}", with_zcap=zcap,
                                           states=run.states))
                order.append(run)
        progress = Progress(f"char {kit.name} {corner.name}", label, [run.info.name for run in order])
        results = run_many(jobs_list, jobs, progress=progress)
        pending, decks = {}, []
        for run, result in zip(order, results):
            counters.add(result, len(result["rows"]))
            unsettled = run.points.take(result)
            if unsettled:
                pending.setdefault(run.info.name, []).extend(unsettled)
                decks.append(result.get("_deck_path", result.get("_deck", "?")))


def characterise(kit, corner_name: str, cell_names: list[str], jobs: int, out_dir: Path) -> list[Cell]:
    started = time.time()
    corner = kit.corner(corner_name)
    counters = Counters()
    liberty_path = kit.nearest_liberty(corner)
    header = read_header(liberty_path)
    _check_thresholds(header)
    thresholds = thresholds_of(header)
    infos = [cell_info(kit, name) for name in cell_names]

    # DC: logic, on-resistance, leakage
    states = [(info, vector) for info in infos for vector in dc.vectors(info.inputs)]
    progress = Progress(f"char {kit.name} {corner.name}", "dc", [None] + [info.name for info, _ in states])
    results = run_many([dc.dc_deck(kit, corner, infos)] +
                       [dc.leakage_deck(kit, corner, info, vector) for info, vector in states], jobs,
                       progress=progress)
    dc_result, leak_result = results[0], {}
    for result in results:
        counters.add(result, 0)
    for (info, _), result in zip(states, results[1:]):
        leak_result.setdefault(info.name, []).append(result)
    runs = []
    for info in infos:
        rows = dc_result[info.name]
        logic, function, three_state = dc.derive_logic(info, rows)
        r_high, r_low = dc.on_resistance(info, logic, rows, corner.vdd)
        setup = Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION, thresholds)
        leakage = [Leakage(dc.when_string(row["vector"]), row["leakage"]) for row in leak_result[info.name]]
        for item in leakage:
            if item.value <= 0:
                raise CharError(f"{info.name} {item.when}: leakage {item.value} W is not positive")
        run = CellRun(info, setup, function, three_state, leakage)
        kit_cell = read_cell(liberty_path, info.name)
        run.slews, run.loads = kit_grid(kit_cell, info.output)
        run.kit_cell = kit_cell
        runs.append(run)

    # grid: every kind starts on the kit's
    for run in runs:
        run.start_grids()
    _run_rows(kit, corner, runs, {run.info.name: plan_rows(run.points, {kind: grid.wanted() for kind, grid
                                                                           in run.grids.items()})
                                  for run in runs}, "grid", jobs, counters)

    refine(kit, corner, runs, jobs, counters)

    cells = []
    for run in runs:
        cell = build_cell(kit, corner, run, header)
        save_cell(cell, out_dir / f"{cell.name}.json")
        cells.append(cell)

    counters.wall = time.time() - started
    call = {"cells": cell_names, "decks": counters.decks, "cached": counters.cached,
            "model_loads": counters.model_loads, "transients": counters.transients,
            "wall_s": round(counters.wall, 1)}
    per_cell = {"grid": {run.info.name: {kind: [len(grid.slews), len(grid.loads)] for kind, grid in run.grids.items()}
                         for run in runs},
                "added": {run.info.name: {kind: grid.added for kind, grid in run.grids.items()} for run in runs},
                "unresolved": {run.info.name: len(run.unresolved) for run in runs}}
    path = out_dir / "char_summary.json"
    path.write_text(json.dumps(merge_summary(path, kit.name, corner.name, call, per_cell), indent=1))
    return cells


COUNTS = ("decks", "cached", "model_loads", "transients", "wall_s")


def merge_summary(path: Path, kit: str, corner: str, call: dict, per_cell: dict) -> dict:
    """The corner's summary with one more char call: every cell characterised at the corner
    keeps its entry, and the counts add up the calls that made the cells it lists. An earlier
    call whose cells this one characterised again is dropped."""
    calls, cells, tables = [], [], {key: {} for key in per_cell}
    if path.exists():
        try:
            old = json.loads(path.read_text())
            if old["kit"] != kit or old["corner"] != corner:
                raise CharError(f"{path} is for {old['kit']} {old['corner']}, not {kit} {corner}")
            calls = old.get("calls") or [{"cells": old["cells"], **{key: old[key] for key in COUNTS}}]
            cells = list(old["cells"])
            for key in tables:
                tables[key] = dict(old.get(key, {}))
        except (ValueError, KeyError, TypeError) as error:
            raise CharError(f"{path} cannot be read ({error}); remove it to start the corner's summary again") from None
    calls = [item for item in calls if not set(item["cells"]) <= set(call["cells"])] + [call]
    cells += [name for name in call["cells"] if name not in cells]
    for key, values in per_cell.items():
        tables[key].update(values)
    return {"kit": kit, "corner": corner, "cells": cells,
            **{key: round(sum(item[key] for item in calls), 1) if key == "wall_s" else
               sum(item[key] for item in calls) for key in COUNTS},
            "calls": calls, **tables}


def refine(kit, corner, runs: list[CellRun], jobs: int, counters: Counters) -> None:
    """Refine every kind's grid by probes, all kinds of all cells in one round of decks.

    A probe point that another kind has run already is read, not run again. A disable delay
    can bend sharply over input slew (a scratch run of ebufn_1 at sleep lost 34 ps between
    528 and 550 ps of slew, then 4 ps up to 570 ps), so the disable grids may take more
    rounds and points than the two-axis ones.
    """
    for iteration in range(1, max(MAX_REFINE, MAX_DISABLE_REFINE) + 1):
        probes = {}
        for run in runs:
            found = {kind: grid.probe() for kind, grid in run.grids.items() if iteration <= grid.rounds}
            probes[run.info.name] = {kind: points for kind, points in found.items()
                                     if points or run.grids[kind].waiting()}
        if not any(probes.values()):
            break
        _run_rows(kit, corner, runs, {run.info.name: plan_rows(run.points, wanted_points(probes[run.info.name]))
                                      for run in runs}, f"refine{iteration}", jobs, counters)

        for run in runs:
            for kind, found in probes[run.info.name].items():
                run.grids[kind].grow(run.points, found)

        # fill each grid at its new points
        _run_rows(kit, corner, runs, {run.info.name: plan_rows(run.points, {kind: grid.wanted() for kind, grid
                                                                               in run.grids.items()})
                                      for run in runs}, f"fill{iteration}", jobs, counters)

    for run in runs:
        run.unresolved = [item for grid in run.grids.values() for item in grid.unresolved()]


def _median(values: list[float]) -> float:
    if not values:
        raise CharError("no samples for a capacitance")
    return float(statistics.median(values))


def build_cell(kit, corner, run: CellRun, header) -> Cell:
    info, logic, points = run.info, run.setup.logic, run.points
    slews, loads = run.slews, run.loads
    # every kind ran the kit's second load
    second = loads[1]

    def table(kind, key, bound="late"):
        return kind_table(points, run.grids[kind], key, bound)

    def early(kind, delay_name, slew_name):
        return {delay_name: table(kind, "delay", "early"), slew_name: table(kind, "slew_out", "early")}

    def flat(kind):
        index = run.grids[kind].slews
        row = [points.disable[kind][s]["delay"] for s in index]
        return Table(list(index), list(loads), [[value] * len(loads) for value in row])

    # input capacitances
    caps = {}
    for pin in info.inputs:
        per_dir = {}
        for direction in ("rise", "fall"):
            by_state = {}
            for kind in DRIVEN:
                for (s, l), entry in points.driven[kind].items():
                    if entry["pin"] == pin and entry["in_dir"] == direction and l == second:
                        by_state.setdefault(kind, []).append(entry["cap_in"])
            for kind in DISABLE:
                for entry in points.disable[kind].values():
                    if entry["pin"] == pin and entry["in_dir"] == direction:
                        by_state.setdefault(kind, []).append(entry["cap_in"])
            if not by_state:
                raise CharError(f"{info.name}: no {direction} edge of {pin} was simulated")
            per_dir[direction] = max(_median(values) for values in by_state.values())
        caps[pin] = per_dir

    # output capacitance with the driver off
    zcap = {}
    for direction in ("rise", "fall"):
        values = [item["cap"] for item in points.zcap if item["dir"] == direction]
        if len(values) != 2 or min(values) <= 0:
            raise CharError(f"{info.name}: output {direction} capacitance runs are missing")
        zcap[direction] = max(values)

    data, enable = logic.data_pin, logic.enable_pin
    when_out = {out: (data if logic.data_for(out) else f"!{data}") for out in (0, 1)}
    enable_sense = "negative_unate" if logic.enable_active == 0 else "positive_unate"
    disable_sense = "positive_unate" if logic.enable_active == 0 else "negative_unate"
    timing = [
        Timing(data, "combinational", "negative_unate" if logic.inverting else "positive_unate",
               cell_rise=table("comb_rise", "delay"), cell_fall=table("comb_fall", "delay"),
               rise_transition=table("comb_rise", "slew_out"), fall_transition=table("comb_fall", "slew_out")),
        Timing(enable, "three_state_enable", enable_sense, when=when_out[1],
               cell_rise=table("en_rise", "delay"), rise_transition=table("en_rise", "slew_out"),
               early=early("en_rise", "cell_rise", "rise_transition")),
        Timing(enable, "three_state_enable", enable_sense, when=when_out[0],
               cell_fall=table("en_fall", "delay"), fall_transition=table("en_fall", "slew_out"),
               early=early("en_fall", "cell_fall", "fall_transition")),
        Timing(enable, "three_state_disable", disable_sense, when=when_out[1], cell_fall=flat("dis_high")),
        Timing(enable, "three_state_disable", disable_sense, when=when_out[0], cell_rise=flat("dis_low")),
    ]
    power = [
        InternalPower(data, rise_power=table("comb_rise", "energy"), fall_power=table("comb_fall", "energy")),
        InternalPower(enable, when=when_out[1], rise_power=table("en_rise", "energy", "dc")),
        InternalPower(enable, when=when_out[0], fall_power=table("en_fall", "energy", "dc")),
    ]

    # limits from our own index and tables, never from the kit's Liberty
    max_transition = slews[-1]
    max_external, reached = max_load(timing, max_transition)
    output = Pin(info.output, "output", capacitance=(zcap["rise"] + zcap["fall"]) / 2,
                 rise_capacitance=zcap["rise"], fall_capacitance=zcap["fall"],
                 function=run.function, three_state=run.three_state,
                 max_capacitance=max_external + max(zcap.values()), max_transition=max_transition,
                 max_capacitance_reached=reached, timing=timing, internal_power=power)
    pins = [Pin(pin, "input", capacitance=(caps[pin]["rise"] + caps[pin]["fall"]) / 2,
                rise_capacitance=caps[pin]["rise"], fall_capacitance=caps[pin]["fall"],
                max_transition=slews[-1]) for pin in info.inputs]
    pg_pins = [{"name": supply.name, "pg_type": supply.pg_type, "voltage_name": supply.name}
               for supply in kit.supplies if supply.name in info.ports]
    disable = DisableLoad(resistance_high=DISABLE_RATIO * run.setup.r_high,
                          resistance_low=DISABLE_RATIO * run.setup.r_low,
                          on_resistance_high=run.setup.r_high, on_resistance_low=run.setup.r_low,
                          ratio=DISABLE_RATIO, criterion=DISABLE_CRITERION)
    return Cell(name=info.name, area=kit.area(info.name), pg_pins=pg_pins, pins=pins + [output],
                leakage=run.leakage, disable=disable, unresolved_probes=run.unresolved)


def max_load(timing: list[Timing], max_transition: float) -> tuple[float, bool]:
    """Least external load at which any slew table reaches max_transition, and True; the
    largest index point and False when no table reaches it."""
    found = []
    largest = None
    for arc in timing:
        for table in (arc.rise_transition, arc.fall_transition):
            if table is None:
                continue
            largest = table.index_2[-1]
            for i, slew in enumerate(table.index_1):
                row = table.values[i]
                if row[0] >= max_transition:
                    found.append(table.index_2[0])
                    continue
                if row[-1] < max_transition:
                    continue
                for j in range(len(row) - 1):
                    if row[j] < max_transition <= row[j + 1]:
                        fraction = (max_transition - row[j]) / (row[j + 1] - row[j])
                        found.append(table.index_2[j] + fraction * (table.index_2[j + 1] - table.index_2[j]))
                        break
    if largest is None:
        raise CharError("no transition table to bound the load")
    return (min(found), True) if found else (largest, False)
