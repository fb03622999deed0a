"""SPEF reader (IEEE 1481) for detailed nets, into RC trees rooted at the driving pin."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from mebus.wire.tree import Resistor, Tree, WireError, build

CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
TIME_UNITS = {"NS": 1e-9, "PS": 1e-12, "US": 1e-6, "MS": 1e-3}
INDUCTANCE_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

# header keywords we read or may pass over
_HEADER = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
           "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"}
_LISTS = {"*POWER_NETS", "*GROUND_NETS"}
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


@dataclass
class Connection:
    node: str           # SPEF node name (inst:pin, or the port name)
    pin: str            # inst/pin as a timer names it, or the port name
    kind: str           # *P or *I
    direction: str      # I, O or B
    cell: str | None
    line: int


@dataclass
class Net:
    name: str
    declared_capacitance: float
    line: int
    connections: list[Connection] = field(default_factory=list)
    capacitances: dict[str, float] = field(default_factory=dict)
    couplings: list[tuple[str, str, float, int]] = field(default_factory=list)
    resistors: list[Resistor] = field(default_factory=list)


@dataclass
class Spef:
    path: str
    design: str
    divider: str
    delimiter: str
    units: dict[str, float]
    nets: dict[str, Net]

    def net(self, name: str | None = None) -> Net:
        if name is None:
            if len(self.nets) != 1:
                raise WireError(f"{self.path}: {len(self.nets)} nets, name one of {', '.join(self.nets)}")
            return next(iter(self.nets.values()))
        if name not in self.nets:
            raise WireError(f"{self.path}: no net {name}; nets: {', '.join(self.nets)}")
        return self.nets[name]

    def tree(self, net: str | None = None, driver: str | None = None, cell: str | None = None) -> Tree:
        return net_tree(self, self.net(net), driver, cell)


class _Lines:
    def __init__(self, path: str, text: str):
        self.path = path
        self.items = []
        for number, raw in enumerate(text.splitlines(), start=1):
            line = raw.split("//", 1)[0].strip()
            if line:
                self.items.append((number, line))
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.index += 1
        return item

    def fail(self, number: int | None, reason: str) -> WireError:
        where = f"{self.path}:{number}" if number else self.path
        return WireError(f"{where}: {reason}")


def read_spef(path: str | Path) -> Spef:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: cannot read ({error})") from None
    return parse_spef(text, str(path))


def parse_spef(text: str, path: str = "<spef>") -> Spef:
    lines = _Lines(path, text)
    number, line = lines.peek()
    if line is None or not line.startswith("*SPEF"):
        raise lines.fail(number, "not a SPEF file: it does not start with *SPEF")

    header: dict[str, list[str]] = {}
    units: dict[str, float] = {}
    names: dict[str, str] = {}
    nets: dict[str, Net] = {}
    while True:
        number, line = lines.peek()
        if line is None:
            break
        words = line.split()
        keyword = words[0]
        if keyword in _HEADER:
            lines.take()
            header[keyword] = words[1:]
            if keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
                units[keyword] = _unit(lines, number, keyword, words[1:])
        elif keyword in _LISTS:
            lines.take()
        elif keyword == "*NAME_MAP":
            lines.take()
            _name_map(lines, names)
        elif keyword == "*PORTS":
            lines.take()
            _skip_ports(lines)
        elif keyword == "*D_NET":
            net = _d_net(lines, names, header, units)
            if net.name in nets:
                raise lines.fail(number, f"net {net.name} appears twice")
            nets[net.name] = net
        elif keyword in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise lines.fail(number, f"{keyword} nets are not supported, only *D_NET")
        else:
            raise lines.fail(number, f"cannot parse '{line}'")

    for keyword in ("*C_UNIT", "*R_UNIT"):
        if keyword not in units:
            raise lines.fail(None, f"the header has no {keyword}")
    if not nets:
        raise lines.fail(None, "holds no *D_NET")
    return Spef(path, _unquote((header.get("*DESIGN") or [""])[0]),
                _single(header, "*DIVIDER", "/"), _single(header, "*DELIMITER", ":"), units, nets)


def _single(header: dict, keyword: str, default: str) -> str:
    words = header.get(keyword)
    return words[0] if words else default


def _unquote(text: str) -> str:
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _unit(lines: _Lines, number: int, keyword: str, words: list[str]) -> float:
    table = {"*T_UNIT": TIME_UNITS, "*C_UNIT": CAPACITANCE_UNITS,
             "*R_UNIT": RESISTANCE_UNITS, "*L_UNIT": INDUCTANCE_UNITS}[keyword]
    if len(words) != 2 or not _NUMBER.match(words[0]):
        raise lines.fail(number, f"{keyword} needs a number and a unit")
    scale = float(words[0])
    if not scale > 0:
        raise lines.fail(number, f"{keyword} scale {words[0]} is not positive")
    unit = words[1].upper()
    if unit not in table:
        raise lines.fail(number, f"unknown unit {words[1]} for {keyword} (known: {', '.join(table)})")
    return scale * table[unit]


def _name_map(lines: _Lines, names: dict[str, str]) -> None:
    while True:
        number, line = lines.peek()
        if line is None or not re.match(r"^\*\d+\s", line):
            return
        lines.take()
        words = line.split()
        if len(words) != 2:
            raise lines.fail(number, f"cannot parse name map entry '{line}'")
        names[words[0]] = words[1]


def _skip_ports(lines: _Lines) -> None:
    while True:
        number, line = lines.peek()
        if line is None or line.startswith("*") and line.split()[0] in (
                _HEADER | _LISTS | {"*NAME_MAP", "*PORTS", "*D_NET", "*R_NET", "*D_PNET", "*R_PNET"}):
            return
        lines.take()
        if len(line.split()) < 2:
            raise lines.fail(number, f"cannot parse port entry '{line}'")


def _expand(name: str, names: dict[str, str], lines: _Lines, number: int, delimiter: str) -> str:
    """Replace a *N name map index, alone or before the delimiter."""
    if not name.startswith("*"):
        return name
    head, sep, tail = name.partition(delimiter)
    if head not in names:
        raise lines.fail(number, f"{head} is not in the name map")
    return names[head] + sep + tail


def _value(lines: _Lines, number: int, text: str, scale: float, what: str) -> float:
    if ":" in text:
        raise lines.fail(number, f"min:typ:max value {text} is not supported")
    if not _NUMBER.match(text):
        raise lines.fail(number, f"cannot read {what} '{text}'")
    value = float(text)
    if value < 0:
        raise lines.fail(number, f"negative {what} {text}")
    return value * scale


def _d_net(lines: _Lines, names: dict[str, str], header: dict, units: dict) -> Net:
    number, line = lines.take()
    words = line.split()
    for keyword in ("*C_UNIT", "*R_UNIT"):
        if keyword not in units:
            raise lines.fail(number, f"*D_NET before the header's {keyword}")
    delimiter = _single(header, "*DELIMITER", ":")
    divider = _single(header, "*DIVIDER", "/")
    if len(words) != 3:
        raise lines.fail(number, f"cannot parse '{line}'")
    net = Net(_expand(words[1], names, lines, number, delimiter),
              _value(lines, number, words[2], units["*C_UNIT"], "total capacitance"), number)

    section = None
    while True:
        number, line = lines.take()
        if line is None:
            raise lines.fail(None, f"net {net.name} has no *END")
        words = line.split()
        if words[0] in ("*CONN", "*CAP", "*RES"):
            if len(words) != 1:
                raise lines.fail(number, f"cannot parse '{line}'")
            section = words[0]
            continue
        if words[0] == "*END":
            return net
        if words[0] == "*INDUC":
            raise lines.fail(number, "*INDUC is not supported")
        if section == "*CONN" and words[0] in ("*P", "*I"):
            net.connections.append(_connection(lines, number, words, names, delimiter, divider))
        elif section == "*CAP" and words[0].isdigit() and len(words) in (3, 4):
            nodes = [_expand(word, names, lines, number, delimiter) for word in words[1:-1]]
            value = _value(lines, number, words[-1], units["*C_UNIT"], "capacitance")
            if len(nodes) == 1:
                net.capacitances[nodes[0]] = net.capacitances.get(nodes[0], 0.0) + value
            else:
                net.couplings.append((nodes[0], nodes[1], value, number))
        elif section == "*RES" and words[0].isdigit() and len(words) == 4:
            a, b = (_expand(word, names, lines, number, delimiter) for word in words[1:3])
            value = _value(lines, number, words[3], units["*R_UNIT"], "resistance")
            net.resistors.append(Resistor(a, b, value, 0.0, f"{lines.path}:{number}"))
        else:
            raise lines.fail(number, f"cannot parse '{line}'")


def _connection(lines: _Lines, number: int, words: list[str], names: dict, delimiter: str,
                divider: str) -> Connection:
    if len(words) < 3 or words[2] not in ("I", "O", "B"):
        raise lines.fail(number, f"cannot parse connection '{' '.join(words)}'")
    node = _expand(words[1], names, lines, number, delimiter)
    cell = None
    rest = words[3:]
    while rest:
        key = rest.pop(0)
        counts = {"*C": 2, "*L": 1, "*D": 1}
        if key == "*S":
            count = next((i for i, word in enumerate(rest) if word.startswith("*")), len(rest))
        elif key in counts:
            count = counts[key]
        else:
            raise lines.fail(number, f"cannot parse '{key}' in connection '{' '.join(words)}'")
        if len(rest) < count:
            raise lines.fail(number, f"{key} is missing its value in '{' '.join(words)}'")
        if key == "*D":
            cell = rest[0]
        del rest[:count]
    if words[0] == "*I":
        instance, sep, pin = node.rpartition(delimiter)
        if not sep or not instance or not pin:
            raise lines.fail(number, f"instance pin {node} has no '{delimiter}'")
        shown = f"{instance}{divider}{pin}" if divider != delimiter else node
    else:
        shown = node
    return Connection(node, shown, words[0], words[2], cell, number)


def _ground_couplings(spef_path: str, net: Net, delimiter: str = ":") -> dict[str, float]:
    """Each coupling capacitor goes to ground at this net's own node, once."""
    own = {connection.node for connection in net.connections} | set(net.capacitances)
    for resistor in net.resistors:
        own.update((resistor.a, resistor.b))
    prefix = net.name + delimiter
    capacitances = dict(net.capacitances)
    for a, b, value, number in net.couplings:
        a_own = a in own or a.startswith(prefix)
        b_own = b in own or b.startswith(prefix)
        if a_own and b_own:
            raise WireError(f"{spef_path}:{number}: coupling capacitor between {a} and {b}, both of net "
                            f"{net.name}, cannot be grounded")
        if not a_own and not b_own:
            raise WireError(f"{spef_path}:{number}: coupling capacitor between {a} and {b} touches no node "
                            f"of net {net.name}")
        node = a if a_own else b
        capacitances[node] = capacitances.get(node, 0.0) + value
    return capacitances


