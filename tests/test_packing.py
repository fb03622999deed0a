"""Rows as transients of one edge and a fixed number of loads, whatever the worker count."""

import pytest

from mebus.char.flow import ROWS_PER_DECK, Points, probe_points
from mebus.char.tran import (DEPART_RC, DISABLE, DRIVEN, EDGE_KINDS, EXTRA_CAP, KINDS, MAX_LOADS, SETTLE_MARGIN,
                             Row, build, is_disable, merge_rows, pack, split_rows, state_key, stop_time, tran_deck)
from mebus.spice.runner import run_many, run_one
from test_bench_toy import toy_ebufn
from toykit import CORNER, ToyKit

FF = 1e-15
PS = 1e-12


def test_rows_split_by_edge_and_load_count():
    loads = [float(k) * FF for k in range(1, MAX_LOADS * 2 + 2)]
    found = split_rows([Row(10 * PS, loads, tag="table")])
    assert [row.edge for row in found] == ["rise"] * 4 + ["fall"] * 4
    assert [len(row.loads) for row in found] == [MAX_LOADS, MAX_LOADS, 1, 0] * 2
    assert [is_disable(row) for row in found] == [False, False, False, True] * 2
    assert [row.kinds for row in found[:4]] == [("comb_rise", "en_rise")] * 3 + [("dis_low",)]
    assert [row.kinds for row in found[4:]] == [("comb_fall", "en_fall")] * 3 + [("dis_high",)]
    assert all(row.tag == "table" for row in found)
    assert sum((row.loads for row in found[:3]), []) == loads


def test_row_without_disable_gets_no_disable_transient():
    found = split_rows([Row(PS, [FF], kinds=DRIVEN)])
    assert [(row.edge, row.loads, is_disable(row)) for row in found] == [("rise", [FF], False), ("fall", [FF], False)]
    assert split_rows([Row(PS, [], edge="fall")]) == [Row(PS, [], 1.0, "fall", ("dis_high",), "")]


def test_a_row_of_one_kind_runs_that_kind_alone():
    assert split_rows([Row(PS, [FF], kinds=("en_fall",))]) == [Row(PS, [FF], 1.0, "fall", ("en_fall",), "")]
    assert split_rows([Row(PS, [FF], kinds=("dis_low",))]) == [Row(PS, [], 1.0, "rise", ("dis_low",), "")]
    # a row with loads and a disable kind runs the disable edge once, without the loads
    found = split_rows([Row(PS, [FF, 2 * FF], kinds=("comb_rise", "dis_high"))])
    assert [(row.edge, row.loads, row.kinds) for row in found] == [("rise", [FF, 2 * FF], ("comb_rise",)),
                                                                   ("fall", [], ("dis_high",))]


@pytest.mark.parametrize("kinds", [(), ("comb_up",), ("nokit",)])
def test_a_row_of_no_known_kind_is_refused(kinds):
    with pytest.raises(ValueError, match="a row measures"):
        Row(PS, [FF], kinds=kinds)


def test_kinds_keep_one_order_whatever_order_they_come_in():
    assert Row(PS, [FF], kinds=("en_fall", "comb_rise")).kinds == ("comb_rise", "en_fall")
    assert Row(PS, [FF], kinds=("comb_rise", "en_fall")).kinds == ("comb_rise", "en_fall")


def test_merged_rows_measure_the_kinds_of_both():
    rows = [Row(PS, [FF], kinds=("en_rise",)), Row(PS, [FF], kinds=("comb_fall",)),
            Row(PS, [2 * FF], kinds=("en_rise",)), Row(PS, [], kinds=("dis_low",))]
    merged = merge_rows(rows)
    assert [(row.loads, row.kinds) for row in merged] == [([FF], ("comb_fall", "en_rise")), ([2 * FF], ("en_rise",)),
                                                          ([], ("dis_low",))]
    assert rows[0].kinds == ("en_rise",)


