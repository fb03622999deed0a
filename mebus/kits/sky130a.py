"""sky130A: Magic-extracted sky130_fd_sc_hd cells on the combined device models."""

from __future__ import annotations

import fcntl
import re
import shutil
import subprocess
from pathlib import Path

from mebus import ROOT
from mebus.kits import KitError, LefCells, Supply, include_closure, nearest_shipped, pdk_root, read_corners
from mebus.model import Corner
from mebus.spice.models import ModelError, devices_of, trimmed

NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
CELL_PREFIX = "sky130_fd_sc_hd__"
CONFIG = "signoff/sky130a.toml"
LIMITS = "signoff/sky130a.limits.toml"

_SHIPPED = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?\d+)C_(\d)v(\d\d)\.lib$")


class Kit(LefCells):
    name = NAME
    supplies = [
        Supply("VPWR", "vdd", "primary_power"),
        Supply("VGND", "gnd", "primary_ground"),
        Supply("VPB", "vdd", "nwell"),
        Supply("VNB", "gnd", "pwell"),
    ]
    kit_median_limit = 10.0         # median error against the kit's tables, extracted netlists

    def __init__(self, root: Path = ROOT):
        self.root = root
        self.pdk = pdk_root() / "sky130A"
        self.corners = read_corners(root / LIMITS, NAME)
        self.lef = self.pdk / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    # models
    def model_library(self) -> Path:
        return self.pdk / "libs.tech/combined/sky130.lib.spice"

    def section_lines(self, corner: Corner) -> list[str]:
        return [f'.lib "{self.model_library()}" {corner.process}']

    def section_files(self, corner: Corner) -> list[Path]:
        return include_closure(self.model_library(), corner.process)

    def models(self, corner: Corner, netlists) -> Path:
        """The corner's section cut to the devices the netlists instantiate."""
        try:
            devices = devices_of(netlists)
            return trimmed(self.model_library(), corner.process, devices,
                           self.root / "build" / "models" / NAME, "sky130A combined library")
        except ModelError as error:
            raise KitError(str(error)) from error

    # The cut section is copied into each run folder, so a deck reads it by a local name
    # wherever the run folder lies.
    def model_lines(self, corner: Corner, netlists) -> list[str]:
        return ['.include "models.spice"']

    def model_files(self, corner: Corner, netlists) -> list[Path]:
        return []

    def model_copies(self, corner: Corner, netlists) -> dict[str, Path]:
        return {"models.spice": self.models(corner, netlists)}

    def spiceinit(self) -> Path | None:
        return None

    # Liberty and LEF of the kit
    def liberty_dir(self) -> Path:
        return self.pdk / "libs.ref" / LIBRARY / "lib"

    def nearest_liberty(self, corner: Corner) -> Path:
        """The shipped corner closest in supply and temperature, typical first on ties."""
        shipped = []
        for path in sorted(self.liberty_dir().glob("*.lib")):
            match = _SHIPPED.search(path.name)
            if not match:
                continue
            process, temp, volt_int, volt_frac = match.groups()
            temp_c = -float(temp[1:]) if temp.startswith("n") else float(temp)
            shipped.append((path, process, float(volt_int) + float(volt_frac) / 100, temp_c))
        return nearest_shipped(corner, shipped, corner.process, self.liberty_dir())

    # netlists
    def extract(self, cells: list[str], into: Path) -> dict[str, Path]:
        """Run signoff's Magic extraction and copy the netlists into `into`."""
        into.mkdir(parents=True, exist_ok=True)
        lock_path = self.root / "build" / "extract.lock"
        lock_path.parent.mkdir(parents=True, exist_ok=True)
        with open(lock_path, "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            result = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=self.root,
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise KitError(f"signoff extract {' '.join(cells)} failed:\n{result.stdout}{result.stderr}")
            paths = {}
            for cell in cells:
                source = self.root / "build" / "extracted" / f"{cell}.spice"
                if not source.is_file():
                    raise KitError(f"signoff extract wrote no {source}")
                target = into / f"{cell}.spice"
                shutil.copyfile(source, target)
                paths[cell] = target
        return paths

    def netlist(self, cell: str) -> Path:
        """The netlist char reads: an extracted copy, made once and then kept."""
        path = self.root / "build" / "netlists" / NAME / f"{cell}.spice"
        if not path.is_file():
            self.extract([cell], path.parent)
        return path

    def fresh(self, cells: list[str], into: Path) -> dict[str, Path]:
        """Netlists for the held-out check: a new extraction, never the copy char read."""
        return self.extract(cells, into)

    def environment(self) -> dict[str, str]:
        return {}
