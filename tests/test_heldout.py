import pytest

from mebus.char.bench import Logic
from mebus.check.cpin import compare
from mebus.check.heldout import (ON_INDEX, CheckError, Point, allowed, histogram, limit_point, logic_from_strings,
                                 off_grid, refuse_on_index, summarise)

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


# Enable points from two starts

class TableArc:
    """An enable arc of flat late or early tables (delay and slew), total index 1 to 20 fF."""

    def __init__(self, delay_ps: float, slew_ps: float):
        for name, value in (("cell_fall", delay_ps), ("fall_transition", slew_ps)):
            setattr(self, name, type("T", (), {"index_1_si": [10 * PS, 100 * PS], "index_2_si": [1 * FF, 20 * FF],
                                               "values_si": [[value * PS] * 2] * 2})())


def starts(dc: tuple[float, float], driven: tuple[float, float]) -> dict:
    return {"dc": {"delay": dc[0] * PS, "slew_out": dc[1] * PS},
            "driven": {"delay": driven[0] * PS, "slew_out": driven[1] * PS}}


def judged(late, early, dc, driven, points=None):
    from mebus.check.heldout import judge_enable
    points = [] if points is None else points
    arcs = {"late": TableArc(*late), "early": TableArc(*early)}
    item = judge_enable("toy_ebufn", arcs, "en_fall", 50 * PS, 4 * FF, starts(dc, driven), 1 * FF, 1 * FF,
                        "rows", points)
    return item, {(point.key, point.rendering): point for point in points}


@pytest.mark.parametrize("dc, driven", [((397.0, 88.0), (357.6, 95.3)), ((357.6, 95.3), (397.0, 88.0))])
def test_late_against_the_slower_start_and_early_against_the_faster(dc, driven):
    # einvp_2 at sleep: one start is slower in delay, the other in slew; either way round the
    # late table meets the larger of each and the early table the smaller
    item, found = judged((397.0, 95.3), (357.6, 88.0), dc, driven)
    assert found[("delay", "late")].simulated == pytest.approx(397.0 * PS)
    assert found[("slew", "late")].simulated == pytest.approx(95.3 * PS)
    assert found[("delay", "early")].simulated == pytest.approx(357.6 * PS)
    assert found[("slew", "early")].simulated == pytest.approx(88.0 * PS)
    assert all(point.ratio == pytest.approx(0.0, abs=1e-9) for point in found.values())
    assert item["delay"]["late"] == pytest.approx(397.0 * PS) and item["slew_out"]["early"] == pytest.approx(88 * PS)


@pytest.mark.parametrize("dc, driven", [((397.0, 88.0), (357.6, 95.3)), ((357.6, 95.3), (397.0, 88.0))])
def test_an_early_table_that_follows_the_slower_start_fails(dc, driven):
    # a late table written into the early rendering misses the faster start by 39.4 ps
    _, found = judged((397.0, 95.3), (397.0, 95.3), dc, driven)
    assert found[("delay", "early")].ratio == pytest.approx(39.4 / (0.05 * 357.6))
    assert found[("delay", "late")].ratio == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rendering, sign", [("late", 1), ("late", -1), ("early", 1), ("early", -1)])
def test_enable_point_just_inside_and_outside_the_bound(rendering, sign):
    # 5% of 60 ps is 3 ps, of 40 ps slew the 2 ps floor
    for offset, inside in ((2.99, True), (3.01, False)):
        late = (60 + sign * offset, 40) if rendering == "late" else (60, 40)
        early = (50 + sign * offset * 50 / 60, 40) if rendering == "early" else (50, 40)
        _, found = judged(late, early, (60, 40), (50, 39))
        assert (found[("delay", rendering)].ratio <= 1) is inside, (offset, rendering)


def test_an_enable_point_without_both_starts_fails():
    from mebus.check.heldout import judge_enable
    arcs = {"late": TableArc(60, 40), "early": TableArc(50, 40)}
    for missing in ("dc", "driven"):
        found = starts((60, 40), (50, 40))
        del found[missing]
        with pytest.raises(CheckError, match="lacks a start"):
            judge_enable("toy_ebufn", arcs, "en_fall", 50 * PS, 4 * FF, found, 1 * FF, 1 * FF, "rows", [])


