"""Transient rows: one tran per input slew, one instance per load and edge kind."""

from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mebus.char import measure
from mebus.char.bench import (T_START, CellInfo, Circuit, Logic, alter_wave, edge, full_swing, number,
                               pwl_text)
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, deck_path, render

DRIVEN = ("comb_rise", "comb_fall", "en_rise", "en_fall")
DISABLE = ("dis_high", "dis_low")
ENABLE = ("en_rise", "en_fall")
ZCAP_RAMP = 100e-12
# Settling allowance in on-resistance times capacitance; generous because the
# mid-rail resistance understates the tail of a low-supply edge.
SETTLE_RC = 7.0
SETTLE_MARGIN = 200e-12
EXTRA_CAP = 10e-15
SETTLE_TOL = 0.02
# Step cap as a fraction of the stop time. Truncation error still sets the step on the edges,
# and the cap bounds the settling tail.
STEPS = 200


@dataclass
class Thresholds:
    input_pct: float = 50.0
    output_pct: float = 50.0
    lower_pct: float = 20.0
    upper_pct: float = 80.0
    derate: float = 1.0


# Output edge of each kind. A transient carries the kinds of one edge only, so its stop time
# follows that edge's own on-resistance.
EDGE_KINDS = {"rise": ("comb_rise", "en_rise", "dis_low"), "fall": ("comb_fall", "en_fall", "dis_high")}
KINDS = DRIVEN + DISABLE


@dataclass
class Row:
    slew: float
    loads: list[float]
    stretch: float = 1.0            # multiplies the estimated stop time
    edge: str = ""                  # output edge, rise or fall; empty for both
    kinds: tuple[str, ...] = KINDS  # edge kinds measured: driven ones at the loads, disable ones alone
    tag: str = ""                   # carried into the results for the caller

    def __post_init__(self):
        unknown = set(self.kinds) - set(KINDS)
        if unknown or not self.kinds:
            raise ValueError(f"a row measures some of {', '.join(KINDS)}, not {sorted(self.kinds)}")
        self.kinds = tuple(kind for kind in KINDS if kind in self.kinds)


# Loads per transient. Solve time grows faster than the instance count, and a fixed count
# keeps every table independent of the machine (the instances of a transient share its steps).
MAX_LOADS = 4
# A disable edge runs in a transient of its own, which stops this many times the pull resistor
# and EXTRA_CAP after the ramp. The output has left its level by 10% of VDD after about 0.12 of
# that time constant, and EXTRA_CAP is twice the largest output capacitance seen on sky130A.
DEPART_RC = 0.25


def split_rows(rows: list[Row]) -> list[Row]:
    """Each row as transients of one edge and at most MAX_LOADS loads, and a transient of the
    disable edge alone."""
    found = []
    for row in rows:
        for edge in ([row.edge] if row.edge else list(EDGE_KINDS)):
            driven = tuple(kind for kind in EDGE_KINDS[edge] if kind in row.kinds and kind in DRIVEN)
            disable = tuple(kind for kind in EDGE_KINDS[edge] if kind in row.kinds and kind in DISABLE)
            if driven:
                for start in range(0, len(row.loads), MAX_LOADS):
                    found.append(Row(row.slew, list(row.loads[start:start + MAX_LOADS]), row.stretch, edge,
                                     driven, row.tag))
            if disable:
                found.append(Row(row.slew, [], row.stretch, edge, disable, row.tag))
    return found


def is_disable(row: Row) -> bool:
    return all(kind in DISABLE for kind in row.kinds)


def pack(rows: list[Row], per_deck: int) -> list[list[Row]]:
    """Split rows and group them into decks of one edge, one set of kinds and one set of
    loads, a fixed count a deck. The loads are shared because a driven-history start is set
    per load with `.ic`, which no row can alter."""
    split = split_rows(rows)
    decks = []
    for edge in EDGE_KINDS:
        for disable in (False, True):
            groups: dict[tuple, list[Row]] = {}
            for row in split:
                if row.edge == edge and is_disable(row) == disable:
                    groups.setdefault((row.kinds, tuple(row.loads)), []).append(row)
            for same in groups.values():
                decks += [same[start:start + per_deck] for start in range(0, len(same), per_deck)]
    return decks


