"""Written tables against direct ngspice runs at points off the grid."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from mebus.char import dc, measure
from mebus.char.bench import Logic
from mebus.char.flow import (DISABLE_CRITERION, DISABLE_RATIO, ROWS_PER_DECK, cell_info,
                             thresholds_of)
from mebus.char.tran import DISABLE, DRIVEN, Row, Setup, tran_deck
from mebus.liberty.header import read_cell, read_header
from mebus.spice.runner import run_many

BOUND_REL = 0.05
BOUND_ABS = 2e-12
SLEW_FRACTION = 0.41
LOAD_FRACTION = 0.63
RESISTANCE_TOL = 0.01

# edge kind -> (timing_type, delay table, transition table)
ARCS = {
    "comb_rise": ("combinational", "cell_rise", "rise_transition"),
    "comb_fall": ("combinational", "cell_fall", "fall_transition"),
    "en_rise": ("three_state_enable", "cell_rise", "rise_transition"),
    "en_fall": ("three_state_enable", "cell_fall", "fall_transition"),
    "dis_high": ("three_state_disable", "cell_fall", None),
    "dis_low": ("three_state_disable", "cell_rise", None),
}


class CheckError(Exception):
    pass


@dataclass
class Point:
    cell: str
    kind: str
    key: str            # delay or slew
    slew: float
    load: float         # external
    table: float
    simulated: float

    @property
    def error(self) -> float:
        return self.table - self.simulated

    @property
    def allowed(self) -> float:
        return allowed(self.simulated)

    @property
    def ratio(self) -> float:
        return abs(self.error) / self.allowed

    @property
    def percent(self) -> float:
        return 100.0 * self.error / abs(self.simulated) if self.simulated else float("inf")


def allowed(reference: float) -> float:
    """The bound: 5% of the reference or 2 ps, whichever is larger."""
    return max(BOUND_REL * abs(reference), BOUND_ABS)


def off_grid(axis: list[float], fraction: float) -> list[float]:
    """One point inside every interval, the last included."""
    if len(axis) < 2:
        raise CheckError("an index needs two points to lie between")
    return [low + fraction * (high - low) for low, high in zip(axis, axis[1:])]


def logic_from_strings(function: str, three_state: str, inputs: list[str]) -> Logic:
    """Enable and data pins from Liberty's function and three_state strings."""
    def literal(text: str) -> tuple[str, bool]:
        text = text.strip().strip("()").strip()
        negated = text.startswith("!")
        name = text.lstrip("!").strip()
        if name not in inputs:
            raise CheckError(f"cannot read {text!r} as one input of {inputs}")
        return name, negated

    enable_pin, z_when_low = literal(three_state)
    data_pin, inverting = literal(function)
    # three_state true means the output floats
    enable_active = 1 if z_when_low else 0
    return Logic(enable_pin, enable_active, data_pin, inverting)


def find_arc(pin, kind: str, logic: Logic):
    timing_type, delay_name, slew_name = ARCS[kind]
    out = 1 if kind in ("comb_rise", "en_rise", "dis_high") else 0
    found = []
    for arc in pin.timing:
        if arc.timing_type != timing_type or getattr(arc, delay_name) is None:
            continue
        if kind in DRIVEN and getattr(arc, slew_name) is None:
            continue
        if timing_type != "combinational":
            want = logic.data_pin if logic.data_for(out) else f"!{logic.data_pin}"
            if (arc.when or "").replace(" ", "") not in (want, f"({want})"):
                continue
        found.append(arc)
    if len(found) != 1:
        raise CheckError(f"{len(found)} {timing_type} arcs carry {delay_name} for {kind}")
    return found[0]


