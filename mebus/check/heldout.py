"""Written tables against direct ngspice runs at points off the grid."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from mebus.char import dc, measure, tran
from mebus.char.bench import Logic
from mebus.char.flow import (DISABLE_CRITERION, DISABLE_RATIO, PROBE_ABS, PROBE_REL, ROWS_PER_DECK, cell_info,
                             thresholds_of)
from mebus.char.tran import (DISABLE, DRIVEN, ENABLE, MAX_LOADS, Row, Setup, history_deck, merge_rows, pack,
                             state_deck, state_key, tran_deck)
from mebus.liberty.header import read_cell, read_header
from mebus.model import load_cell
from mebus.progress import Progress
from mebus.spice.runner import run_many

BOUND_REL = 0.05
BOUND_ABS = 2e-12
SLEW_FRACTION = 0.41
LOAD_FRACTION = 0.63
RESISTANCE_TOL = 0.01
# a held-out coordinate this close to an index point, relative, counts as on it
ON_INDEX = 1e-4

# Enable points near those where signoff's arcs bench, which reaches the disabled state through
# a driven history, read our enable table as too slow (4b3b1fd and the einvp_2 rows of
# signoff/pending). The driven history is run with its whole prefix at these points beside a
# few of every enable table's own. Refinement has since put the disputed slews (756.9 and
# 969.2 ps) on the index, so the points lie 0.41 of the way into the next slew interval of
# 0734bc1's index. A point that lands on the index is refused, because there it would
# measure repeatability rather than interpolation.
DISPUTED = {
    ("sky130A", "tt", "sky130_fd_sc_hd__einvp_2", "en_fall"): [(800.4e-12, 0.693e-15)],
    ("sky130A", "sense", "sky130_fd_sc_hd__einvp_2", "en_fall"): [(1012.7e-12, 6.478e-15)],
}
HISTORY_PER_DECK = 2
# The direct runs take a step cap four times finer than the tables', so the check also sees
# what the tables' own step cap costs.
STEPS = 4 * tran.STEPS
# A hold released this much earlier must give no slower edge than one released at the ramp,
# else the ramp's start is not the slowest break-before-make handover.
EARLY_RELEASE = 0.3e-9
# each rendering's enable table against the start it follows
PICK = {"late": max, "early": min}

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
    rendering: str = "both"     # late or early for an enable table
    source: str = "rows"        # rows (table decks) or prefix (the whole driven history)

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


def refuse_on_index(where: str, slew: float, load: float, index_1: list[float], index_2: list[float]) -> None:
    """A held-out point must lie off the index in both axes (external load against the index
    less C_pin), else it measures repeatability rather than interpolation."""
    for name, value, index in (("slew", slew, index_1), ("load", load, index_2)):
        for point in index:
            if abs(value - point) <= ON_INDEX * abs(point):
                raise CheckError(f"{where}: the held-out point at slew {slew:.6g} s, load {load:.6g} F lies on "
                                 f"the {name} index ({point:.6g})")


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


def json_disable(path: Path) -> dict:
    """The disable pull resistors a cell's JSON records, in ohm."""
    try:
        record = json.loads(path.read_text())["disable"]
        return {key: float(record[key]) for key in ("resistance_high", "resistance_low")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: no disable resistors can be read ({error})") from error


@dataclass
class SiTable:
    index_1_si: list[float]
    index_2_si: list[float]
    values_si: list[list[float]]


def early_path(late: Path) -> Path:
    """The early rendering beside a merged library (NAME.early.lib beside NAME.lib)."""
    late = Path(late)
    if late.suffix != ".lib" or late.name.endswith(".early.lib"):
        raise CheckError(f"{late} is not a late library name (NAME.lib)")
    return late.with_name(late.name[:-len(".lib")] + ".early.lib")


class LeftOutArc:
    """An arc the library leaves out, read back from the cell's JSON with a total index."""

    def __init__(self, timing, c_rise: float, c_fall: float, bound: str = "late"):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = getattr(timing, name)
            if bound == "early" and table is not None:
                if not timing.early or name not in timing.early:
                    raise CheckError(f"the JSON's {timing.timing_type} arc has no early {name}")
                table = timing.early[name]
            own = c_rise if "rise" in name else c_fall
            setattr(self, name, None if table is None else
                    SiTable(list(table.index_1), [load + own for load in table.index_2], table.values))


def left_out_arc(out_pin, cell_json: Path, kind: str, logic: Logic, bound: str = "late"):
    """The JSON's arc of an edge kind the library leaves out; the library must not carry it."""
    present = [arc for arc in out_pin.timing if arc.timing_type == ARCS[kind][0]
               and getattr(arc, ARCS[kind][1]) is not None]
    want = logic.data_pin if logic.data_for(1 if kind in ("en_rise", "dis_high") else 0) else f"!{logic.data_pin}"
    if any((arc.when or "").replace(" ", "") in (want, f"({want})") for arc in present):
        raise CheckError(f"{kind} is listed as left out, but the library carries it")
    if not cell_json.is_file():
        raise CheckError(f"{cell_json} is missing, so the left-out {kind} cannot be measured")
    cell = load_cell(cell_json)
    pin = cell.pin(out_pin.name)
    timing_type, delay_name, _ = ARCS[kind]
    found = [arc for arc in pin.timing if arc.timing_type == timing_type and getattr(arc, delay_name) is not None]
    if len(found) != 1:
        raise CheckError(f"{cell_json}: {len(found)} {timing_type} arcs carry {delay_name}")
    return LeftOutArc(found[0], pin.rise_capacitance, pin.fall_capacitance, bound)


def same_tables(late_pin, early_pin, cell: str) -> None:
    """Every table but the enable ones must be the same in both renderings."""
    def tables(pin):
        found = []
        for arc in pin.timing:
            if arc.timing_type == "three_state_enable":
                continue
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = getattr(arc, name)
                if table is not None:
                    found.append((arc.timing_type, arc.when, name, table.index_1_si, table.index_2_si,
                                  table.values_si))
        return sorted(found, key=lambda item: (item[0], item[1] or "", item[2]))

    if tables(late_pin) != tables(early_pin):
        raise CheckError(f"{cell}: the early rendering differs from the late one in a table that is "
                         "not an enable table")


def check_corner(kit, corner_name: str, cells: list[str], library: Path, jobs: int,
                 netlist_dir: Path, omitted: dict[str, set[str]] | None = None,
                 cell_dir: Path | None = None) -> dict:
    """`omitted` names, per cell, edge kinds the library leaves out; they are measured
    against the cell's JSON in `cell_dir` and reported, but decide nothing."""
    corner = kit.corner(corner_name)
    omitted = omitted or {}
    unknown = set(omitted) - set(cells)
    if unknown:
        raise CheckError(f"arcs are listed as left out of {', '.join(sorted(unknown))}, which the library lacks")
    early_library = early_path(library)
    for path in (library, early_library):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
    header = read_header(library)
    thresholds = thresholds_of(header)
    fresh = kit.fresh(cells, netlist_dir)
    infos = {name: cell_info(kit, name, fresh[name]) for name in cells}

    title = f"check {kit.name} {corner_name}"
    dc_result = run_many([dc.dc_deck(kit, corner, list(infos.values()))], 1,
                         progress=Progress(title, "heldout-dc", [None]))[0]
    plans, context = {}, {}
    for name, info in infos.items():
        lib_cell = read_cell(library, name)
        out_pin = lib_cell.pins[info.output]
        early_pin = read_cell(early_library, name).pins[info.output]
        same_tables(out_pin, early_pin, name)
        logic = logic_from_strings(out_pin.function, out_pin.three_state, info.inputs)
        derived, _, _ = dc.derive_logic(info, dc_result[name])
        if derived != logic:
            raise CheckError(f"{name}: the file's function and three_state disagree with DC runs on "
                             f"the fresh netlist ({logic} against {derived})")
        r_high, r_low = dc.on_resistance(info, logic, dc_result[name], corner.vdd)
        left = omitted.get(name, set())
        recorded = disable_resistances(library, name)
        cell_json = Path(cell_dir or library.parent) / f"{name}.json"
        # a left-out disable arc has its resistor in the cell's JSON only
        stored = None
        for table, kind, measured in (("cell_fall", "dis_high", DISABLE_RATIO * r_high),
                                      ("cell_rise", "dis_low", DISABLE_RATIO * r_low)):
            if kind in left:
                if stored is None:
                    stored = json_disable(cell_json)
                recorded[table] = stored["resistance_high" if kind == "dis_high" else "resistance_low"]
            if table not in recorded or abs(recorded[table] - measured) > RESISTANCE_TOL * measured:
                raise CheckError(f"{name}: the disable arc ({table}) records {recorded.get(table)} ohm, "
                                 f"the fresh netlist gives {measured:.6g} ohm")
        setup = Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION, thresholds)

        arcs = {kind: (left_out_arc(out_pin, cell_json, kind, logic)
                       if kind in left else find_arc(out_pin, kind, logic)) for kind in ARCS}
        early = {kind: (left_out_arc(early_pin, cell_json, kind, logic, "early")
                        if kind in left else find_arc(early_pin, kind, logic)) for kind in ENABLE}
        c_rise = out_pin.rise_capacitance
        c_fall = out_pin.fall_capacitance

        # each kind between the points of its own index, both renderings' index for an enable kind
        rows, between = [], {}
        for kind in DRIVEN:
            own = c_rise if ARCS[kind][1] == "cell_rise" else c_fall
            tables = [arcs[kind]] + ([early[kind]] if kind in ENABLE else [])
            indexes = [(getattr(arc, table).index_1_si, getattr(arc, table).index_2_si)
                       for arc in tables for table in ARCS[kind][1:]]
            if any(index != indexes[0] for index in indexes):
                raise CheckError(f"{name} {kind}: the delay and transition tables of both renderings "
                                 "must share one index")
            index_1, index_2 = indexes[0]
            slews = off_grid(index_1, SLEW_FRACTION)
            loads = [value - own for value in off_grid(index_2, LOAD_FRACTION)]
            if min(loads) <= 0:
                raise CheckError(f"{name}: an off-grid index less C_pin is not positive")
            between[kind] = (slews, loads, index_1, [value - own for value in index_2])
            rows += [Row(slew, loads, kinds=(kind,), tag="table") for slew in slews]

        # disable tables carry a slew index of their own, flat over load
        for kind in DISABLE:
            rows += [Row(slew, [], kinds=(kind,), tag="disable")
                     for slew in off_grid(getattr(arcs[kind], ARCS[kind][1]).index_1_si, SLEW_FRACTION)]
        rows = merge_rows(rows)

        # max_capacitance, at the input slew whose output slew is largest there
        c_max = out_pin.max_capacitance - max(c_rise, c_fall)
        limit_slew, reached = limit_point(arcs, c_rise, c_fall, c_max, out_pin.max_capacitance)
        rows.append(Row(limit_slew, [c_max], kinds=DRIVEN, tag="limit"))

        # the whole driven history at a few points, and released early at the slowest slew
        prefix, early_release = [], []
        for kind in ENABLE:
            slews, loads, index_1, index_2 = between[kind]
            disputed = DISPUTED.get((kit.name, corner_name, name, kind), [])
            for slew, load in disputed:
                refuse_on_index(f"{name} {kind}", slew, load, index_1, index_2)
            prefix += [(kind, slew, load) for slew, load in history_points(slews, loads) + disputed]
            early_release.append((kind, slews[-1], loads[0]))
        plans[name] = (rows, prefix, early_release)
        context[name] = (info, setup, arcs, early, c_rise, c_fall, out_pin, c_max, reached)

    # the driven history's state at every load the table rows run
    state_jobs, owners = [], []
    for name, (rows, _, _) in plans.items():
        setup, netlist = context[name][1], infos[name].netlist
        for kind in ENABLE:
            wanted = sorted({load for row in rows if kind in row.kinds for load in row.loads})
            for start in range(0, len(wanted), MAX_LOADS):
                state_jobs.append(state_deck(kit, corner, setup, [(kind, load) for load in wanted[start:start + MAX_LOADS]],
                                             f"check-state.{len(owners)}", netlist=netlist))
                owners.append(name)
    states: dict[str, dict] = {name: {} for name in plans}
    for name, result in zip(owners, run_many(state_jobs, jobs, progress=Progress(title, "heldout-state", owners))):
        for state in result["states"]:
            states[name][state_key(state["kind"], state["load"])] = state

    jobs_list, contexts = [], []
    for name, (rows, prefix, early_release) in plans.items():
        setup, netlist = context[name][1], infos[name].netlist
        for number, group in enumerate(pack(rows, ROWS_PER_DECK)):
            jobs_list.append(tran_deck(kit, corner, setup, group, f"heldout.{number}", netlist=netlist,
                                       steps=STEPS, states=states[name]))
            contexts.append((name, "rows"))
        for start in range(0, len(prefix), HISTORY_PER_DECK):
            jobs_list.append(history_deck(kit, corner, setup, prefix[start:start + HISTORY_PER_DECK],
                                          f"history.{start // HISTORY_PER_DECK}", netlist=netlist))
            contexts.append((name, "prefix"))
        for start in range(0, len(early_release), HISTORY_PER_DECK):
            jobs_list.append(history_deck(kit, corner, setup, early_release[start:start + HISTORY_PER_DECK],
                                          f"history-early.{start // HISTORY_PER_DECK}", netlist=netlist,
                                          release_ahead=EARLY_RELEASE))
            contexts.append((name, "early"))

    results = run_many(jobs_list, jobs, progress=Progress(title, "heldout", [name for name, _ in contexts]))
    points: list[Point] = []
    limits, enable = [], []
    transitions: dict[tuple[str, float], dict] = {}
    starts: dict[tuple, dict] = {}
    released: dict[str, list[dict]] = {}
    for (name, deck_kind), result in zip(contexts, results):
        info, setup, arcs, early, c_rise, c_fall, out_pin, c_max, reached = context[name]
        if deck_kind in ("prefix", "early"):
            for entry in result["history"]:
                if deck_kind == "early":
                    released.setdefault(name, []).append(entry)
                else:
                    starts.setdefault((name, "prefix", entry["kind"], entry["slew"], entry["load"]), {})[
                        entry["start"]] = entry
            continue
        for row in result["rows"]:
            # three kinds of row: off-grid slews with off-grid loads, the max_capacitance
            # row, and disable rows, which carry the disable edge alone
            tag = row["row"]["tag"]
            if tag not in ("table", "disable", "limit"):
                raise CheckError(f"{name}: a held-back row has no known role ({tag!r})")
            limit_row, disable_row = tag == "limit", tag == "disable"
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
                    found = transitions.setdefault((name, row["row"]["slew"]), {})
                    found[kind] = max(found.get(kind, 0.0), entry["slew_out"])
                    continue
                if kind in ENABLE:
                    starts.setdefault((name, "rows", kind, entry["slew"], load), {})[entry["start"]] = entry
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

    # enable points from both starts, in both renderings
    for (name, source, kind, slew, load), found in starts.items():
        info, setup, arcs, early, c_rise, c_fall, out_pin, c_max, reached = context[name]
        enable.append(judge_enable(name, {"late": arcs[kind], "early": early[kind]}, kind, slew, load,
                                   found, c_rise, c_fall, source, points))

    # the limit row runs as a rise and a fall transient
    for (name, slew), found in transitions.items():
        info, setup, arcs, early, c_rise, c_fall, out_pin, c_max, reached = context[name]
        limits.append({"cell": name, "load": c_max, "slew": slew, "transitions": found,
                       "max_transition": out_pin.max_transition, "reached": reached})

    early_items = []
    for name, entries in released.items():
        at_ramp = {(key[2], key[3], key[4]): found["driven"] for key, found in starts.items()
                   if key[0] == name and key[1] == "prefix"}
        early_items += compare_release(name, [entry for entry in entries if entry["start"] == "driven"], at_ramp)
    left = {(cell, kind) for cell, kinds in omitted.items() for kind in kinds}
    return summarise(kit.name, corner_name, points, limits, enable, left, early_items)


