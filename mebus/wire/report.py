"""mebus net: Elmore delays per sink and moments and pi model per node of one bus net."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from mebus import ROOT
from mebus.wire.moments import elmore, moments, pi_model, scaled_elmore
from mebus.wire.spef import Spef, read_spef
from mebus.wire.tree import Tree, WireError

# per-cell Liberty of `mebus liberty`, as BUILD/KIT/CORNER/CELL.lib
BUILD = ROOT / "build" / "lib"

_SLEW = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([a-zA-Z]*)\s*$")
_TIME = {"ps": 1e-12, "ns": 1e-9}


def parse_slew(text: str) -> float:
    """A positive time in ps or ns, as 100ps, 0.1ns or 1e2ps."""
    match = _SLEW.match(text)
    if not match:
        raise WireError(f"cannot read slew {text!r}; give a number and ps or ns, as 100ps or 0.1ns")
    number, unit = match.groups()
    if not unit:
        raise WireError(f"slew {text!r} has no unit; give ps or ns, as 100ps or 0.1ns")
    if unit not in _TIME:
        raise WireError(f"slew {text!r} is in {unit}; give ps or ns, as 100ps or 0.1ns")
    value = float(number) * _TIME[unit]
    if not value > 0:
        raise WireError(f"slew {text!r} is not positive")
    return value


@dataclass
class PinLoads:
    """Sink pin capacitances for rise and fall, and the Liberty file each cell came from."""

    rise: dict[str, float]
    fall: dict[str, float]
    files: dict[str, str]


@dataclass
class Libraries:
    """Where sink cells are looked up: the files in order, then the cell's own CELL.lib in folder.

    Without a folder the files were named by the user and must exist. With one they are a
    corner's build output, any of which may not be written yet.
    """

    files: list[Path]
    folder: Path | None = None
    kit: str = ""
    corner: str = ""

    def find(self, cell: str):
        from mebus.liberty.header import LibertyError, read_cell

        candidates = self.files + ([self.folder / f"{cell}.lib"] if self.folder else [])
        tried = []
        for path in candidates:
            if not path.is_file():
                if self.folder is None:
                    raise WireError(f"{path} is missing")
                tried.append(f"{path} (missing)")
                continue
            try:
                return path, read_cell(path, cell)
            except KeyError:
                tried.append(f"{path} (no cell {cell})")
            except LibertyError as error:
                raise WireError(f"cannot read cell {cell}: {error}") from None
        message = f"no Liberty file holds cell {cell}; tried {', '.join(tried)}"
        if self.folder is not None:
            message += (f". mebus char --kit {self.kit} --corner {self.corner} --cells {cell} and then "
                        f"mebus liberty with the same options write {self.folder / (cell + '.lib')}")
        raise WireError(message)


def corner_libraries(kit: str, corner: str, build: Path | None = None) -> Libraries:
    """The corner's merged library where make has written it, else each cell's own file."""
    folder = (build or BUILD) / kit / corner
    return Libraries([folder / f"mebus_{kit}_{corner}.lib"], folder, kit, corner)


def library_loads(tree: Tree, cells: dict[str, str], libraries: Libraries) -> PinLoads:
    """Each sink's rise and fall capacitance from Liberty, by its cell."""
    rise, fall, files, found = {}, {}, {}, {}
    for node in tree.sinks:
        cell = cells.get(node.pin)
        if cell is None:
            raise WireError(f"{tree.source}: sink {node.pin} names no cell (*D), so its load is unknown")
        if cell not in found:
            found[cell] = libraries.find(cell)
        library, kit_cell = found[cell]
        files[cell] = str(library)
        name = node.pin.rsplit("/", 1)[1]
        if name not in kit_cell.pins:
            raise WireError(f"{library}: cell {cell} has no pin {name}")
        pin = kit_cell.pins[name]
        if pin.capacitance is None and (pin.rise_capacitance is None or pin.fall_capacitance is None):
            raise WireError(f"{library}: {cell} pin {pin.name} has no capacitance")
        rise[node.pin] = pin.rise_capacitance if pin.rise_capacitance is not None else pin.capacitance
        fall[node.pin] = pin.fall_capacitance if pin.fall_capacitance is not None else pin.capacitance
    return PinLoads(rise, fall, files)


