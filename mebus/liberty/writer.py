"""Liberty text for characterised cells, in the kit's units."""

from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

from mebus.liberty.header import Header, read_header
from mebus.model import TIMING_TABLES, Cell, Corner, Pin, Table, Timing, load_cell

RENDERINGS = ("total", "external")
BOUNDS = ("late", "early")

POWER_TYPES = {"primary_power", "backup_power", "internal_power", "nwell", "deepnwell"}
GROUND_TYPES = {"primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell"}

RISE_TABLES = {"cell_rise", "rise_transition", "rise_power"}
FALL_TABLES = {"cell_fall", "fall_transition", "fall_power"}

DISABLE_ATTRIBUTES = (
    ("mebus_disable_resistance_ratio", "library"),
    ("mebus_disable_criterion", "library"),
    ("mebus_disable_pull_resistance", "timing"),
)

# Start rule of the enable arcs, declared for the library and for each enable timing group
ENABLE_ATTRIBUTES = ("mebus_rendering", "mebus_enable_start", "mebus_enable_release")
ENABLE_VALUES = {
    "late": {"mebus_rendering": "late", "mebus_enable_start": "larger", "mebus_enable_release": "ramp_start"},
    "early": {"mebus_rendering": "early", "mebus_enable_start": "smaller", "mebus_enable_release": "ramp_start"},
}


def number(value: float) -> str:
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    text = f"{value:.7g}"
    return "0" if text == "-0" else text


def _quoted(values: list[str]) -> str:
    return '"' + ", ".join(values) + '"'


