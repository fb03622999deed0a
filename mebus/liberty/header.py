"""Units, thresholds and single cells read from a kit's Liberty file."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group


class LibertyError(Exception):
    pass


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

UNIT_BASES = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit": "f",
}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

TIME_VARIABLES = {
    "input_net_transition",
    "input_transition_time",
    "related_pin_transition",
    "constrained_pin_transition",
}
CAPACITANCE_VARIABLES = {"total_output_net_capacitance"}

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Unit:
    value: float        # the number as written, 1 in "1ns"
    symbol: str         # prefixed unit, "ns"
    scale: float        # SI value of one file unit

    @property
    def text(self) -> str:
        return f"{self.value:g}{self.symbol}"


@dataclass
class Template:
    name: str
    kind: str           # lu_table_template, power_lut_template
    variables: list[str]
    indices: list[list[float]]


@dataclass
class Header:
    path: str
    library_name: str
    time_unit: Unit
    voltage_unit: Unit
    current_unit: Unit
    leakage_power_unit: Unit
    pulling_resistance_unit: Unit
    capacitive_load_unit: Unit
    energy_scale: float         # J per internal_power table unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float | None    # s
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    templates: dict[str, Template] = field(default_factory=dict)


@dataclass
class KitTable:
    """values[i][j] belongs to index_1[i] and index_2[j].  A missing axis counts as one point."""

    template: str
    variables: list[str]
    index_1: list[float]
    index_2: list[float]
    index_1_si: list[float]
    index_2_si: list[float]
    values: list[list[float]]
    values_si: list[list[float]]


@dataclass
class KitTiming:
    related_pin: str
    timing_type: str | None
    timing_sense: str | None
    when: str | None
    cell_rise: KitTable | None = None
    cell_fall: KitTable | None = None
    rise_transition: KitTable | None = None
    fall_transition: KitTable | None = None


@dataclass
class KitPower:
    related_pin: str | None
    when: str | None
    rise_power: KitTable | None = None
    fall_power: KitTable | None = None


@dataclass
class KitPin:
    """Capacitances in F and max_transition in s."""

    name: str
    direction: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_transition: float | None
    max_capacitance: float | None
    function: str | None
    three_state: str | None
    timing: list[KitTiming] = field(default_factory=list)
    internal_power: list[KitPower] = field(default_factory=list)


@dataclass
class KitCell:
    name: str
    area: float
    pins: dict[str, KitPin]


# Slicing

TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]|"|/\*', re.S)
FIRST_CELL = re.compile(r"cell[ \t]*\(")


def _read_text(path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror})") from error


def group_start(text: str, position: int) -> bool:
    """True for a keyword that opens its line and is not inside a comment."""
    line = text.rfind("\n", 0, position) + 1
    if text[line:position].strip():
        return False
    opened = text.rfind("/*", 0, position)
    return opened == -1 or text.find("*/", opened, position) != -1


def _depth(text: str, path, what: str, floor: int = 0) -> int:
    """Brace depth at the end of text, skipping strings and comments."""
    depth = 0
    for token in TOKEN.finditer(text):
        mark = token.group()
        if mark == '"' or mark == "/*":
            raise LibertyError(f"{path}: unterminated string or comment in {what}")
        if floor < 0 and depth == floor and not mark.startswith("/*"):
            raise LibertyError(f"{path}: unbalanced braces in {what}")
        if mark == "{":
            depth += 1
        elif mark == "}":
            depth -= 1
            if depth < floor:
                raise LibertyError(f"{path}: unbalanced '}}' in {what}")
    return depth


def group_end(text: str, start: int, path, what: str) -> int:
    """Index just past the brace that closes the first group opened at or after start."""
    depth = 0
    for token in TOKEN.finditer(text, start):
        mark = token.group()
        if mark == '"' or mark == "/*":
            raise LibertyError(f"{path}: unterminated string or comment in {what}")
        if mark == "{":
            depth += 1
        elif mark == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{path}: unbalanced '}}' in {what}")
            if depth == 0:
                return token.end()
    raise LibertyError(f"{path}: unbalanced braces in {what}, no closing '}}'")


def header_slice(text: str, path) -> str:
    """Everything before the first cell group, which must sit inside the library group."""
    for match in FIRST_CELL.finditer(text):
        if group_start(text, match.start()):
            head = text[: match.start()]
            break
    else:
        raise LibertyError(f"{path}: no cell group found")
    if _depth(head, path, "the library header") != 1:
        raise LibertyError(f"{path}: unbalanced braces in the library header")
    return head


def cell_slice(text: str, name: str, path) -> str:
    pattern = re.compile(r'cell[ \t]*\([ \t]*"?' + re.escape(name) + r'"?[ \t]*\)')
    starts = [m.start() for m in pattern.finditer(text) if group_start(text, m.start())]
    if not starts:
        raise KeyError(f"cell {name} not found in {path}")
    if len(starts) > 1:
        raise LibertyError(f"{path}: cell {name} is defined {len(starts)} times")
    end = group_end(text, starts[0], path, f"cell {name}")

    # A brace missing or extra inside the cell would still give a group that
    # parses, so the text up to the next cell, or to the end of the library,
    # must balance as well.
    following = next((m.start() for m in FIRST_CELL.finditer(text, starts[0] + 1)
                      if group_start(text, m.start())), None)
    if following is not None:
        if end > following or _depth(text[end:following], path, f"the text after cell {name}") != 0:
            raise LibertyError(f"{path}: unbalanced braces in cell {name}")
    elif _depth(text[end:], path, f"the text after cell {name}", floor=-1) != -1:
        raise LibertyError(f"{path}: unbalanced braces in cell {name}")
    return text[starts[0]:end]


def _parse(text: str, path, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse {what}: {error}") from error


# Values

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _string(group: Group, key: str, path) -> str | None:
    values = group.get_attributes(key)
    if not values:
        return None
    if len(values) > 1:
        raise LibertyError(f"{path}: {key} given {len(values)} times in {group.group_name}")
    return str(_plain(values[0]))


def _float(group: Group, key: str, path, required: bool = False) -> float | None:
    text = _string(group, key, path)
    if text is None:
        if required:
            raise LibertyError(f"{path}: {group.group_name} has no {key}")
        return None
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{path}: {key} is not a number: {text!r}") from None


def _number_list(text, path, what: str) -> list[float]:
    try:
        return [float(item) for item in str(_plain(text)).replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{path}: {what} holds a non-number: {text!r}") from None


def _unit(number: float, symbol: str, key: str, path) -> Unit:
    base = UNIT_BASES[key]
    if not symbol.lower().endswith(base.lower()):
        raise LibertyError(f"{path}: {key} {number:g}{symbol} is not in {base}")
    prefix = symbol[: len(symbol) - len(base)]
    if prefix not in PREFIXES:
        raise LibertyError(f"{path}: {key} {number:g}{symbol} has an unknown prefix")
    return Unit(number, symbol, number * PREFIXES[prefix])


def _simple_unit(library: Group, key: str, path) -> Unit:
    text = _string(library, key, path)
    if text is None:
        raise LibertyError(f"{path}: library header has no {key}")
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text)
    if not match:
        raise LibertyError(f"{path}: cannot read {key} {text!r}")
    return _unit(float(match.group(1)), match.group(2), key, path)


def _capacitive_unit(library: Group, path) -> Unit:
    values = library.get_attributes("capacitive_load_unit")
    if not values:
        raise LibertyError(f"{path}: library header has no capacitive_load_unit")
    pair = values[0]
    if len(values) > 1 or not isinstance(pair, list) or len(pair) != 2:
        raise LibertyError(f"{path}: cannot read capacitive_load_unit {values!r}")
    try:
        number = float(_plain(pair[0]))
    except ValueError:
        raise LibertyError(f"{path}: cannot read capacitive_load_unit {values!r}") from None
    return _unit(number, str(_plain(pair[1])), "capacitive_load_unit", path)


def _template(group: Group, path) -> Template:
    variables = []
    indices = []
    for number in (1, 2, 3):
        variable = _string(group, f"variable_{number}", path)
        if variable is None:
            break
        variables.append(variable)
        index = group.get_attributes(f"index_{number}")
        indices.append(_number_list(index[0][0], path, f"index_{number}") if index else [])
    return Template(str(_plain(group.args[0])), group.group_name, variables, indices)


# Header

def _header(text: str, path) -> Header:
    library = _parse(header_slice(text, path) + "\n}\n", path, "the library header")
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path}: file does not start with a library group")

    units = {key: _simple_unit(library, key, path) for key in UNIT_BASES if key != "capacitive_load_unit"}
    units["capacitive_load_unit"] = _capacitive_unit(library, path)

    thresholds = {key: _float(library, key, path, required=True) for key in THRESHOLDS}

    default_max_transition = _float(library, "default_max_transition", path)
    if default_max_transition is not None:
        default_max_transition *= units["time_unit"].scale

    templates = {}
    for group in library.groups:
        if group.group_name in ("lu_table_template", "power_lut_template"):
            template = _template(group, path)
            templates[template.name] = template

    # Internal power tables are in capacitive_load_unit times voltage_unit squared. For
    # sky130 that is pJ, and ebufn_1's pin A rise_power plus fall_power at 10 ps is
    # 0.01296, the 12.96 fJ that signoff reports.
    energy_scale = units["capacitive_load_unit"].scale * units["voltage_unit"].scale ** 2

    return Header(
        path=str(path),
        library_name=str(_plain(library.args[0])),
        **units,
        energy_scale=energy_scale,
        **thresholds,
        default_max_transition=default_max_transition,
        nom_process=_float(library, "nom_process", path, required=True),
        nom_voltage=_float(library, "nom_voltage", path, required=True),
        nom_temperature=_float(library, "nom_temperature", path, required=True),
        templates=templates,
    )


def read_header(path) -> Header:
    return _header(_read_text(path), path)


# Cell

def _axis_scale(variable: str, header: Header, path) -> float:
    if variable in TIME_VARIABLES:
        return header.time_unit.scale
    if variable in CAPACITANCE_VARIABLES:
        return header.capacitive_load_unit.scale
    raise LibertyError(f"{path}: table variable {variable} has no known unit")


def _table(group: Group, header: Header, value_scale: float, path, what: str) -> KitTable:
    name = str(_plain(group.args[0])) if group.args else "scalar"
    if name == "scalar":
        template = Template("scalar", "lu_table_template", [], [])
    elif name in header.templates:
        template = header.templates[name]
    else:
        raise LibertyError(f"{path}: {what} uses template {name}, not in the header")
    if len(template.variables) > 2:
        raise LibertyError(f"{path}: {what} has more than two axes")

    indices = []
    scales = []
    for number, variable in enumerate(template.variables, start=1):
        given = group.get_attributes(f"index_{number}")
        index = _number_list(given[0][0], path, f"{what} index_{number}") if given else template.indices[number - 1]
        indices.append(index)
        scales.append(_axis_scale(variable, header, path))
    while len(indices) < 2:
        indices.append([])
        scales.append(1.0)

    rows = group.get_attributes("values")
    if len(rows) != 1:
        raise LibertyError(f"{path}: {what} needs exactly one values attribute")
    flat = [value for row in rows[0] for value in _number_list(row, path, f"{what} values")]
    count_1 = max(len(indices[0]), 1)
    count_2 = max(len(indices[1]), 1)
    if len(flat) != count_1 * count_2:
        raise LibertyError(f"{path}: {what} has {len(flat)} values for a {count_1}x{count_2} index")
    values = [flat[i * count_2:(i + 1) * count_2] for i in range(count_1)]

    return KitTable(
        template=name,
        variables=list(template.variables),
        index_1=indices[0],
        index_2=indices[1],
        index_1_si=[x * scales[0] for x in indices[0]],
        index_2_si=[x * scales[1] for x in indices[1]],
        values=values,
        values_si=[[x * value_scale for x in row] for row in values],
    )


def _tables(group: Group, names, header: Header, scale: float, path, what: str) -> dict:
    tables = {}
    for name in names:
        found = group.get_groups(name)
        if len(found) > 1:
            raise LibertyError(f"{path}: {what} has {len(found)} {name} tables")
        if found:
            tables[name] = _table(found[0], header, scale, path, f"{what} {name}")
    return tables


def _pin(group: Group, name: str, header: Header, path, cell: str) -> KitPin:
    time = header.time_unit.scale
    capacitance = header.capacitive_load_unit.scale

    def scaled(key, scale):
        value = _float(group, key, path)
        return None if value is None else value * scale

    timing = []
    for arc in group.get_groups("timing"):
        related = _string(arc, "related_pin", path)
        what = f"cell {cell} pin {name} timing from {related}"
        timing.append(KitTiming(
            related_pin=related,
            timing_type=_string(arc, "timing_type", path),
            timing_sense=_string(arc, "timing_sense", path),
            when=_string(arc, "when", path),
            **_tables(arc, TIMING_TABLES, header, time, path, what),
        ))

    power = []
    for entry in group.get_groups("internal_power"):
        related = _string(entry, "related_pin", path)
        what = f"cell {cell} pin {name} internal_power from {related}"
        power.append(KitPower(
            related_pin=related,
            when=_string(entry, "when", path),
            **_tables(entry, POWER_TABLES, header, header.energy_scale, path, what),
        ))

    return KitPin(
        name=name,
        direction=_string(group, "direction", path),
        capacitance=scaled("capacitance", capacitance),
        rise_capacitance=scaled("rise_capacitance", capacitance),
        fall_capacitance=scaled("fall_capacitance", capacitance),
        max_transition=scaled("max_transition", time),
        max_capacitance=scaled("max_capacitance", capacitance),
        function=_string(group, "function", path),
        three_state=_string(group, "three_state", path),
        timing=timing,
        internal_power=power,
    )


def read_cell(path, name: str) -> KitCell:
    """One cell of a kit library.  Bus and bundle groups are not read."""
    text = _read_text(path)
    header = _header(text, path)
    wrapped = _parse("library (slice) {\n" + cell_slice(text, name, path) + "\n}\n", path, f"cell {name}")
    cell = wrapped.groups[0] if len(wrapped.groups) == 1 else None
    if cell is None or cell.group_name != "cell":
        raise LibertyError(f"{path}: cell {name} does not parse as one cell group")

    area = _float(cell, "area", path, required=True)
    pins = {}
    for group in cell.get_groups("pin"):
        for pin_name in group.args:
            pin_name = str(_plain(pin_name))
            pins[pin_name] = _pin(group, pin_name, header, path, name)
    return KitCell(name=name, area=area, pins=pins)
