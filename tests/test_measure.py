import math

import numpy as np
import pytest

from mebus.char.measure import (
    MeasureError,
    bilinear,
    charge,
    crossing,
    delay,
    inverse_load,
    ramp_pwl,
    release,
    settled,
    slew,
    worst,
)

PS = 1e-12
NS = 1e-9
VDD = 1.8


def sampled(points, t):
    times, volts = zip(*points)
    return np.interp(t, times, volts)


GARBLED = [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0], [1.0]),
]


# crossing

def test_crossing_interpolates():
    t = [0.0, 1.0, 2.0]
    assert crossing(t, [0.0, 0.4, 1.0], 0.7, "rise") == pytest.approx(1.5)
    assert crossing(t, [1.0, 0.4, 0.0], 0.7, "fall") == pytest.approx(0.5)


def test_crossing_one_millivolt_short():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        crossing(t, [0.0, 0.5, 0.899], 0.9, "rise")
    with pytest.raises(MeasureError):
        crossing(t, [1.0, 0.5, 0.101], 0.1, "fall")
    assert crossing(t, [0.0, 0.5, 0.9], 0.9, "rise") == pytest.approx(2.0)


def test_crossing_direction():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        crossing(t, [0.0, 0.5, 1.0], 0.5, "fall")
    with pytest.raises(MeasureError):
        crossing(t, [0.0, 0.5, 1.0], 0.5, "up")


def test_crossing_after():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 1.0]
    assert crossing(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(t, v, 0.5, "rise", after=0.5) == pytest.approx(0.5)
    assert crossing(t, v, 0.5, "rise", after=0.6) == pytest.approx(2.5)
    assert crossing(t, v, 0.5, "rise", after=2.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, "rise", after=2.5 + 1e-9)


@pytest.mark.parametrize("t, v", GARBLED)
def test_crossing_garbled(t, v):
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, "rise")


def test_crossing_nan_level():
    with pytest.raises(MeasureError):
        crossing([0.0, 1.0], [0.0, 1.0], math.nan, "rise")


# delay

def test_delay_inverting():
    t = np.linspace(0.0, 3 * NS, 3001)
    vin = sampled([(0.9 * NS, 0.0), (1.1 * NS, VDD)], t)
    vout = sampled([(1.2 * NS, VDD), (1.4 * NS, 0.0)], t)
    assert delay(t, vin, vout, VDD, "rise", "fall") == pytest.approx(0.3 * NS, rel=1e-6)


def test_delay_negative():
    t = np.linspace(0.0, 3 * NS, 3001)
    vin = sampled([(0.5 * NS, VDD), (2.5 * NS, 0.0)], t)
    vout = sampled([(0.9 * NS, 0.0), (1.1 * NS, VDD)], t)
    assert delay(t, vin, vout, VDD, "fall", "rise") == pytest.approx(-0.5 * NS, rel=1e-6)


def test_delay_thresholds():
    t = np.linspace(0.0, 2 * NS, 2001)
    vin = sampled([(0.0, 0.0), (1.0 * NS, VDD)], t)
    vout = sampled([(0.0, 0.0), (2.0 * NS, VDD)], t)
    # input 30% at 0.3 ns, output 70% at 1.4 ns
    value = delay(t, vin, vout, VDD, "rise", "rise", in_pct=30, out_pct=70)
    assert value == pytest.approx(1.1 * NS, rel=1e-6)


def test_delay_output_short_of_threshold():
    t = np.linspace(0.0, 2 * NS, 2001)
    vin = sampled([(0.0, 0.0), (1.0 * NS, VDD)], t)
    vout = sampled([(0.5 * NS, VDD), (1.5 * NS, VDD / 2 + 1e-3)], t)
    with pytest.raises(MeasureError):
        delay(t, vin, vout, VDD, "rise", "fall")


@pytest.mark.parametrize(
    "vdd, in_pct, out_pct", [(0.0, 50, 50), (-1.8, 50, 50), (VDD, 0, 50), (VDD, 50, 100), (math.nan, 50, 50)]
)
def test_delay_bad_settings(vdd, in_pct, out_pct):
    t = [0.0, 1.0, 2.0]
    v = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        delay(t, v, v, vdd, "rise", "rise", in_pct, out_pct)


