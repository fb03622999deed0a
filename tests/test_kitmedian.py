"""Kit comparison at equal external load."""

import pytest

from mebus.check.heldout import CheckError
from mebus.check.kitmedian import compare_pin, percent
from mebus.liberty.header import KitPin, KitTable, KitTiming

FF = 1e-15
PS = 1e-12
SLEWS = [10 * PS, 50 * PS, 200 * PS]
EXTERNAL = [1 * FF, 5 * FF, 20 * FF]


def delay(slew: float, external: float) -> float:
    """A plane in slew and external load whose corners all differ."""
    return 20 * PS + 0.3 * slew + 4e3 * external


def table(pin_cap: float, scale: float = 1.0) -> KitTable:
    index_2 = [load + pin_cap for load in EXTERNAL]
    values = [[scale * delay(s, l) for l in EXTERNAL] for s in SLEWS]
    return KitTable(template="t", variables=[], index_1=SLEWS, index_2=index_2, index_1_si=SLEWS,
                    index_2_si=index_2, values=values, values_si=values)


def pin(pin_cap: float, scale: float = 1.0, rise_cap: float | None = None) -> KitPin:
    arc = KitTiming(related_pin="A", timing_type="combinational", timing_sense="positive_unate", when=None,
                    cell_rise=table(rise_cap if rise_cap is not None else pin_cap, scale),
                    cell_fall=table(pin_cap, scale))
    return KitPin(name="Z", direction="output", capacitance=pin_cap, rise_capacitance=rise_cap,
                  fall_capacitance=None, max_transition=None, max_capacitance=None, function="A",
                  three_state="TE_B", timing=[arc])


def test_equal_external_load_cancels_the_pin_capacitance():
    entries = compare_pin(pin(4 * FF), pin(2 * FF))
    assert max(e["external_pct"] for e in entries) == pytest.approx(0, abs=1e-9)
    assert max(e["index_pct"] for e in entries) > 5


def test_rise_and_fall_use_their_own_capacitance():
    ours = pin(3 * FF, rise_cap=4 * FF)
    entries = compare_pin(ours, pin(2 * FF))
    assert max(e["external_pct"] for e in entries) == pytest.approx(0, abs=1e-9)
    swapped = pin(3 * FF, rise_cap=4 * FF)
    swapped.rise_capacitance, swapped.fall_capacitance = 3 * FF, 4 * FF
    assert max(e["external_pct"] for e in compare_pin(swapped, pin(2 * FF))) > 1


@pytest.mark.parametrize("scale, over", [(1.099, False), (1.101, True)])
def test_a_ten_percent_offset_sits_on_the_limit(scale, over):
    entries = compare_pin(pin(4 * FF, scale), pin(2 * FF))
    assert (min(e["external_pct"] for e in entries) > 10) == over


def test_missing_kit_table_fails():
    kit = pin(2 * FF)
    kit.timing[0].timing_type = "three_state_enable"
    with pytest.raises(CheckError):
        compare_pin(pin(4 * FF), kit)


def test_zero_reference_fails():
    with pytest.raises(CheckError):
        percent(1.0, 0.0)
