"""Process kits known to mebus."""

from __future__ import annotations

import os
import re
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


_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\s\"]+)\"?(?:\s+(\S+))?", re.IGNORECASE)


def include_closure(path: Path, section: str | None = None) -> list[Path]:
    """Every file a .lib section or .include pulls in, the file itself first."""
    seen: list[Path] = []

    def visit(file: Path, wanted: str | None):
        if not file.is_file():
            raise KitError(f"{file}: included file is missing")
        if wanted is None and file in seen:
            return
        if file not in seen:
            seen.append(file)
        inside = wanted is None
        found = wanted is None
        for line in file.read_text(errors="replace").splitlines():
            stripped = line.strip()
            lower = stripped.lower()
            if wanted is not None:
                if lower.startswith(".lib") and len(stripped.split()) == 2:
                    inside = stripped.split()[1] == wanted
                    found = found or inside
                    continue
                if lower.startswith(".endl"):
                    inside = False
                    continue
            if not inside:
                continue
            match = _INCLUDE.match(stripped)
            if not match:
                continue
            keyword, name, sub = match.groups()
            target = (file.parent / name).resolve()
            if keyword.lower() == "lib":
                if sub is None:
                    continue
                visit(target, sub)
            else:
                visit(target, None)
        if not found:
            raise KitError(f"{file}: no .lib section {wanted}")

    visit(path.resolve(), section)
    return seen


def get_kit(name: str):
    from mebus.kits import sky130a
    kits = {sky130a.NAME: sky130a.Kit}
    if name not in kits:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(kits))}")
    return kits[name]()