def merge_rows(rows: list[Row]) -> list[Row]:
    """One row per slew, loads, stretch, edge and tag, measuring the kinds of them all."""
    merged: dict[tuple, Row] = {}
    for row in rows:
        key = (row.slew, tuple(row.loads), row.stretch, row.edge, row.tag)
        if key in merged:
            merged[key].kinds = tuple(kind for kind in KINDS if kind in merged[key].kinds + row.kinds)
        else:
            merged[key] = Row(row.slew, list(row.loads), row.stretch, row.edge, row.kinds, row.tag)
    return list(merged.values())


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
    if row.edge not in EDGE_KINDS:
        raise ValueError(f"a transient row needs an output edge, not {row.edge!r}")
    ramp = full_swing(row.slew, setup.thresholds.lower_pct, setup.thresholds.upper_pct)
    if row.loads:
        resistance = setup.r_high if row.edge == "rise" else setup.r_low
        settle = SETTLE_RC * resistance * (max(row.loads) + EXTRA_CAP)
    else:
        # the rising disable edge leaves a low output that the pull-down held
        held_by = setup.r_low if row.edge == "rise" else setup.r_high
        settle = DEPART_RC * setup.disable_ratio * held_by * EXTRA_CAP
    return row.stretch * (T_START + ramp + settle + SETTLE_MARGIN)


def state_key(kind: str, load: float) -> tuple[str, float]:
    return kind, round(load / 1e-18) * 1e-18


def build(setup: Setup, rows: list[Row], vdd: float, with_zcap: bool, steps: int = STEPS,
          states: dict | None = None) -> tuple[Circuit, dict, list[dict]]:
    """Place the instances for the widest row; every row then alters loads and edges.

    With `states` (the driven history's node voltages when the enable ramp starts, by
    enable kind and external load) each enable edge also runs from that start. Its
    instances start from those voltages and are held at the old level until the ramp.
    """
    th = setup.thresholds
    edges = {row.edge for row in rows}
    if len(edges) != 1 or not edges <= set(EDGE_KINDS):
        raise ValueError(f"the rows of a deck must share one output edge, not {sorted(edges)}")
    if len({bool(row.loads) for row in rows}) != 1:
        raise ValueError("a deck holds either driven rows or disable rows")
    if len({row.kinds for row in rows}) != 1:
        raise ValueError("the rows of a deck must measure the same kinds")
    # a row with loads runs its driven kinds, one without them its disable kinds
    slots = max(len(row.loads) for row in rows)
    kinds = [kind for kind in EDGE_KINDS[edges.pop()] if kind in rows[0].kinds and (kind in DRIVEN) == bool(slots)]
    if not kinds:
        raise ValueError(f"the rows measure no {'driven' if slots else 'disable'} kind of the {rows[0].edge} edge")
    circuit = Circuit(vdd)
    first = rows[0]
    plan = {"slots": [], "zcap": []}
    for kind in kinds:
        levels = _levels(setup, kind, vdd)
        count = slots if kind in DRIVEN else 1
        starts = ("dc", "driven") if kind in ENABLE and states is not None else ("dc",)
        if "driven" in starts and len({tuple(row.loads) for row in rows}) != 1:
            raise ValueError("rows with a driven-history start must share their loads")
        for start in starts:
            placed = []
            for slot in range(count):
                drives = {pin: vdd * value for pin, value in levels["hold"].items()}
                drives[levels["pin"]] = edge(first.slew, vdd * levels["start"], vdd * levels["end"],
                                             th.lower_pct, th.upper_pct)
                load = first.loads[min(slot, len(first.loads) - 1)] if kind in DRIVEN else None
                if start == "dc":
                    inst = circuit.add(setup.cell, drives, load=load, pull=levels["pull"], initial=levels["initial"])
                else:
                    state = states.get(state_key(kind, load))
                    if state is None:
                        raise ValueError(f"no driven-history state for {kind} at {load:.6g} F")
                    inst = circuit.add(setup.cell, drives, load=load, initial=state["output"], inner=state["nodes"])
                    add_hold(circuit, inst, setup, kind, vdd, held_until(T_START))
                placed.append({"k": inst.index, "source": inst.source_names[levels["pin"]],
                               "v_in": inst.v(levels["pin"]), "v_out": inst.v(setup.cell.output),
                               "i_in": inst.i(levels["pin"]), "i_supply": inst.i_supply,
                               "pin": levels["pin"], "in_dir": "rise" if levels["end"] > levels["start"] else "fall",
                               "out_dir": levels["out_dir"], "start": levels["start"], "end": levels["end"]})
            plan["slots"].append((kind, start, placed))

    # output pin capacitance with the driver off, both data states, both edges
    logic = setup.logic
    for data in ((0, 1) if with_zcap else ()):
        for direction in ("rise", "fall"):
            v0, v1 = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
            ramp = [(0.0, v0), (T_START, v0), (T_START + ZCAP_RAMP, v1), (1.0, v1)]
            drives = {logic.enable_pin: vdd * (1 - logic.enable_active), logic.data_pin: vdd * data}
            inst = circuit.add(setup.cell, drives, output_source=ramp)
            plan["zcap"].append({"data": data, "dir": direction, "i": inst.i(setup.cell.output)})
    return circuit, plan, [_row_plan(setup, plan, row, vdd, steps) for row in rows]


