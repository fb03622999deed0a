"""Reader for ngspice binary raw files."""

from __future__ import annotations

import os
from dataclasses import dataclass

import numpy as np

_SKIPPED_KEYS = {"title", "date", "command", "option", "dimensions"}
_FLAG_WORDS = {"real", "complex", "padded", "unpadded"}


class RawError(Exception):
    """A raw file that is missing, empty, truncated or not understood."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    data: dict[str, np.ndarray]
    path: str = ""
    points: int = 0

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.data

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.data[name.lower()]
        except KeyError:
            raise KeyError(
                f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                f"(vectors: {', '.join(self.names)})"
            ) from None


def read_raw(path) -> list[Plot]:
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content:
        raise RawError(f"{path}: raw file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(path, content, offset)
        plots.append(plot)
    return plots


def _read_plot(path: str, content: bytes, offset: int) -> tuple[Plot, int]:
    header, offset = _split_header(path, content, offset)
    fields, variables = _parse_header(path, header)

    flags = fields["flags"]
    count = fields["variables"]
    points = fields["points"]

    # payload
    width = 2 if flags == "complex" else 1
    size = points * count * width * 8
    if offset + size > len(content):
        raise RawError(
            f"{path}: plot '{fields['plotname']}' declares {points} points of "
            f"{count} vectors ({size} bytes) but only {len(content) - offset} "
            "bytes follow its header"
        )
    values = np.frombuffer(content, dtype="<f8", count=points * count * width, offset=offset)
    offset += size

    # ngspice writes nothing between one plot's data and the next Title line
    if offset < len(content) and not content.startswith(b"Title:", offset):
        raise RawError(
            f"{path}: {len(content) - offset} bytes after plot "
            f"'{fields['plotname']}' do not start a new plot, so the point "
            "count does not match the data"
        )

    table = values.reshape(points, count * width)
    data = {}
    for column, name in enumerate(variables):
        if flags == "complex":
            vector = table[:, 2 * column] + 1j * table[:, 2 * column + 1]
            data[name] = vector.astype(np.complex128)
        else:
            data[name] = table[:, column].astype(np.float64)

    plot = Plot(
        title=fields["title"],
        plotname=fields["plotname"],
        flags=flags,
        names=variables,
        data=data,
        path=path,
        points=points,
    )
    return plot, offset


def _split_header(path: str, content: bytes, offset: int) -> tuple[list[str], int]:
    marker = b"\nBinary:\n"
    if not content.startswith(b"Title:", offset):
        raise RawError(f"{path}: expected 'Title:' at byte {offset}")
    end = content.find(marker, offset)
    if end < 0:
        if content.find(b"\nValues:\n", offset) >= 0:
            raise RawError(f"{path}: ASCII raw file, ngspice must write with filetype=binary")
        raise RawError(f"{path}: header starting at byte {offset} has no 'Binary:' line (truncated?)")
    text = content[offset:end].decode("latin-1")
    return text.split("\n"), end + len(marker)


def _parse_header(path: str, lines: list[str]) -> tuple[dict, list[str]]:
    fields: dict = {}
    variables: list[str] = []
    in_variables = False

    for line in lines:
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            words = line.split()
            if len(words) < 3 or words[0] != str(len(variables)):
                raise RawError(f"{path}: cannot parse variable line {line!r}")
            variables.append(words[1].lower())
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon:
            raise RawError(f"{path}: cannot parse header line {line!r}")

        if key == "title":
            fields["title"] = value
        elif key in _SKIPPED_KEYS:
            pass
        elif key == "plotname":
            fields["plotname"] = value
        elif key == "flags":
            words = value.lower().split()
            kinds = [word for word in words if word in ("real", "complex")]
            if len(kinds) != 1 or any(word not in _FLAG_WORDS for word in words):
                raise RawError(f"{path}: cannot parse flags {value!r}")
            fields["flags"] = kinds[0]
        elif key in ("no. variables", "no. points"):
            try:
                count = int(value)
            except ValueError:
                raise RawError(f"{path}: cannot parse header line {line!r}") from None
            if count < 0:
                raise RawError(f"{path}: negative count in {line!r}")
            fields["variables" if key == "no. variables" else "points"] = count
        elif key == "variables" and not value:
            in_variables = True
        else:
            raise RawError(f"{path}: unexpected header line {line!r}")

    for key, label in (
        ("title", "Title"),
        ("plotname", "Plotname"),
        ("flags", "Flags"),
        ("variables", "No. Variables"),
        ("points", "No. Points"),
    ):
        if key not in fields:
            raise RawError(f"{path}: header has no '{label}' line")

    if len(variables) != fields["variables"] or not variables:
        raise RawError(
            f"{path}: plot '{fields['plotname']}' declares {fields['variables']} "
            f"vectors but lists {len(variables)}"
        )
    if len(set(variables)) != len(variables):
        raise RawError(f"{path}: plot '{fields['plotname']}' lists a vector twice")
    return fields, variables
