import math
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from mebus.char.flow import DISABLE_CRITERION, DISABLE_RATIO
from mebus.char.tran import Row, pack, tran_deck
from mebus.liberty.header import read_header
from mebus.liberty.writer import render_cell
from mebus.model import Cell, Leakage, Pin, Table, Timing
from mebus.spice.runner import run_one
from toykit import CORNER, VDD, ToyKit, toy_setup

PS = 1e-12
FF = 1e-15
R_UP = 10e3
R_DOWN = 6e3
C_PIN = 5 * FF
LOADS = [4 * FF, 10 * FF]
SLEW = 1 * PS
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Each path is two switches in series, so each switch carries half the path's resistance.
# The switches flip where their control crosses VDD/2, which is the input's 50% point.
TOY = """* toy_ebufn, written by tests/test_bench_toy.py
.subckt toy_ebufn A TE_B VGND VNB VPB VPWR Z
sua VPWR pu A VGND swup
sue pu Z VPWR TE_B swup
sde Z pd VPWR TE_B swdown
sda pd VGND VPWR A swdown
cp Z VGND {c_pin:g}
.model swup sw vt={vt:g} vh=0 ron={r_up:g} roff=1e9
.model swdown sw vt={vt:g} vh=0 ron={r_down:g} roff=1e9
.ends toy_ebufn
"""


def toy_ebufn(root: Path):
    """The toy cell's netlist in `root`, and its setup and function strings as char finds them."""
    netlist = root / "toy_ebufn.spice"
    netlist.write_text(TOY.format(c_pin=C_PIN, vt=VDD / 2, r_up=R_UP / 2, r_down=R_DOWN / 2))
    return toy_setup("toy_ebufn", netlist, root)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    root = tmp_path_factory.mktemp("toy")
    setup, function, three_state = toy_ebufn(root)
    r_high, r_low = setup.r_high, setup.r_low
    kit = ToyKit()
    results, zcap = {}, []
    for number, group in enumerate(pack([Row(SLEW, LOADS)], 4)):
        deck, measure = tran_deck(kit, CORNER, setup, group, f"toy.{number}", with_zcap=number == 0)
        tran = run_one(deck, measure, root=root)
        zcap += tran["zcap"]
        for row in tran["rows"]:
            for entry in row["results"]:
                results[(entry["kind"], entry["load"])] = entry
    return {"function": function, "three_state": three_state, "r_high": r_high, "r_low": r_low,
            "results": results, "zcap": zcap}


def test_dc_logic_and_on_resistance(bench):
    assert (bench["function"], bench["three_state"]) == ("A", "TE_B")
    assert bench["r_high"] == pytest.approx(R_UP, rel=0.01)
    assert bench["r_low"] == pytest.approx(R_DOWN, rel=0.01)


def test_output_capacitance_by_charge(bench):
    assert len(bench["zcap"]) == 4
    for item in bench["zcap"]:
        assert item["cap"] == pytest.approx(C_PIN, rel=0.01), item


def disable_hand_delay(resistance: float, level: float, towards: float) -> float:
    """Time for an RC decay from `level` towards `towards` to cover 10% of VDD."""
    span = abs(level - towards)
    return DISABLE_RATIO * resistance * C_PIN * math.log(span / (span - DISABLE_CRITERION * VDD))


def test_disable_high_hand_case(bench):
    entry = bench["results"][("dis_high", 0.0)]
    level = VDD * DISABLE_RATIO / (1 + DISABLE_RATIO)
    assert entry["level"] == pytest.approx(level, rel=0.005)
    expected = disable_hand_delay(R_UP, entry["level"], 0.0)
    assert entry["delay"] == pytest.approx(expected, rel=0.02)


def test_disable_low_hand_case(bench):
    entry = bench["results"][("dis_low", 0.0)]
    level = VDD / (1 + DISABLE_RATIO)
    assert entry["level"] == pytest.approx(level, rel=0.005)
    expected = disable_hand_delay(R_DOWN, entry["level"], VDD)
    assert entry["delay"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("kind, resistance", [("comb_rise", R_UP), ("comb_fall", R_DOWN),
                                              ("en_rise", R_UP), ("en_fall", R_DOWN)])
def test_driven_delay_sees_total_capacitance(bench, kind, resistance):
    for load in LOADS:
        delay = bench["results"][(kind, load)]["delay"]
        assert delay == pytest.approx(math.log(2) * resistance * (load + C_PIN), rel=0.03), load
        # the same figure read as external load would be ln2 R C_pin off
        assert abs(delay - math.log(2) * resistance * (load + 2 * C_PIN)) > 0.9 * math.log(2) * resistance * C_PIN


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / KIT_LIBERTY
    if not path.is_file():
        pytest.fail(f"kit Liberty file missing: $PDK_ROOT/{KIT_LIBERTY}")
    return read_header(path)


def test_written_index_is_total_capacitance(bench):
    rise_cap = max(item["cap"] for item in bench["zcap"] if item["dir"] == "rise")
    fall_cap = max(item["cap"] for item in bench["zcap"] if item["dir"] == "fall")
    delays = [bench["results"][("comb_rise", load)]["delay"] for load in LOADS]
    output = Pin("Z", "output", (rise_cap + fall_cap) / 2, rise_cap, fall_cap, function="A", three_state="TE_B",
                 timing=[Timing("A", "combinational", "positive_unate",
                                cell_rise=Table([SLEW], list(LOADS), [delays]))])
    cell = Cell(name="toy_ebufn", area=1.0,
                pg_pins=[{"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"},
                         {"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"}],
                pins=[Pin("A", "input", 1 * FF, 1 * FF, 1 * FF), output],
                leakage=[Leakage("A", 1e-12)])
    header = kit_header()
    text = "library (toy) {\n" + render_cell(cell, header) + "}\n"
    pin = parse_liberty(text).get_groups("cell")[0].get_group("pin", "Z")
    group = pin.get_groups("timing")[0].get_group("cell_rise")
    index = [float(x) * header.capacitive_load_unit.scale for x in group.get_array("index_2").flatten()]
    values = [float(x) * header.time_unit.scale for x in group.get_array("values").flatten()]

    assert rise_cap == pytest.approx(C_PIN, rel=0.01)
    assert index == pytest.approx([load + rise_cap for load in LOADS], rel=1e-5)
    for total, value in zip(index, values):
        assert value == pytest.approx(math.log(2) * R_UP * total, rel=0.03)