def judge_enable(cell: str, arcs: dict, kind: str, slew: float, load: float, found: dict, c_rise: float,
                 c_fall: float, source: str, points: list[Point]) -> dict:
    """One enable point run from both starts: the late table against the slower start and the
    early table against the faster one, in delay and in slew. Adds the four points."""
    if set(found) != {"dc", "driven"}:
        raise CheckError(f"{cell} {kind}: the enable point at slew {slew:.4g} s, load {load:.4g} F "
                         f"lacks a start ({', '.join(sorted(found)) or 'none'} ran)")
    _, delay_name, slew_name = ARCS[kind]
    own = c_rise if delay_name == "cell_rise" else c_fall
    item = {"cell": cell, "kind": kind, "slew": slew, "load": load, "source": source}
    if "v_out_at_edge" in found["driven"]:
        item["v_out_at_edge"] = found["driven"]["v_out_at_edge"]
    for key, table_name in (("delay", delay_name), ("slew_out", slew_name)):
        figures = {"dc": found["dc"][key], "driven": found["driven"][key]}
        for rendering, pick in PICK.items():
            table = getattr(arcs[rendering], table_name)
            value = measure.bilinear(table.index_1_si, table.index_2_si, table.values_si, slew, load + own)
            simulated = pick(figures["dc"], figures["driven"])
            point = Point(cell, kind, "delay" if key == "delay" else "slew", slew, load, value, simulated,
                          rendering, source)
            points.append(point)
            figures[rendering] = value
            figures[f"{rendering}_ratio"] = point.ratio
        item[key] = figures
    return item