def test_delay_mismatched_output():
    with pytest.raises(MeasureError):
        delay([0.0, 1.0, 2.0], [0.0, 1.0, 1.8], [1.8, 0.0], VDD, "rise", "fall")


# slew

def test_slew_of_ramp_pwl():
    # 100 ps 20-80 is a 166.7 ps full swing
    t = np.linspace(0.0, 400 * PS, 40001)
    for v0, v1, direction in ((0.0, VDD, "rise"), (VDD, 0.0, "fall")):
        v = sampled(ramp_pwl(50 * PS, 100 * PS, v0, v1), t)
        assert slew(t, v, VDD, direction) == pytest.approx(100 * PS, rel=1e-3)


def test_slew_derate_divides():
    t = np.linspace(0.0, 400 * PS, 40001)
    v = sampled(ramp_pwl(50 * PS, 100 * PS, 0.0, VDD), t)
    assert slew(t, v, VDD, "rise", derate=0.5) == pytest.approx(200 * PS, rel=1e-3)


def test_slew_thresholds():
    t = np.linspace(0.0, 1 * NS, 1001)
    v = sampled([(0.0, VDD), (1 * NS, 0.0)], t)
    assert slew(t, v, VDD, "fall", lower_pct=10, upper_pct=90) == pytest.approx(0.8 * NS, rel=1e-6)


def test_slew_one_millivolt_short():
    t = np.linspace(0.0, 1 * NS, 1001)
    v = sampled([(0.0, 0.0), (1 * NS, 0.8 * VDD - 1e-3)], t)
    with pytest.raises(MeasureError):
        slew(t, v, VDD, "rise")
    v = sampled([(0.0, VDD), (1 * NS, 0.2 * VDD + 1e-3)], t)
    with pytest.raises(MeasureError):
        slew(t, v, VDD, "fall")


@pytest.mark.parametrize(
    "lower, upper, derate", [(80, 20, 1.0), (50, 50, 1.0), (20, 80, 0.0), (20, 80, -1.0), (20, 80, math.nan)]
)
def test_slew_bad_settings(lower, upper, derate):
    t = np.linspace(0.0, 1 * NS, 11)
    v = np.linspace(0.0, VDD, 11)
    with pytest.raises(MeasureError):
        slew(t, v, VDD, "rise", lower, upper, derate)


@pytest.mark.parametrize("t, v", GARBLED)
def test_slew_garbled(t, v):
    with pytest.raises(MeasureError):
        slew(t, v, 1.0, "rise")


def test_slew_after_skips_an_earlier_bump():
    # a bump past 20% at 0.5 ns, then the edge from 1 ns to 2 ns
    t = np.linspace(0.0, 3 * NS, 3001)
    v = sampled([(0.4 * NS, 0.0), (0.5 * NS, 0.3 * VDD), (0.6 * NS, 0.0), (1 * NS, 0.0), (2 * NS, VDD)], t)
    assert slew(t, v, VDD, "rise", after=0.9 * NS) == pytest.approx(0.6 * NS, rel=1e-6)
    assert slew(t, v, VDD, "rise") > 1.0 * NS
    with pytest.raises(MeasureError):
        slew(t, v, VDD, "rise", after=2.5 * NS)


# disable release

def test_release_down_and_up():
    t = np.linspace(0.0, 2 * NS, 201)
    falling = sampled([(1 * NS, VDD), (2 * NS, 0.0)], t)
    # 10% of VDD is reached a tenth of the way down
    assert release(t, falling, VDD, 0.1 * VDD, "fall") == pytest.approx(1.1 * NS, rel=1e-9)

    rising = sampled([(1 * NS, 0.0), (2 * NS, VDD)], t)
    assert release(t, rising, 0.0, 0.1 * VDD, "rise") == pytest.approx(1.1 * NS, rel=1e-9)


def test_release_interpolates():
    assert release([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], 1.0, 0.25, "fall") == pytest.approx(1.25)