class _Text:
    def __init__(self, depth: int = 0):
        self.lines: list[str] = []
        self.depth = depth

    def line(self, text: str) -> None:
        self.lines.append("  " * self.depth + text)

    def attr(self, name: str, value) -> None:
        self.line(f"{name} : {value};")

    def open(self, text: str) -> None:
        self.line(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")


class _CellWriter:
    """Renders one cell and notes the templates its tables use."""

    def __init__(self, cell: Cell, header: Header, rendering: str, bound: str = "late"):
        if rendering not in RENDERINGS:
            raise ValueError(f"rendering must be one of {RENDERINGS}, not {rendering!r}")
        if bound not in BOUNDS:
            raise ValueError(f"bound must be one of {BOUNDS}, not {bound!r}")
        self.cell = cell
        self.header = header
        self.rendering = rendering
        self.bound = bound
        self.time = header.time_unit.scale
        self.capacitance = header.capacitive_load_unit.scale
        self.templates: dict[str, tuple[str, int, int]] = {}
        self.text = _Text(1)

    def render(self) -> list[str]:
        cell = self.cell
        out = self.text
        if not cell.leakage:
            raise ValueError(f"{cell.name} has no leakage states")
        power_pin = self._pg_pin("primary_power")
        ground_pin = self._pg_pin("primary_ground")

        out.open(f'cell ("{cell.name}")')
        for text in cell.left_out:
            out.line(f"/* left out: {text}, which misses the held-out check (signoff/pending) */")
        out.attr("area", number(cell.area))

        for pg in cell.pg_pins:
            out.open(f'pg_pin ("{pg["name"]}")')
            out.attr("voltage_name", pg["voltage_name"])
            out.attr("pg_type", pg["pg_type"])
            out.close()

        for state in cell.leakage:
            out.open("leakage_power ()")
            out.attr("when", f'"{state.when}"')
            out.attr("value", number(state.value / self.header.leakage_power_unit.scale))
            out.close()
        out.attr("cell_leakage_power", number(cell.cell_leakage_power / self.header.leakage_power_unit.scale))

        for pin in cell.pins:
            self._pin(pin, power_pin, ground_pin)

        out.close()
        return out.lines

    def _pg_pin(self, pg_type: str) -> str:
        names = [pg["name"] for pg in self.cell.pg_pins if pg["pg_type"] == pg_type]
        if len(names) != 1:
            raise ValueError(f"{self.cell.name} needs exactly one {pg_type} pg_pin, has {names}")
        return names[0]

    def _pin(self, pin: Pin, power_pin: str, ground_pin: str) -> None:
        out = self.text
        if pin.direction not in ("input", "output"):
            raise ValueError(f"{self.cell.name} pin {pin.name} has direction {pin.direction!r}")
        output = pin.direction == "output"

        out.open(f'pin ("{pin.name}")')
        out.attr("direction", pin.direction)
        out.attr("capacitance", number(pin.capacitance / self.capacitance))
        out.attr("rise_capacitance", number(pin.rise_capacitance / self.capacitance))
        out.attr("fall_capacitance", number(pin.fall_capacitance / self.capacitance))
        out.attr("related_power_pin", f'"{power_pin}"')
        out.attr("related_ground_pin", f'"{ground_pin}"')
        if pin.max_transition is not None:
            out.attr("max_transition", number(pin.max_transition / self.time))
        if pin.function is not None:
            out.attr("function", f'"{pin.function}"')
        if pin.three_state is not None:
            out.attr("three_state", f'"{pin.three_state}"')
        if pin.max_capacitance is not None:
            limit = pin.max_capacitance
            if self.rendering == "external":
                limit -= max(pin.rise_capacitance, pin.fall_capacitance)
            if pin.max_capacitance_reached is False:
                out.line("/* max_capacitance: the output slew stays below max_transition over the whole "
                         "load index, so this is the largest index point */")
            elif pin.max_capacitance_reached:
                out.line("/* max_capacitance: the load at which the simulated output slew reaches "
                         "max_transition */")
            out.attr("max_capacitance", number(limit / self.capacitance))

        for arc in pin.timing:
            self._timing(pin, arc, output)

        for group in pin.internal_power:
            out.open("internal_power ()")
            if group.related_pin:
                out.attr("related_pin", f'"{group.related_pin}"')
            if group.when is not None:
                out.attr("when", f'"{group.when}"')
            for name in ("rise_power", "fall_power"):
                table = getattr(group, name)
                if table is not None:
                    self._table(name, table, pin, output, self.header.energy_scale)
            out.close()

        out.close()

    def _timing(self, pin: Pin, arc: Timing, output: bool) -> None:
        out = self.text
        where = f"{self.cell.name} pin {pin.name} arc from {arc.related_pin}"
        names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
        disable = arc.timing_type == "three_state_disable"
        enable = arc.timing_type == "three_state_enable"
        if arc.early is not None and not enable:
            raise ValueError(f"{where}: only a three_state_enable arc carries early tables, "
                             f"this one is {arc.timing_type}")
        if enable and self.bound == "early":
            arc = self._early(arc, where)
        if disable:
            if arc.rise_transition is not None or arc.fall_transition is not None:
                raise ValueError(f"{where}: a three_state_disable arc carries no transition table")
            if (arc.cell_rise is None) == (arc.cell_fall is None):
                raise ValueError(f"{where}: a three_state_disable arc carries exactly one of cell_rise, cell_fall")
            if self.cell.disable is None:
                raise ValueError(f"{where}: cell has disable arcs but no disable load")

        out.open("timing ()")
        out.attr("related_pin", f'"{arc.related_pin}"')
        out.attr("timing_type", arc.timing_type)
        out.attr("timing_sense", arc.timing_sense)
        if arc.when is not None:
            out.attr("when", f'"{arc.when}"')
        if enable:
            pick = "larger" if self.bound == "late" else "smaller"
            out.line(f"/* {self.bound}: {pick} delay and slew of the DC start and the driven history, "
                     f"hold released at the ramp start */")
            for name, value in ENABLE_VALUES[self.bound].items():
                out.attr(name, f'"{value}"')
        if disable:
            load = self.cell.disable
            if arc.cell_fall is not None:
                resistance, rail, level = load.resistance_high, "VSS", "high"
            else:
                resistance, rail, level = load.resistance_low, "VDD", "low"
            out.line(f"/* pulled to {rail} through {resistance:.4g} ohm while the output was {level} */")
            out.attr("mebus_disable_pull_resistance", number(resistance / self.header.pulling_resistance_unit.scale))
        for name in names:
            table = getattr(arc, name)
            if table is not None:
                self._table(name, table, pin, output, self.time)
        if disable:
            # The output is released to Z, so there is no slew to measure. OpenSTA still
            # warns about a cell_rise or cell_fall without its transition table, so we
            # write a scalar 0 for that edge, as the sky130 kit does.
            edge = "fall" if arc.cell_fall is not None else "rise"
            out.open(f"{edge}_transition (scalar)")
            out.line('values ("0");')
            out.close()
        out.close()

    def _early(self, arc: Timing, where: str) -> Timing:
        """The arc with its early tables in place of the late ones."""
        carried = {name for name in TIMING_TABLES if getattr(arc, name) is not None}
        early = arc.early or {}
        if set(early) != carried:
            missing = sorted(carried - set(early))
            extra = sorted(set(early) - carried)
            raise ValueError(f"{where} ({arc.timing_type}, when {arc.when}): the early rendering needs an "
                             f"early table for each table the arc carries, missing {missing}, "
                             f"without a late table {extra}")
        return replace(arc, **early)

    def _table(self, name: str, table: Table, pin: Pin, output: bool, value_scale: float) -> None:
        out = self.text
        where = f"{self.cell.name} pin {pin.name} {name}"
        count_1 = len(table.index_1)
        count_2 = len(table.index_2)
        if count_1 < 1 or count_2 < 1:
            raise ValueError(f"{where}: empty index")
        if len(table.values) != count_1 or any(len(row) != count_2 for row in table.values):
            raise ValueError(f"{where}: values do not match a {count_1}x{count_2} index")

        index_2 = list(table.index_2)
        if output and self.rendering == "total":
            if name in RISE_TABLES:
                index_2 = [load + pin.rise_capacitance for load in index_2]
            elif name in FALL_TABLES:
                index_2 = [load + pin.fall_capacitance for load in index_2]

        rows = [[number(value / value_scale) for value in row] for row in table.values]
        if count_1 == 1 and count_2 == 1:
            out.open(f"{name} (scalar)")
            out.line(f'values ("{rows[0][0]}");')
            out.close()
            return

        index_1 = [number(x / self.time) for x in table.index_1]
        index_2 = [number(x / self.capacitance) for x in index_2]
        for axis, index in (("index_1", index_1), ("index_2", index_2)):
            points = [float(x) for x in index]
            if any(b <= a for a, b in zip(points, points[1:])):
                raise ValueError(f"{where}: {axis} does not rise strictly: {index}")

        power = name.endswith("_power")
        if output:
            template = ("mebus_power" if power else "mebus_delay") + f"_{count_1}x{count_2}"
            self.templates[template] = ("power_lut_template" if power else "lu_table_template", count_1, count_2)
        else:
            # An input pin's table has no load axis, so its single index_2 point is dropped.
            if count_2 != 1:
                raise ValueError(f"{where}: an input pin table has no load axis, index_2 must be one point")
            template = ("mebus_power" if power else "mebus_delay") + f"_{count_1}"
            self.templates[template] = ("power_lut_template" if power else "lu_table_template", count_1, 0)

        out.open(f"{name} ({template})")
        out.line(f"index_1 ({_quoted(index_1)});")
        if output:
            out.line(f"index_2 ({_quoted(index_2)});")
            quoted = [_quoted(row) for row in rows]
        else:
            quoted = [_quoted([row[0] for row in rows])]
        if len(quoted) == 1:
            out.line(f"values ({quoted[0]});")
        else:
            out.line("values (" + quoted[0] + ", \\")
            for row in quoted[1:-1]:
                out.line("        " + row + ", \\")
            out.line("        " + quoted[-1] + ");")
        out.close()


def render_cell(cell: Cell, header: Header, rendering: str = "total", bound: str = "late") -> str:
    return "\n".join(_CellWriter(cell, header, rendering, bound).render()) + "\n"


def _template_lines(name: str, kind: str, count_1: int, count_2: int) -> list[str]:
    out = _Text(1)
    out.open(f"{kind} ({name})")
    out.attr("variable_1", "input_net_transition")
    if count_2:
        out.attr("variable_2", "total_output_net_capacitance")
    out.line(f"index_1 ({_quoted([str(n) for n in range(1, count_1 + 1)])});")
    if count_2:
        out.line(f"index_2 ({_quoted([str(n) for n in range(1, count_2 + 1)])});")
    out.close()
    return out.lines


def _disable_definition(cells: list[Cell]):
    definitions = {(cell.disable.ratio, cell.disable.criterion) for cell in cells if cell.disable is not None}
    if len(definitions) > 1:
        raise ValueError(f"cells disagree on the disable load (ratio, criterion): {sorted(definitions)}")
    return definitions.pop() if definitions else None


def _voltage_map(cells: list[Cell], vdd: float) -> dict[str, float]:
    voltages: dict[str, float] = {}
    for cell in cells:
        for pg in cell.pg_pins:
            if pg["pg_type"] in POWER_TYPES:
                voltage = vdd
            elif pg["pg_type"] in GROUND_TYPES:
                voltage = 0.0
            else:
                raise ValueError(f"{cell.name} pg_pin {pg['name']} has pg_type {pg['pg_type']!r}")
            if voltages.setdefault(pg["voltage_name"], voltage) != voltage:
                raise ValueError(f"voltage {pg['voltage_name']} is both power and ground")
    return voltages


def render_library(cells: list[Cell], header: Header, corner: Corner, library_name: str,
                   rendering: str = "total", bound: str = "late") -> str:
    if not cells:
        raise ValueError("a library needs at least one cell")
    rendered = [_CellWriter(cell, header, rendering, bound) for cell in cells]
    bodies = [cell.render() for cell in rendered]
    templates = {}
    for cell in rendered:
        templates.update(cell.templates)
    disable = _disable_definition(cells)
    volt = header.voltage_unit.scale

    # File comment, ahead of the library group so merge can tell it apart
    out = _Text()
    out.line(f"/* Generated by mebus for {corner.kit} corner {corner.name} ({corner.process}, "
             f"{corner.vdd:g} V, {corner.temp:g} C). Do not edit, rebuild it instead. */")
    out.open(f'library ("{library_name}")')
    if disable is not None:
        for name, group in DISABLE_ATTRIBUTES:
            out.line(f"define ({name}, {group}, float);")
    for group in ("library", "timing"):
        for name in ENABLE_ATTRIBUTES:
            out.line(f"define ({name}, {group}, string);")

    # Units and thresholds from the kit
    out.line(f"/* Units, thresholds and the starting index grids come from the kit's {Path(header.path).name}. */")
    out.attr("delay_model", "table_lookup")
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        out.attr(key, f'"{getattr(header, key).text}"')
    capacitance = header.capacitive_load_unit
    out.line(f"capacitive_load_unit ({capacitance.value:g}, {capacitance.symbol});")

    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        out.attr(key, number(getattr(header, key)))

    # Corner
    out.attr("nom_process", "1")
    out.attr("nom_voltage", number(corner.vdd / volt))
    out.attr("nom_temperature", number(corner.temp))
    out.open(f'operating_conditions ("{corner.name}")')
    out.attr("process", "1")
    out.attr("voltage", number(corner.vdd / volt))
    out.attr("temperature", number(corner.temp))
    out.close()
    out.attr("default_operating_conditions", f'"{corner.name}"')
    for name, voltage in _voltage_map(cells, corner.vdd).items():
        out.line(f"voltage_map ({name}, {number(voltage / volt)});")

    # Disable arc load and criterion
    if disable is not None:
        ratio, criterion = disable
        if header.input_threshold_pct_rise == header.input_threshold_pct_fall:
            start = f"{header.input_threshold_pct_rise:g}%"
        else:
            start = f"{header.input_threshold_pct_rise:g}% (rise) or {header.input_threshold_pct_fall:g}% (fall)"
        out.line("/* three_state_disable arcs: the output is loaded by a resistor to the opposite rail")
        out.line(f"   of {ratio:g} times the cell's own on-resistance at this corner, with no external")
        out.line(f"   capacitance. The delay runs from the enable pin's {start} crossing until the output,")
        out.line(f"   moving toward the resistor's rail, last crosses the level {criterion * 100:g}% of VDD away")
        out.line("   from the level it held. A bump the other way, which a fast enable edge can couple onto")
        out.line("   the output, does not count. Each disable arc gives its resistor as")
        out.line(f"   mebus_disable_pull_resistance, in {header.pulling_resistance_unit.text}. */")
        out.attr("mebus_disable_resistance_ratio", number(ratio))
        out.attr("mebus_disable_criterion", number(criterion))

    # Enable arc starts and rendering
    pick = "larger" if bound == "late" else "smaller"
    out.line("/* three_state_enable arcs are simulated from two starts. The DC start is the operating")
    out.line("   point with the data pin at its final level and the output held at the opposite rail.")
    out.line("   In the driven history the cell drives the opposite level and is disabled, the data pin")
    out.line("   moves, and the output is held at the old level through a resistor equal to the cell's")
    out.line("   own on-resistance, as the bus's other driver would hold it. The hold is released when")
    out.line("   the enable ramp starts, which is the limit of a break-before-make handover. A later")
    out.line("   release would be contention, which is not modelled.")
    out.line(f"   This is the {bound} rendering. Its enable tables take the {pick} delay and the {pick}")
    out.line("   slew of the two starts, point by point. Every other table is the same in the late and")
    out.line("   early renderings. OpenSTA reads the late one with read_liberty -max and the early one")
    out.line("   with read_liberty -min. */")
    if rendering == "total":
        out.line("/* Output tables are indexed by total net capacitance: the external load plus the output")
        out.line("   pin's own capacitance for that edge, measured with the driver off. */")
    else:
        out.line("/* This rendering indexes the output tables by external load alone, for benches that")
        out.line("   apply the index as the load capacitor. OpenSTA reads the total one. */")
    for name, value in ENABLE_VALUES[bound].items():
        out.attr(name, f'"{value}"')

    # Templates and cells
    for name in sorted(templates):
        kind, count_1, count_2 = templates[name]
        out.lines.extend(_template_lines(name, kind, count_1, count_2))

    for body in bodies:
        out.lines.extend(body)
    out.close()
    return "\n".join(out.lines) + "\n"


# edge kind -> (timing_type, table the arc carries)
EDGE_ARCS = {
    "en_rise": ("three_state_enable", "cell_rise"),
    "en_fall": ("three_state_enable", "cell_fall"),
    "dis_high": ("three_state_disable", "cell_fall"),
    "dis_low": ("three_state_disable", "cell_rise"),
}


def leave_out(cell: Cell, kinds: set[str]) -> list[str]:
    """Drop the output's timing arcs of these edge kinds; returns what was dropped, for a comment."""
    dropped = []
    for kind in sorted(kinds):
        if kind not in EDGE_ARCS:
            raise ValueError(f"{cell.name}: cannot leave out {kind}, only {', '.join(EDGE_ARCS)}")
        timing_type, table = EDGE_ARCS[kind]
        for pin in [pin for pin in cell.pins if pin.direction == "output"]:
            matches = [arc for arc in pin.timing if arc.timing_type == timing_type and getattr(arc, table) is not None]
            if len(matches) != 1:
                raise ValueError(f"{cell.name}: {len(matches)} {timing_type} arcs carry {table}, so {kind} "
                                 f"cannot be left out")
            pin.timing.remove(matches[0])
            dropped.append(f"{timing_type} {matches[0].related_pin} to {pin.name} "
                           f"{table.split('_')[1]} (when {matches[0].when})")
    return dropped


# file suffix -> (rendering, bound, library name suffix)
CELL_FILES = {
    ".lib": ("total", "late", ""),
    ".external.lib": ("external", "late", ""),
    ".early.lib": ("total", "early", ".early"),
}


def write_cells(kit, corner_name: str, cell_names: list[str], out_dir: Path,
                omitted: dict[str, set[str]] | None = None) -> list[Path]:
    """The three files of each characterised cell (CELL.json) at one corner, without the arcs
    that `omitted` names per cell."""
    corner = kit.corner(corner_name)
    header = read_header(kit.nearest_liberty(corner))
    omitted = omitted or {}
    unknown = set(omitted) - set(cell_names)
    if unknown:
        raise ValueError(f"arcs are left out of {', '.join(sorted(unknown))}, which is not being written")
    # Every file is rendered before any is written, so an error leaves no partial set behind.
    texts = {}
    for name in cell_names:
        source = out_dir / f"{name}.json"
        if not source.is_file():
            raise ValueError(f"{source} is missing; run mebus char for {name} at {corner_name} first")
        cell = load_cell(source)
        if cell.name != name:
            raise ValueError(f"{source} holds cell {cell.name}, not {name}")
        cell.left_out = leave_out(cell, omitted.get(name, set()))
        for suffix, (rendering, bound, library_suffix) in CELL_FILES.items():
            library_name = f"mebus_{kit.name}_{corner.name}{library_suffix}"
            texts[out_dir / f"{name}{suffix}"] = render_library([cell], header, corner, library_name,
                                                               rendering, bound)

    for path, text in texts.items():
        path.write_text(text)
    return list(texts)
