"""A kit's model section cut down to the devices a set of netlists instantiates."""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

_INCLUDE = re.compile(r"^\.(include|inc|lib)\s+\"?([^\s\"]+)\"?(?:\s+(\S+))?", re.IGNORECASE)
_ASSIGN = re.compile(r"([A-Za-z_][\w]*)\s*=")
_WORD = re.compile(r"[A-Za-z_][\w.]*")
_COMMENT = re.compile(r"\s[$;]|^[$;]")


class ModelError(Exception):
    pass


@dataclass
class Section:
    """The statements ngspice reads for one .lib section, outside and inside subcircuits."""

    options: list[str] = field(default_factory=list)
    params: list[tuple[str, str]] = field(default_factory=list)        # (name, statement)
    models: dict[str, str] = field(default_factory=dict)
    subckts: dict[str, str] = field(default_factory=dict)
    files: list[Path] = field(default_factory=list)


def statements(path: Path) -> list[str]:
    """Logical lines of a SPICE file: continuations joined, comments and blanks dropped."""
    if not path.is_file():
        raise ModelError(f"{path}: included file is missing")
    joined: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _COMMENT.split(line, maxsplit=1)[0].rstrip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise ModelError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_section(library: Path, section: str) -> Section:
    found = Section()

    def visit(path: Path, wanted: str | None) -> None:
        path = path.resolve()
        if path not in found.files:
            found.files.append(path)
        inside, seen, subckt = wanted is None, wanted is None, None
        for line in statements(path):
            lower = line.lower()
            if wanted is not None and subckt is None:
                if lower.startswith(".lib") and len(line.split()) == 2:
                    inside = line.split()[1] == wanted
                    seen = seen or inside
                    continue
                if lower.startswith(".endl"):
                    inside = False
                    continue
            if not inside:
                continue
            if subckt is not None:
                found.subckts[subckt] += line + "\n"
                if lower.startswith(".ends"):
                    subckt = None
                continue
            if lower.startswith(".subckt"):
                subckt = line.split()[1].lower()
                found.subckts[subckt] = line + "\n"
                continue
            include = _INCLUDE.match(line)
            if include:
                keyword, name, sub = include.groups()
                target = path.parent / name
                if keyword.lower() == "lib":
                    if sub is not None:
                        visit(target, sub)
                else:
                    visit(target, None)
                continue
            if lower.startswith(".param"):
                body = line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ""
                for name, statement in split_params(body):
                    found.params.append((name, statement))
            elif lower.startswith(".option"):
                found.options.append(line)
            elif lower.startswith(".model"):
                found.models[line.split()[1].lower()] = line
            elif lower.startswith("."):
                continue
            else:
                raise ModelError(f"{path}: a device outside any subcircuit: {line[:60]}")
        if subckt is not None:
            raise ModelError(f"{path}: .subckt {subckt} has no .ends")
        if not seen:
            raise ModelError(f"{path}: no .lib section {wanted}")

    visit(library, section)
    return found


def split_params(body: str) -> list[tuple[str, str]]:
    """`a = 1 b = {a*2}` as [("a", ".param a = 1"), ("b", ".param b = {a*2}")]."""
    marks = list(_ASSIGN.finditer(body))
    items = []
    for i, mark in enumerate(marks):
        end = marks[i + 1].start() if i + 1 < len(marks) else len(body)
        value = body[mark.end():end].strip()
        if not value:
            raise ModelError(f"parameter {mark.group(1)} has no value in: {body[:80]}")
        items.append((mark.group(1), f".param {mark.group(1)} = {value}"))
    if not items and body.strip():
        raise ModelError(f"cannot read .param {body[:80]}")
    return items


def instantiated(netlist: Path) -> set[str]:
    """Subcircuits a netlist instantiates but does not define: the kit's devices."""
    defined, used = set(), set()
    for line in statements(netlist):
        words = line.split()
        if words[0].lower() == ".subckt":
            defined.add(words[1].lower())
        elif words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise ModelError(f"{netlist}: instance without a subcircuit: {line[:60]}")
            used.add(names[-1].lower())
    return used - defined


def trim(section: Section, devices: set[str]) -> str:
    """The statements that the named devices need, in the section's own order."""
    devices = {device.lower() for device in devices}
    missing = sorted(device for device in devices if device not in section.subckts)
    if missing:
        raise ModelError(f"no model for {', '.join(missing)} in the section")

    keep_subckts, keep_models = set(), set()
    queue = sorted(devices)
    text = ""
    while queue:
        name = queue.pop()
        if name in keep_subckts:
            continue
        keep_subckts.add(name)
        body = section.subckts[name]
        text += body
        for word in {item.lower() for item in _WORD.findall(body)}:
            if word in section.subckts and word not in keep_subckts:
                queue.append(word)
            if word in section.models and word not in keep_models:
                keep_models.add(word)
                text += section.models[word] + "\n"

    # parameters reached from the kept text, then from each other
    defined = {}
    for name, statement in section.params:
        defined.setdefault(name.lower(), []).append(statement)
    wanted: set[str] = set()
    frontier = {word.lower() for word in _WORD.findall(text)}
    while frontier:
        fresh = {word for word in frontier if word in defined and word not in wanted}
        wanted |= fresh
        frontier = set()
        for word in fresh:
            for statement in defined[word]:
                frontier |= {item.lower() for item in _WORD.findall(statement.split("=", 1)[1])}

    lines = list(dict.fromkeys(section.options))
    lines += [statement for name, statement in section.params if name.lower() in wanted]
    lines += [section.models[name] for name in sorted(keep_models)]
    lines += [section.subckts[name].rstrip("\n") for name in sorted(keep_subckts)]
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=16)
def _section(library: Path, section: str, stamp: tuple) -> Section:
    return read_section(library, section)


@functools.lru_cache(maxsize=256)
def _instantiated(netlist: Path, stamp: tuple) -> frozenset:
    return frozenset(instantiated(netlist))


def _stamp(path: Path) -> tuple:
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    info = path.stat()
    return (info.st_mtime_ns, info.st_size)


def devices_of(netlists) -> set[str]:
    found = set()
    for netlist in netlists:
        found |= _instantiated(Path(netlist).resolve(), _stamp(Path(netlist)))
    if not found:
        raise ModelError("the netlists instantiate no device")
    return found


def write_trimmed(library: Path, section: str, devices: set[str], out_dir: Path, label: str) -> Path:
    """Write the cut section; a later call with the same devices reuses the file."""
    devices = {device.lower() for device in devices}
    path = out_dir / f"{section}-{'-'.join(sorted(devices))}.spice"
    body = trim(_section(library.resolve(), section, _stamp(library)), devices)
    header = (f"* {label} section {section}, cut to {', '.join(sorted(devices))}\n"
              f"* generated by mebus models (mebus/spice/models.py); do not edit\n")
    text = header + body
    if path.is_file() and path.read_text() == text:
        return path
    out_dir.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(f".{os.getpid()}.tmp")
    scratch.write_text(text)
    os.replace(scratch, path)
    return path


@functools.lru_cache(maxsize=64)
def _written(library: Path, section: str, devices: frozenset, out_dir: Path, label: str) -> Path:
    return write_trimmed(library, section, set(devices), out_dir, label)


def trimmed(library: Path, section: str, devices: set[str], out_dir: Path, label: str) -> Path:
    path = _written(library, section, frozenset(device.lower() for device in devices), out_dir, label)
    if not path.is_file():
        _written.cache_clear()
        path = _written(library, section, frozenset(device.lower() for device in devices), out_dir, label)
    return path
