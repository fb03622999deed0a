"""The AC capacitance averaged over the swing."""

import pytest

from mebus.check.cpin import averaged, compare
from mebus.check.heldout import CheckError

FF = 1e-15


def test_linear_capacitance_averages_to_its_midpoint():
    biases = [0.0, 0.45, 0.9, 1.35, 1.8]
    caps = [(2 + v) * FF for v in biases]
    assert averaged(biases, caps) == pytest.approx(2.9 * FF)


def test_uneven_biases_weigh_by_voltage():
    assert averaged([0.0, 0.2, 1.0], [1 * FF, 3 * FF, 3 * FF]) == pytest.approx(2.8 * FF)


@pytest.mark.parametrize("biases, caps", [([0.0], [1 * FF]), ([0.0, 1.0], [1 * FF]),
                                          ([0.0, 1.0], [1 * FF, -1 * FF])])
def test_garbled_input_fails(biases, caps):
    with pytest.raises(CheckError):
        averaged(biases, caps)


def test_a_factor_of_two_against_the_average_fails():
    average = averaged([0.0, 1.8], [3 * FF, 5 * FF])
    assert compare(4 * FF, average)["passed"]
    assert not compare(8 * FF, average)["passed"]
    assert not compare(2 * FF, average)["passed"]
