import pytest

from mebus.char.bench import Logic
from mebus.check.cpin import compare
from mebus.check.heldout import (CheckError, Point, allowed, histogram, logic_from_strings, off_grid,
                                 summarise)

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

def limit(transition_ps: float) -> dict:
    return {"cell": "toy_ebufn", "kind": "comb_rise", "load": 60 * FF, "slew": 1.5e-9,
            "transition": transition_ps * PS, "max_transition": 1500 * PS}


@pytest.mark.parametrize("reverse", [False, True])
def test_summarise_picks_worst(reverse):
    small = point(100.5, 100, "comb_rise")
    large = point(108, 110, "en_fall")
    points = [large, small] if reverse else [small, large]
    summary = summarise("toykit", "tt", points, [limit(1400)])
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


def test_summarise_max_capacitance_just_past():
    # the limit point may run 5% past max_transition, 75 ps at 1500 ps
    assert summarise("toykit", "tt", [point(100, 100)], [limit(1574.9)])["passed"] is True
    summary = summarise("toykit", "tt", [point(100, 100)], [limit(1575.1)])
    assert summary["passed"] is False
    assert len(summary["max_capacitance_misses"]) == 1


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
