"""Our tables against the kit's, at equal external load.

Both libraries index their output tables by total net capacitance, each with its own
pin capacitance inside the index. Where the two pin capacitances differ, equal index
means unequal external load, so the comparison is made at equal external load: ours at
index less our C_pin(edge), the kit's at that external load plus its own C_pin(edge).
"""

from __future__ import annotations

import math
import statistics
from pathlib import Path

from mebus.char import measure
from mebus.check.heldout import CheckError
from mebus.liberty.header import read_cell

LIMIT_PCT = 10.0
TABLES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
# The IHP kit writes some enable arcs with the edge in the type (three_state_enable_rise)
TYPES = {"combinational": "combinational", "three_state_enable": "three_state_enable",
         "three_state_enable_rise": "three_state_enable", "three_state_enable_fall": "three_state_enable"}


def own_capacitance(pin, edge: str) -> float:
    value = pin.rise_capacitance if edge == "rise" else pin.fall_capacitance
    value = value if value is not None else pin.capacitance
    if value is None:
        raise CheckError(f"pin {pin.name} has no capacitance")
    return value


def tables(pin) -> dict:
    found = {}
    for arc in pin.timing:
        if arc.timing_type not in TYPES:
            continue
        for name in TABLES:
            table = getattr(arc, name)
            if table is None or len(table.index_2_si) < 2:
                continue
            key = (arc.related_pin, TYPES[arc.timing_type], name)
            if key in found:
                raise CheckError(f"pin {pin.name} has two {key[1]} {name} tables from {arc.related_pin}")
            found[key] = table
    return found


def compare_pin(ours, kit, missing: list | None = None) -> list[dict]:
    """One entry per point of our tables: error at equal external and at equal total load.

    A table the kit does not ship is named in `missing` and not compared. Without that
    list, it fails the comparison.
    """
    our_tables, kit_tables = tables(ours), tables(kit)
    entries = []
    for key, table in sorted(our_tables.items()):
        if key not in kit_tables:
            if missing is None:
                raise CheckError(f"the kit has no {key[1]} {key[2]} table from {key[0]}")
            missing.append("/".join(key))
            continue
        reference = kit_tables[key]
        edge = TABLES[key[2]]
        ours_cap, kit_cap = own_capacitance(ours, edge), own_capacitance(kit, edge)
        for i, slew in enumerate(table.index_1_si):
            for j, index in enumerate(table.index_2_si):
                value = table.values_si[i][j]
                external = index - ours_cap
                at_external = measure.bilinear(reference.index_1_si, reference.index_2_si, reference.values_si,
                                               slew, external + kit_cap)
                at_index = measure.bilinear(reference.index_1_si, reference.index_2_si, reference.values_si,
                                            slew, index)
                entries.append({"table": "/".join(key), "external_pct": percent(value, at_external),
                                "index_pct": percent(value, at_index)})
    return entries


def percent(value: float, reference: float) -> float:
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise CheckError(f"a table entry is not a finite number ({value!r} against {reference!r})")
    if reference == 0:
        raise CheckError("a kit table entry is zero, so no relative error can be formed")
    return 100.0 * abs(value - reference) / abs(reference)


def check(library: Path, kit_library: Path, cells: list[str], output: str, limit: float = LIMIT_PCT) -> dict:
    """The limit holds the median of all cells' entries pooled, and each cell's own median is reported."""
    if len(set(cells)) != len(cells):
        raise CheckError(f"a cell is listed twice in {cells}")
    entries, per_cell, capacitance, not_in_kit = [], {}, {}, {}
    for name in cells:
        ours = read_cell(library, name).pins[output]
        kit = read_cell(kit_library, name).pins[output]
        missing = []
        cell_entries = compare_pin(ours, kit, missing)
        if not cell_entries:
            raise CheckError(f"{name} has no output table to compare")
        if any(key.endswith(("/combinational/cell_rise", "/combinational/cell_fall")) for key in missing):
            raise CheckError(f"the kit has no combinational delay table of {name}")
        if missing:
            not_in_kit[name] = missing
        entries += cell_entries
        per_cell[name] = {"median_external_pct": statistics.median(e["external_pct"] for e in cell_entries),
                          "median_index_pct": statistics.median(e["index_pct"] for e in cell_entries),
                          "entries": len(cell_entries)}
        capacitance[name] = {"ours_fF": [own_capacitance(ours, edge) * 1e15 for edge in ("rise", "fall")],
                             "kit_fF": [own_capacitance(kit, edge) * 1e15 for edge in ("rise", "fall")]}
    if not entries:
        raise CheckError("no table entry was compared")
    median = statistics.median(e["external_pct"] for e in entries)
    return {"check": "kit-median", "passed": median <= limit, "limit_pct": limit,
            "median_external_pct": median,
            "median_index_pct": statistics.median(e["index_pct"] for e in entries),
            "entries": len(entries), "cells": per_cell, "pin_capacitance": capacitance,
            "not_in_kit": not_in_kit, "kit_library": kit_library.name}