def test_release_ignores_a_bump_the_wrong_way():
    # sg13g2_ebufn_2 at sleep: a fast TE_B edge first lifts the held 0.862 V to 0.97 V, more
    # than 10% of VDD, before the pull-down resistor takes the output down
    t = np.linspace(0.0, 2 * NS, 2001)
    v = sampled([(0.1 * NS, 0.862), (0.12 * NS, 0.97), (0.2 * NS, 0.862), (1.2 * NS, 0.0)], t)
    expected = 0.2 * NS + (0.09 / 0.862) * 1.0 * NS
    assert release(t, v, 0.862, 0.09, "fall") == pytest.approx(expected, rel=1e-6)


def test_release_takes_the_last_crossing():
    # a bump the right way crosses the level and comes back before the output goes
    t = np.linspace(0.0, 3 * NS, 3001)
    v = sampled([(0.1 * NS, VDD), (0.2 * NS, 0.8 * VDD), (0.3 * NS, VDD), (1.0 * NS, VDD), (2.0 * NS, 0.0)], t)
    assert release(t, v, VDD, 0.1 * VDD, "fall") == pytest.approx(1.1 * NS, rel=1e-6)
    low = sampled([(0.1 * NS, 0.0), (0.2 * NS, 0.2 * VDD), (0.3 * NS, 0.0), (1.0 * NS, 0.0), (2.0 * NS, VDD)], t)
    assert release(t, low, 0.0, 0.1 * VDD, "rise") == pytest.approx(1.1 * NS, rel=1e-6)


def test_release_inside_the_band_fails():
    t = np.linspace(0.0, 2 * NS, 201)
    inside = sampled([(1 * NS, VDD), (2 * NS, 0.9 * VDD + 1e-3)], t)
    with pytest.raises(MeasureError, match="short of"):
        release(t, inside, VDD, 0.1 * VDD, "fall")
    # past the level once, but back inside it at the end
    back = sampled([(0.5 * NS, VDD), (1 * NS, 0.5 * VDD), (2 * NS, 0.95 * VDD)], t)
    with pytest.raises(MeasureError, match="short of"):
        release(t, back, VDD, 0.1 * VDD, "fall")
    # just past the level at the end is a release
    edge = sampled([(1 * NS, VDD), (2 * NS, 0.9 * VDD - 1e-3)], t)
    assert release(t, edge, VDD, 0.1 * VDD, "fall") > 1 * NS


def test_release_bad_settings():
    t = [0.0, 1.0, 2.0]
    v = [1.0, 1.0, 0.0]
    with pytest.raises(MeasureError):
        release(t, v, 1.0, 0.0, "fall")
    with pytest.raises(MeasureError):
        release(t, v, 1.0, 0.25, "down")
    with pytest.raises(MeasureError):
        release(t, v, math.nan, 0.25, "fall")
    with pytest.raises(MeasureError, match="starts past"):
        release(t, [0.0, 0.0, 0.0], 1.0, 0.25, "fall")


@pytest.mark.parametrize("t, v", GARBLED)
def test_release_garbled(t, v):
    with pytest.raises(MeasureError):
        release(t, v, 0.0, 0.1, "rise")


# charge

def test_charge_interpolated_ends():
    # i = 2 A/s * t, exact under the trapezoid rule, so snapping the ends to samples would show
    t = np.arange(0.0, 11.0)
    i = 2.0 * t
    assert charge(t, i, 0.5, 2.25) == pytest.approx(2.25**2 - 0.5**2, rel=1e-12)
    assert charge(t, i, 3.2, 3.7) == pytest.approx(3.7**2 - 3.2**2, rel=1e-12)