def disable_resistances(path: Path, cell_name: str) -> dict[str, float]:
    """mebus_disable_pull_resistance per disable table name, in ohm."""
    library = parse_liberty(path.read_text())
    header = read_header(path)
    scale = header.pulling_resistance_unit.scale
    for cell in library.get_groups("cell"):
        if str(cell.args[0]).strip('"') != cell_name:
            continue
        found = {}
        for pin in cell.get_groups("pin"):
            for arc in pin.get_groups("timing"):
                if str(arc.get("timing_type", "")).strip('"') != "three_state_disable":
                    continue
                value = arc.get("mebus_disable_pull_resistance")
                if value is None:
                    raise CheckError(f"{path}: a disable arc of {cell_name} records no pull resistance")
                for name in ("cell_rise", "cell_fall"):
                    if arc.get_groups(name):
                        found[name] = float(value) * scale
        return found
    raise CheckError(f"{path}: no cell {cell_name}")


def check_corner(kit, corner_name: str, cells: list[str], library: Path, jobs: int,
                 netlist_dir: Path) -> dict:
    corner = kit.corner(corner_name)
    if not library.is_file():
        raise CheckError(f"{library} is missing")
    header = read_header(library)
    thresholds = thresholds_of(header)
    fresh = kit.extract(cells, netlist_dir)
    infos = {name: cell_info(kit, name, fresh[name]) for name in cells}

    dc_result = run_many([dc.dc_deck(kit, corner, list(infos.values()))], 1)[0]
    jobs_list, contexts, context = [], [], {}
    for name, info in infos.items():
        lib_cell = read_cell(library, name)
        out_pin = lib_cell.pins[info.output]
        logic = logic_from_strings(out_pin.function, out_pin.three_state, info.inputs)
        derived, _, _ = dc.derive_logic(info, dc_result[name])
        if derived != logic:
            raise CheckError(f"{name}: the file's function and three_state disagree with DC runs on "
                             f"the fresh netlist ({logic} against {derived})")
        r_high, r_low = dc.on_resistance(info, logic, dc_result[name], corner.vdd)
        recorded = disable_resistances(library, name)
        for table, measured in (("cell_fall", DISABLE_RATIO * r_high), ("cell_rise", DISABLE_RATIO * r_low)):
            if table not in recorded or abs(recorded[table] - measured) > RESISTANCE_TOL * measured:
                raise CheckError(f"{name}: the disable arc ({table}) records {recorded.get(table)} ohm, "
                                 f"the fresh netlist gives {measured:.6g} ohm")
        setup = Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION, thresholds)

        arcs = {kind: find_arc(out_pin, kind, logic) for kind in ARCS}
        reference = arcs["comb_rise"].cell_rise
        c_rise = out_pin.rise_capacitance
        c_fall = out_pin.fall_capacitance
        slews = off_grid(reference.index_1_si, SLEW_FRACTION)
        loads = [value - c_rise for value in off_grid(reference.index_2_si, LOAD_FRACTION)]
        if min(loads) <= 0:
            raise CheckError(f"{name}: an off-grid index less C_pin is not positive")
        rows = [Row(slew, loads) for slew in slews]

        # disable tables carry a slew index of their own, flat over load
        disable_slews = sorted({value for kind in DISABLE
                                for value in off_grid(getattr(arcs[kind], ARCS[kind][1]).index_1_si, SLEW_FRACTION)})
        rows += [Row(slew, [loads[0]]) for slew in disable_slews]

        # max_capacitance, at the largest slew of the index
        c_max = out_pin.max_capacitance - max(c_rise, c_fall)
        rows.append(Row(reference.index_1_si[-1], [c_max]))
        for start in range(0, len(rows), ROWS_PER_DECK):
            jobs_list.append(tran_deck(kit, corner, setup, rows[start:start + ROWS_PER_DECK],
                                       f"heldout.{start // ROWS_PER_DECK}", netlist=info.netlist))
            contexts.append(name)
        context[name] = (info, setup, arcs, c_rise, c_fall, out_pin, c_max, set(disable_slews))

    results = run_many(jobs_list, jobs)
    points: list[Point] = []
    limits = []
    for name, result in zip(contexts, results):
        info, setup, arcs, c_rise, c_fall, out_pin, c_max, disable_slews = context[name]
        for row in result["rows"]:
            # three kinds of row: off-grid slews with off-grid loads, the max_capacitance
            # row, and disable rows at one load
            limit_row = row["row"]["loads"] == [c_max]
            disable_row = row["row"]["slew"] in disable_slews and len(row["row"]["loads"]) == 1 and not limit_row
            for entry in row["results"]:
                kind = entry["kind"]
                if (kind in DISABLE) != disable_row and not (limit_row and kind in DRIVEN):
                    continue
                if not entry["settled"]:
                    raise CheckError(f"{name}: a held-back point at slew {entry['slew']:.4g} did not settle")
                timing_type, delay_name, slew_name = ARCS[kind]
                own = c_rise if delay_name == "cell_rise" else c_fall
                load = entry["load"]
                if limit_row:
                    limits.append({"cell": name, "kind": kind, "load": load, "slew": entry["slew"],
                                   "transition": entry["slew_out"], "max_transition": out_pin.max_transition})
                    continue
                arc = arcs[kind]
                table = getattr(arc, delay_name)
                value = measure.bilinear(table.index_1_si, table.index_2_si, table.values_si,
                                         entry["slew"], load + own)
                points.append(Point(name, kind, "delay", entry["slew"], load, value, entry["delay"]))
                if slew_name:
                    table = getattr(arc, slew_name)
                    value = measure.bilinear(table.index_1_si, table.index_2_si, table.values_si,
                                             entry["slew"], load + own)
                    points.append(Point(name, kind, "slew", entry["slew"], load, value, entry["slew_out"]))
    return summarise(kit.name, corner_name, points, limits)


