"""Output pin capacitance: the charge method against the AC admittance at mid-rail."""

from __future__ import annotations

import functools
import math
from pathlib import Path

from mebus.char.bench import Circuit
from mebus.char.flow import cell_info
from mebus.check.heldout import CheckError, logic_from_strings
from mebus.liberty.header import read_cell
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, deck_path, render, run_many

FREQUENCY = 1e6
BOUND = 0.10


def measure_ac(plan: dict, run_dir: Path) -> dict:
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != 1 or plots[0].flags != "complex":
        raise ValueError("expected one complex AC plot")
    plot = plots[0]
    omega = 2 * math.pi * float(plot["frequency"][0].real)
    result = {}
    for cell, entries in plan.items():
        result[cell] = [{"data": entry["data"],
                         "cap": -complex(plot[entry["i"]][0]).imag / omega} for entry in entries]
    return result


def ac_deck(kit, corner, infos, logics) -> tuple[Deck, functools.partial]:
    circuit = Circuit(corner.vdd)
    plan = {}
    for info in infos:
        logic = logics[info.name]
        entries = []
        for data in (0, 1):
            drives = {logic.enable_pin: corner.vdd * (1 - logic.enable_active), logic.data_pin: corner.vdd * data}
            inst = circuit.add(info, drives, output_source=corner.vdd / 2)
            entries.append({"data": data, "i": inst.i(info.output)})
            circuit.lines[-1] += " ac 1"
        plan[info.name] = entries
    save = [entry["i"] for entries in plan.values() for entry in entries]
    text = render("cpin_ac.sp.j2", kit=kit.name, corner=corner, model_lines=kit.model_lines(corner),
                  netlists=sorted({deck_path(info.netlist) for info in infos}), circuit=circuit.lines,
                  frequency=f"{FREQUENCY:g}", save=save)
    deck = Deck(name=f"cpin-{kit.name}-{corner.name}", text=text,
                includes=kit.model_files(corner) + [info.netlist for info in infos], spiceinit=kit.spiceinit())
    return deck, functools.partial(measure_ac, plan)


def compare(charge: float, admittance: float) -> dict:
    """The charge-method figure against the AC figure; a ratio past 10% fails."""
    if not (charge > 0 and admittance > 0):
        raise CheckError(f"capacitances must be positive, got {charge} and {admittance}")
    error = charge / admittance - 1
    return {"charge_fF": charge * 1e15, "ac_fF": admittance * 1e15, "error_pct": 100 * error,
            "passed": abs(error) <= BOUND}


def check_corner(kit, corner_name: str, cells: list[str], library: Path, netlists: dict) -> dict:
    corner = kit.corner(corner_name)
    infos, logics, written = [], {}, {}
    for name in cells:
        info = cell_info(kit, name, netlists[name])
        pin = read_cell(library, name).pins[info.output]
        logics[name] = logic_from_strings(pin.function, pin.three_state, info.inputs)
        written[name] = pin.capacitance
        infos.append(info)
    result = run_many([ac_deck(kit, corner, infos, logics)], 1)[0]
    rows = {}
    for name in cells:
        ac = max(entry["cap"] for entry in result[name])
        rows[name] = compare(written[name], ac)
    return {"check": "cpin_ac", "kit": kit.name, "corner": corner_name,
            "passed": all(row["passed"] for row in rows.values()),
            "bound": "10% between the written capacitance and the larger AC figure over data states",
            "frequency_hz": FREQUENCY, "cells": rows}
