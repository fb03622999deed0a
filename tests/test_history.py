"""Enable edges from a driven history on a toy stack whose inner nodes hold charge."""

import functools

import numpy as np
import pytest

from mebus.char import measure, tran
from mebus.char.tran import DRIVEN, Row, history_deck, pack, state_deck, state_key, tran_deck
from mebus.spice.raw import read_raw
from mebus.spice.runner import run_one
from toykit import CORNER, VDD, ToyKit, toy_setup

PS = 1e-12
FF = 1e-15
R_UP = 10e3
R_DOWN = 6e3
C_PIN = 5 * FF
C_INNER = 5 * FF
LOAD = 5 * FF
SLEW = 1 * PS

# The enable switch sits on the rail and the data switch next to Z, so the node between
# them is charged to the rail while the cell drives the other level, and floats once the
# enable switch opens. When the data pin then turns its switch on, that node shares its
# charge with the floating output.
TOY = """* toy_share, written by tests/test_history.py
.subckt toy_share A TE_B VGND VNB VPB VPWR Z
sue VPWR pu VPWR TE_B swup
sua pu Z A VGND swup
sda Z pd VPWR A swdown
sde pd VGND VPWR TE_B swdown
cpu pu VGND {c_inner:g}
cpd pd VGND {c_inner:g}
cp Z VGND {c_pin:g}
.model swup sw vt={vt:g} vh=0 ron={r_up:g} roff=1e12
.model swdown sw vt={vt:g} vh=0 ron={r_down:g} roff=1e12
.ends toy_share
"""


def edge_figures(instances, vdd, run_dir):
    """Delay and output voltage at the edge only: with the short hold the output floats past
    the slew threshold before the edge, so it has no slew of its own."""
    plot = read_raw(run_dir / "deck.raw")[0]
    t = plot["time"]
    found = []
    for inst in instances:
        t_in = measure.crossing(t, plot[inst["v_in"]], vdd / 2, inst["in_dir"], after=inst["t_edge"])
        t_out = measure.crossing(t, plot[inst["v_out"]], vdd / 2, inst["out_dir"], after=inst["t_edge"])
        found.append({"kind": inst["kind"], "start": inst["start"], "delay": t_out - t_in,
                      "v_out_at_edge": float(np.interp(inst["t_edge"], t, plot[inst["v_out"]]))})
    return {"history": found}


@pytest.fixture(scope="module")
def history(tmp_path_factory):
    root = tmp_path_factory.mktemp("share")
    netlist = root / "toy_share.spice"
    netlist.write_text(TOY.format(c_pin=C_PIN, c_inner=C_INNER, vt=VDD / 2, r_up=R_UP / 2, r_down=R_DOWN / 2))
    setup, _, _ = toy_setup("toy_share", netlist, root)
    kit = ToyKit()
    found = {}
    for hold in ("default", "short"):
        # the short hold lets go before the data pin moves, so the output floats then
        ahead = 0.0 if hold == "default" else tran.HISTORY_EDGE - (tran.HISTORY_DATA - tran.HISTORY_RAMP)
        deck, measurement = history_deck(kit, CORNER, setup, [("en_rise", SLEW, LOAD), ("en_fall", SLEW, LOAD)],
                                         f"share-{hold}", release_ahead=ahead)
        if hold == "short":
            measurement = functools.partial(edge_figures, measurement.args[0], VDD)
        for entry in run_one(deck, measurement, root=root)["history"]:
            found[(hold, entry["kind"], entry["start"])] = entry
    return found


def test_an_output_past_the_slew_threshold_at_the_edge_fails(tmp_path):
    netlist = tmp_path / "toy_share.spice"
    netlist.write_text(TOY.format(c_pin=C_PIN, c_inner=C_INNER, vt=VDD / 2, r_up=R_UP / 2, r_down=R_DOWN / 2))
    setup, _, _ = toy_setup("toy_share", netlist, tmp_path)
    ahead = tran.HISTORY_EDGE - (tran.HISTORY_DATA - tran.HISTORY_RAMP)
    deck, measurement = history_deck(ToyKit(), CORNER, setup, [("en_rise", SLEW, LOAD)], "share-past",
                                     release_ahead=ahead)
    with pytest.raises(Exception, match="past the slew threshold"):
        run_one(deck, measurement, root=tmp_path)


@pytest.mark.parametrize("kind", ["en_rise", "en_fall"])
def test_inner_node_shares_its_charge_before_the_edge(history, kind):
    shared = VDD * C_INNER / (C_INNER + C_PIN + LOAD)
    expected = shared if kind == "en_rise" else VDD - shared
    assert history[("short", kind, "driven")]["v_out_at_edge"] == pytest.approx(expected, rel=0.01)
    start = 0.0 if kind == "en_rise" else VDD
    assert history[("short", kind, "dc")]["v_out_at_edge"] == pytest.approx(start, abs=1e-3)