def test_row_of_exactly_max_loads_stays_whole_and_one_more_splits():
    whole = split_rows([Row(PS, [FF] * MAX_LOADS, edge="rise", kinds=DRIVEN)])
    assert len(whole) == 1
    longer = split_rows([Row(PS, [FF] * (MAX_LOADS + 1), edge="rise", kinds=DRIVEN)])
    assert [len(row.loads) for row in longer] == [MAX_LOADS, 1]


def test_decks_hold_one_edge_and_one_sort_and_a_fixed_row_count():
    rows = [Row(k * PS, [FF] * 6) for k in range(1, 6)]
    decks = pack(rows, 3)
    assert all(len({row.edge for row in deck}) == 1 for deck in decks)
    assert all(len({bool(row.loads) for row in deck}) == 1 for deck in decks)
    assert all(len(deck) <= 3 for deck in decks)
    assert sum(len(deck) for deck in decks) == 5 * 2 * 3


def test_decks_hold_one_set_of_loads():
    # a deck's driven-history starts are set per load, so its rows share their loads
    rows = [Row(k * PS, [FF, 2 * FF]) for k in range(1, 4)] + [Row(9 * PS, [3 * FF])]
    decks = pack(rows, ROWS_PER_DECK)
    assert all(len({tuple(row.loads) for row in deck}) == 1 for deck in decks)
    # per edge: three rows of two loads, one of one load, and the four disable transients
    assert sorted(len(deck) for deck in decks) == [1, 1, 3, 3, 4, 4]


def test_rows_of_other_loads_with_a_driven_start_are_refused(toy):
    states = {state_key(kind, load): {"output": 0.0, "nodes": {"pu": 0.0}}
              for kind in ("en_rise", "en_fall") for load in (FF, 2 * FF)}
    with pytest.raises(ValueError, match="share their loads"):
        tran_deck(ToyKit(), CORNER, toy, [Row(PS, [FF], edge="rise", kinds=DRIVEN),
                                          Row(2 * PS, [2 * FF], edge="rise", kinds=DRIVEN)], "mixed", states=states)
    with pytest.raises(ValueError, match="no driven-history state"):
        tran_deck(ToyKit(), CORNER, toy, [Row(PS, [3 * FF], edge="rise", kinds=DRIVEN)], "missing", states=states)


def test_full_axis_gets_no_probe():
    slews, loads = [1.0, 2.0, 3.0], [1.0, 2.0]
    points = probe_points(slews, loads, set(), (True, False))
    assert {axis for _, _, axis in points} == {"l"}
    points = probe_points(slews, loads, set(), (False, True))
    assert {axis for _, _, axis in points} == {"s", "c"}
    assert probe_points(slews, loads, set(), (True, True)) == []


def test_decks_hold_one_set_of_kinds():
    rows = [Row(k * PS, [FF], kinds=("comb_rise",)) for k in (1, 2)] + [Row(3 * PS, [FF], kinds=("en_rise",))]
    decks = pack(rows, ROWS_PER_DECK)
    assert sorted([row.slew for row in deck] for deck in decks) == [[PS, 2 * PS], [3 * PS]]


def test_a_deck_places_the_instances_of_its_kinds_only(toy):
    _, plan, _ = build(toy, [Row(PS, [FF, 2 * FF], edge="fall", kinds=("en_fall",))], 1.8, False)
    assert [(kind, start, len(placed)) for kind, start, placed in plan["slots"]] == [("en_fall", "dc", 2)]
    _, plan, _ = build(toy, [Row(PS, [FF], edge="fall")], 1.8, False)
    assert [kind for kind, _, _ in plan["slots"]] == ["comb_fall", "en_fall"]
    with pytest.raises(ValueError, match="same kinds"):
        build(toy, [Row(PS, [FF], edge="fall", kinds=("en_fall",)), Row(PS, [FF], edge="fall")], 1.8, False)
    with pytest.raises(ValueError, match="no driven kind"):
        build(toy, [Row(PS, [FF], edge="fall", kinds=("en_rise",))], 1.8, False)


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    setup, _, _ = toy_ebufn(tmp_path_factory.mktemp("toy"))
    return setup


