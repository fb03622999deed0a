"""Waveform measurements and table look-ups used by characterisation and the wire checks."""

from __future__ import annotations

import math
from typing import Callable, Iterable, TypeVar

import numpy as np

Item = TypeVar("Item")

_DIRECTIONS = ("rise", "fall")


class MeasureError(Exception):
    """A measurement that cannot be taken from the waveform or table given."""


# input checks

def _number(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive(name: str, value) -> float:
    number = _number(name, value)
    if number <= 0.0:
        raise MeasureError(f"{name} must be positive, got {number!r}")
    return number


def _percent(name: str, value) -> float:
    number = _number(name, value)
    if not 0.0 < number < 100.0:
        raise MeasureError(f"{name} must lie between 0 and 100, got {number!r}")
    return number


def _direction(direction: str) -> str:
    if direction not in _DIRECTIONS:
        raise MeasureError(f"direction must be 'rise' or 'fall', got {direction!r}")
    return direction


def _array(name: str, values, dtype=np.float64) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite samples")
    return array


def _waveform(t, v, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    time = _array("t", t)
    value = _array(name, v)
    if len(time) != len(value):
        raise MeasureError(f"t has {len(time)} samples but {name} has {len(value)}")
    if len(time) < 2:
        raise MeasureError(f"waveform needs at least two samples, got {len(time)}")
    if np.any(np.diff(time) < 0.0):
        raise MeasureError("t is not in increasing order")
    if time[-1] <= time[0]:
        raise MeasureError("t spans no time")
    return time, value


def _axis(name: str, values) -> np.ndarray:
    axis = _array(name, values)
    if len(axis) < 2:
        raise MeasureError(f"{name} needs at least two points, got {len(axis)}")
    if np.any(np.diff(axis) <= 0.0):
        raise MeasureError(f"{name} is not strictly increasing")
    return axis


def _table(index_1, index_2, values) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    first = _axis("index_1", index_1)
    second = _axis("index_2", index_2)
    try:
        table = np.asarray(values, dtype=np.float64)
    except (TypeError, ValueError):
        raise MeasureError("values is not a numeric table") from None
    if table.shape != (len(first), len(second)):
        raise MeasureError(
            f"values has shape {table.shape}, index_1 x index_2 is {(len(first), len(second))}"
        )
    if not np.all(np.isfinite(table)):
        raise MeasureError("values holds NaN or infinite entries")
    return first, second, table


# waveform measurements

def _crossings(time, value, level: float, direction: str) -> np.ndarray:
    before, after = value[:-1], value[1:]
    if direction == "rise":
        mask = (before < level) & (after >= level)
    else:
        mask = (before > level) & (after <= level)
    index = np.nonzero(mask)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(t, v, level, direction, after=0.0) -> float:
    """First time at or after `after` where v passes `level` in `direction`.

    A rising crossing goes from below the level to at or above it, a falling
    one from above to at or below. The time is interpolated linearly.
    """
    time, value = _waveform(t, v)
    level = _number("level", level)
    after = _number("after", after)
    _direction(direction)

    times = _crossings(time, value, level, direction)
    times = times[times >= after]
    if len(times) == 0:
        raise MeasureError(
            f"no {direction} crossing of {level:.6g} at or after {after:.6g} s "
            f"(waveform spans {value.min():.6g} to {value.max():.6g})"
        )
    return float(times[0])


def delay(t, vin, vout, vdd, in_dir, out_dir, in_pct=50, out_pct=50) -> float:
    """Output threshold crossing less input threshold crossing.

    The output crossing is searched from the start of the waveform, because
    enable and disable arcs can have negative delays at long input slews.
    """
    vdd = _positive("vdd", vdd)
    in_level = vdd * _percent("in_pct", in_pct) / 100.0
    out_level = vdd * _percent("out_pct", out_pct) / 100.0
    time, input_wave = _waveform(t, vin, "vin")
    _, output_wave = _waveform(t, vout, "vout")

    start = crossing(time, input_wave, in_level, in_dir, after=time[0])
    end = crossing(time, output_wave, out_level, out_dir, after=time[0])
    return end - start


def slew(t, v, vdd, direction, lower_pct=20, upper_pct=80, derate=1.0, after=None) -> float:
    """Transition time between the slew thresholds, in library terms.

    Returns the measured lower-to-upper threshold time divided by `derate`,
    so that the table value times slew_derate_from_library gives the
    threshold time again (Liberty Reference Manual, library group,
    slew_derate_from_library). OpenSTA converts measured threshold times
    into library slews the same way.
    """
    vdd = _positive("vdd", vdd)
    lower_pct = _percent("lower_pct", lower_pct)
    upper_pct = _percent("upper_pct", upper_pct)
    if lower_pct >= upper_pct:
        raise MeasureError(f"lower_pct {lower_pct} is not below upper_pct {upper_pct}")
    derate = _positive("derate", derate)
    _direction(direction)
    time, value = _waveform(t, v)

    lower = vdd * lower_pct / 100.0
    upper = vdd * upper_pct / 100.0
    after = time[0] if after is None else _number("after", after)
    if direction == "rise":
        start = crossing(time, value, lower, "rise", after=after)
        end = crossing(time, value, upper, "rise", after=start)
    else:
        start = crossing(time, value, upper, "fall", after=after)
        end = crossing(time, value, lower, "fall", after=start)
    return (end - start) / derate


def release(t, v, start_level, amount, direction) -> float:
    """Last time v crosses `amount` past `start_level` in `direction` (rise or fall), the way
    a released output leaves a held level toward its pull resistor's rail.

    Crossings the other way are ignored, so a bump that a fast enable edge couples onto
    the output is never taken for the release. The waveform must end past the level.
    """
    time, value = _waveform(t, v)
    start_level = _number("start_level", start_level)
    amount = _positive("amount", amount)
    _direction(direction)

    level = start_level + amount if direction == "rise" else start_level - amount
    beyond = value[-1] >= level if direction == "rise" else value[-1] <= level
    if not beyond:
        raise MeasureError(
            f"waveform ends at {value[-1]:.6g}, short of {level:.6g} "
            f"({amount:.6g} {'above' if direction == 'rise' else 'below'} {start_level:.6g})"
        )
    times = _crossings(time, value, level, direction)
    if len(times) == 0:
        raise MeasureError(f"no {direction} crossing of {level:.6g}: the waveform starts past it")
    return float(times[-1])


def charge(t, i, t0, t1) -> float:
    """Trapezoid integral of i over [t0, t1] with interpolated end points."""
    time, current = _waveform(t, i, "i")
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"t1 = {t1:.6g} s is not after t0 = {t0:.6g} s")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(
            f"[{t0:.6g}, {t1:.6g}] s reaches outside the waveform "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s"
        )

    inside = (time > t0) & (time < t1)
    points = np.concatenate([[t0], time[inside], [t1]])
    samples = np.concatenate(
        [[np.interp(t0, time, current)], current[inside], [np.interp(t1, time, current)]]
    )
    return float(np.trapezoid(samples, points))


def settled(t, v, target, tol) -> bool:
    """True when every sample in the last 5% of the time span is within tol of target."""
    time, value = _waveform(t, v)
    target = _number("target", target)
    tol = _positive("tol", tol)

    window = time >= time[-1] - 0.05 * (time[-1] - time[0])
    return bool(np.all(np.abs(value[window] - target) <= tol))


# stimulus

def ramp_pwl(t0, slew, v0, v1, lower_pct=20, upper_pct=80) -> list[tuple[float, float]]:
    """PWL points of a straight ramp from v0 to v1 whose threshold time is `slew`."""
    t0 = _number("t0", t0)
    if t0 < 0.0:
        raise MeasureError(f"t0 must not be negative, got {t0!r}")
    slew = _positive("slew", slew)
    v0 = _number("v0", v0)
    v1 = _number("v1", v1)
    if v0 == v1:
        raise MeasureError("v0 and v1 are equal, so there is no ramp")
    lower_pct = _percent("lower_pct", lower_pct)
    upper_pct = _percent("upper_pct", upper_pct)
    if lower_pct >= upper_pct:
        raise MeasureError(f"lower_pct {lower_pct} is not below upper_pct {upper_pct}")

    swing = slew / ((upper_pct - lower_pct) / 100.0)
    return [(t0, v0), (t0 + swing, v1)]


# table look-up

def _interval(axis: np.ndarray, x: float) -> tuple[int, float]:
    # Outside the grid we keep the end interval and let the fraction run
    # past 0 or 1, which extrapolates linearly as OpenSTA does.
    index = int(np.searchsorted(axis, x, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def _column(first, table, x1: float) -> np.ndarray:
    row, u = _interval(first, x1)
    return (1.0 - u) * table[row] + u * table[row + 1]


def bilinear(index_1, index_2, values, x1, x2) -> float:
    """Bilinear look-up of values[i][j] at (index_1[i], index_2[j])."""
    first, second, table = _table(index_1, index_2, values)
    x1 = _number("x1", x1)
    x2 = _number("x2", x2)

    row, u = _interval(first, x1)
    col, w = _interval(second, x2)
    return float(
        (1.0 - u) * (1.0 - w) * table[row, col]
        + u * (1.0 - w) * table[row + 1, col]
        + (1.0 - u) * w * table[row, col + 1]
        + u * w * table[row + 1, col + 1]
    )


def inverse_load(index_1, index_2, values, x1, target) -> float:
    """The index_2 value at which the look-up at x1 reaches target.

    The interpolated row at x1 must increase strictly along index_2. A target
    above the last point is extrapolated from the last interval, at most four
    widths of that interval past the grid. A target below the first point
    raises.
    """
    first, second, table = _table(index_1, index_2, values)
    x1 = _number("x1", x1)
    target = _number("target", target)

    row = _column(first, table, x1)
    if np.any(np.diff(row) <= 0.0):
        raise MeasureError(f"values at index_1 = {x1:.6g} do not increase along index_2")
    if target < row[0]:
        raise MeasureError(
            f"target {target:.6g} lies below {row[0]:.6g}, the value at the first index_2 point"
        )

    if target <= row[-1]:
        col = min(int(np.searchsorted(row, target, side="right")) - 1, len(row) - 2)
    else:
        col = len(row) - 2
    x2 = second[col] + (target - row[col]) / (row[col + 1] - row[col]) * (
        second[col + 1] - second[col]
    )

    width = second[-1] - second[-2]
    if x2 > second[-1] + 4.0 * width:
        raise MeasureError(
            f"target {target:.6g} is not reached by index_2 = {second[-1] + 4.0 * width:.6g}, "
            "four last intervals past the grid"
        )
    return float(x2)


# selection

def worst(items: Iterable[Item], key: Callable[[Item], float]) -> Item:
    """The item with the largest key, the first one on a tie."""
    chosen = None
    chosen_key = None
    count = 0
    for item in items:
        value = _number("key", key(item))
        if chosen_key is None or value > chosen_key:
            chosen, chosen_key = item, value
        count += 1
    if count == 0:
        raise MeasureError("no items to choose the worst from")
    return chosen
