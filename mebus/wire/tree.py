"""RC trees rooted at a net's driving pin."""

from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field


class WireError(Exception):
    """A net that cannot be made into an RC tree, or a file that cannot be read."""


@dataclass(frozen=True)
class Resistor:
    a: str
    b: str
    resistance: float
    capacitance: float = 0.0    # spread along the edge; 0 for a lumped resistor
    where: str = ""             # file and line, for errors


@dataclass
class Node:
    name: str
    capacitance: float = 0.0
    parent: Node | None = None
    resistance: float = 0.0     # edge from the parent
    edge_capacitance: float = 0.0
    children: list[Node] = field(default_factory=list)
    pin: str | None = None      # instance/pin of a sink or the driver

    @property
    def distributed(self) -> bool:
        return self.edge_capacitance > 0.0


@dataclass
class Tree:
    net: str
    root: Node
    nodes: dict[str, Node]
    sinks: list[Node]
    source: str = ""
    roles: dict[str, str] = field(default_factory=dict)     # sink node to receiver, disabled driver or port

    def preorder(self) -> list[Node]:
        order, stack = [], [self.root]
        while stack:
            node = stack.pop()
            order.append(node)
            stack.extend(reversed(node.children))
        return order

    def total_capacitance(self) -> float:
        return sum(node.capacitance + node.edge_capacitance for node in self.nodes.values())

    def sink(self, pin: str) -> Node:
        for node in self.sinks:
            if node.pin == pin:
                return node
        raise WireError(f"net {self.net} has no sink {pin}")

    def add_pin_capacitance(self, loads: dict[str, float]) -> Tree:
        """A copy with each named pin's capacitance added at its node."""
        tree = build(self.net, self.root.name,
                     [Resistor(node.parent.name, node.name, node.resistance, node.edge_capacitance)
                      for node in self.preorder() if node.parent is not None],
                     {name: node.capacitance for name, node in self.nodes.items()},
                     pins={node.name: node.pin for node in self.nodes.values() if node.pin},
                     sinks=[node.name for node in self.sinks], source=self.source, roles=self.roles)
        by_pin = {node.pin: node for node in tree.nodes.values() if node.pin}
        for pin, value in loads.items():
            if pin not in by_pin:
                raise WireError(f"net {self.net} has no pin {pin}")
            if value < 0:
                raise WireError(f"net {self.net}: pin {pin} has a negative capacitance {value}")
            by_pin[pin].capacitance += value
        return tree


def build(net: str, root: str, resistors: list[Resistor], capacitances: dict[str, float],
          pins: dict[str, str] | None = None, sinks: list[str] | None = None,
          source: str = "", roles: dict[str, str] | None = None) -> Tree:
    """Orient the resistor graph from the root; a loop or a floating node is an error."""
    pins = pins or {}
    where = f"{source}: " if source else ""
    nodes: dict[str, Node] = {}

    def node(name: str) -> Node:
        if name not in nodes:
            nodes[name] = Node(name, pin=pins.get(name))
        return nodes[name]

    neighbours: dict[str, list[Resistor]] = {}
    for resistor in resistors:
        for value, label in ((resistor.resistance, "resistance"), (resistor.capacitance, "capacitance")):
            if not value >= 0.0:
                raise WireError(f"{resistor.where or where + 'net ' + net}: negative or invalid {label} {value}")
        if resistor.a == resistor.b:
            raise WireError(f"{resistor.where or where + 'net ' + net}: resistor from {resistor.a} to itself")
        node(resistor.a)
        node(resistor.b)
        neighbours.setdefault(resistor.a, []).append(resistor)
        neighbours.setdefault(resistor.b, []).append(resistor)
    for name, value in capacitances.items():
        if not value >= 0.0:
            raise WireError(f"{where}net {net}: node {name} has a negative or invalid capacitance {value}")
        node(name).capacitance += value
    for name in list(pins) + list(sinks or []) + [root]:
        node(name)

    # walk from the driving pin
    top = nodes[root]
    used: set[int] = set()
    queue = deque([top])
    reached = {root}
    while queue:
        here = queue.popleft()
        for resistor in neighbours.get(here.name, []):
            if id(resistor) in used:
                continue
            used.add(id(resistor))
            other = resistor.b if resistor.a == here.name else resistor.a
            if other in reached:
                raise WireError(f"{resistor.where or where + 'net ' + net}: resistor {resistor.a} {resistor.b} "
                                f"closes a loop")
            child = nodes[other]
            child.parent = here
            child.resistance = resistor.resistance
            child.edge_capacitance = resistor.capacitance
            here.children.append(child)
            reached.add(other)
            queue.append(child)

    floating = [name for name in nodes if name not in reached]
    if floating:
        shown = ", ".join(sorted(floating)[:5]) + (" ..." if len(floating) > 5 else "")
        raise WireError(f"{where}net {net}: no resistive path from {root} to {shown}")

    sink_nodes = [nodes[name] for name in (sinks if sinks is not None else
                                           [name for name in pins if name != root])]
    return Tree(net, top, nodes, sink_nodes, source, dict(roles or {}))
