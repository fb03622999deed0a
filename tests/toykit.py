"""A kit of switch-level toy cells for the testbench tests: no models, four supplies."""

from pathlib import Path

from mebus.char import dc
from mebus.char.bench import CellInfo
from mebus.char.flow import DISABLE_CRITERION, DISABLE_RATIO
from mebus.char.tran import Setup
from mebus.kits import Supply
from mebus.model import Corner
from mebus.spice.runner import run_one

VDD = 1.8
PORTS = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


class ToyKit:
    name = "toykit"
    supplies = [
        Supply("VPWR", "vdd", "primary_power"),
        Supply("VGND", "gnd", "primary_ground"),
        Supply("VPB", "vdd", "nwell"),
        Supply("VNB", "gnd", "pwell"),
    ]

    def model_lines(self, corner, netlists=()):
        return []

    def model_files(self, corner, netlists=()):
        return []

    def model_copies(self, corner, netlists=()):
        return {}

    def spiceinit(self):
        return None

    def environment(self):
        return {}


CORNER = Corner("toykit", "tt", "tt", VDD, 25.0)


def toy_setup(name: str, netlist: Path, root: Path) -> tuple[Setup, str, str]:
    """DC logic and on-resistance of a toy cell, as char finds them; with its function strings."""
    info = CellInfo(name=name, netlist=netlist, ports=PORTS, inputs=["A", "TE_B"], output="Z",
                    supplies={supply.name: supply.rail for supply in ToyKit.supplies})
    deck, measure = dc.dc_deck(ToyKit(), CORNER, [info])
    rows = run_one(deck, measure, root=root)[name]
    logic, function, three_state = dc.derive_logic(info, rows)
    r_high, r_low = dc.on_resistance(info, logic, rows, VDD)
    return Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION), function, three_state
