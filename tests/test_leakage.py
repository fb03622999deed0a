"""Leakage at the sleep corner: gmin, and a hand sum over the off devices."""

import functools
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from mebus.char import dc
from mebus.char.flow import cell_info
from mebus.kits.sky130a import Kit
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, run_one

EBUFN = "sky130_fd_sc_hd__ebufn_1"
EINVP = "sky130_fd_sc_hd__einvp_2"
CORNER = "sleep"
# One decade up rather than down: at 1e-19 the disabled state of ebufn_1 at sleep does not
# converge. The shunt current scales with gmin, so under 1% for ten times the gmin bounds
# its share at 1e-18 to about 0.1%.
HIGHER_GMIN = dc.LEAKAGE_GMIN * 10
DEFAULT_GMIN = 1e-12                # ngspice's own default
DISABLED = {"A": 1, "TE_B": 1}
HAND_STATES = [
    (EBUFN, DISABLED),
    (EBUFN, {"A": 1, "TE_B": 0}),
    (EBUFN, {"A": 0, "TE_B": 0}),
    (EINVP, {"A": 0, "TE": 1}),
]
TERMINALS = ("d", "g", "s", "b")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    kit = Kit()
    netlists = kit.extract([EBUFN, EINVP], tmp_path_factory.mktemp("netlists"))
    return kit, kit.corner(CORNER), {name: cell_info(kit, name, path) for name, path in netlists.items()}


@pytest.fixture(scope="module")
def operating_points(cells, tmp_path_factory):
    """(cell, gmin, state) -> (root, future): every state of ebufn_1 at the two low gmins, its
    disabled state at the default gmin and the hand-sum states of einvp_2, all in parallel."""
    kit, corner, infos = cells
    wanted = [(EBUFN, gmin, vector) for gmin in (dc.LEAKAGE_GMIN, HIGHER_GMIN)
              for vector in dc.vectors(infos[EBUFN].inputs)]
    wanted.append((EBUFN, DEFAULT_GMIN, DISABLED))
    wanted += [(name, dc.LEAKAGE_GMIN, state) for name, state in HAND_STATES if name != EBUFN]
    runs = {}
    with ProcessPoolExecutor(len(wanted)) as pool:
        for name, gmin, vector in wanted:
            deck, measure = dc.leakage_deck(kit, corner, infos[name], vector, gmin=gmin)
            root = tmp_path_factory.mktemp(f"gmin{gmin:g}")
            runs[name, gmin, dc.when_string(vector)] = root, pool.submit(run_one, deck, measure, root, True)
    return runs


def leakage(operating_points, gmin, cell=EBUFN) -> dict[str, float]:
    return {when: future.result()["leakage"] for (name, value, when), (_, future) in operating_points.items()
            if name == cell and value == gmin}


# gmin

def test_one_decade_of_gmin_moves_no_state_by_one_percent(operating_points):
    low = leakage(operating_points, dc.LEAKAGE_GMIN)
    higher = leakage(operating_points, HIGHER_GMIN)
    assert len(low) == 4
    for state, value in low.items():
        assert value > 0, f"{state}: {value:.4g} W"
        assert abs(higher[state] - value) < 0.01 * value, \
            f"{state}: {value:.4g} W at gmin {dc.LEAKAGE_GMIN:g}, {higher[state]:.4g} W at {HIGHER_GMIN:g}"


def test_default_gmin_overstates_some_state(operating_points):
    low = leakage(operating_points, dc.LEAKAGE_GMIN)
    default = leakage(operating_points, DEFAULT_GMIN)
    ratios = {state: value / low[state] for state, value in default.items()}
    assert max(abs(ratio - 1) for ratio in ratios.values()) > 0.10, ratios


# Hand sum

def off_device_currents(sources: dict[str, str], run_dir: Path) -> dict:
    value = dc._operating_point(run_dir)
    return {"currents": {source: -value(f"i({source})") for source in sources}}


def devices(netlist: Path) -> list[tuple[str, dict[str, str], str]]:
    """Name, terminal nets and the rest of the line (model and sizes) of every transistor."""
    found = []
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if len(parts) > 5 and parts[0][0] in "Xx" and parts[5].startswith("sky130_fd_pr__"):
            found.append((parts[0].lower(), dict(zip(TERMINALS, parts[1:5])), " ".join(parts[5:])))
    return found


