import numpy as np
import pytest

from mebus.char import measure
from mebus.char.flow import (CharError, Points, _probes, disable_misses, kit_grid, max_load, misses, plan_rows,
                             probe_points, snap, split, wanted_points)
from mebus.char.tran import DISABLE, DRIVEN, ENABLE
from mebus.liberty.header import KitCell, KitPin, KitTable, KitTiming
from mebus.model import Table, Timing

PS = 1e-12
FF = 1e-15


# Kit grid

KIT_SLEWS = [10 * PS, 100 * PS, 1000 * PS]
EXTERNAL = [1 * FF, 5 * FF, 20 * FF]
RISE_CAP = 2.0 * FF
FALL_CAP = 2.6 * FF


def kit_table(index_2: list[float]) -> KitTable:
    values = [[1.0] * len(index_2) for _ in KIT_SLEWS]
    return KitTable("delay", ["input_net_transition", "total_output_net_capacitance"],
                    list(KIT_SLEWS), list(index_2), list(KIT_SLEWS), list(index_2), values, values)


def kit_cell(rise_index: list[float], fall_index: list[float]) -> KitCell:
    arc = KitTiming("A", "combinational", "positive_unate", None,
                    cell_rise=kit_table(rise_index), cell_fall=kit_table(fall_index))
    z = KitPin("Z", "output", 2.3 * FF, RISE_CAP, FALL_CAP, 1.5e-9, 100 * FF, "A", "TE_B", timing=[arc])
    return KitCell("toy_ebufn", 10.0, {"Z": z})


def test_kit_grid_subtracts_own_capacitance_per_edge():
    rise = [load + RISE_CAP for load in EXTERNAL]
    fall = [load + FALL_CAP for load in EXTERNAL]
    slews, loads = kit_grid(kit_cell(rise, fall), "Z")
    assert slews == pytest.approx(KIT_SLEWS, abs=1e-20)
    assert loads == pytest.approx(EXTERNAL, abs=1e-20)


@pytest.mark.parametrize("first", [RISE_CAP, RISE_CAP - 0.001 * FF])
def test_kit_grid_zero_or_negative_load_raises(first):
    rise = [first] + [load + RISE_CAP for load in EXTERNAL[1:]]
    fall = [load + FALL_CAP for load in EXTERNAL]
    with pytest.raises(CharError, match="not positive"):
        kit_grid(kit_cell(rise, fall), "Z")


def test_kit_grid_just_inside_limit():
    rise = [RISE_CAP + 0.001 * FF] + [load + RISE_CAP for load in EXTERNAL[1:]]
    fall = [load + FALL_CAP for load in EXTERNAL]
    _, loads = kit_grid(kit_cell(rise, fall), "Z")
    assert loads[0] == pytest.approx(0.001 * FF, rel=1e-6)


def test_kit_grid_without_two_axis_table_raises():
    cell = kit_cell([5 * FF], [5 * FF])
    with pytest.raises(CharError, match="no two-axis"):
        kit_grid(cell, "Z")


# Probes

SLEWS = [10 * PS, 20 * PS, 40 * PS]
LOADS = [1 * FF, 3 * FF, 9 * FF]


def test_probes_at_three_tenths():
    found = _probes(SLEWS)
    expected = [(13 * PS, SLEWS[0], SLEWS[1]), (26 * PS, SLEWS[1], SLEWS[2])]
    assert [item[1:] for item in found] == [item[1:] for item in expected]
    assert [item[0] for item in found] == pytest.approx([item[0] for item in expected], abs=1e-20)


def test_probe_points_cover_every_interval_once():
    done = set()
    points = probe_points(SLEWS, LOADS, done)
    assert done == {("s", SLEWS[0], SLEWS[1]), ("s", SLEWS[1], SLEWS[2]),
                    ("l", LOADS[0], LOADS[1]), ("l", LOADS[1], LOADS[2])}

    slew_probes = sorted({slew for slew, _, axis in points if axis == "s"})
    assert slew_probes == pytest.approx([13 * PS, 26 * PS], abs=1e-20)
    load_probes = sorted({load for _, load, axis in points if axis == "l"})
    assert load_probes == pytest.approx([1.6 * FF, 4.8 * FF], abs=1e-20)
    centres = sorted((slew, load) for slew, load, axis in points if axis == "c")
    expected = sorted((slew, load) for slew in (15 * PS, 30 * PS) for load in (2 * FF, 6 * FF))
    assert len(centres) == 4
    for (slew, load), (want_slew, want_load) in zip(centres, expected):
        assert (slew, load) == (pytest.approx(want_slew, abs=1e-20), pytest.approx(want_load, abs=1e-20))

    # every probe point is in a row at its slew
    rows = plan_rows(Points(), wanted_points({"comb_rise": points}))
    for slew, load, _ in points:
        assert any(row.slew == slew and load in row.loads and row.kinds == ("comb_rise",) for row in rows)

    assert probe_points(SLEWS, LOADS, done) == []