def test_summarise_worst_per_rendering():
    late = Point("toy_ebufn", "en_fall", "delay", 30 * PS, 4 * FF, 104 * PS, 100 * PS, "late")
    early = Point("toy_ebufn", "en_fall", "slew", 30 * PS, 4 * FF, 97 * PS, 100 * PS, "early")
    both = point(100.5, 100, "comb_rise")
    for points in ([late, early, both], [both, early, late]):
        summary = summarise("toykit", "tt", points, [])
        assert summary["renderings"]["late"]["ratio"] == pytest.approx(0.8)
        assert summary["renderings"]["early"]["ratio"] == pytest.approx(0.6)
        assert summary["worst"]["rendering"] == "late"
        assert "toy_ebufn/en_fall/delay/late" in summary["per_arc"]


# A hold released before the ramp

def released(delay_ps: float, slew_ps: float) -> dict:
    return {"kind": "en_fall", "start": "driven", "slew": 4000 * PS, "load": 0.8 * FF,
            "delay": delay_ps * PS, "slew_out": slew_ps * PS}


@pytest.mark.parametrize("early, slower", [((1359.9, 362.0), False), ((1373.5, 362.0), False),
                                           ((1373.8, 362.0), True), ((1300.0, 365.6), False),
                                           ((1300.0, 365.7), True), ((1300.0, 300.0), False)])
def test_early_release_slower_by_more_than_one_percent_or_half_a_picosecond(early, slower):
    # at the ramp: 1360 ps and 362 ps; 1% is 13.6 ps and 3.62 ps
    from mebus.check.heldout import compare_release
    at_ramp = {("en_fall", 4000 * PS, 0.8 * FF): {"delay": 1360 * PS, "slew_out": 362 * PS}}
    item = compare_release("toy_ebufn", [released(*early)], at_ramp)[0]
    assert item["slower"] is slower


def test_early_release_floor_of_half_a_picosecond():
    from mebus.check.heldout import compare_release
    at_ramp = {("en_fall", 4000 * PS, 0.8 * FF): {"delay": 20 * PS, "slew_out": 30 * PS}}
    assert compare_release("toy_ebufn", [released(20.49, 30)], at_ramp)[0]["slower"] is False
    assert compare_release("toy_ebufn", [released(20.51, 30)], at_ramp)[0]["slower"] is True


def test_early_release_without_its_reference_fails():
    from mebus.check.heldout import compare_release
    with pytest.raises(CheckError, match="no release at the ramp"):
        compare_release("toy_ebufn", [released(20, 30)], {})


def test_an_early_release_miss_is_listed_and_decides_nothing():
    item = {"cell": "toy_ebufn", "kind": "en_fall", "slower": True}
    summary = summarise("toykit", "tt", [point(100, 100)], [], [], None, [item])
    assert summary["passed"] is True and summary["early_release_misses"] == [item]


def enable_item(cell: str = "toy_ebufn", kind: str = "en_fall") -> dict:
    figures = {"dc": 30 * PS, "driven": 28 * PS, "late": 30 * PS, "early": 28 * PS}
    return {"cell": cell, "kind": kind, "slew": 50 * PS, "load": 1 * FF, "source": "prefix",
            "delay": dict(figures), "slew_out": dict(figures)}


# Arcs left out of the library

@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_reports_left_out_arcs_without_judging_them(reverse):
    good = point(100.5, 100, "comb_rise")
    far = point(130, 100, "en_fall")
    points = [far, good] if reverse else [good, far]
    summary = summarise("toykit", "tt", points, [], [enable_item()], {("toy_ebufn", "en_fall")})
    assert summary["passed"] is True
    assert summary["points"] == 1
    left = summary["left_out"]["toy_ebufn/en_fall"]
    assert left["points"] == 1 and left["worst"]["ratio"] == pytest.approx(30 / 5)
    assert len(left["enable"]) == 1 and summary["enable"] == []
    # the same points judged: the far one fails
    assert summarise("toykit", "tt", points, [], [])["passed"] is False