def _row_plan(setup: Setup, plan: dict, row: Row, vdd: float, steps: int) -> dict:
    th = setup.thresholds
    alters, save = [], set()
    instances = []
    for kind, start, placed in plan["slots"]:
        for slot, item in enumerate(placed):
            load = row.loads[min(slot, len(row.loads) - 1)] if kind in DRIVEN else 0.0
            if kind in DRIVEN:
                alters.append(f"alter c{item['k']}l = {number(load)}")
            alters.append(alter_wave(item["source"], edge(row.slew, vdd * item["start"], vdd * item["end"],
                                                          th.lower_pct, th.upper_pct)))
            save.update([item["v_in"], item["v_out"], item["i_in"], item["i_supply"]])
            if kind in DRIVEN and slot >= len(row.loads):
                continue
            instances.append(dict(item, kind=kind, origin=start, load=load, slew=row.slew))
    for item in plan["zcap"]:
        save.add(item["i"])
    tstop = stop_time(setup, row)
    # PWL corners are breakpoints, so the step cap only has to bound the settling tail
    tmax = tstop / steps
    return {"label": f"slew {number(row.slew)}, output {row.edge}", "alters": alters, "save": sorted(save),
            "tstop": number(tstop), "tmax": number(tmax), "tstep": number(tmax),
            "instances": instances, "row": {"slew": row.slew, "loads": row.loads, "stretch": row.stretch,
                                            "edge": row.edge, "kinds": list(dict.fromkeys(kind for kind, _, _ in plan["slots"])),
                                            "tag": row.tag}}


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
            entry = {"kind": inst["kind"], "start": inst["origin"], "slew": inst["slew"], "load": inst["load"],
                     "cap_in": cap_in, "pin": inst["pin"], "in_dir": inst["in_dir"]}
            if inst["kind"] in DISABLE:
                level = float(v_out[0])
                entry["level"] = level
                # The last crossing toward the pull resistor's rail is the disable. An output
                # that does not end past it is re-run for longer, as a slow edge is.
                threshold = level + (criterion * vdd if inst["out_dir"] == "rise" else -criterion * vdd)
                entry["settled"] = bool(v_out[-1] >= threshold if inst["out_dir"] == "rise"
                                        else v_out[-1] <= threshold)
                if entry["settled"]:
                    entry["delay"] = measure.release(t, v_out, level, criterion * vdd, inst["out_dir"]) - t_in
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
              with_zcap: bool = False, steps: int | None = None,
              states: dict | None = None) -> tuple[Deck, functools.partial]:
    circuit, plan, row_plans = build(setup, rows, corner.vdd, with_zcap, steps or STEPS, states)
    netlist = netlist or setup.cell.netlist
    text = render("char_tran.sp.j2", kit=kit.name, corner=corner, phase=phase,
                  model_lines=kit.model_lines(corner, [netlist]), netlists=[deck_path(netlist)],
                  circuit=circuit.lines, rows=row_plans, reltol="1e-4")
    deck = Deck(name=f"{phase}-{kit.name}-{corner.name}-{setup.cell.name}", text=text,
                includes=kit.model_files(corner, [netlist]) + [netlist], spiceinit=kit.spiceinit(), env=kit.environment(),
                copies=kit.model_copies(corner, [netlist]))
    th = setup.thresholds
    measure_fn = functools.partial(measure_rows, [{"instances": r["instances"], "row": r["row"]} for r in row_plans],
                                   plan["zcap"], corner.vdd, th.__dict__, setup.criterion)
    return deck, measure_fn