def test_probe_points_skip_probed_intervals():
    done = {("s", SLEWS[0], SLEWS[1]), ("l", LOADS[1], LOADS[2])}
    points = probe_points(SLEWS, LOADS, done)
    rows = plan_rows(Points(), wanted_points({"en_rise": points}))
    assert sorted({slew for slew, _, axis in points if axis == "s"}) == pytest.approx([26 * PS], abs=1e-20)
    assert sorted({load for _, load, axis in points if axis == "l"}) == pytest.approx([1.6 * FF], abs=1e-20)
    assert sorted({(s, l) for s, l, axis in points if axis == "c"}) == [(snap(30 * PS), snap(2 * FF)),
                                                                         (snap(30 * PS), snap(6 * FF))]
    assert {row.slew for row in rows if row.slew not in SLEWS} == {snap(26 * PS), snap(30 * PS)}


# Misses

DELAY = [[50, 80, 170], [60, 95, 190], [85, 125, 230]]         # ps, rows are slews
SLEW_OUT = [[20, 40, 100], [24, 45, 108], [33, 55, 121]]
DISABLE_DELAY = [40, 46, 70]

SLEW_PROBE = (30 * PS, 3 * FF, "s")         # last slew interval, on a load point
LOAD_PROBE = (20 * PS, 6 * FF, "l")         # last load interval, on a slew point
CENTRE_PROBE = (15 * PS, 2 * FF, "c")


def grid_points() -> Points:
    points = Points()
    for offset, kind in enumerate(DRIVEN):
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                points.driven[kind][(slew, load)] = {"delay": (DELAY[i][j] + offset) * PS,
                                                     "slew_out": (SLEW_OUT[i][j] + offset) * PS}
                if kind in ENABLE:
                    points.history[kind][(slew, load)] = dict(points.driven[kind][(slew, load)])
    for offset, kind in enumerate(DISABLE):
        for slew, value in zip(SLEWS, DISABLE_DELAY):
            points.disable[kind][slew] = {"delay": (value + offset) * PS}
    return points


def add_probe(points: Points, probe, changed=None, error: float = 0.0) -> None:
    """Store a probe at the bilinear prediction, with `error` added to one kind and key."""
    slew, load, axis = probe
    for kind in DRIVEN:
        entry = {}
        for key in ("delay", "slew_out"):
            values = [[points.driven[kind][(s, l)][key] for l in LOADS] for s in SLEWS]
            entry[key] = measure.bilinear(SLEWS, LOADS, values, slew, load)
            if changed == (kind, key):
                entry[key] += error
        points.driven[kind][(slew, load)] = entry
        if kind in ENABLE:
            points.history[kind][(slew, load)] = dict(entry)
    if axis == "s":
        for kind in DISABLE:
            ys = [points.disable[kind][s]["delay"] for s in SLEWS]
            value = ys[1] + (slew - SLEWS[1]) / (SLEWS[2] - SLEWS[1]) * (ys[2] - ys[1])
            if changed == (kind, "delay"):
                value += error
            points.disable[kind][slew] = {"delay": value}


def test_hand_predictions():
    assert measure.bilinear(SLEWS, LOADS, DELAY, 30 * PS, 3 * FF) == pytest.approx(110)
    assert measure.bilinear(SLEWS, LOADS, DELAY, 20 * PS, 6 * FF) == pytest.approx(142.5)
    assert measure.bilinear(SLEWS, LOADS, SLEW_OUT, 15 * PS, 2 * FF) == pytest.approx(32.25)


def test_exact_probes_add_nothing():
    points = grid_points()
    for probe in (SLEW_PROBE, LOAD_PROBE, CENTRE_PROBE):
        add_probe(points, probe)
    for kind in DRIVEN:
        assert misses(points, kind, SLEWS, LOADS, [SLEW_PROBE, LOAD_PROBE, CENTRE_PROBE]) == ({}, {}, {})


