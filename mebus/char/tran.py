"""Transient rows: one tran per input slew, one instance per load and edge kind."""

from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mebus.char import measure
from mebus.char.bench import T_START, CellInfo, Circuit, Logic, alter_wave, edge, full_swing, number
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, deck_path, render

DRIVEN = ("comb_rise", "comb_fall", "en_rise", "en_fall")
DISABLE = ("dis_high", "dis_low")
ZCAP_RAMP = 100e-12
# Settling allowance in on-resistance times capacitance; generous because the
# mid-rail resistance understates the tail of a low-supply edge.
SETTLE_RC = 7.0
SETTLE_MARGIN = 200e-12
EXTRA_CAP = 10e-15
SETTLE_TOL = 0.02


@dataclass
class Thresholds:
    input_pct: float = 50.0
    output_pct: float = 50.0
    lower_pct: float = 20.0
    upper_pct: float = 80.0
    derate: float = 1.0


@dataclass
class Row:
    slew: float
    loads: list[float]
    stretch: float = 1.0            # multiplies the estimated stop time


@dataclass
class Setup:
    cell: CellInfo
    logic: Logic
    r_high: float                   # pull-up on-resistance
    r_low: float
    disable_ratio: float
    criterion: float
    thresholds: Thresholds = field(default_factory=Thresholds)


def _levels(setup: Setup, kind: str, vdd: float) -> dict:
    """Input drives, switching pin, edges and output conditions of one edge kind."""
    logic = setup.logic
    on, off = logic.enable_active, 1 - logic.enable_active
    if kind in ("comb_rise", "comb_fall"):
        out_to = 1 if kind == "comb_rise" else 0
        start, end = logic.data_for(1 - out_to), logic.data_for(out_to)
        return dict(pin=logic.data_pin, start=start, end=end, hold={logic.enable_pin: on},
                    out_dir="rise" if out_to else "fall", initial=None, pull=None)
    if kind in ("en_rise", "en_fall"):
        out_to = 1 if kind == "en_rise" else 0
        return dict(pin=logic.enable_pin, start=off, end=on, hold={logic.data_pin: logic.data_for(out_to)},
                    out_dir="rise" if out_to else "fall", initial=vdd * (1 - out_to), pull=None)
    out_was = 1 if kind == "dis_high" else 0
    resistance = setup.disable_ratio * (setup.r_high if out_was else setup.r_low)
    return dict(pin=logic.enable_pin, start=on, end=off, hold={logic.data_pin: logic.data_for(out_was)},
                out_dir="fall" if out_was else "rise", initial=None,
                pull=("gnd" if out_was else "vdd", resistance))


def stop_time(setup: Setup, row: Row) -> float:
    r_max = max(setup.r_high, setup.r_low)
    ramp = full_swing(row.slew, setup.thresholds.lower_pct, setup.thresholds.upper_pct)
    settle = SETTLE_RC * r_max * (max(row.loads) + EXTRA_CAP)
    return row.stretch * (T_START + ramp + settle + SETTLE_MARGIN)


def build(setup: Setup, rows: list[Row], vdd: float, with_zcap: bool) -> tuple[Circuit, dict, list[dict]]:
    """Place the instances for the widest row; every row then alters loads and edges."""
    th = setup.thresholds
    slots = max(len(row.loads) for row in rows)
    circuit = Circuit(vdd)
    first = rows[0]
    plan = {"slots": {}, "zcap": []}
    for kind in DRIVEN + DISABLE:
        levels = _levels(setup, kind, vdd)
        count = slots if kind in DRIVEN else 1
        placed = []
        for slot in range(count):
            drives = {pin: vdd * value for pin, value in levels["hold"].items()}
            drives[levels["pin"]] = edge(first.slew, vdd * levels["start"], vdd * levels["end"],
                                         th.lower_pct, th.upper_pct)
            load = first.loads[min(slot, len(first.loads) - 1)] if kind in DRIVEN else None
            inst = circuit.add(setup.cell, drives, load=load, pull=levels["pull"], initial=levels["initial"])
            placed.append({"k": inst.index, "source": inst.source_names[levels["pin"]],
                           "v_in": inst.v(levels["pin"]), "v_out": inst.v(setup.cell.output),
                           "i_in": inst.i(levels["pin"]), "i_supply": inst.i_supply,
                           "pin": levels["pin"], "in_dir": "rise" if levels["end"] > levels["start"] else "fall",
                           "out_dir": levels["out_dir"], "start": levels["start"], "end": levels["end"]})
        plan["slots"][kind] = placed

    # output pin capacitance with the driver off, both data states, both edges
    logic = setup.logic
    for data in ((0, 1) if with_zcap else ()):
        for direction in ("rise", "fall"):
            v0, v1 = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
            ramp = [(0.0, v0), (T_START, v0), (T_START + ZCAP_RAMP, v1), (1.0, v1)]
            drives = {logic.enable_pin: vdd * (1 - logic.enable_active), logic.data_pin: vdd * data}
            inst = circuit.add(setup.cell, drives, output_source=ramp)
            plan["zcap"].append({"data": data, "dir": direction, "i": inst.i(setup.cell.output)})
    return circuit, plan, [_row_plan(setup, plan, row, vdd) for row in rows]


