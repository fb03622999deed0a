"""Leakage of sky130_fd_sc_hd__ebufn_1 at the sleep corner: gmin and a hand sum over the off devices."""

import functools
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from mebus.char import dc
from mebus.char.flow import cell_info
from mebus.kits.sky130a import Kit
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, run_one

CELL = "sky130_fd_sc_hd__ebufn_1"
CORNER = "sleep"
# One decade up rather than down: at 1e-19 the disabled state of ebufn_1 at sleep does not
# converge. The shunt current scales with gmin, so under 1% for ten times the gmin bounds
# its share at 1e-18 to about 0.1%.
HIGHER_GMIN = dc.LEAKAGE_GMIN * 10
DEFAULT_GMIN = 1e-12                # ngspice's own default
STATE = {"A": 1, "TE_B": 1}         # output disabled
TERMINALS = ("d", "g", "s", "b")


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    kit = Kit()
    netlist = kit.extract([CELL], tmp_path_factory.mktemp("netlists"))[CELL]
    return kit, kit.corner(CORNER), cell_info(kit, CELL, netlist)


@pytest.fixture(scope="module")
def operating_points(cell, tmp_path_factory):
    """(gmin, state) -> (root, future); every state at the two low gmins, the hand-sum state
    at the default gmin, the decks loading the models in parallel."""
    kit, corner, info = cell
    runs = {}
    wanted = [(gmin, dc.when_string(vector), vector) for gmin in (dc.LEAKAGE_GMIN, HIGHER_GMIN)
              for vector in dc.vectors(info.inputs)]
    wanted.append((DEFAULT_GMIN, dc.when_string(STATE), STATE))
    with ProcessPoolExecutor(len(wanted)) as pool:
        for gmin, when, vector in wanted:
            deck, measure = dc.leakage_deck(kit, corner, info, vector, gmin=gmin)
            root = tmp_path_factory.mktemp(f"gmin{gmin:g}")
            runs[gmin, when] = root, pool.submit(run_one, deck, measure, root, True)
    return runs


def leakage(operating_points, gmin) -> dict[str, float]:
    return {when: future.result()["leakage"] for (value, when), (_, future) in operating_points.items()
            if value == gmin}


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


def test_off_devices_add_up_to_the_leakage(cell, operating_points):
    kit, corner, info = cell
    vdd = corner.vdd
    figure = leakage(operating_points, dc.LEAKAGE_GMIN)[dc.when_string(STATE)]
    root, _ = operating_points[dc.LEAKAGE_GMIN, dc.when_string(STATE)]
    raws = list((root / "build" / "runs").glob("*/deck.raw"))
    assert len(raws) == 1, raws
    # nets of the quiet instance, in the plot of STATE
    circuit, plan = dc.build_leakage(info, STATE, vdd)
    assert plan["vector"] == STATE
    op = read_raw(raws[0])[0]
    instance, *nodes, _ = [line.split() for line in circuit.lines if line.startswith("x")][0]
    port_nodes = dict(zip(info.ports, nodes))

    def voltage(net: str) -> float:
        node = port_nodes.get(net, f"{instance}.{net.lower()}")
        return 0.0 if node == "0" else float(op[f"v({node})"][0].real)

    supply = {port for port, rail in info.supplies.items() if rail == "vdd"}
    from_vdd = supply | {pin for pin, bit in STATE.items() if bit}

    # We bias the off transistors that sit on VPWR in a second deck rather than read device
    # vectors, because ngspice's BSIM4 gives only the parts of the current (channel, GIDL,
    # junctions) and not the terminal currents. At -40 C nearly all the leakage is GIDL into
    # the well (VPB), which a sum of drain currents would miss.
    lines, sources = [], {}
    for name, nets, model in devices(info.netlist):
        off = abs(voltage(nets["g"]) - voltage(nets["b"])) < 0.01 * vdd
        if not off or not {nets["d"], nets["s"]} & supply:
            continue
        lines.append(f"{name} {' '.join(f'{name}_{t}' for t in TERMINALS)} {model}")
        for terminal, net in nets.items():
            source = f"v{name}_{terminal}"
            lines.append(f"{source} {name}_{terminal} 0 dc {voltage(net):.9g}")
            if net in from_vdd:
                sources[source] = net
    assert sources, "no off transistor sits on the supply"

    text = "\n".join([
        f"* leakage hand sum: {CELL} {dc.when_string(STATE)}, {kit.name} {corner.name}",
        *kit.model_lines(corner),
        f".temp {corner.temp}",
        f".option gmin={dc.LEAKAGE_GMIN:g} abstol={dc.LEAKAGE_ABSTOL:g}",
        *lines,
        ".control", "set num_threads=1", "op", "write deck.raw all", "quit", ".endc", ".end", ""])
    deck = Deck(name="leakage-hand-sum", text=text, includes=kit.model_files(corner))
    currents = run_one(deck, functools.partial(off_device_currents, sources),
                       root=root / "hand")["currents"]
    hand = vdd * sum(currents.values())

    # The sum leaves out the well junctions of the on devices and the gmin shunts (a few aA),
    # and abstol lets every node miss KCL by 0.1 fA, about 1% of the 10 fA here. 5% covers
    # both, yet a factor of 2 or a wrong sign still fails.
    assert figure > 0, f"{figure:.4g} W"
    assert abs(hand - figure) < 0.05 * figure, \
        f"measure_leakage {figure:.4g} W, off devices {hand:.4g} W: {currents}"
