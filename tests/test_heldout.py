import pytest

from mebus.char.bench import Logic
from mebus.check.cpin import compare
from mebus.check.heldout import (CheckError, Point, allowed, histogram, limit_point, logic_from_strings,
                                 off_grid, summarise)

PS = 1e-12
FF = 1e-15


# Bound

def test_allowed_floor_and_relative():
    assert allowed(40 * PS) == pytest.approx(2 * PS)
    assert allowed(-40 * PS) == pytest.approx(2 * PS)
    assert allowed(41 * PS) == pytest.approx(2.05 * PS)
    assert allowed(41 * PS) > 2 * PS


def point(table_ps: float, simulated_ps: float, kind: str = "comb_rise") -> Point:
    return Point("toy_ebufn", kind, "delay", 30 * PS, 4 * FF, table_ps * PS, simulated_ps * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_point_just_inside_and_outside(sign):
    inside = point(41 + sign * 2.049, 41)
    outside = point(41 + sign * 2.051, 41)
    assert inside.ratio < 1 < outside.ratio
    assert outside.error == pytest.approx(sign * 2.051 * PS)


# Off-grid points

def test_off_grid_one_point_per_interval():
    found = off_grid([1.0, 2.0, 6.0], 0.41)
    assert found == pytest.approx([1.41, 3.64])
    assert 2.0 < found[-1] < 6.0


def test_off_grid_needs_two_points():
    with pytest.raises(CheckError, match="two points"):
        off_grid([1.0], 0.41)


# Logic from Liberty strings

def test_logic_from_buffer_strings():
    assert logic_from_strings("A", "TE_B", ["A", "TE_B"]) == Logic("TE_B", 0, "A", False)


def test_logic_from_inverter_strings():
    assert logic_from_strings("(!A)", "(!TE)", ["A", "TE"]) == Logic("TE", 1, "A", True)


def test_logic_unknown_pin_raises():
    with pytest.raises(CheckError, match="TE_N"):
        logic_from_strings("A", "TE_N", ["A", "TE_B"])


# Summary

def limit(transition_ps: float, reached: bool = True, other_ps: float = 100.0) -> dict:
    return {"cell": "toy_ebufn", "load": 60 * FF, "slew": 1.5e-9, "reached": reached,
            "transitions": {"comb_rise": transition_ps * PS, "en_fall": other_ps * PS},
            "max_transition": 1500 * PS}


@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_picks_worst(reverse):
    small = point(100.5, 100, "comb_rise")
    large = point(108, 110, "en_fall")
    points = [large, small] if reverse else [small, large]
    summary = summarise("toykit", "tt", points, [limit(1450)])
    assert summary["passed"] is True
    assert summary["points"] == 2
    assert summary["worst"]["kind"] == "en_fall"
    assert summary["worst"]["error_ps"] == pytest.approx(-2.0)
    assert summary["worst"]["ratio"] == pytest.approx(2 / 5.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_fails_on_one_point_outside(reverse):
    good = point(100.5, 100, "comb_rise")
    bad = point(40 + 2.01, 40, "dis_high")
    points = [bad, good] if reverse else [good, bad]
    summary = summarise("toykit", "tt", points, [])
    assert summary["passed"] is False
    assert summary["worst"]["kind"] == "dis_high"


@pytest.mark.parametrize("transition, passed", [(1574.9, True), (1575.1, False), (1425.1, True),
                                                 (1424.9, False), (1423.5, False), (1576.5, False)])
def test_summarise_max_capacitance_both_sides(transition, passed):
    # the slew at max_capacitance must meet max_transition within 5%, 75 ps at 1500 ps
    summary = summarise("toykit", "tt", [point(100, 100)], [limit(transition)])
    assert summary["passed"] is passed
    assert len(summary["max_capacitance_misses"]) == (0 if passed else 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_max_capacitance_takes_the_largest_slew(reverse):
    item = limit(1500, other_ps=1600)
    if reverse:
        item["transitions"] = dict(reversed(list(item["transitions"].items())))
    assert summarise("toykit", "tt", [point(100, 100)], [item])["passed"] is False


def test_summarise_max_capacitance_at_the_index_end_is_one_sided():
    # where the slew never reaches max_transition, max_capacitance is the largest index
    # point and only the upper side can miss
    for transition in (1400, 750, 100):
        assert summarise("toykit", "tt", [point(100, 100)], [limit(transition, reached=False)])["passed"] is True
    assert summarise("toykit", "tt", [point(100, 100)], [limit(1575.1, reached=False)])["passed"] is False


def test_summarise_max_capacitance_without_slews_raises():
    item = limit(1500)
    item["transitions"] = {}
    with pytest.raises(CheckError, match="no output slew"):
        summarise("toykit", "tt", [point(100, 100)], [item])


class FakeTable:
    def __init__(self, rows_ps, index_2):
        self.index_1_si = [100 * PS, 1500 * PS]
        self.index_2_si = index_2
        self.values_si = [[value * PS for value in row] for row in rows_ps]


class FakeArc:
    def __init__(self, rise=None, fall=None):
        self.rise_transition = rise
        self.fall_transition = fall


def fake_arcs(slow_rise: bool):
    # the slow row is the first slew here when slow_rise, so the confirming slew is not
    # simply the last index point
    rise_rows = [[400, 1900], [300, 1600]] if slow_rise else [[300, 1600], [400, 1700]]
    rise = FakeTable(rise_rows, [5 * FF, 105 * FF])
    fall = FakeTable([[200, 1000], [250, 1100]], [6 * FF, 106 * FF])
    return {"comb_rise": FakeArc(rise=rise), "en_rise": FakeArc(rise=rise),
            "comb_fall": FakeArc(fall=fall), "en_fall": FakeArc(fall=fall)}


@pytest.mark.parametrize("slow_rise, slew", [(True, 100 * PS), (False, 1500 * PS)])
def test_limit_point_picks_the_slowest_row(slow_rise, slew):
    found, reached = limit_point(fake_arcs(slow_rise), 5 * FF, 6 * FF, 60 * FF, 65 * FF)
    assert found == slew and reached is True


def test_limit_point_at_the_index_end():
    _, reached = limit_point(fake_arcs(True), 5 * FF, 6 * FF, 100 * FF, 106 * FF)
    assert reached is False


def test_summarise_without_points_raises():
    with pytest.raises(CheckError, match="no held-back point"):
        summarise("toykit", "tt", [], [])


def test_histogram_edge_goes_up():
    bins = histogram([0.0, -10.0, 10.0, 0.49, -0.01])
    counts = {(item["from"], item["to"]): item["count"] for item in bins}
    assert counts[(0.0, 0.5)] == 2
    assert counts[(-0.5, 0.0)] == 1
    assert counts[(-10.0, -5.0)] == 1
    assert counts[(10.0, None)] == 1
    assert counts[(None, -10.0)] == 0
    assert sum(counts.values()) == 5


# Output capacitance against the AC figure

def test_cpin_equal_passes():
    assert compare(2.26 * FF, 2.26 * FF)["passed"] is True


@pytest.mark.parametrize("charge, admittance", [(4 * FF, 2 * FF), (2 * FF, 4 * FF)])
def test_cpin_factor_two_fails(charge, admittance):
    assert compare(charge, admittance)["passed"] is False


@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_cpin_ten_percent(factor, passed):
    result = compare(factor * 2 * FF, 2 * FF)
    assert result["passed"] is passed
    assert result["error_pct"] == pytest.approx(100 * (factor - 1))


@pytest.mark.parametrize("charge, admittance", [(0.0, 2 * FF), (2 * FF, 0.0), (-2 * FF, 2 * FF), (2 * FF, -1 * FF)])
def test_cpin_non_positive_raises(charge, admittance):
    with pytest.raises(CheckError, match="positive"):
        compare(charge, admittance)


def history_item(delay_slower: bool, slew_slower: bool) -> dict:
    return {"cell": "toy_ebufn", "kind": "en_fall", "slew": 50 * PS, "load": 1 * FF, "v_out_at_edge": 1.8,
            "delay": {"table": 30 * PS, "dc": 30 * PS, "driven": 30 * PS, "slower": delay_slower},
            "slew_out": {"table": 80 * PS, "dc": 80 * PS, "driven": 80 * PS, "slower": slew_slower}}


@pytest.mark.parametrize("delay_slower, slew_slower, passed", [(False, False, True), (True, False, False),
                                                               (False, True, False)])
def test_summarise_fails_on_a_slower_driven_history(delay_slower, slew_slower, passed):
    summary = summarise("toykit", "tt", [point(100, 100)], [], [history_item(delay_slower, slew_slower)])
    assert summary["passed"] is passed
    assert len(summary["history_misses"]) == (0 if passed else 1)


# Arcs left out of the library

@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_reports_left_out_arcs_without_judging_them(reverse):
    good = point(100.5, 100, "comb_rise")
    far = point(130, 100, "en_fall")
    points = [far, good] if reverse else [good, far]
    summary = summarise("toykit", "tt", points, [], [history_item(False, True)], {("toy_ebufn", "en_fall")})
    assert summary["passed"] is True
    assert summary["points"] == 1
    left = summary["left_out"]["toy_ebufn/en_fall"]
    assert left["points"] == 1 and left["worst"]["ratio"] == pytest.approx(30 / 5)
    assert len(left["history"]) == 1 and summary["history_misses"] == []
    # the same points judged: the far one fails
    assert summarise("toykit", "tt", points, [], [])["passed"] is False


def test_left_out_arc_the_library_still_carries_fails(tmp_path):
    from types import SimpleNamespace

    from mebus.check.heldout import left_out_arc
    arc = SimpleNamespace(timing_type="three_state_enable", when="!A", cell_fall=object())
    pin = SimpleNamespace(name="Z", timing=[arc])
    logic = Logic("TE_B", 0, "A", False)
    with pytest.raises(CheckError, match="library carries it"):
        left_out_arc(pin, tmp_path / "cell.json", "en_fall", logic)
    # without the arc in the library the JSON must exist
    with pytest.raises(CheckError, match="missing"):
        left_out_arc(SimpleNamespace(name="Z", timing=[]), tmp_path / "cell.json", "en_fall", logic)


def test_left_out_arc_reads_the_json_with_a_total_index(tmp_path):
    from mebus.check.heldout import left_out_arc
    from mebus.model import Cell, Pin, Table, Timing, save_cell
    table = Table([10 * PS, 100 * PS], [1 * FF, 9 * FF], [[20 * PS, 40 * PS], [30 * PS, 50 * PS]])
    z = Pin("Z", "output", 3 * FF, 2 * FF, 4 * FF,
            timing=[Timing("TE_B", "three_state_enable", "negative_unate", when="!A", cell_fall=table,
                           fall_transition=table)])
    save_cell(Cell("toy_ebufn", 1.0, [], [z], []), tmp_path / "cell.json")
    from types import SimpleNamespace
    arc = left_out_arc(SimpleNamespace(name="Z", timing=[]), tmp_path / "cell.json", "en_fall",
                       Logic("TE_B", 0, "A", False))
    assert arc.cell_fall.index_2_si == pytest.approx([5 * FF, 13 * FF])
    assert arc.cell_rise is None


# Disable resistors of a left-out arc

def test_json_disable_reads_both_resistors(tmp_path):
    from mebus.check.heldout import json_disable
    path = tmp_path / "cell.json"
    path.write_text('{"disable": {"resistance_high": 60823.1, "resistance_low": 51150.9, "ratio": 10.0}}')
    assert json_disable(path) == {"resistance_high": 60823.1, "resistance_low": 51150.9}


@pytest.mark.parametrize("text", [None, "{", '{"disable": {"resistance_high": 1.0}}', '{"disable": {"resistance_high": "x", "resistance_low": 1}}'])
def test_json_disable_fails_on_a_missing_or_garbled_file(tmp_path, text):
    from mebus.check.heldout import CheckError, json_disable
    path = tmp_path / "cell.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match="disable resistors"):
        json_disable(path)