def driving_connection(spef_path: str, net: Net, driver: str | None, cell: str | None) -> Connection:
    """The pin named by `driver`, else the single output, else the single output of `cell`."""
    if driver is not None:
        found = [c for c in net.connections if driver in (c.pin, c.node)]
        if not found:
            raise WireError(f"{spef_path}: net {net.name} has no connection {driver}")
        choice = found[0]
    else:
        outputs = [c for c in net.connections if c.direction in ("O", "B")]
        if len(outputs) > 1 and cell is not None:
            outputs = [c for c in outputs if c.cell == cell]
        if len(outputs) != 1:
            raise WireError(f"{spef_path}: net {net.name} has {len(outputs)} candidate driving pins"
                            + (f" of cell {cell}" if cell else "") + "; name one with --from INST/PIN")
        choice = outputs[0]
    if cell is not None and choice.cell is not None and choice.cell != cell:
        raise WireError(f"{spef_path}:{choice.line}: {choice.pin} is a {choice.cell}, not a {cell}")
    return choice


def net_tree(spef: Spef, net: Net, driver: str | None = None, cell: str | None = None) -> Tree:
    root = driving_connection(spef.path, net, driver, cell)
    capacitances = _ground_couplings(spef.path, net, spef.delimiter)
    pins = {connection.node: connection.pin for connection in net.connections}
    sinks = [connection.node for connection in net.connections if connection is not root]
    roles = {connection.node: sink_role(connection) for connection in net.connections if connection is not root}
    return build(net.name, root.node, net.resistors, capacitances, pins=pins, sinks=sinks,
                 source=f"{spef.path}:{net.line}", roles=roles)


def sink_role(connection: Connection) -> str:
    """What a connection other than the driving pin is to the net."""
    if connection.kind == "*P":
        return "port"
    # another tri-state output on the bus, which only loads it while disabled
    if connection.direction in ("O", "B"):
        return "disabled driver"
    return "receiver"
