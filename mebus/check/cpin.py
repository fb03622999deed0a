"""Output pin capacitance: the charge method against the AC admittance of the disabled output.

The charge method gives the charge over a full swing divided by the swing. The output's
capacitance is far from linear (drain junctions, and inner stack nodes that follow the
output only above a threshold), so the AC figure is taken at biases across the swing and
averaged over voltage, which is the same quantity for a quasi-static capacitance.
"""

from __future__ import annotations

import functools
import math
from pathlib import Path

from mebus.char.bench import Circuit
from mebus.char.flow import cell_info
from mebus.check.heldout import CheckError, logic_from_strings
from mebus.liberty.header import read_cell
from mebus.progress import Progress
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, deck_path, render, run_many

FREQUENCY = 1e6
BOUND = 0.10
BIASES = 9


def measure_ac(plan: dict, biases: list[float], run_dir: Path) -> dict:
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != len(biases) or any(plot.flags != "complex" for plot in plots):
        raise ValueError(f"expected {len(biases)} complex AC plots, found {len(plots)}")
    result = {}
    for cell, entries in plan.items():
        rows = []
        for entry in entries:
            caps = []
            for plot in plots:
                omega = 2 * math.pi * float(plot["frequency"][0].real)
                caps.append(-complex(plot[entry["i"]][0]).imag / omega)
            rows.append({"data": entry["data"], "caps": caps})
        result[cell] = rows
    return result


def averaged(biases: list[float], caps: list[float]) -> float:
    """Capacitance averaged over the swing, (1/V) times the integral of C over V."""
    if len(biases) != len(caps) or len(biases) < 2:
        raise CheckError("an average over the swing needs a capacitance at two biases or more")
    if min(caps) <= 0:
        raise CheckError(f"a capacitance is not positive: {caps}")
    swing = biases[-1] - biases[0]
    area = sum((b - a) * (x + y) / 2 for a, b, x, y in zip(biases, biases[1:], caps, caps[1:]))
    return area / swing


def ac_deck(kit, corner, infos, logics) -> tuple[Deck, functools.partial]:
    circuit = Circuit(corner.vdd)
    plan, sources = {}, []
    for info in infos:
        logic = logics[info.name]
        entries = []
        for data in (0, 1):
            drives = {logic.enable_pin: corner.vdd * (1 - logic.enable_active), logic.data_pin: corner.vdd * data}
            inst = circuit.add(info, drives, output_source=corner.vdd / 2)
            entries.append({"data": data, "i": inst.i(info.output)})
            sources.append(inst.source_names[info.output])
            circuit.lines[-1] += " ac 1"
        plan[info.name] = entries
    biases = [round(corner.vdd * k / (BIASES - 1), 6) for k in range(BIASES)]
    save = [entry["i"] for entries in plan.values() for entry in entries]
    files = [info.netlist for info in infos]
    text = render("cpin_ac.sp.j2", kit=kit.name, corner=corner, model_lines=kit.model_lines(corner, files),
                  netlists=sorted({deck_path(info.netlist) for info in infos}), circuit=circuit.lines,
                  frequency=f"{FREQUENCY:g}", save=save, biases=biases, sources=sources)
    deck = Deck(name=f"cpin-{kit.name}-{corner.name}", text=text,
                includes=kit.model_files(corner, files) + files, spiceinit=kit.spiceinit(), env=kit.environment(),
                copies=kit.model_copies(corner, files))
    return deck, functools.partial(measure_ac, plan, biases)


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
    deck, measure_fn = ac_deck(kit, corner, infos, logics)
    biases = measure_fn.args[1]
    progress = Progress(f"check {kit.name} {corner_name}", "cpin", [None])
    result = run_many([(deck, measure_fn)], 1, progress=progress)[0]
    rows = {}
    for name in cells:
        ac = max(averaged(biases, entry["caps"]) for entry in result[name])
        rows[name] = compare(written[name], ac)
        rows[name]["mid_rail_fF"] = max(entry["caps"][BIASES // 2] for entry in result[name]) * 1e15
    return {"check": "cpin_ac", "kit": kit.name, "corner": corner_name,
            "passed": all(row["passed"] for row in rows.values()),
            "bound": "10% between the written capacitance and the larger AC figure over data states, "
                     f"averaged over {BIASES} biases across the swing",
            "frequency_hz": FREQUENCY, "cells": rows}
