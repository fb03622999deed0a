"""Driving-point admittance moments, the pi model and Elmore delays of an RC tree.

The recursion is O'Brien and Savarino's, as the interconnect-delay thesis gives it in
section 3.2; doc/wire_models.rst derives it again, because the equations in our copy
of the thesis are garbled.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from mebus.wire.tree import Tree, WireError

LN2 = math.log(2.0)


@dataclass(frozen=True)
class Moments:
    y1: float
    y2: float
    y3: float

    def __add__(self, other: Moments) -> Moments:
        return Moments(self.y1 + other.y1, self.y2 + other.y2, self.y3 + other.y3)


@dataclass(frozen=True)
class Pi:
    c_near: float
    r_pi: float
    c_far: float

    @property
    def lumped(self) -> bool:
        return self.r_pi == 0.0 and self.c_far == 0.0


ZERO = Moments(0.0, 0.0, 0.0)


def across_segment(load: Moments, resistance: float, capacitance: float) -> Moments:
    """Moments seen at the near end of a uniform RC line loaded by `load`.

    With capacitance 0 this is a lumped resistor."""
    r, c = resistance, capacitance
    y1, y2, y3 = load.y1, load.y2, load.y3
    return Moments(
        y1 + c,
        y2 - r * (y1 * y1 + c * y1 + c * c / 3.0),
        y3 - r * (2.0 * y1 * y2 + c * y2)
        + r * r * (y1 ** 3 + 4.0 / 3.0 * c * y1 * y1 + 2.0 / 3.0 * c * c * y1 + 2.0 / 15.0 * c ** 3),
    )


def moments(tree: Tree) -> dict[str, Moments]:
    """y1, y2, y3 looking downstream into every node, leaves first."""
    result: dict[str, Moments] = {}
    for node in reversed(tree.preorder()):
        total = Moments(node.capacitance, 0.0, 0.0)
        for child in node.children:
            total = total + across_segment(result[child.name], child.resistance, child.edge_capacitance)
        result[node.name] = total
    return result


def pi_model(m: Moments) -> Pi:
    """R_pi = -y3^2/y2^3, C_far = y2^2/y3, C_near = y1 - C_far; lumped when y2 = y3 = 0."""
    if m.y2 == 0.0 and m.y3 == 0.0:
        return Pi(m.y1, 0.0, 0.0)
    if m.y2 >= 0.0 or m.y3 <= 0.0:
        raise WireError(f"moments y2 = {m.y2:.6g}, y3 = {m.y3:.6g} of a passive RC tree need y2 < 0 < y3")
    c_far = m.y2 * m.y2 / m.y3
    return Pi(m.y1 - c_far, -m.y3 * m.y3 / m.y2 ** 3, c_far)


def elmore(tree: Tree, source_resistance: float = 0.0,
           downstream: dict[str, Moments] | None = None) -> dict[str, float]:
    """Elmore delay from the source to every node, top-down.

    The source drives the root through `source_resistance`, so with 0 the delays start
    at the driving pin."""
    if source_resistance < 0:
        raise WireError(f"negative source resistance {source_resistance}")
    downstream = downstream or moments(tree)
    delays = {tree.root.name: source_resistance * downstream[tree.root.name].y1}
    for node in tree.preorder()[1:]:
        below = downstream[node.name].y1
        delays[node.name] = delays[node.parent.name] + node.resistance * (node.edge_capacitance / 2.0 + below)
    return delays


def scaled_elmore(delays: dict[str, float]) -> dict[str, float]:
    return {name: LN2 * value for name, value in delays.items()}

