from pathlib import Path

import pytest

from mebus.char.bench import CellInfo, Logic
from mebus.char.dc import LogicError, derive_logic, on_resistance, vectors, when_string

VDD = 1.8
SUPPLIES = {"VPWR": "vdd", "VGND": "gnd", "VPB": "vdd", "VNB": "gnd"}


def cell(name: str, inputs: list[str]) -> CellInfo:
    return CellInfo(name=name, netlist=Path(f"{name}.spice"), ports=inputs + list(SUPPLIES) + ["Z"],
                    inputs=inputs, output="Z", supplies=SUPPLIES)


def rows(inputs: list[str], state, current=lambda vector, state: 1e-4) -> list[dict]:
    table = []
    for vector in vectors(inputs):
        out = state(vector)
        table.append({"vector": vector, "state": out, "mid_current": current(vector, out)})
    return table


def ebufn_state(vector):
    return "Z" if vector["TE_B"] else vector["A"]


def einvp_state(vector):
    return 1 - vector["A"] if vector["TE"] else "Z"


# Logic

@pytest.mark.parametrize("inputs", [["A", "TE_B"], ["TE_B", "A"]])
def test_active_low_enable_buffer(inputs):
    logic, function, three_state = derive_logic(cell("ebufn", inputs), rows(inputs, ebufn_state))
    assert (function, three_state) == ("A", "TE_B")
    assert logic == Logic(enable_pin="TE_B", enable_active=0, data_pin="A", inverting=False)


@pytest.mark.parametrize("inputs", [["A", "TE"], ["TE", "A"]])
def test_active_high_enable_inverter(inputs):
    logic, function, three_state = derive_logic(cell("einvp", inputs), rows(inputs, einvp_state))
    assert (function, three_state) == ("!A", "!TE")
    assert logic == Logic(enable_pin="TE", enable_active=1, data_pin="A", inverting=True)


def test_no_floating_vector_raises():
    inputs = ["A", "TE_B"]
    with pytest.raises(LogicError, match="floating"):
        derive_logic(cell("buf", inputs), rows(inputs, lambda vector: vector["A"]))


def test_two_pins_deciding_float_raises():
    inputs = ["A", "TE_B"]
    table = rows(inputs, lambda vector: "Z" if vector["A"] and vector["TE_B"] else 0)
    with pytest.raises(LogicError, match="no single pin"):
        derive_logic(cell("nand_z", inputs), table)


def test_output_following_no_data_pin_raises():
    inputs = ["A", "TE_B"]
    table = rows(inputs, lambda vector: "Z" if vector["TE_B"] else 1)
    with pytest.raises(LogicError, match="follows no"):
        derive_logic(cell("tie_z", inputs), table)


def test_two_data_pins_raise():
    inputs = ["A", "B", "TE_B"]
    table = rows(inputs, lambda vector: "Z" if vector["TE_B"] else vector["A"] & vector["B"])
    with pytest.raises(LogicError, match="one data pin"):
        derive_logic(cell("and_z", inputs), table)


# On-resistance

PULL_UP_CURRENT = 9e-5          # 0.9 V over 10 kohm
PULL_DOWN_CURRENT = -1.5e-4     # 0.9 V over 6 kohm, into the pin


def ebufn_current(vector, state):
    if state == "Z":
        return 1e-12
    return PULL_UP_CURRENT if state == 1 else PULL_DOWN_CURRENT


@pytest.mark.parametrize("order", [1, -1])
def test_on_resistance_per_level(order):
    inputs = ["A", "TE_B"]
    table = rows(inputs, ebufn_state, ebufn_current)[::order]
    logic, _, _ = derive_logic(cell("ebufn", inputs), table)
    r_high, r_low = on_resistance(cell("ebufn", inputs), logic, table, VDD)
    assert r_high == pytest.approx(10e3, rel=1e-12)
    assert r_low == pytest.approx(6e3, rel=1e-12)


def test_zero_current_raises():
    inputs = ["A", "TE_B"]
    table = rows(inputs, ebufn_state, lambda vector, state: 0.0 if state == 0 else ebufn_current(vector, state))
    logic, _, _ = derive_logic(cell("ebufn", inputs), table)
    with pytest.raises(LogicError, match="no output current"):
        on_resistance(cell("ebufn", inputs), logic, table, VDD)


def test_one_level_only_raises():
    inputs = ["A", "TE_B"]
    table = rows(inputs, ebufn_state, ebufn_current)
    logic, _, _ = derive_logic(cell("ebufn", inputs), table)
    enabled_high = [row for row in table if row["state"] != 0]
    with pytest.raises(LogicError, match="both levels"):
        on_resistance(cell("ebufn", inputs), logic, enabled_high, VDD)


# Vectors and when strings

def test_vectors_and_when_strings():
    found = vectors(["A", "TE_B"])
    assert found == [{"A": 0, "TE_B": 0}, {"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 0}, {"A": 1, "TE_B": 1}]
    assert [when_string(vector) for vector in found] == ["!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B"]
    assert when_string({"TE_B": 1, "A": 0}) == "TE_B&!A"
