"""Each edge kind refined on its own grid and written on its own index."""

import math
from types import SimpleNamespace

import pytest

from mebus.char import flow, measure
from mebus.char.flow import Counters, Grid, Points, kind_table, plan_rows, snap, table_name, wanted_points
from mebus.char.tran import DISABLE, DRIVEN, ENABLE, Row, split_rows

PS = 1e-12
FF = 1e-15
KIT_SLEWS = [snap(10 * PS), snap(100 * PS), snap(1000 * PS)]
KIT_LOADS = [snap(1 * FF), snap(5 * FF), snap(20 * FF)]


# Toy truths in ps, from slew s (ps) and external load l (fF). The planes are exact under
# bilinear interpolation, so their grids must not grow. en_rise bends in both axes at small
# loads and long slews, as IHP's enable rise does; dis_low has a dip between kit slews.

def plane(a, b, c, d):
    return lambda s, l: a + b * s + c * l + d * s * l


TRUTH = {
    "comb_rise": plane(20, 0.05, 3.0, 0.001),
    "comb_fall": plane(18, 0.04, 2.5, 0.002),
    "en_fall": plane(30, 0.06, 2.0, 0.0015),
    "en_rise": lambda s, l: 40 + 3 * l + 0.3 * s - 0.25 * s * math.exp(-l / 2.0) + 1e-4 * s * s,
}
SLEW_OUT = plane(10, 0.05, 2.0, 0.0005)


def disable_truth(kind, s):
    line = 30 + 0.05 * s + (3 if kind == "dis_low" else 0)
    if kind == "dis_low":
        line -= 20 * max(0.0, 1 - abs(s - 300) / 100)
    return line


class Simulator:
    """Stands in for _run_rows: stores the truth at every point of every transient, and
    counts how often each point ran."""

    def __init__(self, run):
        self.run = run
        self.runs: dict[tuple, int] = {}

    def __call__(self, kit, corner, runs, rows_by_cell, phase, jobs, counters):
        points = self.run.points
        for row in split_rows(rows_by_cell.get(self.run.info.name, [])):
            s = row.slew / PS
            for kind in row.kinds:
                if kind in DISABLE:
                    self.count((kind, row.slew))
                    points.disable[kind][row.slew] = {"delay": disable_truth(kind, s) * PS}
                    continue
                for load in row.loads:
                    self.count((kind, row.slew, load))
                    entry = {"delay": TRUTH[kind](s, load / FF) * PS, "slew_out": SLEW_OUT(s, load / FF) * PS,
                             "energy": 1e-15}
                    points.driven[kind][(row.slew, load)] = entry
                    if kind in ENABLE:
                        points.history[kind][(row.slew, load)] = dict(entry)

    def count(self, key):
        self.runs[key] = self.runs.get(key, 0) + 1


@pytest.fixture
def refined(monkeypatch):
    run = flow.CellRun(SimpleNamespace(name="cell"), None, "", "", [])
    run.slews, run.loads = list(KIT_SLEWS), list(KIT_LOADS)
    run.start_grids()
    simulator = Simulator(run)
    monkeypatch.setattr(flow, "_run_rows", simulator)
    simulator(None, None, [run], {"cell": plan_rows(run.points, {kind: grid.wanted()
                                                              for kind, grid in run.grids.items()})}, "grid", 1, None)
    flow.refine(None, None, [run], 1, Counters())
    return run, simulator


def test_only_the_bending_kinds_grow(refined):
    run, _ = refined
    for kind in ("comb_rise", "comb_fall", "en_fall"):
        assert (run.grids[kind].slews, run.grids[kind].loads) == (KIT_SLEWS, KIT_LOADS), kind
    enable = run.grids["en_rise"]
    assert len(enable.slews) > len(KIT_SLEWS) and len(enable.loads) > len(KIT_LOADS)
    assert run.grids["dis_high"].slews == KIT_SLEWS
    assert len(run.grids["dis_low"].slews) > len(KIT_SLEWS)
    assert all(not grid.loads for kind, grid in run.grids.items() if kind in DISABLE)