@pytest.mark.parametrize("kind", ["en_rise", "en_fall"])
def test_holding_driver_takes_the_shared_charge(history, kind):
    # the other bus driver holds Z while the data pin moves, so the inner node is
    # discharged through the data switch and the edge starts as from DC
    start = 0.0 if kind == "en_rise" else VDD
    assert history[("default", kind, "driven")]["v_out_at_edge"] == pytest.approx(start, abs=0.01)
    assert history[("default", kind, "driven")]["delay"] == pytest.approx(
        history[("default", kind, "dc")]["delay"], rel=0.01)


def two_node_delay(resistance: float, start: float) -> float:
    """50% time of the RC ladder rail - R/2 - inner node - R/2 - Z, both nodes starting at
    `start` (a share of VDD), from the two-pole closed form."""
    half = resistance / 2
    conductance = np.array([[-2 / half, 1 / half], [1 / half, -1 / half]])
    capacitance = np.diag([C_INNER, C_PIN + LOAD])
    system = np.linalg.solve(capacitance, conductance)
    values, vectors = np.linalg.eig(system)
    weights = np.linalg.solve(vectors, np.array([start - 1.0, start - 1.0]))

    def z(time):
        return 1.0 + float(np.real(vectors[1] @ (weights * np.exp(values * time))))

    low, high = 0.0, 50 * resistance * (C_INNER + C_PIN + LOAD)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if z(middle) < 0.5 else (low, middle)
    return low


@pytest.mark.parametrize("kind, resistance", [("en_rise", R_UP), ("en_fall", R_DOWN)])
def test_driven_history_is_the_faster_start(history, kind, resistance):
    # both starts against the closed form of the two-node ladder the switches make
    shared = C_INNER / (C_INNER + C_PIN + LOAD)
    dc_delay = history[("short", kind, "dc")]["delay"]
    driven = history[("short", kind, "driven")]["delay"]
    assert driven < 0.8 * dc_delay
    assert dc_delay == pytest.approx(two_node_delay(resistance, 0.0), rel=0.03)
    assert driven == pytest.approx(two_node_delay(resistance, shared), rel=0.03)


# The history's state as the start of a table row

@pytest.fixture(scope="module")
def from_state(tmp_path_factory, history):
    """The same enable points run from the history's node voltages, in a table deck."""
    root = tmp_path_factory.mktemp("state")
    netlist = root / "toy_share.spice"
    netlist.write_text(TOY.format(c_pin=C_PIN, c_inner=C_INNER, vt=VDD / 2, r_up=R_UP / 2, r_down=R_DOWN / 2))
    setup, _, _ = toy_setup("toy_share", netlist, root)
    kit = ToyKit()
    deck, measure = state_deck(kit, CORNER, setup, [("en_rise", LOAD), ("en_fall", LOAD)], "share-state")
    states = {state_key(item["kind"], item["load"]): item for item in run_one(deck, measure, root=root)["states"]}
    found = {}
    for group in pack([Row(SLEW, [LOAD], kinds=DRIVEN)], 4):
        deck, measure = tran_deck(kit, CORNER, setup, group, "share-rows", states=states, steps=2000)
        for row in run_one(deck, measure, root=root)["rows"]:
            for entry in row["results"]:
                found[(entry["kind"], entry["start"])] = entry
    return states, found


@pytest.mark.parametrize("kind", ["en_rise", "en_fall"])
def test_state_holds_the_inner_nodes_and_the_output(from_state, kind):
    states, _ = from_state
    state = states[state_key(kind, LOAD)]
    # the enable switch is open and the data switch next to Z has discharged the inner node
    # into the held output, so both sit at the old level
    old = 0.0 if kind == "en_rise" else VDD
    assert state["output"] == pytest.approx(old, abs=0.01)
    assert set(state["nodes"]) >= {"pu", "pd"}
    inner = "pu" if kind == "en_rise" else "pd"
    assert state["nodes"][inner] == pytest.approx(old, abs=0.01)


@pytest.mark.parametrize("kind", ["en_rise", "en_fall"])
def test_row_from_the_state_gives_the_prefix_figures(history, from_state, kind):
    _, found = from_state
    prefix = history[("default", kind, "driven")]
    row = found[(kind, "driven")]
    assert row["delay"] == pytest.approx(prefix["delay"], abs=0.5 * PS)
    assert row["slew_out"] == pytest.approx(prefix["slew_out"], abs=0.5 * PS)
    assert found[(kind, "dc")]["delay"] == pytest.approx(history[("default", kind, "dc")]["delay"], abs=0.5 * PS)


def test_a_state_run_that_saved_no_inner_node_fails(tmp_path):
    from mebus.char.tran import measure_state
    with pytest.raises(Exception):
        measure_state([{"kind": "en_rise", "load": LOAD, "index": 0, "v_out": "v(n0_z)"}], tmp_path)