def net_report(tree: Tree, loads: PinLoads | None) -> dict:
    rise = tree.add_pin_capacitance(loads.rise) if loads else tree
    fall = tree.add_pin_capacitance(loads.fall) if loads else tree
    delays = {"rise": elmore(rise), "fall": elmore(fall)}
    downstream = moments(rise)
    sinks = []
    for node in tree.sinks:
        row = {"pin": node.pin, "role": tree.roles.get(node.name, "receiver")}
        for edge in ("rise", "fall"):
            row[f"elmore_{edge}"] = delays[edge][node.name]
            row[f"scaled_elmore_{edge}"] = scaled_elmore(delays[edge])[node.name]
        sinks.append(row)
    nodes = []
    for node in rise.preorder():
        m = downstream[node.name]
        pi = pi_model(m)
        # pins as a timer names them (u_drv0/Z), internal nodes as the SPEF does (bus0:12)
        nodes.append({"node": node.pin or node.name, "y1": m.y1, "y2": m.y2, "y3": m.y3,
                      "c_near": pi.c_near, "r_pi": pi.r_pi, "c_far": pi.c_far})
    return {"net": tree.net, "driver": tree.root.pin or tree.root.name, "wire_capacitance": tree.total_capacitance(),
            "pin_capacitance_rise": sum(loads.rise.values()) if loads else 0.0,
            "libraries": loads.files if loads else None, "sinks": sinks, "nodes": nodes}


def format_report(report: dict, slew: float | None, cell: str | None) -> str:
    lines = [f"net {report['net']}: driver {report['driver']}" + (f" ({cell})" if cell else "")
             + f", {len(report['sinks'])} sinks, {len(report['nodes'])} nodes, "
             f"wire {report['wire_capacitance'] * 1e15:.7g} fF"]
    if report["libraries"]:
        lines.append("cells read: " + ", ".join(f"{cell} -> {path}" for cell, path in report["libraries"].items()))
        lines.append(f"sink pin loads: {report['pin_capacitance_rise'] * 1e15:.7g} fF (rise); the node table is "
                     "for the rise loads")
    else:
        lines.append("sink pin loads: none (no --corner or --library), wire only")
    if slew is not None:
        lines.append(f"input slew {slew * 1e12:.1f} ps: the driver stage is not timed yet, so delays "
                     "start at the driving pin")
    lines.append("")
    lines.append(f"{'sink (delays in ps)':<24} {'Elmore rise':>12} {'scaled':>10} {'Elmore fall':>12} {'scaled':>10}  role")
    for row in report["sinks"]:
        lines.append(f"{row['pin']:<24} {row['elmore_rise'] * 1e12:12.3f} {row['scaled_elmore_rise'] * 1e12:10.3f} "
                     f"{row['elmore_fall'] * 1e12:12.3f} {row['scaled_elmore_fall'] * 1e12:10.3f}  {row['role']}")
    lines.append("")
    # Seven significant digits rather than fixed decimals, since a stub node can hold well under 0.1 fF.
    lines.append(f"{'node':<24} {'y1 (fF)':>13} {'y2 (fF ps)':>14} {'y3 (fF ps2)':>14} "
                 f"{'C_near (fF)':>14} {'R_pi (ohm)':>11} {'C_far (fF)':>13}")
    for row in report["nodes"]:
        lines.append(f"{row['node']:<24} {row['y1'] * 1e15:13.7g} {row['y2'] * 1e27:14.7g} {row['y3'] * 1e39:14.7g} "
                     f"{row['c_near'] * 1e15:14.7g} {row['r_pi']:11.3f} {row['c_far'] * 1e15:13.7g}")
    return "\n".join(lines)


def spef_cells(spef: Spef) -> list[str]:
    """The cells of the file's *D entries, in order of first use."""
    cells = (connection.cell for net in spef.nets.values() for connection in net.connections if connection.cell)
    return list(dict.fromkeys(cells))


def run(spef: Spef | Path, net: str | None, driver: str | None, cell: str | None,
        libraries: Libraries | Path | None) -> list[tuple[dict, str]]:
    """Every net of the file, or the one named, each with its report and driving cell."""
    if not isinstance(spef, Spef):
        spef = read_spef(spef)
    if isinstance(libraries, Path):
        libraries = Libraries([libraries])
    names = [net] if net else list(spef.nets)
    if driver and not net:
        names = [name for name in names
                 if any(driver in (c.pin, c.node) for c in spef.nets[name].connections)]
        if not names:
            raise WireError(f"{spef.path}: no net connects {driver}")
    out = []
    for name in names:
        parsed = spef.net(name)
        tree = spef.tree(name, driver, cell)
        cells = {connection.pin: connection.cell for connection in parsed.connections if connection.cell}
        loads = library_loads(tree, cells, libraries) if libraries else None
        out.append((net_report(tree, loads), cell))
    return out