def test_every_point_runs_once(refined):
    # a load probe on a grid slew must not run the disable edge again, nor a point that
    # another kind's probes have run
    _, simulator = refined
    assert max(simulator.runs.values()) == 1
    disable_slews = {key[1] for key in simulator.runs if key[0] in DISABLE}
    assert disable_slews >= set(KIT_SLEWS)


def test_each_kind_is_written_on_its_own_index(refined):
    run, _ = refined
    tables = {kind: kind_table(run.points, run.grids[kind], "delay") for kind in DRIVEN}
    assert tables["en_rise"].index_1 != tables["comb_rise"].index_1
    assert tables["en_rise"].index_2 != tables["comb_rise"].index_2
    for kind, table in tables.items():
        assert (table.index_1, table.index_2) == (run.grids[kind].slews, run.grids[kind].loads)
        for i, slew in enumerate(table.index_1):
            for j, load in enumerate(table.index_2):
                assert table.values[i][j] == pytest.approx(TRUTH[kind](slew / PS, load / FF) * PS)


def test_refined_enable_table_meets_its_own_probe_rule_in_the_last_interval(refined):
    # the t = 0.3 points of the last interval in both axes, on the refined index
    run, _ = refined
    grid = run.grids["en_rise"]
    table = kind_table(run.points, grid, "delay")
    slew = grid.slews[-2] + 0.3 * (grid.slews[-1] - grid.slews[-2])
    load = grid.loads[-2] + 0.3 * (grid.loads[-1] - grid.loads[-2])
    truth = TRUTH["en_rise"](slew / PS, load / FF) * PS
    predicted = measure.bilinear(table.index_1, table.index_2, table.values, slew, load)
    assert abs(predicted - truth) <= max(0.01 * abs(truth), 0.5 * PS)


# A toy table per kind, every corner different, read off both grids in the last interval

GRIDS = {
    "comb_rise": ([10 * PS, 40 * PS, 100 * PS], [1 * FF, 4 * FF, 10 * FF],
                  [[20, 30, 50], [25, 37, 61], [33, 48, 80]]),
    "en_rise": ([10 * PS, 70 * PS, 100 * PS], [1 * FF, 7 * FF, 10 * FF],
                [[21, 33, 47], [26, 41, 58], [35, 52, 75]]),
}


def toy_tables():
    points = Points()
    grids = {}
    for kind, (slews, loads, values) in GRIDS.items():
        grids[kind] = Grid(kind, slews, loads)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                entry = {"delay": values[i][j] * PS, "slew_out": values[i][j] * PS / 2}
                points.driven[kind][(slew, load)] = entry
                if kind in ENABLE:
                    points.history[kind][(slew, load)] = dict(entry)
    return {kind: kind_table(points, grid, "delay") for kind, grid in grids.items()}


def test_toy_tables_interpolate_on_their_own_index():
    tables = toy_tables()
    # (85 ps, 8.5 fF) is off both grids and in the last interval of both axes of both.
    # comb_rise: t = 0.75 in both axes, so 0.0625*37 + 0.1875*61 + 0.1875*48 + 0.5625*80 = 67.75.
    # en_rise: t = 0.5 in both axes, so the mean of 41, 58, 52 and 75 is 56.5.
    expected = {"comb_rise": 67.75, "en_rise": 56.5}
    for kind, table in tables.items():
        value = measure.bilinear(table.index_1, table.index_2, table.values, 85 * PS, 8.5 * FF)
        assert value == pytest.approx(expected[kind] * PS, rel=1e-12), kind
    # the other kind's index would give another figure
    swapped = measure.bilinear(tables["comb_rise"].index_1, tables["comb_rise"].index_2,
                               tables["en_rise"].values, 85 * PS, 8.5 * FF)
    assert swapped != pytest.approx(56.5 * PS, rel=1e-3)


def test_toy_tables_off_the_grid_in_the_first_interval():
    # comb_rise at (25 ps, 2.5 fF): t = 0.5 in both axes, the mean of 20, 30, 25 and 37
    table = toy_tables()["comb_rise"]
    assert measure.bilinear(table.index_1, table.index_2, table.values, 25 * PS, 2.5 * FF) == \
        pytest.approx(28.0 * PS, rel=1e-12)


# When the cap binds