# The relative bound applies to delays near 110 ps (1% is 1.1 ps), the 0.5 ps floor to
# output slews near 32 ps.  Errors sit just either side of max(1% of simulated, 0.5 ps).
CASES = [
    # probe, kind, key, predicted (ps), error just under (ps), error just over (ps)
    (SLEW_PROBE, "comb_rise", "delay", 110.0, 1.110, 1.112),
    (SLEW_PROBE, "comb_rise", "delay", 110.0, -1.088, -1.090),
    (LOAD_PROBE, "en_fall", "delay", 145.5, 1.469, 1.471),
    (LOAD_PROBE, "comb_fall", "slew_out", 77.5, -0.767, -0.769),
    (CENTRE_PROBE, "en_rise", "slew_out", 34.25, 0.499, 0.501),
    (CENTRE_PROBE, "comb_rise", "slew_out", 32.25, -0.499, -0.501),
]
ADDED = {"s": ({30 * PS}, set(), set()), "l": (set(), {6 * FF}, set()), "c": (set(), set(), {(15 * PS, 2 * FF)})}


@pytest.mark.parametrize("probe, kind, key, predicted, under, over", CASES)
def test_probe_miss_adds_points(probe, kind, key, predicted, under, over):
    points = grid_points()
    add_probe(points, probe)
    simulated = points.driven[kind][(probe[0], probe[1])][key]
    assert simulated == pytest.approx(predicted * PS)

    for error, expected in ((under, (set(), set(), set())), (over, ADDED[probe[2]])):
        points = grid_points()
        add_probe(points, probe, (kind, key), error * PS)
        found = misses(points, kind, SLEWS, LOADS, [probe])
        assert tuple(set(item) for item in found) == expected, error
        # the other kinds' grids see no miss
        for other in DRIVEN:
            if other != kind:
                assert misses(points, other, SLEWS, LOADS, [probe]) == ({}, {}, {})
        if expected != (set(), set(), set()):
            ratio = max(value for item in found for value in item.values())
            assert 1 < ratio < 1.01, ratio


@pytest.mark.parametrize("kind", DISABLE)
def test_disable_probe_miss_is_found(kind):
    # 58 ps (plus the kind's offset) at 30 ps: 1% is just above the 0.5 ps floor
    offset = DISABLE.index(kind)
    bound = 0.01 * (58 + offset)
    for error, expected in ((bound * 0.98, set()), (bound * 1.03, {30 * PS})):
        points = grid_points()
        add_probe(points, SLEW_PROBE, (kind, "delay"), error * PS)
        assert points.disable[kind][30 * PS]["delay"] == pytest.approx((58 + offset + error) * PS)
        assert set(disable_misses(points, kind, SLEWS, [SLEW_PROBE[0]])) == expected, error
        other = DISABLE[1 - DISABLE.index(kind)]
        assert disable_misses(points, other, SLEWS, [SLEW_PROBE[0]]) == {}
        for driven in DRIVEN:
            assert misses(points, driven, SLEWS, LOADS, [SLEW_PROBE]) == ({}, {}, {})


# Two enable starts

def two_starts(dc: tuple[float, float], driven: tuple[float, float]) -> Points:
    points = Points()
    points.driven["en_rise"][(SLEWS[0], LOADS[0])] = {"delay": dc[0] * PS, "slew_out": dc[1] * PS, "energy": 1.0}
    points.history["en_rise"][(SLEWS[0], LOADS[0])] = {"delay": driven[0] * PS, "slew_out": driven[1] * PS,
                                                       "energy": 2.0}
    return points


@pytest.mark.parametrize("dc, driven", [((397.0, 88.0), (357.6, 95.3)), ((357.6, 95.3), (397.0, 88.0))])
def test_late_takes_the_larger_and_early_the_smaller_of_each(dc, driven):
    # einvp_2 at sleep: the driven history is the faster in delay and the slower in slew;
    # the same figures with the starts the other way round give the same tables
    points = two_starts(dc, driven)
    point = (SLEWS[0], LOADS[0])
    assert points.value("en_rise", "delay", "late", *point) == pytest.approx(397.0 * PS)
    assert points.value("en_rise", "slew_out", "late", *point) == pytest.approx(95.3 * PS)
    assert points.value("en_rise", "delay", "early", *point) == pytest.approx(357.6 * PS)
    assert points.value("en_rise", "slew_out", "early", *point) == pytest.approx(88.0 * PS)


def test_energy_and_combinational_tables_keep_the_dc_start():
    points = two_starts((397.0, 88.0), (357.6, 95.3))
    assert points.value("en_rise", "energy", "dc", SLEWS[0], LOADS[0]) == 1.0
    points.driven["comb_rise"][(SLEWS[0], LOADS[0])] = {"delay": 5 * PS}
    for bound in ("late", "early"):
        assert points.value("comb_rise", "delay", bound, SLEWS[0], LOADS[0]) == 5 * PS