# Enable arcs from a driven history

# The driver is turned off, the data pin moves, and the enable edge comes this long after
# the data pin, as in a bus where another driver has just taken the net. That driver holds
# the output at the old level through the cell's own on-resistance; a floating output would
# keep the charge the disable edge injects, up to 0.35 V past the rail at 0.7 fF, which no
# bus sees.
HISTORY_RAMP = 100e-12
HISTORY_OFF = 100e-12
HISTORY_DATA = 500e-12
HISTORY_GAP = 2.7e-9
HISTORY_EDGE = HISTORY_DATA + HISTORY_RAMP + HISTORY_GAP
HOLD_FROM = 300e-12
# The holding driver lets go over this time and is gone when the enable ramp starts
# (break-before-make); a later release would be contention.
HOLD_FADE = 10e-12
STARTS = ("dc", "driven")


def _edge_out(kind: str) -> int:
    if kind not in ("en_rise", "en_fall"):
        raise ValueError(f"{kind} is not an enable edge")
    return 1 if kind == "en_rise" else 0


def history_drives(setup: Setup, kind: str, vdd: float, swing: float | None) -> dict:
    """Enable and data waves of the driven history; the enable edge starts at HISTORY_EDGE
    and lasts `swing`, or never comes when `swing` is None."""
    logic = setup.logic
    on, off = logic.enable_active, 1 - logic.enable_active
    out_to = _edge_out(kind)
    data_to, data_from = logic.data_for(out_to), logic.data_for(1 - out_to)
    enable = [(0.0, vdd * on), (HISTORY_OFF, vdd * on), (HISTORY_OFF + HISTORY_RAMP, vdd * off),
              (HISTORY_EDGE, vdd * off)]
    enable += [(1.0, vdd * off)] if swing is None else [(HISTORY_EDGE + swing, vdd * on), (1.0, vdd * on)]
    data = [(0.0, vdd * data_from), (HISTORY_DATA, vdd * data_from),
            (HISTORY_DATA + HISTORY_RAMP, vdd * data_to), (1.0, vdd * data_to)]
    return {logic.enable_pin: enable, logic.data_pin: data}


def add_hold(circuit: Circuit, inst, setup: Setup, kind: str, vdd: float,
             conductance: list[tuple[float, float]]) -> None:
    """The other bus driver: a conductance of the cell's own on-resistance to the old level,
    scaled over time by `conductance` (0 to 1)."""
    out_to = _edge_out(kind)
    siemens = 1.0 / (setup.r_low if out_to else setup.r_high)
    points = [(t, siemens * share) for t, share in conductance]
    node = inst.node(setup.cell.output)
    circuit.lines.append(f"v{inst.index}h n{inst.index}_hold 0 pwl({pwl_text(points)})")
    circuit.lines.append(f"b{inst.index}h {node} 0 i=v(n{inst.index}_hold)*(v({node})-"
                         f"{number(vdd * (1 - out_to))})")