@pytest.mark.parametrize("name, state", HAND_STATES, ids=lambda item: item if isinstance(item, str)
                         else dc.when_string(item))
def test_off_devices_add_up_to_the_leakage(cells, operating_points, name, state):
    kit, corner, infos = cells
    info, vdd, when = infos[name], corner.vdd, dc.when_string(state)
    figure = leakage(operating_points, dc.LEAKAGE_GMIN, name)[when]
    root, _ = operating_points[name, dc.LEAKAGE_GMIN, when]
    raws = list((root / "build" / "runs").glob("*/deck.raw"))
    assert len(raws) == 1, raws

    # nets of the quiet instance
    circuit, plan = dc.build_leakage(info, state, vdd)
    assert plan["vector"] == state
    op = read_raw(raws[0])[0]
    instance, *nodes, _ = [line.split() for line in circuit.lines if line.startswith("x")][0]
    port_nodes = dict(zip(info.ports, nodes))

    def voltage(net: str) -> float:
        node = port_nodes.get(net, f"{instance}.{net.lower()}")
        return 0.0 if node == "0" else float(op[f"v({node})"][0].real)

    cell_devices = devices(info.netlist)
    off = {device for device, nets, _ in cell_devices if abs(voltage(nets["g"]) - voltage(nets["b"])) < 0.01 * vdd}

    # An enabled driver holds internal nets and Z at VDD through on PMOS, and the off NMOS
    # below them leak from those nets. So every net that on devices tie to the supply or to an
    # input at 1 counts as VDD, and an off device is summed when a terminal sits on one.
    high = {port for port, rail in info.supplies.items() if rail == "vdd"} | {pin for pin, bit in state.items() if bit}
    grown = True
    while grown:
        grown = False
        for device, nets, _ in cell_devices:
            if device not in off and len({nets["d"], nets["s"]} & high) == 1:
                high |= {nets["d"], nets["s"]}
                grown = True
    assert all(abs(voltage(net) - vdd) < 0.01 * vdd for net in high), {net: voltage(net) for net in high}

    # We bias the off transistors in a second deck rather than read device vectors, because
    # ngspice's BSIM4 gives only the parts of the current (channel, GIDL, junctions) and not
    # the terminal currents. At -40 C nearly all the leakage is GIDL into the well (VPB), which
    # a sum of drain currents would miss.
    lines, sources = [], {}
    for device, nets, model in cell_devices:
        if device not in off or not set(nets.values()) & high:
            continue
        lines.append(f"{device} {' '.join(f'{device}_{t}' for t in TERMINALS)} {model}")
        for terminal, net in nets.items():
            source = f"v{device}_{terminal}"
            lines.append(f"{source} {device}_{terminal} 0 dc {voltage(net):.9g}")
            if net in high:
                sources[source] = net
    assert sources, "no off transistor sits on a VDD net"

    text = "\n".join([
        f"* leakage hand sum: {name} {when}, {kit.name} {corner.name}",
        *kit.section_lines(corner),
        f".temp {corner.temp}",
        f".option gmin={dc.LEAKAGE_GMIN:g} abstol={dc.LEAKAGE_ABSTOL:g}",
        *lines,
        ".control", "set num_threads=1", "op", "write deck.raw all", "quit", ".endc", ".end", ""])
    deck = Deck(name="leakage-hand-sum", text=text, includes=kit.section_files(corner))
    currents = run_one(deck, functools.partial(off_device_currents, sources), root=root / "hand")["currents"]
    hand = vdd * sum(currents.values())

    # The operating point may miss KCL by abstol (0.1 fA, or 1.2e-16 W at 1.2 V, which is 1% of
    # the disabled state and 2% of the driven ones), and the sum leaves out the on devices, whose
    # wells add under 1% here. So we allow abstol plus 1%, and a factor of 2 or a wrong sign fails.
    print(f"{name} {when}: measure_leakage {figure:.6g} W, off devices {hand:.6g} W, "
          f"{100 * (hand - figure) / figure:+.3f}%")
    assert figure > 0, f"{figure:.4g} W"
    assert abs(hand - figure) < vdd * dc.LEAKAGE_ABSTOL + 0.01 * figure, \
        f"measure_leakage {figure:.4g} W, off devices {hand:.4g} W: {currents}"