def summarise(kit: str, corner: str, points: list[Point], limits: list[dict]) -> dict:
    if not points:
        raise CheckError("no held-back point was compared")
    worst = measure.worst(points, key=lambda point: point.ratio)
    per_arc = {}
    for point in points:
        key = f"{point.cell}/{point.kind}/{point.key}"
        current = per_arc.get(key)
        if current is None or point.ratio > current["ratio"]:
            per_arc[key] = {"ratio": point.ratio, "percent": point.percent, "error_ps": point.error * 1e12,
                            "slew_ps": point.slew * 1e12, "load_fF": point.load * 1e15}
    limit_misses = [item for item in limits
                    if item["transition"] > item["max_transition"] + allowed(item["max_transition"])]
    passed = worst.ratio <= 1.0 and not limit_misses
    return {
        "check": "heldout",
        "kit": kit,
        "corner": corner,
        "passed": passed,
        "bound": "5% or 2 ps, whichever is larger, worst case",
        "points": len(points),
        "worst": {"cell": worst.cell, "kind": worst.kind, "key": worst.key, "ratio": worst.ratio,
                  "percent": worst.percent, "error_ps": worst.error * 1e12, "slew_ps": worst.slew * 1e12,
                  "load_fF": worst.load * 1e15},
        "per_arc": per_arc,
        "histogram": histogram([point.percent for point in points]),
        "max_capacitance": limits,
        "max_capacitance_misses": limit_misses,
    }


EDGES = [-10.0, -5.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 5.0, 10.0]


def histogram(percents: list[float]) -> list[dict]:
    """Counts of signed percent errors; open-ended bins have None as their far edge."""
    bins = [{"from": None if i == 0 else EDGES[i - 1], "to": EDGES[i] if i < len(EDGES) else None,
             "count": 0} for i in range(len(EDGES) + 1)]
    for value in percents:
        for item in bins:
            low = float("-inf") if item["from"] is None else item["from"]
            high = float("inf") if item["to"] is None else item["to"]
            if low <= value < high:
                item["count"] += 1
                break
    return bins