def _row_plan(setup: Setup, plan: dict, row: Row, vdd: float) -> dict:
    th = setup.thresholds
    alters, save = [], set()
    instances = []
    for kind, placed in plan["slots"].items():
        for slot, item in enumerate(placed):
            load = row.loads[min(slot, len(row.loads) - 1)] if kind in DRIVEN else 0.0
            if kind in DRIVEN:
                alters.append(f"alter c{item['k']}l = {number(load)}")
            alters.append(alter_wave(item["source"], edge(row.slew, vdd * item["start"], vdd * item["end"],
                                                          th.lower_pct, th.upper_pct)))
            save.update([item["v_in"], item["v_out"], item["i_in"], item["i_supply"]])
            if kind in DRIVEN and slot >= len(row.loads):
                continue
            instances.append(dict(item, kind=kind, load=load, slew=row.slew))
    for item in plan["zcap"]:
        save.add(item["i"])
    tstop = stop_time(setup, row)
    # PWL corners are breakpoints, so the step cap only has to bound the settling tail
    tmax = tstop / 1000
    return {"label": f"slew {number(row.slew)}", "alters": alters, "save": sorted(save),
            "tstop": number(tstop), "tmax": number(tmax), "tstep": number(tmax),
            "instances": instances, "row": {"slew": row.slew, "loads": row.loads, "stretch": row.stretch}}


def measure_rows(rows: list[dict], zcap: list[dict], vdd: float, thresholds: dict, criterion: float,
                 run_dir: Path) -> dict:
    th = Thresholds(**thresholds)
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != len(rows):
        raise ValueError(f"{len(rows)} rows run, {len(plots)} plots written")
    out_rows = []
    for row, plot in zip(rows, plots):
        t = plot["time"]
        results = []
        for inst in row["instances"]:
            v_in, v_out = plot[inst["v_in"]], plot[inst["v_out"]]
            t_in = measure.crossing(t, v_in, vdd * th.input_pct / 100, inst["in_dir"])
            q_in = measure.charge(t, plot[inst["i_in"]], 0.0, float(t[-1]))
            cap_in = (-q_in if inst["in_dir"] == "rise" else q_in) / vdd
            entry = {"kind": inst["kind"], "slew": inst["slew"], "load": inst["load"], "cap_in": cap_in,
                     "pin": inst["pin"], "in_dir": inst["in_dir"]}
            if inst["kind"] in DISABLE:
                level = float(v_out[0])
                entry["delay"] = measure.departure(t, v_out, level, criterion * vdd, after=0.0) - t_in
                entry["level"] = level
                entry["settled"] = True
            else:
                target = vdd if inst["out_dir"] == "rise" else 0.0
                entry["settled"] = bool(measure.settled(t, v_out, target, SETTLE_TOL * vdd))
                if entry["settled"]:
                    t_out = measure.crossing(t, v_out, vdd * th.output_pct / 100, inst["out_dir"])
                    entry["delay"] = t_out - t_in
                    entry["slew_out"] = measure.slew(t, v_out, vdd, inst["out_dir"], th.lower_pct,
                                                     th.upper_pct, th.derate)
                    i_supply = plot[inst["i_supply"]]
                    supplied = -vdd * measure.charge(t, i_supply, 0.0, float(t[-1]))
                    leak = -vdd * float(i_supply[0]) * float(t[-1])
                    energy = supplied - leak
                    if inst["out_dir"] == "rise":
                        energy -= inst["load"] * vdd * vdd
                    entry["energy"] = energy
            results.append(entry)
        out_rows.append({"row": row["row"], "results": results})

    zcaps = []
    first = plots[0]
    for item in zcap:
        q = measure.charge(first["time"], first[item["i"]], 0.0, float(first["time"][-1]))
        zcaps.append({"data": item["data"], "dir": item["dir"], "cap": abs(q) / vdd, "sign": float(np.sign(q))})
    return {"rows": out_rows, "zcap": zcaps}


def tran_deck(kit, corner, setup: Setup, rows: list[Row], phase: str, netlist: Path | None = None,
              with_zcap: bool = False) -> tuple[Deck, functools.partial]:
    circuit, plan, row_plans = build(setup, rows, corner.vdd, with_zcap)
    netlist = netlist or setup.cell.netlist
    text = render("char_tran.sp.j2", kit=kit.name, corner=corner, phase=phase,
                  model_lines=kit.model_lines(corner), netlists=[deck_path(netlist)],
                  circuit=circuit.lines, rows=row_plans, reltol="1e-4")
    deck = Deck(name=f"{phase}-{kit.name}-{corner.name}-{setup.cell.name}", text=text,
                includes=kit.model_files(corner) + [netlist], spiceinit=kit.spiceinit())
    th = setup.thresholds
    measure_fn = functools.partial(measure_rows, [{"instances": r["instances"], "row": r["row"]} for r in row_plans],
                                   plan["zcap"], corner.vdd, th.__dict__, setup.criterion)
    return deck, measure_fn