def compare_release(cell: str, released: list[dict], at_ramp: dict) -> list[dict]:
    """The driven history released EARLY_RELEASE ahead of the ramp against the one released at
    the ramp: slower by more than 1% or 0.5 ps (the refinement's own rule for two runs that
    agree) in delay or in slew is a miss."""
    found = []
    for entry in released:
        point = (entry["kind"], entry["slew"], entry["load"])
        if point not in at_ramp:
            raise CheckError(f"{cell} {entry['kind']}: no release at the ramp ran at slew {entry['slew']:.4g} s, "
                             f"load {entry['load']:.4g} F")
        item = {"cell": cell, "kind": entry["kind"], "slew": entry["slew"], "load": entry["load"],
                "ahead": EARLY_RELEASE}
        slower = False
        for key in ("delay", "slew_out"):
            reference = at_ramp[point][key]
            margin = entry[key] - reference
            late = margin > max(PROBE_REL * abs(reference), PROBE_ABS)
            item[key] = {"at_ramp": reference, "early_release": entry[key], "slower": late}
            slower = slower or late
        item["slower"] = slower
        found.append(item)
    return found


def history_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """The first, middle and last off-grid points on the diagonal of a table, and the point
    of the slowest input slew at the smallest load, where the driven history's slew has
    differed most from the table's."""
    picks = sorted({0, len(slews) // 2, len(slews) - 1})
    points = [(slews[i], loads[min(i, len(loads) - 1)]) for i in picks]
    return points + [point for point in [(slews[-1], loads[0])] if point not in points]


def limit_point(arcs: dict, c_rise: float, c_fall: float, c_max: float,
                max_capacitance: float) -> tuple[float, bool]:
    """The slew index point whose output slew is largest at external load c_max, and whether
    max_capacitance lies inside the load index (else it is the index's last point)."""
    best, largest_index = None, 0.0
    for kind in DRIVEN:
        name = ARCS[kind][2]
        table = getattr(arcs[kind], name)
        own = c_rise if name == "rise_transition" else c_fall
        largest_index = max(largest_index, table.index_2_si[-1])
        for slew in table.index_1_si:
            value = measure.bilinear(table.index_1_si, table.index_2_si, table.values_si, slew, c_max + own)
            if best is None or (value, slew) > best:
                best = (value, slew)
    if best is None:
        raise CheckError("no transition table to find the max_capacitance point on")
    return best[1], max_capacitance < largest_index * (1 - 1e-6)


def worst_of(points: list[Point]) -> dict:
    worst = measure.worst(points, key=lambda point: point.ratio)
    return {"cell": worst.cell, "kind": worst.kind, "key": worst.key, "rendering": worst.rendering,
            "source": worst.source, "ratio": worst.ratio, "percent": worst.percent, "error_ps": worst.error * 1e12,
            "slew_ps": worst.slew * 1e12, "load_fF": worst.load * 1e15}


def left_out_report(points: list[Point], enable: list[dict]) -> dict:
    """Worst figures of each arc the library leaves out, as its pending row gives them."""
    report = {}
    for point in points:
        item = report.setdefault(f"{point.cell}/{point.kind}", {"points": 0, "worst": None, "enable": []})
        item["points"] += 1
        if item["worst"] is None or point.ratio > item["worst"]["ratio"]:
            item["worst"] = worst_of([point])
    for entry in enable:
        item = report.setdefault(f"{entry['cell']}/{entry['kind']}", {"points": 0, "worst": None, "enable": []})
        item["enable"].append(entry)
    return report


def summarise(kit: str, corner: str, points: list[Point], limits: list[dict],
              enable: list[dict] | None = None, left: set | None = None,
              early_release: list[dict] | None = None) -> dict:
    """The check passes when every judged point and the max_capacitance points are within the
    bound. A hold released early that gives a slower edge is reported as a miss of its own,
    which decides nothing here."""
    left = left or set()
    enable = enable or []
    early_release = early_release or []
    left_points = [point for point in points if (point.cell, point.kind) in left]
    left_enable = [item for item in enable if (item["cell"], item["kind"]) in left]
    points = [point for point in points if (point.cell, point.kind) not in left]
    enable = [item for item in enable if (item["cell"], item["kind"]) not in left]
    if not points:
        raise CheckError("no held-back point was compared")
    per_arc = {}
    for point in points:
        key = f"{point.cell}/{point.kind}/{point.key}" + ("" if point.rendering == "both" else f"/{point.rendering}")
        current = per_arc.get(key)
        if current is None or point.ratio > current["ratio"]:
            per_arc[key] = {"ratio": point.ratio, "percent": point.percent, "error_ps": point.error * 1e12,
                            "slew_ps": point.slew * 1e12, "load_fF": point.load * 1e15, "source": point.source}
    renderings = {rendering: worst_of([point for point in points if point.rendering in (rendering, "both")])
                  for rendering in PICK}
    limit_misses = [item for item in limits if limit_missed(item)]
    worst = worst_of(points)
    passed = worst["ratio"] <= 1.0 and not limit_misses
    return {
        "check": "heldout",
        "kit": kit,
        "corner": corner,
        "passed": passed,
        "bound": "5% or 2 ps, whichever is larger, worst case",
        "points": len(points),
        "points_outside": sum(1 for point in points if point.ratio > 1.0),
        "worst": worst,
        "renderings": renderings,
        "per_arc": per_arc,
        "histogram": histogram([point.percent for point in points]),
        "max_capacitance": limits,
        "max_capacitance_misses": limit_misses,
        "enable": enable,
        "early_release": early_release,
        "early_release_misses": [item for item in early_release if item["slower"]],
        "left_out": left_out_report(left_points, left_enable),
    }


def limit_missed(item: dict) -> bool:
    """The largest output slew at max_capacitance must meet max_transition within the bound,
    from above only where the slew never reaches it over the load index."""
    if not item["transitions"]:
        raise CheckError(f"{item['cell']}: no output slew was measured at max_capacitance")
    largest = max(item["transitions"].values())
    target = item["max_transition"]
    if largest > target + allowed(target):
        return True
    return bool(item["reached"]) and largest < target - allowed(target)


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
