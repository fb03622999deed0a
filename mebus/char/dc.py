"""DC operating points: output state per input vector, on-resistance and leakage."""

from __future__ import annotations

import functools
import itertools
from pathlib import Path

from mebus.char.bench import CellInfo, Circuit, Logic
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, deck_path, render

PROBE_CURRENT = 1e-6
LEAKAGE_GMIN = 1e-18
LEAKAGE_ABSTOL = 1e-16


class LogicError(Exception):
    pass


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when_string(vector: dict[str, int]) -> str:
    return "&".join(pin if value else f"!{pin}" for pin, value in vector.items())


def build_dc(cells: list[CellInfo], vdd: float) -> tuple[Circuit, dict]:
    circuit = Circuit(vdd)
    plan = {}
    for cell in cells:
        entries = []
        for vector in vectors(cell.inputs):
            drives = {pin: vdd * value for pin, value in vector.items()}
            up = circuit.add(cell, drives, probe_current=PROBE_CURRENT)
            down = circuit.add(cell, drives, probe_current=-PROBE_CURRENT)
            mid = circuit.add(cell, drives, output_source=vdd / 2)
            entries.append({"vector": vector, "up": up.v(cell.output), "down": down.v(cell.output),
                            "mid": mid.i(cell.output)})
        plan[cell.name] = entries
    return circuit, plan


def build_leakage(cell: CellInfo, vector: dict[str, int], vdd: float) -> tuple[Circuit, dict]:
    circuit = Circuit(vdd)
    quiet = circuit.add(cell, {pin: vdd * value for pin, value in vector.items()})
    return circuit, {"vector": vector, "supply": quiet.i_supply,
                     "inputs": {pin: quiet.i(pin) for pin in cell.inputs}}


def _check_converged(run_dir: Path) -> None:
    log = (run_dir / "deck.log").read_text()
    if "Transient op started" in log:
        raise ValueError("the operating point did not converge and ngspice fell back on a transient")


def _operating_point(run_dir: Path):
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != 1:
        raise ValueError(f"expected one operating point, found {len(plots)} plots")
    _check_converged(run_dir)
    op = plots[0]
    return lambda name: float(op[name][0].real)


def measure_leakage(plan: dict, vdd: float, run_dir: Path) -> dict:
    value = _operating_point(run_dir)
    leakage = -vdd * value(plan["supply"])
    for pin, source in plan["inputs"].items():
        leakage -= vdd * plan["vector"][pin] * value(source)
    return {"vector": plan["vector"], "leakage": leakage}


def measure_dc(plan: dict, vdd: float, run_dir: Path) -> dict:
    value = _operating_point(run_dir)
    results = {}
    for cell, entries in plan.items():
        rows = []
        for entry in entries:
            v_up, v_down = value(entry["up"]), value(entry["down"])
            if abs(v_up - v_down) > vdd / 4:
                state = "Z"
            else:
                level = (v_up + v_down) / 2
                if level > 0.9 * vdd:
                    state = 1
                elif level < 0.1 * vdd:
                    state = 0
                else:
                    raise ValueError(f"{cell} {entry['vector']}: output sits at {level:.3f} V, "
                                     "neither a rail nor floating")
            rows.append({"vector": entry["vector"], "state": state, "mid_current": value(entry["mid"])})
        results[cell] = rows
    return results


def dc_deck(kit, corner, cells: list[CellInfo]) -> tuple[Deck, functools.partial]:
    circuit, plan = build_dc(cells, corner.vdd)
    netlists = sorted({deck_path(cell.netlist) for cell in cells})
    files = [cell.netlist for cell in cells]
    text = render("char_op.sp.j2", kit=kit.name, corner=corner, model_lines=kit.model_lines(corner, files),
                  netlists=netlists, circuit=circuit.lines)
    deck = Deck(name=f"dc-{kit.name}-{corner.name}", text=text,
                includes=kit.model_files(corner, files) + files, spiceinit=kit.spiceinit(), env=kit.environment(),
                copies=kit.model_copies(corner, files))
    return deck, functools.partial(measure_dc, plan, corner.vdd)


def leakage_deck(kit, corner, cell: CellInfo, vector: dict[str, int], gmin: float = LEAKAGE_GMIN,
                 abstol: float = LEAKAGE_ABSTOL) -> tuple[Deck, functools.partial]:
    circuit, plan = build_leakage(cell, vector, corner.vdd)
    options = f"gmin={gmin:g} abstol={abstol:g} itl1=5000 gminsteps=200 srcsteps=200"
    text = render("char_leakage.sp.j2", kit=kit.name, corner=corner, cell=cell.name, when=when_string(vector),
                  model_lines=kit.model_lines(corner, [cell.netlist]), netlist=deck_path(cell.netlist),
                  circuit=circuit.lines, options=options)
    deck = Deck(name=f"leakage-{kit.name}-{corner.name}-{cell.name}-{when_string(vector)}", text=text,
                includes=kit.model_files(corner, [cell.netlist]) + [cell.netlist], spiceinit=kit.spiceinit(), env=kit.environment(),
                copies=kit.model_copies(corner, [cell.netlist]))
    return deck, functools.partial(measure_leakage, plan, corner.vdd)


def derive_logic(cell: CellInfo, rows: list[dict]) -> tuple[Logic, str, str]:
    """Enable pin, data pin and sense from the DC states; returns logic, function, three_state."""
    floating = [row for row in rows if row["state"] == "Z"]
    if not floating:
        raise LogicError(f"{cell.name}: no input vector leaves the output floating")
    for pin in cell.inputs:
        for off in (0, 1):
            if all((row["state"] == "Z") == (row["vector"][pin] == off) for row in rows):
                enable_pin, enable_active = pin, 1 - off
                break
        else:
            continue
        break
    else:
        raise LogicError(f"{cell.name}: no single pin decides when the output floats")

    data_pins = [pin for pin in cell.inputs if pin != enable_pin]
    if len(data_pins) != 1:
        raise LogicError(f"{cell.name}: expected one data pin, found {data_pins}")
    data_pin = data_pins[0]
    driven = [row for row in rows if row["state"] != "Z"]
    if all(row["state"] == row["vector"][data_pin] for row in driven):
        inverting = False
    elif all(row["state"] == 1 - row["vector"][data_pin] for row in driven):
        inverting = True
    else:
        raise LogicError(f"{cell.name}: the output follows no single data pin")

    function = f"!{data_pin}" if inverting else data_pin
    three_state = enable_pin if enable_active == 0 else f"!{enable_pin}"
    return Logic(enable_pin, enable_active, data_pin, inverting), function, three_state


def on_resistance(cell: CellInfo, logic: Logic, rows: list[dict], vdd: float) -> tuple[float, float]:
    """Pull-up and pull-down resistance at mid-rail, from the enabled vectors."""
    result = {}
    for row in rows:
        if row["vector"][logic.enable_pin] != logic.enable_active:
            continue
        current = abs(row["mid_current"])
        if current <= 0:
            raise LogicError(f"{cell.name} {row['vector']}: no output current at mid-rail")
        result[row["state"]] = (vdd / 2) / current
    if set(result) != {0, 1}:
        raise LogicError(f"{cell.name}: enabled vectors do not drive both levels")
    return result[1], result[0]
