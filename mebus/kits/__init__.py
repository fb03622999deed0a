"""Process kits known to mebus."""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mebus.model import Corner

ROOT = Path(__file__).resolve().parents[2]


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


def get_kit(name: str):
    from mebus.kits import sky130a
    kits = {sky130a.NAME: sky130a.Kit}
    if name not in kits:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(kits))}")
    return kits[name]()
