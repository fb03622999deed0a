"""The testbench: cell instances, each with its own supply, sources and load."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

# Input edges start after the operating point has been held this long.
T_START = 50e-12


@dataclass
class CellInfo:
    name: str
    netlist: Path
    ports: list[str]
    inputs: list[str]
    output: str
    supplies: dict[str, str]            # port -> "vdd" or "gnd"


@dataclass
class Logic:
    """What the DC runs found: which pin enables and which value of the data pin drives 1."""

    enable_pin: str
    enable_active: int                  # enable pin value that turns the driver on
    data_pin: str
    inverting: bool

    def data_for(self, out: int) -> int:
        return out ^ int(self.inverting)


def number(value: float) -> str:
    return f"{value:.6g}"


def pwl_text(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{number(t)} {number(v)}" for t, v in points)


@dataclass
class Instance:
    index: int
    cell: CellInfo
    nodes: dict[str, str]
    source_names: dict[str, str]        # pin -> voltage source name
    supply: str

    def node(self, pin: str) -> str:
        return self.nodes[pin]

    def v(self, pin: str) -> str:
        return f"v({self.nodes[pin]})"

    def i(self, pin: str) -> str:
        return f"i({self.source_names[pin]})"

    @property
    def i_supply(self) -> str:
        return f"i({self.supply})"


@dataclass
class Circuit:
    vdd: float
    lines: list[str] = field(default_factory=list)
    count: int = 0

    def add(self, cell: CellInfo, drives: dict[str, float | list], load: float | None = None,
            pull: tuple[str, float] | None = None, initial: float | None = None,
            output_source: float | list | None = None, probe_current: float | None = None,
            inner: dict[str, float] | None = None) -> Instance:
        """Place one instance.  A drive is a DC level or a PWL point list. `inner` gives
        initial voltages of nets inside the cell, by their names in its netlist."""
        k = self.count
        self.count += 1
        nodes = {pin: f"n{k}_{pin.lower()}" for pin in cell.inputs + [cell.output]}
        supply_node = f"n{k}_vdd"
        supply = f"v{k}vdd"
        connections = []
        for port in cell.ports:
            if port in nodes:
                connections.append(nodes[port])
            elif cell.supplies.get(port) == "vdd":
                connections.append(supply_node)
            elif cell.supplies.get(port) == "gnd":
                connections.append("0")
            else:
                raise ValueError(f"{cell.name}: port {port} is neither a signal nor a supply")
        self.lines.append(f"x{k} {' '.join(connections)} {cell.name}")
        self.lines.append(f"{supply} {supply_node} 0 {number(self.vdd)}")
        sources = {}
        for pin in cell.inputs:
            name = f"v{k}_{pin.lower()}"
            sources[pin] = name
            self.lines.append(f"{name} {nodes[pin]} 0 {self._wave(drives[pin])}")
        out = nodes[cell.output]
        if load is not None:
            self.lines.append(f"c{k}l {out} 0 {number(load)}")
        if pull is not None:
            rail, resistance = pull
            self.lines.append(f"r{k}p {out} {supply_node if rail == 'vdd' else '0'} {number(resistance)}")
        if initial is not None:
            self.lines.append(f".ic v({out})={number(initial)}")
        if inner:
            self.lines.append(".ic " + " ".join(f"v(x{k}.{net})={number(value)}"
                                                for net, value in sorted(inner.items())))
        if output_source is not None:
            name = f"v{k}_{cell.output.lower()}"
            sources[cell.output] = name
            self.lines.append(f"{name} {out} 0 {self._wave(output_source)}")
        if probe_current is not None:
            self.lines.append(f"i{k}p 0 {out} {number(probe_current)}")
        return Instance(k, cell, nodes, sources, supply)

    @staticmethod
    def _wave(drive) -> str:
        if isinstance(drive, (int, float)):
            return f"dc {number(drive)}"
        return f"pwl({pwl_text(drive)})"


def full_swing(slew: float, lower_pct: float = 20.0, upper_pct: float = 80.0) -> float:
    return slew / ((upper_pct - lower_pct) / 100.0)


def edge(slew: float, v_from: float, v_to: float, lower_pct: float = 20.0,
         upper_pct: float = 80.0) -> list[tuple[float, float]]:
    """A straight ramp whose threshold-to-threshold time is the index slew."""
    end = T_START + full_swing(slew, lower_pct, upper_pct)
    return [(0.0, v_from), (T_START, v_from), (end, v_to), (1.0, v_to)]


def alter_wave(source: str, points: list[tuple[float, float]]) -> str:
    return f"alter @{source}[pwl] = [ {pwl_text(points)} ]"