def hold_until(release: float) -> list[tuple[float, float]]:
    """The hold from HOLD_FROM until it is gone at `release`."""
    return [(0.0, 0.0), (HOLD_FROM, 0.0), (HOLD_FROM + HISTORY_RAMP, 1.0), (release - HOLD_FADE, 1.0),
            (release, 0.0), (1.0, 0.0)]


def held_until(release: float) -> list[tuple[float, float]]:
    """The hold from the start, for an instance that starts from the history's state."""
    return [(0.0, 1.0), (release - HOLD_FADE, 1.0), (release, 0.0), (1.0, 0.0)]


def history_build(setup: Setup, points: list[tuple[str, float, float]], vdd: float,
                  release_ahead: float = 0.0) -> tuple[Circuit, list[dict], float]:
    """Two instances per enable point (kind, slew, external load): the DC operating point with
    the output held at the opposite rail, and the driven history. The hold is gone when the
    enable ramp starts, or `release_ahead` earlier."""
    th = setup.thresholds
    logic = setup.logic
    on, off = logic.enable_active, 1 - logic.enable_active
    circuit = Circuit(vdd)
    instances, tstop = [], 0.0
    for kind, slew, load in points:
        out_to = _edge_out(kind)
        swing = full_swing(slew, th.lower_pct, th.upper_pct)
        for start in STARTS:
            if start == "dc":
                t_edge = T_START
                enable = [(0.0, vdd * off), (t_edge, vdd * off), (t_edge + swing, vdd * on), (1.0, vdd * on)]
                drives = {logic.enable_pin: enable, logic.data_pin: vdd * logic.data_for(out_to)}
                inst = circuit.add(setup.cell, drives, load=load, initial=vdd * (1 - out_to))
            else:
                t_edge = HISTORY_EDGE
                inst = circuit.add(setup.cell, history_drives(setup, kind, vdd, swing), load=load)
                add_hold(circuit, inst, setup, kind, vdd, hold_until(t_edge - release_ahead))
            instances.append({"kind": kind, "start": start, "slew": slew, "load": load, "t_edge": t_edge,
                              "in_dir": "rise" if on > off else "fall",
                              "out_dir": "rise" if out_to else "fall",
                              "v_in": inst.v(logic.enable_pin), "v_out": inst.v(setup.cell.output)})
            settle = SETTLE_RC * max(setup.r_high, setup.r_low) * (load + EXTRA_CAP)
            tstop = max(tstop, t_edge + swing + settle + SETTLE_MARGIN)
    return circuit, instances, tstop


def measure_history(instances: list[dict], vdd: float, thresholds: dict, run_dir: Path) -> dict:
    th = Thresholds(**thresholds)
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != 1:
        raise ValueError(f"one transient run, {len(plots)} plots written")
    plot = plots[0]
    t = plot["time"]
    results = []
    for inst in instances:
        v_in, v_out = plot[inst["v_in"]], plot[inst["v_out"]]
        target = vdd if inst["out_dir"] == "rise" else 0.0
        if not measure.settled(t, v_out, target, SETTLE_TOL * vdd):
            raise ValueError(f"{inst['kind']} ({inst['start']} start) at slew {inst['slew']:.4g} s, "
                             f"load {inst['load']:.4g} F did not settle")
        # the history may bump the output before the enable edge, which is not its edge
        before = float(np.interp(inst["t_edge"], t, v_out))
        first = vdd * (th.lower_pct if inst["out_dir"] == "rise" else th.upper_pct) / 100
        if (before >= first) if inst["out_dir"] == "rise" else (before <= first):
            raise ValueError(f"{inst['kind']} ({inst['start']} start) at slew {inst['slew']:.4g} s, load "
                             f"{inst['load']:.4g} F: the output is already at {before:.4g} V when the enable "
                             f"edge starts, past the slew threshold")
        t_in = measure.crossing(t, v_in, vdd * th.input_pct / 100, inst["in_dir"], after=inst["t_edge"])
        t_out = measure.crossing(t, v_out, vdd * th.output_pct / 100, inst["out_dir"], after=inst["t_edge"])
        results.append({"kind": inst["kind"], "start": inst["start"], "slew": inst["slew"], "load": inst["load"],
                        "delay": t_out - t_in,
                        "slew_out": measure.slew(t, v_out, vdd, inst["out_dir"], th.lower_pct, th.upper_pct,
                                                 th.derate, after=inst["t_edge"]),
                        "v_out_at_edge": before})
    return {"history": results}


