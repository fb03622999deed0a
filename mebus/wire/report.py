"""mebus net: Elmore delays per sink and moments and pi model per node of one bus net."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from mebus.wire.moments import elmore, moments, pi_model, scaled_elmore
from mebus.wire.spef import read_spef
from mebus.wire.tree import Tree, WireError

_SLEW = re.compile(r"^\s*([0-9.]+(?:[eE][+-]?\d+)?)\s*(ps|ns|s)?\s*$")
_TIME = {"ps": 1e-12, "ns": 1e-9, "s": 1.0}


def parse_slew(text: str) -> float:
    """100ps, 0.1ns or 1e-10 (seconds)."""
    match = _SLEW.match(text)
    if not match:
        raise WireError(f"cannot read slew {text!r}; write it as 100ps, 0.1ns or 1e-10")
    value = float(match.group(1)) * _TIME[match.group(2) or "s"]
    if not value > 0:
        raise WireError(f"slew {text!r} is not positive")
    return value


@dataclass
class PinLoads:
    """Sink pin capacitances for rise and fall, and where they came from."""

    rise: dict[str, float]
    fall: dict[str, float]
    source: str


def library_loads(tree: Tree, cells: dict[str, str], library: Path) -> PinLoads:
    """Each sink's rise and fall capacitance from a Liberty file, by its cell."""
    from mebus.liberty.header import read_cell

    if not library.is_file():
        raise WireError(f"{library} is missing; build the library first (make)")
    rise, fall = {}, {}
    for node in tree.sinks:
        cell = cells.get(node.pin)
        if cell is None:
            raise WireError(f"{tree.source}: sink {node.pin} names no cell (*D), so its load is unknown")
        name = node.pin.rsplit("/", 1)[1]
        try:
            pins = read_cell(library, cell).pins
        except Exception as error:
            raise WireError(f"{library}: cannot read cell {cell} ({error})") from None
        if name not in pins:
            raise WireError(f"{library}: cell {cell} has no pin {name}")
        pin = pins[name]
        if pin.capacitance is None and (pin.rise_capacitance is None or pin.fall_capacitance is None):
            raise WireError(f"{library}: {cell} pin {pin.name} has no capacitance")
        rise[node.pin] = pin.rise_capacitance if pin.rise_capacitance is not None else pin.capacitance
        fall[node.pin] = pin.fall_capacitance if pin.fall_capacitance is not None else pin.capacitance
    return PinLoads(rise, fall, str(library))


def net_report(tree: Tree, loads: PinLoads | None) -> dict:
    rise = tree.add_pin_capacitance(loads.rise) if loads else tree
    fall = tree.add_pin_capacitance(loads.fall) if loads else tree
    delays = {"rise": elmore(rise), "fall": elmore(fall)}
    downstream = moments(rise)
    sinks = []
    for node in tree.sinks:
        row = {"pin": node.pin, "node": node.name}
        for edge in ("rise", "fall"):
            row[f"elmore_{edge}"] = delays[edge][node.name]
            row[f"scaled_elmore_{edge}"] = scaled_elmore(delays[edge])[node.name]
        sinks.append(row)
    nodes = []
    for node in rise.preorder():
        m = downstream[node.name]
        pi = pi_model(m)
        nodes.append({"node": node.name, "y1": m.y1, "y2": m.y2, "y3": m.y3,
                      "c_near": pi.c_near, "r_pi": pi.r_pi, "c_far": pi.c_far})
    return {"net": tree.net, "driver": tree.root.pin or tree.root.name, "wire_capacitance": tree.total_capacitance(),
            "pin_capacitance_rise": sum(loads.rise.values()) if loads else 0.0,
            "loads": loads.source if loads else None, "sinks": sinks, "nodes": nodes}


def format_report(report: dict, slew: float | None, cell: str | None) -> str:
    lines = [f"net {report['net']}: driver {report['driver']}" + (f" ({cell})" if cell else "")
             + f", {len(report['sinks'])} sinks, {len(report['nodes'])} nodes, "
             f"wire {report['wire_capacitance'] * 1e15:.7g} fF"]
    if report["loads"]:
        lines.append(f"sink pin loads from {report['loads']}: {report['pin_capacitance_rise'] * 1e15:.7g} fF "
                     "(rise); the node table is for the rise loads")
    else:
        lines.append("sink pin loads: none (no --corner), wire only")
    if slew is not None:
        lines.append(f"input slew {slew * 1e12:.1f} ps: the driver stage is not timed yet, so delays "
                     "start at the driving pin")
    lines.append("")
    lines.append(f"{'sink':<24} {'Elmore rise':>12} {'scaled':>10} {'Elmore fall':>12} {'scaled':>10}   (ps)")
    for row in report["sinks"]:
        lines.append(f"{row['pin']:<24} {row['elmore_rise'] * 1e12:12.3f} {row['scaled_elmore_rise'] * 1e12:10.3f} "
                     f"{row['elmore_fall'] * 1e12:12.3f} {row['scaled_elmore_fall'] * 1e12:10.3f}")
    lines.append("")
    # Seven significant digits rather than fixed decimals, since a stub node can hold well under 0.1 fF.
    lines.append(f"{'node':<24} {'y1 (fF)':>13} {'y2 (fF ps)':>14} {'y3 (fF ps2)':>14} "
                 f"{'C_near (fF)':>14} {'R_pi (ohm)':>11} {'C_far (fF)':>13}")
    for row in report["nodes"]:
        lines.append(f"{row['node']:<24} {row['y1'] * 1e15:13.7g} {row['y2'] * 1e27:14.7g} {row['y3'] * 1e39:14.7g} "
                     f"{row['c_near'] * 1e15:14.7g} {row['r_pi']:11.3f} {row['c_far'] * 1e15:13.7g}")
    return "\n".join(lines)


def run(spef_path: Path, net: str | None, driver: str | None, cell: str | None,
        library: Path | None) -> list[tuple[dict, str]]:
    """Every net of the file, or the one named, each with its report and text."""
    spef = read_spef(spef_path)
    names = [net] if net else list(spef.nets)
    if driver and not net:
        names = [name for name in names
                 if any(driver in (c.pin, c.node) for c in spef.nets[name].connections)]
        if not names:
            raise WireError(f"{spef_path}: no net connects {driver}")
    out = []
    for name in names:
        parsed = spef.net(name)
        tree = spef.tree(name, driver, cell)
        cells = {connection.pin: connection.cell for connection in parsed.connections if connection.cell}
        loads = library_loads(tree, cells, library) if library else None
        out.append((net_report(tree, loads), cell))
    return out