def test_charge_limits():
    t = np.arange(0.0, 11.0)
    i = np.ones_like(t)
    assert charge(t, i, 0.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        charge(t, i, 0.0, 10.0 + 1e-9)
    with pytest.raises(MeasureError):
        charge(t, i, -1e-9, 10.0)
    with pytest.raises(MeasureError):
        charge(t, i, 2.0, 2.0)
    with pytest.raises(MeasureError):
        charge(t, i, 3.0, 2.0)
    with pytest.raises(MeasureError):
        charge(t, i, math.nan, 2.0)


@pytest.mark.parametrize("t, v", GARBLED)
def test_charge_garbled(t, v):
    with pytest.raises(MeasureError):
        charge(t, v, 0.0, 0.5)


# settled

def test_settled_window():
    t = np.linspace(0.0, 100.0, 101)
    v = np.full_like(t, 1.0)
    assert settled(t, v, 1.0, 0.01)

    # the last 5% starts at t = 95
    early = v.copy()
    early[94] = 1.5
    assert settled(t, early, 1.0, 0.01)
    late = v.copy()
    late[95] = 1.5
    assert not settled(t, late, 1.0, 0.01)


def test_settled_tolerance_edge():
    t = np.linspace(0.0, 100.0, 101)
    v = np.full_like(t, 1.0)
    v[-1] = 1.0 + 0.01
    assert settled(t, v, 1.0, 0.0100001)
    v[-1] = 1.0 + 0.0100002
    assert not settled(t, v, 1.0, 0.0100001)
    v[-1] = 1.0 - 0.0100002
    assert not settled(t, v, 1.0, 0.0100001)


def test_settled_bad_settings():
    t = [0.0, 1.0]
    v = [1.0, 1.0]
    with pytest.raises(MeasureError):
        settled(t, v, 1.0, 0.0)
    with pytest.raises(MeasureError):
        settled(t, v, math.nan, 0.1)


@pytest.mark.parametrize("t, v", GARBLED)
def test_settled_garbled(t, v):
    with pytest.raises(MeasureError):
        settled(t, v, 0.0, 0.1)


# ramp_pwl

def test_ramp_pwl_points():
    points = ramp_pwl(1 * NS, 100 * PS, 0.0, VDD)
    assert points[0] == (1 * NS, 0.0)
    assert points[1][0] == pytest.approx(1 * NS + 100 * PS / 0.6, rel=1e-12)
    assert points[1][1] == VDD

    points = ramp_pwl(0.0, 80 * PS, VDD, 0.0, lower_pct=10, upper_pct=90)
    assert points == [(0.0, VDD), (pytest.approx(100 * PS, rel=1e-12), 0.0)]


@pytest.mark.parametrize(
    "t0, slew_time, v0, v1, lower, upper",
    [
        (0.0, 0.0, 0.0, VDD, 20, 80),
        (0.0, -1 * PS, 0.0, VDD, 20, 80),
        (-1 * PS, 100 * PS, 0.0, VDD, 20, 80),
        (0.0, 100 * PS, VDD, VDD, 20, 80),
        (0.0, 100 * PS, 0.0, VDD, 80, 20),
        (0.0, 100 * PS, 0.0, VDD, 0, 80),
        (0.0, math.nan, 0.0, VDD, 20, 80),
    ],
)
def test_ramp_pwl_bad_settings(t0, slew_time, v0, v1, lower, upper):
    with pytest.raises(MeasureError):
        ramp_pwl(t0, slew_time, v0, v1, lower, upper)


# bilinear and inverse_load

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.01]
TABLE = [
    [0.10, 0.16, 0.27],
    [0.13, 0.20, 0.33],
    [0.19, 0.28, 0.45],
]


def test_bilinear_on_grid():
    for row, x1 in enumerate(SLEWS):
        for column, x2 in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, x1, x2) == pytest.approx(TABLE[row][column])