def disable_grid(ratios: dict[float, float], room: int) -> tuple[Grid, Points]:
    """A dis_high grid on the kit slews with `room` points left, and probes at the given slews
    that miss by about the given ratios of the bound (1% of the simulated delay)."""
    grid = Grid("dis_high", list(KIT_SLEWS), [])
    grid.added["slew"] = grid.cap - room
    points = Points()
    for slew in KIT_SLEWS:
        points.disable["dis_high"][slew] = {"delay": 100 * PS}
    for slew, ratio in ratios.items():
        points.disable["dis_high"][slew] = {"delay": (100 + ratio) * PS}
    return grid, points


@pytest.mark.parametrize("ratios, kept", [((1.5, 4.0), snap(550 * PS)), ((4.0, 1.5), snap(55 * PS))])
def test_the_worst_interval_takes_the_last_point(ratios, kept):
    probes = [snap(37 * PS), snap(370 * PS)]
    grid, points = disable_grid(dict(zip(probes, ratios)), 1)
    assert grid.grow(points, [(slew, None, "s") for slew in probes])
    assert grid.slews == sorted(KIT_SLEWS + [kept])
    assert grid.added["slew"] == grid.cap
    assert [(item["kind"], item["axis"], item["ratio"], item["table"], item["slew"], item["load"])
            for item in grid.unresolved()] == \
        [("dis_high", "disable_slew", pytest.approx(min(ratios) / (1 + min(ratios) / 100), rel=1e-6), "cell_fall",
          probes[ratios.index(min(ratios))], None)]
    assert grid.probe() == [] and not grid.waiting()


def test_a_round_takes_half_the_room_and_a_later_round_the_rest():
    # two misses, two points of room: the worse one is split now, the other waits
    probes = [snap(37 * PS), snap(370 * PS)]
    grid, points = disable_grid({probes[0]: 1.5, probes[1]: 4.0}, 2)
    assert grid.grow(points, [(slew, None, "s") for slew in probes])
    assert grid.slews == sorted(KIT_SLEWS + [snap(550 * PS)])
    assert grid.waiting() and list(grid.missed["slew"]) == [probes[0]]
    # after the fill, the next round has no new miss but splits the waiting one
    points.disable["dis_high"][snap(550 * PS)] = {"delay": 100 * PS}
    assert grid.grow(points, [])
    assert grid.slews == sorted(KIT_SLEWS + [snap(55 * PS), snap(550 * PS)])
    assert not grid.waiting() and grid.unresolved() == []


def test_a_waiting_miss_loses_to_a_worse_new_one():
    probes = [snap(37 * PS), snap(370 * PS)]
    grid, points = disable_grid({probes[0]: 1.5}, 2)
    grid.grow(points, [(probes[0], None, "s")])             # room 2: one point a round
    assert grid.slews == sorted(KIT_SLEWS + [snap(55 * PS)]) and not grid.waiting()
    grid, points = disable_grid({probes[0]: 1.5, probes[1]: 4.0}, 2)
    grid.missed["slew"] = {probes[0]: 1.5}
    grid.grow(points, [(probes[1], None, "s")])
    assert grid.slews == sorted(KIT_SLEWS + [snap(550 * PS)])
    assert list(grid.missed["slew"]) == [probes[0]]


# A missed cell centre goes to the axis that bends there

CENTRE = (snap(55 * PS), snap(3 * FF))


def centre_grid(load_miss: bool) -> tuple[Grid, Points, list]:
    grid = Grid("comb_rise", list(KIT_SLEWS), list(KIT_LOADS))
    points = Points()
    for slew in KIT_SLEWS + [CENTRE[0]]:
        for load in KIT_LOADS + [CENTRE[1], snap(2.2 * FF)]:
            points.driven["comb_rise"][(slew, load)] = {"delay": (50 + 0.1 * slew / PS + 2 * load / FF) * PS,
                                                        "slew_out": 20 * PS}
    points.driven["comb_rise"][CENTRE]["delay"] += 3 * PS
    probes = [(CENTRE[0], CENTRE[1], "c")]
    if load_miss:
        points.driven["comb_rise"][(KIT_SLEWS[0], snap(2.2 * FF))]["delay"] += 2 * PS
        probes.append((KIT_SLEWS[0], snap(2.2 * FF), "l"))
    return grid, points, probes


