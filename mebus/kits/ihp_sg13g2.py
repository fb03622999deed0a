"""IHP SG13G2: the plain sg13g2_stdcell SPICE netlists on the PSP103 models through OSDI."""

from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

from mebus import ROOT
from mebus.kits import KitError, LefCells, Supply, include_closure, nearest_shipped, pdk_root, read_corners
from mebus.model import Corner

NAME = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
CELL_PREFIX = "sg13g2_"
LIMITS = "signoff/ihp_sg13g2.limits.toml"

_SHIPPED = re.compile(r"sg13g2_stdcell_(typ|slow|fast)_(\d)p(\d\d)V_(m?\d+)C\.lib$")
_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
_OSDI = re.compile(r"^\s*osdi\s+'?\"?([^'\"\s]+)", re.IGNORECASE)


class Kit(LefCells):
    name = NAME
    supplies = [
        Supply("VDD", "vdd", "primary_power"),
        Supply("VSS", "gnd", "primary_ground"),
    ]
    kit_median_limit = 25.0         # median error against the kit's tables, plain netlists

    def __init__(self, root: Path = ROOT):
        self.root = root
        self.pdk_root = pdk_root()
        self.pdk = self.pdk_root / NAME
        self.corners = read_corners(root / LIMITS, NAME)
        self.lef = self.pdk / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    # models
    def model_library(self) -> Path:
        return self.pdk / "libs.tech/ngspice/models/cornerMOSlv.lib"

    def section(self, corner: Corner) -> str:
        return f"mos_{corner.process}"

    def section_lines(self, corner: Corner) -> list[str]:
        return [f'.lib "{self.model_library()}" {self.section(corner)}']

    def section_files(self, corner: Corner) -> list[Path]:
        return include_closure(self.model_library(), self.section(corner))

    # The section loads in about 0.2 s, so it is read whole rather than cut.
    def model_lines(self, corner: Corner, netlists) -> list[str]:
        return self.section_lines(corner)

    def model_files(self, corner: Corner, netlists) -> list[Path]:
        return self.section_files(corner) + self.osdi_files()

    def model_copies(self, corner: Corner, netlists) -> dict[str, Path]:
        return {}

    def spiceinit(self) -> Path:
        path = self.pdk / "libs.tech/ngspice/.spiceinit"
        if not path.is_file():
            raise KitError(f"{path}: the kit's .spiceinit is missing")
        return path

    def environment(self) -> dict[str, str]:
        """What the kit's .spiceinit expands in its osdi lines."""
        return {"PDK_ROOT": str(self.pdk_root), "PDK": NAME}

    def osdi_files(self) -> list[Path]:
        """The compiled device models the .spiceinit loads, each of which must exist."""
        found = []
        for line in self.spiceinit().read_text().splitlines():
            match = _OSDI.match(line)
            if not match:
                continue
            text = match.group(1)
            for key, value in self.environment().items():
                text = text.replace(f"${{{key}}}", value).replace(f"${key}", value)
            path = Path(text)
            if "$" in text or not path.is_file():
                raise KitError(f"{path}: OSDI file of {self.spiceinit()} is missing")
            found.append(path)
        if not found:
            raise KitError(f"{self.spiceinit()}: loads no OSDI file")
        return found

    # Liberty of the kit
    def liberty_dir(self) -> Path:
        return self.pdk / "libs.ref" / LIBRARY / "lib"

    def nearest_liberty(self, corner: Corner) -> Path:
        """The shipped corner closest in supply and temperature, typical first on ties.

        The tt corner reads typ_1p20V_25C, sleep (0.90 V, -40 C) reads fast_1p32V_m40C
        and sense (1.20 V, 125 C) reads slow_1p08V_125C.
        """
        shipped = []
        for path in sorted(self.liberty_dir().glob("*.lib")):
            match = _SHIPPED.search(path.name)
            if not match:
                continue
            process, volt_int, volt_frac, temp = match.groups()
            temp_c = -float(temp[1:]) if temp.startswith("m") else float(temp)
            shipped.append((path, process, float(volt_int) + float(volt_frac) / 100, temp_c))
        return nearest_shipped(corner, shipped, _PROCESS.get(corner.process, ""), self.liberty_dir())

    # netlists
    def spice(self) -> Path:
        path = self.pdk / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
        if not path.is_file():
            raise KitError(f"{path}: the kit's SPICE netlist is missing")
        return path

    def copy_cells(self, cells: list[str], into: Path) -> dict[str, Path]:
        """Each cell's .subckt, copied out of the kit's netlist as it stands now."""
        into.mkdir(parents=True, exist_ok=True)
        text = self.spice().read_text()
        paths = {}
        for cell in cells:
            match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", text,
                              re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not match:
                raise KitError(f"{self.spice()}: no .subckt {cell}")
            target = into / f"{cell}.spice"
            scratch = target.with_name(target.name + f".{os.getpid()}")
            scratch.write_text(f"* {cell}, copied from {self.spice()}\n{match.group(0)}\n")
            scratch.replace(target)
            paths[cell] = target
        return paths

    def netlist(self, cell: str) -> Path:
        """The netlist char reads: a copy, made once and then kept."""
        path = self.root / "build" / "netlists" / NAME / f"{cell}.spice"
        if not path.is_file():
            self.copy_cells([cell], path.parent)
        return path

    def fresh(self, cells: list[str], into: Path) -> dict[str, Path]:
        """Netlists for the held-out check, copied anew from the kit, never the copy char read."""
        if into.exists():
            shutil.rmtree(into)
        return self.copy_cells(cells, into)