def test_an_enable_point_without_its_driven_start_fails():
    points = two_starts((397.0, 88.0), (357.6, 95.3))
    points.driven["en_rise"][(SLEWS[1], LOADS[0])] = {"delay": 1 * PS, "slew_out": 1 * PS}
    with pytest.raises(KeyError):
        points.value("en_rise", "delay", "late", SLEWS[1], LOADS[0])
    with pytest.raises(CharError, match="late, early or dc"):
        points.value("en_rise", "delay", "middle", SLEWS[0], LOADS[0])


def test_a_probe_that_misses_only_in_the_early_table_adds_a_point():
    # both starts agree on the grid; at the probe the driven history is 3 ps faster, so
    # only the early table (the smaller of the two) misses there
    points = grid_points()
    add_probe(points, LOAD_PROBE)
    points.history["en_fall"][(LOAD_PROBE[0], LOAD_PROBE[1])]["delay"] -= 3 * PS
    assert misses(points, "en_fall", SLEWS, LOADS, [LOAD_PROBE]) == ({}, {6 * FF: pytest.approx(3 / 1.425, rel=1e-3)}, {})


# Largest load

INDEX_1 = [10 * PS, 100 * PS]
INDEX_2 = [1 * FF, 5 * FF, 21 * FF]


def transition(values_ps, edge="rise") -> Timing:
    table = Table(list(INDEX_1), list(INDEX_2), [[v * PS for v in row] for row in values_ps])
    arc = Timing("A", "combinational", "positive_unate")
    setattr(arc, f"{edge}_transition", table)
    return arc


def test_max_load_crossing_inside_grid():
    # slow row: 20 ps at 5 fF to 60 ps at 21 fF, so 40 ps lies halfway, at 13 fF
    arc = transition([[10, 20, 60], [12, 22, 36]])
    assert max_load([arc], 40 * PS) == (pytest.approx(13 * FF), True)


def test_max_load_never_reached():
    arc = transition([[10, 20, 60], [12, 22, 36]])
    assert max_load([arc], 61 * PS) == (pytest.approx(21 * FF), False)


def test_max_load_reached_exactly_at_the_last_load():
    arc = transition([[10, 20, 60], [12, 22, 36]])
    assert max_load([arc], 60 * PS) == (pytest.approx(21 * FF), True)


def test_max_load_past_at_first_load():
    arc = transition([[10, 20, 60], [45, 50, 90]])
    assert max_load([arc], 40 * PS) == (pytest.approx(1 * FF), True)


def test_max_load_crossing_on_a_grid_point():
    arc = transition([[10, 20, 60], [5, 8, 15]])
    assert max_load([arc], 20 * PS) == (pytest.approx(5 * FF), True)


@pytest.mark.parametrize("reverse", [False, True])
def test_max_load_least_of_two_tables(reverse):
    # rise reaches 40 ps at 13 fF; fall at 1 + (40 - 30) / (50 - 30) * 4 = 3 fF
    rise = transition([[10, 20, 60], [12, 22, 36]], "rise")
    fall = transition([[10, 20, 30], [30, 50, 90]], "fall")
    arcs = [fall, rise] if reverse else [rise, fall]
    assert max_load(arcs, 40 * PS) == (pytest.approx(3 * FF), True)


def test_max_load_without_transition_table_raises():
    arc = Timing("TE_B", "three_state_disable", "positive_unate",
                 cell_fall=Table(list(INDEX_1), list(INDEX_2), [[1.0] * 3] * 2))
    with pytest.raises(CharError, match="no transition table"):
        max_load([arc], 40 * PS)


def test_split_adds_one_midpoint_per_interval():
    axis = [10 * PS, 20 * PS, 40 * PS]
    found = split(axis, {snap(13 * PS), snap(15 * PS), snap(26 * PS)})
    assert found == {snap(15 * PS), snap(30 * PS)}


def test_split_rejects_a_probe_off_the_index():
    with pytest.raises(CharError):
        split([10 * PS, 20 * PS], {snap(25 * PS)})


def test_the_largest_misses_are_split_first():
    from mebus.char.flow import worst_first
    axis = [10 * PS, 20 * PS, 40 * PS, 80 * PS]
    missed = {snap(13 * PS): 1.5, snap(26 * PS): 4.0, snap(52 * PS): 2.0}
    assert worst_first(axis, missed, 1) == [snap(30 * PS)]
    assert worst_first(axis, missed, 2) == [snap(30 * PS), snap(60 * PS)]
    swapped = {snap(13 * PS): 4.0, snap(26 * PS): 1.5, snap(52 * PS): 2.0}
    assert worst_first(axis, swapped, 1) == [snap(15 * PS)]
    assert worst_first(axis, missed, 0) == []