# Both renderings share every other table

def pin_with(tables: dict):
    from types import SimpleNamespace
    arcs = []
    for timing_type, value in tables.items():
        table = SimpleNamespace(index_1_si=[1.0, 2.0], index_2_si=[1.0, 2.0], values_si=[[value, value]] * 2)
        arcs.append(SimpleNamespace(timing_type=timing_type, when=None, cell_rise=table, cell_fall=None,
                                    rise_transition=None, fall_transition=None))
    return SimpleNamespace(timing=arcs)


def test_renderings_may_differ_in_enable_tables_only():
    from mebus.check.heldout import same_tables
    late = pin_with({"combinational": 1.0, "three_state_enable": 2.0})
    same_tables(late, pin_with({"combinational": 1.0, "three_state_enable": 1.5}), "toy_ebufn")
    with pytest.raises(CheckError, match="not an enable table"):
        same_tables(late, pin_with({"combinational": 1.1, "three_state_enable": 2.0}), "toy_ebufn")
    with pytest.raises(CheckError, match="not an enable table"):
        same_tables(late, pin_with({"three_state_enable": 2.0}), "toy_ebufn")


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


def test_left_out_arc_reads_the_early_tables_of_the_json(tmp_path):
    from types import SimpleNamespace

    from mebus.check.heldout import left_out_arc
    from mebus.model import Cell, Pin, Table, Timing, save_cell
    late = Table([10 * PS, 100 * PS], [1 * FF, 9 * FF], [[20 * PS, 40 * PS], [30 * PS, 50 * PS]])
    early = Table([10 * PS, 100 * PS], [1 * FF, 9 * FF], [[18 * PS, 38 * PS], [28 * PS, 48 * PS]])
    arc = Timing("TE_B", "three_state_enable", "negative_unate", when="!A", cell_fall=late, fall_transition=late,
                 early={"cell_fall": early, "fall_transition": early})
    z = Pin("Z", "output", 3 * FF, 2 * FF, 4 * FF, timing=[arc])
    save_cell(Cell("toy_ebufn", 1.0, [], [z], []), tmp_path / "cell.json")
    logic = Logic("TE_B", 0, "A", False)
    found = left_out_arc(SimpleNamespace(name="Z", timing=[]), tmp_path / "cell.json", "en_fall", logic, "early")
    assert found.cell_fall.values_si[0][0] == pytest.approx(18 * PS)
    assert found.cell_fall.index_2_si == pytest.approx([5 * FF, 13 * FF])
    arc.early = {"cell_fall": early}
    save_cell(Cell("toy_ebufn", 1.0, [], [z], []), tmp_path / "cell.json")
    with pytest.raises(CheckError, match="no early fall_transition"):
        left_out_arc(SimpleNamespace(name="Z", timing=[]), tmp_path / "cell.json", "en_fall", logic, "early")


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


# Held-out points must lie off the index

INDEX_SLEWS = [100e-12, 863.0837e-12, 1500e-12]
INDEX_LOADS = [1e-15, 5.8376e-15, 20e-15]


@pytest.mark.parametrize("slew, load", [
    (863.1e-12, 5.838e-15),         # einvp_2's sense point, a grid point to four digits
    (863.1e-12, 3e-15),             # on the slew index alone
    (700e-12, 5.838e-15),           # on the load index alone
    (100e-12 * (1 + 0.9 * ON_INDEX), 3e-15),
])
def test_a_held_out_point_on_the_index_is_refused(slew, load):
    with pytest.raises(CheckError, match="lies on the"):
        refuse_on_index("einvp_2 en_fall", slew, load, INDEX_SLEWS, INDEX_LOADS)


@pytest.mark.parametrize("slew, load", [(969.2e-12, 6.478e-15), (100e-12 * (1 + 1.1 * ON_INDEX), 3e-15),
                                        (700e-12, 20e-15 * (1 - 1.1 * ON_INDEX))])
def test_a_held_out_point_between_index_points_is_taken(slew, load):
    refuse_on_index("einvp_2 en_fall", slew, load, INDEX_SLEWS, INDEX_LOADS)
