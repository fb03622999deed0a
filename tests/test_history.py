"""Enable edges from a driven history on a toy stack whose inner nodes hold charge."""

import numpy as np
import pytest

from mebus.char import tran
from mebus.char.tran import history_deck
from mebus.check.heldout import CheckError, Point, compare_history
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
        until = None if hold == "default" else tran.HISTORY_DATA - tran.HISTORY_RAMP
        deck, measure = history_deck(kit, CORNER, setup, [("en_rise", SLEW, LOAD), ("en_fall", SLEW, LOAD)],
                                     f"share-{hold}", hold_until=until)
        for entry in run_one(deck, measure, root=root)["history"]:
            found[(hold, entry["kind"], entry["start"])] = entry
    return found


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


# Comparison with the table


class Arc:
    def __init__(self, delay_ps, slew_ps):
        self.cell_fall = type("T", (), {"index_1_si": [10 * PS, 100 * PS], "index_2_si": [1 * FF, 20 * FF],
                                        "values_si": [[delay_ps * PS] * 2] * 2})()
        self.fall_transition = type("T", (), {"index_1_si": [10 * PS, 100 * PS], "index_2_si": [1 * FF, 20 * FF],
                                              "values_si": [[slew_ps * PS] * 2] * 2})()


def entries(dc_ps, driven_ps, driven_slew_ps=40.0):
    common = {"kind": "en_fall", "slew": 50 * PS, "load": 5 * FF, "slew_out": 40 * PS, "v_out_at_edge": 1.7}
    return [dict(common, start="dc", delay=dc_ps * PS),
            dict(common, start="driven", delay=driven_ps * PS, slew_out=driven_slew_ps * PS)]


@pytest.mark.parametrize("order", [1, -1])
def test_history_slower_than_the_table_beyond_the_bound(order):
    # 5% of 60 ps is 3 ps: 62.9 ps against a 60 ps table passes, 63.2 ps fails
    arcs = {"en_fall": Arc(60, 40)}
    points: list[Point] = []
    inside = compare_history("toy", arcs, 1 * FF, 1 * FF, entries(60, 62.9)[::order], points)
    assert inside[0]["delay"]["slower"] is False
    outside = compare_history("toy", arcs, 1 * FF, 1 * FF, entries(60, 63.2)[::order], points)
    assert outside[0]["delay"]["slower"] is True
    # a faster driven history is expected and never a miss
    faster = compare_history("toy", arcs, 1 * FF, 1 * FF, entries(60, 30)[::order], points)
    assert faster[0]["delay"]["slower"] is False
    # the DC start joins the held-back points
    assert len(points) == 6 and {point.key for point in points} == {"delay", "slew"}


@pytest.mark.parametrize("order", [1, -1])
def test_history_slew_slower_than_the_table_beyond_the_bound(order):
    # a 40 ps slew table: 2 ps is the bound up to 40 ps, 5% above
    arcs = {"en_fall": Arc(60, 40)}
    inside = compare_history("toy", arcs, 1 * FF, 1 * FF, entries(60, 50, 41.9)[::order], [])
    assert inside[0]["slew_out"]["slower"] is False
    outside = compare_history("toy", arcs, 1 * FF, 1 * FF, entries(60, 50, 42.2)[::order], [])
    assert outside[0]["slew_out"]["slower"] is True and outside[0]["delay"]["slower"] is False


def test_history_without_its_dc_start_fails():
    with pytest.raises(CheckError, match="lacks a start"):
        compare_history("toy", {"en_fall": Arc(60, 40)}, 1 * FF, 1 * FF, entries(60, 60)[1:], [])
