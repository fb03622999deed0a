"""Parsing and comparison in the bench scripts."""

import pytest

from bench.compare_settings import compare
from bench.one_per_point import BenchError, load_seconds
from mebus.char.flow import Points
from mebus.char.tran import DISABLE, DRIVEN

PS = 1e-12


def test_load_seconds_adds_loading_and_parsing(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: * deck\nNetlist loading time= 0.0523534\nNetlist parsing time= 0.0217553\n"
                   "ngspice-45 done\n")
    assert load_seconds(log) == pytest.approx(0.0741087)


@pytest.mark.parametrize("text", ["ngspice-45 done\n", "Netlist loading time= 0.05\n",
                                  "Netlist loading time= 0.05\nNetlist parsing time= fast\n"])
def test_load_seconds_fails_on_a_garbled_log(tmp_path, text):
    log = tmp_path / "deck.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        load_seconds(log)


def test_load_seconds_fails_without_a_log(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        load_seconds(tmp_path / "deck.log")


def points(delay: float, slew_out: float = 50 * PS) -> Points:
    found = Points()
    for kind in DRIVEN:
        found.driven[kind][(PS, PS)] = {"delay": 100 * PS, "slew_out": 50 * PS, "energy": 1e-15}
    found.driven["comb_rise"][(PS, PS)] = {"delay": delay, "slew_out": slew_out, "energy": 1e-15}
    for kind in DISABLE:
        found.disable[kind][PS] = {"delay": 30 * PS}
    return found


@pytest.mark.parametrize("delay, outside", [(100.6 * PS, 1), (99.4 * PS, 1), (100.4 * PS, 0)])
def test_change_past_both_limits_counts(delay, outside):
    for first, second in ((points(100 * PS), points(delay)), (points(delay), points(100 * PS))):
        report = compare(first, second)
        assert report["comb_rise/delay"]["outside"] == outside
        assert report["comb_rise/delay"]["worst_abs"] == pytest.approx(abs(delay - 100 * PS) / PS)


def test_large_relative_change_within_half_a_picosecond_is_inside():
    report = compare(points(100 * PS, 10 * PS), points(100 * PS, 10.4 * PS))
    assert report["comb_rise/slew_out"]["worst_rel_pct"] == pytest.approx(4.0)
    assert report["comb_rise/slew_out"]["outside"] == 0


def test_different_points_fail():
    other = points(100 * PS)
    other.driven["en_fall"][(2 * PS, PS)] = other.driven["en_fall"][(PS, PS)]
    with pytest.raises(SystemExit):
        compare(points(100 * PS), other)


def test_change_past_half_a_picosecond_within_half_a_percent_is_inside():
    report = compare(points(200 * PS), points(200.9 * PS))
    assert report["comb_rise/delay"]["worst_rel_pct"] == pytest.approx(0.45)
    assert report["comb_rise/delay"]["outside"] == 0