def _deck(kit, corner, setup: Setup, netlist: Path | None, phase: str, circuit: Circuit,
          rows: list[dict]) -> Deck:
    netlist = netlist or setup.cell.netlist
    text = render("char_tran.sp.j2", kit=kit.name, corner=corner, phase=phase,
                  model_lines=kit.model_lines(corner, [netlist]), netlists=[deck_path(netlist)],
                  circuit=circuit.lines, rows=rows, reltol="1e-4")
    return Deck(name=f"{phase}-{kit.name}-{corner.name}-{setup.cell.name}", text=text,
                includes=kit.model_files(corner, [netlist]) + [netlist], spiceinit=kit.spiceinit(),
                env=kit.environment(), copies=kit.model_copies(corner, [netlist]))


def history_deck(kit, corner, setup: Setup, points: list[tuple[str, float, float]], phase: str,
                 netlist: Path | None = None, release_ahead: float = 0.0) -> tuple[Deck, functools.partial]:
    circuit, instances, tstop = history_build(setup, points, corner.vdd, release_ahead)
    save = sorted({name for inst in instances for name in (inst["v_in"], inst["v_out"])})
    # the data and enable corners are breakpoints, so the step cap only bounds the tails
    tmax = tstop / 2000
    row = {"label": "enable edges after both starts", "alters": [], "save": save,
           "tstop": number(tstop), "tmax": number(tmax), "tstep": number(tmax)}
    deck = _deck(kit, corner, setup, netlist, phase, circuit, [row])
    return deck, functools.partial(measure_history, instances, corner.vdd, setup.thresholds.__dict__)


# The state of the driven history when the enable ramp starts

def state_build(setup: Setup, points: list[tuple[str, float]], vdd: float) -> tuple[Circuit, list[dict]]:
    """One instance per (enable kind, external load), run through the driven history up to
    the enable edge, with the hold still on."""
    circuit = Circuit(vdd)
    instances = []
    for kind, load in points:
        inst = circuit.add(setup.cell, history_drives(setup, kind, vdd, None), load=load)
        add_hold(circuit, inst, setup, kind, vdd, hold_until(1.0))
        instances.append({"kind": kind, "load": load, "index": inst.index, "v_out": inst.v(setup.cell.output)})
    return circuit, instances


def measure_state(instances: list[dict], run_dir: Path) -> dict:
    """Every node voltage of each instance at the end of the run: its output and the nets
    inside the cell (names relative to the instance)."""
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != 1:
        raise ValueError(f"one transient run, {len(plots)} plots written")
    plot = plots[0]
    states = []
    for inst in instances:
        prefix = f"v(x{inst['index']}."
        nodes = {name[len(prefix):-1]: float(plot[name][-1]) for name in plot.names
                 if name.startswith(prefix) and "#" not in name}
        if not nodes:
            raise ValueError(f"instance x{inst['index']} has no saved inner node")
        states.append({"kind": inst["kind"], "load": inst["load"], "output": float(plot[inst["v_out"]][-1]),
                       "nodes": nodes})
    return {"states": states}


def state_deck(kit, corner, setup: Setup, points: list[tuple[str, float]], phase: str,
               netlist: Path | None = None) -> tuple[Deck, functools.partial]:
    circuit, instances = state_build(setup, points, corner.vdd)
    tmax = HISTORY_EDGE / 2000
    row = {"label": "driven history up to the enable edge", "alters": [], "save": ["all"],
           "tstop": number(HISTORY_EDGE), "tmax": number(tmax), "tstep": number(tmax)}
    deck = _deck(kit, corner, setup, netlist, phase, circuit, [row])
    return deck, functools.partial(measure_state, instances)
