"""Function and three_state strings from DC runs against the kit's Liberty, by truth table."""

import itertools
import re

import pytest

from mebus.char import dc
from mebus.char.flow import cell_info
from mebus.kits import get_kit
from mebus.liberty.header import read_cell
from mebus.spice.runner import run_one

CELLS = ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2"]


def evaluate(expression: str, values: dict[str, int]) -> int:
    # Liberty also writes negation as a trailing quote (TE')
    expression = re.sub(r"\b([A-Za-z_]\w*)'", r"!\1", expression)
    text = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: str(values[m.group(1)]), expression)
    text = text.replace("!", " 1 ^ ").replace("&", " & ").replace("|", " | ").replace("+", " | ")
    return int(eval(text, {"__builtins__": {}}))


def test_evaluate_reads_negation_and_products():
    assert evaluate("(!A&B)", {"A": 0, "B": 1}) == 1
    assert evaluate("(!A&B)", {"A": 1, "B": 1}) == 0
    assert evaluate("(TE')", {"TE": 0}) == 1


@pytest.fixture(scope="module")
def derived(tmp_path_factory):
    kit = get_kit("sky130A")
    folder = tmp_path_factory.mktemp("netlists")
    netlists = kit.extract(CELLS, folder)
    infos = [cell_info(kit, name, netlists[name]) for name in CELLS]
    corner = kit.corner("tt")
    deck, measure = dc.dc_deck(kit, corner, infos)
    result = run_one(deck, measure, root=tmp_path_factory.mktemp("root"))
    return kit, corner, {info.name: (info, dc.derive_logic(info, result[info.name])) for info in infos}


@pytest.mark.parametrize("name", CELLS)
def test_strings_match_the_kit_by_truth_table(derived, name):
    kit, corner, cells = derived
    info, (_, function, three_state) = cells[name]
    pin = read_cell(kit.nearest_liberty(corner), name).pins[info.output]
    for bits in itertools.product((0, 1), repeat=len(info.inputs)):
        values = dict(zip(info.inputs, bits))
        floating = evaluate(three_state, values)
        assert floating == evaluate(pin.three_state, values), values
        if not floating:
            assert evaluate(function, values) == evaluate(pin.function, values), values