def test_a_centre_miss_splits_the_slew_interval_where_load_is_straight():
    grid, points, probes = centre_grid(False)
    grid.grow(points, probes)
    assert grid.slews == sorted(KIT_SLEWS + [CENTRE[0]]) and grid.loads == KIT_LOADS


def test_a_centre_miss_splits_the_load_interval_where_load_bends():
    grid, points, probes = centre_grid(True)
    grid.grow(points, probes)
    assert grid.slews == KIT_SLEWS and grid.loads == sorted(KIT_LOADS + [CENTRE[1]])


@pytest.mark.parametrize("load_miss, axis", [(False, "slew"), (True, "load")])
def test_a_centre_miss_left_waiting_names_its_table_and_point(load_miss, axis):
    grid, points, probes = centre_grid(load_miss)
    grid.added = {"slew": grid.cap, "load": grid.cap}
    grid.grow(points, probes)
    value = CENTRE[0] if axis == "slew" else CENTRE[1]
    missed = [item for item in grid.unresolved() if item["axis"] == axis and item["value"] == value]
    # the centre runs 3 ps over the plane, 64.5 ps there, so 3 / 0.645 times the 1% tolerance
    assert missed == [{"kind": "comb_rise", "axis": axis, "value": value, "ratio": pytest.approx(3 / 0.645, rel=1e-6),
                       "table": "cell_rise", "slew": CENTRE[0], "load": CENTRE[1]}]


def test_table_names_follow_the_output_edge():
    assert [table_name(kind, "delay") for kind in ("comb_rise", "comb_fall", "dis_high", "dis_low")] == \
        ["cell_rise", "cell_fall", "cell_fall", "cell_rise"]
    assert table_name("en_fall", "slew_out", "early") == "fall_transition (early)"
    assert table_name("en_rise", "delay") == "cell_rise (late)"


def test_a_full_two_axis_grid_probes_neither_axis():
    grid = Grid("en_rise", list(KIT_SLEWS), list(KIT_LOADS))
    grid.added = {"slew": grid.cap, "load": grid.cap}
    assert grid.probe() == []
    grid.added["load"] = grid.cap - 1
    assert {axis for _, _, axis in grid.probe()} == {"l"}


# Planning rows

def test_probe_rows_skip_points_already_run():
    points = Points()
    for kind in DRIVEN:
        for load in KIT_LOADS:
            points.driven[kind][(KIT_SLEWS[0], load)] = {}
            if kind in ENABLE:
                points.history[kind][(KIT_SLEWS[0], load)] = {}
    for kind in DISABLE:
        points.disable[kind][KIT_SLEWS[0]] = {}
    # load probes of en_rise on a grid slew: the en_rise point runs, no disable edge does
    probe = snap(2.2 * FF)
    rows = plan_rows(points, wanted_points({"en_rise": [(KIT_SLEWS[0], probe, "l")]}))
    assert rows == [Row(KIT_SLEWS[0], [probe], kinds=("en_rise",))]
    # a point that both comb kinds want shares one row; one already run is left out
    rows = plan_rows(points, {"comb_rise": {KIT_SLEWS[0]: {KIT_LOADS[0], probe}},
                              "comb_fall": {KIT_SLEWS[0]: {probe}}})
    assert rows == [Row(KIT_SLEWS[0], [probe], kinds=("comb_rise", "comb_fall"))]
    # a disable slew not run yet gets a row of its own
    rows = plan_rows(points, {"dis_low": {KIT_SLEWS[1]: set()}, "dis_high": {KIT_SLEWS[0]: set()}})
    assert rows == [Row(KIT_SLEWS[1], [], kinds=("dis_low",))]


def test_an_enable_point_without_its_driven_start_runs_again():
    points = Points()
    points.driven["en_fall"][(KIT_SLEWS[0], KIT_LOADS[0])] = {}
    assert not points.has("en_fall", KIT_SLEWS[0], KIT_LOADS[0])
    points.history["en_fall"][(KIT_SLEWS[0], KIT_LOADS[0])] = {}
    assert points.has("en_fall", KIT_SLEWS[0], KIT_LOADS[0])