@pytest.mark.parametrize(
    "x1, x2, expected",
    [
        # first interval in both axes: rows 0.12 and 0.15333, halfway
        (0.03, 0.002, 0.1366667),
        # last interval in both axes: rows 0.265 and 0.365, a third of the way
        (0.1, 0.007, 0.2983333),
        # off grid in index_2 only
        (0.05, 0.007, 0.265),
        # off grid in index_1 only
        (0.1, 0.004, 0.2266667),
        # beyond the grid: u = 5/3, w = 1.5, rows 0.395 and 0.535
        (0.3, 0.013, 0.6283333),
        # below the grid: u = -1/4, w = -1/3, rows 0.08 and 0.10667
        (0.0, 0.0, 0.0733333),
    ],
)
def test_bilinear_hand_values(x1, x2, expected):
    assert bilinear(SLEWS, LOADS, TABLE, x1, x2) == pytest.approx(expected, abs=1e-7)


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        (SLEWS, LOADS, [row[:2] for row in TABLE]),
        (SLEWS, LOADS, [[0.1, 0.2, math.nan]] + TABLE[1:]),
        ([0.01, 0.01, 0.2], LOADS, TABLE),
        (SLEWS, [0.004, 0.001, 0.01], TABLE),
        ([0.01], LOADS, TABLE[:1]),
        ([], [], []),
    ],
)
def test_bilinear_garbled(index_1, index_2, values):
    with pytest.raises(MeasureError):
        bilinear(index_1, index_2, values, 0.03, 0.002)


def test_bilinear_nan_point():
    with pytest.raises(MeasureError):
        bilinear(SLEWS, LOADS, TABLE, math.nan, 0.002)


def test_inverse_load_hand_value():
    # row at 0.05 is 0.13, 0.20, 0.33, so 0.265 sits halfway along the last interval
    assert inverse_load(SLEWS, LOADS, TABLE, 0.05, 0.265) == pytest.approx(0.007)
    assert inverse_load(SLEWS, LOADS, TABLE, 0.05, 0.13) == pytest.approx(0.001)
    target = bilinear(SLEWS, LOADS, TABLE, 0.1, 0.0025)
    assert inverse_load(SLEWS, LOADS, TABLE, 0.1, target) == pytest.approx(0.0025)


def test_inverse_load_extrapolation_limit():
    # last interval 0.006 wide rising 0.13, so the limit is 0.034 at 0.85
    assert inverse_load(SLEWS, LOADS, TABLE, 0.05, 0.85 - 1e-9) == pytest.approx(0.034)
    assert inverse_load(SLEWS, LOADS, TABLE, 0.05, 0.59) == pytest.approx(0.022)
    with pytest.raises(MeasureError):
        inverse_load(SLEWS, LOADS, TABLE, 0.05, 0.85 + 1e-6)


def test_inverse_load_below_first_point():
    with pytest.raises(MeasureError):
        inverse_load(SLEWS, LOADS, TABLE, 0.05, 0.13 - 1e-6)


@pytest.mark.parametrize(
    "values",
    [
        [[0.10, 0.16, 0.27], [0.13, 0.20, 0.20], [0.19, 0.28, 0.45]],
        [[0.10, 0.16, 0.27], [0.13, 0.20, 0.19], [0.19, 0.28, 0.45]],
    ],
)
def test_inverse_load_not_increasing(values):
    with pytest.raises(MeasureError):
        inverse_load(SLEWS, LOADS, values, 0.05, 0.18)


def test_inverse_load_garbled():
    with pytest.raises(MeasureError):
        inverse_load(SLEWS, LOADS, [row[:2] for row in TABLE], 0.05, 0.18)
    with pytest.raises(MeasureError):
        inverse_load(SLEWS, LOADS, TABLE, 0.05, math.nan)


# worst

def test_worst_both_orders():
    small, large = ("a", 1.0), ("b", 2.0)
    assert worst([small, large], key=lambda item: item[1]) is large
    assert worst([large, small], key=lambda item: item[1]) is large


def test_worst_negative_keys():
    assert worst([-3.0, -1.0, -2.0], key=lambda item: item) == -1.0


def test_worst_tie_keeps_first():
    first, second = ("a", 2.0), ("b", 2.0)
    assert worst([first, second], key=lambda item: item[1]) is first
    assert worst([second, first], key=lambda item: item[1]) is second


def test_worst_garbled():
    with pytest.raises(MeasureError):
        worst([], key=lambda item: item)
    with pytest.raises(MeasureError):
        worst([1.0, math.nan], key=lambda item: item)
    with pytest.raises(MeasureError):
        worst(["x"], key=lambda item: item)
