"""Process kits known to mebus."""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mebus.model import Corner


class KitError(Exception):
    pass


@dataclass
class Supply:
    name: str
    rail: str                   # "vdd" or "gnd"
    pg_type: str


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return path


def read_corners(limits: Path, kit: str) -> dict[str, Corner]:
    if not limits.is_file():
        raise KitError(f"{limits}: the locked limits file is missing")
    data = tomllib.loads(limits.read_text())
    corners = {}
    for item in data.get("corner", []):
        corners[item["name"]] = Corner(kit=kit, name=item["name"], process=item["process"],
                                       vdd=float(item["vdd"]), temp=float(item["temp"]))
    if not corners:
        raise KitError(f"{limits}: no [[corner]]")
    return corners


def include_closure(path: Path, section: str) -> list[Path]:
    """Every file a .lib section pulls in, the file itself first."""
    from mebus.spice.models import ModelError, read_section
    try:
        return read_section(path, section).files
    except ModelError as error:
        raise KitError(str(error)) from error


def nearest_shipped(corner: Corner, shipped: list[tuple[Path, str, float, float]], typical: str,
                    folder: Path) -> Path:
    """The shipped Liberty (path, process, volts, Celsius) closest to a corner in supply and
    temperature, 0.1 V counting as much as 25 C; typical first on ties, then by name."""
    best = None
    for path, process, volts, temp in shipped:
        distance = abs(volts - corner.vdd) / 0.1 + abs(temp - corner.temp) / 25
        key = (round(distance, 6), process != typical, path.name)
        if best is None or key < best[0]:
            best = (key, path)
    if best is None:
        raise KitError(f"no shipped Liberty in {folder}")
    return best[1]


class LefCells:
    """Corners of a kit, and area and signal pins of its cells, read from its LEF."""

    name: str
    lef: Path
    corners: dict[str, Corner]

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise KitError(f"{self.name} has no corner {name!r}; known: {', '.join(self.corners)}")
        return self.corners[name]

    def check_cells(self, cells: list[str]) -> None:
        """Refuse names that are no MACRO of the kit's LEF, before anything runs."""
        if not self.lef.is_file():
            raise KitError(f"{self.lef}: the kit's LEF is missing")
        macros = set(re.findall(r"^MACRO (\S+)\s*$", self.lef.read_text(), re.MULTILINE))
        unknown = [cell for cell in cells if cell not in macros]
        if unknown:
            raise KitError(f"{self.name} has no cell {', '.join(unknown)} (no MACRO in {self.lef})")

    def ports(self, netlist: Path, cell: str) -> list[str]:
        return subckt_ports(netlist, cell)

    def _macro(self, cell: str) -> str:
        if not self.lef.is_file():
            raise KitError(f"{self.lef}: the kit's LEF is missing")
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                          self.lef.read_text(), re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError(f"{self.lef}: no MACRO {cell}")
        return match.group(1)

    def area(self, cell: str) -> float:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", self._macro(cell), re.MULTILINE)
        if not match:
            raise KitError(f"MACRO {cell} has no SIZE")
        return float(match.group(1)) * float(match.group(2))

    def signal_pins(self, cell: str) -> dict[str, str]:
        """Signal pin name to LEF direction (input or output)."""
        pins = {}
        for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", self._macro(cell),
                                     re.MULTILINE | re.DOTALL):
            use = re.search(r"USE (\w+)", body)
            direction = re.search(r"DIRECTION (\w+)", body)
            if use and use.group(1) in ("POWER", "GROUND"):
                continue
            if not direction:
                raise KitError(f"MACRO {cell} pin {name} has no DIRECTION")
            pins[name] = direction.group(1).lower()
        return pins


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if len(parts) > 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise KitError(f"{netlist}: no .subckt {cell}")


def _kits() -> dict:
    from mebus.kits import ihp_sg13g2, sky130a
    return {module.NAME: module for module in (sky130a, ihp_sg13g2)}


def kit_names() -> list[str]:
    return sorted(_kits())


def corner_names(name: str, root: Path | None = None) -> list[str]:
    """A kit's corners from its locked limits file, without the PDK."""
    from mebus import ROOT
    module = _kits()[name]
    return list(read_corners((root or ROOT) / module.LIMITS, name))


def checked_cells(name: str, makefile: Path | None = None) -> list[str]:
    """The cells of the full build (CELLS_KIT in the Makefile), which make check and signoff check."""
    from mebus import ROOT
    makefile = makefile or ROOT / "Makefile"
    if not makefile.is_file():
        raise KitError(f"{makefile} is missing, so the project's checked cells are unknown")
    match = re.search(rf"^CELLS_{re.escape(name)}\s*:?=(.*)$", makefile.read_text(), re.MULTILINE)
    if not match or not match.group(1).split():
        raise KitError(f"{makefile} has no CELLS_{name} list")
    return match.group(1).split()


def get_kit(name: str):
    kits = _kits()
    if name not in kits:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(kits))}")
    return kits[name].Kit()


def kit_of_cells(cells) -> str:
    """The one kit whose cell names all of these are, by the library prefix."""
    found = set()
    for cell in cells:
        owners = [name for name, module in _kits().items() if cell.startswith(module.CELL_PREFIX)]
        if not owners:
            raise KitError(f"cell {cell} belongs to no known kit; give --kit ({' or '.join(kit_names())})")
        found.update(owners)
    if len(found) != 1:
        which = "no cell names a kit" if not found else f"the cells belong to {' and '.join(sorted(found))}"
        raise KitError(f"{which}; give --kit ({' or '.join(kit_names())})")
    return found.pop()
