"""Characterised cell data, in SI units, shared by char, the Liberty writer and the checks."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass
class Table:
    """A two-axis table: index_1 is input slew (s), index_2 is external load (F).

    The external load excludes the output pin's own capacitance.  The writer adds
    C_pin(edge) to index_2 when it renders the total-net-capacitance convention.
    A table with one point on each axis is a scalar.
    """

    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class Timing:
    related_pin: str
    timing_type: str            # combinational, three_state_enable, three_state_disable
    timing_sense: str           # positive_unate, negative_unate
    when: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    # Enable arcs only: the early rendering's tables by the same names. The fields above are
    # the late tables, which the main library carries.
    early: dict[str, Table] | None = None


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class InternalPower:
    related_pin: str
    when: str | None = None
    rise_power: Table | None = None     # J per transition
    fall_power: Table | None = None


@dataclass
class Pin:
    name: str
    direction: str              # input, output
    capacitance: float = 0.0    # F
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    function: str | None = None
    three_state: str | None = None
    max_capacitance: float | None = None    # F, total net capacitance
    max_transition: float | None = None     # s
    # False when the output slew stays below max_transition over the whole load index
    max_capacitance_reached: bool | None = None
    timing: list[Timing] = field(default_factory=list)
    internal_power: list[InternalPower] = field(default_factory=list)


@dataclass
class Leakage:
    when: str
    value: float                # W


@dataclass
class DisableLoad:
    """Load and criterion of the three_state_disable arcs."""

    resistance_high: float      # ohm, pull to VSS while the output was high
    resistance_low: float       # ohm, pull to VDD while the output was low
    on_resistance_high: float   # ohm, pull-up on-resistance at mid-rail
    on_resistance_low: float    # ohm, pull-down on-resistance at mid-rail
    ratio: float                # resistance / on-resistance
    criterion: float            # share of VDD the output must move


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[dict]         # name, pg_type, voltage_name
    pins: list[Pin]
    leakage: list[Leakage]
    disable: DisableLoad | None = None
    # refinement probes that still missed when their axis had no room left
    unresolved_probes: list[dict] = field(default_factory=list)
    # arcs the Liberty writer leaves out, as text for a comment in the file
    left_out: list[str] = field(default_factory=list)

    @property
    def cell_leakage_power(self) -> float:
        return sum(item.value for item in self.leakage) / len(self.leakage)

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")


@dataclass
class Corner:
    kit: str
    name: str
    process: str
    vdd: float
    temp: float


def _table(data):
    return None if data is None else Table(**data)


def cell_from_dict(data: dict) -> Cell:
    pins = []
    for pin in data["pins"]:
        timing = []
        for arc in pin.get("timing", []):
            arc = dict(arc)
            for key in TIMING_TABLES:
                arc[key] = _table(arc.get(key))
            if arc.get("early") is not None:
                unknown = set(arc["early"]) - set(TIMING_TABLES)
                if unknown:
                    raise ValueError(f"{data['name']}: early tables of unknown kind {sorted(unknown)}")
                arc["early"] = {key: Table(**table) for key, table in arc["early"].items()}
            timing.append(Timing(**arc))
        power = []
        for group in pin.get("internal_power", []):
            group = dict(group)
            for key in ("rise_power", "fall_power"):
                group[key] = _table(group.get(key))
            power.append(InternalPower(**group))
        fields = {k: v for k, v in pin.items() if k not in ("timing", "internal_power")}
        pins.append(Pin(**fields, timing=timing, internal_power=power))
    disable = DisableLoad(**data["disable"]) if data.get("disable") else None
    return Cell(
        name=data["name"],
        area=data["area"],
        pg_pins=data["pg_pins"],
        pins=pins,
        leakage=[Leakage(**item) for item in data["leakage"]],
        disable=disable,
        unresolved_probes=data.get("unresolved_probes", []),
    )


def save_cell(cell: Cell, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(cell), indent=1))


def load_cell(path: Path) -> Cell:
    return cell_from_dict(json.loads(Path(path).read_text()))