def test_stop_time_follows_the_edge(toy):
    rise = stop_time(toy, Row(PS, [10 * FF], edge="rise"))
    fall = stop_time(toy, Row(PS, [10 * FF], edge="fall"))
    assert toy.r_high > toy.r_low and rise > fall
    with pytest.raises(ValueError):
        stop_time(toy, Row(PS, [10 * FF]))


def test_disable_transient_stops_after_its_own_pull_resistor(toy):
    # the falling disable edge leaves a high output through ten times the pull-up's resistance
    ramp = 2 * PS / 0.6
    fall = stop_time(toy, Row(2 * PS, [], edge="fall"))
    rise = stop_time(toy, Row(2 * PS, [], edge="rise"))
    assert fall == pytest.approx(50 * PS + ramp + DEPART_RC * 10 * toy.r_high * EXTRA_CAP + SETTLE_MARGIN)
    assert rise == pytest.approx(50 * PS + ramp + DEPART_RC * 10 * toy.r_low * EXTRA_CAP + SETTLE_MARGIN)


def test_deck_mixing_driven_and_disable_rows_is_refused(toy):
    with pytest.raises(ValueError, match="driven rows or disable rows"):
        tran_deck(ToyKit(), CORNER, toy, [Row(PS, [FF], edge="rise"), Row(PS, [], edge="rise")], "mixed")


def test_deck_of_two_edges_is_refused(toy):
    with pytest.raises(ValueError, match="one output edge"):
        tran_deck(ToyKit(), CORNER, toy, [Row(PS, [FF], edge="rise"), Row(PS, [FF], edge="fall")], "mixed")


def tables(setup, root, workers: int) -> Points:
    rows = [Row(slew * PS, [k * 2 * FF for k in range(1, 7)]) for slew in (1, 20, 60)]
    decks = [tran_deck(ToyKit(), CORNER, setup, group, f"pack.{number}")
             for number, group in enumerate(pack(rows, ROWS_PER_DECK))]
    points = Points()
    for result in run_many(decks, workers, root=root):
        assert not points.take(result)
    return points


def test_same_rows_give_identical_tables_under_two_and_eight_workers(toy, tmp_path):
    two = tables(toy, tmp_path / "two", 2)
    eight = tables(toy, tmp_path / "eight", 8)
    assert two.driven == eight.driven and two.disable == eight.disable
    assert all(len(two.driven[kind]) == 18 for kind in two.driven)
    assert all(len(two.disable[kind]) == 3 for kind in two.disable)
    for kinds in EDGE_KINDS.values():
        assert all(kind in two.driven or kind in two.disable for kind in kinds)


def test_disable_output_that_has_not_left_its_level_is_unsettled(toy, tmp_path):
    # stopped long before the pull resistor can move the output by 10% of VDD
    deck, measure = tran_deck(ToyKit(), CORNER, toy, [Row(PS, [], stretch=0.2, edge="fall")], "short")
    short = run_one(deck, measure, root=tmp_path)["rows"][0]
    assert [entry["kind"] for entry in short["results"]] == ["dis_high"]
    assert short["results"][0]["settled"] is False and "delay" not in short["results"][0]
    points = Points()
    assert points.take({"rows": [short], "zcap": []}) == [Row(PS, [], 0.4, "fall", ("dis_high",), "")]
    deck, measure = tran_deck(ToyKit(), CORNER, toy, [Row(PS, [], edge="fall")], "whole")
    whole = run_one(deck, measure, root=tmp_path)["rows"][0]["results"][0]
    assert whole["settled"] is True and whole["delay"] > 0
